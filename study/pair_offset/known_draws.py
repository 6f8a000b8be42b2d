"""A test pair's offset under known delvto draws, on the schematic and on the extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/cases/matching"))
from satprim.analysis import mismatch, ngspice  # noqa: E402
import pair_cases  # noqa: E402

# The offset bench's pair on its own, drains held at the common mode
BENCH = """Vdd vdd 0 1
Vcm cm 0 {common}
Vid vid 0 0
Ega ga cm vid 0 0.5
Egb gb cm vid 0 -0.5
Vda da cm 0
Vdb db cm 0
{tail}
x1 da db ga gb s {body} {cell}
.control
{lines}
.endc
"""


def fingers(netlist, model, count):
    """Instance names of the A fingers and then the B fingers, from the gate net of each device line."""
    sides = {"a": [], "b": []}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == model:
            gate = re.match(r"g([ab])(__|$)", words[2])
            if gate:
                sides[gate[1]].append(words[0].lower())
    if len(sides["a"]) != count or len(sides["b"]) != count:
        raise SystemExit(f"{netlist}: expected {count} fingers a side, found {sides}")
    return sides["a"] + sides["b"]


def offsets(netlist, row, draws, workers):
    kind, (cell, w, l, count) = row
    model = pair_cases.MODELS[kind]
    names = fingers(netlist, model, count)
    current = pair_cases.tail(w, l, count)
    pfet = kind == "pfet_01v8_lvt"
    tail = f"Itail vdd s {current:g}" if pfet else f"Itail s 0 {current:g}"

    def body(chunk):
        lines = []
        for index, values in chunk:
            lines += [f"alter @m.x1.{name}.m{model}[delvto] = {value:.6e}" for name, value in zip(names, values)]
            lines += ["dc Vid -0.6 0.6 0.0005", f"meas dc offset{index} when i(vda)=i(vdb)", f"print offset{index}"]
        return BENCH.format(common=pair_cases.COMMON_MODE[kind], tail=tail, body="vdd" if pfet else "0",
                            cell=cell, lines="\n".join(lines))

    items = list(enumerate(draws))
    chunks = [items[start::workers] for start in range(workers)]
    jobs = [(body(chunk), [f"offset{index}" for index, _ in chunk], {"include": [netlist]}) for chunk in chunks]
    found = {}
    for done in ngspice.simulate_many(jobs, workers):
        found.update(done)
    return 1000 * np.array([found[f"offset{index}"] for index in range(len(draws))])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", help="a figure of the offset bench, for example nleast_offset_mv")
    parser.add_argument("--count", type=int, default=400)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", default="build/signoff/matching/netlists",
                        help="folder of the extracted netlists that signoff run wrote")
    arguments = parser.parse_args()

    row = pair_cases.OFFSET_ROWS[arguments.figure]
    kind, (cell, w, l, count) = row
    sigma = mismatch.vth_sigma(pair_cases.MODELS[kind], w, l)
    draws = np.random.default_rng(arguments.seed).standard_normal((arguments.count, 2 * count)) * sigma
    schematic = offsets(ROOT / f"tests/cases/matching/{cell}.spice", row, draws, arguments.workers)
    extracted = offsets(ROOT / arguments.extracted / f"{cell}.spice", row, draws, arguments.workers)

    # Fit: the mean Vth difference of the sides, and the spread of each side's fingers about their mean
    millivolts = 1000 * draws
    side_a, side_b = millivolts[:, :count], millivolts[:, count:]
    difference = side_a.mean(axis=1) - side_b.mean(axis=1)
    spread = (((side_a.T - side_a.mean(axis=1)) ** 2).sum(axis=0)
              - ((side_b.T - side_b.mean(axis=1)) ** 2).sum(axis=0))
    terms = np.column_stack([difference, spread, np.ones_like(difference)])
    (slope, curve, intercept), *_ = np.linalg.lstsq(terms, schematic, rcond=None)
    residual = schematic - terms @ np.array([slope, curve, intercept])

    # At the kit's spread the mean difference has a sigma of sqrt(2 / n) sigma_vth, and the spread term
    # 2 sqrt(n - 1) sigma_vth^2
    per_finger = 1000 * sigma
    pelgrom = np.sqrt(2 / count) * per_finger
    expected = np.hypot(slope * pelgrom, curve * 2 * np.sqrt(count - 1) * per_finger ** 2)

    print(f"{cell}: {arguments.count} sets of draws, seed {arguments.seed}, sigma_vth {per_finger:.3f} mV a finger")
    print(f"sigma of the offset: schematic {schematic.std(ddof=1):.4g} mV, extracted {extracted.std(ddof=1):.4g} mV")
    print(f"largest difference between them for one set: {np.abs(schematic - extracted).max():.3g} mV")
    print(f"fit: {slope:.4f} per mV of mean difference, {curve:.3g} per mV2 of finger spread, "
          f"residual {residual.std(ddof=3):.3g} mV")
    print(f"expected sigma at the kit's spread: {expected:.4g} mV ({expected / pelgrom:.3f} of the Pelgrom figure)")


if __name__ == "__main__":
    main()
