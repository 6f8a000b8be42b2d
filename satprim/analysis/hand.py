"""Hand analysis of the five mirrors with the small-signal expressions of "Low Power Circuit Design Techniques: A
Survey" (section II eq. 3 and section III A to E), from ngspice operating points of the schematic netlists, and a
second simulation of the same netlists that checks each expression."""

import functools
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import benches
from . import ngspice, quasi_floating, trapped_charge as charge

ROOT = Path(__file__).resolve().parents[2]
MODULE = "python -m satprim.analysis.hand"
CELLS = ("mirror_gd", "mirror_fg", "mirror_qfg", "mirror_bd", "mirror_bdqfg")
COUPLED = {"mirror_fg", "mirror_qfg", "mirror_bdqfg"}
CUTOFF = {"mirror_qfg", "mirror_bdqfg"}
BODY_DRIVEN = {"mirror_bd", "mirror_bdqfg"}

PFET = "sky130_fd_pr__pfet_01v8_lvt"
DEVICES = {"m1": ("m1a", "m1b", "m1c", "m1d"), "m2": ("m2a", "m2b", "m2c", "m2d")}
UNIT_PROBES = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cbs", "cbb", "capbs", "capbd", "cdd")
CUTOFF_PROBES = ("gds", "gbd", "cgd", "cdd", "capbd")
PLATES = 8

# Largest distance of a hand figure from its simulation
SHARE = 0.15

# BSIM4 parameters of the bin, each with its L, W and LW terms where the bin has them
BINNED = ("k1", "k2", "ndep", "phin", "kt2")
MODEL = ("binunit", "tnom", "toxe", "toxm", "lmin", "lmax", "wmin", "wmax")
KBOQ = 8.617087e-5

PROBE = """.control
op
{lines}
showmod m.xdut.xm1a.m{pfet}
.endc
"""

# Rout is read with the AC source moved to out, at the same reference frequency as Rin
AC_PROBE = """.control
ac dec 100 {start:g} 1G
let gain = abs(i(Vout))
let zin = abs(v(in))
let coupling = abs(v({gate})/v(in))
{reference}meas ac lf_gain find gain at=$&fref
meas ac rin_ohm find zin at=$&fref
meas ac k find coupling at=$&fref
let rin_kohm = rin_ohm/1e3
let relative_gain = gain/lf_gain
meas ac f3db_hz when relative_gain=0.7071067812 fall=1 from=$&fref
let pole_mhz = f3db_hz/1e6
let fref_hz = fref
print fref_hz
print lf_gain
print rin_kohm
print k
print pole_mhz
alter @Iin[acmag]=0
alter @Vout[acmag]=1
ac lin 1 $&fref $&fref
let rout_mohm = 1/abs(i(Vout))/1e6
print rout_mohm
.endc
"""


class HandError(RuntimeError):
    pass


def corner(cell, name):
    for found in charge.corners(ROOT / f"signoff/{cell}.limits.toml"):
        if found["name"] == name:
            return found
    raise HandError(f"{cell} has no sign-off corner {name}")


def spice_options(cell):
    path = ROOT / f"signoff/{cell}.toml"
    options = tomllib.loads(path.read_text()).get("spice", {}).get("options")
    if not options:
        raise HandError(f"{path} sets no [spice] options")
    return options


def probes(cell):
    """ngspice expressions of the figures that the expressions need, each device the sum of its four units."""
    found = {}
    for device, units in DEVICES.items():
        for probe in UNIT_PROBES:
            found[f"{device}_{probe}"] = " + ".join(f"@m.xdut.x{unit}.m{PFET}[{probe}]" for unit in units)
    for probe in ("vbs", "leff", "weff", "l", "w"):
        found[f"m1_unit_{probe}"] = f"@m.xdut.xm1a.m{PFET}[{probe}]"
    if cell in CUTOFF:
        for probe in CUTOFF_PROBES:
            found[f"cutoff_{probe}"] = f"@m.xdut.xmt2.m{PFET}[{probe}]"
    return found


