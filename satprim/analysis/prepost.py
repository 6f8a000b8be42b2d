"""mirror_gd's benches on the schematic netlist beside the same benches after extraction, at every corner."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .crossings import CrossingError, read_config
from .mc import MonteCarloError, signoff_version
from .study import ROOT, StudyError, figure, number, read_log, table

CONFIG = "signoff/mirror_gd.toml"
CELL = "mirror_gd"
JOBS = 4
SCHEMATIC = "build/prepost/schematic"
EXTRACTED = "build/prepost/extracted"
DOCUMENT = ROOT / "doc/prepost.md"
MAKE = "make prepost"
MODULE = "python -m satprim.analysis.prepost"

# A row whose figure moves more than this through extraction needs its cause below
THRESHOLD = 10.0

# Printed only where a row passes the threshold, keyed by row
CAUSES = {
    "bandwidth": "Extraction adds about 44 fF of wiring capacitance on `in` (35 fF to `vdd` and 8.5 fF to `out`) "
                 "to about 3.2 pF of gate capacitance. With those capacitors taken out of the extracted netlist, "
                 "the bandwidth at ss_cold comes within 0.33 % of the schematic's.",
    "bw_agreement": "This row is the gap of about 2 % between the step bandwidth and the .ac bandwidth, so a move of "
                    "0.1 to 0.3 points in the gap reads as 5 to 14 %. Extraction lowers the .ac bandwidth by 1.6 to "
                    "2.0 % and the step bandwidth by 1.4 to 2.0 %, and the gap narrows at five corners and widens "
                    "at tt_hot and ff_cold. With the 24 wiring capacitors taken out of the extracted netlist, the "
                    "step bandwidth at ss_cold is the schematic's 7.889 MHz again, and the gap stays at 1.76 % "
                    "there and at 2.48 % at tt_hot, so the rest of the extraction (the wiring resistors and the "
                    "devices as Magic writes them) moves the gap; those two were not taken apart. The figure "
                    "stays far under its limit of 10 %.",
}


class PrePostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    corners: tuple


def benches(config):
    names = [bench.get("name") for bench in config.get("bench", [])]
    if not names or None in names:
        raise PrePostError("the configuration has no named [[bench]] entries")
    return names


def rows(config):
    """The rows that a single run of a bench judges, in the order of the configuration's files, and the rows
    left out with the reason for each."""
    corners = tuple(corner["name"] for corner in config.get("corner", []))
    if not corners:
        raise PrePostError("the configuration has no corners")
    known = benches(config)
    cells = {cell.get("name") for cell in config.get("cell", [])}
    taken, left = [], {}
    for spec in config.get("spec", []):
        name = spec.get("name")
        bench, _, value = spec.get("figure", "").partition(".")
        if not name or not value:
            raise PrePostError(f"row {name!r} has no BENCH.FIGURE or CELL.FIGURE")
        if "samples" in spec or "statistic" in spec:
            left[name] = "a statistic over mismatch samples (`doc/mc.md` has the 500-sample figures)"
        elif bench in cells:
            left[name] = f"a figure of the drawn cell (`{spec['figure']}`), which the schematic lacks"
        elif bench not in known:
            left[name] = f"its bench `{bench}` is not in the configuration"
        else:
            taken.append(Row(name, bench, value, spec.get("unit", ""), spec.get("about", ""),
                             tuple(spec.get("corners", corners))))
    if not taken:
        raise PrePostError("the configuration has no row that a single bench run judges")
    return taken, left


def commands(config):
    common = ["signoff", "sim", CONFIG, *benches(config)]
    return {
        "schematic": [*common, "--schematic", "--samples", "0", "-j", str(JOBS), "--out", SCHEMATIC],
        "extracted": [*common, "--samples", "0", "-j", str(JOBS), "--out", EXTRACTED],
    }


def simulate(config):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    for words in commands(config).values():
        done = subprocess.run(words, cwd=ROOT, env=environment)
        if done.returncode != 0:
            raise PrePostError(f"{' '.join(words)} exited with {done.returncode}")


# Figures

@dataclass(frozen=True)
class Pair:
    corner: str
    before: float
    after: float

    @property
    def difference(self):
        """After extraction against before, in percent of the schematic figure."""
        if self.before == 0:
            raise PrePostError(f"{self.corner}: the schematic figure is 0, so no relative difference")
        return 100 * (self.after / self.before - 1)


def corner_value(run, row, corner):
    path = Path(run) / "spec" / row.bench / corner / "run.log"
    return figure(read_log(path), row.figure, path)


def gather(selected, schematic=ROOT / SCHEMATIC, extracted=ROOT / EXTRACTED):
    for run in (schematic, extracted):
        if not Path(run).is_dir():
            raise PrePostError(f"no run folder at {run}")
    return {row.name: [Pair(corner, corner_value(schematic, row, corner), corner_value(extracted, row, corner))
                       for corner in row.corners] for row in selected}


def extremes(values):
    values = list(values)
    if not values:
        raise PrePostError("no values to take the least and greatest of")
    return min(values), max(values)


def largest(pairs, corners):
    """The pair of the largest difference in magnitude, of equal ones the first in the row's corner order."""
    if not pairs:
        raise PrePostError("no corners")
    return min(pairs, key=lambda pair: (-abs(pair.difference), corners.index(pair.corner)))


