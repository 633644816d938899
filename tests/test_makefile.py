"""The Makefile's own environment: make layout with HOME unset, where Magic alone crashes."""

import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_layout_without_home(tmp_path):
    copy = tmp_path / "surly"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    environment = {key: value for key, value in os.environ.items() if key != "HOME"}
    assert "PDK_ROOT" in environment, "PDK_ROOT is not set"

    result = subprocess.run(["make", "-C", str(copy), "layout"], env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    assert result.returncode == 0, result.stdout[-3000:]
    drawn = sorted(path.name for path in (copy / "build" / "gds").glob("*.gds"))
    assert "lna_core.gds" in drawn
    assert all((copy / "build" / "gds" / name).stat().st_size > 0 for name in drawn)
