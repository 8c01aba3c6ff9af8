import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as bench  # noqa: E402
import gen_macro  # noqa: E402

VDD = 1.8
BLOCKS = [block for block, _ in gen_macro.SUPPLY_BLOCKS]

# planted energies in pJ, unequal between read and write so that a swapped window shows
READ = {"controller": 1.0, "decoder": 3.0, "column": 6.0, "write_driver": 0.2}
WRITE = {"controller": 2.5, "decoder": 1.5, "column": 4.0, "write_driver": 0.9}
# the cycles ahead of the window draw ten times as much, so a window that starts early shows
WARM = 10.0

# the pin drivers draw this from vdrive, as large as the macro, so that counting it in avg_mw shows
DRIVERS_MA = 0.5

# each pulse is flat for 1.9 ns between 0.1 ns ramps, so it carries its amplitude times 2 ns
PULSE_START = 1.0
PULSE_CHARGE_NS = 2.0

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def pulses(cycles, energies, first):
    points = [(0.0, 0.0)]
    for k, (op, _, _) in enumerate(cycles):
        if op not in energies:
            continue
        energy = energies[op] * (1.0 if k >= first else WARM)
        amplitude = energy * 1e-12 / VDD / (PULSE_CHARGE_NS * 1e-9)
        t0 = bench.edge(k) + PULSE_START
        points += [(t0, 0.0), (t0 + 0.1, amplitude), (t0 + 1.9 + 0.1, amplitude), (t0 + 2.1, 0.0)]
    return "pwl(" + " ".join(f"{time:.4f}n {value:.6e}" for time, value in points) + ")"


def stand_in(cycles, first, stuck_bit=None):
    ports = "clk rst_n en we " + " ".join(f"addr{i}" for i in range(4)) + " "
    ports += " ".join(f"din{i}" for i in range(bench.BITS)) + " " + " ".join(f"dout{i}" for i in range(bench.BITS))
    ports += " " + " ".join(gen_macro.supply_port(block) for block in BLOCKS)
    lines = bench.wrap(f".subckt bacsen_split {ports} vss")
    for block in BLOCKS:
        energies = {"read": READ[block], "write": WRITE[block]}
        lines += bench.wrap(f"i{block} {gen_macro.supply_port(block)} vss {pulses(cycles, energies, first)}")

    memory, levels = {}, {bit: [(0.0, 0.0)] for bit in range(bench.BITS)}
    for k, (op, row, data) in enumerate(cycles):
        if op == "write":
            memory[row] = data
        elif op == "read":
            for bit in range(bench.BITS):
                value = 0 if bit == stuck_bit else (memory[row] >> bit) & 1
                if value != levels[bit][-1][1]:
                    t0 = bench.edge(k) + 3.0
                    levels[bit] += [(t0, levels[bit][-1][1]), (t0 + 0.1, value)]
    for bit, points in levels.items():
        text = " ".join(f"{time:.4f}n {value * VDD:.4f}" for time, value in points)
        lines += bench.wrap(f"vdout{bit} dout{bit} vss pwl({text})")

    # nodes that the deck's initial conditions name
    lines.append("vcells cells vss 0")
    column = gen_macro.supply_port("column")
    for col in range(bench.BITS):
        lines += bench.wrap(f"xcol{col} " + " ".join("cells" for _ in range(bench.ROWS)) + " column")
        lines += [f"rbl{col} bl_{col} {column} 1k", f"rblb{col} blb_{col} {column} 1k"]
    lines += [".ends bacsen_split", ""]
    return "\n".join(lines)


def deck(cycles, warmup, stuck_bit=None, edit=None):
    power = bench.power_deck(cycles, warmup)
    if edit is not None:
        power = edit(power)
    lines = power.split("\n")
    body = [line for line in lines[1:] if not line.startswith(".include")]
    top = [lines[0], f".param vdd={VDD}", f".include {CASES / 'pattern_cells.spice'}",
           stand_in(cycles, 1 + 2 * warmup, stuck_bit), f"idrivers vdrive 0 {DRIVERS_MA}m"]
    # every source is piecewise linear and its corners are breakpoints, so a coarse step reads the same
    body = [re.sub(r"^\.tran \S+", ".tran 0.5n", line) for line in body]
    return "\n".join(top + body)


def simulate(folder, cycles=None, warmup=0, stuck_bit=None, edit=None, check=True):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    cycles = cycles or bench.power_cycles()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck(cycles, warmup, stuck_bit, edit))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if check:
        assert done.returncode == 0, log[-2000:]
    return dict((match[1], float(match[2])) for match in map(FIGURE.match, log.split("\n")) if match)


def without_source(block, tied_to=None):
    """The deck with one block's source left out, and its port on another block's source or open."""
    def edit(text):
        text = re.sub(rf"^{bench.supply_source(block)} .*\n", "", text, flags=re.M)
        if tied_to is not None:
            text = re.sub(rf"\b{gen_macro.supply_port(block)}\b", gen_macro.supply_port(tied_to), text)
        return text
    return edit


def cards(text):
    joined = re.sub(r"\n\+ ", " ", text)
    return [line.split() for line in joined.split("\n") if line and not line.startswith("*")]


def expected_power():
    return sum(READ[block] + WRITE[block] for block in BLOCKS) / (2 * bench.PERIOD)


