import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readpath_stats  # noqa: E402

CASES = Path(__file__).parent / "cases" / "readpath"


def lay_out(folder, names, swap=False):
    """Run logs in the layout that signoff sim leaves, one folder a sample."""
    for index, name in enumerate(names):
        text = (CASES / name).read_text()
        if swap:
            text = text.replace("_high_", "_was_high_").replace("_low_", "_high_").replace("_was_high_", "_low_")
        place = folder / f"ss_sample_{index + 1}"
        place.mkdir(parents=True)
        (place / "run.log").write_text(text)
    return folder


def samples(swap=False, tmp=None):
    return [readpath_stats.read_sample(path) for path in sorted(lay_out(tmp, ["sample1.log", "sample2.log", "sample3.log"], swap).rglob("run.log"))]


# known answer: at 80 ps the high margins are 40, 60, 80 mV and the low ones 90, 110, 130 mV
def test_known_margins(tmp_path):
    rows = readpath_stats.summarize(samples(tmp=tmp_path))
    assert [row["lead_ps"] for row in rows] == [80, 160]
    first, second = rows
    assert first["high"]["mean"] == pytest.approx(60.0)
    assert first["high"]["sigma"] == pytest.approx(20.0)
    assert first["low"]["mean"] == pytest.approx(110.0)
    assert first["ratio"] == pytest.approx(3.0)
    assert first["worst"] == "high"
    assert first["errors"] == 2
    assert second["ratio"] == pytest.approx(11.0)
    assert second["errors"] == 0


# known answer: differentials in each read's own sense, leads at the lines and the pull-down's gate
def test_known_differentials_and_gates(tmp_path):
    first, second = readpath_stats.summarize(samples(tmp=tmp_path))
    assert first["high"]["diff_mv"] == pytest.approx((41.5 + 58.0 + 80.25) / 3)
    assert first["low"]["diff_mv"] == pytest.approx((88.5 + 112.0 + 129.75) / 3)
    assert second["high"]["diff_mv"] == pytest.approx((201.5 + 218.0 + 240.25) / 3)
    assert first["high"]["lead_ps"] == pytest.approx(77.0)
    assert first["low"]["lead_ps"] == pytest.approx(78.0)
    assert first["lines_ps"] == pytest.approx(77.5)
    assert first["high"]["gate_mv"] == pytest.approx(920.0)
    assert second["low"]["gate_mv"] == pytest.approx(890.0)


# 6 lies 3/8 of the way from the ratio of 3 at 77.5 ps to that of 11 at 157.5 ps
def test_required_lead_is_interpolated(tmp_path):
    rows = readpath_stats.summarize(samples(tmp=tmp_path))
    lead, diff = readpath_stats.required_lead(rows)
    assert lead == pytest.approx(107.5)
    assert diff == pytest.approx((41.5 + 58.0 + 80.25) / 3 + 160.0 * 30.5 / 80)
    assert readpath_stats.required_lead(rows, ratio=12.0) is None
    assert readpath_stats.required_lead(rows, ratio=2.0) is None
    assert readpath_stats.required_lead(list(reversed(rows)))[0] == pytest.approx(107.5)


# the smaller read sets the differential, whichever stored value it is, and a lead outside gives none
def test_differential_at_lead_in_both_orders(tmp_path):
    rows = readpath_stats.summarize(samples(tmp=tmp_path))
    swapped = readpath_stats.summarize(samples(swap=True, tmp=tmp_path / "swapped"))
    high_at_117 = (41.5 + 58.0 + 80.25) / 3 + 160.0 * 40 / 80
    assert readpath_stats.differential_at(rows, 117.0) == pytest.approx(high_at_117)
    assert swapped[0]["low"]["diff_mv"] == pytest.approx(-(41.5 + 58.0 + 80.25) / 3)
    assert readpath_stats.differential_at(rows, 60.0) is None
    assert readpath_stats.differential_at(rows, 157.8) is None


# the worse side is found whichever stored value it belongs to
def test_worst_side_in_both_orders(tmp_path):
    rows = readpath_stats.summarize(samples(swap=True, tmp=tmp_path))
    assert rows[0]["worst"] == "low"
    assert rows[0]["ratio"] == pytest.approx(3.0)
    assert rows[0]["low"]["mean"] == pytest.approx(60.0)
    assert rows[1]["ratio"] == pytest.approx(11.0)


def test_command_line_names_the_passing_lead(tmp_path, capsys):
    folder = lay_out(tmp_path / "run", ["sample1.log", "sample2.log", "sample3.log"])
    assert readpath_stats.main([str(folder), "--samples", "3"]) == 0
    out = capsys.readouterr().out
    assert "| 80 | 78 | 2 | 59.9 / 110.1 | 20.0 / 20.0 | 3.00 / 5.50 | 920 / 890 |" in out
    assert "reaches 6 at 108 ps at the lines, with 121 mV" in out
    assert out.strip().endswith("at least 6: 160")


