import pytest

from hebrailamp import merge_fingers

NETLIST = """* core
.subckt core d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=0.5u pre_layout=0
X1 s g d b sg13_hv_nmos ad=3p pd=6u as=1p ps=2u w=1u l=0.5u pre_layout=0
X2 d g s b sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=1u pre_layout=0
C0 d s 1.5f
.ends core
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    merged, before, after = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (3, 2)
    first = devices(merged)[0].split()
    assert first[1:6] == ["d", "g", "s", "b", "sg13_hv_nmos"]
    values = dict(item.split("=") for item in first[6:])
    assert float(values["w"]) == pytest.approx(2e-6)
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert values["ng"] == "2"
    assert values["l"] == "0.5u"


def test_other_lengths_and_capacitors_stay():
    merged, _, _ = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert "l=1u" in devices(merged)[1]
    assert "C0 d s 1.5f\n" in merged


def test_unknown_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_hv_nmos w=1u l=1u nf=2\n"])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