def unexplained(found, causes=CAUSES, threshold=THRESHOLD):
    return [name for name, pairs in found.items()
            if max(abs(pair.difference) for pair in pairs) > threshold and not causes.get(name)]


# Document

def difference_text(value):
    text = f"{value:+.1f}"
    return "0.0" if float(text) == 0 else text


def summary(selected, found):
    lines = []
    for row in selected:
        pairs = found[row.name]
        before, after = extremes(pair.before for pair in pairs), extremes(pair.after for pair in pairs)
        worst = largest(pairs, row.corners)
        lines.append([f"`{row.name}`", row.unit, f"{number(before[0])} to {number(before[1])}",
                      f"{number(after[0])} to {number(after[1])}",
                      f"{difference_text(worst.difference)} at {worst.corner}"])
    return table(["row", "unit", "before", "after", "largest difference (%)"], lines)


def section(row, pairs, causes, threshold):
    lines = [[pair.corner, number(pair.before), number(pair.after), difference_text(pair.difference)]
             for pair in pairs]
    parts = [f"### {row.name}", "", f"`{row.bench}.{row.figure}` in {row.unit}: {row.about}.", "",
             table(["corner", "before", "after", "difference (%)"], lines), ""]
    worst = largest(pairs, row.corners)
    if abs(worst.difference) > threshold:
        parts += [f"The difference reaches {difference_text(worst.difference)} % at {worst.corner}. "
                  f"{causes[row.name]}", ""]
    return parts


def left_text(left):
    if not left:
        return "Every row of the configuration is compared."
    items = "\n".join(f"- `{name}`: {reason}" for name, reason in left.items())
    return f"These rows are not compared:\n\n{items}"


def document(selected, left, found, version, run_commands, causes=CAUSES, threshold=THRESHOLD):
    missing = unexplained(found, causes, threshold)
    if missing:
        raise PrePostError(f"{', '.join(missing)} moved more than {threshold:g} % through extraction, and "
                           f"{MODULE.split()[-1]}.CAUSES states no cause")
    schematic, extracted = (" ".join(words) for words in run_commands.values())
    parts = [
        f"Generated by `{MAKE}` (`{MODULE}`) from the runs `{schematic}` and `{extracted}`. Edit the module, "
        "not this file.",
        "",
        "# mirror_gd before and after extraction",
        "",
        f"Every bench of `{CELL}` is run at every sign-off corner twice, on the schematic netlist that xschem "
        "writes (before) and on the Magic RC extraction of the layout (after). The rows and their figures are "
        f"those of `{CONFIG}` and its locked limits, and each difference is after over before, less 1, in "
        f"percent. A row that moves more than {threshold:g} % carries a sentence with its cause.",
        "",
        "## Runs",
        "",
        table(["netlist", "run"], [["schematic", f"`{schematic}`"], ["extracted", f"`{extracted}`"]]),
        "",
        f"Both runs are made with signoff {version}, one ngspice thread a run and no mismatch samples, outside "
        "CI. The extracted run extracts the layout itself, so it needs only `make` on a fresh clone.",
        "",
        "## Summary",
        "",
        "Each entry is the least to the greatest over the corners.",
        "",
        summary(selected, found),
        "",
        left_text(left),
        "",
        "## Rows",
        "",
    ]
    for row in selected:
        parts += section(row, found[row.name], causes, threshold)
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE, description="mirror_gd before and after extraction")
    parser.add_argument("--no-run", action="store_true", help="only read the runs already in build/prepost")
    options = parser.parse_args(argv)
    try:
        config = read_config(ROOT / CONFIG)
        selected, left = rows(config)
        if not options.no_run:
            simulate(config)
        text = document(selected, left, gather(selected), signoff_version(), commands(config))
    except (PrePostError, MonteCarloError, StudyError, CrossingError) as error:
        print(f"prepost: {error}", file=sys.stderr)
        return 1
    DOCUMENT.write_text(text)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
