import re
from pathlib import Path

import pytest

from test_offset import kit, model_header, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "column64.sp"
CIRCUITS = [ROOT / "circuits" / f"{name}.spice" for name in ("bitcell", "precharge", "sense_amp", "write_driver")]
COLUMN = ROOT / "circuits" / "column64.spice"
NAMES = ("bits_wrong", "far_lead_ps", "far_diff_mv", "wd_pull_down_ns", "write_time_ns")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def build_deck(edits=(), extra="", column=None):
    body = BENCH.read_text().split("\n", 1)[1]
    body, count = re.subn(r"^\.include .*$", "", body, flags=re.MULTILINE)
    assert count == 1, "the bench includes more than the write driver"
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
        assert count == 1, f"{pattern!r} matched {count} lines of the bench"
    cells = kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines = ["* 64-row column bench under test", *model_header(), f".include {cells}"]
    lines += [f".include {path}" for path in CIRCUITS]
    lines.append(column if column is not None else f".include {COLUMN}")
    return "\n".join(lines) + "\n" + extra + "\n" + body


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output) if name in NAMES}


def simulate(folder, edits=(), extra="", column=None):
    code, output = run(folder, build_deck(edits, extra, column))
    assert code == 0, output[-2000:]
    return figures(output), output


# an ideal delay line in the test deck only: a unity copy of the node drives a matched line
def delayed(source, target, delay):
    name = source.replace(".", "_")
    return (f"edelay_{name} drive_{name} 0 {source} 0 2\n"
            f"rdelay_{name} drive_{name} line_{name} 50\n"
            f"tdelay_{name} line_{name} 0 {target} 0 z0=50 td={delay}\n"
            f"rload_{name} {target} 0 50\n")


# the column with a planted load on one storage node of the far cell, so that one write is the slower
def column_with_loaded_far_cell(node):
    cell = (ROOT / "circuits" / "bitcell.spice").read_text()
    cell = re.search(r"^\.subckt bitcell .*?^\.ends\b.*$", cell, re.MULTILINE | re.DOTALL).group(0)
    cell = cell.replace(".subckt bitcell ", ".subckt bitcell_loaded ", 1)
    cell = re.sub(r"^\.ends\b.*$", f"cplant {node} 0 10f\n.ends bitcell_loaded", cell, flags=re.MULTILINE)
    column, count = re.subn(r"^(xcell63 .*) bitcell$", r"\1 bitcell_loaded", COLUMN.read_text(), flags=re.MULTILINE)
    assert count == 1
    return cell + "\n" + column


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    values, output = simulate(tmp_path_factory.mktemp("column64"))
    assert sorted(values) == sorted(NAMES), output[-2000:]
    return values


def test_clean_column_reads_back(reference):
    assert reference["bits_wrong"] == 0
    assert 0.05 < reference["wd_pull_down_ns"] < 1.0
    assert 0.05 < reference["write_time_ns"] < 1.0
    assert 700 < reference["far_lead_ps"] < 1000


# known answers: every write inverted, and the second write of the far cell lost; a write that
# never flips the far cell has no write time
@pytest.mark.parametrize("edits, wrong", [
    pytest.param([(r"data sky130_fd_sc_hd__buf_2$", "data sky130_fd_sc_hd__inv_2")], 4, id="data_inverted"),
    pytest.param([(r"\{c5\+t_data\+edge\} \{vdd\}\)", "{c5+t_data+edge} 0)")], 1, id="far_write_lost"),
])
def test_bits_wrong_is_counted(tmp_path, edits, wrong):
    values, output = simulate(tmp_path, edits)
    assert values.get("bits_wrong") == wrong, output[-2000:]
    assert "write_time_ns" not in values


# wd_en reaches the write driver 0.5 ns late: the pull-down, timed from wd_en, grows by 0.5 ns
def test_pull_down_follows_a_planted_delay(tmp_path, reference):
    edits = [(r"^xwrite data wd_en ", "xwrite data wd_late ")]
    values, output = simulate(tmp_path, edits, delayed("wd_en", "wd_late", "0.5n"))
    assert values["wd_pull_down_ns"] - reference["wd_pull_down_ns"] == pytest.approx(0.5, abs=0.05), output[-2000:]


# the far cell's word lines arrive 0.5 ns after the measured node: the write time grows by 0.5 ns
def test_write_time_follows_a_planted_delay(tmp_path, reference):
    edits = [(r"^(\+[ 0]+)wl1_63$", r"\1wl1_late"), (r"^(\+[ 0]+)wl2_63$", r"\1wl2_late")]
    extra = delayed("wl1_63", "wl1_late", "0.5n") + delayed("wl2_63", "wl2_late", "0.5n")
    values, output = simulate(tmp_path, edits, extra)
    assert values["write_time_ns"] - reference["write_time_ns"] == pytest.approx(0.5, abs=0.05), output[-2000:]


# the worst of the four pull-downs and of the two far writes, with either side made the slower:
# bl is driven low by the writes of 0, which flip qb high; blb by the writes of 1, which flip q
@pytest.mark.parametrize("line, node", [
    pytest.param("bl", "qb", id="bl_and_write_of_0"),
    pytest.param("blb", "q", id="blb_and_write_of_1"),
])
def test_worst_write_is_taken_from_either_side(tmp_path, reference, line, node):
    edits = [(rf"^cwire_{line} {line} 0 \{{bitline_wire\}}$", f"cwire_{line} {line} 0 {{bitline_wire + 100e-15}}")]
    values, output = simulate(tmp_path, edits, column=column_with_loaded_far_cell(node))
    assert values["wd_pull_down_ns"] > reference["wd_pull_down_ns"] + 0.1, output[-2000:]
    assert values["write_time_ns"] > reference["write_time_ns"] + 0.05, output[-2000:]


# runs that must withhold a figure
@pytest.mark.parametrize("edits, withheld", [
    pytest.param([(r"^xbuf_sae src_sae ", "xbuf_sae 0 ")], "bits_wrong", id="sae_never_fires"),
    pytest.param([(r"^xbuf_wd src_wd ", "xbuf_wd 0 ")], "wd_pull_down_ns", id="write_driver_never_enabled"),
])
def test_broken_deck_withholds_the_figure(tmp_path, edits, withheld):
    code, output = run(tmp_path, build_deck(edits))
    assert withheld not in figures(output)
    assert code != 0 or "Error" in output
