#!/usr/bin/env python3
"""Types out circuits/column.spice and circuits/bacsen.spice, the regular parts of the macro."""

import re
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16

# the column is drawn, so its bit lines and its share of every row line and strobe carry their own
# wire capacitance in the extraction
COLUMN_DRAWN = True

# estimated wire loads, in fF
BITLINE_WIRE = 10.0      # 50 um of bit line beside its twin, only while the column is a schematic
ROW_WIRE = 0.6           # a column pitch of row line or strobe, where no drawn column carries it
ADDRESS_WIRE = 10.0      # controller to predecoder
COMMAND_WIRE = 10.0      # rd, wr and acc to the decoder
DATA_WIRE = 5.0          # din_q to its write driver
CAPTURE_WIRE = 15.0      # pre_n from the far column back to the controller, about 75 um

# row lines and strobes between columns, one resistance a column pitch, from the drawn column
COLUMN_PITCH = 4.52      # um, the bitcell's width
LINE_WIDTH = 0.23        # um, metal 1 row lines and pre_n; sae is wider, so this is its upper bound
METAL1_SHEET = 0.125     # ohm a square, the kit's typical metal 1
# bl of one column and blb of the next are 3.27 um apart with vss between them, as bl and blb are
# with vdd between them, where the extraction gives 0.14 fF
NEIGHBOUR_COUPLING = 0.14
STROBES = ("pre_n", "sae", "wd_en")
CAPTURE_TAP = f"pre_n_c{COLUMNS - 1}"
# wd_en runs along the write drivers, which are not drawn
UNDRAWN_LINES = ("wd_en",)


def bus(name, count):
    return " ".join(f"{name}_{i}" for i in range(count))


def column(rows=ROWS, name="column"):
    ports = f"bl blb {bus('wl1', rows)} {bus('wl2', rows)} {bus('br', rows)} pre_n sae dout vdd vss"
    lines = [
        f"* one bit-line column: {rows} bitcells, precharge at the top, sense amplifier at the bottom",
        "* typed out by scripts/gen_macro.py; edit the script, not this file",
        "",
        wrap(f".subckt {name} {ports}"),
        "",
        "* precharge and equalizer",
        "xpre bl blb pre_n vdd precharge",
        "",
        "* cells",
    ]
    for row in range(rows):
        lines.append(f"xcell{row} bl blb wl1_{row} wl2_{row} br_{row} vdd vss bitcell")
    lines += ["", "* sense amplifier", "xsense bl blb sae dout vdd vss sense_amp", f".ends {name}", ""]
    return "\n".join(lines)


# the variant's reduced deck keeps these columns drawn and extracted; the others are their loads
REDUCED_COLUMNS = (0, COLUMNS - 1)

# one drawn column's load on each line, in fF, from its extraction: signoff sim signoff/column.toml
# column_loads --corner tt on commit 0b003da (row lines of row 5 and the strobes; a write driver's
# wd_en and data input)
COLUMN_LOAD = {"wl1": 1.476, "wl2": 1.607, "br": 3.776, "pre_n": 5.525, "sae": 16.28}
DRIVER_LOAD = {"wd_en": 5.882, "din": 6.731}


class Variant:
    """The 16-word macro, or the 64-word one whole or with its reduced set of columns."""

    def __init__(self, rows=ROWS, reduced=False):
        self.rows = rows
        self.address_bits = (rows - 1).bit_length()
        self.reduced = reduced
        self.replica = rows > ROWS
        suffix = "" if rows == ROWS else str(rows)
        self.name = f"bacsen{suffix}" + ("_reduced" if reduced else "")
        self.column = f"column{suffix}"
        self.controller = f"bacsen_ctrl{suffix}"
        self.decoder = f"row_decoder{suffix}"
        self.columns = REDUCED_COLUMNS if reduced else tuple(range(COLUMNS))


