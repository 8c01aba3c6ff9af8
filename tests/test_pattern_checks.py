import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as bench  # noqa: E402

VDD = 1.8
RAMP = 0.1
WORDS = bench.choose_data()
CYCLES = bench.pattern_cycles(WORDS)
READS = [k for k, (op, _, _) in enumerate(CYCLES) if op == "read"]

# planted times after the clk edge, in ns; the captured outputs move in the low phase before it
REGISTERED = -3.4
ACC = 0.2
ENABLE = 1.0
WORD_LINE = 1.5
STROBE = 2.5
WRITE = 0.7
DROP = 0.2
WL_FALL = 5.5
PRE_RISE = 0.6
PRE_FALL = 6.4
WD_RISE = 1.1
WD_FALL = 5.6


@dataclass
class Plan:
    access: float = 3.2
    drop: float = DROP
    write: float = WRITE
    registered: float = REGISTERED
    access_at: dict = field(default_factory=dict)
    wl_at: dict = field(default_factory=dict)
    drop_at: dict = field(default_factory=dict)
    write_at: dict = field(default_factory=dict)
    settle_at: dict = field(default_factory=dict)
    pre_at: dict = field(default_factory=dict)
    wd_at: dict = field(default_factory=dict)
    wrong_read: tuple = None
    flipped_cell: tuple = None
    glitch: tuple = None
    stuck_bit: int = None
    missing: str = None


def expected_dout():
    """dout level of every bit after each read cycle."""
    memory, levels = {}, {}
    for k, (op, row, data) in enumerate(CYCLES):
        if op == "write":
            memory[row] = data
        elif op == "read":
            levels[k] = bench.bits(memory[row])
    return levels


def cell_history():
    """(cycle, row, old, new) for every write."""
    first = {}
    for op, row, data in CYCLES:
        if op == "write":
            first.setdefault(row, data)
    memory = {row: first[row] ^ 0xFFFF for row in range(bench.ROWS)}
    start = dict(memory)
    writes = []
    for k, (op, row, data) in enumerate(CYCLES):
        if op == "write":
            writes.append((k, row, memory[row], data))
            memory[row] = data
    return start, writes, memory


def source(name, node, start, changes):
    """PWL source from start volts through (crossing time ns, threshold fraction, new volts) changes."""
    points, level = [(0.0, start)], start
    for time, fraction, value in changes:
        if value == level:
            continue
        begin = time - RAMP * (fraction * VDD - level) / (value - level)
        points += [(begin, level), (begin + RAMP, value)]
        level = value
    text = " ".join(f"{time:.4f}n {value:.4f}" for time, value in points)
    return bench.wrap(f"{name} {node} 0 pwl({text})")


