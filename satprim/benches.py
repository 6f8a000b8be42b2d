"""Types out each mirror's testbenches from the templates in xschem/templates, one copy per cell and bench."""

import dataclasses
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "xschem/templates"
BENCHES = ("dc", "ac", "sink")
QUASI_FLOATING_BENCHES = BENCHES + ("startup",)
TRAPPED_CHARGE = ROOT / "xschem/trapped_charge.json"

# Reference frequency of the small-signal figures, in Hz, and where the .ac sweep starts
FREF = 1e3
FSTART = 10

# A quasi-floating mirror's sweep starts low enough to hold its corner, 19 Hz at the cold corners, and the
# figures are read at FREF or ten times the corner, where that is higher. With the tie to in, the coupling is
# 1 at DC and the corner is where it has come halfway in power to its value at 100 kHz: for a tie g and a plate
# C over C + Cgg on the gate, |v(qfg) / v(in)|^2 is (1 + k^2) / 2 exactly at g / (2 pi (C + Cgg)). With the
# tie to vb, which in does not move, the coupling is nil at DC and k / sqrt(2) at the same frequency, rising.
QUASI_FLOATING_FSTART = 1e-3
QUASI_FLOATING_REFERENCE = """* quasi-floating corner, and the reference frequency a decade above it
meas ac k_high find coupling at=100k
let corner_level = {level}
meas ac qfg_corner_hz when coupling=$&corner_level {edge}=1
print qfg_corner_hz
let fref = {fref:g} + (10*qfg_corner_hz gt {fref:g})*(10*qfg_corner_hz - {fref:g})
print fref
"""
CORNER_LEVEL = {
    "in": ("sqrt((1 + k_high*k_high)/2)", "fall"),
    "vb": ("k_high/sqrt(2)", "rise"),
}


def reference_lines(cell):
    if not cell.quasi_floating:
        return f"let fref = {FREF:g}\n"
    level, edge = CORNER_LEVEL[cell.target]
    return QUASI_FLOATING_REFERENCE.format(level=level, edge=edge, fref=FREF)


# Plate and gate capacitances of mirror_fg at tt, in F: eight 16.25 x 20 um cap_mim_m3_1 plates, which the
# kit's model grows by 0.15 um a side, at 2 fF/um2, and cgg of the eight units from a schematic operating point
# (0.402 pF each)
COUPLING = 8 * 16.4 * 20.15 * 2e-15
GATE = 3.21e-12

# Conductance of the charge network in all, in S, with its corner near 1.9 Hz. At 10 pS ngspice left up to
# 46 fA unbalanced at fg on the extracted netlist, whose fg wiring holds resistors of a few milliohms, and
# V(in) came out up to 11 mV off; at 100 pS the same residue moves V(in) by under 1 mV.
NETWORK = 100e-12

# Where the symbol's first and second extra pins (fg, rst or vb, then rst) land with the instance at (400, -200)
FG_PIN = (320, -180)
RST_PIN = (320, -160)

# Resistor from qfg to its DC target (in, or vb in mirror_bdqfg) for the charge that the reset leaves. At the
# cold corners the cut-off pfet conducts 1e-16 S, too little for ngspice to resolve the DC of qfg. 100 GOhm resolved the schematic, but on the
# extracted netlist, whose qfg wiring holds milliohm resistors, it left V(qfg) 2.2 mV off at tt and failed
# Newton at ss_cold. 10 GOhm, with MIDDLE below, held the nominal corners within 0.03 mV, yet 3 of the 280
# mismatch samples still fell back to ngspice's transient operating point and stopped 110 to 118 mV off, their
# copy ratios 0.4 points out. 1 GOhm puts the corner at the cold corners at 19 Hz, a decade and more under
# 1 kHz.
TIE = 1e9

