import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import snm  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def step(threshold, points=1801):
    """An ideal inverter: vdd below the threshold, 0 above, sampled every millivolt."""
    sweep = [VDD * index / (points - 1) for index in range(points)]
    return sweep, [VDD if value < threshold else 0.0 for value in sweep]


def write_butterfly(path, sweep, out_one, out_two):
    lines = [" v-sweep v(sweep) v(a) v(b)"]
    lines += [f" {x:.6e} {x:.6e} {a:.6e} {b:.6e}" for x, a, b in zip(sweep, out_two, out_one)]
    path.write_text("\n".join(lines) + "\n")


def test_step_curves_give_the_known_squares():
    # upper-left lobe min(0.7, 1.8 - 0.8), lower-right lobe min(1.8 - 0.7, 0.8)
    sweep, one = step(0.7)
    _, two = step(0.8)
    snm_v, upper_left, lower_right = snm.butterfly_snm(sweep, one, two)
    assert upper_left == pytest.approx(0.7, abs=0.002)
    assert lower_right == pytest.approx(0.8, abs=0.002)
    assert snm_v == pytest.approx(0.7, abs=0.002)


def test_swapped_curves_swap_the_lobes():
    sweep, one = step(0.7)
    _, two = step(0.8)
    snm_v, upper_left, lower_right = snm.butterfly_snm(sweep, two, one)
    assert upper_left == pytest.approx(0.8, abs=0.002)
    assert lower_right == pytest.approx(0.7, abs=0.002)
    assert snm_v == pytest.approx(0.7, abs=0.002)


def test_symmetric_cell_is_half_the_supply():
    sweep, one = step(0.9)
    assert snm.butterfly_snm(sweep, one, one)[0] == pytest.approx(0.9, abs=0.002)


def test_weak_half_cell_leaves_no_margin():
    # one half never rises above 0.3 V, so the curves meet once, at (1.8, 0.12), and enclose nothing
    sweep, two = step(0.8)
    weak = [0.3 - 0.1 * value for value in sweep]
    snm_v, upper_left, lower_right = snm.butterfly_snm(sweep, weak, two)
    assert max(snm_v, upper_left, lower_right) <= 0.002


def test_low_gain_curves_crossing_once_leave_no_margin():
    # both halves x -> 1.5 - 0.5 x meet only at 1 V, and the gaps beside that point are open
    sweep = [VDD * index / 1800 for index in range(1801)]
    weak = [1.5 - 0.5 * value for value in sweep]
    assert snm.butterfly_snm(sweep, weak, weak)[0] <= 0.002


def test_rising_curve_fails():
    sweep, _ = step(0.9)
    with pytest.raises(snm.MeasureError, match="not falling"):
        snm.butterfly_snm(sweep, [2 * value for value in sweep], step(0.9)[1])


def test_unequal_lengths_fail():
    sweep, one = step(0.9)
    with pytest.raises(snm.MeasureError, match="differ in length"):
        snm.butterfly_snm(sweep, one, one[:-1])


@pytest.mark.parametrize("first, second, expected", [(0.7, 0.8, 700.0), (0.8, 0.7, 700.0)])
def test_margin_from_a_written_file(tmp_path, first, second, expected):
    sweep, one = step(first)
    _, two = step(second)
    path = tmp_path / "butterfly.txt"
    write_butterfly(path, sweep, one, two)
    assert snm.butterfly_mv(path)[0] == pytest.approx(expected, abs=2)


def test_garbled_butterfly_fails():
    with pytest.raises(snm.MeasureError, match="not numeric"):
        snm.butterfly_mv(CASES / "butterfly_garbled.txt")


def test_missing_butterfly_fails(tmp_path):
    with pytest.raises(snm.MeasureError, match="not written"):
        snm.butterfly_mv(tmp_path / "butterfly.txt")


def test_deck_sweeps_to_the_supply():
    deck = snm.butterfly_deck("header.spice", "cells.spice", 1.62)
    assert "dc vsweep 0 1.62 0.002" in deck
    assert "xcell bl blb wl1 wl2 br vdd 0 a b sweep sweep bitcell_seevinck" in deck


def test_squares_sit_in_their_lobes():
    sweep, one = step(0.7)
    _, two = step(0.8)
    upper_left, lower_right = snm.butterfly_squares(sweep, one, two)
    assert upper_left == pytest.approx((0.0, 0.8, 0.7), abs=0.002)
    assert lower_right == pytest.approx((0.7, 0.0, 0.8), abs=0.002)