def model_parameters(output):
    """The bin's BSIM4 parameters from the showmod listing at the end of the output; a missing or garbled one
    fails."""
    heading = re.search(r"^\s*BSIM4\S*\s+models\b.*$", output, re.M)
    if not heading:
        raise HandError("ngspice printed no showmod listing")
    listed = {}
    for line in output[heading.end():].splitlines():
        words = line.split()
        if len(words) == 2:
            listed[words[0].lower()] = words[1]

    wanted = list(MODEL) + [prefix + name for name in BINNED for prefix in ("", "l", "w", "p")]
    values = {}
    for name in wanted:
        text = listed.get(name)
        if text is None:
            raise HandError(f"showmod printed no {name}")
        if not ngspice.NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise HandError(f"showmod printed {name} = {text}, not a number")
        values[name] = float(text)
    return values


def probe_deck(cell, corner_entry):
    netlist = ROOT / f"build/netlist/{cell}.spice"
    body = ngspice.bench_body(ROOT / f"build/bench/tb_{cell}_dc.spice", netlist).split(".control")[0]
    lines = "\n".join(f"let {name} = {expression}\nprint {name}" for name, expression in probes(cell).items())
    return charge.compose(corner_entry, body + PROBE.format(lines=lines, pfet=PFET), netlist, spice_options(cell))


def parse_operating_point(cell, output):
    point = ngspice.figures(output, list(probes(cell)))
    point["model"] = model_parameters(output)
    return point


@functools.lru_cache(maxsize=None)
def operating_point(cell, name):
    """The .op figures of M1, M2 and the cut-off pfet, and the BSIM4 parameters of the units' bin."""
    return parse_operating_point(cell, ngspice.run(probe_deck(cell, corner(cell, name))))


def binned(model, name, leff, weff):
    """A bin's parameter at the unit's size. binunit 1 takes the L and W terms in um, any other value in m."""
    scale = 1e-6 if model["binunit"] == 1 else 1.0
    return (model[name] + model["l" + name] * scale / leff + model["w" + name] * scale / weff
            + model["p" + name] * scale * scale / (leff * weff))


def surface_potential(ndep, phin, tnom):
    """BSIM4's Phis at zero bias, from NDEP (cm-3) and PHIN at the model's TNOM, as the model computes it."""
    thermal = KBOQ * tnom
    gap = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) * math.sqrt(tnom / 300.15) * math.exp(21.5565981 - gap / (2 * thermal))
    return thermal * math.log(ndep / intrinsic) + phin + 0.4


def body_factor(point, temp):
    """eta = gmb / gm from the body-effect relation (survey section II, eq. 3) with BSIM4's threshold.

    Vth = VTH0 + K1ox (sqrt(Phis - Vbs) - sqrt(Phis)) - K2ox Vbs + KT2 Vbs (T / TNOM - 1), so
    eta = K1ox / (2 sqrt(Phis - Vbs)) + K2ox - KT2 (T / TNOM - 1). K1, K2, KT2, NDEP and PHIN are the bin's, with
    its L, W and LW terms at the unit's Leff and Weff, as ngspice's showmod lists them for XM1a at the corner.
    Vbs is ngspice's own for XM1a, which it prints with the pfet's sign folded in, so a forward-biased body
    reads positive. Returns eta with K1 alone and with every term.
    """
    model = point["model"]
    leff, weff = point["m1_unit_leff"], point["m1_unit_weff"]
    length, width = point["m1_unit_l"], point["m1_unit_w"]
    if not (model["lmin"] <= length < model["lmax"] and model["wmin"] <= width < model["wmax"]):
        raise HandError(f"the listed model's bin does not hold L = {length:g}, W = {width:g}")

    oxide = model["toxe"] / model["toxm"]
    k1, k2 = binned(model, "k1", leff, weff) * oxide, binned(model, "k2", leff, weff) * oxide
    kt2 = binned(model, "kt2", leff, weff)
    phis = surface_potential(binned(model, "ndep", leff, weff), binned(model, "phin", leff, weff), model["tnom"])
    vbs = point["m1_unit_vbs"]
    if not vbs < phis:
        raise HandError(f"Vbs = {vbs:g} V is past Phis = {phis:g} V")

    first = k1 / (2 * math.sqrt(phis - vbs))
    return first, first + k2 - kt2 * ((temp + 273.15) / model["tnom"] - 1)