@pytest.mark.parametrize("warmup, pairs", [(0, 4), (1, 5)])
def test_planted_energies(tmp_path, warmup, pairs):
    figures = simulate(tmp_path, bench.power_cycles(pairs=pairs), warmup)
    assert figures["read_errors"] == 0 and figures["unmeasured"] == 0
    for block in BLOCKS:
        assert figures[f"energy_read_{block}_pj"] == pytest.approx(READ[block], rel=0.01), block
        assert figures[f"energy_write_{block}_pj"] == pytest.approx(WRITE[block], rel=0.01), block
    assert figures["energy_read_pj"] == pytest.approx(sum(READ.values()), rel=0.01)
    assert figures["energy_write_pj"] == pytest.approx(sum(WRITE.values()), rel=0.01)
    assert figures["avg_mw"] == pytest.approx(expected_power(), rel=0.01)
    assert figures["split_mw"] == pytest.approx(expected_power(), rel=0.01)
    assert abs(figures["split_gap_pct"]) < 0.1


@pytest.mark.parametrize("block", BLOCKS)
def test_missing_source_withholds_every_figure(tmp_path, block):
    # the port rides on the next block's source, so the circuit still solves and only the deck's own
    # checks can withhold the figures
    neighbour = BLOCKS[(BLOCKS.index(block) + 1) % len(BLOCKS)]
    figures = simulate(tmp_path, edit=without_source(block, neighbour))
    assert figures["unmeasured"] > 0
    assert "avg_mw" not in figures and "split_mw" not in figures
    assert not any(name.startswith("energy_") for name in figures)


def test_open_port_withholds_every_figure(tmp_path):
    figures = simulate(tmp_path, edit=without_source("decoder"), check=False)
    assert "avg_mw" not in figures and "split_mw" not in figures
    assert not any(name.startswith("energy_") for name in figures)


def test_failed_read_withholds_every_figure(tmp_path):
    figures = simulate(tmp_path, stuck_bit=0)
    assert figures["read_errors"] > 0
    assert "avg_mw" not in figures and "split_mw" not in figures


def test_window_of_unequal_pairs_is_refused():
    cycles = bench.power_cycles()[:-1]
    with pytest.raises(ValueError):
        bench.power_deck(cycles)


def test_split_netlist_is_the_macro_with_a_port_for_each_block():
    split = gen_macro.split_macro()
    assert (ROOT / "circuits" / "bacsen_split.spice").read_text() == split
    ports = [gen_macro.supply_port(block) for block in BLOCKS]
    split_cards, macro_cards = cards(split), cards(gen_macro.macro())

    # the single vdd port becomes the blocks' ports, in place
    header, macro_header = split_cards[0], macro_cards[0]
    position = macro_header.index("vdd")
    assert header == [".subckt", "bacsen_split"] + macro_header[2:position] + ports + macro_header[position + 1:]

    # no source inside, nothing left on vdd, and each instance on its own block's port
    assert not any(card[0].startswith("v") for card in split_cards)
    assert not any("vdd" in card for card in split_cards)
    for card in split_cards[1:]:
        used = [word for word in card if word in ports]
        block = next((block for block, prefix in gen_macro.SUPPLY_BLOCKS if re.fullmatch(prefix + r"\d*", card[0])), None)
        assert used == ([gen_macro.supply_port(block)] if block else []), card[0]

    # with every block back on vdd, the cards are the macro's own
    plain = [["vdd" if word in ports else word for word in card] for card in split_cards[1:-1]]
    assert split_cards[-1] == [".ends", "bacsen_split"]
    assert plain == macro_cards[1:-1]


def test_deck_drives_each_port_from_its_own_source():
    deck_cards = cards(bench.power_deck())
    ports = [gen_macro.supply_port(block) for block in BLOCKS]
    assert [".include", "../circuits/bacsen_split.spice"] in deck_cards

    # one source a port, to ground, and no source in series with anything
    sources = [card for card in deck_cards if card[0].startswith("v")]
    for block, port in zip(BLOCKS, ports):
        assert [card for card in sources if port in card[1:3]] == [[bench.supply_source(block), port, "0", "{vdd}"]]
    assert all("0" in card[1:3] for card in sources)

    # the instance meets the split netlist's ports in their order
    instance = next(card for card in deck_cards if card[0] == "xmacro")
    header = cards((ROOT / "circuits" / "bacsen_split.spice").read_text())[0]
    assert instance[-1] == "bacsen_split" and len(instance) == len(header)
    nets = dict(zip(header[2:], instance[1:-1]))
    assert all(nets[port] == port for port in ports) and nets["vss"] == "0"

    # the pin drivers and capture flops stay on vdrive
    for card in deck_cards:
        if card[0].startswith(("xbuf_", "xcapture")):
            assert card.count("vdrive") == 2 and not set(ports) & set(card), card[0]


def test_charges_come_from_the_running_integral():
    # ngspice's meas integ switches to Simpson's rule on equal steps and read the macro 0.5% low
    lines = bench.power_deck().split("\n")
    assert not [line for line in lines if re.match(r"meas tran \S+ integ ", line)]
    for block in BLOCKS + ["total"]:
        assert sum(line.startswith(f"let charge_{block} = integ(") for line in lines) == 1, block


def test_macro_without_its_vdd_port_is_refused(monkeypatch):
    original = gen_macro.macro
    monkeypatch.setattr(gen_macro, "macro", lambda: original().replace(" vdd vss\n", " vss\n", 1))
    with pytest.raises(ValueError, match="vdd port"):
        gen_macro.split_macro()


def test_macro_without_its_subcircuit_is_refused(monkeypatch):
    original = gen_macro.macro
    monkeypatch.setattr(gen_macro, "macro", lambda: original().replace(".ends bacsen", ""))
    with pytest.raises(ValueError, match="subckt"):
        gen_macro.split_macro()


def test_instance_outside_every_block_is_refused(monkeypatch):
    original = gen_macro.macro
    monkeypatch.setattr(gen_macro, "macro", lambda: original().replace(
        ".ends bacsen", "xspare a b vdd vss spare\n.ends bacsen"))
    with pytest.raises(ValueError, match="xspare"):
        gen_macro.split_macro()
