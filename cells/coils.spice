* Lumped coil: series L and loss R, R = 2 pi f0 L / Q at f0 = 2.44 GHz
.subckt coil a b l=1n q=10
Lcoil a mid {l}
Rloss mid b {6.2832*2.44e9*l/q}
.ends coil
