"""Gate-line headroom of mirror_gd and of a comparator tail on its gate line, swept over the unit size."""

import math
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parents[2]
DOCUMENT = ROOT / "doc/headroom.md"

MODEL = "sky130_fd_pr__pfet_01v8_lvt"
PROBE = "@m.{instance}.m" + MODEL + "[{name}]"
WORKERS = 4

VDD = 1.0
IIN = 10e-6
VOUT = 0.4
VCM = 0.2
UNITS = 4
HEADROOM = 0.025

CORNERS = [
    ("tt", "tt", 27),
    ("tt_cold", "tt", -40),
    ("tt_hot", "tt", 125),
    ("ss_cold", "ss", -40),
    ("ss_hot", "ss", 125),
    ("ff_cold", "ff", -40),
    ("ff_hot", "ff", 125),
]
STRESS = "ss_cold"

# Unit W and L of M1, M2 and the tail, in um
SIZES = [(8, 4), (16, 4), (24, 4), (32, 4), (64, 4), (8, 2), (16, 2), (16, 5), (20, 5), (24, 5)]

# Input pair variants: W, L and body of each of the two devices
PAIRS = [(8, 1, "vdd"), (16, 1, "vdd"), (32, 1, "vdd"), (64, 1, "vdd"), (8, 1, "source")]
BASELINE_PAIR = 0

# Cell limits
AREA_LIMIT = 4000.0
BANDWIDTH_LIMIT = 2.0
SIGMA_LIMIT = 1.5

# Cell outline: six unit columns by four unit rows. The fixed parts are what the
# drawn 3710.2 um2 cell (41.27 by 89.9 um at W = 20, L = 5) holds beyond the
# unit pitches: ring and riser room across, bus and gate regions and rings up.
COLUMNS, ROWS = 6, 4
COLUMN_EXTRA = 0.58 + 0.42
DRAWN = (41.27, 89.9)
WIDTH_FIXED = DRAWN[0] - COLUMNS * (5 + COLUMN_EXTRA)
HEIGHT_FIXED = DRAWN[1] - ROWS * 20

# Sign-off runs on the schematic at tt (signoff sim signoff/mirror_gd.toml dc --schematic --samples 40,
# and ac --schematic), unit W = 20, L = 5: sigma of 100*Iout/Iin over 40 seeds, and the .ac bandwidth
SIGMA_REFERENCE = 0.648
BANDWIDTH_REFERENCE = 5.963
REFERENCE_SIZE = (20, 5)
SIGNOFF_RUN = "signoff sim signoff/mirror_gd.toml ac --schematic"
SIGMA_RUN = "signoff sim signoff/mirror_gd.toml dc --schematic --samples 40"


def unit(instance, drain, gate, source, body, w, l):
    return (f"{instance} {drain} {gate} {source} {body} {MODEL} L={l:g} W={w:g} nf=1 "
            f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g} "
            f"nrd={0.29 / w:.4g} nrs={0.29 / w:.4g} sa=0 sb=0 sd=0 mult=1 m=1")


def probe(instance, name):
    return PROBE.format(instance=instance, name=name)


def total(instances, name):
    return " + ".join(probe(instance, name) for instance in instances)


def names():
    figures = ["vsg", "m1_vdsat", "m1_gm", "m1_id", "cgg_total"]
    for index in range(len(PAIRS)):
        figures += [f"tail{index}_vsd", f"tail{index}_vdsat", f"tail{index}_id", f"pair{index}_vsg"]
    return figures


