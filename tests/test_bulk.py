"""The source to well current and the pnp estimate of mirror_bd against second figures of our own."""

import math
import re

import pytest

from satprim.analysis import bulk, ngspice, trapped_charge as charge

CORNERS = {corner["name"]: corner for corner in charge.corners()}
BODY = re.compile(r"^(XM[12][a-d] \S+ (?:vb|qfg) vdd) in ", re.M)


def metered_netlist(cell, tmp_path):
    """The schematic with the units' bodies on their own node, fed from in through a 0 V meter."""
    text, count = BODY.subn(r"\1 wells ", cell.netlist.read_text())
    assert count == 8
    text = text.replace(".ends", "Vwells in wells 0\n.ends", 1)
    path = tmp_path / cell.netlist.name
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell_name, name", [("mirror_bd", "tt"), ("mirror_bd", "ff_hot"), ("mirror_bdqfg", "ff_hot")])
def test_source_well_current_against_the_body_terminals(cell_name, name, tmp_path):
    cell = bulk.CELLS[cell_name]
    netlist = metered_netlist(cell, tmp_path)
    point = bulk.operating_point(CORNERS[name], netlist, cell.bench, cell.options)
    # The sources push current through their wells into in, against the meter's sense
    lines = ".control\nop\nlet wells_na = -1e9*i(v.xdut.vwells)\nprint wells_na\n.endc\n"
    bench = ngspice.bench_body(cell.bench, netlist).split(".control")[0]
    metered = ngspice.figures(ngspice.run(charge.compose(CORNERS[name], bench + lines, netlist, cell.options)),
                              ["wells_na"])["wells_na"]
    junctions = 1e9 * sum(point[f"{unit}_ibs"] + point[f"{unit}_ibd"] for unit in bulk.UNITS)
    assert metered == pytest.approx(junctions, rel=0.02)
    assert bulk.source_well_na(point) > 0


def test_pnp_follows_its_forward_bias_by_the_thermal_voltage():
    # 18 mV more forward bias at 27 C doubles an ideal junction's current: exp(0.018 / 0.02585) = 2.006
    low = bulk.pnp_collector(CORNERS["tt"], 0.300)
    high = bulk.pnp_collector(CORNERS["tt"], 0.318)
    assert high / low == pytest.approx(math.exp(0.018 / 0.025852), rel=0.05)


def test_estimate_scales_with_the_emitter_area():
    one = bulk.pnp_estimate_na(CORNERS["tt"], 0.3, units=1)
    eight = bulk.pnp_estimate_na(CORNERS["tt"], 0.3)
    assert eight == pytest.approx(8 * one)
    assert one == pytest.approx(1e9 * bulk.pnp_collector(CORNERS["tt"], 0.3) * 5.8 / 11.56)


def test_a_missing_junction_figure_fails():
    with pytest.raises(KeyError):
        bulk.source_well_na({"m1a_ibs": 1e-12})


def test_an_unknown_cell_or_extra_argument_fails(capsys):
    with pytest.raises(ValueError, match="no bulk-driven cell nocell"):
        bulk.table(cell="nocell")
    assert bulk.main(["nocell"]) == 1
    assert "no bulk-driven cell nocell" in capsys.readouterr().err
    assert bulk.main(["mirror_bd", "mirror_bdqfg"]) == 2
