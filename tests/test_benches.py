"""The testbench copies per cell, against their generator and its trapped-charge table."""

import json

import pytest

from satprim import benches


def test_committed_copies_are_the_generators(tmp_path):
    for path in benches.write(tmp_path):
        committed = benches.ROOT / "xschem" / path.name
        assert committed.read_text() == path.read_text(), f"{committed} is stale: run python -m satprim.benches"


def test_every_cell_has_every_bench():
    for cell in benches.CELLS:
        for bench in benches.CELLS[cell].benches:
            assert (benches.ROOT / "xschem" / f"tb_{cell}_{bench}.sch").is_file()


def test_network_divides_as_the_capacitances():
    to_in, to_vdd = benches.resistances()
    assert 1 / to_in + 1 / to_vdd == pytest.approx(benches.NETWORK)
    assert to_vdd / to_in == pytest.approx(benches.COUPLING / benches.GATE)


def test_expression_picks_each_process():
    table = {-1: [(-40, 1e-12), (125, 2e-12)], 0: [(-40, 3e-12), (27, 4e-12), (125, 5e-12)], 1: [(-40, 6e-12), (125, 7e-12)]}
    text = benches.corner_expression(table)
    assert text.startswith("({process_index} < -0.5) ? pwl(temper, -40, 1.000000e-12, 125, 2.000000e-12)")
    assert "(({process_index} > 0.5) ? pwl(temper, -40, 6.000000e-12, 125, 7.000000e-12)" in text
    assert text.endswith("pwl(temper, -40, 3.000000e-12, 27, 4.000000e-12, 125, 5.000000e-12))")
    assert "pwl(temper, -40, 3.000000e-15, 27" in benches.corner_expression(table, 1e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benches.write(tmp_path, tmp_path / "none.json")


@pytest.mark.parametrize("content", [
    "{",
    json.dumps({"mirror_fg": {"corners": {}}}),
    json.dumps({"mirror_fg": {"corners": {"tt": {"process_index": 0, "temp": 27, "current": "many"}}}}),
    json.dumps({"mirror_fg": {"corners": {"tt": {"process_index": 0, "temp": 27, "current": 1e-12}}}}),
])
def test_garbled_table_fails(tmp_path, content):
    path = tmp_path / "charge.json"
    path.write_text(content)
    with pytest.raises(ValueError):
        benches.read_charge(path)
