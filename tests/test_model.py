import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# capacitance from a resistance and a step

def test_rising_step_gives_capacitance():
    # 10 fF through 100 kohm reaches half of the step after RC ln 2
    time = 100e3 * 10e-15 * math.log(2)
    assert model.step_capacitance(100e3, time, 0.0, 0.9, 1.8) == pytest.approx(10e-15, rel=1e-9)


def test_falling_step_gives_capacitance():
    # the bit line falls 0.4 V from 1.8 V toward 0 through 20 kohm
    time = 20e3 * 30e-15 * math.log(1.8 / 1.4)
    assert model.step_capacitance(20e3, time, 1.8, 1.4, 0.0) == pytest.approx(30e-15, rel=1e-9)


def test_crossing_outside_the_step_fails():
    with pytest.raises(model.MeasureError):
        model.step_capacitance(20e3, 1e-10, 1.8, 1.4, 1.6)
    with pytest.raises(model.MeasureError):
        model.step_capacitance(20e3, -1e-10, 0.0, 0.9, 1.8)


# read current and latch time constant

def test_read_current_from_the_differential():
    # 30 fF opened by 0.6 V in 0.2 ns is 90 uA
    assert model.read_current(30e-15, 0.0, 0.6, 0.2e-9) == pytest.approx(90e-6)


def test_read_current_of_the_wrong_sign_fails():
    with pytest.raises(model.MeasureError):
        model.read_current(30e-15, 0.6, 0.0, 0.2e-9)
    with pytest.raises(model.MeasureError):
        model.read_current(30e-15, 0.0, 0.6, 0.0)


def test_regeneration_tau():
    # halving the differential adds tau ln 2
    tau = 0.05
    assert model.regeneration_tau(0.40, 0.6, 0.40 + tau * math.log(2), 0.3) == pytest.approx(tau)


def test_regeneration_tau_needs_the_larger_differential_first():
    with pytest.raises(model.MeasureError):
        model.regeneration_tau(0.43, 0.3, 0.40, 0.6)
    with pytest.raises(model.MeasureError):
        model.regeneration_tau(0.43, 0.6, 0.40, 0.3)


def test_sense_figures_keep_each_edge():
    # falling reads 1 and 3, rising reads 2 and 4; at one differential the ln term vanishes
    found = {"delay_1": 0.40, "diff_1": 0.6, "delay_3": 0.40 + 0.02 * math.log(2), "diff_3": 0.3,
             "delay_2": 0.50, "diff_2": 0.6, "delay_4": 0.50 + 0.04 * math.log(2), "diff_4": 0.3}
    sense = model.sense_figures(found)
    assert sense["t_sense_fall"] == pytest.approx(0.40)
    assert sense["t_sense_rise"] == pytest.approx(0.50)
    assert sense["tau_sense"] == pytest.approx(0.03)
    assert sense["dv_sense"] == pytest.approx(0.6)


# log parsing

def test_figures_read_once_each():
    text = "t_settle = 0.5388\nt_en_wl = 0.29008\n"
    assert model.figures(text, ["t_settle", "t_en_wl"]) == {"t_settle": 0.5388, "t_en_wl": 0.29008}


def test_missing_garbled_or_repeated_figures_fail():
    with pytest.raises(model.MeasureError):
        model.figures("t_settle = 0.5\n", ["t_settle", "t_en_wl"])
    with pytest.raises(model.MeasureError):
        model.figures("t_settle = \n", ["t_settle"])
    with pytest.raises(model.MeasureError):
        model.figures("t_settle = 0.5\nt_settle = 0.6\n", ["t_settle"])
    with pytest.raises(model.MeasureError):
        model.figures("t_settle = nan\n", ["t_settle"])


def test_bench_cells_skip_what_the_netlist_holds():
    kit = ".subckt a x y\nr1 x y 1\n.ends a\n.subckt b x y\nr1 x y 2\n.ends b\n"
    text = model.bench_cells(kit, ".subckt a x y\n.ends a\n", names=["a", "b"])
    assert ".subckt b" in text and ".subckt a" not in text
    with pytest.raises(model.MeasureError):
        model.bench_cells(kit, "", names=["c"])


# line loads on plain capacitors

def capacitor_load(values):
    def load(line, pin, node):
        return [f"cknown_{line} {node} 0 {values[line]:g}"]
    return load


def test_line_loads_of_known_capacitors(tmp_path):
    values = {"wl1": 2e-15, "wl2": 4e-15, "br": 5e-15, "sae": 20e-15, "pre_n": 6e-15, "bl": 30e-15}
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("\n")
    (tmp_path / "bench_cells.spice").write_text("\n")
    deck = model.loads_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), capacitor_load(values))
    log = model.run_deck(tmp_path, "loads", deck)
    loads = model.line_loads(log)
    for line, value in values.items():
        assert loads[line] == pytest.approx(value, rel=0.03), line


# the model on a known timing set

TIMING = {"t_clk_acc": 0.3, "t_settle": 0.5, "t_en_wl": 0.3, "t_wl_sae": 0.2, "i_read": 90e-6,
          "c_bitline": 30e-15, "dv_sense": 0.6, "t_sense_rise": 0.6, "t_sense_fall": 0.4, "tau_sense": 0.05,
          "dv_min": 0.072, "t_write": 0.3, "t_setup": 0.155, "t_hold": 0.543}