def stand_in(plan):
    lines = [".subckt bacsen clk rst_n en we " + " ".join(f"addr{i}" for i in range(4))]
    lines += bench.wrap("+ " + " ".join(f"din{i}" for i in range(bench.BITS)))
    lines += bench.wrap("+ " + " ".join(f"dout{i}" for i in range(bench.BITS)) + " vdd vss")

    # strobes of every access
    active = [k for k, (op, _, _) in enumerate(CYCLES) if op in ("read", "write")]
    pulse = {"acc": (ACC, 5.2, active, [""])}
    pulse["sae"] = (STROBE, 6.0, READS, [f"_c{col}" for col in range(bench.BITS)])
    for name, (rise, fall, cycles, taps) in pulse.items():
        if name == plan.missing:
            continue
        changes = []
        for k in cycles:
            changes += [(bench.edge(k) + rise, 0.5, VDD), (bench.edge(k) + fall, 0.5, 0.0)]
        for tap in taps:
            lines += source(f"v{name}{tap}", f"{name}{tap}", 0.0, changes)

    # precharge release and write drivers at the near and far columns
    writes = [k for k in active if CYCLES[k][0] == "write"]
    for col in (0, bench.BITS - 1):
        if plan.missing != "pre_n":
            changes = []
            for k in active:
                changes += [(bench.edge(k) + plan.pre_at.get((k, col), PRE_RISE), 0.5, VDD),
                            (bench.edge(k) + PRE_FALL, 0.5, 0.0)]
            lines += source(f"vpre_n_c{col}", f"pre_n_c{col}", 0.0, changes)
        if plan.missing != "wd_en":
            changes = []
            for k in writes:
                changes += [(bench.edge(k) + plan.wd_at.get((k, col), WD_RISE), 0.5, VDD),
                            (bench.edge(k) + WD_FALL, 0.5, 0.0)]
            lines += source(f"vwd_en_c{col}", f"wd_en_c{col}", 0.0, changes)

    # word lines at every column
    for row in range(bench.ROWS):
        for col in range(bench.BITS):
            changes = []
            for k in active:
                if CYCLES[k][1] == row:
                    rise = plan.wl_at.get((k, col), WORD_LINE)
                    changes += [(bench.edge(k) + rise, 0.5, VDD), (bench.edge(k) + WL_FALL, 0.5, 0.0)]
            lines += source(f"vwl1_{row}_c{col}", f"wl1_{row}_c{col}", 0.0, changes)

    # registered outputs outside the decoder
    registered = [bench.registered(cycle) for cycle in CYCLES]
    for name in registered[0]:
        if name.startswith("xdec."):
            continue
        lines += source(f"v{name}", name, registered[0][name] * VDD, settle_changes(plan, registered, name))
    lines.append("xdec decoder")

    # bit lines, the low side falls from the word line to the strobe
    levels = expected_dout()
    for bit in range(bench.BITS):
        points = {"bl": [(0.0, VDD)], "blb": [(0.0, VDD)]}
        for k in READS:
            low = "blb" if levels[k][bit] else "bl"
            drop = plan.drop_at.get((k, bit), plan.drop)
            t0 = bench.edge(k)
            points[low] += [(t0 + WORD_LINE, VDD), (t0 + STROBE - 0.2, VDD - drop), (t0 + 6.5, VDD - drop),
                            (t0 + 6.5 + RAMP, VDD)]
        for side in ("bl", "blb"):
            text = " ".join(f"{time:.4f}n {value:.4f}" for time, value in points[side])
            lines += bench.wrap(f"v{side}_{bit} {side}_{bit} 0 pwl({text})")

    # outputs
    for bit in range(bench.BITS):
        lines += source(f"vdout{bit}", f"dout{bit}", 0.0, dout_changes(plan, levels, bit))

    # cells
    start, writes, final = cell_history()
    for row in range(bench.ROWS):
        for col in range(bench.BITS):
            changes = []
            for k, written, old, new in writes:
                if written != row or (old >> col) & 1 == (new >> col) & 1:
                    continue
                value = (new >> col) & 1
                time = bench.edge(k) + WORD_LINE + plan.write_at.get((k, col), plan.write)
                changes.append((time, 0.9 if value else 0.1, value * VDD))
            if plan.flipped_cell == (row, col):
                value = 1 - ((final[row] >> col) & 1)
                changes.append((bench.edge(len(CYCLES) - 1) + 3.0, 0.5, value * VDD))
            lines += source(f"vcell{col}_{row}", f"cell{col}_{row}", ((start[row] >> col) & 1) * VDD, changes)
    for col in range(bench.BITS):
        drives = " ".join(f"cell{col}_{row}" for row in range(bench.ROWS))
        lines += bench.wrap(f"xcol{col} {drives} column")
    lines += [".ends bacsen", ""]

    # decoder: enable and predecoded lines
    lines.append(".subckt decoder")
    changes = []
    for k in active:
        changes += [(bench.edge(k) + ENABLE, 0.5, VDD), (bench.edge(k) + 5.5, 0.5, 0.0)]
    lines += source("ven_s", "en_s", 0.0, changes)
    for name in registered[0]:
        if name.startswith("xdec."):
            local = name[len("xdec."):]
            lines += source(f"v{local}", local, registered[0][name] * VDD, settle_changes(plan, registered, name))
    lines.append(".ends decoder")
    return "\n".join(lines)


