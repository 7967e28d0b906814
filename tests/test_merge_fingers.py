import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

CORE = """* core, extracted by Magic
.subckt core a b g vdd
X0 a g b vdd sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.2u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.2u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=3u l=0.5u pre_layout=0
X3 xr1 b vdd rppd w=2u l=2u
C0 a b 1.5f
.ends core
"""


# KNOWN ANSWER
def test_parallel_fingers_become_one_device():
    text, count = merge_fingers.merge(CORE)
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert count == 2
    assert devices[0] == ("XM0 a g b vdd sg13_lv_pmos w=6e-06 l=0.2u ng=2"
                          " ad=2.04e-12 as=1.14e-12 pd=1.336e-05 ps=6.76e-06 pre_layout=0")
    assert "ng=1" in devices[1] and "l=0.5u" in devices[1]


def test_other_lines_pass_through():
    text, _ = merge_fingers.merge(CORE)
    for line in ("X3 xr1 b vdd rppd w=2u l=2u", "C0 a b 1.5f", ".subckt core a b g vdd", ".ends core"):
        assert line in text.splitlines()


# MISSING INPUTS
def test_device_without_junction_fails():
    with pytest.raises(ValueError, match="has no ad"):
        merge_fingers.merge("X0 a g b vdd sg13_lv_nmos w=1u l=1u as=1p pd=1u ps=1u\n")


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("C0 a b 1f\n")
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no MOS" in result.stderr
