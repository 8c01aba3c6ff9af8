import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import snm  # noqa: E402

CASES = Path(__file__).parent / "cases"


def ramp_waves(flip_at, stored, points=101, top=0.9):
    """A noise ramp from 0 to top, with q and qb crossing exactly at the noise flip_at."""
    noise = [top * index / (points - 1) for index in range(points)]
    split = [flip_at - value for value in noise]
    high = [0.9 + part / 2 for part in split]
    low = [0.9 - part / 2 for part in split]
    return (noise, high, low) if stored else (noise, low, high)


def write_wrdata(path, rows, header="time v(a) v(b) v(ga) v(gb) v(xcell.q) v(xcell.qb)"):
    path.write_text(" " + header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


@pytest.mark.parametrize("stored", [1, 0])
def test_flip_point_is_found(stored):
    noise, q, qb = ramp_waves(0.2345, stored)
    assert snm.flip_voltage(noise, q, qb, stored) == pytest.approx(0.2345, abs=1e-6)


def test_flip_point_between_samples_is_interpolated():
    noise, q, qb = ramp_waves(0.2, 1, points=10)
    assert snm.flip_voltage(noise, q, qb, 1) == pytest.approx(0.2, abs=1e-6)


def test_swapped_stored_value_fails():
    noise, q, qb = ramp_waves(0.3, 1)
    with pytest.raises(snm.MeasureError, match="write failed"):
        snm.flip_voltage(noise, q, qb, 0)


def test_no_flip_fails():
    noise, q, qb = ramp_waves(1.5, 1)
    with pytest.raises(snm.MeasureError, match="never flipped"):
        snm.flip_voltage(noise, q, qb, 1)


def test_ramp_start_skips_the_write():
    noise, q, qb = ramp_waves(0.25, 1)
    q[:5], qb[:5] = [0.0] * 5, [1.8] * 5
    assert snm.flip_voltage(noise, q, qb, 1, start=5) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("margins, expected", [({1: 181.0, 0: 243.0}, (181.0, 1)), ({1: 243.0, 0: 181.0}, (181.0, 0))])
def test_smaller_margin_wins_in_both_orders(margins, expected):
    assert snm.read_snm(margins) == expected


def test_one_margin_is_not_enough():
    with pytest.raises(snm.MeasureError):
        snm.read_snm({1: 200.0})


@pytest.mark.parametrize("stored, expected", [(1, 312.5), (0, 187.5)])
def test_margin_from_a_written_file(tmp_path, stored, expected):
    flip = expected / 1000
    noise, q, qb = ramp_waves(flip, stored)
    rows = []
    for index, value in enumerate(noise):
        a, b = (1.2, 0.2) if stored else (0.2, 1.2)
        ga, gb = (a - value, b + value) if stored else (a + value, b - value)
        rows.append((12e-9 + index * 1e-9, a, b, ga, gb, q[index], qb[index]))
    rows.insert(0, (0.0, 0.0, 1.8, 0.0, 1.8, *((0.0, 1.8) if stored else (1.8, 0.0))))
    path = tmp_path / "wave.txt"
    write_wrdata(path, rows)
    assert snm.margin_mv(path, stored, 12e-9) == pytest.approx(expected, abs=0.01)


def test_missing_output_fails(tmp_path):
    with pytest.raises(snm.MeasureError, match="not written"):
        snm.read_waveforms(tmp_path / "absent.txt")


def test_garbled_output_fails():
    with pytest.raises(snm.MeasureError, match="not numeric"):
        snm.read_waveforms(CASES / "snm_garbled.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, [(0, 1, 2, 3, 4, 5)] * 3, header="time v(a) v(b) v(ga) v(gb) v(xcell.q)")
    with pytest.raises(snm.MeasureError, match="lacks the columns"):
        snm.read_waveforms(path)


def test_cell_gates_are_cut_from_a_and_b():
    netlist = (Path(__file__).resolve().parents[1] / "circuits" / "bitcell.spice").read_text()
    cell = snm.seevinck_cell(netlist)
    assert ".subckt bitcell_seevinck bl blb wl1 wl2 br vdd vss a b ga gb" in cell
    gates = [line.split()[2] for line in cell.splitlines() if line.startswith("x")]
    assert sorted(gates) == ["br", "br", "ga", "ga", "gb", "gb", "wl1", "wl2"]


def test_cell_with_other_ports_fails():
    with pytest.raises(snm.MeasureError):
        snm.seevinck_cell(".subckt bitcell bl blb wl br vdd vss\n.ends\n")