# Resistor from the node between the two cut-off pfets to the target. That node is held only by the pfets'
# 1e-16 S at the cold corners, and on the extracted netlist ngspice left it unresolved, which dragged qfg 86 mV
# below in at tt_cold with 10 GOhm on qfg. 100 GOhm stands for its junction leakage and moves the corner at
# ff_hot, where the pfet beside it conducts 4.3 nS, by 0.2 %.
MIDDLE = 100e9
# mirror_bdqfg needs 1 GOhm there, as on qfg. With 100 GOhm, two of the forty mismatch samples at tt on its
# extracted netlist fell back to ngspice's transient operating point and stopped with the node 127 mV below vb
# and qfg 18 mV below it. 10 GOhm cured those two, yet one sample in each of two later builds of the same cell
# failed the same way. With 1 GOhm all 287 dc runs of three builds converged without the fallback. At ff_hot
# it raises the quasi-floating corner by about 5 %.
MIDDLE_BDQFG = 1e9

# Replica bias of the bulk-driven mirrors: one unit of M1 at its unit current, whose Vsd the servo holds at
# FORWARD_BIAS, which is also its source to well forward bias. At 0.25 V M1 sat at the edge of saturation.
REPLICA_CURRENT = 2.5e-6
FORWARD_BIAS = 0.30
# The servo integrates the replica's error straight onto vb's 1 nF. Its loop crosses unity near 600 kHz
# (SERVO_GAIN over 2 pi 1 nF, times the replica's gm / (gm + gmb) of about 0.75), far below the replica's own
# pole, and vb settles within 3 us of a supply ramp at every corner. A conductance of 0.1 S holds vb between 0 V
# and the supply: an unbounded servo found a false state at ss_cold with vb at -67 V, where mobility degradation
# lets the replica carry only 2.5 uA again. 10 MOhm from vb to ground gives the integrator a DC path, and leaves
# the replica within 14 uV of FORWARD_BIAS.
# Two earlier servos failed. A tanh of the error behind a 1 ms RC filter moved vb by at most about 1 V per ms,
# too slow for mirror_bdqfg's 10 us reset, whose source is vb. A tanh of an integrator converged on the
# schematic, but on the extracted netlists of mirror_bd and mirror_bdqfg the operating point at ss_cold, the
# hot corners and in many mismatch samples converged only by ngspice's transient fallback, which left qfg up to
# 35 mV off vb (signoff run signoff/mirror_bdqfg.toml on 2026-12-26).
SERVO_GAIN = 5e-3
SERVO_CAPACITANCE = 1e-9
SERVO_CLAMP = 0.1
SERVO_LEAK = 1e7
UNIT = "L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1"

HEADER = "Generated by python -m satprim.benches from xschem/templates; edit those, not this file."


@dataclasses.dataclass
class Cell:
    name: str
    gate: str                  # net that k reads against in
    pins: tuple = ()           # (net, x, y) of each extra lab_pin on the instance
    charge: bool = False       # fg is held by the bench's charge network
    quasi_floating: bool = False
    bulk_driven: bool = False  # vb comes from the bench's replica leg
    target: str = "in"         # DC target of a quasi-floating gate, which the bench's tie resistors reach
    middle: float = MIDDLE     # from the node between the tie pfets to the target

    @property
    def benches(self):
        return QUASI_FLOATING_BENCHES if self.quasi_floating else BENCHES


CELLS = {
    "mirror_gd": Cell("mirror_gd", "in"),
    "mirror_fg": Cell("mirror_fg", "fg", (("fg",) + FG_PIN,), charge=True),
    "mirror_qfg": Cell("mirror_qfg", "xdut.qfg", (("rst",) + FG_PIN,), quasi_floating=True),
    "mirror_bd": Cell("mirror_bd", "vb", (("vb",) + FG_PIN,), bulk_driven=True),
    "mirror_bdqfg": Cell("mirror_bdqfg", "xdut.qfg", (("vb",) + FG_PIN, ("rst",) + RST_PIN),
                         quasi_floating=True, bulk_driven=True, target="vb", middle=MIDDLE_BDQFG),
}