def body(w, l):
    letters = "abcd"[:UNITS]
    m1 = [f"xm1{letter}" for letter in letters]
    m2 = [f"xm2{letter}" for letter in letters]
    lines = [f"Vdd vdd 0 {VDD:g}", f"Iin in 0 {IIN:g}", f"Vout out 0 {VOUT:g}", f"Vcm cm 0 {VCM:g}", "Vload load 0 0"]
    lines += [unit(name, "in", "in", "vdd", "vdd", w, l) for name in m1]
    lines += [unit(name, "out", "in", "vdd", "vdd", w, l) for name in m2]

    # Tail and pair, one copy per pair variant. The copies draw no DC current
    # from the gate line, so one operating point serves all of them.
    tails = {}
    for index, (pair_w, pair_l, pair_body) in enumerate(PAIRS):
        common = f"cs{index}"
        well = common if pair_body == "source" else "vdd"
        tails[index] = [f"xt{index}{letter}" for letter in letters]
        lines += [unit(name, common, "in", "vdd", "vdd", w, l) for name in tails[index]]
        lines += [unit(f"xp{index}{side}", "load", "cm", common, well, pair_w, pair_l) for side in "pn"]

    control = ["op",
               f"let vsg = {VDD:g} - v(in)",
               f"let m1_vdsat = {probe(m1[0], 'vdsat')}",
               f"let m1_gm = {total(m1, 'gm')}",
               f"let m1_id = {total(m1, 'id')}",
               f"let cgg_total = {total(m1 + m2, 'cgg')}"]
    for index, instances in tails.items():
        control += [f"let tail{index}_vsd = {VDD:g} - v(cs{index})",
                    f"let tail{index}_vdsat = {probe(instances[0], 'vdsat')}",
                    f"let tail{index}_id = {total(instances, 'id')}",
                    f"let pair{index}_vsg = v(cs{index}) - {VCM:g}"]
    control += [f"print {name}" for name in names()]
    return "\n".join(lines + [".control"] + control + [".endc"])


def area(w, l):
    return (COLUMNS * (l + COLUMN_EXTRA) + WIDTH_FIXED) * (ROWS * w + HEIGHT_FIXED)


def simulate():
    jobs, keys = [], []
    for w, l in SIZES:
        deck = body(w, l)
        for corner, section, temp in CORNERS:
            jobs.append((deck, names(), {"corner": section, "temp": temp}))
            keys.append(((w, l), corner))
    return dict(zip(keys, ngspice.simulate_many(jobs, WORKERS)))


def derive(raw):
    """Per size and corner: the figures in the units the tables use."""
    reference = raw[(REFERENCE_SIZE, "tt")]
    spread = math.sqrt(2 / UNITS)
    sigma_vth_reference = SIGMA_REFERENCE / 100 / (reference["m1_gm"] / reference["m1_id"] * spread)

    rows = {}
    for (size, corner), point in raw.items():
        w, l = size
        gm_over_id = point["m1_gm"] / point["m1_id"]
        sigma_vth = sigma_vth_reference * math.sqrt(REFERENCE_SIZE[0] * REFERENCE_SIZE[1] / (w * l))
        row = {
            "vsg_mv": 1e3 * point["vsg"],
            "vdsat_mv": 1e3 * point["m1_vdsat"],
            "gm_over_id": gm_over_id,
            "bandwidth_mhz": point["m1_gm"] / (2 * math.pi * point["cgg_total"]) / 1e6,
            "sigma_pct": 100 * gm_over_id * sigma_vth * spread,
        }
        for index in range(len(PAIRS)):
            vsd, vdsat = point[f"tail{index}_vsd"], point[f"tail{index}_vdsat"]
            row[f"tail{index}_vsd_mv"] = 1e3 * vsd
            row[f"tail{index}_vdsat_mv"] = 1e3 * vdsat
            row[f"tail{index}_margin_mv"] = 1e3 * (vsd - vdsat - HEADROOM)
            row[f"tail{index}_ua"] = 1e6 * point[f"tail{index}_id"]
            row[f"pair{index}_vsg_mv"] = 1e3 * point[f"pair{index}_vsg"]
        rows[(size, corner)] = row
    return rows, 1e3 * sigma_vth_reference


def label(size):
    return f"{size[0]:g} / {size[1]:g}"


