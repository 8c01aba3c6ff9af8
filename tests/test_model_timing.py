import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_timing  # noqa: E402

BASE = {"t_clk_acc": 0.26, "t_settle": 0.54, "t_en_wl": 0.29, "t_wl_sae": 0.22, "i_read": 9.8e-05,
        "c_bitline": 3.2e-14, "dv_sense": 0.79, "t_sense_rise": 0.51, "t_sense_fall": 0.43,
        "tau_sense": 0.001, "dv_min": 0.072, "t_write": 0.31, "t_setup": 0.155, "t_hold": 0.543}


def write(path, pairs):
    path.write_text("".join(f"{name} {value}\n" for name, value in pairs))
    return path


def test_read_timing(tmp_path):
    assert model_timing.read_timing(write(tmp_path / "timing.txt", BASE.items())) == BASE


def test_missing_repeated_garbled_or_absent_timing_fails(tmp_path):
    with pytest.raises(model_timing.TimingError):
        model_timing.read_timing(write(tmp_path / "short.txt", list(BASE.items())[1:]))
    with pytest.raises(model_timing.TimingError):
        model_timing.read_timing(write(tmp_path / "twice.txt", [*BASE.items(), ("t_settle", 0.5)]))
    with pytest.raises(model_timing.TimingError):
        model_timing.read_timing(write(tmp_path / "word.txt", [*list(BASE.items())[1:], ("t_clk_acc", "fast")]))
    with pytest.raises(model_timing.TimingError):
        model_timing.read_timing(tmp_path / "absent.txt")


def test_typed_out_timing_loads_each_corner(tmp_path):
    # each corner gets its own settle delay, so a swapped set shows
    sets = {corner: dict(BASE, t_settle=0.1 * (index + 1)) for index, corner in enumerate(model_timing.CORNERS)}
    (tmp_path / "bacsen_timing.svh").write_text(model_timing.svh(sets, "a test"))
    (tmp_path / "probe.sv").write_text("""`timescale 1ns / 1ps
module probe;
    real t_clk_acc, t_settle, t_en_wl, t_wl_sae, i_read, c_bitline, dv_sense;
    real t_sense_rise, t_sense_fall, tau_sense, dv_min, t_write, t_setup, t_hold;
    `include "bacsen_timing.svh"
    string corners [6] = '{"tt", "ss", "ff", "sf", "fs", "nokit"};
    initial
        foreach (corners[index])
            if (load_corner(corners[index]))
                $display("%s %.3f", corners[index], t_settle);
            else
                $display("%s none", corners[index]);
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "probe.vvp"),
                    str(tmp_path / "probe.sv")], check=True)
    done = subprocess.run(["vvp", "-N", str(tmp_path / "probe.vvp")], capture_output=True, text=True, check=True)
    assert done.stdout.split("\n")[:6] == ["tt 0.100", "ss 0.200", "ff 0.300", "sf 0.400", "fs 0.500", "nokit none"]