def run_model(tmp_path, timing):
    path = tmp_path / "timing.txt"
    path.write_text("".join(f"{name} {value:.6g}\n" for name, value in timing.items()))
    return model.model_access(tmp_path, path)


def test_model_access_is_the_sum_of_the_stages(tmp_path):
    # 90 uA for 0.2 ns into 30 fF is the 0.6 V of dv_sense, so the slower edge adds 0.6 ns
    result = run_model(tmp_path, TIMING)
    assert result["read_access_ns"] == pytest.approx(0.3 + 0.5 + 0.3 + 0.2 + 0.6, abs=0.002)
    assert result["read_errors"] == 0
    assert result["reads"] == 16


def test_model_access_takes_the_slower_edge_either_way(tmp_path):
    swapped = dict(TIMING, t_sense_rise=0.4, t_sense_fall=0.6)
    assert run_model(tmp_path, swapped)["read_access_ns"] == pytest.approx(1.9, abs=0.002)


def test_model_sense_delay_follows_the_differential(tmp_path):
    # half the read current halves the differential and adds tau ln 2
    weak = dict(TIMING, i_read=45e-6)
    assert run_model(tmp_path, weak)["read_access_ns"] == pytest.approx(1.9 + 0.05 * math.log(2), abs=0.002)


def test_model_reads_fail_below_the_least_differential(tmp_path):
    starved = dict(TIMING, i_read=5e-6)
    assert run_model(tmp_path, starved)["read_errors"] > 0


def test_model_refuses_an_incomplete_timing_file(tmp_path):
    partial = dict(TIMING)
    del partial["t_settle"]
    with pytest.raises(model.MeasureError):
        run_model(tmp_path, partial)


def test_model_refuses_a_garbled_timing_file(tmp_path):
    (tmp_path / "timing.txt").write_text((CASES / "ctrl_timing_garbled.txt").read_text())
    with pytest.raises(model.MeasureError):
        model.model_access(tmp_path, tmp_path / "timing.txt")


def test_write_timing_needs_every_name(tmp_path):
    with pytest.raises(model.MeasureError):
        model.write_timing(tmp_path / "timing.txt", {"t_settle": 0.5})


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) != 0


def test_bench_refuses_an_unknown_process(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    assert model.main([]) == 1


# input setup and hold from the row deck's figures

ROW = {"t_capture": 1.0, "t_settle": 0.2, "t_clk_en": 0.7, "t_latch": 0.9, "t_close": 0.25}


def test_setup_from_the_latch_when_it_closes_first():
    # through the latch before it closes: 0.9 - 0.25; ahead of en_s by the pair: 1.0 + 0.2 - 0.7
    assert model.input_window(ROW) == pytest.approx((0.65, 0.25))


def test_setup_from_en_s_when_the_predecoder_is_slower():
    row = dict(ROW, t_capture=1.4)
    assert model.input_window(row) == pytest.approx((0.9, 0.25))


def test_hold_follows_the_closing_gate():
    row = dict(ROW, t_close=0.4)
    setup, hold = model.input_window(row)
    assert (setup, hold) == pytest.approx((0.5, 0.4))


@pytest.mark.parametrize("edit", [{"t_close": -0.1}, {"t_latch": 0.0}, {"t_capture": float("nan")}])
def test_window_from_bad_figures_fails(edit):
    with pytest.raises(model.MeasureError):
        model.input_window(dict(ROW, **edit))


def test_window_without_a_figure_fails():
    row = dict(ROW)
    del row["t_clk_en"]
    with pytest.raises(model.MeasureError):
        model.input_window(row)


# driver sizes taken from the decoder

def test_sae_driver_follows_the_decoder():
    assert [model.decoder_sizes(name) for name in ("xad1", "xad2", "xad3")] == ["wn=1 wp=2", "wn=2 wp=4",
                                                                               "wn=5.5 wp=11"]


def test_word_line_driver_follows_the_decoder():
    assert model.word_line_driver("w", "in", "out") == ["xw_a in w_mid vdd 0 dec_inv wn=0.5 wp=1",
                                                        "xw_b w_mid out vdd 0 dec_inv wn=1.5 wp=3"]


def test_unknown_decoder_card_fails():
    with pytest.raises(ValueError, match="no inverter card"):
        model.decoder_sizes("xnone")


def test_variant_takes_its_own_sae_driver_and_the_shared_row_driver():
    model.configure(64)
    try:
        assert model.decoder_sizes("xad3") == "wn=5.5 wp=11"
        assert model.decoder_sizes("xw1b") == "wn=1.5 wp=3"
    finally:
        model.configure(16)


def test_bench_refuses_an_unknown_row_count(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    try:
        assert model.main(["--rows", "32"]) == 1
    finally:
        model.configure(16)


def test_supply_is_renamed_but_not_its_parameter():
    deck = "vdd vdd 0 {vdd}\nx1 a b vdd 0 inv\nv1 s 0 pwl(0 {0*vdd} 1n {1*vdd})\nlet half = v(vdd)[0] / 2\n"
    renamed = model.supply_renamed(deck)
    assert renamed == ("vpwr vpwr 0 {vdd}\nx1 a b vpwr 0 inv\nv1 s 0 pwl(0 {0*vdd} 1n {1*vdd})\n"
                       "let half = v(vpwr)[0] / 2\n")