def settle_changes(plan, registered, name):
    changes = []
    for k in range(1, len(CYCLES)):
        if registered[k][name] != registered[k - 1][name]:
            time = bench.edge(k) + plan.settle_at.get((k, name), plan.registered)
            changes.append((time, 0.5, registered[k][name] * VDD))
    return changes


def dout_changes(plan, levels, bit):
    changes, level = [], 0
    for k, (op, _, _) in enumerate(CYCLES):
        t0 = bench.edge(k)
        if op == "read" and bit != plan.stuck_bit:
            target = levels[k][bit] ^ (plan.wrong_read == (k, bit))
            if target != level:
                changes.append((t0 + plan.access_at.get((k, bit), plan.access), 0.5, target * VDD))
                level = target
        if plan.glitch == (k, bit):
            changes += [(t0 + 3.0, 0.5, (1 - level) * VDD), (t0 + 4.0, 0.5, level * VDD)]
    return changes


def deck(plan):
    lines = bench.pattern_deck().split("\n")
    body = [line for line in lines[1:] if not line.startswith(".include")]
    top = [lines[0], f".param vdd={VDD}", f".include {CASES / 'pattern_cells.spice'}", stand_in(plan)]
    # every source is piecewise linear and its corners are breakpoints, so a coarse step reads the same
    body = [re.sub(r"^\.tran \S+", ".tran 0.5n", line) for line in body]
    return "\n".join(top + body)


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAULT = re.compile(r"(?i)^\s*(error|fatal)\b|failed|no such vector|simulation\(s\) aborted|timestep too small")


