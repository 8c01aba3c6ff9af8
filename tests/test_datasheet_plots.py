import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402
import gen_benches  # noqa: E402

CASES = Path(__file__).parent / "cases"
OFFSETS = [-4.0, 2.5, 0.0, 7.25, -1.5, 3.0]


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def offset_run(folder, offsets, sigma=None):
    for number, value in enumerate(offsets, 1):
        sample = folder / "spec" / "offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"offset_after_low_mv = {value + 9}\noffset_mv = {value:.6e}\n")
    sigma = statistics.stdev(offsets) if sigma is None else sigma
    (folder / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\nsa_offset_sigma,"tt, sigma of {len(offsets)} samples",{sigma!r},mV,schematic\n')
    return folder


def step_butterfly(path, first, second, vdd=1.8, points=1801):
    sweep = [vdd * index / (points - 1) for index in range(points)]
    one = [vdd if value < first else 0.0 for value in sweep]
    two = [vdd if value < second else 0.0 for value in sweep]
    path.parent.mkdir(parents=True)
    lines = [" v-sweep v(sweep) v(a) v(b)"]
    lines += [f" {x:.6e} {x:.6e} {a:.6e} {b:.6e}" for x, a, b in zip(sweep, two, one)]
    path.write_text("\n".join(lines) + "\n")


# offset samples

def test_offsets_come_back_in_sample_order(tmp_path):
    assert plots.read_offsets(offset_run(tmp_path, OFFSETS)) == OFFSETS


def test_offset_sigma_must_match_signoff(tmp_path):
    # a population sigma, or one off by a factor of 2, is caught
    with pytest.raises(plots.PlotError, match="not signoff's"):
        plots.read_offsets(offset_run(tmp_path, OFFSETS, sigma=statistics.pstdev(OFFSETS)))


def test_missing_offset_sample_fails(tmp_path):
    folder = offset_run(tmp_path, OFFSETS)
    (folder / "spec" / "offset" / "tt_sample_3" / "run.log").unlink()
    (folder / "spec" / "offset" / "tt_sample_3").rmdir()
    with pytest.raises(plots.PlotError, match="lacks samples"):
        plots.read_offsets(folder)


def test_garbled_offset_fails(tmp_path):
    folder = offset_run(tmp_path, OFFSETS)
    (folder / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("offset_mv = nan\n")
    with pytest.raises(plots.PlotError, match="offset_mv as nan"):
        plots.read_offsets(folder)


def test_empty_offset_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no offset samples"):
        plots.read_offsets(tmp_path)


def test_offset_histogram_marks_mean_and_sigma(tmp_path):
    mean, sigma = plots.plot_offsets(OFFSETS, tmp_path / "offset.png")
    assert mean == pytest.approx(7.25 / 6)
    assert sigma == pytest.approx(statistics.stdev(OFFSETS))
    assert png_size(tmp_path / "offset.png")[0] <= 800


# butterfly

def test_butterfly_squares_from_a_run(tmp_path):
    step_butterfly(tmp_path / "spec" / "snm" / "ss_temp_-40" / "butterfly.txt", 0.7, 0.8)
    step_butterfly(tmp_path / "spec" / "snm" / "ss_temp_125" / "butterfly.txt", 0.8, 0.7)
    curves = plots.read_butterflies(tmp_path)
    cold = [side for *_, side in curves["ss_temp_-40"][3]]
    hot = [side for *_, side in curves["ss_temp_125"][3]]
    assert cold == pytest.approx([0.7, 0.8], abs=0.002)
    assert hot == pytest.approx([0.8, 0.7], abs=0.002)
    plots.plot_butterflies(curves, tmp_path / "butterfly.png")
    assert png_size(tmp_path / "butterfly.png")[0] <= 800


def test_garbled_butterfly_fails(tmp_path):
    target = tmp_path / "spec" / "snm" / "ss_temp_-40"
    target.mkdir(parents=True)
    (target / "butterfly.txt").write_text((CASES / "butterfly_garbled.txt").read_text())
    with pytest.raises(plots.PlotError, match="not numeric"):
        plots.read_butterflies(tmp_path)


def test_run_without_butterfly_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no butterfly"):
        plots.read_butterflies(tmp_path)


@pytest.mark.parametrize("name, expected", [("ss_temp_-40", -40.0), ("tt_temp_125.0_vdd_1.62", 125.0)])
def test_temperature_of_a_run(name, expected):
    assert plots.temperature(name) == expected


# read access sweep

def test_sweep_points_from_values_csv():
    points = plots.sweep_points(CASES / "model_values.csv", "model.read_access_ns")
    # the plain tt line takes the corner's own 1.8 V and 27 C from the limits
    assert points == [(1.62, -40.0, 2.1), (1.62, 125.0, 2.6), (1.8, -40.0, 1.7), (1.8, 27, 1.9), (1.8, 125.0, 2.2)]


def test_sweep_of_an_unknown_figure_fails():
    with pytest.raises(plots.PlotError, match="no row"):
        plots.sweep_points(CASES / "model_values.csv", "model.nothing_ns")


def test_figure_without_values_fails():
    with pytest.raises(plots.PlotError, match="holds no value"):
        plots.sweep_points(CASES / "model_values.csv", "pattern.read_access_ns")


def test_garbled_values_fail():
    with pytest.raises(plots.PlotError, match="as n/a"):
        plots.sweep_points(CASES / "model_values_garbled.csv", "model.read_access_ns")


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="not written"):
        plots.sweep_points(tmp_path / "values.csv", "model.read_access_ns")


def test_conflicting_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nread_access,tt,1.87,ns,schematic\n"
                    "read_access_typical,tt,1.95,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="two values"):
        plots.sweep_points(path, "pattern.read_access_ns")


def test_sweeps_of_two_runs_are_merged(tmp_path):
    high = tmp_path / "high.csv"
    high.write_text("row,where,value,unit,netlist\nmodel_read_access,tt temp=-40.0 vdd=1.8,1.7,ns,schematic\n"
                    "model_read_access,tt,1.9,ns,schematic\n")
    low = tmp_path / "low.csv"
    low.write_text("row,where,value,unit,netlist\nmodel_read_access,tt temp=125.0 vdd=1.62,2.6,ns,schematic\n"
                   "model_read_access,tt temp=27.0 vdd=1.8,1.9,ns,schematic\n")
    points = plots.merged_sweep_points([high, low], "model.read_access_ns")
    assert points == [(1.62, 125.0, 2.6), (1.8, -40.0, 1.7), (1.8, 27, 1.9)]


def test_two_runs_that_disagree_fail(tmp_path):
    other = tmp_path / "other.csv"
    other.write_text("row,where,value,unit,netlist\nmodel_read_access,tt temp=-40.0 vdd=1.8,1.8,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="two values"):
        plots.merged_sweep_points([CASES / "model_values.csv", other], "model.read_access_ns")


def test_corner_points_sit_at_their_corners():
    known = plots.corners()
    for name, vdd, temp, _ in plots.read_corner_points():
        assert (vdd, temp) == (known[name]["vdd"], known[name]["temp"]), name


def test_corner_points_are_the_pattern_figures():
    points = {name: (vdd, temp, value) for name, vdd, temp, value in plots.read_corner_points()}
    assert points["ss"] == (1.62, -40.0, 2.2745)
    assert points["ff"] == (1.98, -40.0, 1.0972)
    assert sorted(points) == ["ff", "fs", "sf", "ss", "tt"]


def test_sweep_plot(tmp_path):
    points = plots.sweep_points(CASES / "model_values.csv", "model.read_access_ns")
    plots.plot_sweep(points, plots.read_corner_points(), "model.read_access_ns", tmp_path / "sweep.png")
    assert png_size(tmp_path / "sweep.png")[0] <= 800


# waveforms

def test_garbled_waves_fail(tmp_path):
    target = tmp_path / "spec" / "waves" / "ss"
    target.mkdir(parents=True)
    (target / "waves.txt").write_text((CASES / "waves_garbled.txt").read_text())
    with pytest.raises(plots.PlotError, match="lacks the columns"):
        plots.read_waves(tmp_path)


def test_run_without_waves_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="0 waveform files"):
        plots.read_waves(tmp_path)


def test_waves_plot(tmp_path):
    nodes = [node for _, signals in plots.WAVE_PANELS for node, _ in signals]
    target = tmp_path / "spec" / "waves" / "ss"
    target.mkdir(parents=True)
    lines = [" time " + " ".join(f"v({node})" for node in nodes)]
    for step in range(451):
        time = step * 1e-10
        lines.append(f" {time:.6e} " + " ".join(f"{1.62 * ((step // 50 + index) % 2):.4f}" for index in range(len(nodes))))
    (target / "waves.txt").write_text("\n".join(lines) + "\n")
    plots.plot_waves(plots.read_waves(tmp_path), tmp_path / "waves.png")
    assert png_size(tmp_path / "waves.png")[0] <= 800


def test_committed_pngs_are_small():
    for name in ("waves.png", "offset.png", "butterfly.png", "read_access.png"):
        path = ROOT / "doc" / name
        assert png_size(path)[0] <= 800, name
        assert path.stat().st_size < 80_000, name


# waveform bench

def test_waves_deck_is_current():
    assert (ROOT / "benches" / "waves.sp").read_text() == gen_benches.waves_deck()


def test_every_waves_measure_is_checked():
    deck = gen_benches.waves_deck()
    measured = [line.split()[2] for line in deck.splitlines() if line.startswith("meas tran ")]
    measured.remove("supply")
    assert len(measured) > 50
    for name in measured:
        assert f"let {name} = -1e3" in deck
        assert f"let unmeasured = unmeasured + ({name} lt -1e2)" in deck
    assert deck.index("if unmeasured eq 0") < deck.index('echo "read_access_ns')


def test_waves_cycles_write_then_read_the_complement():
    cycles = gen_benches.waves_cycles()
    assert [op for op, *_ in cycles] == ["reset", "write", "read", "read"]
    (_, written, word), (_, read_back, _), (_, other, _) = cycles[1:]
    assert read_back == written != other
    assert word >> gen_benches.WAVES_COLUMN & 1


# strobe edges

def test_crossing_of_a_ramp_in_each_direction():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    rising = [0.0, 0.0, 1.8, 1.8]
    falling = [1.8, 1.8, 0.0, 0.0]
    assert plots.crossing(time, rising, 0.9, "rise", 0.0, 3e-9) == pytest.approx(1.5e-9)
    assert plots.crossing(time, falling, 0.45, "fall", 0.0, 3e-9) == pytest.approx(1.75e-9)
    assert plots.crossing(time, falling, 0.9, "either", 0.0, 3e-9) == pytest.approx(1.5e-9)


def test_crossing_in_the_wrong_direction_or_window_fails():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    rising = [0.0, 0.0, 1.8, 1.8]
    with pytest.raises(plots.PlotError):
        plots.crossing(time, rising, 0.9, "fall", 0.0, 3e-9)
    with pytest.raises(plots.PlotError):
        plots.crossing(time, rising, 0.9, "rise", 2e-9, 3e-9)


def test_edge_table_leaves_unused_cycles_blank():
    table = plots.edge_table([("sae", "rise", None, 1.98), ("dout15", "either", None, 2.77)])
    assert table.splitlines()[2] == "| sae | rise |  | 1.98 |"
    assert table.splitlines()[3] == "| dout15 | 50% |  | 2.77 |"
