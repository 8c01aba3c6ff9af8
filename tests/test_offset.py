import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
SENSE_AMP = ROOT / "circuits" / "sense_amp.spice"
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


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
    """The bench with its sense amplifier seeing bl lowered by planted_mv, so the offset shifts by planted_mv."""
    body = BENCH.read_text().split("\n", 1)[1]
    body = replace_once(body, r"^xdut bl ", f"vplant bl bl_dut dc {planted_mv}m\nxdut bl_dut ")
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
    return [float(value) for value in FIGURE.findall(output)]


def measure(folder, planted_mv):
    code, output = run(folder, build_deck(planted_mv))
    values = figures(output)
    assert code == 0, output[-2000:]
    assert len(values) == 1, output[-2000:]
    return values[0]


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    value = measure(tmp_path_factory.mktemp("reference"), 0)
    assert abs(value) < 60, "the unplanted offset leaves no room in the search range"
    return value


# known answer, both signs and unequal sizes
@pytest.mark.parametrize("planted_mv", [8, -8, 20, -3])
def test_planted_offset_is_found(tmp_path, reference, planted_mv):
    shift = measure(tmp_path, planted_mv) - reference
    assert shift == pytest.approx(planted_mv, abs=1.0)


# runs that must withhold the figure
@pytest.mark.parametrize("edits, sense_amp", [
    pytest.param([(r"^xdut (\S+) (\S+) sae ", r"xdut \1 \2 0 ")], True, id="sae_tied_low"),
    pytest.param([(r"^cdout dout 0 .*$", "rshort dout 0 1")], True, id="dout_shorted"),
    pytest.param([], False, id="sense_amp_missing"),
])
def test_broken_deck_gives_no_figure(tmp_path, edits, sense_amp):
    code, output = run(tmp_path, build_deck(0, edits, sense_amp))
    assert figures(output) == []
    assert code != 0 or "Error" in output


def test_offset_outside_the_range_gives_no_figure(tmp_path):
    code, output = run(tmp_path, build_deck(100))
    assert figures(output) == []
    assert "Error" in output