def test_command_line_differential_at_a_lead(tmp_path, capsys):
    folder = lay_out(tmp_path / "run", ["sample1.log", "sample2.log", "sample3.log"])
    assert readpath_stats.main([str(folder), "--samples", "3", "--at", "117", "--at", "300"]) == 0
    out = capsys.readouterr().out
    assert "differential at 117 ps at the lines: 140 mV" in out
    assert "differential at 300 ps at the lines: outside the leads" in out


# a failed run is counted and named, the others still give the table, and the run does not pass
def test_failed_run_is_counted(tmp_path, capsys):
    folder = lay_out(tmp_path / "run", ["sample1.log", "sample2.log", "sample3.log", "failed.log"])
    assert readpath_stats.main([str(folder), "--samples", "4"]) == 1
    captured = capsys.readouterr()
    assert "4 samples, 1 failed" in captured.out
    assert "ss_sample_4" in captured.err


@pytest.mark.parametrize("names, count", [
    pytest.param(["sample1.log", "sample2.log", "garbled.log"], 3, id="garbled_number"),
    pytest.param(["sample1.log", "sample2.log", "missing.log"], 3, id="missing_margin"),
    pytest.param(["sample1.log", "sample2.log"], 3, id="missing_run"),
    pytest.param(["sample1.log"], 1, id="single_sample"),
    pytest.param(["sample1.log", "sample2.log", "cut.log"], 3, id="cut_log"),
    pytest.param(["sample1.log", "failed.log", "failed.log"], 3, id="one_good_run"),
])
def test_broken_input_fails(tmp_path, names, count):
    folder = lay_out(tmp_path / "run", names)
    assert readpath_stats.main([str(folder), "--samples", str(count)]) == 2


def test_run_without_offset_fails(tmp_path):
    folder = lay_out(tmp_path / "run", ["sample1.log", "sample2.log", "sample3.log"])
    log = folder / "ss_sample_2" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True)
                           if not line.startswith(("offset_mv", "wl_", "diff_", "margin_", "wrong_", "gate_"))))
    with pytest.raises(readpath_stats.FailedRun, match="no offset_mv"):
        readpath_stats.read_sample(log)


def test_empty_folder_fails(tmp_path):
    assert readpath_stats.main([str(tmp_path), "--samples", "100"]) == 2
    shutil.rmtree(tmp_path)
    assert readpath_stats.main([str(tmp_path), "--samples", "100"]) == 2


# the 64-row bench prints each figure once, without a lead: one row, with the margins of the 80 ps lead
def test_replica_run_known_margins(tmp_path):
    logs = sorted(lay_out(tmp_path, ["replica1.log", "replica2.log", "replica3.log"]).rglob("run.log"))
    rows = readpath_stats.summarize([readpath_stats.read_sample(path) for path in logs])
    assert len(rows) == 1
    row = rows[0]
    assert row["lead_ps"] is None
    assert row["high"]["mean"] == pytest.approx(60.0)
    assert row["high"]["sigma"] == pytest.approx(20.0)
    assert row["ratio"] == pytest.approx(3.0)
    assert row["worst"] == "high"
    assert row["errors"] == 2
    assert row["lines_ps"] == pytest.approx(77.5)
    assert row["low"]["diff_mv"] == pytest.approx((88.5 + 112.0 + 129.75) / 3)
    assert readpath_stats.required_lead(rows) is None


def test_replica_run_worst_side_in_both_orders(tmp_path):
    logs = sorted(lay_out(tmp_path, ["replica1.log", "replica2.log", "replica3.log"], swap=True).rglob("run.log"))
    row = readpath_stats.summarize([readpath_stats.read_sample(path) for path in logs])[0]
    assert row["worst"] == "low"
    assert row["low"]["mean"] == pytest.approx(60.0)
    assert row["ratio"] == pytest.approx(3.0)


# below 6 the run fails, at 11 it passes, and either way the row is named as the replica's
def test_replica_command_line(tmp_path, capsys):
    short = lay_out(tmp_path / "short", ["replica1.log", "replica2.log", "replica3.log"])
    assert readpath_stats.main([str(short), "--samples", "3"]) == 1
    out = capsys.readouterr().out
    assert "| replica | 78 | 2 | 59.9 / 110.1 | 20.0 / 20.0 | 3.00 / 5.50 | 920 / 890 |" in out
    assert "mean over sigma 3.00 with sae from the replica, 78 ps after the word line, with 60 mV" in out
    assert out.strip().endswith("at least 6: none")
    wide = lay_out(tmp_path / "wide", ["replica_wide1.log", "replica_wide2.log", "replica_wide3.log"])
    assert readpath_stats.main([str(wide), "--samples", "3"]) == 0
    out = capsys.readouterr().out
    assert "mean over sigma 11.00 with sae from the replica" in out
    assert out.strip().endswith("at least 6: replica")


# a log with both forms, and one whose second sample has a lead where the first has none
@pytest.mark.parametrize("names", [
    pytest.param(["mixed.log", "replica1.log", "replica3.log"], id="mixed_first"),
    pytest.param(["replica1.log", "sample2.log", "replica3.log"], id="lead_in_second"),
])
def test_replica_run_with_leads_fails(tmp_path, names):
    folder = lay_out(tmp_path / "run", names)
    assert readpath_stats.main([str(folder), "--samples", "3"]) == 2