def worst(rows, size, key, lowest):
    values = {corner: rows[(size, corner)][key] for corner, _, _ in CORNERS}
    pick = min if lowest else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def corner_table(rows, key, lowest, digits):
    header = "| Unit W / L (um) | " + " | ".join(corner for corner, _, _ in CORNERS) + " |"
    lines = [header, "|---|" + "---:|" * len(CORNERS)]
    for size in SIZES:
        marked, _ = worst(rows, size, key, lowest)
        cells = []
        for corner, _, _ in CORNERS:
            text = f"{rows[(size, corner)][key]:.{digits}f}"
            cells.append(f"**{text}**" if corner == marked else text)
        lines.append(f"| {label(size)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(rows):
    base = BASELINE_PAIR
    lines = ["| Unit W / L (um) | Area (um2) | Bandwidth, worst (MHz) | Sigma, worst (%) | "
             f"M1 vdsat at {STRESS} (mV) | Tail Vsd at {STRESS} (mV) | Margin at {STRESS} (mV) | Meets all |",
             "|---|---:|---:|---:|---:|---:|---:|---|"]
    verdicts = {}
    for size in SIZES:
        stress = rows[(size, STRESS)]
        bandwidth_corner, bandwidth = worst(rows, size, "bandwidth_mhz", True)
        sigma_corner, sigma = worst(rows, size, "sigma_pct", False)
        cell_area = area(*size)
        failed = []
        if cell_area > AREA_LIMIT:
            failed.append("area")
        if bandwidth < BANDWIDTH_LIMIT:
            failed.append("bandwidth")
        if sigma > SIGMA_LIMIT:
            failed.append("sigma")
        if stress[f"tail{base}_margin_mv"] <= 0:
            failed.append("margin")
        verdicts[size] = failed
        lines.append(f"| {label(size)} | {cell_area:.1f} | {bandwidth:.2f} ({bandwidth_corner}) | "
                     f"{sigma:.2f} ({sigma_corner}) | {stress['vdsat_mv']:.1f} | {stress[f'tail{base}_vsd_mv']:.1f} | "
                     f"{stress[f'tail{base}_margin_mv']:.1f} | "
                     f"{'yes' if not failed else 'no (' + ', '.join(failed) + ')'} |")
    return "\n".join(lines), verdicts


def pair_name(index):
    pair_w, pair_l, pair_body = PAIRS[index]
    return f"{pair_w:g} / {pair_l:g}, body at {pair_body}"


def pair_table(rows):
    lines = ["| Tail unit W / L (um) | " + " | ".join(f"Pair {pair_name(index)}" for index in range(len(PAIRS))) + " |",
             "|---|" + "---:|" * len(PAIRS)]
    for size in SIZES:
        stress = rows[(size, STRESS)]
        cells = [f"{stress[f'tail{index}_margin_mv']:.1f} ({stress[f'tail{index}_vsd_mv']:.1f})"
                 for index in range(len(PAIRS))]
        lines.append(f"| {label(size)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def within_limits(verdicts):
    """The sizes that meet the area, bandwidth and mismatch limits, whatever their margin."""
    return [size for size in SIZES if not set(verdicts[size]) & {"area", "bandwidth", "sigma"}]


def conclusion(rows, verdicts):
    base = BASELINE_PAIR
    allowed = within_limits(verdicts)
    passing = [size for size in allowed if not verdicts[size]]
    if not allowed:
        return "No simulated size meets the area, bandwidth and mismatch limits together.", None

    best = max(allowed, key=lambda size: rows[(size, STRESS)][f"tail{base}_margin_mv"])
    stress = rows[(best, STRESS)]
    margin = stress[f"tail{base}_margin_mv"]
    if passing:
        text = (f"Yes. At unit W / L = {label(best)} um the tail keeps {margin:.1f} mV above vdsat + 25 mV at "
                f"{STRESS}, and the cell stays within the area, bandwidth and mismatch limits.")
        return text, best

    vsd, vdsat = stress[f"tail{base}_vsd_mv"], stress[f"tail{base}_vdsat_mv"]
    bandwidth_corner, bandwidth = worst(rows, best, "bandwidth_mhz", True)
    sigma_corner, sigma = worst(rows, best, "sigma_pct", False)
    text = (f"No size within {AREA_LIMIT:.0f} um2, {BANDWIDTH_LIMIT:g} MHz and {SIGMA_LIMIT:g} % gives the tail "
            f"its headroom at {STRESS}. The best of them is unit W / L = {label(best)} um "
            f"({area(*best):.1f} um2, {bandwidth:.2f} MHz at {bandwidth_corner}, {sigma:.2f} % at {sigma_corner}). "
            f"Its tail has Vsd = {vsd:.1f} mV at {STRESS} against the {vdsat + 1e3 * HEADROOM:.1f} mV it needs "
            f"(vdsat of {vdsat:.1f} mV plus 25 mV), so the margin is short by {-margin:.1f} mV. "
            f"With that Vsd, the tail would need a vdsat below {vsd - 1e3 * HEADROOM:.1f} mV, and the lowest we "
            f"saw on any size was {min(row['vdsat_mv'] for (size, corner), row in rows.items() if corner == STRESS):.1f} mV.")
    return text, best


def alternatives(rows):
    """The tail and pair pairings that close the margin at the stress corner, with their worst corner."""
    found = []
    for size in SIZES:
        for index in range(len(PAIRS)):
            if rows[(size, STRESS)][f"tail{index}_margin_mv"] > 0:
                corner, margin = worst(rows, size, f"tail{index}_margin_mv", True)
                found.append((size, index, corner, margin))
    return found


def shorter_l(rows):
    """Each shorter-L size against a longer one of the same W/L, at the stress corner."""
    base = BASELINE_PAIR
    pairs = [(short, long) for short in SIZES for long in SIZES
             if short[1] < long[1] and math.isclose(short[0] / short[1], long[0] / long[1])]
    if not pairs:
        return ""
    changes = [rows[(short, STRESS)][f"tail{base}_margin_mv"] - rows[(long, STRESS)][f"tail{base}_margin_mv"]
               for short, long in pairs]
    compared = " and ".join(f"{label(short)} against {label(long)}" for short, long in pairs)
    return (f"A shorter L at the same W/L ({compared}) changes the margin at {STRESS} by "
            f"{min(changes):+.1f} to {max(changes):+.1f} mV, so it buys bandwidth and area, costs mismatch and gains no headroom.")


def chosen(rows):
    """What the drawn size gives a tail on its gate line at the stress corner."""
    base = BASELINE_PAIR
    stress = rows[(REFERENCE_SIZE, STRESS)]
    widest = max(range(len(PAIRS)), key=lambda index: stress[f"tail{index}_margin_mv"])
    before = rows[(SIZES[0], STRESS)]
    return [
        "## The drawn size",
        "",
        f"`mirror_gd` is drawn at unit W / L = {label(REFERENCE_SIZE)} um ({area(*REFERENCE_SIZE):.1f} um2 in this "
        f"model). At {STRESS} its Vsg is {stress['vsg_mv']:.1f} mV and its vdsat {stress['vdsat_mv']:.1f} mV, "
        f"against {before['vsg_mv']:.1f} and {before['vdsat_mv']:.1f} mV at {label(SIZES[0])} um, so the sink "
        f"that feeds `in` gains {before['vsg_mv'] - stress['vsg_mv']:.1f} mV. A tail on this gate line gains "
        f"almost nothing from it. With the W = {PAIRS[base][0]:g} um pair it has Vsd = "
        f"{stress[f'tail{base}_vsd_mv']:.1f} mV and a margin of {stress[f'tail{base}_margin_mv']:.1f} mV at "
        f"{STRESS}, and carries {stress[f'tail{base}_ua']:.2f} uA. Even the pair of {pair_name(widest)} leaves "
        f"it {stress[f'tail{widest}_margin_mv']:.1f} mV. The comparator's tail therefore takes its bias from a "
        "leg of its own at a lower current density, fed from the mirror's output, and not from this gate line.",
        "",
    ]


def largest_width(l):
    return (AREA_LIMIT / (COLUMNS * (l + COLUMN_EXTRA) + WIDTH_FIXED) - HEIGHT_FIXED) / ROWS


def render(rows, sigma_vth_reference):
    table, verdicts = summary(rows)
    verdict, best = conclusion(rows, verdicts)
    base = BASELINE_PAIR
    pair_w, pair_l, _ = PAIRS[base]
    reference = rows[(REFERENCE_SIZE, "tt")]
    stress = {size: rows[(size, STRESS)] for size in SIZES}
    # The widest unit at the first size's L that still meets the cell's limits
    smallest = SIZES[0]
    widest = max((size for size in within_limits(verdicts) if size[1] == smallest[1]), key=lambda size: size[0],
                 default=smallest)
    vsd = [stress[size][f"tail{base}_vsd_mv"] for size in SIZES]
    current = [stress[size][f"tail{base}_ua"] for size in SIZES]
    tail_matches = max(abs(row[f"tail{base}_vdsat_mv"] - row["vdsat_mv"]) for row in rows.values())
    worst_corners = {worst(rows, size, f"tail{base}_margin_mv", True)[0] for size in SIZES}

    text = [
        "# Gate-line headroom of mirror_gd",
        "",
        "Generated by `python -m satprim.analysis.headroom` on the schematic-level devices "
        "(no layout, no mismatch).",
        "",
        "The comparator's tail will take its gate from the `in` line of `mirror_gd`, so its Vsg is M1's. "
        "We swept the mirror's unit size and hung a tail of the same unit size on the gate line, feeding a "
        f"pfet_01v8_lvt pair (W = {pair_w:g} um, L = {pair_l:g} um, nf = 1, body at vdd) with both inputs at "
        f"Vcm = {VCM:g} V and both drains held at 0 V. The tail has {UNITS} units, so it copies the full "
        f"{IIN * 1e6:g} uA. The tail's vdsat is within {tail_matches:.1f} mV of M1's at every size and corner, "
        "which confirms that the tail's own width cannot lower it. Widening M1 and M2 does lower vdsat "
        f"(from {stress[smallest]['vdsat_mv']:.1f} mV at W = {smallest[0]:g} um to "
        f"{stress[widest]['vdsat_mv']:.1f} mV at W = {widest[0]:g} um, L = {widest[1]:g} um, at {STRESS}), but the tail's Vsd at {STRESS} is only {min(vsd):.1f} to "
        f"{max(vsd):.1f} mV over every size. That Vsd is what the pair's Vsg leaves of Vdd - Vcm, and the "
        f"mirror cannot raise it. At {STRESS} the tail is in triode and carries {min(current):.2f} to "
        f"{max(current):.2f} uA instead of {IIN * 1e6:g} uA.",
        "",
        "## Summary",
        "",
        "Every figure is from the operating point at Iin = 10 uA, Vdd = 1.0 V and the mirror's output held at "
        f"{VOUT:g} V. The margin is the tail's Vsd - vdsat - 25 mV with the W = {pair_w:g} um pair, and it must be "
        f"positive at {STRESS}. The lowest margin falls at {', '.join(sorted(worst_corners))} for every size.",
        "",
        table,
        "",
        verdict,
        "",
        *chosen(rows),
        "## What would serve instead",
        "",
        "Every deck also carried copies of the tail with wider pairs and with the pair's body tied to its common "
        f"source. The table gives the margin at {STRESS} in mV, with the tail's Vsd in parentheses. Each row can "
        "also be read as a tail with its own diode leg of the same four units at 10 uA, which sets the tail's "
        "current density apart from the mirror's. That is how the sizes outside the mirror's limits would be used.",
        "",
        pair_table(rows),
        "",
    ]

    tied = next(index for index, (pair_w, pair_l, pair_body) in enumerate(PAIRS)
                if pair_body == "source" and (pair_w, pair_l) == PAIRS[base][:2])
    reference_size = best or REFERENCE_SIZE
    body_gain = stress[reference_size][f"tail{tied}_margin_mv"] - stress[reference_size][f"tail{base}_margin_mv"]
    text += [
        "A wider pair lowers its own Vsg and so leaves the tail more Vsd, and a lower tail density lowers the "
        f"vdsat the tail needs. Tying the pair's body to its source gains only {body_gain:.1f} mV at "
        f"{label(reference_size)} um, because the common source sits close to vdd. The kit holds no pfet of lower "
        f"threshold than pfet_01v8_lvt. {shorter_l(rows)} Vcm stays at {VCM:g} V as the specification fixes it.",
        "",
    ]

    found = alternatives(rows)
    if found:
        text += [f"Only these pairings close the margin at {STRESS}:", ""]
        for size, index, corner, margin in found:
            w, l = size
            where = "its worst corner" if corner == STRESS else f"{margin:.1f} mV at its worst corner, {corner}"
            text.append(f"- a tail of unit W / L = {label(size)} um with its own diode leg ({2 * UNITS * w * l:.0f} um2 "
                        f"of gate for both) and a pair of {pair_name(index)}, at "
                        f"{rows[(size, STRESS)][f'tail{index}_margin_mv']:.1f} mV at {STRESS} ({where})")
        allowed = within_limits(verdicts)
        on_line = [item for item in found if item[0] in allowed]
        closest = max(((size, index) for size in allowed for index in range(len(PAIRS))),
                      key=lambda item: stress[item[0]][f"tail{item[1]}_margin_mv"])
        text.append("")
        if not on_line:
            size, index = closest
            text.append(f"None of them is a size the mirror itself can take, so each needs a tail bias leg of its "
                        f"own. On the mirror's gate line the best pairing ({label(size)} um with the pair of "
                        f"{pair_name(index)}) still leaves the tail "
                        f"{-stress[size][f'tail{index}_margin_mv']:.1f} mV short.")
        thin = [item for item in found if rows[(item[0], STRESS)][f"tail{item[1]}_margin_mv"] < 5]
        if thin:
            text[-1] += (" A margin under 5 mV, as at " + ", ".join(f"{label(item[0])} um" for item in thin)
                         + ", leaves almost nothing for layout or mismatch.")
        text.append("")
    else:
        text += [f"None of these pairings closes the margin at {STRESS}.", ""]

    text += [
        "## Area, bandwidth and mismatch estimates",
        "",
        f"The area is the drawn cell scaled to the unit size. The cell holds {COLUMNS} by {ROWS} unit sites "
        f"(8 active, 16 dummies) of pitch (L + {COLUMN_EXTRA:.2f}) um across and W um up, "
        f"plus {WIDTH_FIXED:.2f} um across and {HEIGHT_FIXED:.2f} um up for the rings, risers, buses and gate "
        f"regions, as taken from the drawn {DRAWN[0] * DRAWN[1]:.1f} um2 cell at W / L = {label(REFERENCE_SIZE)} um. "
        f"The widest unit that fits {AREA_LIMIT:.0f} um2 is W = {largest_width(4):.1f} um at L = 4 um and "
        f"W = {largest_width(5):.1f} um at L = 5 um.",
        "",
        f"The bandwidth is gm1/(2 pi Cgg) with the diode's gm and the cgg of all eight units. At W / L = {label(REFERENCE_SIZE)} um "
        f"it reads {reference['bandwidth_mhz']:.2f} MHz at tt against the {BANDWIDTH_REFERENCE:g} MHz of the .ac "
        f"sign-off run on the schematic (`{SIGNOFF_RUN}`), so it errs low. It leaves out the tail's gate "
        "capacitance, which will hang on the same line in the comparator.",
        "",
        "The mismatch sigma is an estimate, sigma(Iout/Iin) = (gm/Id) * sigma_vth * sqrt(2/N) with N = 4 units "
        f"per device. We backed sigma_vth = {sigma_vth_reference:.3f} mV at W / L = {label(REFERENCE_SIZE)} um out of the 40-sample "
        f"schematic result of {SIGMA_REFERENCE:g} % at tt (`{SIGMA_RUN}`) "
        f"(gm/Id = {reference['gm_over_id']:.2f} /V there), scaled it as 1/sqrt(W L) and held it over corners "
        "and temperature.",
        "",
        "## Results per corner",
        "",
        "The worst corner of each row is in bold (highest for Vsg, vdsat, gm/Id and sigma, lowest for Vsd, "
        "current, margin and bandwidth). The tail figures are for the W = 8 um pair.",
        "",
    ]

    sections = [
        ("M1 Vsg (mV)", "vsg_mv", False, 1),
        ("M1 vdsat (mV)", "vdsat_mv", False, 1),
        ("M1 gm/Id (1/V)", "gm_over_id", False, 2),
        ("Mirror bandwidth estimate (MHz)", "bandwidth_mhz", True, 2),
        ("Mismatch sigma estimate (%)", "sigma_pct", False, 2),
        ("Tail Vsd (mV)", f"tail{base}_vsd_mv", True, 1),
        ("Tail vdsat (mV)", f"tail{base}_vdsat_mv", False, 1),
        ("Tail current (uA)", f"tail{base}_ua", True, 2),
        ("Tail margin, Vsd - vdsat - 25 mV (mV)", f"tail{base}_margin_mv", True, 1),
    ]
    for title, key, lowest, digits in sections:
        text += [f"### {title}", "", corner_table(rows, key, lowest, digits), ""]
    return "\n".join(text)


def main():
    rows, sigma_vth_reference = derive(simulate())
    DOCUMENT.write_text(render(rows, sigma_vth_reference))
    print(f"wrote {DOCUMENT}")


if __name__ == "__main__":
    main()
