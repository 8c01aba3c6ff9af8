import re
from pathlib import Path

import pytest

from test_offset import run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "column_loads.sp"
FIGURE = re.compile(r"^(load_\w+_ff) = (\S+)$", re.MULTILINE)

# known linear loads in fF on each port, unequal so that a swapped source shows
KNOWN = {"wl1": 1.5, "wl2": 3.0, "br": 4.5, "pre": 6.0, "sae": 12.0, "wd_en": 7.0, "din": 9.0}


def fake_cells(loads):
    column = [".subckt column bl blb " + " ".join(f"wl1_{i}" for i in range(16)) + " "
              + " ".join(f"wl2_{i}" for i in range(16)) + " " + " ".join(f"br_{i}" for i in range(16))
              + " pre_n sae dout vdd vss",
              f"c1 wl1_5 vss {loads['wl1']}f", f"c2 wl2_5 vss {loads['wl2']}f", f"c3 br_5 vss {loads['br']}f",
              f"c4 pre_n vss {loads['pre']}f", f"c5 sae vss {loads['sae']}f",
              "r1 bl vdd 1k", "r2 blb vdd 1k", "r3 dout vss 1k",
              ".subckt sense_amp vss", "r1 q vss 1k", "r2 q_n vss 1k", ".ends sense_amp", "xsense vss sense_amp",
              ".ends column"]
    driver = [".subckt write_driver d wd_en bl blb vdd vss",
              f"c1 wd_en vss {loads['wd_en']}f", f"c2 d vss {loads['din']}f", ".ends write_driver"]
    return column + driver


def deck(loads):
    body = BENCH.read_text().split("\n", 1)[1]
    body, count = re.subn(r"^\.include .*$", "", body, flags=re.MULTILINE)
    assert count == 1
    return "* column loads under test\n" + "\n".join(fake_cells(loads)) + "\n" + body


def test_known_loads_are_measured(tmp_path):
    code, output = run(tmp_path, deck(KNOWN))
    assert code == 0, output[-2000:]
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    expected = {f"load_{name}_ff": value for name, value in KNOWN.items()}
    assert figures.keys() == expected.keys(), output[-2000:]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02), name


def test_missing_load_gives_no_figure(tmp_path):
    loads = dict(KNOWN, sae=0)
    code, output = run(tmp_path, deck(loads))
    assert FIGURE.findall(output) == []
    assert code != 0 or "Error" in output