def simulate(plan, folder):
    """Figures of one run, and the log lines that void it."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck(plan))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match and match[1] in bench.FIGURES:
            figures[match[1]] = float(match[2])
    faults = [line for line in log.split("\n") if FAULT.search(line)]
    if done.returncode:
        faults.append(f"exit code {done.returncode}")
    return figures, faults


def steady_read():
    """A read cycle between two reads and a bit that holds its level over all three."""
    levels = expected_dout()
    for k in READS:
        if k - 1 in levels and k + 1 in levels:
            for bit in range(bench.BITS):
                if levels[k - 1][bit] == levels[k][bit] == levels[k + 1][bit]:
                    return k, bit
    raise AssertionError("no steady read in the pattern")


def changing_bit(k):
    levels, previous = expected_dout(), [0] * bench.BITS
    for read in READS:
        if read == k:
            return next(bit for bit in range(bench.BITS) if levels[k][bit] != previous[bit])
        previous = levels[read]
    raise AssertionError(k)


def flipped_bit(k):
    _, writes, _ = cell_history()
    _, _, old, new = next(write for write in writes if write[0] == k)
    return next(bit for bit in range(bench.BITS) if (old ^ new) >> bit & 1)


def valid_run(plan, folder):
    figures, faults = simulate(plan, folder)
    assert not faults, faults[:3]
    assert set(figures) == set(bench.FIGURES)
    return figures


# crossings of a planted edge: 10% of a falling line and 10% or 90% of a moving output are 0.04 ns
# from its 50% point, one way or the other
SHIFT = 0.4 * RAMP


def race_fall(registered):
    """Least time from the word line (after a read) or wd_en (after a write) at 10% to the first
    captured output leaving 10% of its swing, when every output moves at the same time."""
    move = bench.PERIOD + registered - SHIFT
    after = {CYCLES[k - 1][0] for k in range(1, len(CYCLES)) if CYCLES[k - 1][0] in ("read", "write")
             and bench.captured_changes(CYCLES, k, decoder=False)}
    closed = {"read": WL_FALL + SHIFT, "write": WD_FALL + SHIFT}
    return min(move - closed[op] for op in after)


# the second case holds a bit-line swing above 1 V, which a low starting value of the minimum would clip
@pytest.mark.parametrize("access, drop, write, registered", [(3.2, 0.2, 0.7, -3.4), (5.7, 1.5, 1.2, -2.9)])
def test_perfect_macro(tmp_path, access, drop, write, registered):
    figures = valid_run(Plan(access=access, drop=drop, write=write, registered=registered), tmp_path)
    assert figures["bit_errors"] == 0
    assert figures["read_access_ns"] == pytest.approx(access, rel=0.02)
    assert figures["write_time_ns"] == pytest.approx(write, rel=0.02)
    assert figures["bl_diff_mv"] == pytest.approx(drop * 1000, rel=0.02)
    rise, fall = ENABLE - registered, race_fall(registered)
    assert figures["race_rise_ns"] == pytest.approx(rise, rel=0.02)
    assert figures["race_fall_ns"] == pytest.approx(fall, rel=0.02)
    assert figures["race_margin_ns"] == pytest.approx(min(rise, fall), rel=0.02)
    assert figures["inverter_pair_ns"] == pytest.approx(ENABLE - ACC, rel=0.02)
    assert figures["race_margin_inverters"] == pytest.approx(2 * min(rise, fall) / (ENABLE - ACC), rel=0.02)
    assert figures["pre_wd_ns"] == pytest.approx(WD_RISE - PRE_RISE, rel=0.02)
    assert figures["pre_wl_ns"] == pytest.approx(WORD_LINE - PRE_RISE - 2 * SHIFT, rel=0.02)
    assert figures["capture_delay_ns"] == pytest.approx(bench.PERIOD + registered - PRE_FALL, rel=0.02)
    stages = {"stage_clk_acc_ns": ACC, "stage_acc_en_ns": ENABLE - ACC, "stage_en_wl_ns": WORD_LINE - ENABLE,
              "stage_wl_sae_ns": STROBE - WORD_LINE, "stage_sae_dout_ns": access - STROBE,
              "wl_sae_lead_ns": STROBE - WORD_LINE}
    for name, value in stages.items():
        assert figures[name] == pytest.approx(value, rel=0.02), name


def test_wrong_read_bit(tmp_path):
    figures = valid_run(Plan(wrong_read=steady_read()), tmp_path)
    assert (figures["read_errors"], figures["hold_errors"], figures["cell_errors"]) == (1, 0, 0)
    assert figures["bit_errors"] == 1


def test_flipped_cell(tmp_path):
    figures = valid_run(Plan(flipped_cell=(3, 5)), tmp_path)
    assert (figures["read_errors"], figures["hold_errors"], figures["cell_errors"]) == (0, 0, 1)
    assert figures["bit_errors"] == 1


def test_dout_glitch_in_write(tmp_path):
    write = max(k for k, (op, _, _) in enumerate(CYCLES) if op == "write")
    figures = valid_run(Plan(glitch=(write, 0)), tmp_path)
    assert (figures["read_errors"], figures["hold_errors"], figures["cell_errors"]) == (0, 1, 0)
    assert figures["bit_errors"] == 1


def worst_cases():
    """For each figure: the plan field, two planted places, their values in one order, and the worst of them."""
    first, second = READS[2], READS[10]
    one = next(bit for bit in range(bench.BITS) if expected_dout()[first][bit])
    zero = next(bit for bit in range(bench.BITS) if not expected_dout()[second][bit])
    writes = [k for k, (op, _, _) in enumerate(CYCLES) if op == "write"]
    early, late = writes[2], writes[12]
    settled = [bench.registered(cycle) for cycle in CYCLES]
    names = {k: next(name for name in settled[k] if settled[k][name] != settled[k - 1][name]) for k in (early, late)}
    # accesses right after a write, and a captured output that moves for each
    after = [k for k in range(2, len(CYCLES)) if CYCLES[k - 1][0] == "write"
             and bench.captured_changes(CYCLES, k, decoder=False)]
    moving = {k: bench.captured_changes(CYCLES, k, decoder=False)[0][0] for k in (after[1], after[-1])}
    fall = bench.PERIOD - SHIFT - WD_FALL - SHIFT
    # inputs that arrive before the latches open, after an access
    opened = [k for k in range(2, len(CYCLES)) if CYCLES[k - 1][0] in ("read", "write") and not bench.arrives_late(k)
              and bench.captured_changes(CYCLES, k, decoder=False)]
    opening = {k: bench.captured_changes(CYCLES, k, decoder=False)[-1][0] for k in (opened[2], opened[-2])}
    return {
        "read_access_ns": ("access_at", [(first, changing_bit(first)), (second, changing_bit(second))], (4.1, 4.6), 4.6),
        "bl_diff_mv": ("drop_at", [(first, one), (second, zero)], (0.12, 0.15), 120.0),
        "write_time_ns": ("write_at", [(early, flipped_bit(early)), (late, flipped_bit(late))], (0.9, 1.3), 1.3),
        "race_rise_ns": ("settle_at", [(k, names[k]) for k in (early, late)], (-0.7, -0.55), ENABLE + 0.55),
        "race_fall_ns": ("settle_at", [(k, moving[k]) for k in moving], (-4.0, -3.8), fall - 4.0),
        "capture_delay_ns": ("settle_at", list(opening.items()), (-3.3, -3.1), bench.PERIOD - 3.1 - PRE_FALL),
        "pre_wd_ns": ("wd_at", [(early, 0), (late, bench.BITS - 1)], (0.9, 0.75), 0.75 - PRE_RISE),
        "pre_wl_ns": ("pre_at", [(first, 0), (second, bench.BITS - 1)], (0.9, 1.1), WORD_LINE - 1.1 - 2 * SHIFT),
        "wl_sae_lead_ns": ("wl_at", [(first, 0), (second, bench.BITS - 1)], (1.7, 2.1), STROBE - 2.1),
    }


@pytest.mark.parametrize("swap", [False, True], ids=["in_order", "swapped"])
@pytest.mark.parametrize("figure", ["read_access_ns", "bl_diff_mv", "write_time_ns", "race_rise_ns", "race_fall_ns",
                                    "capture_delay_ns", "pre_wd_ns", "pre_wl_ns", "wl_sae_lead_ns"])
def test_worst_of_two(tmp_path, figure, swap):
    key, places, values, worst = worst_cases()[figure]
    if swap:
        values = values[::-1]
    figures = valid_run(Plan(**{key: dict(zip(places, values))}), tmp_path)
    assert figures[figure] == pytest.approx(worst, rel=0.02)
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("line", ["pre_n", "wd_en"])
def test_missing_strobe_voids_the_run(tmp_path, line):
    figures, faults = simulate(Plan(missing=line), tmp_path)
    assert any(f"no such vector as 'v(xmacro.{line}_c" in fault for fault in faults)


def test_input_changes_sit_at_the_limits():
    changes = bench.input_changes(CYCLES, setup=0.7, hold=0.3)
    lead = bench.EDGE / 2 + bench.DRIVER_SKEW
    assert changes[3] == pytest.approx(bench.edge(3) - 0.7 - lead)
    assert changes[5] == pytest.approx(bench.edge(4) + 0.3 - lead)
    assert changes[4] == pytest.approx(bench.edge(4) - bench.INPUT_CHANGE)
    # every input still moves once a cycle, in order
    times = [changes[k] for k in range(len(CYCLES))]
    assert times == sorted(times)


def test_missing_node_voids_the_run(tmp_path):
    figures, faults = simulate(Plan(missing="sae"), tmp_path)
    assert any("no such vector as 'v(xmacro.sae_c" in line for line in faults)
    # bl_diff_mv is still printed at its starting value, so only the errors void the run
    assert any("min(bl_diff" in line for line in faults)
    assert "stage_wl_sae_ns" not in figures


def test_stuck_dout_voids_the_run(tmp_path):
    figures, faults = simulate(Plan(stuck_bit=4), tmp_path)
    assert any(re.search(r"error: rhs \"max\(access, a_\d+_4 ", line, re.I) for line in faults)
    assert figures["read_errors"] > 0
