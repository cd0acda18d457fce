# ---------------------------------------------------------------------
# test_model_bench.py  the model bench's cut of the RF mirror
# ---------------------------------------------------------------------

from pathlib import Path

import pytest

from schivo.deck import ROOT, cut_cell
from schivo.netlist import read_subckts

CASES = Path(__file__).parent / "cases"
BLOCK = CASES / "model_rf_block.spice"

MIRROR_PORTS = ["VDD", "VSS", "IBIAS", "VCAS"]
RF_NETS = ["RFIN", "RFOUT", "LX"]


def cut(tmp_path, text):
    path = tmp_path / "cut.spice"
    path.write_text(text)
    return read_subckts(path)["mirror_only"]


def test_cut_keeps_the_mirror_and_divider(tmp_path):
    cell = cut(tmp_path, cut_cell(BLOCK, "rfblock", MIRROR_PORTS, RF_NETS, "mirror_only"))
    names = sorted(element.name for element in cell.elements)
    assert names == ["cw2", "x_xrfm_xmc1", "x_xrfm_xmr1", "x_xrfm_xrb", "x_xrfm_xrt", "xcc"]
    assert cell.ports == ["vdd", "vss", "ibias", "vcas"]


def test_cut_drops_every_part_on_an_rf_net(tmp_path):
    cell = cut(tmp_path, cut_cell(BLOCK, "rfblock", MIRROR_PORTS, RF_NETS, "mirror_only"))
    nodes = {node for element in cell.elements for node in element.nodes}
    assert not nodes & {"rfin", "rfout", "lx", "x", "g", "ga"}


def test_cut_of_the_rf_stage_schematic(tmp_path):
    ports = ["VDD", "VSS", "PD", "RANGE", "IBIAS", "VCAS"]
    cell = cut(tmp_path, cut_cell(ROOT / "ip" / "rf_stage.spice", "rf_stage", ports, RF_NETS,
                                  "mirror_only"))
    units = [element for element in cell.elements
             if element.letter == "x" and element.nodes[1] == "ibias"]
    assert len(units) == 4
    assert all("nfet" in element.model for element in units)
    assert cell.ports == ["vdd", "vss", "pd", "range", "ibias", "vcas"]
    assert not any(element.name in ("xm1", "xm2", "xrb", "xcin") for element in cell.elements)


@pytest.mark.parametrize("ports, away, message", [
    (MIRROR_PORTS, ["NOWHERE"], "nothing of rfblock"),
    (["VSS"], ["LX"], "no transistor"),
    (MIRROR_PORTS + ["NOPE"], RF_NETS, "net nope is not in what is left"),
])
def test_cut_refuses_what_it_cannot_make(ports, away, message):
    with pytest.raises(ValueError, match=message):
        cut_cell(BLOCK, "rfblock", ports, away, "mirror_only")


def test_cut_of_a_missing_cell():
    with pytest.raises(ValueError, match="no subcircuit"):
        cut_cell(BLOCK, "nocell", MIRROR_PORTS, RF_NETS, "mirror_only")
