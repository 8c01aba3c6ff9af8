#!/usr/bin/env python3
"""Stage figures of the read path from block simulations, and the real-number model run on them."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402
import gen_macro  # noqa: E402

COLUMNS = gen_macro.COLUMNS
ROWS = gen_macro.ROWS
# the macro whose blocks are simulated: the 16-word one, or the 64-word variant by --rows 64
VARIANT = gen_macro.Variant(ROWS)


def configure(rows):
    global ROWS, VARIANT
    if rows not in (16, 64):
        raise MeasureError(f"no macro has {rows} rows")
    ROWS = rows
    VARIANT = gen_macro.Variant(rows)
STEP = "20p"

# line loads of a column, each charged through a resistance from a step; ohms chosen for about 0.5 ns
LOAD_OHMS = {"wl1": 200e3, "wl2": 200e3, "br": 100e3, "sae": 50e3, "pre_n": 100e3, "bl": 20e3}
LOAD_PINS = {"wl1": "wl1_0", "wl2": "wl2_0", "br": "br_0", "sae": "sae", "pre_n": "pre_n", "bl": "bl"}
BITLINE_SWING = 0.4

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# the least differential that the sense amplifier is held to read, the specification's row
DV_MIN = 0.072

TIMING_NAMES = ["t_clk_acc", "t_settle", "t_en_wl", "t_wl_sae", "i_read", "c_bitline", "dv_sense",
                "t_sense_rise", "t_sense_fall", "tau_sense", "dv_min", "t_write", "t_setup", "t_hold"]


class MeasureError(Exception):
    pass


def input_window(row):
    """Setup and hold of the inputs against the rising edge, in ns, from the row deck's figures.

    An input must pass the open latch and the predecoder two inverter delays (the settled-enable pair)
    ahead of en_s, and must reach the latch output before the capture gate closes. It must hold until
    the clock buffer and the capture gate have closed the latch."""
    for name in ("t_capture", "t_settle", "t_clk_en", "t_latch", "t_close"):
        if not (name in row and math.isfinite(row[name])):
            raise MeasureError(f"no figure {name} for the input window")
    if min(row["t_capture"], row["t_latch"], row["t_close"], row["t_settle"]) <= 0:
        raise MeasureError("a capture delay is not positive")
    setup = max(row["t_capture"] + row["t_settle"] - row["t_clk_en"], row["t_latch"] - row["t_close"])
    return setup, row["t_close"]


def figures(log_text, names):
    """name = value lines of an ngspice log; every name must be there once, finite."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text)
        if len(hits) != 1:
            raise MeasureError(f"{name} is printed {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError:
            raise MeasureError(f"{name} = {hits[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    return found


def step_capacitance(ohms, time, start, crossing, final):
    """Capacitance that a resistance from a step charges from start to the crossing in a time."""
    if ohms <= 0 or time <= 0:
        raise MeasureError(f"no capacitance from {ohms} ohm over {time} s")
    if not (start < crossing < final or start > crossing > final):
        raise MeasureError("the crossing is not between the start and the final level")
    return time / (ohms * math.log((final - start) / (final - crossing)))


def read_current(capacitance, differential_start, differential_end, window):
    """Mean current that opens the bit-line differential over the window into its load."""
    if window <= 0:
        raise MeasureError("the development window is not positive")
    current = capacitance * (differential_end - differential_start) / window
    if current <= 0:
        raise MeasureError("the differential does not open toward the stored value")
    return current


def regeneration_tau(delay_large, dv_large, delay_small, dv_small):
    """Time constant of the latch from the sense delay at two differentials."""
    if dv_large <= dv_small or dv_small <= 0:
        raise MeasureError("the two differentials must be positive and distinct, larger first")
    tau = (delay_small - delay_large) / math.log(dv_large / dv_small)
    if tau <= 0:
        raise MeasureError("the sense delay does not grow as the differential shrinks")
    return tau


# decks

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_4",
               "sky130_fd_sc_hd__dfxtp_1"]


def subcircuits(text):
    """Each .subckt of a netlist by name, with its lines."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def bench_cells(kit_text, netlist_text, names=BENCH_CELLS):
    """The kit cells that the benches drive with, less those that the netlist already holds."""
    kit, held = subcircuits(kit_text), subcircuits(netlist_text)
    missing = [name for name in names if name.lower() not in kit]
    if missing:
        raise MeasureError(f"the kit's cell netlist lacks {' '.join(missing)}")
    return "\n".join(kit[name.lower()] for name in names if name.lower() not in held) + "\n"


def common_head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"', '.include "bench_cells.spice"', "",
            "vdd vdd 0 {vdd}", ""]


def column_pins(prefix, taken):
    """Pins of one column at rest (rows off, bridges on, precharge on, sae low), but for those taken."""
    rows = {f"wl1_{r}": "0" for r in range(ROWS)}
    rows.update({f"wl2_{r}": "0" for r in range(ROWS)})
    rows.update({f"br_{r}": "vdd" for r in range(ROWS)})
    pins = {"bl": f"{prefix}_bl", "blb": f"{prefix}_blb", **rows, "pre_n": "0", "sae": "0",
            "dout": f"{prefix}_dout"}
    pins.update(taken)
    order = ["bl", "blb"] + [f"wl1_{r}" for r in range(ROWS)] + [f"wl2_{r}" for r in range(ROWS)]
    order += [f"br_{r}" for r in range(ROWS)] + ["pre_n", "sae", "dout"]
    return " ".join(pins[name] for name in order)


def cell_states(instance, values):
    """.ic cards holding each cell of an extracted column at its value."""
    cards = []
    for row, q in enumerate(values):
        for node, level in (("q", q), ("a", q), ("qb", 1 - q), ("b", 1 - q)):
            cards.append(f"v({instance}.xcell{row}_{node})={{{level}*vdd}}")
    return [".ic " + " ".join(cards[i:i + 4]) for i in range(0, len(cards), 4)]


def column_load(line, pin, node):
    """An extracted column with one pin taken as the line under test, its cells holding."""
    if line == "bl":
        # the precharge lets go at 0.8 ns, before the step pulls the bit line down
        lines = [f"xcol_{line} {column_pins(line, {'bl': node, 'pre_n': 'pre_bl'})} vdd 0 {VARIANT.column}",
                 "vpre_bl pre_bl 0 pwl(0 0 0.8n 0 0.81n {vdd})"]
    else:
        lines = [f"xcol_{line} {column_pins(line, {pin: node})} vdd 0 {VARIANT.column}"]
    lines.append(f"cout_{line} {line}_dout 0 10f")
    return lines + cell_states(f"xcol_{line}", [0, 1] * (ROWS // 2))


def loads_deck(header, netlist, load=column_load):
    """Each line stepped through a resistance at 1 ns; bl and br fall from vdd, the others rise from 0."""
    lines = common_head("* line loads of one extracted column", header, netlist)
    for line, pin in LOAD_PINS.items():
        node = f"{line}_line"
        lines += load(line, pin, node)
        if line in ("bl", "br"):
            lines.append(f"vstep_{line} step_{line} 0 pwl(0 {{vdd}} 1n {{vdd}} 1.01n 0)")
        else:
            lines.append(f"vstep_{line} step_{line} 0 pwl(0 0 1n 0 1.01n {{vdd}})")
        lines.append(f"rstep_{line} step_{line} {node} {LOAD_OHMS[line]:g}")
    lines += ["", f".tran {STEP} 12n", "", ".control", "run", "let supply = v(vdd)[0]", "let half = supply / 2"]
    for line in LOAD_PINS:
        if line == "bl":
            lines.append(f"meas tran t_{line} when v({line}_line)={{supply - {BITLINE_SWING}}} fall=1 td=1n")
        elif line == "br":
            lines.append(f"meas tran t_{line} when v({line}_line)=half fall=1 td=1n")
        else:
            lines.append(f"meas tran t_{line} when v({line}_line)=half rise=1 td=1n")
        lines.append(f"let time_{line} = t_{line} - 1.005n")
        lines.append(f'echo "time_{line} = $&time_{line}"')
    lines += ['echo "supply = $&supply"', ".endc", ".end", ""]
    return "\n".join(lines)


def line_loads(log_text):
    """Effective capacitance of each line of one column: to 50% of the supply, the bit line over its swing."""
    found = figures(log_text, [f"time_{line}" for line in LOAD_PINS] + ["supply"])
    supply = found["supply"]
    loads = {}
    for line in LOAD_PINS:
        if line == "bl":
            levels = (supply, supply - BITLINE_SWING, 0.0)
        elif line == "br":
            levels = (supply, supply / 2, 0.0)
        else:
            levels = (0.0, supply / 2, supply)
        loads[line] = step_capacitance(LOAD_OHMS[line], found[f"time_{line}"], *levels)
    return loads


def ladder(name, tap_load):
    """A row line or strobe across the sixteen columns as the macro has it, with the column's load at
    every tap."""
    lines = gen_macro.ladders([name], ground="0")
    lines += [f"cload_{name}_c{col} {name}_c{col} 0 {tap_load:.4g}" for col in range(COLUMNS)]
    return lines


# the read's inputs arrive this long before its edge, while the capture latches are open
LATE_INPUT = 1.0

ROW_NAMES = ["t_clk_acc", "t_settle", "t_en_wl", "t_wl_sae", "t_clk_en", "t_close", "t_latch", "t_capture",
             "t_predecode", "t_pre_rise", "t_pre_fall", "t_pre_slew", "t_closed", "t_open", "t_opened"]


def row_deck(header, netlist, loads):
    """Controller and row decoder, the lines loaded as the sixteen columns load them; a write of row 15
    then a read of row 0, so every address bit falls before the read, and the read's inputs arrive
    while the capture latches are open."""
    far_row = ROWS - 1
    cycles = [("reset", 0, 0), ("write", far_row, 0xFFFF), ("read", 0, None), ("idle", 0, 0)]
    end = gen_benches.edge(len(cycles))
    changes = {k: gen_benches.edge(k) - gen_benches.INPUT_CHANGE for k in range(len(cycles))}
    changes[2] = gen_benches.edge(2) - LATE_INPUT
    lines = common_head("* controller and row decoder with the column loads", header, netlist)
    bits = VARIANT.address_bits
    lines += gen_benches.stimulus(cycles, end, changes, bits)
    din = " ".join(f"din{i}" for i in range(COLUMNS))
    din_q = " ".join(f"din_q{i}" for i in range(COLUMNS))
    addr = " ".join(f"addr{i}" for i in range(bits))
    addr_q = " ".join(f"addr_q{i}" for i in range(bits))
    lines += ["", f"xctrl clk rst_n en we {addr} {din} {gen_macro.CAPTURE_TAP} {addr_q} {din_q} "
              f"rd wr acc vdd 0 {VARIANT.controller}"]
    rows = " ".join(f"{kind}_{r}" for kind in ("wl1", "wl2", "br") for r in range(ROWS))
    if VARIANT.replica:
        # sae comes from the replica column, beside the decoder
        lines.append(f"xdec {addr_q} rd wr acc done {rows} rwl pre_n wd_en sae vdd 0 {VARIANT.decoder}")
        lines.append("xrep rwl pre_n done vdd 0 replica")
    else:
        lines.append(f"xdec {addr_q} rd wr acc {rows} pre_n wd_en sae vdd 0 {VARIANT.decoder}")
    lines += gen_macro.controller_wire(ground="0", address_bits=bits)
    for col in range(COLUMNS):
        lines.append(f"xwd{col} din_q{col} wd_en_c{col} bl{col} blb{col} vdd 0 write_driver")
        lines.append(f"cbl{col} bl{col} 0 {loads['bl']:.4g}")
        lines.append(f"cblb{col} blb{col} 0 {loads['bl']:.4g}")
    for kind in ("wl1", "wl2", "br"):
        for r in range(ROWS):
            lines += ladder(f"{kind}_{r}", loads[kind])
    lines += ladder("pre_n", loads["pre_n"])
    lines += ladder("sae", loads["sae"])
    # the write drivers below are the load of wd_en, whose wire the macro estimates
    lines += gen_macro.ladders(["wd_en"], ground="0")
    t0 = gen_benches.edge(2)
    far = COLUMNS - 1
    lines += ["", f".tran {STEP} {end:g}n", "", ".control", "run", "let half = v(vdd)[0] / 2",
              f"meas tran s_clk when v(clk)=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_acc when v(acc)=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_en when v(xdec.en_s)=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_wl when v(wl1_0_c{far})=half rise=1 td={t0 - 1:g}n",
              f"meas tran s_sae when v(sae_c{far})=half rise=1 td={t0 - 1:g}n",
              "let t_clk_acc = (s_acc - s_clk) * 1e9",
              "let t_settle = (s_en - s_acc) * 1e9",
              "let t_en_wl = (s_wl - s_en) * 1e9",
              "let t_wl_sae = (s_sae - s_wl) * 1e9",
              "let t_clk_en = (s_en - s_clk) * 1e9",
              "let low = v(vdd)[0] * 0.1",
              "let high = v(vdd)[0] * 0.9",
              "",
              "* capture: the gate closing after clk, the late address through the latch and the predecoder",
              f"meas tran c_close when v(xctrl.capture_open)=half fall=1 td={t0 - 1:g}n",
              "let t_close = (c_close - s_clk) * 1e9",
              f"meas tran c_pin when v(addr0)=half fall=1 td={t0 - 2:g}n"]
    address = [(f"addr_q{i}", "fall") for i in range(bits)]
    command = [("rd", "rise"), ("wr", "fall"), ("din_q0", "fall"), (f"din_q{far}", "fall")]
    last = (1 << (bits // 2)) - 1
    predecoded = [("xdec.p0n_0", "fall"), (f"xdec.p0n_{last}", "rise"), ("xdec.p1n_0", "fall"),
                  (f"xdec.p1n_{last}", "rise")]
    lines += ["let c_address = 0", "let c_command = 0", "let c_decoded = 0"]
    for group, nodes in (("address", address), ("command", command), ("decoded", predecoded)):
        for node, direction in nodes:
            label = node.replace("xdec.", "")
            lines.append(f"meas tran c_{label} when v({node})=half {direction}=1 td={t0 - 2:g}n")
            lines.append(f"let c_{group} = max(c_{group}, c_{label})")
    lines += ["let c_latch = max(c_address, c_command)",
              "let t_latch = (c_latch - c_pin) * 1e9",
              "let t_capture = (max(c_latch, c_decoded) - c_pin) * 1e9",
              "let t_predecode = (c_decoded - c_address) * 1e9",
              "",
              "* pre_n at the far column after each clk edge, and the word line and wd_en off after clk falls",
              f"meas tran p_rise when v(pre_n_c{far})=half rise=1 td={t0 - 1:g}n",
              f"meas tran p_low when v(pre_n_c{far})=low rise=1 td={t0 - 1:g}n",
              f"meas tran p_high when v(pre_n_c{far})=high rise=1 td={t0 - 1:g}n",
              f"meas tran f_clk when v(clk)=half fall=1 td={t0:g}n",
              f"meas tran p_fall when v(pre_n_c{far})=half fall=1 td={t0:g}n",
              f"meas tran w_off when v(wl1_0_c{far})=low fall=1 td={t0:g}n",
              f"meas tran fw_clk when v(clk)=half fall=1 td={t0 - 10:g}n",
              f"meas tran d_off when v(wd_en_c{far})=low fall=1 td={t0 - 10:g}n",
              "let t_pre_rise = (p_rise - s_clk) * 1e9",
              "let t_pre_slew = (p_high - p_low) * 1e9",
              "let t_pre_fall = (p_fall - f_clk) * 1e9",
              "let t_closed = max(w_off - f_clk, d_off - fw_clk) * 1e9",
              "",
              "* the latches opening after the read: the capture gate, then rd falling for the idle cycle",
              "meas tran o_gate when v(xctrl.capture_open)=half rise=1 td=$&p_fall",
              "meas tran o_rd when v(rd)=half fall=1 td=$&p_fall",
              "let t_open = (o_gate - p_fall) * 1e9",
              "let t_opened = (o_rd - p_fall) * 1e9"]
    for name in ROW_NAMES:
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decoder_sizes(instance):
    """wn and wp of one inverter card of the decoder's files, so the decks here follow the decoder; the
    64-row decoder takes its row drivers from the 16-row decoder's file."""
    for name in dict.fromkeys([VARIANT.decoder, "row_decoder"]):
        text = (ROOT / "circuits" / f"{name}.spice").read_text()
        cards = re.findall(rf"^{instance} \S+ \S+ vdd vss dec_inv (wn=\S+ wp=\S+)$", text, flags=re.M)
        if len(cards) > 1:
            raise ValueError(f"{name}.spice holds {len(cards)} inverter cards named {instance}")
        if cards:
            return cards[0]
    raise ValueError(f"the decoder's files hold no inverter card named {instance}")


def word_line_driver(name, source_node, out_node):
    """The decoder's two-stage word-line driver."""
    return [f"x{name}_a {source_node} {name}_mid vdd 0 dec_inv {decoder_sizes('xw1a')}",
            f"x{name}_b {name}_mid {out_node} vdd 0 dec_inv {decoder_sizes('xw1b')}"]


def cell_deck(header, netlist, loads, t_wl_sae):
    """The bitcell schematic reading onto bit lines loaded like the column's, then written to the complement."""
    rest = (COLUMNS - 1) * loads["wl1"]
    lines = common_head("* bitcell read current and write time", header, netlist)
    lines += [
        "* read of q = 1 from 2 ns, precharge back at 6 ns, write of q = 0 from 10 ns",
        "vpre pre_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd})",
        "xpre_buf pre_src 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2",
        "vwl wl_src 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 11n 0 11.1n {vdd} 14n {vdd} 14.1n 0)",
        *word_line_driver("wl1", "wl_src", "wl1"),
        *word_line_driver("wl2", "wl_src", "wl2"),
        f"cwl1 wl1 0 {rest:.4g}",
        f"cwl2 wl2 0 {rest:.4g}",
        "vbr br_src 0 pwl(0 {vdd} 9.5n {vdd} 9.6n 0 13n 0 13.1n {vdd})",
        "xbr_buf br_src 0 0 vdd vdd br sky130_fd_sc_hd__buf_4",
        f"cbr br 0 {(COLUMNS - 1) * loads['br']:.4g}",
        "vwd wd_src 0 pwl(0 0 9.5n 0 9.6n {vdd} 14.5n {vdd} 14.6n 0)",
        "xwd_buf wd_src 0 0 vdd vdd wd_en sky130_fd_sc_hd__buf_2",
        "xwd 0 wd_en bl blb vdd 0 write_driver",
        "xpl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xplb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"cbl bl 0 {loads['bl']:.4g}",
        f"cblb blb 0 {loads['bl']:.4g}",
        "xcell bl blb wl1 wl2 br vdd 0 bitcell",
        ".ic v(xcell.q)={vdd} v(xcell.a)={vdd} v(xcell.qb)=0 v(xcell.b)=0 v(bl)={vdd} v(blb)={vdd}",
        "",
        f".tran {STEP} 16n",
        "",
        ".control",
        "run",
        "let half = v(vdd)[0] / 2",
        "meas tran wl_read when v(wl1)=half rise=1 td=1n",
        "let split = v(bl) - v(blb)",
        "meas tran split_start find split at=wl_read",
        f"let sae_time = wl_read + {t_wl_sae * 1e-9:.6g}",
        "meas tran split_end find split at=sae_time",
        "let dv_start = split_start",
        "let dv_end = split_end",
        "meas tran wl_write when v(wl1)=half rise=1 td=9n",
        "meas tran flip when v(xcell.qb)=v(vdd)[0]*0.9 rise=1 td=9n",
        "let t_write = (flip - wl_write) * 1e9",
        'echo "dv_start = $&dv_start"',
        'echo "dv_end = $&dv_end"',
        'echo "t_write = $&t_write"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sense_deck(header, netlist, loads, source_leads):
    """One extracted column read by its own cells, sae at two leads (ns, source edge of the word line to
    source edge of sae), dout falling and rising at each."""
    rest_wl = (COLUMNS - 1) * loads["wl1"]
    rest_sae = (COLUMNS - 1) * loads["sae"]
    long_lead, short_lead = source_leads
    far_row = ROWS - 1
    reads = [(far_row, long_lead), (0, long_lead), (far_row, long_lead), (0, short_lead), (far_row, short_lead)]
    period = 10.0
    pins = {f"wl1_{r}": "0" for r in range(ROWS)}
    pins.update({f"wl2_{r}": "0" for r in range(ROWS)})
    pins.update({f"br_{r}": "vdd" for r in range(ROWS)})
    for row in (0, far_row):
        pins[f"wl1_{row}"] = f"wl1_{row}"
        pins[f"wl2_{row}"] = f"wl2_{row}"
    order = [f"wl1_{r}" for r in range(ROWS)] + [f"wl2_{r}" for r in range(ROWS)] + [f"br_{r}" for r in range(ROWS)]
    lines = common_head("* sense delay of the extracted column at two differentials", header, netlist)
    lines.append(f"xcol bl blb {' '.join(pins[name] for name in order)} pre_n sae dout vdd 0 {VARIANT.column}")
    lines.append("xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1")
    lines.append("cdout dout 0 10f")
    pre, sae = ["0 0"], ["0 {vdd}"]
    wl = {0: ["0 0"], far_row: ["0 0"]}
    for k, (row, lead) in enumerate(reads):
        t = 2.0 + period * k
        pre.append(f"{t:g}n 0 {t + 0.1:g}n {{vdd}} {t + 5:g}n {{vdd}} {t + 5.1:g}n 0")
        wl[row].append(f"{t + 1:g}n 0 {t + 1.1:g}n {{vdd}} {t + 1.6 + lead:g}n {{vdd}} {t + 1.7 + lead:g}n 0")
        sae.append(f"{t + 1 + lead:g}n {{vdd}} {t + 1.1 + lead:g}n 0 {t + 4:g}n 0 {t + 4.1:g}n {{vdd}}")
    lines.append(f"vpre pre_src 0 pwl({' '.join(pre)})")
    lines.append("xpre_buf pre_src 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4")
    for row in (0, far_row):
        lines.append(f"vwl{row} wl_src{row} 0 pwl({' '.join(wl[row])})")
        lines += word_line_driver(f"wl1r{row}", f"wl_src{row}", f"wl1_{row}")
        lines += word_line_driver(f"wl2r{row}", f"wl_src{row}", f"wl2_{row}")
        lines.append(f"cwl1_{row} wl1_{row} 0 {rest_wl:.4g}")
        lines.append(f"cwl2_{row} wl2_{row} 0 {rest_wl:.4g}")
    # sae through the decoder's last three inverters
    lines.append(f"vsae sae_src 0 pwl({' '.join(sae)})")
    lines.append(f"xsae_inv sae_src sae_pre vdd 0 dec_inv {decoder_sizes('xad1')}")
    lines.append(f"xsae_drive sae_pre sae_mid vdd 0 dec_inv {decoder_sizes('xad2')}")
    lines.append(f"xsae_last sae_mid sae vdd 0 dec_inv {decoder_sizes('xad3')}")
    lines.append(f"csae sae 0 {rest_sae:.4g}")
    values = [0] * ROWS
    values[far_row] = 1
    lines += cell_states("xcol", values)
    lines.append(".ic v(bl)={vdd} v(blb)={vdd}")
    end = 2.0 + period * len(reads)
    lines += ["", f".tran {STEP} {end:g}n", "", ".control", "run", "let half = v(vdd)[0] / 2",
              "let split = v(bl) - v(blb)"]
    for k, (row, lead) in enumerate(reads[1:], 1):
        t = 2.0 + period * k
        direction = "rise" if row == far_row else "fall"
        lines.append(f"meas tran wl_{k} when v(wl1_{row})=half rise=1 td={t:g}n")
        lines.append(f"meas tran sae_{k} when v(sae)=half rise=1 td={t:g}n")
        lines.append(f"let lead_{k} = (sae_{k} - wl_{k}) * 1e9")
        lines.append(f'echo "lead_{k} = $&lead_{k}"')
        lines.append(f"meas tran dout_{k} when v(dout)=half {direction}=1 td={t:g}n")
        lines.append(f"meas tran dv_{k} find split at=sae_{k}")
        lines.append(f"let delay_{k} = (dout_{k} - sae_{k}) * 1e9")
        lines.append(f"let diff_{k} = abs(dv_{k})")
        lines.append(f'echo "delay_{k} = $&delay_{k}"')
        lines.append(f'echo "diff_{k} = $&diff_{k}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sense_figures(found):
    """Sense delays at the full lead for each dout edge, the differential there, and the latch's tau."""
    # reads 1 and 3 fall, 2 and 4 rise; 1 and 2 at the full lead, 3 and 4 at the short one
    tau_fall = regeneration_tau(found["delay_1"], found["diff_1"], found["delay_3"], found["diff_3"])
    tau_rise = regeneration_tau(found["delay_2"], found["diff_2"], found["delay_4"], found["diff_4"])
    dv_sense = (found["diff_1"] + found["diff_2"]) / 2
    # each edge is referred to the mean differential
    fall = found["delay_1"] + tau_fall * math.log(found["diff_1"] / dv_sense)
    rise = found["delay_2"] + tau_rise * math.log(found["diff_2"] / dv_sense)
    return {"dv_sense": dv_sense, "t_sense_fall": fall, "t_sense_rise": rise, "tau_sense": (tau_fall + tau_rise) / 2}


# runs

def supply_renamed(text):
    """The deck with its supply node vpwr in place of vdd, leaving the parameter {vdd} alone.

    ngspice reads a node from about the 100th place of an instance card on as the parameter of the
    same name, and the variant's decoder and column cards are some 200 nodes long."""
    return re.sub(r"(?<![{\w])vdd(?![}\w])", gen_macro.VARIANT_SUPPLY, text)


def run_deck(folder, name, text):
    if VARIANT.replica:
        text = supply_renamed(text)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if done.returncode or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small|failed", log):
        raise MeasureError(f"ngspice failed on {name}.sp, see {log_path}")
    return log


def sense_run(folder, header, netlist, loads, lead):
    """Sense delays at the decoder's lead and at a sixth of it, near the least differential.

    A first pass finds how much later sae's driver answers than the word line's, and the second takes
    that off the source edges. Above about 0.3 V the delay is flat within a picosecond, so the short
    lead is what shows the latch's time constant."""
    names = [f"{kind}_{k}" for k in range(1, 5) for kind in ("delay", "diff", "lead")]
    targets = (lead, lead / 6)
    first = figures(run_deck(folder, "sense_first", sense_deck(header, netlist, loads, targets)), names)
    late = sum(first[f"lead_{k}"] - targets[(k - 1) // 2] for k in range(1, 5)) / 4
    sources = tuple(target - late for target in targets)
    if min(sources) <= -0.5:
        raise MeasureError(f"sae answers {late:.3f} ns later than the word line, beyond the deck's reach")
    return figures(run_deck(folder, "sense", sense_deck(header, netlist, loads, sources)), names)


def measure(folder, header, netlist, corner):
    loads = line_loads(run_deck(folder, "loads", loads_deck(header, netlist)))
    row = figures(run_deck(folder, "row", row_deck(header, netlist, loads)), ROW_NAMES)
    cell = figures(run_deck(folder, "cell", cell_deck(header, netlist, loads, row["t_wl_sae"])),
                   ["dv_start", "dv_end", "t_write"])
    sense = sense_figures(sense_run(folder, header, netlist, loads, row["t_wl_sae"]))
    setup, hold = input_window(row)
    timing = {name: row[name] for name in ("t_clk_acc", "t_settle", "t_en_wl", "t_wl_sae")}
    timing.update(sense)
    timing.update({
        "i_read": read_current(loads["bl"], cell["dv_start"], cell["dv_end"], row["t_wl_sae"] * 1e-9),
        "c_bitline": loads["bl"],
        "dv_min": DV_MIN,
        "t_write": cell["t_write"],
        "t_setup": setup,
        "t_hold": hold,
    })
    return timing, loads, row


def write_timing(path, timing):
    if sorted(timing) != sorted(TIMING_NAMES):
        raise MeasureError("the timing set is incomplete")
    path.write_text("".join(f"{name} {timing[name]:.6g}\n" for name in TIMING_NAMES))


def model_access(folder, timing_file):
    """The model through the pattern bench's sequence in Icarus; the slowest read, clk to last dout edge."""
    if VARIANT.replica:
        cycles = gen_benches.pattern64_cycles(gen_benches.choose_data64())
    else:
        cycles = gen_benches.pattern_cycles(gen_benches.choose_data())
    first = {}
    for op, row, data in cycles:
        if op == "write" and row not in first:
            first[row] = data
    start = [first.get(row, 0) ^ 0xFFFF for row in range(ROWS)]
    (folder / "cycles.txt").write_text("".join(
        f"{op} {row} {data if data is not None else 0}\n" for op, row, data in cycles))
    (folder / "start.txt").write_text("".join(f"{word:04x}\n" for word in start))
    cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    build = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", f"-I{ROOT / 'rtl'}", "-o", "model.vvp",
             f"-Pmodel_pattern.WORDS={ROWS}",
             str(ROOT / "benches/model_pattern.sv"), str(ROOT / "rtl/bacsen_model.sv"),
             str(ROOT / "rtl/bacsen_ctrl.sv"), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    done = subprocess.run(build, cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[-400:]}")
    done = subprocess.run(["vvp", "-N", "model.vvp", f"+bacsen_timing={timing_file}", "+cycles=cycles.txt",
                           "+start=start.txt"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"the model run failed, see {folder / 'model.log'}")
    return figures(done.stdout, ["read_access_ns", "read_errors", "reads"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", type=int, default=ROWS, help="16, or 64 for the variant")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        configure(arguments.rows)
        if corner not in CORNERS:
            raise MeasureError(f"no corner named {corner}")
        kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        (folder / "bench_cells.spice").write_text(bench_cells(kit.read_text(), Path(netlist).read_text()))
        timing, loads, row = measure(folder, header, netlist, corner)
        write_timing(folder / "timing.txt", timing)
        result = model_access(folder, folder / "timing.txt")
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if result["reads"] < 1:
        print("error: the model made no read", file=sys.stderr)
        return 1
    for line, value in loads.items():
        print(f"load_{line}_ff = {value * 1e15:.3f}")
    for name in ("t_clk_acc", "t_settle", "t_en_wl", "t_wl_sae", "t_sense_rise", "t_sense_fall", "tau_sense", "t_write",
                 "t_setup", "t_hold"):
        print(f"{name}_ns = {timing[name]:.4f}")
    for name in ROW_NAMES[4:]:
        print(f"{name}_ns = {row[name]:.4f}")
    print(f"i_read_ua = {timing['i_read'] * 1e6:.3f}")
    print(f"bl_diff_mv = {timing['i_read'] * timing['t_wl_sae'] * 1e-9 / timing['c_bitline'] * 1000:.1f}")
    print(f"read_errors = {result['read_errors']:g}")
    print(f"read_access_ns = {result['read_access_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
