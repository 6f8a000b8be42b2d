"""python -m satprim.check MAP GDS: the layout check of one matched array."""

import json
import sys
from pathlib import Path

from . import layout, pair

# The check for each map's generator; the layout check's own cases name their writer
CHECKS = {
    "satprim.matching.centroid": layout.check,
    "tests/cases/check/generate.py": layout.check,
    "satprim.matching.pair": pair.check,
}


def check(map_path, gds_path):
    """The check that the map's generator names; a map that cannot be read goes to the common-centroid check,
    which reports why."""
    try:
        generator = json.loads(Path(map_path).read_text()).get("generator")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, AttributeError):
        return layout.check(map_path, gds_path)
    if generator not in CHECKS:
        result = layout.Result(Path(map_path).name.removesuffix(".map.json"))
        result.fail("map", f"generator {generator!r} has no check ({', '.join(CHECKS)})")
        return result
    return CHECKS[generator](map_path, gds_path)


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
