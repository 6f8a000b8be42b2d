"""Device internals of the bulk-driven mirrors that the extracted netlist cannot give: the source to well current
of M1 and M2 from the schematic netlist at every sign-off corner, and an estimate of the vertical pnp that each
forward-biased source forms with its well and the substrate."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, trapped_charge as charge

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/netlist/mirror_bd.spice"
DC_BENCH = ROOT / "build/bench/tb_mirror_bd_dc.spice"
# gmin stays far below the junction currents, which are fA at the cold corners
OPTIONS = "reltol=1e-6 gmin=1e-18"


@dataclass(frozen=True)
class Cell:
    netlist: Path
    bench: Path
    options: str


# mirror_bdqfg's benches resolve qfg, held by its tie alone, with abstol = 1e-16 as its sign-off does
CELLS = {
    "mirror_bd": Cell(NETLIST, DC_BENCH, OPTIONS),
    "mirror_bdqfg": Cell(ROOT / "build/netlist/mirror_bdqfg.spice", ROOT / "build/bench/tb_mirror_bdqfg_dc.spice",
                         "reltol=1e-6 abstol=1e-16 gmin=1e-18"),
}
PFET = "sky130_fd_pr__pfet_01v8_lvt"
UNITS = ["m1a", "m1b", "m1c", "m1d", "m2a", "m2b", "m2c", "m2d"]

# The kit's vertical pnp with the larger emitter, 3.4 x 3.4 um, and our unit's source diffusion: W x 0.29 um
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_EMITTER_UM2 = 3.4 * 3.4
SOURCE_UM2 = 20 * 0.29

PROBE = """.control
op
{lines}
.endc
"""


def operating_point(corner, netlist=NETLIST, bench=DC_BENCH, options=OPTIONS):
    """The forward bias and each unit's source and drain junction currents, in A, with the dc bench's bias."""
    lines = ["let forward_bias = v(vdd) - v(in)", "print forward_bias"]
    for unit in UNITS:
        for probe in ("ibs", "ibd"):
            lines += [f"let {unit}_{probe} = @m.xdut.x{unit}.m{PFET}[{probe}]", f"print {unit}_{probe}"]
    names = ["forward_bias"] + [f"{unit}_{probe}" for unit in UNITS for probe in ("ibs", "ibd")]
    body = ngspice.bench_body(bench, netlist).split(".control")[0]
    return ngspice.figures(ngspice.run(charge.compose(corner, body + PROBE.format(lines="\n".join(lines)), netlist,
                                                      options)), names)


def source_well_na(point):
    """The source to well current of the eight units together, in nA, which the wells pass on to in."""
    return 1e9 * sum(point[f"{unit}_ibs"] for unit in UNITS)


def pnp_collector(corner, forward_bias):
    """Collector current of the kit's 3.4 x 3.4 um vertical pnp with its emitter at vdd, its base forward_bias
    below it and its collector on the substrate, in A."""
    body = (f"Vdd vdd 0 1.0\nVbase base 0 {1.0 - forward_bias:.6f}\nVcollector collector 0 0\n"
            f"X1 collector base vdd {PNP}\n.control\nop\nlet collector_current = i(Vcollector)\n"
            f"print collector_current\n.endc\n")
    return ngspice.figures(ngspice.run(charge.compose(corner, body, NETLIST, OPTIONS)), ["collector_current"])[
        "collector_current"]


def pnp_estimate_na(corner, forward_bias, units=len(UNITS)):
    """The pnp's collector current scaled to the drawn emitter area of the units' sources, in nA. An estimate:
    the kit's model is for its own layout, and the MOS models hold no such device."""
    return 1e9 * pnp_collector(corner, forward_bias) * units * SOURCE_UM2 / PNP_EMITTER_UM2


def table(corners=None, cell="mirror_bd"):
    if cell not in CELLS:
        raise ValueError(f"no bulk-driven cell {cell}; the cells are {', '.join(CELLS)}")
    corners = corners or charge.corners()
    setup = CELLS[cell]
    with ThreadPoolExecutor(max_workers=min(len(corners), ngspice.cores())) as pool:
        points = list(pool.map(lambda corner: operating_point(corner, setup.netlist, setup.bench, setup.options),
                               corners))
        estimates = list(pool.map(lambda pair: pnp_estimate_na(pair[0], pair[1]["forward_bias"]),
                                  zip(corners, points)))
    return [(corner["name"], 1e3 * point["forward_bias"], source_well_na(point), estimate)
            for corner, point, estimate in zip(corners, points, estimates)]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 1:
        print("usage: python -m satprim.analysis.bulk [CELL]", file=sys.stderr)
        return 2
    cell = arguments[0] if arguments else "mirror_bd"
    try:
        rows = table(cell=cell)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"{cell}, schematic netlist")
    print("| corner | forward bias (mV) | source to well, M1 and M2 (nA) | vertical pnp, estimate (nA) |")
    print("|---|---|---|---|")
    for name, bias, well, pnp in rows:
        print(f"| {name} | {bias:.1f} | {well:.4g} | {pnp:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
