import re
from pathlib import Path

import pytest

from test_offset import kit, model_header, replace_once, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset_column.sp"
COLUMN = [ROOT / "circuits" / name for name in ("column.spice", "bitcell.spice", "precharge.spice",
                                                "sense_amp.spice")]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
NAMES = ("offset_after_low_mv", "offset_after_high_mv", "offset_mv", "sae_dout_rise_ns", "sae_dout_fall_ns",
         "bl_cap_ff")


def build_deck(planted_mv, edits=(), column=True):
    """The bench on the schematic column, whose bl is lowered by planted_mv at the column's port.

    The deck names the latch and cell nodes as the flat extraction does, so they are renamed to the
    schematic's instances.
    """
    body = BENCH.read_text().split("\n", 1)[1]
    body = body.replace("xcol.xsense_", "xcol.xsense.")
    body = re.sub(r"xcol\.xcell(\d+)_", r"xcol.xcell\1.", body)
    body = replace_once(body, r"^xcol bl ", f"vplant bl bl_dut dc {{({planted_mv}) * 1e-3}}\nxcol bl_dut ")
    for pattern, replacement in edits:
        body = replace_once(body, pattern, replacement)
    cells = kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines = [f"* column offset bench, {planted_mv} mV planted at the column", *model_header(),
             f".include {cells}"]
    if column:
        lines += [f".include {path}" for path in COLUMN]
    return "\n".join(lines) + "\n" + body


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output) if name in NAMES}


def measure(folder, planted_mv, edits=()):
    code, output = run(folder, build_deck(planted_mv, edits))
    values = figures(output)
    assert code == 0, output[-2000:]
    assert sorted(values) == sorted(NAMES), output[-2000:]
    return values


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    values = measure(tmp_path_factory.mktemp("reference"), 0)
    assert abs(values["offset_mv"]) < 60, "the unplanted offset leaves no room in the search range"
    return values


# known answer in both previous-result states, both signs and unequal sizes
# 31 mV lies beyond the search's first window
@pytest.mark.parametrize("planted_mv", [8, -3, 31])
def test_planted_offset_is_found(tmp_path, reference, planted_mv):
    values = measure(tmp_path, planted_mv)
    for name in ("offset_after_low_mv", "offset_after_high_mv", "offset_mv"):
        assert values[name] - reference[name] == pytest.approx(planted_mv, abs=1.0), name


# each state is reported as itself, and the larger one in either order is the worst
@pytest.mark.parametrize("after_low, after_high, worst", [
    (5, -12, "offset_after_high_mv"),
    (-12, 5, "offset_after_low_mv"),
])
def test_previous_result_offsets(tmp_path, reference, after_low, after_high, worst):
    values = measure(tmp_path, f"{after_low} + {after_high - after_low} * previous")
    assert values["offset_after_low_mv"] - reference["offset_after_low_mv"] == pytest.approx(after_low, abs=1.0)
    assert values["offset_after_high_mv"] - reference["offset_after_high_mv"] == pytest.approx(after_high, abs=1.0)
    assert values["offset_mv"] == values[worst]


# planted on both bit lines, since 10 fF on one alone moves the kickback far past the search range
def test_planted_bit_line_capacitance_is_found(tmp_path, reference):
    values = measure(tmp_path, 0, [(r"^cdout dout 0 10f$", "cdout dout 0 10f\ncplant bl 0 10f\ncplantb blb 0 10f")])
    assert values["bl_cap_ff"] - reference["bl_cap_ff"] == pytest.approx(10.0, abs=0.2)
    # sixteen access drains, the precharge and the amplifier's input gate, with no wire: 8.8 fF
    assert 6 < reference["bl_cap_ff"] < 12


# runs that must withhold every figure
@pytest.mark.parametrize("edits, column", [
    pytest.param([(r"^\+ (vdd vdd .*) sae dout vdd 0 column$", r"+ \1 0 dout vdd 0 column")], True,
                 id="sae_tied_low"),
    pytest.param([(r"^\.param first=0\.1$", ".param first=-0.1")], True, id="previous_result_swapped"),
    pytest.param([], False, id="column_missing"),
])
def test_broken_deck_gives_no_figure(tmp_path, edits, column):
    code, output = run(tmp_path, build_deck(0, edits, column))
    assert figures(output) == {}
    assert code != 0 or "Error" in output


def test_offset_outside_the_range_gives_no_figure(tmp_path):
    code, output = run(tmp_path, build_deck(100))
    assert figures(output) == {}
    assert "Error" in output
