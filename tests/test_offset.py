import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
SENSE_AMP = ROOT / "circuits" / "sense_amp.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
NAMES = ("offset_after_low_mv", "offset_after_high_mv", "offset_mv", "sae_dout_rise_ns", "sae_dout_fall_ns",
         "cin_bl_ff")


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "sky130A"


def model_header():
    combined = kit() / "libs.tech" / "combined"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    includes = [f"continuous/parameters_{name}.spice" for name in ("fet_tt", "res_nom", "cap_nom")]
    includes += [f"continuous/models_{name}.spice"
                 for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += ["corners/tt.spice", "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines += [f".include {combined / name}" for name in includes]
    lines += [".option reltol=1e-3 klu", ".temp 27"]
    return lines


def replace_once(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matched {count} lines of the bench"
    return result


def build_deck(planted_mv, edits=(), sense_amp=True):
    """The bench with its sense amplifier seeing bl lowered by planted_mv, so the offset shifts by planted_mv.

    planted_mv may be an expression of the bench's parameters, such as one that depends on the
    previous result.
    """
    body = BENCH.read_text().split("\n", 1)[1]
    body = replace_once(body, r"^xdut bl_in ", f"vplant bl_in bl_dut dc {{({planted_mv}) * 1e-3}}\nxdut bl_dut ")
    for pattern, replacement in edits:
        body = replace_once(body, pattern, replacement)
    cells = kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines = [f"* offset bench, {planted_mv} mV planted at the sense amplifier", *model_header(),
             f".include {cells}"]
    if sense_amp:
        lines.append(f".include {SENSE_AMP}")
    return "\n".join(lines) + "\n" + body


def run(folder, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice ran past 300 s")
    return done.returncode, done.stdout + done.stderr


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output) if name in NAMES}


def measure(folder, planted_mv, edits=()):
    code, output = run(folder, build_deck(planted_mv, edits))
    values = figures(output)
    assert code == 0, output[-2000:]
    assert sorted(values) == sorted(NAMES), output[-2000:]
    return values


def late_sae(delay_ns):
    """Edits that feed the sense amplifier's sae through a matched line delay_ns long."""
    return [(r"^xdut (\S+) (\S+) sae ",
             f"tplant sae 0 sae_late 0 z0=100k td={delay_ns}n\nrplant sae_late 0 100k\n"
             f"eplant sae_dut 0 sae_late 0 1\nxdut \\1 \\2 sae_dut ")]


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    values = measure(tmp_path_factory.mktemp("reference"), 0)
    assert abs(values["offset_mv"]) < 60, "the unplanted offset leaves no room in the search range"
    return values


# known answer in both previous-result states, both signs and unequal sizes, inside the search's first
# window and beyond it on either side
@pytest.mark.parametrize("planted_mv", [8, -8, 20, -3, 31, -45])
def test_planted_offset_is_found(tmp_path, reference, planted_mv):
    values = measure(tmp_path, planted_mv)
    for name in ("offset_after_low_mv", "offset_after_high_mv", "offset_mv"):
        assert values[name] - reference[name] == pytest.approx(planted_mv, abs=1.0), name


# two searches of 0.039 mV brackets tell 0.2 mV apart within 0.08 mV
def test_search_resolution(tmp_path):
    first = measure(tmp_path / "first", 4)
    second = measure(tmp_path / "second", 4.2)
    for name in ("offset_after_low_mv", "offset_after_high_mv"):
        assert second[name] - first[name] == pytest.approx(0.2, abs=0.08), name


# an offset inside both windows takes 10 bisection steps after a 0 and 8 after a 1, each state then its
# two checks, beside the ac analysis and the two delay runs
def test_search_inside_the_window_takes_the_fewest_runs(tmp_path):
    code, output = run(tmp_path, build_deck(4))
    assert code == 0 and sorted(figures(output)) == sorted(NAMES), output[-2000:]
    assert output.count("Doing analysis at TEMP") == 1 + (10 + 2) + (8 + 2) + 2


# an offset that depends on the previous result, larger in either state and of either sign
@pytest.mark.parametrize("after_low, after_high, worst", [
    (5, 12, "offset_after_high_mv"),
    (12, 5, "offset_after_low_mv"),
    (-12, 5, "offset_after_low_mv"),
    (5, -12, "offset_after_high_mv"),
    (3, 6, "offset_after_high_mv"),
])
def test_previous_result_offsets(tmp_path, reference, after_low, after_high, worst):
    values = measure(tmp_path, f"{after_low} + {after_high - after_low} * previous")
    assert values["offset_after_low_mv"] - reference["offset_after_low_mv"] == pytest.approx(after_low, abs=1.0)
    assert values["offset_after_high_mv"] - reference["offset_after_high_mv"] == pytest.approx(after_high, abs=1.0)
    assert values["offset_mv"] == values[worst]


# the sae edge at the amplifier moved later by a known time, through an ideal copy in both runs
def test_planted_sae_delay_is_found(tmp_path):
    early = measure(tmp_path / "early", 0, late_sae(0.05))
    late = measure(tmp_path / "late", 0, late_sae(0.35))
    for name in ("sae_dout_rise_ns", "sae_dout_fall_ns"):
        assert late[name] - early[name] == pytest.approx(0.30, abs=0.02), name
    assert early["sae_dout_rise_ns"] > 0.1
    assert early["sae_dout_fall_ns"] > 0.1


def test_planted_input_capacitance_is_found(tmp_path, reference):
    values = measure(tmp_path, 0, [(r"^cbl bl 0 24f$", "cbl bl 0 24f\ncplant bl_in 0 10f")])
    assert values["cin_bl_ff"] - reference["cin_bl_ff"] == pytest.approx(10.0, abs=0.2)
    assert 1 < reference["cin_bl_ff"] < 30


# runs that must withhold every figure
@pytest.mark.parametrize("edits, sense_amp", [
    pytest.param([(r"^xdut (\S+) (\S+) sae ", r"xdut \1 \2 0 ")], True, id="sae_tied_low"),
    pytest.param([(r"^cdout dout 0 .*$", "rshort dout 0 1")], True, id="dout_shorted"),
    pytest.param([(r"^\.param first=0\.1$", ".param first=-0.1")], True, id="previous_result_swapped"),
    pytest.param([], False, id="sense_amp_missing"),
])
def test_broken_deck_gives_no_figure(tmp_path, edits, sense_amp):
    code, output = run(tmp_path, build_deck(0, edits, sense_amp))
    assert figures(output) == {}
    assert code != 0 or "Error" in output


def test_offset_outside_the_range_gives_no_figure(tmp_path):
    code, output = run(tmp_path, build_deck(100))
    assert figures(output) == {}
    assert "Error" in output
