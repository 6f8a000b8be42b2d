"""Batch ngspice runs on the kit's models, for our own checks of a netlist."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

NGSPICE = "ngspice"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
OPTIONS = "reltol=1e-6"

# The kit's own spinit sets hsa, so that W and nf are read as the models expect
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|failed!|simulation\(s\) aborted|"
    r"Timestep too small|is not available|no such (vector|command)|Unable to open|^Undefined parameter"
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
KIT_MODELS = re.compile(r"^\s*\.(lib|include)\s+\S*(sky130\.lib\.spice|/libs\.tech/)", re.I)


class SimulationError(RuntimeError):
    pass


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBRARY)


def section(path, name):
    """The cards of a .lib section with its includes as whole paths, nested sections written out.

    ngspice parses the whole combined library for every .lib line, about 8 s a run against 0.35 s for the
    section's own includes.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SimulationError(f"{path} has no section {name}")
    cards = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f'.include "{path.parent / words[1]}"')
        elif line.startswith("."):
            cards.append(line)
    return cards


def crossed_section(path, fet, res, cap):
    """The cards of the kit's section fet with the resistor and capacitor corners res and cap ("low" or
    "high") in place of its nominal ones, the same swap that signoff makes for a corner's res and cap."""
    for value in (res, cap):
        if value not in ("low", "high"):
            raise SimulationError(f"res and cap must be low or high, not {value}")
    swaps = [("parameters_res_nom.spice", f"parameters_res_{res}.spice"),
             ("parameters_cap_nom.spice", f"parameters_cap_{cap}.spice"),
             ("rescap/res_typical__cap_typical", f"rescap/res_{res}__cap_{cap}")]

    cards = section(path, fet)
    for old, new in swaps:
        if not any(old in card for card in cards):
            raise SimulationError(f"section {fet} of {path} holds no {old} to swap")
        cards = [card.replace(old, new) for card in cards]

    for card in cards:
        included = re.match(r'\.include "(.*)"$', card)
        if included and not Path(included[1]).is_file():
            raise SimulationError(f"section {fet} with res {res}, cap {cap} includes {included[1]}, which is missing")
    return cards


def deck(body, corner="tt", temp=27, seed=None, include=(), options=OPTIONS):
    """A whole deck: the kit's section for the corner (its mismatch section when
    a seed is given), the temperature, the included netlists and then the body."""
    section_name = f"{corner}_mm" if seed is not None else corner
    lines = [f"* satprim check at {section_name}, {temp:g} C", *section(library(), section_name)]
    lines.append(f".option {options}" + (f" seed={seed}" if seed is not None else ""))
    lines.append(f".temp {temp:g}")

    for path in include:
        path = Path(path).resolve()
        if not path.is_file():
            raise SimulationError(f"no netlist at {path}")
        lines.append(f'.include "{path}"')

    lines += [body.rstrip(), ".end", ""]
    return "\n".join(lines)


def bench_body(path, netlist):
    """A bench deck written by xschem, less its title line, its .end, any line
    that loads the kit's models and its own copies of the cells in netlist."""
    path, netlist = Path(path), Path(netlist)
    for required in (path, netlist):
        if not required.is_file():
            raise SimulationError(f"no netlist at {required}")
    cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))

    kept, inside = [], None
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if inside:
            inside = None if first == ".ends" else inside
        elif first == ".subckt" and len(words) > 1 and words[1] in cells:
            inside = words[1]
        elif first != ".end" and not KIT_MODELS.match(line):
            kept.append(line)
    return "\n".join(kept)


def run(text, timeout=600):
    """Run one deck with ngspice -b in a folder of its own, on one thread, and
    return its output. Raise on any sign that the results are not to be used."""
    if shutil.which(NGSPICE) is None:
        raise SimulationError(f"{NGSPICE} is not on PATH")

    with tempfile.TemporaryDirectory(prefix="satprim-ngspice-") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "run.sp").write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
        try:
            done = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran longer than {timeout} s") from None

    errors = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}: " + " | ".join(errors[:3] or done.stderr.splitlines()[-3:]))
    if errors:
        raise SimulationError("ngspice: " + " | ".join(errors[:3]))
    return done.stdout


def figures(output, names):
    """The last value printed as 'name = number' for each name."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = match[2]

    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise SimulationError(f"ngspice printed no figure {name}")
        # A real vector of an .ac plot can print with a zero imaginary part
        real = text.split(",")[0]
        if not NUMBER.fullmatch(real) or not math.isfinite(float(real)):
            raise SimulationError(f"figure {name} = {text} is not a number")
        values[name] = float(real)
    return values


def simulate(body, names, **settings):
    timeout = settings.pop("timeout", 600)
    return figures(run(deck(body, **settings), timeout), names)


def cores():
    return len(os.sched_getaffinity(0))


def simulate_many(jobs, workers=None):
    """simulate(body, names, **settings) for each (body, names, settings), with
    up to workers ngspice processes at once (one per usable core by default)."""
    jobs = list(jobs)
    workers = max(1, min(workers or cores(), len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = [pool.submit(simulate, body, names, **settings) for body, names, settings in jobs]
        return [job.result() for job in running]
