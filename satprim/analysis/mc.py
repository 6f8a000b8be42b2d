"""The 500-sample Monte Carlo of mirror_gd's copy ratio after extraction, beside the 40 seeds of sign-off."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import chi2

from .crossings import CrossingError, read_config
from .study import ROOT, StudyError, figure, number, read_log, table

CONFIG = "signoff/mirror_gd.toml"
ROW = "mismatch"
SAMPLES = 500
JOBS = 4
CONFIDENCE = 0.95
OUTPUT = "build/mc"
DOCUMENT = ROOT / "doc/mc.md"
MAKE = "make mc"
MODULE = "python -m satprim.analysis.mc"

# Three digits, because two builds of one netlist differ from about the tenth digit of a log on
DIGITS = 3

SEED = re.compile(r"(?im)^\.option\b.*\bseed\s*=\s*(\d+)\b")


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    corners: tuple
    samples: int
    limit: float
    unit: str


def mismatch_row(config):
    """The locked mismatch row: its bench and figure, its corners and the sign-off's sample count."""
    found = [spec for spec in config.get("spec", []) if spec.get("name") == ROW]
    if len(found) != 1:
        raise MonteCarloError(f"the configuration has {len(found)} rows named {ROW}, not one")
    spec = found[0]
    for key in ("figure", "samples", "corners", "max"):
        if key not in spec:
            raise MonteCarloError(f"row {ROW} has no {key}")
    if spec.get("statistic") != "sigma":
        raise MonteCarloError(f"row {ROW} holds {spec.get('statistic')!r}, not a sigma")
    bench, _, name = spec["figure"].partition(".")
    if not name:
        raise MonteCarloError(f"row {ROW}: {spec['figure']} is not BENCH.FIGURE")
    return Row(bench, name, tuple(spec["corners"]), int(spec["samples"]), float(spec["max"]), spec.get("unit", ""))


def command(row, samples=SAMPLES, jobs=JOBS, output=OUTPUT):
    return ["signoff", "sim", CONFIG, row.bench, "--samples", str(samples), "-j", str(jobs), "--out", output]


def simulate(row):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(command(row), cwd=ROOT, env=environment)
    if done.returncode != 0:
        raise MonteCarloError(f"{' '.join(command(row))} exited with {done.returncode}")


# Sample runs

def deck_seed(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no deck at {path}")
    found = SEED.findall(path.read_text())
    if len(found) != 1:
        raise MonteCarloError(f"{path} sets {len(found)} seeds, not one")
    return int(found[0])


def sample_values(run, row, corner, samples):
    """The figure of samples 1 to `samples` at one corner, each from a deck whose seed is its own number. A
    further sample folder means another run and fails too."""
    bench = Path(run) / "spec" / row.bench
    values = []
    for sample in range(1, samples + 1):
        folder = bench / f"{corner}_sample_{sample}"
        if not folder.is_dir():
            raise MonteCarloError(f"no sample run at {folder}")
        seed = deck_seed(folder / "run.sp")
        if seed != sample:
            raise MonteCarloError(f"{folder / 'run.sp'} sets seed {seed}, not {sample}")
        values.append(figure(read_log(folder / "run.log"), row.figure, folder / "run.log"))
    extra = bench / f"{corner}_sample_{samples + 1}"
    if extra.exists():
        raise MonteCarloError(f"{extra} exists, so {run} holds more than {samples} samples")
    return values


def interval(sigma, count, confidence=CONFIDENCE):
    """Chi-square interval of a normal population's sigma from a sample sigma of `count` values."""
    if count < 2:
        raise MonteCarloError(f"a sigma needs two samples or more, not {count}")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(tail, freedom)))


@dataclass(frozen=True)
class Estimate:
    sigma: float
    low: float
    high: float


def estimate(values):
    sigma = statistics.stdev(values)
    return Estimate(sigma, *interval(sigma, len(values)))


@dataclass(frozen=True)
class Corner:
    name: str
    full: Estimate
    signoff: Estimate
    mean: float


def gather(row, run=ROOT / OUTPUT, samples=SAMPLES):
    if samples <= row.samples:
        raise MonteCarloError(f"{samples} samples do not reach past the sign-off's {row.samples}")
    corners = []
    for corner in row.corners:
        values = sample_values(run, row, corner, samples)
        corners.append(Corner(corner, estimate(values), estimate(values[:row.samples]), statistics.fmean(values)))
    return corners


# Document

def digits(value):
    return number(value, DIGITS)


def interval_text(found):
    return f"{digits(found.low)} to {digits(found.high)}"


