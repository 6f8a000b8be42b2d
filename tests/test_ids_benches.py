"""The pfet and nfet current benches, run on stand-ins whose figures are known by hand."""

import re
import sys
from pathlib import Path

import pytest

from satprim.analysis import ngspice
from satprim.analysis.ngspice import SimulationError
from satprim.devices import nfet, pfet

CASES = Path(__file__).resolve().parent / "cases" / "devices"
sys.path.insert(0, str(CASES))
import generate  # noqa: E402
import nfet_cases  # noqa: E402

BENCHES = {"pfet": generate.bench, "nfet": nfet_cases.bench}
MODELS = {"pfet": pfet.MODEL, "nfet": nfet.MODEL}
# Terminal voltages of the strong point (gate at vdd = 1.0 V) at both drain biases
STRONG = {
    "pfet": {"sat": {"d": 0.0, "g": 0.0, "s": 1.0, "b": 1.0}, "lin": {"d": 0.95, "g": 0.0, "s": 1.0, "b": 1.0}},
    "nfet": {"sat": {"d": 1.0, "g": 1.0, "s": 0.0, "b": 0.0}, "lin": {"d": 0.05, "g": 1.0, "s": 0.0, "b": 0.0}},
}
CELL = {"pfet": ("pfet_w4_l1_nf4_m1", 4.0, 1.0, 4, 1), "nfet": ("nfet_w4_l1_nf4_m1", 4.0, 1.0, 4, 1)}
SERIES = 100.0
STEP = 1e-3


# Committed decks

def test_committed_benches_are_current():
    assert (CASES / "tb_ids.spice").read_text() == generate.bench(generate.PFETS)
    assert (CASES / "tb_nfet_ids.spice").read_text() == nfet_cases.bench(nfet_cases.NFETS)
    assert (CASES / "tb_nfet_ids_first.spice").read_text() == nfet_cases.bench(
        nfet_cases.NFETS, nfet_cases.FIRST_GATE, strong=False)


@pytest.mark.parametrize("kind, cells, gate", [("pfet", generate.PFETS, "Vgstrong gstrong 0 0"),
                                               ("nfet", nfet_cases.NFETS, "Vgstrong gstrong 0 {vdd}")])
def test_strong_point_has_the_gate_at_the_supply(kind, cells, gate):
    deck = BENCHES[kind](cells)
    assert gate in deck.splitlines()
    assert deck.count('echo "ids_strong_error_pct = ') + deck.count('echo "ids_strong_listed_error_pct = ') == 2 * len(cells)
    assert deck.count('echo "ids_error_pct = ') == 2 * len(cells)
    for name, *_ in cells:
        assert len(re.findall(rf"^x\S+ \S+ gstrong \S+ \S+ {name}$", deck, re.M)) == 2


@pytest.mark.parametrize("cells, listed", [(generate.PFETS, generate.STRONG_LISTED),
                                           (nfet_cases.NFETS, nfet_cases.STRONG_LISTED)])
def test_listed_cells_print_under_their_own_figure(cells, listed):
    names = [name for name, *_ in cells]
    assert listed and listed < set(names)
    for index, name in enumerate(names):
        single = (generate.bench if name.startswith("pfet") else nfet_cases.bench)([cells[index]])
        own = "ids_strong_listed_error_pct" if name in listed else "ids_strong_error_pct"
        other = "ids_strong_error_pct" if name in listed else "ids_strong_listed_error_pct"
        assert single.count(f'echo "{own} = ') == 2 and f'echo "{other} = ' not in single


def test_weak_figures_are_never_listed():
    assert "listed" not in nfet_cases.bench(nfet_cases.NFETS, nfet_cases.FIRST_GATE, strong=False)
    for name, *_ in generate.PFETS + nfet_cases.NFETS:
        assert nfet_cases.figure_of("ids_error_pct", name, generate.STRONG_LISTED | nfet_cases.STRONG_LISTED) == "ids_error_pct"


def test_first_nfet_bias_has_no_strong_point():
    assert "strong" not in nfet_cases.bench(nfet_cases.NFETS, nfet_cases.FIRST_GATE, strong=False)


# Stand-ins

def stand_in(kind, name, w, l, nf, m, series=0.0, shunt=None, model=None):
    """The kit's device as nf * m fingers, with series resistance in source and drain or a shunt across them."""
    lines = [f".subckt {name} d g s b",
             f"XM1 di g si b {model or MODELS[kind]} L={l:g} W={w / nf:g} nf=1 m={nf * m}",
             f"Rd d di {series if series else 1e-3:g}",
             f"Rs s si {series if series else 1e-3:g}"]
    if shunt:
        lines.append(f"Rshunt d s {shunt:g}")
    return "\n".join(lines + [f".ends {name}", ""])


