import pytest

from satprim.analysis import headroom

def raw_point(**changes):
    point = {"vsg": 0.7, "m1_vdsat": 0.1, "m1_gm": 1.6e-4, "m1_id": 2e-5, "cgg_total": 1.2e-12}
    for index in range(len(headroom.PAIRS)):
        point |= {f"tail{index}_vsd": 0.2, f"tail{index}_vdsat": 0.1, f"tail{index}_id": 1e-5,
                  f"pair{index}_vsg": 0.6}
    return point | changes


def raw_sweep(stress=None):
    raw = {(size, corner): raw_point() for size in headroom.SIZES for corner, _, _ in headroom.CORNERS}
    for size in headroom.SIZES:
        raw[(size, headroom.STRESS)] = raw_point(**(stress or {}))
    return raw


@pytest.mark.parametrize("low, high", [("tt_cold", "ff_hot"), ("ff_hot", "tt_cold")])
def test_worst_picks_either_end(low, high):
    rows, _ = headroom.derive(raw_sweep())
    size = headroom.SIZES[0]
    rows[(size, low)]["tail0_margin_mv"] = -10.0
    rows[(size, high)]["tail0_margin_mv"] = 90.0
    assert headroom.worst(rows, size, "tail0_margin_mv", lowest=True) == (low, -10.0)
    assert headroom.worst(rows, size, "tail0_margin_mv", lowest=False) == (high, 90.0)


@pytest.mark.parametrize("vsd, short", [(0.1249, True), (0.1251, False)])
def test_margin_just_either_side_of_zero(vsd, short):
    # vdsat of 100 mV and 25 mV of headroom leave the margin at zero for Vsd = 125 mV
    rows, _ = headroom.derive(raw_sweep({"tail0_vsd": vsd}))
    _, verdicts = headroom.summary(rows)
    assert ("margin" in verdicts[headroom.SIZES[0]]) == short


def test_missing_figure_fails():
    raw = raw_sweep()
    del raw[(headroom.SIZES[0], "tt")]["tail0_vdsat"]
    with pytest.raises(KeyError):
        headroom.derive(raw)
