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


def stand_in(cycles, first, missing=None, stuck_bit=None):
    ports = "clk rst_n en we " + " ".join(f"addr{i}" for i in range(4)) + " "
    ports += " ".join(f"din{i}" for i in range(bench.BITS)) + " " + " ".join(f"dout{i}" for i in range(bench.BITS))
    lines = bench.wrap(f".subckt bacsen_split {ports} vdd vss")
    for block in BLOCKS:
        node = "vdd" if block == missing else f"vdd_{block}"
        if block != missing:
            lines.append(f"{gen_macro.supply_source(block)} vdd {node} 0")
        energies = {"read": READ[block], "write": WRITE[block]}
        lines += bench.wrap(f"i{block} {node} vss {pulses(cycles, energies, first)}")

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
    for col in range(bench.BITS):
        lines += bench.wrap(f"xcol{col} " + " ".join("cells" for _ in range(bench.ROWS)) + " column")
        lines += [f"rbl{col} bl_{col} vdd 1k", f"rblb{col} blb_{col} vdd 1k"]
    lines += [".ends bacsen_split", ""]
    return "\n".join(lines)


def deck(cycles, warmup, **faults):
    lines = bench.power_deck(cycles, warmup).split("\n")
    body = [line for line in lines[1:] if not line.startswith(".include")]
    top = [lines[0], f".param vdd={VDD}", f".include {CASES / 'pattern_cells.spice'}",
           stand_in(cycles, 1 + 2 * warmup, **faults)]
    # every source is piecewise linear and its corners are breakpoints, so a coarse step reads the same
    body = [re.sub(r"^\.tran \S+", ".tran 0.5n", line) for line in body]
    return "\n".join(top + body)


def simulate(folder, cycles=None, warmup=0, **faults):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    cycles = cycles or bench.power_cycles()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck(cycles, warmup, **faults))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    return dict((match[1], float(match[2])) for match in map(FIGURE.match, log.split("\n")) if match)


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


def test_missing_ammeter_withholds_every_figure(tmp_path):
    figures = simulate(tmp_path, missing="decoder")
    assert figures["unmeasured"] > 0
    assert "avg_mw" not in figures
    assert not any(name.startswith("energy_") for name in figures)


def test_failed_read_withholds_every_figure(tmp_path):
    figures = simulate(tmp_path, stuck_bit=0)
    assert figures["read_errors"] > 0
    assert "avg_mw" not in figures and "split_mw" not in figures


def test_window_of_unequal_pairs_is_refused():
    cycles = bench.power_cycles()[:-1]
    with pytest.raises(ValueError):
        bench.power_deck(cycles)


def test_split_netlist_is_the_macro_with_its_ammeters():
    split = gen_macro.split_macro()
    for block in BLOCKS:
        assert f"{gen_macro.supply_source(block)} vdd vdd_{block} 0" in split
    # without the ammeters and with every block back on vdd, the cards are the macro's own
    def cards(text):
        joined = re.sub(r"\n\+ ", " ", text)
        return [line.split() for line in joined.split("\n") if line and not line.startswith("*")]
    plain = [[re.sub(r"^vdd_\w+$", "vdd", word) for word in card] for card in cards(split)
             if not card[0].startswith("vsupply_")]
    plain = [["bacsen" if word == "bacsen_split" else word for word in card] for card in plain]
    assert plain == cards(gen_macro.macro())
    assert (ROOT / "circuits" / "bacsen_split.spice").read_text() == split


def test_instance_outside_every_block_is_refused(monkeypatch):
    original = gen_macro.macro
    monkeypatch.setattr(gen_macro, "macro", lambda: original().replace(
        ".ends bacsen", "xspare a b vdd vss spare\n.ends bacsen"))
    with pytest.raises(ValueError, match="xspare"):
        gen_macro.split_macro()