def bench_figures(kind, cell, netlist_text, folder):
    """Both figures of a one-cell bench, in the order printed: [saturation, 50 mV]."""
    netlist = Path(folder, "cells.spice")
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    deck = Path(folder, "tb.spice")
    deck.write_text(BENCHES[kind]([cell]))
    output = ngspice.run(ngspice.deck(ngspice.bench_body(deck, netlist), include=[netlist]))
    figures = {}
    # A listed cell prints its strong figure as ids_strong_listed_error_pct
    for name, pattern in (("ids_error_pct", "ids_error_pct"), ("ids_strong_error_pct", "ids_strong(?:_listed)?_error_pct")):
        figures[name] = [float(value) for value in re.findall(rf"(?m)^{pattern} = (\S+)", output)]
        if len(figures[name]) != 2:
            raise SimulationError(f"the bench printed {len(figures[name])} of 2 {name}")
    return figures


def small_signal(kind, cell):
    """Drain current and its derivatives in gate, drain and body voltage at the strong point, by central
    differences on the kit's device alone."""
    _, w, l, nf, m = cell
    lines, probes = [], {}
    for bias, voltages in STRONG[kind].items():
        for terminal, sign in [(None, 0)] + [(terminal, sign) for terminal in "gdb" for sign in (1, -1)]:
            tag = f"{bias}{terminal or ''}{'p' if sign > 0 else 'm' if sign < 0 else ''}"
            shifted = {node: value + (sign * STEP if node == terminal else 0.0) for node, value in voltages.items()}
            lines += [f"V{tag}{node} {tag}{node} 0 {value:g}" for node, value in shifted.items()]
            lines.append(f"x{tag} {tag}d {tag}g {tag}s {tag}b {MODELS[kind]} L={l:g} W={w / nf:g} nf=1 m={nf * m}")
            probes[tag] = f"i(v{tag}d)"
    checks = []
    for tag, probe in probes.items():
        checks += [f"let current_{tag} = {probe}", f'echo "current_{tag} = $&current_{tag}"']
    names = [f"current_{tag}" for tag in probes]
    values = ngspice.simulate("\n".join(lines + [".control", "op", *checks, ".endc"]), names)

    result = {}
    for bias in STRONG[kind]:
        slope = {terminal: (values[f"current_{bias}{terminal}p"] - values[f"current_{bias}{terminal}m"]) / (2 * STEP)
                 for terminal in "gdb"}
        result[bias] = (values[f"current_{bias}"], slope)
    return result


def hand_error(slope, series):
    """100 |I / I0 - 1| with equal resistance in source and drain.

    The source resistance moves the source by I R against gate, body and drain, and the drain resistance
    moves the drain by I R more, so I = I0 - (gm + gmb) I R - gds 2 I R to first order, with gm, gmb and
    gds the derivatives of I in gate, body and drain voltage. The derivatives share one sign on either
    kind of device, so k = |(gm + gmb) R + 2 gds R| and the error is k / (1 + k).
    """
    k = abs((slope["g"] + slope["b"]) * series + slope["d"] * 2 * series)
    return 100 * k / (1 + k)


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_strong_point_sees_series_resistance(kind, tmp_path):
    cell = CELL[kind]
    figures = bench_figures(kind, cell, stand_in(kind, *cell, series=SERIES), tmp_path)
    operating = small_signal(kind, cell)
    for index, bias in enumerate(("sat", "lin")):
        _, slope = operating[bias]
        expected = hand_error(slope, SERIES)
        # 1.5 % to 6.4 % at 100 Ohm a side, where the first-order figure lies within 1 % of the simulated one
        assert 1.0 < expected < 8.0
        assert figures["ids_strong_error_pct"][index] == pytest.approx(expected, rel=0.05)
        # The weak point carries too little current to see the same resistance
        assert figures["ids_error_pct"][index] < expected / 10


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_figure_is_a_magnitude_when_the_cell_carries_more(kind, tmp_path):
    cell = CELL[kind]
    shunt = 2e6
    figures = bench_figures(kind, cell, stand_in(kind, *cell, shunt=shunt), tmp_path)
    operating = small_signal(kind, cell)
    for index, bias in enumerate(("sat", "lin")):
        voltages = STRONG[kind][bias]
        current, _ = operating[bias]
        expected = 100 * abs(voltages["d"] - voltages["s"]) / shunt / abs(current)
        assert figures["ids_strong_error_pct"][index] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_drawn_device_alone_reads_zero(kind, tmp_path):
    figures = bench_figures(kind, CELL[kind], stand_in(kind, *CELL[kind]), tmp_path)
    assert max(figures["ids_strong_error_pct"] + figures["ids_error_pct"]) < 0.01


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench_figures("pfet", CELL["pfet"], None, tmp_path)


def test_garbled_cell_fails(tmp_path):
    garbled = stand_in("nfet", *CELL["nfet"], model="sky130_fd_pr__nfet_01v9")
    with pytest.raises(SimulationError):
        bench_figures("nfet", CELL["nfet"], garbled, tmp_path)
