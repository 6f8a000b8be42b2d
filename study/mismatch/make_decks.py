"""Deck templates and netlist variants for mc.py, from one sample deck that signoff sim left."""

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SET = os.environ.get("MM_SET", "")
DECKS = HERE / ("decks_" + SET if SET else "decks")


def device_lines(text):
    return [line for line in text.split("\n") if re.match(r"(?i)x\S*\s", line)]


def is_dummy(line):
    return all(node.startswith("vdd") for node in line.split()[1:5])


def port_names(line):
    """Each extracted piece NET__... of a net back to NET, so the devices hang on the ports directly."""
    words = line.split()
    return " ".join([words[0], *(node.split("__")[0] for node in words[1:5]), *words[5:]])


def subckt(lines):
    return "\n".join([".subckt mirror_gd vdd vss in out", *lines, ".ends", ""])


def main(extracted_run, schematic_run):
    DECKS.mkdir(exist_ok=True)
    deck = (Path(extracted_run) / "run.sp").read_text()
    deck = re.sub(r"\.option seed=\d+", ".option seed=@SEED@", deck)
    deck = deck.replace(".include cells.spice", ".include @CELLS@")

    # Per-device draws are printed after the last analysis; show reads them without touching the generator.
    deck = deck.replace("print rin_dc_kohm\n", "print rin_dc_kohm\nshow m : delvto\n")
    (DECKS / "deck.sp").write_text(deck)

    # The same deck without what the sign-off appends after .endc
    head, tail = deck.split(".endc\n")
    (DECKS / "deck_no_tail.sp").write_text(head + ".endc\n.end\n")

    extracted = (Path(extracted_run) / "cells.spice").read_text()
    (DECKS / "cells_ext.spice").write_text(extracted)
    kept = [line for line in extracted.split("\n") if not (re.match(r"(?i)x", line) and is_dummy(line))]
    (DECKS / "cells_ext_no_dummies.spice").write_text("\n".join(kept))
    devices = [port_names(line) for line in device_lines(extracted)]
    (DECKS / "cells_ext_devices.spice").write_text(subckt(devices))
    matched = [line for line in devices if not is_dummy(line)]
    (DECKS / "cells_ext_devices_no_dummies.spice").write_text(subckt(matched))

    schematic = (Path(schematic_run) / "cells.spice").read_text()
    (DECKS / "cells_sch.spice").write_text(schematic)

    # Schematic units in the extracted order, M1 where the drain is in and M2 where it is out
    units = {"in": [], "out": []}
    for line in device_lines(schematic):
        units[line.split()[1]].append(line)
    ordered = [units[line.split()[1] if line.split()[1] in units else line.split()[3]].pop(0) for line in matched]
    (DECKS / "cells_sch_ext_order.spice").write_text(subckt(ordered))


if __name__ == "__main__":
    main(*sys.argv[1:3])
