import re
from pathlib import Path

import pytest

from test_offset import kit, model_header, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "column.sp"
READPATH = ROOT / "benches" / "readpath.sp"
CIRCUITS = [ROOT / "circuits" / f"{name}.spice"
            for name in ("bitcell", "precharge", "sense_amp", "column", "write_driver")]
FIGURE = re.compile(r"^bits_wrong\s*=\s*(\S+)\s*$", re.MULTILINE)


def build_deck(edits=(), bench=BENCH):
    body = bench.read_text().split("\n", 1)[1]
    body, count = re.subn(r"^\.include .*$", "", body, flags=re.MULTILINE)
    assert count == 1, "the bench includes more than the write driver"
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
        assert count == 1, f"{pattern!r} matched {count} lines of the bench"
    cells = kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines = ["* column bench under test", *model_header(), f".include {cells}"]
    lines += [f".include {path}" for path in CIRCUITS]
    return "\n".join(lines) + "\n" + body


# known answers: the clean column, every write inverted, and the second write of the far cell lost
@pytest.mark.parametrize("edits, wrong", [
    pytest.param([], 0, id="clean"),
    pytest.param([(r"data sky130_fd_sc_hd__buf_2$", "data sky130_fd_sc_hd__inv_2")], 4, id="data_inverted"),
    pytest.param([(r"\{c5\+t_data\+edge\} \{vdd\}\)", "{c5+t_data+edge} 0)")], 1, id="far_write_lost"),
])
def test_bits_wrong_is_counted(tmp_path, edits, wrong):
    code, output = run(tmp_path, build_deck(edits))
    assert code == 0, output[-2000:]
    assert [float(value) for value in FIGURE.findall(output)] == [wrong], output[-2000:]


# runs that must withhold the figure
@pytest.mark.parametrize("edits", [
    pytest.param([(r"^xbuf_sae src_sae ", "xbuf_sae 0 ")], id="sae_never_fires"),
    pytest.param([(r"dout_read0_low find v\(dout\) at=79.5n", "dout_read0_low find v(dout) at=95n")],
                 id="sample_after_the_run"),
])
def test_broken_deck_gives_no_figure(tmp_path, edits):
    code, output = run(tmp_path, build_deck(edits))
    assert FIGURE.findall(output) == []
    assert code != 0 or "Error" in output


def readpath_figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


LEADS = (140, 230, 320)


@pytest.fixture(scope="module")
def readpath_reference(tmp_path_factory):
    code, output = run(tmp_path_factory.mktemp("readpath"), build_deck(bench=READPATH))
    assert code == 0, output[-2000:]
    figures = readpath_figures(output)
    assert abs(figures["offset_mv"]) < 5, output[-2000:]
    return figures


# 20 mV planted on bl in the offset source only: the offset moves up by 20 mV,
# so every high read loses 20 mV of margin and every low read gains it
def test_readpath_margin_follows_a_planted_offset(tmp_path, readpath_reference):
    edits = [(r"^rsource_bl src_bl bl ", "vplant plant_bl bl dc 20m\nrsource_bl src_bl plant_bl ")]
    code, output = run(tmp_path, build_deck(edits, READPATH))
    assert code == 0, output[-2000:]
    figures = readpath_figures(output)
    assert figures["offset_mv"] - readpath_reference["offset_mv"] == pytest.approx(20, abs=1)
    for lead in LEADS:
        high, low = f"margin_high_mv_lead{lead}", f"margin_low_mv_lead{lead}"
        assert figures[high] - readpath_reference[high] == pytest.approx(-20, abs=1.5)
        assert figures[low] - readpath_reference[low] == pytest.approx(20, abs=1.5)
        assert figures[f"wrong_high_lead{lead}"] == 0
        assert figures[f"wrong_low_lead{lead}"] == 0


def test_readpath_margin_grows_with_the_lead(readpath_reference):
    margins = [readpath_reference[f"margin_high_mv_lead{lead}"] for lead in LEADS]
    assert margins == sorted(margins)
    assert margins[0] > 10


# a written cell leaves its pull-down gate a threshold below vdd, where a cell started from
# initial conditions would hold it at vdd
def test_readpath_gate_is_at_the_written_level(readpath_reference):
    for lead in LEADS:
        for value in ("high", "low"):
            gate = readpath_reference[f"gate_{value}_mv_lead{lead}"]
            assert 700 < gate < 1800 - 300, f"gate {gate} mV after a write of {value}"


def test_readpath_without_sae_gives_no_figure(tmp_path):
    code, output = run(tmp_path, build_deck([(r"^xbuf_sae src_sae ", "xbuf_sae 0 ")], READPATH))
    assert "offset_mv" not in readpath_figures(output)
    assert not any(name.startswith("margin_") for name in readpath_figures(output))
    assert code != 0 or "Error" in output
