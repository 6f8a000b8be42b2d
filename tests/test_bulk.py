"""The source to well current and the pnp estimate of mirror_bd against second figures of our own."""

import math
import re

import pytest

from satprim.analysis import bulk, ngspice, trapped_charge as charge

CORNERS = {corner["name"]: corner for corner in charge.corners()}
BODY = re.compile(r"^(XM[12][a-d] \S+ vb vdd) in ", re.M)


def metered_netlist(tmp_path):
    """The schematic with the units' bodies on their own node, fed from in through a 0 V meter."""
    text, count = BODY.subn(r"\1 wells ", bulk.NETLIST.read_text())
    assert count == 8
    text = text.replace(".ends", "Vwells in wells 0\n.ends", 1)
    path = tmp_path / "mirror_bd.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", ["tt", "ff_hot"])
def test_source_well_current_against_the_body_terminals(name, tmp_path):
    netlist = metered_netlist(tmp_path)
    point = bulk.operating_point(CORNERS[name], netlist)
    # The sources push current through their wells into in, against the meter's sense
    lines = ".control\nop\nlet wells_na = -1e9*i(v.xdut.vwells)\nprint wells_na\n.endc\n"
    bench = ngspice.bench_body(bulk.DC_BENCH, netlist).split(".control")[0]
    metered = ngspice.figures(ngspice.run(charge.compose(CORNERS[name], bench + lines, netlist, bulk.OPTIONS)),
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
