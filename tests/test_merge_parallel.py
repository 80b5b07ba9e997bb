import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_parallel", ROOT / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

FINGERS = """* two fingers of one PMOS, source and drain swapped, and one other device
.subckt core a b g vdd
X0 vdd g a vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 a g vdd vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=5u l=0.5u pre_layout=0
X2 a g b 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
C0 a b 1.5f
.ends core
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def test_swapped_fingers_merge_with_junctions_on_their_nets():
    merged, before, after = merge_parallel.merge(FINGERS)
    assert (before, after) == (3, 2)
    pmos = [fields for fields in instances(merged) if fields[5] == "sg13_hv_pmos"]
    assert len(pmos) == 1
    params = parameters(pmos[0])
    assert params["m"] == "2"
    # drain of the kept instance is vdd: X0 has 1p there, X1 has its source (1p) there
    assert float(params["ad"]) == pytest.approx(1e-12)
    # source is a: X0 has 2p there, X1 has its drain (3p) there
    assert float(params["as"]) == pytest.approx(2.5e-12)
    assert float(params["ps"]) == pytest.approx(7e-6)


def test_other_lines_are_kept():
    merged, _, _ = merge_parallel.merge(FINGERS)
    assert "C0 a b 1.5f" in merged
    assert any(fields[0] == "X2" and fields[-1] == "m=1" for fields in instances(merged))


def test_different_lengths_stay_apart():
    text = FINGERS.replace("as=1p ps=4u w=5u l=0.5u", "as=1p ps=4u w=5u l=1u")
    _, before, after = merge_parallel.merge(text)
    assert (before, after) == (3, 3)


def test_an_instance_already_multiplied_is_refused():
    with pytest.raises(ValueError):
        merge_parallel.merge(FINGERS.replace("pre_layout=0\nX1", "m=2 pre_layout=0\nX1"))


def test_an_unreadable_value_is_refused():
    with pytest.raises(ValueError):
        merge_parallel.merge(FINGERS.replace("ad=3p", "ad=3q"))
