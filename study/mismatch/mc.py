"""Mismatch runs of mirror_gd's dc bench outside the sign-off, one variant at a time."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import statistics
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# MM_SET=old picks the decks of the former 8 um / 4 um units
SET = os.environ.get("MM_SET", "")
DECKS = HERE / ("decks_" + SET if SET else "decks")
SCRATCH = ROOT / "build/mm/runs" / SET
RESULTS = ROOT / "build/mm/results" / SET
KIT_SPINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/spinit")

# Start-up files. Every one sets one thread, because without it this ngspice build runs two.
SIGNOFF_INIT = [
    "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
]
INITS = {
    "signoff": SIGNOFF_INIT,
    "plain": ["set num_threads=1"],
    "hsa": ["set num_threads=1", "set ngbehavior=hsa"],
    "signoff_no_hsa": [line for line in SIGNOFF_INIT if "ngbehavior" not in line],
    "kit": ["set num_threads=1"] + [line for line in KIT_SPINIT.read_text().split("\n") if line.startswith("set ")],
}

# Variant: cells file, deck template, start-up file
VARIANTS = {
    "ext": ("cells_ext.spice", "deck.sp", "signoff"),
    "ext_plain": ("cells_ext.spice", "deck.sp", "plain"),
    "ext_hsa": ("cells_ext.spice", "deck.sp", "hsa"),
    "ext_no_hsa": ("cells_ext.spice", "deck.sp", "signoff_no_hsa"),
    "ext_kit": ("cells_ext.spice", "deck.sp", "kit"),
    "ext_no_tail": ("cells_ext.spice", "deck_no_tail.sp", "signoff"),
    "ext_no_tail_plain": ("cells_ext.spice", "deck_no_tail.sp", "plain"),
    "ext_no_dummies": ("cells_ext_no_dummies.spice", "deck.sp", "signoff"),
    "ext_devices": ("cells_ext_devices.spice", "deck.sp", "signoff"),
    "ext_devices_no_dummies": ("cells_ext_devices_no_dummies.spice", "deck.sp", "signoff"),
    "sch": ("cells_sch.spice", "deck.sp", "signoff"),
    "sch_plain": ("cells_sch.spice", "deck.sp", "plain"),
    "sch_ext_order": ("cells_sch_ext_order.spice", "deck.sp", "signoff"),
}


def one_run(variant, seed):
    cells, template, init = VARIANTS[variant]
    folder = SCRATCH / variant / str(seed)
    folder.mkdir(parents=True, exist_ok=True)
    deck = (DECKS / template).read_text()
    deck = deck.replace("@SEED@", str(seed)).replace("@CELLS@", str(DECKS / cells))
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(HERE / "init" / init), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    ratio = re.search(r"(?m)^ratio_pct = (\S+)", log)
    # show m : delvto prints three devices a block, names and values in matching columns
    draws = {}
    for names, values in re.findall(r"(?m)^\s+device (.*)\n.*\n\s+delvto (.*)$", log):
        for name, value in zip(names.split(), values.split()):
            draws[name.split(".")[2]] = float(value)
    if not ratio or re.search(r"(?mi)^(error|.*simulation\(s\) aborted)", log):
        raise RuntimeError(f"{variant} seed {seed}: no result, see {folder / 'run.log'}")
    return seed, float(ratio[1]), draws


def write_inits():
    for name, lines in INITS.items():
        folder = HERE / "init" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(variant, seeds, cores, key):
    write_inits()
    with concurrent.futures.ThreadPoolExecutor(cores) as pool:
        rows = sorted(pool.map(lambda seed: one_run(variant, seed), seeds))
    RESULTS.mkdir(parents=True, exist_ok=True)
    names = sorted(rows[0][2], key=lambda name: (len(name), name))
    with open(RESULTS / f"{key}.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["seed", "ratio_pct", *names])
        for seed, ratio, draws in rows:
            writer.writerow([seed, ratio, *(draws.get(name, "") for name in names)])
    summary(key)


def load(key):
    with open(RESULTS / f"{key}.csv") as file:
        return list(csv.DictReader(file))


def sigma_with_error(values):
    sigma = statistics.stdev(values)
    return sigma, sigma / math.sqrt(2 * (len(values) - 1))


def summary(key):
    rows = load(key)
    sigma, error = sigma_with_error([float(row["ratio_pct"]) for row in rows])
    print(f"{key}: N={len(rows)} sigma={sigma:.4f} % se={error:.4f} % seeds {rows[0]['seed']}..{rows[-1]['seed']}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("variants", nargs="+")
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--count", type=int, default=300)
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--summary", action="store_true")
    args = parser.parse_args()
    for variant in args.variants:
        key = f"{variant}.{args.first}"
        if args.summary:
            summary(key)
        else:
            run(variant, range(args.first, args.first + args.count), args.j, key)
