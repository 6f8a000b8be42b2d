"""Sigma, its standard error, and checks on the per-device draws of each finished variant."""

import csv
import math
import re
import statistics
import sys
from pathlib import Path

from mc import DECKS, HERE, RESULTS, VARIANTS, load, sigma_with_error

ROOT = HERE.parents[1]
UNIT_AREA_UM2 = 8 * 4 if DECKS.name == "decks_old" else 20 * 5
UNIT_SIGMA_V = 1.089e-2 / math.sqrt(UNIT_AREA_UM2)


def roles(cells):
    """x-name of each device in lower case: M1 (a terminal on in), M2 (on out) or dummy."""
    found = {}
    for line in (DECKS / cells).read_text().split("\n"):
        if not re.match(r"(?i)x", line):
            continue
        nodes = [node.split("__")[0] for node in line.split()[1:5]]
        drain_source = {nodes[0], nodes[2]}
        found[line.split()[0].lower()] = "M2" if "out" in drain_source else "M1" if "in" in drain_source else "dummy"
    return found


def signoff_values(folder):
    values = {}
    for log in Path(folder).glob("spec/dc/tt_sample_*/run.log"):
        seed = int(re.search(r"seed=(\d+)", (log.parent / "run.sp").read_text())[1])
        values[seed] = float(re.search(r"(?m)^ratio_pct = (\S+)", log.read_text())[1])
    return values


def draws_of(rows, names):
    return [[float(row[name]) for name in names] for row in rows]


def fit(x, y):
    mean_x, mean_y = statistics.fmean(x), statistics.fmean(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    residual = statistics.stdev([b - mean_y - slope * (a - mean_x) for a, b in zip(x, y)])
    return slope, residual


def describe(key):
    """key is VARIANT.FIRST, or VARIANT.FIRST+FIRST... for the seed lists of several runs pooled."""
    variant, firsts = key.rsplit(".", 1)
    rows = [row for first in firsts.split("+") for row in load(f"{variant}.{first}")]
    ratios = [float(row["ratio_pct"]) for row in rows]
    sigma, error = sigma_with_error(ratios)
    kind = roles(VARIANTS[variant][0])
    units = [name for name in rows[0] if kind.get(name) in ("M1", "M2")]
    dummies = [name for name in rows[0] if kind.get(name) == "dummy"]
    every = units + dummies

    # distinct draws within each sample, over every device
    distinct = min(len(set(values)) for values in draws_of(rows, every))

    # spread of one unit's draw over the samples, pooled over the matched units
    spreads = [statistics.stdev(float(row[name]) for row in rows) for name in units]
    pooled = math.sqrt(statistics.fmean(spread ** 2 for spread in spreads))

    # the draw difference that the ratio follows, mean of M2 less mean of M1
    m1 = [name for name in units if kind[name] == "M1"]
    m2 = [name for name in units if kind[name] == "M2"]
    difference = [statistics.fmean(float(row[name]) for name in m2) - statistics.fmean(float(row[name]) for name in m1) for row in rows]
    slope, residual = fit(difference, ratios)

    # quality of the generator: standardised draws, and the lag-one correlation of the difference over seeds
    standard = [value / UNIT_SIGMA_V for values in draws_of(rows, every) for value in values]
    mean_z, sd_z = statistics.fmean(standard), statistics.pstdev(standard)
    kurtosis = statistics.fmean(((value - mean_z) / sd_z) ** 4 for value in standard) - 3
    lag = statistics.correlation(difference[:-1], difference[1:])
    return {
        "key": key, "n": len(rows), "mean": statistics.fmean(ratios), "sigma": sigma, "se": error,
        "devices": len(every), "units": len(units), "distinct": distinct,
        "unit_sigma_mv": pooled * 1e3, "unit_sigma_se_mv": pooled * 1e3 / math.sqrt(2 * len(units) * (len(rows) - 1)),
        "dvth_sigma_mv": statistics.stdev(difference) * 1e3, "slope_pct_per_mv": slope / 1e3, "residual_pct": residual,
        # sigma that the slope gives for draws of exactly the kit's spread, free of sampling noise
        "sigma_from_slope": abs(slope) * UNIT_SIGMA_V * math.sqrt(2 / len(units) * 2),
        "z_mean": mean_z, "z_sd": sd_z, "z_kurtosis": kurtosis, "lag_one": lag,
    }


def same_draws(first, second):
    """How many samples give every matched unit of both variants the same set of draws, and how many the same ratio."""
    a, b = load(first), load(second)
    kind_a = roles(VARIANTS[first.rsplit(".", 1)[0]][0])
    kind_b = roles(VARIANTS[second.rsplit(".", 1)[0]][0])
    same_set = same_ratio = 0
    for row_a, row_b in zip(a, b):
        assert row_a["seed"] == row_b["seed"]
        units_a = sorted(float(row_a[name]) for name in row_a if kind_a.get(name) in ("M1", "M2"))
        units_b = sorted(float(row_b[name]) for name in row_b if kind_b.get(name) in ("M1", "M2"))
        same_set += units_a == units_b
        same_ratio += abs(float(row_a["ratio_pct"]) - float(row_b["ratio_pct"])) < 1e-6
    return len(a), same_set, same_ratio


def paired(first, second):
    """Mean and spread of the per-seed ratio difference."""
    a, b = load(first), load(second)
    differences = [float(x["ratio_pct"]) - float(y["ratio_pct"]) for x, y in zip(a, b)]
    return statistics.fmean(differences), statistics.stdev(differences)


def main(keys):
    print(f"expected unit sigma of delvto: {UNIT_SIGMA_V * 1e3:.4f} mV")
    header = ["key", "n", "mean", "sigma", "se", "devices", "units", "distinct", "unit_sigma_mv", "unit_sigma_se_mv",
              "dvth_sigma_mv", "slope_pct_per_mv", "residual_pct",
              "sigma_from_slope", "z_mean", "z_sd", "z_kurtosis", "lag_one"]
    with open(RESULTS / "summary.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, header)
        writer.writeheader()
        for key in keys:
            row = describe(key)
            writer.writerow(row)
            print("  ".join(f"{name}={value:.4f}" if isinstance(value, float) else f"{name}={value}" for name, value in row.items()))


if __name__ == "__main__":
    main(sys.argv[1:] or sorted(path.stem for path in RESULTS.glob("*.*.csv")))
