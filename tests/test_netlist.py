import pytest

from hebrailamp import netlist

BLOCK = ".subckt {name} a b\nXM1 a b b b sg13_hv_nmos w=1u l=1u\n.ends\n"
WIRES = ".subckt hebrailamp_wires a\nC1 a 0 2f\n.ends\n"


def every_block(skip=()):
    names = {line.split()[-1] for line in netlist.TOP_CELL.read_text().splitlines() if line.lower().startswith("x")}
    return "".join(WIRES if name == netlist.WIRE_BLOCK else BLOCK.format(name=name)
                   for name in sorted(names) if name not in skip)


def test_amplifier_writes_top_cell_and_blocks(tmp_path):
    blocks = tmp_path / "cells.spice"
    blocks.write_text(every_block())
    written = netlist.amplifier(blocks, tmp_path, ("hebrailamp_bias", "hebrailamp_wires")).read_text()
    assert written.startswith(".subckt hebrailamp ")
    assert ".include" not in written
    assert written.count(".subckt hebrailamp_bias ") == 1


def test_missing_block_fails(tmp_path):
    blocks = tmp_path / "cells.spice"
    blocks.write_text(every_block(skip=("hebrailamp_trim",)))
    with pytest.raises(netlist.NetlistError, match="hebrailamp_trim"):
        netlist.amplifier(blocks, tmp_path, ("hebrailamp_bias",))


def test_block_without_transistors_fails(tmp_path):
    blocks = tmp_path / "cells.spice"
    blocks.write_text(every_block(skip=("hebrailamp_bias",)) + ".subckt hebrailamp_bias a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no sg13_hv"):
        netlist.amplifier(blocks, tmp_path, ("hebrailamp_bias",))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_UNSET_FOR_TEST", raising=False)
    with pytest.raises(netlist.NetlistError):
        netlist.environment("SIGNOFF_UNSET_FOR_TEST")