def resistances():
    """fg to in and fg to vdd, in Ohm, so that the network divides as the capacitances do."""
    total = COUPLING + GATE
    return 1 / (NETWORK * COUPLING / total), 1 / (NETWORK * GATE / total)


def read_charge(path=TRAPPED_CHARGE, cell="mirror_fg", field="current"):
    """One solved figure of a cell's trapped-charge table by process and temperature:
    {process_index: [(temp, value), ...]}. field is "current" (A out of fg) or "vsg_gd_mv"."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run python -m satprim.analysis.trapped_charge")
    data = json.loads(path.read_text())
    corners = data.get(cell, {}).get("corners")
    if not corners:
        raise ValueError(f"{path} holds no trapped charge for {cell}")
    table = {}
    for name, corner in corners.items():
        try:
            index, temp, value = int(corner["process_index"]), float(corner["temp"]), float(corner[field])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: corner {name} of {cell} is not a process_index, temp and {field}") from None
        table.setdefault(index, []).append((temp, value))
    if sorted(table) != [-1, 0, 1]:
        raise ValueError(f"{path}: {cell} has {field} for process indices {sorted(table)}, not -1, 0 and 1")
    return {index: sorted(points) for index, points in table.items()}


def corner_expression(table, scale=1.0):
    """A B-source expression of a per-corner value: linear in temperature between the solved corners of the
    process that process_index names."""
    def by_temp(points):
        pairs = ", ".join(f"{temp:g}, {value * scale:.6e}" for temp, value in points)
        return f"pwl(temper, {pairs})" if len(points) > 1 else f"{points[0][1] * scale:.6e}"

    return (f"({{process_index}} < -0.5) ? {by_temp(table[-1])} : "
            f"(({{process_index}} > 0.5) ? {by_temp(table[1])} : {by_temp(table[0])})")


def network(cell, tables, bench):
    """SPICE lines that a cell's benches add around it: the charge network of fg, with the trapped charge and
    mirror_gd's V(in) of each corner from tables ({"current": ..., "vsg_gd_mv": ...}), or the tie and the reset
    of a quasi-floating gate."""
    if cell.charge:
        to_in, to_vdd = resistances()
        return (f"* charge network of fg, divided as the coupling and gate capacitances\n"
                f"Rfg_in fg in {to_in:.4g}\n"
                f"Rfg_vdd fg vdd {to_vdd:.4g}\n"
                f"* trapped charge, solved per corner so that V(in) is mirror_gd's\n"
                f"Btrap fg 0 I = {corner_expression(tables['current'])}\n"
                f"* mirror_gd's V(in) at the same corner, from its Vsg, so that it follows the supply\n"
                f"Bvin_gd vin_gd 0 V = v(vdd) - ({corner_expression(tables['vsg_gd_mv'], 1e-3)})\n")
    lines = ""
    if cell.quasi_floating:
        reset = ("Vrst rst 0 dc 0 pwl(0 0 1u {vdd} 10u {vdd} 10.1u 0)\n" if bench == "startup" else "Vrst rst 0 0\n")
        lines += (f"* charge that the reset leaves on qfg, and the leakage that holds the node between the tie pfets\n"
                  f"Rqfg_tie xdut.qfg {cell.target} {TIE:g}\n"
                  f"Rtie_mid xdut.tie {cell.target} {cell.middle:g}\n"
                  f"* reset, asserted only in the first 10 us of the start-up\n"
                  f"{reset}")
    if cell.bulk_driven:
        # In the start-up the replica's current ramps with the reference current
        current = (f"dc {REPLICA_CURRENT:g} pwl(0 0 1u {REPLICA_CURRENT:g})" if bench == "startup"
                   else f"{REPLICA_CURRENT:g}")
        lines += (f"* replica bias: one bulk-driven unit, gate on vb, body and drain together, at M1's unit current;\n"
                  f"* the servo holds its Vsd and never touches the mirror, so vb stays fixed in every analysis\n"
                  f"Vbias_meter vdd replica_source 0\n"
                  f"XMreplica replica vb replica_source replica sky130_fd_pr__pfet_01v8_lvt {UNIT}\n"
                  f"Ireplica replica 0 {current}\n"
                  f"Vtarget vdd target {FORWARD_BIAS:g}\n"
                  f"* integrator of the replica's error on vb, held between 0 V and the supply\n"
                  f"Bservo 0 vb I = {SERVO_GAIN:g}*(v(replica) - v(target))"
                  f" - {SERVO_CLAMP:g}*(v(vb) - max(0, min(v(vdd), v(vb))))\n"
                  f"Cservo vb 0 {SERVO_CAPACITANCE:g}\n"
                  f"Rservo vb 0 {SERVO_LEAK:g}\n")
    return lines


CHECKS = {
    "charge": """let vin_gap_mv = 1e3*abs(v(in) - v(vin_gd))