def comparison(corners, samples):
    outside = [corner.name for corner in corners
               if not corner.signoff.low <= corner.full.sigma <= corner.signoff.high]
    if not outside:
        return (f"At every corner the {samples}-sample sigma lies inside the {100 * CONFIDENCE:g} % interval of "
                "the sign-off's figure.")
    return (f"The {samples}-sample sigma lies outside the {100 * CONFIDENCE:g} % interval of the sign-off's figure "
            f"at {', '.join(outside)}.")


def shared(corners, samples):
    ratios = [corner.full.sigma / corner.signoff.sigma for corner in corners]
    least, greatest = f"{min(ratios):.2f}", f"{max(ratios):.2f}"
    span = least if least == greatest else f"{least} to {greatest}"
    text = (f"The {samples}-sample sigma is {span} times the sign-off's figure at every corner. The corners share "
            "their draws, because sample N takes seed N at every corner")
    if min(ratios) > 1:
        return f"{text}, and the sign-off's seeds read low together."
    if max(ratios) < 1:
        return f"{text}, and the sign-off's seeds read high together."
    return f"{text}."


def factors(count):
    low, high = interval(1.0, count)
    return f"{digits(low)} to {digits(high)}"


def margin(row, worst, samples):
    where = (f"The largest sigma is at {worst.name}, where the upper end of the {samples}-sample interval is "
             f"{digits(worst.full.high)} {row.unit}")
    if worst.full.high < row.limit:
        return f"{where}, under the row's {row.limit:g} {row.unit}."
    return f"{where}, at or over the row's {row.limit:g} {row.unit}."


def document(row, corners, version, samples=SAMPLES):
    run = " ".join(command(row, samples))
    worst = max(corners, key=lambda corner: corner.full.sigma)
    percent = f"{100 * CONFIDENCE:g} %"
    rows = [[corner.name, digits(corner.full.sigma), interval_text(corner.full), digits(corner.signoff.sigma),
             interval_text(corner.signoff), f"{corner.mean:.2f}"] for corner in corners]
    headings = ["corner", f"sigma, {samples} samples ({row.unit})", f"{percent} interval ({row.unit})",
                f"sigma, seeds 1 to {row.samples} ({row.unit})", f"{percent} interval ({row.unit})",
                f"mean, {samples} samples ({row.unit})"]
    parts = [
        f"Generated by `{MAKE}` (`{MODULE}`) from the run `{run}`. Edit the module, not this file.",
        "",
        "# Monte Carlo of mirror_gd",
        "",
        f"The sign-off judges `mirror_gd`'s mismatch on {row.samples} fixed seeds, which is few for a sigma, so "
        f"this run takes {samples} seeds of the same `{row.bench}` bench on the Magic RC extraction of the "
        f"layout. The figure is `{row.figure}`, 100 Iout / Iin at Vout = 0.4 V and Iin = 10 uA, and each "
        f"sigma is the sample standard deviation of one corner's samples. The locked row `{ROW}` holds it to "
        f"{row.limit:g} {row.unit} at every corner.",
        "",
        table(headings, rows),
        "",
        f"The run is `{run}` with signoff {version}, one ngspice thread a run, and it is never part of CI. Its "
        f"sample decks set `.option seed=N` for sample N, the same at every corner, and `signoff run {CONFIG}` "
        f"draws its {row.samples} samples the same way. Samples 1 to {row.samples} of this run are therefore "
        "the sign-off's own, and their sigma is the sign-off's figure up to the last digits of the solver. The "
        "generator reads each sample's seed from its deck and stops where one differs.",
        "",
        f"The intervals are the {percent} chi-square intervals for the sigma of a normal population, "
        "s sqrt((n - 1) / q), with q the upper and lower quantiles of chi-square at n - 1 degrees of freedom. "
        f"They run from {factors(samples)} times the sample sigma at {samples} samples and from "
        f"{factors(row.samples)} at {row.samples}. {comparison(corners, samples)} {margin(row, worst, samples)}",
        "",
        shared(corners, samples),
        "",
    ]
    return "\n".join(parts)


def signoff_version():
    done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    found = re.fullmatch(r"signoff (\S+)", done.stdout.strip())
    if done.returncode != 0 or not found:
        raise MonteCarloError(f"signoff --version printed {done.stdout.strip()!r}")
    return found[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE, description="Monte Carlo of mirror_gd's copy ratio")
    parser.add_argument("--no-run", action="store_true", help=f"only read the runs already in {OUTPUT}")
    options = parser.parse_args(argv)
    try:
        row = mismatch_row(read_config(ROOT / CONFIG))
        if not options.no_run:
            simulate(row)
        corners = gather(row)
        text = document(row, corners, signoff_version())
    except (MonteCarloError, StudyError, CrossingError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    DOCUMENT.write_text(text)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