def macro(variant=None):
    variant = variant or Variant()
    rows_count, columns = variant.rows, variant.columns
    address = variant.address_bits
    outputs = " ".join(f"dout{col}" for col in columns)
    pins = f"clk rst_n en we {bus('addr', address)} {bus('din', COLUMNS)} {outputs} vdd vss"
    pins = pins.replace("addr_", "addr").replace("din_", "din")
    addr = " ".join(f"addr{i}" for i in range(address))
    addr_q = " ".join(f"addr_q{i}" for i in range(address))
    din = " ".join(f"din{i}" for i in range(COLUMNS))
    din_q = " ".join(f"din_q{i}" for i in range(COLUMNS))
    rows = f"{bus('wl1', rows_count)} {bus('wl2', rows_count)} {bus('br', rows_count)}"
    if variant.rows == ROWS:
        title = "* bacsen macro, 16 words of 16 bits"
    else:
        title = f"* bacsen macro, {variant.rows} words of 16 bits, replica bit-line timing"
        if variant.reduced:
            title += f", columns {' and '.join(str(col) for col in columns)} only"
    lines = [
        title,
        "* typed out by scripts/gen_macro.py; edit the script, not this file",
        "",
        wrap(f".subckt {variant.name} {pins}"),
        "",
        "* controller",
        "* The capture latches open on pre_n at the far column, which falls last, after the far word",
        "* lines have crossed 10% of vdd on the same ladder, so no column sees a new address early.",
        wrap(f"xctrl clk rst_n en we {addr} {din} {CAPTURE_TAP} {addr_q} {din_q} rd wr acc "
             f"vdd vss {variant.controller}"),
        "",
        "* row decoder and column strobes",
    ]
    if variant.replica:
        lines.append(wrap(f"xdec {addr_q} rd wr acc done {rows} rwl pre_n wd_en sae vdd vss {variant.decoder}"))
        lines += ["", "* replica column beside the decoder, its word line loaded as one across the columns",
                  "xrep rwl pre_n done vdd vss replica"]
    else:
        lines.append(wrap(f"xdec {addr_q} rd wr acc {rows} pre_n wd_en sae vdd vss {variant.decoder}"))
    lines += ["", "* columns and write drivers"]
    for col in columns:
        taps = " ".join(f"{name}_c{col}" for name in rows.split())
        lines.append(wrap(f"xcol{col} bl_{col} blb_{col} {taps} pre_n_c{col} sae_c{col} dout{col} vdd vss "
                          f"{variant.column}"))
        lines.append(f"xwd{col} din_q{col} wd_en_c{col} bl_{col} blb_{col} vdd vss write_driver")
    if variant.reduced:
        lines += ["", "* the other columns and write drivers as their loads on each line"]
        for col in range(COLUMNS):
            if col in columns:
                continue
            for name in rows.split() + ["pre_n", "sae"]:
                kind = name if name in COLUMN_LOAD else name.rsplit("_", 1)[0]
                lines.append(f"cl{name}_c{col} {name}_c{col} vss {COLUMN_LOAD[kind]:g}f")
            lines.append(f"clwd_en_c{col} wd_en_c{col} vss {DRIVER_LOAD['wd_en']:g}f")
            lines.append(f"cldin_q{col} din_q{col} vss {DRIVER_LOAD['din']:g}f")
    lines += ["", "* row lines and strobes, a resistance a column pitch"]
    lines += ladders(rows.split() + list(STROBES))
    lines += ["", "* bit-line coupling to the next column"]
    for col in range(COLUMNS - 1):
        if col in columns and col + 1 in columns:
            lines.append(f"ccbl{col} bl_{col} blb_{col + 1} {NEIGHBOUR_COUPLING:g}f")
    lines += ["", "* estimated wire outside the columns"]
    if not COLUMN_DRAWN:
        for col in columns:
            lines.append(f"cwbl{col} bl_{col} vss {BITLINE_WIRE:g}f")
            lines.append(f"cwblb{col} blb_{col} vss {BITLINE_WIRE:g}f")
    lines += controller_wire(address_bits=address)
    lines += [f".ends {variant.name}", ""]
    if variant.rows != ROWS:
        lines = [supply_renamed(line) for line in lines]
    return "\n".join(lines)


# ngspice reads a node from about the 100th place of an instance card on as the parameter of the same
# name, and every deck sets .param vdd, so the variant's supply is vpwr, its decoder and column cards
# being some 200 nodes long
VARIANT_SUPPLY = "vpwr"


