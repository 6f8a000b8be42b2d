"""python -m satprim.check MAP GDS: the layout check of one matched array."""

import json
import sys
from pathlib import Path

from . import layout, ring_cell

# The check of each generator that is not the common-centroid mirror's, whose check reads every other map
CHECKS = {ring_cell.GENERATOR: ring_cell.check}


def check(map_path, gds_path):
    """The check that the map's generator names."""
    try:
        generator = json.loads(Path(map_path).read_text()).get("generator")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, AttributeError):
        generator = None
    return CHECKS.get(generator, layout.check)(map_path, gds_path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m satprim.check MAP GDS", file=sys.stderr)
        return 2
    # Anything unexpected is a failure too, never a pass
    try:
        result = check(*arguments)
        lines = result.lines()
    except Exception as error:  # noqa: BLE001
        lines = [f"FAIL {arguments[0]} check: could not decide ({type(error).__name__}: {error})"]
    print("\n".join(lines))
    return 1 if lines[0].startswith("FAIL") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
