"""python -m satprim.check MAP GDS: the layout check of one matched array."""

import json
import sys
from pathlib import Path

from . import comparator, layout, mim_array, pair, ring_cell

# The map's generator picks the check; a map without a known generator fails
CHECKS = {
    "satprim.matching.centroid": layout.check,
    "satprim.matching.mim_array": mim_array.check,
    "satprim.matching.pair": pair.check,
    ring_cell.GENERATOR: ring_cell.check,
    comparator.GENERATOR: comparator.check,
}


def generator_of(map_path):
    try:
        data = json.loads(Path(map_path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return None, f"map: cannot read {map_path} ({type(error).__name__})"
    name = data.get("generator") if isinstance(data, dict) else None
    if name not in CHECKS:
        return None, f"map: generator {name!r} has no check (known: {', '.join(CHECKS)})"
    return CHECKS[name], None


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m satprim.check MAP GDS", file=sys.stderr)
        return 2
    # Anything unexpected is a failure too, never a pass
    try:
        check, problem = generator_of(arguments[0])
        if check is None:
            lines = [f"FAIL {Path(arguments[0]).name.removesuffix('.map.json')} {problem}"]
        else:
            lines = check(*arguments).lines()
    except Exception as error:  # noqa: BLE001
        lines = [f"FAIL {arguments[0]} check: could not decide ({type(error).__name__}: {error})"]
    print("\n".join(lines))
    return 1 if lines[0].startswith("FAIL") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