def supply_renamed(line):
    if line.startswith("*"):
        return line
    return re.sub(r"(?<!\S)vdd(?!\S)", VARIANT_SUPPLY, line)


def controller_wire(ground="vss", address_bits=4):
    """The estimated wire from the controller's outputs to the decoder and the write drivers."""
    lines = [f"cwaddr{i} addr_q{i} {ground} {ADDRESS_WIRE:g}f" for i in range(address_bits)]
    lines += [f"cw{name} {name} {ground} {COMMAND_WIRE:g}f" for name in ("rd", "wr", "acc")]
    lines += [f"cwdin{col} din_q{col} {ground} {DATA_WIRE:g}f" for col in range(COLUMNS)]
    lines.append(f"cwcapture {CAPTURE_TAP} {ground} {CAPTURE_WIRE:g}f")
    return lines


def ladders(names, ground="vss"):
    """Each line from its driver at the decoder's side to the far column; the first tap is half a pitch in."""
    ohms = METAL1_SHEET * COLUMN_PITCH / LINE_WIDTH
    lines = []
    for name in names:
        previous = name
        for col in range(COLUMNS):
            tap = f"{name}_c{col}"
            share = 0.5 if col == 0 else 1.0
            lines.append(f"r{tap} {previous} {tap} {ohms * share:.4g}")
            if not COLUMN_DRAWN or name in UNDRAWN_LINES:
                lines.append(f"c{tap} {tap} {ground} {ROW_WIRE:g}f")
            previous = tap
    return lines


def wrap(text, width=100):
    words = text.split()
    out, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            out.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    out.append(line)
    return "\n+ ".join(out)


# supply of each block in the split copy, by instance name
SUPPLY_BLOCKS = (("controller", "xctrl"), ("decoder", "xdec"), ("column", "xcol"), ("write_driver", "xwd"))


def supply_port(block):
    return f"vdd_{block}"


def split_macro():
    """The macro with each block's supply on a port of its own, in place of vdd, for the power bench's
    split. The bench drives each port from its own source to ground. A 0 V source in series with vdd
    inside the macro doubled KLU's fill-in on the shared net and cost 2.5 times the CPU."""
    cards = []
    for line in macro().split("\n"):
        if line.startswith("+ "):
            cards[-1] += " " + line[2:]
        else:
            cards.append(line)
    if not any(card.split()[:2] == [".subckt", "bacsen"] for card in cards) or ".ends bacsen" not in cards:
        raise ValueError("the macro netlist has no .subckt bacsen and .ends bacsen around it")

    lines = []
    for card in cards:
        words = card.split()
        if card.startswith("* bacsen macro"):
            lines.append(card + ", each block's supply on its own port")
            continue
        if words[:2] == [".subckt", "bacsen"]:
            if words.count("vdd") != 1:
                raise ValueError("the macro must have exactly one vdd port")
            words[1] = "bacsen_split"
            position = words.index("vdd")
            words[position:position + 1] = [supply_port(block) for block, _ in SUPPLY_BLOCKS]
            lines.append(wrap(" ".join(words)))
            continue
        if card == ".ends bacsen":
            lines.append(".ends bacsen_split")
            continue
        if card.startswith("*") or "vdd" not in words[1:]:
            lines.append(card)
            continue
        block = next((block for block, prefix in SUPPLY_BLOCKS if re.fullmatch(prefix + r"\d*", words[0])), None)
        if block is None:
            raise ValueError(f"{words[0]} draws from vdd but belongs to no supply block")
        words = [supply_port(block) if word == "vdd" else word for word in words]
        lines.append(wrap(" ".join(words)))
    return "\n".join(lines)


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
    (root / "circuits" / "column.spice").write_text(column())
    (root / "circuits" / "column64.spice").write_text(column(64, "column64"))
    (root / "circuits" / "bacsen.spice").write_text(macro())
    (root / "circuits" / "bacsen_split.spice").write_text(split_macro())
    (root / "circuits" / "bacsen64.spice").write_text(macro(Variant(64)))
    (root / "circuits" / "bacsen64_reduced.spice").write_text(macro(Variant(64, reduced=True)))


if __name__ == "__main__":
    main()
