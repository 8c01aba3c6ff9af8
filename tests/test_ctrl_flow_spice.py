import re
from pathlib import Path

import pytest

from test_offset import kit, model_header, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "flow" / "ctrl_check.sp"
VIEW = ROOT / "build" / "ctrl" / "bacsen_ctrl.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)

HIGH = 1.7
LOW = 0.1

# level of each output at each sample of the deck: write of word 5, read of word 10, idle
LEVELS = {
    "acc_reset_v": LOW, "wr_reset_v": LOW,
    "acc_write_v": HIGH, "acc_low_v": LOW, "acc_read_v": HIGH, "acc_idle_v": LOW,
    "wr_write_v": HIGH, "rd_write_v": LOW, "wr_read_v": LOW, "rd_read_v": HIGH, "rd_idle_v": LOW,
    "addr_q0_write_v": HIGH, "addr_q1_write_v": LOW, "addr_q0_read_v": LOW, "addr_q1_read_v": HIGH,
    "din_q0_write_v": HIGH, "din_q1_write_v": LOW,
}


@pytest.fixture(scope="module")
def view():
    assert VIEW.is_file(), "build/ctrl/bacsen_ctrl.spice is missing; run make ctrl"
    return VIEW.read_text()


@pytest.fixture(scope="module")
def figures(tmp_path_factory, view):
    title, body = DECK.read_text().split("\n", 1)
    cells = kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    deck = "\n".join([title, *model_header(), f".include {cells}", f".include {VIEW}", body])
    code, output = run(tmp_path_factory.mktemp("ctrl_check"), deck)
    assert code == 0, output[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(output)}


def test_view_is_the_routed_netlist(view):
    header = view.splitlines()[1].split()
    assert header[:4] == [".subckt", "bacsen_ctrl", "clk", "rst_n"]
    assert header[-5:] == ["rd", "wr", "acc", "vdd", "vss"]
    # the capture latches and their gate, and one hold buffer for each of en, we, addr and din
    assert " sc_dlrtp_" in view and " sc_nor2_4" in view
    buffers = [line for line in view.splitlines() if line.startswith("x") and line.endswith(" sc_buf_1")]
    assert len(buffers) == 22
    caps = {line.split()[1]: line.split()[3] for line in view.splitlines() if line.startswith("cwire_")}
    assert len(caps) > 50
    # the latch gate net crosses the block
    assert 5 < float(caps["capture_open"].rstrip("f")) < 50


@pytest.mark.parametrize("name, level", LEVELS.items())
def test_outputs_follow_write_and_read(figures, name, level):
    assert name in figures
    if level == HIGH:
        assert figures[name] > HIGH
    else:
        assert abs(figures[name]) < LOW


def test_routed_delays_at_typical(figures):
    # the clock buffer, the gate and the reset and2 to acc; the capture gate and the latch from pre_n
    assert 0.25 < figures["clk_to_acc_ns"] < 0.45
    for edge in ("rise", "fall"):
        assert 0.2 < figures[f"pre_to_addr_q_{edge}_ns"] < 0.8
