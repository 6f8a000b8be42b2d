"""Side calculations behind the hand-analysis misses of signoff/pending, on the schematic netlists at tt."""

import math
import sys

from satprim.analysis import hand, ngspice, trapped_charge as charge

PFET = hand.PFET
UNIT = "L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1"
CORNER = "tt"


def bulk_pole():
    """mirror_bd's pole with every capacitance on in: the full bulk capacitance of all eight units (cbb, gate to
    body included), their source junctions, M2's drain junction, and M1's drain, which sits on in with its body."""
    probes = {}
    for device, units in hand.DEVICES.items():
        for probe in ("cbb", "cbd", "cdb", "cdd", "cbg", "cbs", "capbs", "capbd", "gmbs", "gds"):
            probes[f"{device}_{probe}"] = " + ".join(f"@m.xdut.x{unit}.m{PFET}[{probe}]" for unit in units)
    netlist = hand.ROOT / "build/netlist/mirror_bd.spice"
    body = ngspice.bench_body(hand.ROOT / "build/bench/tb_mirror_bd_dc.spice", netlist).split(".control")[0]
    lines = "\n".join(f"let {name} = {value}\nprint {name}" for name, value in probes.items())
    deck = charge.compose(hand.corner("mirror_bd", CORNER), body + f".control\nop\n{lines}\n.endc\n", netlist,
                          hand.spice_options("mirror_bd"))
    point = ngspice.figures(ngspice.run(deck), list(probes))

    survey = -(point["m1_cbs"] + point["m2_cbs"]) + point["m1_capbs"] + point["m2_capbs"]
    gate_body = -(point["m1_cbg"] + point["m2_cbg"])
    whole = (point["m1_cbb"] + point["m1_cbd"] + point["m1_cdb"] + point["m1_cdd"] + point["m1_capbs"]
             + point["m2_cbb"] + point["m2_capbs"] + point["m2_capbd"])
    drive = point["m1_gmbs"] + point["m1_gds"]
    print(f"mirror_bd at {CORNER}: survey's Csb1 + Csb2 {survey * 1e12:.3f} pF, gate to body {gate_body * 1e12:.3f} pF, "
          f"all on in {whole * 1e12:.3f} pF")
    print(f"  pole with all on in: {drive / (2 * math.pi * whole) / 1e6:.3f} MHz")


def unit_point(vsg, vsd, forward):
    body = (f"Vs s 0 1.0\nVg g 0 {1.0 - vsg}\nVd d 0 {1.0 - vsd}\nVb b 0 {1.0 - forward}\n"
            f"XM d g s b {PFET} {UNIT}\n.control\nop\n")
    names = ("vth", "gm", "gmbs", "vgsteff")
    for name in names:
        body += f"let {name} = @m.xm.m{PFET}[{name}]\nprint {name}\n"
    body += ".endc\n"
    deck = charge.compose(hand.corner("mirror_gd", CORNER), body, hand.ROOT / "build/netlist/mirror_gd.spice",
                          "reltol=1e-6")
    return ngspice.figures(ngspice.run(deck), names)


def body_slope(cell, step=0.005):
    """ngspice's own dVth / dVbs of one unit at the cell's M1 bias, against the hand eta and gmbs / gm."""
    point = hand.operating_point(cell, CORNER)
    figures = hand.analyse(cell, CORNER)
    netlist_bias = unit_bias(cell)
    low = unit_point(netlist_bias[0], netlist_bias[1], netlist_bias[2] - step)
    high = unit_point(netlist_bias[0], netlist_bias[1], netlist_bias[2] + step)
    slope = (low["vth"] - high["vth"]) / (2 * step)
    print(f"{cell} at {CORNER}: eta with K1 alone {figures['eta_k1']:.4f}, with K2 {figures['eta']:.4f}, "
          f"ngspice's dVth/dVbs {slope:.4f}, gmbs/gm {point['m1_gmbs'] / point['m1_gm']:.4f}")


def unit_bias(cell):
    """Vsg, Vsd and the body's forward bias of XM1a, from the cell's dc bench."""
    netlist = hand.ROOT / f"build/netlist/{cell}.spice"
    body = ngspice.bench_body(hand.ROOT / f"build/bench/tb_{cell}_dc.spice", netlist).split(".control")[0]
    names = ("vgs", "vds", "vbs")
    lines = "".join(f"let unit_{name} = @m.xdut.xm1a.m{PFET}[{name}]\nprint unit_{name}\n" for name in names)
    deck = charge.compose(hand.corner(cell, CORNER), body + f".control\nop\n{lines}.endc\n", netlist,
                          hand.spice_options(cell))
    found = ngspice.figures(ngspice.run(deck), [f"unit_{name}" for name in names])
    return found["unit_vgs"], found["unit_vds"], found["unit_vbs"]


def inversion_sweep():
    """gmbs / gm of one unit at zero body bias and Vsd = 0.6 V, from weak to strong inversion."""
    print("Vsg (V) | vgsteff (V) | gmbs/gm")
    for vsg in (0.30, 0.40, 0.50, 0.55, 0.60, 0.62, 0.70, 0.80):
        point = unit_point(vsg, 0.6, 0.0)
        print(f"{vsg:.2f} | {point['vgsteff']:.4f} | {point['gmbs'] / point['gm']:.4f}")


def source_junctions(name="ff_hot"):
    """mirror_bd's Rin and gain with the forward-biased source and drain junctions of every unit on in."""
    probes = {}
    for device, units in hand.DEVICES.items():
        for probe in ("gbs", "gbd", "gmbs", "gds"):
            probes[f"{device}_{probe}"] = " + ".join(f"@m.xdut.x{unit}.m{PFET}[{probe}]" for unit in units)
    netlist = hand.ROOT / "build/netlist/mirror_bd.spice"
    body = ngspice.bench_body(hand.ROOT / "build/bench/tb_mirror_bd_dc.spice", netlist).split(".control")[0]
    lines = "\n".join(f"let {probe} = {value}\nprint {probe}" for probe, value in probes.items())
    deck = charge.compose(hand.corner("mirror_bd", name), body + f".control\nop\n{lines}\n.endc\n", netlist,
                          hand.spice_options("mirror_bd"))
    point = ngspice.figures(ngspice.run(deck), list(probes))
    conductance = (point["m1_gmbs"] + point["m1_gds"] + point["m1_gbs"] + point["m2_gbs"] + point["m2_gbd"])
    simulated = hand.simulate("mirror_bd", name)
    print(f"mirror_bd at {name}: Rin with the junctions {1e-3 / conductance:.3f} kOhm against {simulated['rin_kohm']:.3f}, "
          f"gain {point['m2_gmbs'] / conductance:.4f} against {simulated['gain']:.4f}")


if __name__ == "__main__":
    bulk_pole()
    source_junctions()
    for cell in sys.argv[1:] or ("mirror_gd", "mirror_bd"):
        body_slope(cell)
    inversion_sweep()
