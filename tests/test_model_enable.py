"""The model's enable response: awake falls with tau_sleep in power-down and rises with tau_wake."""

import math

import pytest

from surly import ngspice

TAU_WAKE = 100e-9
I_ACTIVE = 5e-3

# en high from the operating point, low for {low} between its 50% points from 100 ns, with 100 ps edges; the supply
# current is i_active times the enable state, read just after en returns and tau_wake later. rf_out is held, so
# that its bias, which follows the enable state, couples no current into the supply
DECK = """model enable response
.options num_threads=1
.model card surly_lna tau_wake={tau_wake} tau_sleep={tau_sleep} i_active={i_active} i_sleep=0
Vsupply vdd 0 1.8
Ven en_src 0 pwl(0 1.8 99.95n 1.8 100.05n 0 {fall_end} 0 {rise_end} 1.8)
Ren en_src en 1k
Vgain_lo gain_lo 0 0
Vlp lp 0 0
Viref iref 0 0
Rs rf_in 0 50
Vout rf_out 0 0
Nlna rf_in rf_out en gain_lo lp iref vdd 0 card
.control
tran 10p {stop} 0 50p
let supply = -i(vsupply)
meas tran at_return find supply at={at_return}
meas tran after_wake find supply at={after_wake}
echo "at_return = $&at_return"
echo "after_wake = $&after_wake"
quit 0
.endc
.end
"""


def enable_state(folder, osdi, low, tau_sleep):
    """The enable state (supply current over i_active) just after en returns and tau_wake after that."""
    t_return = 100e-9 + low
    text = DECK.format(tau_wake=TAU_WAKE, tau_sleep=tau_sleep, i_active=I_ACTIVE, fall_end=t_return - 50e-12,
                       rise_end=t_return + 50e-12, at_return=t_return + 0.1e-9, after_wake=t_return + TAU_WAKE,
                       stop=t_return + 1.2 * TAU_WAKE)
    values = ngspice.printed_values(ngspice.run(folder, "enable.sp", text, init=f"osdi {osdi}\n"))
    return values["at_return"] / I_ACTIVE, values["after_wake"] / I_ACTIVE


@pytest.mark.parametrize("low, tau_sleep", [(2e-9, 2e-9), (2e-9, 1e-9), (4e-9, 2e-9), (2e-9, 20e-9)])
def test_power_down_falls_with_tau_sleep(tmp_path, osdi, low, tau_sleep):
    at_return, after_wake = enable_state(tmp_path, osdi, low, tau_sleep)
    expected = math.exp(-low / tau_sleep)
    assert at_return == pytest.approx(expected, abs=0.02)
    assert after_wake == pytest.approx(1 - (1 - at_return) * math.exp(-1), abs=0.02)


def test_long_power_down_wakes_from_zero(tmp_path, osdi):
    at_return, after_wake = enable_state(tmp_path, osdi, 50e-9, 1e-9)
    # 0.1 ns into the wake-up, so on has risen by 0.1 ns over tau_wake
    assert at_return == pytest.approx(1e-3, abs=3e-4)
    assert after_wake == pytest.approx(1 - math.exp(-1), abs=0.02)
