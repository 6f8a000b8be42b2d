"""Layout check of the comparator's matched rows: each row's pattern and ring, with the comparator's nets."""

import json
import tempfile
from pathlib import Path

from . import pair
from .layout import Result

GENERATOR = "satprim.cells.comparator"

# Rows whose pattern must hold; the input pair and its load carry the offset, the bias rows the tail current
ROWS = ("pair", "load", "leg", "bias")


def read(map_path):
    """The map, or a reason why it cannot be read."""
    try:
        data = json.loads(Path(map_path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return None, f"cannot read {map_path} ({type(error).__name__})"
    if not isinstance(data, dict) or data.get("generator") != GENERATOR:
        return None, f"{map_path} is not a map of {GENERATOR}"
    if not isinstance(data.get("cell"), str) or not data["cell"]:
        return None, f"{map_path} has no cell"
    blocks = data.get("blocks")
    if not isinstance(blocks, dict):
        return None, f"{map_path} lists no blocks"
    for key in ROWS:
        block = blocks.get(key)
        if not isinstance(block, dict) or not isinstance(block.get("map"), dict) or not isinstance(block.get("cell"), str):
            return None, f"{map_path} lists no {key} row"
        if block["map"].get("cell") != block["cell"]:
            return None, f"{map_path} gives the {key} row as {block['cell']}, and its map as {block['map'].get('cell')!r}"
        if not isinstance(block["map"].get("nets"), dict):
            return None, f"{map_path} gives no nets for the {key} row"
    mirror = data.get("mirror")
    if not isinstance(mirror, dict) or not isinstance(mirror.get("cell"), str):
        return None, f"{map_path} lists no mirror"
    return data, None


def check(map_path, gds_path):
    data, problem = read(map_path)
    result = Result(data["cell"] if data else Path(map_path).name.removesuffix(".map.json"))
    if problem:
        result.fail("map", problem)
        return result

    summaries = []
    with tempfile.TemporaryDirectory() as folder:
        for key in ROWS:
            block = data["blocks"][key]
            row_map = Path(folder) / f"{key}.map.json"
            row_map.write_text(json.dumps(block["map"]))
            row = pair.check(row_map, gds_path, nets=block["map"]["nets"])
            for failure in row.failures:
                result.fail(key, f"{block['cell']} {failure}")
            if not row.failures:
                summaries.append(f"{key}: {row.summary}")
    result.summary = "; ".join(summaries)
    return result
