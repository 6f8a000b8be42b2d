"""python -m satprim.check MAP GDS: the layout check of one matched array."""

import sys

from .layout import check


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