def coupling_capacitance(cell, corner_entry):
    """The plates from qfg or fg to in: the kit's MIM density at the corner's capacitor setting times each drawn
    plate of the schematic with the model's growth on W and L."""
    density, growth = quasi_floating.capacitor_density(corner_entry)
    text = (ROOT / f"build/netlist/{cell}.spice").read_text()
    plates = re.findall(r"^X\S+ (?:fg|qfg) in sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", text, re.M)
    if len(plates) != PLATES:
        raise HandError(f"{cell} holds {len(plates)} plates from its gate to in, not {PLATES}")
    return sum(density * (float(width) + growth) * (float(length) + growth) for width, length in plates)


def series(first, second):
    """The survey's C || X of two capacitances that divide the input, taken in series."""
    return first * second / (first + second)


def expressions(cell, point, coupling, temp):
    """The survey's figures for one mirror from its operating point. ngspice's cgs and cbs are the derivatives
    of the gate and bulk charge with respect to the source voltage, so they print negative: Cgs is -cgs, and
    Csb is -cbs plus the source junction's capbs. C_gd,MP is |cgd| of the cut-off pfet XMT2 at qfg."""
    if cell not in CELLS:
        raise HandError(f"no mirror {cell}")
    gm1, gm2 = point["m1_gm"], point["m2_gm"]
    gmb1, gmb2 = point["m1_gmbs"], point["m2_gmbs"]
    gds1, gds2 = point["m1_gds"], point["m2_gds"]
    gates = point["m1_cgg"] + point["m2_cgg"]
    gate_source = -(point["m1_cgs"] + point["m2_cgs"])
    source_bulk = -(point["m1_cbs"] + point["m2_cbs"]) + point["m1_capbs"] + point["m2_capbs"]
    cutoff = abs(point["cutoff_cgd"]) if cell in CUTOFF else 0.0

    k = coupling / (coupling + gates) if cell in COUPLED else None
    k1 = coupling / (coupling + gates + cutoff) if cell in CUTOFF else None

    if cell == "mirror_gd":
        drive, output_drive, capacitance = gm1, gm2, gate_source
    elif cell == "mirror_fg":
        drive, output_drive, capacitance = k * gm1, k * gm2, series(coupling, gate_source)
    elif cell == "mirror_qfg":
        drive, output_drive, capacitance = k1 * gm1, k1 * gm2, series(coupling, gate_source + cutoff)
    elif cell == "mirror_bd":
        drive, output_drive, capacitance = gmb1, gmb2, source_bulk
    else:
        # The survey's gain for this mirror prints k below the line and k1 above it; k1 is taken for both, as
        # in its dominant pole
        drive, output_drive = k1 * gm1 + gmb1, k1 * gm2 + gmb2
        capacitance = series(coupling, gate_source + source_bulk + cutoff)

    eta_first, eta = body_factor(point, temp)
    figures = {"rin_kohm": 1e-3 / (drive + gds1), "rout_mohm": 1e-6 / gds2, "gain": output_drive / drive,
               "pole_mhz": drive / (2 * math.pi * capacitance) / 1e6, "k": k, "k1": k1, "eta": eta,
               "eta_k1": eta_first}
    return checked(figures, cell)


def checked(figures, cell):
    for name, value in figures.items():
        if value is not None and not math.isfinite(value):
            raise HandError(f"{cell}: {name} is {value}")
    return figures


def analyse(cell, name):
    """Hand figures of a mirror at a sign-off corner: rin_kohm, rout_mohm, gain, pole_mhz, k, k1, eta (and eta_k1,
    with K1 alone). k is None for mirror_gd and mirror_bd, and k1 for every mirror without a cut-off pfet."""
    entry = corner(cell, name)
    point = operating_point(cell, name)
    coupling = coupling_capacitance(cell, entry) if cell in COUPLED else 0.0
    return expressions(cell, point, coupling, entry["temp"])


def ac_deck(cell, corner_entry):
    netlist = ROOT / f"build/netlist/{cell}.spice"
    setup = benches.CELLS[cell]
    body = ngspice.bench_body(ROOT / f"build/bench/tb_{cell}_ac.spice", netlist).split(".control")[0]
    start = benches.QUASI_FLOATING_FSTART if setup.quasi_floating else benches.FSTART
    control = AC_PROBE.format(start=start, gate=setup.gate, reference=benches.reference_lines(setup))
    return charge.compose(corner_entry, body + control, netlist, spice_options(cell))


