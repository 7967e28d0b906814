import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

CORE = """* core, extracted by Magic
.subckt core a b g vdd
X0 a g b vdd sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=3.8p pd=20.76u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 a g b vdd sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X4 a g b vdd sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X5 a g b vdd sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.2u pre_layout=0
X6 b g a vdd sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.2u pre_layout=0
X7 xr1 b vdd rppd w=2u l=2u
C0 a b 1.5f
.ends core
"""


# KNOWN ANSWER
def test_five_parallel_fingers_become_one_device():
    text, count = merge_fingers.merge(CORE)
    merged = [line for line in text.splitlines() if line.startswith("XM")]
    assert count == 3
    # X1 is drawn the other way round, so its source side counts as drain.
    assert merged == ["XM0 a g b vdd sg13_lv_pmos w=5e-05 l=1u ng=5"
                      " ad=1.7e-11 as=1.74e-11 pd=0.0001034 ps=0.00010348 pre_layout=0"]


def test_small_groups_stay_as_drawn():
    text, _ = merge_fingers.merge(CORE)
    lines = text.splitlines()
    assert CORE.splitlines()[7] in lines and CORE.splitlines()[8] in lines


def test_other_lines_pass_through():
    text, _ = merge_fingers.merge(CORE)
    for line in ("X7 xr1 b vdd rppd w=2u l=2u", "C0 a b 1.5f", ".subckt core a b g vdd", ".ends core"):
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
