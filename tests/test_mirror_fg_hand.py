"""k of mirror_fg at tt by hand: the plates from the kit's MIM density, cgg from a schematic operating point."""

import re
from pathlib import Path

import pytest

from satprim.analysis import ngspice, trapped_charge as charge

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_fg.spice"
AC_BENCH = ROOT / "build/bench/tb_mirror_fg_ac.spice"
MODEL = "sky130_fd_pr__pfet_01v8_lvt"
UNITS = ["m1a", "m1b", "m1c", "m1d", "m2a", "m2b", "m2c", "m2d"]
PLATE = re.compile(r"^X\S+ fg in sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", re.M)
PARAMETER = re.compile(r"^\.param\s+{name}\s*=\s*\{{\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.M)

# The gate capacitance with the bench's own bias, less its .control, which the probes replace
PROBE = """.control
op
let cgg = {sum}
print cgg
.endc
"""


def kit_parameter(name, corner="nom"):
    path = Path(ngspice.library()).parent / f"continuous/parameters_cap_{corner}.spice"
    found = re.search(PARAMETER.pattern.format(name=re.escape(name)), path.read_text(), re.M)
    if not found:
        raise ValueError(f"{path} sets no {name}")
    return float(found[1])


def plate_capacitance(netlist_text, density, growth_um):
    """The plates between fg and in, each grown by the model's growth a side, at the area density."""
    plates = [(float(w), float(l)) for w, l in PLATE.findall(netlist_text)]
    if not plates:
        raise ValueError("the netlist holds no plate between fg and in")
    return sum(density * (w + growth_um) * (l + growth_um) for w, l in plates)


def coupling_ratio(plates, gate):
    return plates / (plates + gate)


@pytest.fixture(scope="module")
def tt():
    corner = next(corner for corner in charge.corners() if corner["name"] == "tt")
    options = charge.options()
    dc = charge.body("mirror_fg")
    bench_lines = dc.split(".control")[0]
    sum_ = " + ".join(f"@m.xdut.x{unit}.m{MODEL}[cgg]" for unit in UNITS)
    probe = charge.compose(corner, bench_lines + PROBE.format(sum=sum_), NETLIST, options)
    ac = charge.compose(corner, ngspice.bench_body(AC_BENCH, NETLIST), NETLIST, options)
    return {"cgg": ngspice.figures(ngspice.run(probe), ["cgg"])["cgg"],
            "k": ngspice.figures(ngspice.run(ac), ["k"])["k"]}


def test_k_at_tt_against_the_hand_figure(tt):
    density = kit_parameter("sw_cap_mim_ca")
    growth = kit_parameter("sw_cap_mim_dw") * 1e6
    plates = plate_capacitance(NETLIST.read_text(), density, growth)
    assert plates == pytest.approx(5.287e-12, rel=1e-3)
    assert tt["cgg"] == pytest.approx(3.21e-12, rel=0.02)
    # The .ac figure also sees M1's gate to drain capacitance, which couples in to fg beside the plates
    assert tt["k"] == pytest.approx(coupling_ratio(plates, tt["cgg"]), rel=0.02)


def test_plates_from_a_netlist_by_hand():
    text = "XC1 fg in sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1\nXC2 fg in sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n"
    assert plate_capacitance(text, 2e-15, 0.15) == pytest.approx(2e-15 * (10.15 * 20.15 + 5.15 * 5.15))


def test_a_netlist_without_plates_fails():
    with pytest.raises(ValueError):
        plate_capacitance("XM1a in fg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=20\n", 2e-15, 0.15)


def test_a_missing_kit_parameter_fails():
    with pytest.raises(ValueError):
        kit_parameter("sw_cap_mim_nokit")


def test_coupling_ratio_by_hand():
    assert coupling_ratio(5e-12, 5e-12) == pytest.approx(0.5)
    assert coupling_ratio(6e-12, 2e-12) == pytest.approx(0.75)