def parse_ac(cell, output):
    """Rin, Rout, gain and coupling at the reference frequency, and the -3 dB point of the current gain. The
    reference must sit a decade below that point, or the figures read there are not low-frequency ones."""
    found = ngspice.figures(output, ["fref_hz", "lf_gain", "rin_kohm", "k", "pole_mhz", "rout_mohm"])
    if not 10 * found["fref_hz"] <= 1e6 * found["pole_mhz"]:
        raise HandError(f"{cell}: the reference {found['fref_hz']:g} Hz is less than a decade below the pole")
    return {"rin_kohm": found["rin_kohm"], "rout_mohm": found["rout_mohm"], "gain": found["lf_gain"],
            "pole_mhz": found["pole_mhz"], "k": found["k"] if cell in COUPLED else None, "fref_hz": found["fref_hz"]}


def simulate(cell, name):
    """Simulated figures of a mirror at a sign-off corner: rin_kohm, rout_mohm, gain and k from .ac at the
    reference frequency, pole_mhz from the .ac current gain, and eta as gmbs / gm of M1 from .op."""
    if cell not in CELLS:
        raise HandError(f"no mirror {cell}")
    figures = parse_ac(cell, ngspice.run(ac_deck(cell, corner(cell, name))))
    point = operating_point(cell, name)
    figures["eta"] = point["m1_gmbs"] / point["m1_gm"]
    return checked(figures, cell)


def difference_pct(hand, simulated):
    if not (math.isfinite(hand) and math.isfinite(simulated)) or simulated == 0:
        raise HandError(f"cannot compare {hand} with {simulated}")
    return 100 * (hand / simulated - 1)


def within(hand, simulated, share=SHARE):
    return abs(difference_pct(hand, simulated)) <= 100 * share


def compared(cell, hand, simulated):
    """{figure: (hand, simulated, %)} for every figure that both sides have. The coupling is k1 where the survey
    uses k1, and k for mirror_fg."""
    pairs = {"rin_kohm": "rin_kohm", "rout_mohm": "rout_mohm", "gain": "gain", "pole_mhz": "pole_mhz",
             "eta": "eta"}
    if cell in COUPLED:
        pairs["k1" if cell in CUTOFF else "k"] = "k"
    return {figure: (hand[figure], simulated[other], difference_pct(hand[figure], simulated[other]))
            for figure, other in pairs.items()}


def worst(differences):
    """The figure farthest from its simulation, from {figure: %}."""
    if not differences:
        raise HandError("no figure to judge")
    figure = max(differences, key=lambda name: abs(differences[name]))
    return figure, differences[figure]


def study(cells, names, workers=3):
    """{(cell, corner): (hand, simulated)}, with at most workers ngspice runs at once."""
    jobs = [(cell, name) for cell in cells for name in names]
    workers = max(1, min(workers, ngspice.cores(), len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        hands = pool.map(lambda job: analyse(*job), jobs)
        simulations = pool.map(lambda job: simulate(*job), jobs)
        return dict(zip(jobs, zip(hands, simulations)))


UNITS = {"rin_kohm": "Rin (kOhm)", "rout_mohm": "Rout (MOhm)", "gain": "gain", "pole_mhz": "pole (MHz)",
         "k": "k", "k1": "k1", "eta": "eta"}


def table(cell, rows):
    """A markdown table of one cell: hand, simulated and % for each figure at each corner."""
    figures = list(compared(cell, *rows[0][1]))
    lines = [f"### {cell}, schematic netlist", "",
             "| corner | " + " | ".join(f"{UNITS[figure]} hand / sim (%)" for figure in figures)
             + " | eta, K1 alone | worst |",
             "|---|" + "---|" * (len(figures) + 2)]
    for name, (hand, simulated) in rows:
        pairs = compared(cell, hand, simulated)
        cells = [f"{h:.4g} / {s:.4g} ({d:+.1f})" for h, s, d in pairs.values()]
        figure, difference = worst({key: value[2] for key, value in pairs.items()})
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {hand['eta_k1']:.4g} | {figure} {difference:+.1f} % |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    cells = arguments or list(CELLS)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        print(f"no mirror {', '.join(unknown)}; the mirrors are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    names = [entry["name"] for entry in charge.corners()]
    found = study(cells, names)
    for cell in cells:
        print(table(cell, [(name, found[(cell, name)]) for name in names]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