print vin_gap_mv
""",
    "quasi_floating": """let qfg_offset_mv = 1e3*(v(xdut.qfg) - v({target}))
print qfg_offset_mv
""",
    "bulk_driven": """let forward_bias_mv = 1e3*(v(vdd) - v(in))
let idd_bias_ua = 1e6*i(Vbias_meter)
let vb_mv = 1e3*v(vb)
print forward_bias_mv
print idd_bias_ua
print vb_mv
""",
}

# The replica must not follow the mirror: with vb fixed its AC voltage is nil against in
AC_CHECKS = {
    "bulk_driven": """let vb_ratio = abs(v(vb)/v(in))
meas ac vb_coupling find vb_ratio at=10
let vb_coupling_ppm = 1e6*vb_coupling
print vb_coupling_ppm
""",
}


def checks(cell):
    if cell.charge:
        return CHECKS["charge"]
    text = ""
    if cell.quasi_floating:
        text += CHECKS["quasi_floating"].format(target=cell.target)
    if cell.bulk_driven:
        text += CHECKS["bulk_driven"]
    return text


def schematic(cell, bench, tables=None):
    text = (TEMPLATES / f"{bench}.sch.in").read_text()
    pins = "\n".join(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l_{net} sig_type=std_logic lab={net}}}"
                     for net, x, y in cell.pins)
    lines = network(cell, tables, bench)
    # xschem reads braces in a property as its own, so the B-sources' are escaped
    lines = lines.replace("{", "\\{").replace("}", "\\}")
    reference = reference_lines(cell)
    start = QUASI_FLOATING_FSTART if cell.quasi_floating else FSTART
    text = (text.replace("@CELL@", cell.name).replace("@PINS@\n", pins + "\n" if pins else "")
            .replace("@NETWORK@", lines).replace("@CHECKS@\n", checks(cell))
            .replace("@AC_CHECKS@\n", AC_CHECKS["bulk_driven"] if cell.bulk_driven else "")
            .replace("@REFERENCE@", reference).replace("@FSTART@", f"{start:g}").replace("@GATE@", cell.gate))
    note = f"T {{{HEADER}}} 80 -500 0 0 0.3 0.3 {{}}\n"
    return text.rstrip("\n") + "\n" + note


def write(folder=ROOT / "xschem", charge=TRAPPED_CHARGE):
    written = []
    for cell in CELLS.values():
        tables = None
        if cell.charge:
            tables = {field: read_charge(charge, cell.name, field) for field in ("current", "vsg_gd_mv")}
        for bench in cell.benches:
            path = Path(folder) / f"tb_{cell.name}_{bench}.sch"
            path.write_text(schematic(cell, bench, tables))
            written.append(path)
    return written


if __name__ == "__main__":
    for path in write(*sys.argv[1:2]):
        print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
