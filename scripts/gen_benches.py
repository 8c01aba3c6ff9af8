#!/usr/bin/env python3
"""Types out the regular benches: pattern.sp and power.sp from a cycle list, and leakage.sp."""

import random
import sys
from pathlib import Path

import gen_macro

ROWS = 16
BITS = 16
PERIOD = 10.0            # ns, 100 MHz
FIRST_EDGE = 5.0         # ns, rising clk of cycle 0
INPUT_CHANGE = 6.0       # ns before a rising edge, late in the high phase before it
EDGE = 0.1               # ns, source edges into the pin buffers
SAMPLE = 9.5             # ns after a rising edge, where dout and the cells are read
# input setup and hold against the rising edge: the worst of the five corners is 0.795 ns of setup
# (0.80 ns in the datasheet), and the pattern's late inputs arrive 5 ps later than that
INPUT_SETUP = 0.79
INPUT_HOLD = 0.27
# the 64-word variant's predecode lines settle about 30 ps later at ss, behind its NAND3 predecoders and
# their longer lines, so its datasheet asks 0.85 ns of setup
INPUT_SETUP_64 = 0.85
# the buf_2 pin drivers answer this much later than the clkbuf_4 on clk at ss, so the sources lead by
# it and by half their ramp to place the pins at the limits
DRIVER_SKEW = 0.03
STEP = "50p"

FIGURES = ["read_errors", "hold_errors", "cell_errors", "bit_errors", "read_access_ns", "write_time_ns",
           "bl_diff_mv", "race_rise_ns", "race_fall_ns", "race_margin_ns", "inverter_pair_ns",
           "race_margin_inverters", "pre_wd_ns", "pre_wl_ns", "capture_delay_ns", "wl_sae_lead_ns", "stage_clk_acc_ns",
           "stage_acc_en_ns", "stage_en_wl_ns", "stage_wl_sae_ns", "stage_sae_dout_ns"]

class Target(gen_macro.Variant):
    """The macro that a deck runs: the 16-word one, or the 64-word variant whole or reduced."""

    def __init__(self, rows=ROWS, reduced=False):
        super().__init__(rows, reduced)
        self.include = f".include ../circuits/{self.name}.spice"
        # each predecoder takes this many address bits
        self.group = self.address_bits // 2
        self.setup = INPUT_SETUP if rows == ROWS else INPUT_SETUP_64


MACRO = Target()


def bits(word):
    return [(word >> bit) & 1 for bit in range(BITS)]


