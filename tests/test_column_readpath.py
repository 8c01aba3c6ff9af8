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
    assert "| 80 | 78 | 2 | 60.0 / 20.0 | 110.0 / 20.0 | 3.00 (high) |" in out
    assert out.strip().endswith("at least 6: 160")


@pytest.mark.parametrize("names, count", [
    pytest.param(["sample1.log", "sample2.log", "garbled.log"], 3, id="garbled_number"),
    pytest.param(["sample1.log", "sample2.log", "missing.log"], 3, id="missing_margin"),
    pytest.param(["sample1.log", "sample2.log"], 3, id="missing_run"),
    pytest.param(["sample1.log"], 1, id="single_sample"),
])
def test_broken_input_fails(tmp_path, names, count):
    folder = lay_out(tmp_path / "run", names)
    assert readpath_stats.main([str(folder), "--samples", str(count)]) == 2


def test_run_without_offset_fails(tmp_path):
    folder = lay_out(tmp_path / "run", ["sample1.log", "sample2.log", "sample3.log"])
    log = folder / "ss_sample_2" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("offset_mv")))
    with pytest.raises(readpath_stats.BadInput, match="no offset_mv"):
        readpath_stats.read_sample(log)


def test_empty_folder_fails(tmp_path):
    assert readpath_stats.main([str(tmp_path), "--samples", "100"]) == 2
    shutil.rmtree(tmp_path)
    assert readpath_stats.main([str(tmp_path), "--samples", "100"]) == 2