def choose_data(seed=7):
    """Sixteen distinct words such that every dout bit rises and falls at least four times over the
    read sequence of the pattern and the far bit changes in the last read. Each upper row holds the
    complement of the lower row that is read right after it is written."""
    rng = random.Random(seed)
    for _ in range(10000):
        lower = [rng.getrandbits(BITS) for _ in range(ROWS // 2)]
        words = lower + [lower[partner(row)] ^ 0xFFFF for row in range(ROWS // 2, ROWS)]
        if len(set(words)) < ROWS:
            continue
        cycles = pattern_cycles(words)
        reads, _ = expected_reads(cycles)
        # the read path is timed on the far column's dout in the last read, so that bit must change there
        far_changes = (reads[-1] ^ reads[-2]) >> (BITS - 1) & 1
        if toggles_ok(cycles, initial=0) and far_changes:
            return words
    raise RuntimeError("no data set met the toggle rule")


def partner(row):
    """The lower row read right after the upper row is written; the two share no predecode line,
    because the upper row's addr[3:2] is 2 or 3 and its addr[1:0] is one less than the partner's."""
    return (row - ROWS // 2 + 1) % (ROWS // 2)


def pattern_cycles(words):
    """(op, row, data) for each cycle; op is reset, write, read or idle."""
    cycles = [("reset", 0, 0)]
    for row in range(ROWS // 2):
        cycles.append(("write", row, words[row]))
    # every lower row is read right after a write of its complement to an upper row
    for row in range(ROWS // 2, ROWS):
        cycles += [("write", row, words[row]), ("read", partner(row), None)]
    cycles.append(("idle", 5, 0xFFFF))
    cycles.append(("idle", 10, 0x0000))
    for row in (12, 9, 15, 10, 14, 8, 13, 11):
        cycles.append(("read", row, None))
    return cycles


def expected_reads(cycles):
    memory = {}
    reads = []
    for op, row, data in cycles:
        if op == "write":
            memory[row] = data
        elif op == "read":
            reads.append(memory[row])
    return reads, memory


def toggles_ok(cycles, initial):
    reads, _ = expected_reads(cycles)
    previous = bits(initial)
    rises = [0] * BITS
    falls = [0] * BITS
    for word in reads:
        now = bits(word)
        for bit in range(BITS):
            rises[bit] += now[bit] > previous[bit]
            falls[bit] += now[bit] < previous[bit]
        previous = now
    return min(rises) >= 4 and min(falls) >= 4


def edge(k):
    return FIRST_EDGE + PERIOD * k


def pwl(points):
    """points: list of (time_ns, level 0/1) changes; returns a PWL with EDGE-long ramps."""
    text = ["0", f"{{{points[0][1]}*vdd}}"]
    level = points[0][1]
    for time, value in points[1:]:
        if value == level:
            continue
        text += [f"{time:g}n", f"{{{level}*vdd}}", f"{time + EDGE:g}n", f"{{{value}*vdd}}"]
        level = value
    return "pwl(" + " ".join(text) + ")"


def arrives_late(k):
    return k >= 3 and k % 3 == 0


def input_changes(cycles, setup=INPUT_SETUP, hold=INPUT_HOLD):
    """When the inputs of each cycle arrive: every third cycle exactly a setup time before its edge,
    the cycle after the next exactly a hold time after the edge before it, the others early."""
    lead = EDGE / 2 + DRIVER_SKEW
    changes = {}
    for k in range(len(cycles)):
        if arrives_late(k):
            changes[k] = edge(k) - setup - lead
        elif k >= 2 and k % 3 == 2:
            changes[k] = edge(k - 1) + hold - lead
        else:
            changes[k] = edge(k) - INPUT_CHANGE
    return changes


def stimulus(cycles, end, changes=None, address_bits=4):
    """Sources and pin buffers for clk, rst_n, en, we, addr and din; changes gives the time at which
    each cycle's inputs arrive."""
    if changes is None:
        changes = {k: edge(k) - INPUT_CHANGE for k in range(len(cycles))}
    count = len(cycles)
    clk = [(0, 0)]
    for k in range(count + 1):
        clk += [(edge(k) - EDGE / 2, 1), (edge(k) + PERIOD / 2 - EDGE / 2, 0)]
    clk = [(t, v) for t, v in clk if t < end]
    signals = {"clk": clk, "rst_n": [(0, 0), (edge(0) + 2.0, 1)]}
    levels = {"en": [], "we": []}
    levels.update({f"addr{i}": [] for i in range(address_bits)})
    levels.update({f"din{i}": [] for i in range(BITS)})
    for k, (op, row, data) in enumerate(cycles):
        change = changes[k]
        en = 1 if op in ("write", "read") else 0
        we = 1 if op in ("write", "idle") else 0
        word = data if data is not None else 0
        levels["en"].append((change, en))
        levels["we"].append((change, we))
        for i in range(address_bits):
            levels[f"addr{i}"].append((change, (row >> i) & 1))
        for i in range(BITS):
            levels[f"din{i}"].append((change, (word >> i) & 1))
    for name, points in levels.items():
        points[0] = (0, points[0][1])
        signals[name] = points
    lines = ["* pin drivers", "vdrive vdrive 0 {vdd}"]
    for name, points in signals.items():
        cell = "sky130_fd_sc_hd__clkbuf_4" if name == "clk" else "sky130_fd_sc_hd__buf_2"
        lines += wrap(f"vsrc_{name} src_{name} 0 {pwl(points)}")
        lines.append(f"xbuf_{name} src_{name} 0 0 vdrive vdrive {name} {cell}")
    return lines


def macro_instance(split=False, target=MACRO):
    """The plain macro on one vdd source, or the split copy with each block's port on its own source."""
    pins = ["clk", "rst_n", "en", "we"] + [f"addr{i}" for i in range(target.address_bits)]
    pins += [f"din{i}" for i in range(BITS)] + [f"dout{i}" for i in target.columns]
    if split:
        ports = [gen_macro.supply_port(block) for block in supply_blocks()]
        lines = ["* block supplies"]
        lines += [f"{supply_source(block)} {port} 0 {{vdd}}" for block, port in zip(supply_blocks(), ports)]
        lines += ["", "* macro and its output loads"]
        card = "xmacro " + " ".join(pins + ports) + " 0 bacsen_split"
    else:
        lines = ["* macro and its output loads", "vmacro vdd 0 {vdd}"]
        card = "xmacro " + " ".join(pins) + f" vdd 0 {target.name}"
    lines += wrap(card)
    for i in target.columns:
        lines.append(f"xcapture{i} clk_capture dout{i} 0 0 vdrive vdrive capture{i} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cdout{i} dout{i} 0 10f")
    lines.append("vcapture clk_capture 0 0")
    return lines


def supply_blocks():
    return [block for block, _ in gen_macro.SUPPLY_BLOCKS]


def supply_source(block):
    return f"vsupply_{block}"


def wrap(card, width=100):
    out, line = [], ""
    for word in card.split():
        if line and len(line) + 1 + len(word) > width:
            out.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    out.append(line)
    return out


def cell(col, row, node):
    # the extracted column is flat, so a cell's node x/n is named x_n
    return f"v(xmacro.xcol{col}.xcell{row}_{node})"


def initial_conditions(values, target=MACRO):
    """values[row] is the word that each row starts with."""
    lines = ["* cells start at the complement of their first write"]
    cards = []
    for row in range(target.rows):
        for col in target.columns:
            q = (values[row] >> col) & 1
            for node, level in (("q", q), ("a", q), ("qb", 1 - q), ("b", 1 - q)):
                cards.append(f"{cell(col, row, node)}={{{level}*vdd}}")
    for i in range(0, len(cards), 4):
        lines.append(".ic " + " ".join(cards[i:i + 4]))
    return lines


def deck_head(title, cycles, end, start, changes=None, split=False, target=MACRO):
    """Title, macro, pin drivers and the starting state of the cells and sense latches.

    The runs start from these initial conditions (uic). An operating point with every storage node held
    by .ic spent 15 minutes in gmin stepping at -40 C, and as long at every corner once the column was
    extracted, and the other nodes settle in the reset cycle before the first clock edge."""
    include = ".include ../circuits/bacsen_split.spice" if split else target.include
    lines = [title, "", include, "", "* typed out by scripts/gen_benches.py; edit the script, not this file", ""]
    lines += macro_instance(split, target) + [""] + stimulus(cycles, end, changes, target.address_bits) + [""]
    lines += initial_conditions(start, target)
    lines += ["* sense amplifiers start precharged, with dout low"]
    for col in target.columns:
        sense = f"xmacro.xcol{col}.xsense"
        high = [f"v({sense}_{node})={{vdd}}" for node in ("set_n", "reset_n", "mid_set", "mid_reset", "set_b", "reset_b", "q_n", "dummy")]
        low = [f"v({sense}_{node})=0" for node in ("set", "reset", "q")]
        cards = high + low
        for i in range(0, len(cards), 4):
            lines.append(".ic " + " ".join(cards[i:i + 4]))
    lines += ["* bit lines start precharged"]
    for col in target.columns:
        lines.append(f".ic v(xmacro.bl_{col})={{vdd}} v(xmacro.blb_{col})={{vdd}}")
    return lines


PATTERN_TITLE = "* bacsen pattern: sixteen words written and read, every bit compared"


def pattern_deck(cycles=None, target=MACRO, title=PATTERN_TITLE):
    if cycles is None:
        cycles = pattern_cycles(choose_data())
    end = edge(len(cycles))
    first = {}
    for op, row, data in cycles:
        if op == "write" and row not in first:
            first[row] = data
    start = [first.get(row, 0) ^ 0xFFFF for row in range(target.rows)]
    columns = target.columns
    far = BITS - 1
    far_row = target.rows - 1
    # the word lines of the rows that the pattern addresses; the 16-word deck keeps every row's
    rows = range(target.rows) if not target.replica else sorted({row for op, row, _ in cycles if op in ("read", "write")})

    lines = deck_head(title, cycles, end, start, input_changes(cycles, target.setup), target=target)
    lines.append("")

    saves = ["v(clk)", "v(vdd)", "v(xmacro.acc)", "v(xmacro.xdec.en_s)"]
    saves += [f"v(xmacro.{name}_c{c})" for name in ("pre_n", "wd_en") for c in (0, BITS - 1)]
    saves += [f"v(xmacro.sae_c{c})" for c in columns]
    saves += [f"v(dout{i})" for i in columns]
    saves += [f"v(xmacro.wl1_{r}_c{c})" for r in rows for c in columns]
    saves += [f"v(xmacro.{name})" for name in registered(cycles[0], target)]
    saves += [f"v(xmacro.bl_{c}) v(xmacro.blb_{c})" for c in columns]
    saves += [f"{cell(c, r, 'q')} {cell(c, r, 'qb')}" for r in range(target.rows) for c in columns]
    for i in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[i:i + 6]))
    lines += ["", f".tran {STEP} {end:g}n uic", "", ".control", "run",
              "meas tran supply find v(vdd) at=1n",
              "let half = supply / 2",
              "let high = supply * 0.9",
              "let low = supply * 0.1",
              "let read_errors = 0",
              "let hold_errors = 0",
              "let cell_errors = 0",
              "let access = 0",
              "let write_time = 0",
              "let bl_diff = 10",
              "let race_rise = 10",
              "let race_fall = 10",
              "let pre_wd = 10",
              "let pre_wl = 10",
              "let capture = 0",
              "let lead = 10",
              ""]
    if target.replica:
        lines[-1:-1] = ["let bl_diff_far = 10", "let close = 10"]

    memory = {}
    dout = [0] * BITS
    for k, (op, row, data) in enumerate(cycles):
        t0 = edge(k)
        lines.append(f"* cycle {k}: {op} row {row}")
        if k > 0 and op in ("read", "write"):
            lines += rise_race_checks(cycles, k, target)
        if k > 0 and cycles[k - 1][0] in ("read", "write"):
            lines += fall_race_checks(cycles, k, target)
            if not arrives_late(k):
                lines += capture_checks(cycles, k, target)
        if op == "write":
            for col in (0, BITS - 1):
                lines.append(f"meas tran pr_{k}_{col} when v(xmacro.pre_n_c{col})=half rise=1 td={t0:g}n")
                lines.append(f"meas tran wr_{k}_{col} when v(xmacro.wd_en_c{col})=half rise=1 td={t0:g}n")
                lines.append(f"let pre_wd = min(pre_wd, wr_{k}_{col} - pr_{k}_{col})")
        if op == "read":
            # the read word line must open only on a bit line whose precharge is off
            for col in (0, BITS - 1):
                lines.append(f"meas tran po_{k}_{col} when v(xmacro.pre_n_c{col})=high rise=1 td={t0:g}n")
                lines.append(f"meas tran wo_{k}_{col} when v(xmacro.wl1_{row}_c{col})=low rise=1 td={t0:g}n")
                lines.append(f"let pre_wl = min(pre_wl, wo_{k}_{col} - po_{k}_{col})")
            word = memory[row]
            lines.append(f"meas tran clk_{k} when v(clk)=half rise=1 td={t0 - 1:g}n")
            for col in (0, BITS - 1):
                lines.append(f"meas tran wlr_{k}_{col} when v(xmacro.wl1_{row}_c{col})=half rise=1 td={t0:g}n")
                lines.append(f"meas tran sae_{k}_{col} when v(xmacro.sae_c{col})=half rise=1 td={t0:g}n")
                lines.append(f"let lead = min(lead, sae_{k}_{col} - wlr_{k}_{col})")
                if target.replica:
                    # the read word line closes from sae, after it
                    lines.append(f"meas tran wc_{k}_{col} when v(xmacro.wl1_{row}_c{col})=half fall=1 td={t0:g}n")
                    lines.append(f"let close = min(close, wc_{k}_{col} - sae_{k}_{col})")
            for bit in columns:
                value = (word >> bit) & 1
                lines.append(f"meas tran d_{k}_{bit} find v(dout{bit}) at={t0 + SAMPLE:g}n")
                if value:
                    lines.append(f"let read_errors = read_errors + (d_{k}_{bit} lt high)")
                else:
                    lines.append(f"let read_errors = read_errors + (d_{k}_{bit} gt low)")
                if value != dout[bit]:
                    direction = "rise" if value else "fall"
                    lines.append(f"meas tran a_{k}_{bit} when v(dout{bit})=half {direction}=1 td={t0:g}n")
                    lines.append(f"let access = max(access, a_{k}_{bit} - clk_{k})")
                strobe = f"when v(xmacro.sae_c{bit})=half rise=1 td={t0:g}n"
                lines.append(f"meas tran bl_{k}_{bit} find v(xmacro.bl_{bit}) {strobe}")
                lines.append(f"meas tran blb_{k}_{bit} find v(xmacro.blb_{bit}) {strobe}")
                sign = "" if value else "-"
                lines.append(f"let bl_diff = min(bl_diff, {sign}(bl_{k}_{bit} - blb_{k}_{bit}))")
                if target.replica and row == far_row and bit == far:
                    lines.append(f"let bl_diff_far = min(bl_diff_far, {sign}(bl_{k}_{bit} - blb_{k}_{bit}))")
            dout = bits(word)
        else:
            for bit in columns:
                held = dout[bit]
                window = f"from={t0:g}n to={t0 + PERIOD - 0.1:g}n"
                if held:
                    lines.append(f"meas tran h_{k}_{bit} min v(dout{bit}) {window}")
                    lines.append(f"let hold_errors = hold_errors + (h_{k}_{bit} lt high)")
                else:
                    lines.append(f"meas tran h_{k}_{bit} max v(dout{bit}) {window}")
                    lines.append(f"let hold_errors = hold_errors + (h_{k}_{bit} gt low)")
            if op == "write":
                old = memory.get(row, start[row])
                memory[row] = data
                for bit in columns:
                    new = (data >> bit) & 1
                    if new == (old >> bit) & 1:
                        continue
                    node = "q" if new else "qb"
                    lines.append(f"meas tran wl_{k}_{bit} when v(xmacro.wl1_{row}_c{bit})=half rise=1 td={t0:g}n")
                    lines.append(f"meas tran w_{k}_{bit} when {cell(bit, row, node)}=high rise=1 td={t0:g}n")
                    lines.append(f"let write_time = max(write_time, w_{k}_{bit} - wl_{k}_{bit})")
        lines.append("")

    stop = end - PERIOD + SAMPLE
    lines.append("* every cell against the expected contents")
    for row in range(target.rows):
        for col in columns:
            value = (memory.get(row, start[row]) >> col) & 1
            lines.append(f"meas tran c_{row}_{col} find {cell(col, row, 'q')} at={stop:g}n")
            lines.append(f"meas tran cb_{row}_{col} find {cell(col, row, 'qb')} at={stop:g}n")
            if value:
                lines.append(f"let cell_errors = cell_errors + ((c_{row}_{col} lt half) or (cb_{row}_{col} gt half))")
            else:
                lines.append(f"let cell_errors = cell_errors + ((c_{row}_{col} gt half) or (cb_{row}_{col} lt half))")
    lines.append("")

    last = len(cycles) - 1
    t0 = edge(last)
    far = BITS - 1
    lines += ["* read path of the last read, at the far column",
              f"meas tran s_clk when v(clk)=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_acc when v(xmacro.acc)=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_en when v(xmacro.xdec.en_s)=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_wl when v(xmacro.wl1_{cycles[last][1]}_c{far})=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_sae when v(xmacro.sae_c{far})=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_dout when v(dout{far})=half cross=1 td={t0 - 1:g}n",
              "let stage_clk_acc_ns = (s_acc - s_clk) * 1e9",
              "let stage_acc_en_ns = (s_en - s_acc) * 1e9",
              "let stage_en_wl_ns = (s_wl - s_en) * 1e9",
              "let stage_wl_sae_ns = (s_sae - s_wl) * 1e9",
              "let stage_sae_dout_ns = (s_dout - s_sae) * 1e9",
              "",
              "let bit_errors = read_errors + hold_errors + cell_errors",
              "let read_access_ns = access * 1e9",
              "let write_time_ns = write_time * 1e9",
              "let bl_diff_mv = bl_diff * 1000",
              "let race_rise_ns = race_rise * 1e9",
              "let race_fall_ns = race_fall * 1e9",
              "let race_margin_ns = min(race_rise_ns, race_fall_ns)",
              "* the settled-enable pair xsn and xsi, acc to en_s, is the decoder's own two-inverter delay",
              "let inverter_pair_ns = stage_acc_en_ns",
              "let race_margin_inverters = 2 * race_margin_ns / inverter_pair_ns",
              "let pre_wd_ns = pre_wd * 1e9",
              "let pre_wl_ns = pre_wl * 1e9",
              "let capture_delay_ns = capture * 1e9",
              "let wl_sae_lead_ns = lead * 1e9",
              ]
    figures = FIGURES
    if target.replica:
        # the variant's differential is taken at the far cell of the far column, and the smallest
        # over every read is printed beside it
        lines += ["let bl_diff_all_mv = bl_diff_mv",
                  "let bl_diff_mv = bl_diff_far * 1000",
                  "let wl_close_after_sae_ns = close * 1e9"]
        figures = FIGURES + ["bl_diff_all_mv", "wl_close_after_sae_ns"]
    lines += [f'echo "{name} = $&{name}"' for name in figures] + [".endc", ".end", ""]
    return "\n".join(lines)


# the variant's pattern: every line of both predecoders, the near and the far row
ROWS64 = (0, 9, 18, 27, 36, 45, 54, 63)
REDUCED = Target(64, reduced=True)
WHOLE = Target(64)


def pattern64_cycles(words):
    """words[i] is written to ROWS64[i]. After the first reads, the far row takes the near row's
    complement and the near row is read right after it (the two share no predecode line), then the
    near row takes its own complement, so both rows hold both values in every column."""
    near, far = ROWS64[0], ROWS64[-1]
    first = words[0]
    cycles = [("reset", 0, 0)]
    cycles += [("write", row, word) for row, word in zip(ROWS64, words)]
    cycles += [("read", row, None) for row in ROWS64[1:]]
    cycles += [("write", far, first ^ 0xFFFF), ("read", near, None), ("read", far, None),
               ("write", near, first ^ 0xFFFF), ("read", ROWS64[1], None), ("read", near, None)]
    return cycles


def choose_data64(seed=11, columns=REDUCED.columns):
    """Words for ROWS64: the far row starts with the near row's word, so that its later complement
    write flips every bit; the far column's bit changes in the last read, which the stages are timed
    on; and each measured column's dout rises and falls at least twice."""
    rng = random.Random(seed)
    for _ in range(10000):
        words = [rng.getrandbits(BITS) for _ in ROWS64[:-1]]
        words.append(words[0])
        if len(set(words)) < len(ROWS64) - 1:
            continue
        reads, _ = expected_reads(pattern64_cycles(words))
        if (reads[-1] ^ reads[-2]) >> (BITS - 1) & 1 == 0:
            continue
        previous = 0
        rises = {col: 0 for col in columns}
        falls = {col: 0 for col in columns}
        for word in reads:
            for col in columns:
                now, before = (word >> col) & 1, (previous >> col) & 1
                rises[col] += now > before
                falls[col] += now < before
            previous = word
        if min(rises.values()) >= 2 and min(falls.values()) >= 2:
            return words
    raise RuntimeError("no data set met the toggle rule")


def pattern64_deck(target=REDUCED):
    cycles = pattern64_cycles(choose_data64())
    if target.columns == REDUCED.columns:
        title = "* bacsen64 pattern on the reduced deck: eight words written and read at the near and far column"
    else:
        title = "* bacsen64 pattern on the whole variant: eight words written and read, every bit compared"
    return pattern_deck(cycles, target, title)


def power_cycles(word=0x5AC3, row=5, pairs=4):
    cycles = [("reset", 0, 0)]
    for pair in range(pairs):
        data = word if pair % 2 == 0 else word ^ 0xFFFF
        cycles += [("write", row, data), ("read", row, None)]
    return cycles


def power_deck(cycles=None, warmup=0):
    """warmup is the number of write and read pairs ahead of the window. A warm-up pair moved the
    power at tt by 0.05% and cost a fifth of the run, so the window starts at the first write."""
    if cycles is None:
        cycles = power_cycles()
    end = edge(len(cycles))
    written = [op for op in cycles if op[0] == "write"]
    row = written[0][1]
    start = [0x0F0F ^ (0xFFFF * (r % 2)) for r in range(ROWS)]
    start[row] = written[0][2] ^ 0xFFFF

    lines = deck_head("* bacsen supply power: one word written and read with opposite data in turn", cycles, end, start,
                      split=True)

    first = 1 + 2 * warmup
    window = list(range(first, len(cycles)))
    blocks = supply_blocks()
    port = gen_macro.supply_port(blocks[0])
    meters = {block: f"drawn_{block}" for block in blocks}
    meters["total"] = "drawn"
    saves = [f"v({port})"] + [f"i({supply_source(block)})" for block in blocks] + [f"v(dout{i})" for i in range(BITS)]
    lines += [""] + wrap(".save " + " ".join(saves))
    lines += ["", f".tran {STEP} {end:g}n uic", "", ".control", "run"]
    lines += [f"let {meters[block]} = -i({supply_source(block)})" for block in blocks]
    lines.append("let drawn = " + " + ".join(meters[block] for block in blocks))

    # every measure starts at a sentinel, because a failed meas keeps the value it had before
    measured = ["supply", "current"]
    body = []
    memory = {}
    for k, (op, r, data) in enumerate(cycles):
        if op == "write":
            memory[r] = data
        if op != "read":
            continue
        t0 = edge(k)
        for bit in range(BITS):
            measured.append(f"d_{k}_{bit}")
            body.append(f"meas tran d_{k}_{bit} find v(dout{bit}) at={t0 + SAMPLE:g}n")
            test = "lt high" if (memory[r] >> bit) & 1 else "gt low"
            body.append(f"let read_errors = read_errors + (d_{k}_{bit} {test})")

    # the charges come from the running trapezoidal integral, because meas integ takes Simpson's rule
    # over runs of equal steps and read the ringing supply currents 0.5% below avg
    body += ["", "* charge of each block in each cycle of the window"]
    body += [f"let charge_{block} = integ({meter})" for block, meter in meters.items()]
    for k in window + [len(cycles)]:
        for block in meters:
            measured.append(f"c_{block}_{k}")
            body.append(f"meas tran c_{block}_{k} find charge_{block} at={edge(k):g}n")
    for k in window:
        body += [f"let q_{block}_{k} = c_{block}_{k + 1} - c_{block}_{k}" for block in meters]

    reads = [k for k in window if cycles[k][0] == "read"]
    writes = [k for k in window if cycles[k][0] == "write"]
    if not reads or not writes or len(reads) != len(writes):
        raise ValueError("the power window must hold whole write and read pairs")
    figures = []
    body += ["", "* energy per read and per write, in pJ"]
    for block in meters:
        suffix = "" if block == "total" else f"_{block}"
        for op, ks in (("read", reads), ("write", writes)):
            name = f"energy_{op}{suffix}_pj"
            total = " + ".join(f"q_{block}_{k}" for k in ks)
            body.append(f"let {name} = ({total}) / {len(ks)} * supply * 1e12")
            figures.append(name)
    split = " + ".join(f"energy_read_{block}_pj + energy_write_{block}_pj" for block in blocks)
    body += [f"let split_mw = ({split}) / {2 * PERIOD:g}",
             "let split_gap_pct = (split_mw - avg_mw) / avg_mw * 100"]
    figures += ["split_mw", "split_gap_pct"]

    lines += [f"let {name} = -1e3" for name in measured]
    lines += [f"meas tran supply find v({port}) at=1n",
              "let high = supply * 0.9",
              "let low = supply * 0.1",
              "let read_errors = 0",
              "let unmeasured = 0", ""]
    lines += ["* average over the window's whole write and read pairs",
              f"meas tran current avg drawn from={edge(first):g}n to={end:g}n",
              "let avg_mw = current * supply * 1000", ""]
    lines += body
    lines += ["", "* a measure still at its sentinel failed"]
    lines += [f"let unmeasured = unmeasured + ({name} lt -1e2)" for name in measured]
    lines += ["",
              'echo "read_errors = $&read_errors"',
              'echo "unmeasured = $&unmeasured"',
              "if read_errors eq 0 and unmeasured eq 0",
              '  echo "avg_mw = $&avg_mw"']
    lines += [f'  echo "{name} = $&{name}"' for name in figures]
    lines += ["else",
              '  echo "a read or a measure failed, so no power figure is printed"',
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck():
    """256 written cells in hold, one row subcircuit repeated."""
    ports = " ".join(f"bl{c} blb{c}" for c in range(BITS))
    lines = ["* bitcell array leakage in hold, 256 cells written in a checkerboard",
             "* typed out by scripts/gen_benches.py; edit the script, not this file",
             ".param vdd=1.8", "", "* row of sixteen cells"]
    lines += wrap(f".subckt bitcell_row {ports} wl1 wl2 br vdd vss")
    for c in range(BITS):
        lines.append(f"xcell{c} bl{c} blb{c} wl1 wl2 br vdd vss bitcell")
    lines += [".ends bitcell_row", "",
              "* supplies",
              "* the cells and the bit-line ammeters make up the array current, the drivers do not",
              "vdd vdd 0 {vdd}",
              "vcells vdd_cells 0 {vdd}",
              "",
              "* control edges",
              "* even rows take even columns at 1, then odd rows take the inverted data",
              "vpre pre_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 11n {vdd} 11.05n 0)",
              "vwd wd_source 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0 10.5n 0 10.55n {vdd})",
              "vdata data_source 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)",
              "vdata_b data_b_source 0 pwl(0 0 5.5n 0 5.55n {vdd})",
              "vbr_even br_even_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3.5n 0 3.55n {vdd})",
              "vwl_even wl_even_source 0 pwl(0 0 1.5n 0 1.55n {vdd} 4.5n {vdd} 4.55n 0)",
              "vbr_odd br_odd_source 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 8.5n 0 8.55n {vdd})",
              "vwl_odd wl_odd_source 0 pwl(0 0 6.5n 0 6.55n {vdd} 9.5n {vdd} 9.55n 0)"]
    for name, size in (("pre", 4), ("wd", 4), ("data", 4), ("data_b", 4)):
        out = {"pre": "pre_n", "wd": "wd_b"}.get(name, name)
        lines.append(f"x{name}_buffer {name}_source 0 0 vdd vdd {out} sky130_fd_sc_hd__buf_{size}")
    for name in ("br_even", "wl_even", "br_odd", "wl_odd"):
        lines.append(f"x{name}_buffer {name}_source 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_16")
    lines += ["", "* array"]
    for r in range(ROWS):
        side = "even" if r % 2 == 0 else "odd"
        lines += wrap(f"xrow{r} {ports} wl_{side} wl_{side} br_{side} vdd_cells 0 bitcell_row")
    lines += ["", "* columns: write drivers, precharge, ammeter into the cells, bit-line wire"]
    pfet = "sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    for c in range(BITS):
        first, second = ("data", "data_b") if c % 2 == 0 else ("data_b", "data")
        lines += [f"xbl{c}_driver {first} wd_b 0 0 vdd vdd bl{c}_driver sky130_fd_sc_hd__ebufn_2",
                  f"xblb{c}_driver {second} wd_b 0 0 vdd vdd blb{c}_driver sky130_fd_sc_hd__ebufn_2",
                  f"xbl{c}_precharge bl{c}_driver pre_n vdd vdd {pfet}",
                  f"xblb{c}_precharge blb{c}_driver pre_n vdd vdd {pfet}",
                  f"vbl{c} bl{c}_driver bl{c} 0",
                  f"vblb{c} blb{c}_driver blb{c} 0",
                  f"cbl{c} bl{c} 0 20f",
                  f"cblb{c} blb{c} 0 20f", ""]
    probes = [(0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 1, 1), (14, 15, 0), (15, 15, 1)]
    saves = ["v(vdd)", "i(vcells)"] + [f"v(xrow{r}.xcell{c}.q)" for r, c, _ in probes]
    saves += [f"i(vbl{c}) i(vblb{c})" for c in range(BITS)]
    lines += wrap(".save " + " ".join(saves))
    lines += ["", ".control",
              "* the hold runs to 200 ns because the bridged high node creeps up and the current falls for the first hundred",
              "tran 50p 200n 0 1n", "",
              "* the write must have taken in every corner of the checkerboard",
              "meas tran supply find v(vdd) at=150n"]
    for r, c, _ in probes:
        lines.append(f"meas tran q_row{r}_col{c} find v(xrow{r}.xcell{c}.q) at=150n")
    lines += ["let high = supply * 0.9", "let low = supply * 0.1", "let lost = 0"]
    for r, c, value in probes:
        test = "lt high" if value else "gt low"
        lines.append(f"let lost = lost + (q_row{r}_col{c} {test})")
    lines += ["", "* array current, late window"]
    terms = [f"i(vbl{c}) + i(vblb{c})" for c in range(BITS)]
    lines.append("let bitline = " + " + ".join(terms[:4]))
    for i in range(4, BITS, 4):
        lines.append("let bitline = bitline + " + " + ".join(terms[i:i + 4]))
    lines += ["let array = bitline - i(vcells)",
              "let cells = -i(vcells)",
              "meas tran array_avg avg array from=150n to=200n",
              "meas tran cells_avg avg cells from=150n to=200n",
              "meas tran bitline_avg avg bitline from=150n to=200n",
              "let array_ua = array_avg * 1e6",
              "let cells_ua = cells_avg * 1e6",
              "let bitline_ua = bitline_avg * 1e6",
              'echo "lost_cells = $&lost"',
              "* a cell that lost its data makes the current meaningless, so no figure is printed",
              "if lost eq 0",
              '  echo "array_ua = $&array_ua"',
              '  echo "cells_ua = $&cells_ua"',
              '  echo "bitline_ua = $&bitline_ua"',
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


WAVES_WORD = 0xC35A
WAVES_ROWS = (3, 12)
WAVES_COLUMN = BITS - 1


def waves_cycles():
    """A write and a read of one row, then a read of a row that holds the complement."""
    written, other = WAVES_ROWS
    return [("reset", 0, 0), ("write", written, WAVES_WORD), ("read", written, None), ("read", other, None)]


def waves_deck():
    """The whole macro over a few cycles, with the far column's waveforms written by wrdata."""
    cycles = waves_cycles()
    end = edge(len(cycles))
    written, other = WAVES_ROWS
    start = [0x0F0F ^ (0xFFFF * (row % 2)) for row in range(ROWS)]
    start[written] = WAVES_WORD ^ 0xFFFF
    start[other] = WAVES_WORD ^ 0xFFFF
    column = WAVES_COLUMN

    lines = deck_head("* bacsen waveforms: a write and a read of one word, then a read of its complement",
                      cycles, end, start)
    lines.append("")
    plotted = ["v(clk)", "v(xmacro.acc)", "v(xmacro.xdec.en_s)", f"v(xmacro.pre_n_c{column})",
               f"v(xmacro.wd_en_c{column})", f"v(xmacro.sae_c{column})"]
    for row in WAVES_ROWS:
        plotted += [f"v(xmacro.{line}_{row}_c{column})" for line in ("wl1", "wl2", "br")]
    plotted += [f"v(xmacro.bl_{column})", f"v(xmacro.blb_{column})", f"v(dout{column})",
                cell(column, written, "q"), cell(column, written, "qb")]
    saves = ["v(vdd)"] + plotted + [f"v(dout{bit})" for bit in range(BITS) if bit != column]
    saves += [f"v(xmacro.wl1_{written}_c{bit})" for bit in range(BITS) if bit != column]
    saves += [cell(bit, written, node) for bit in range(BITS) for node in ("q", "qb") if bit != column]
    for i in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[i:i + 6]))

    # every measure starts at a sentinel, because a failed meas keeps the value it had before
    measured = []
    body = []
    memory = {}
    dout = [0] * BITS
    for k, (op, row, data) in enumerate(cycles):
        t0 = edge(k)
        if op == "write":
            old = memory.get(row, start[row])
            memory[row] = data
            body.append(f"* cycle {k}: write row {row}")
            for bit in range(BITS):
                new = (data >> bit) & 1
                if new == (old >> bit) & 1:
                    continue
                node = "q" if new else "qb"
                measured += [f"wl_{k}_{bit}", f"w_{k}_{bit}"]
                body.append(f"meas tran wl_{k}_{bit} when v(xmacro.wl1_{row}_c{bit})=half rise=1 td={t0:g}n")
                body.append(f"meas tran w_{k}_{bit} when {cell(bit, row, node)}=high rise=1 td={t0:g}n")
                body.append(f"let write_time = max(write_time, w_{k}_{bit} - wl_{k}_{bit})")
        elif op == "read":
            word = memory.get(row, start[row])
            body.append(f"* cycle {k}: read row {row}")
            measured.append(f"clk_{k}")
            body.append(f"meas tran clk_{k} when v(clk)=half rise=1 td={t0 - 1:g}n")
            for bit in range(BITS):
                value = (word >> bit) & 1
                measured.append(f"d_{k}_{bit}")
                body.append(f"meas tran d_{k}_{bit} find v(dout{bit}) at={t0 + SAMPLE:g}n")
                body.append(f"let read_errors = read_errors + (d_{k}_{bit} {'lt high' if value else 'gt low'})")
                if value != dout[bit]:
                    direction = "rise" if value else "fall"
                    measured.append(f"a_{k}_{bit}")
                    body.append(f"meas tran a_{k}_{bit} when v(dout{bit})=half {direction}=1 td={t0:g}n")
                    body.append(f"let access = max(access, a_{k}_{bit} - clk_{k})")
            dout = bits(word)
        body.append("")

    stop = end - PERIOD + SAMPLE
    body.append("* the written row holds its word")
    for bit in range(BITS):
        value = (memory[written] >> bit) & 1
        measured += [f"c_{bit}", f"cb_{bit}"]
        body.append(f"meas tran c_{bit} find {cell(bit, written, 'q')} at={stop:g}n")
        body.append(f"meas tran cb_{bit} find {cell(bit, written, 'qb')} at={stop:g}n")
        test = "(c_{0} lt half) or (cb_{0} gt half)" if value else "(c_{0} gt half) or (cb_{0} lt half)"
        body.append(f"let cell_errors = cell_errors + ({test.format(bit)})")

    lines += ["", f".tran {STEP} {end:g}n uic", "", ".control", "run",
              "meas tran supply find v(vdd) at=1n",
              "let half = supply / 2",
              "let high = supply * 0.9",
              "let low = supply * 0.1",
              "let read_errors = 0",
              "let cell_errors = 0",
              "let access = 0",
              "let write_time = 0",
              "let unmeasured = 0"]
    lines += [f"let {name} = -1e3" for name in measured]
    lines += [""] + body + [""]
    lines += ["* a measure still at its sentinel failed"]
    lines += [f"let unmeasured = unmeasured + ({name} lt -1e2)" for name in measured]
    lines += ["",
              "set wr_singlescale",
              "set wr_vecnames"]
    # control lines take no continuation, so wrdata stays on one line
    lines.append("wrdata waves.txt " + " ".join(plotted))
    lines += ["",
              "let bit_errors = read_errors + cell_errors",
              "let read_access_ns = access * 1e9",
              "let write_time_ns = write_time * 1e9",
              'echo "unmeasured = $&unmeasured"',
              "if unmeasured eq 0",
              '  echo "bit_errors = $&bit_errors"',
              '  echo "read_access_ns = $&read_access_ns"',
              '  echo "write_time_ns = $&write_time_ns"',
              "else",
              '  echo "a measure failed, so no figure is printed"',
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def registered(cycle, target=MACRO):
    """Controller outputs after the edge of this cycle: addr_q, rd, wr and din_q."""
    op, row, data = cycle
    values = {f"addr_q{i}": (row >> i) & 1 for i in range(target.address_bits)}
    values["rd"] = int(op == "read")
    values["wr"] = int(op == "write")
    word = data if data is not None else 0
    values.update({f"din_q{i}": (word >> i) & 1 for i in range(BITS)})
    lines = 1 << target.group
    for group, low in (("p0", 0), ("p1", target.group)):
        code = (row >> low) & (lines - 1)
        values.update({f"xdec.{group}n_{j}": int(j != code) for j in range(lines)})
    return values


def captured_changes(cycles, k, decoder=True, target=MACRO):
    """Captured outputs, and the predecode lines when asked, that change from cycle k - 1 to cycle k."""
    before, after = registered(cycles[k - 1], target), registered(cycles[k], target)
    return [(name, after[name]) for name in after
            if after[name] != before[name] and (decoder or not name.startswith("xdec."))]


def rise_race_checks(cycles, k, target=MACRO):
    """Every captured output and predecode line that changes for this access must settle before en_s
    rises. The latches open after the clk fall before the edge, so that is where the search starts."""
    t0 = edge(k)
    lines = [f"meas tran en_{k} when v(xmacro.xdec.en_s)=half rise=1 td={t0:g}n"]
    for name, value in captured_changes(cycles, k, target=target):
        label = name.replace("xdec.", "")
        direction = "rise" if value else "fall"
        lines.append(f"meas tran s_{k}_{label} when v(xmacro.{name})=half {direction}=1 td={t0 - PERIOD / 2:g}n")
        lines.append(f"let race_rise = min(race_rise, en_{k} - s_{k}_{label})")
    return lines


def capture_checks(cycles, k, target=MACRO):
    """The latest captured output after pre_n falls at the far column and opens the latches, for
    inputs that arrived before it."""
    changing = captured_changes(cycles, k, decoder=False, target=target)
    if not changing:
        return []
    fall = edge(k) - PERIOD / 2
    lines = [f"meas tran pf_{k} when v(xmacro.pre_n_c{BITS - 1})=half fall=1 td={fall:g}n"]
    for name, value in changing:
        direction = "rise" if value else "fall"
        lines.append(f"meas tran q_{k}_{name} when v(xmacro.{name})=half {direction}=1 td={fall:g}n")
        lines.append(f"let capture = max(capture, q_{k}_{name} - pf_{k})")
    return lines


def fall_race_checks(cycles, k, target=MACRO):
    """After the access of cycle k - 1, its word line at the far column must be below 10% of vdd, and
    wd_en off after a write, before the first captured output moves (leaves 10% of its swing) after
    clk falls. A read word line closes before clk falls, so the closes are sought from the access's
    own edge."""
    changing = captured_changes(cycles, k, decoder=False, target=target)
    if not changing:
        return []
    start, fall = edge(k - 1), edge(k) - PERIOD / 2
    op, row, _ = cycles[k - 1]
    far = BITS - 1
    lines = [f"meas tran wf_{k} when v(xmacro.wl1_{row}_c{far})=low fall=1 td={start:g}n",
             f"let closed_{k} = wf_{k}"]
    if op == "write":
        lines.append(f"meas tran df_{k} when v(xmacro.wd_en_c{far})=low fall=1 td={start:g}n")
        lines.append(f"let closed_{k} = max(closed_{k}, df_{k})")
    for name, value in changing:
        crossing = "low rise=1" if value else "high fall=1"
        lines.append(f"meas tran m_{k}_{name} when v(xmacro.{name})={crossing} td={fall:g}n")
        lines.append(f"let race_fall = min(race_fall, m_{k}_{name} - closed_{k})")
    return lines


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
    (root / "benches" / "pattern.sp").write_text(pattern_deck())
    (root / "benches" / "power.sp").write_text(power_deck())
    (root / "benches" / "leakage.sp").write_text(leakage_deck())
    (root / "benches" / "waves.sp").write_text(waves_deck())
    (root / "benches" / "pattern64.sp").write_text(pattern64_deck(REDUCED))
    (root / "benches" / "pattern64_whole.sp").write_text(pattern64_deck(WHOLE))


if __name__ == "__main__":
    main()
