import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decoder64_check as check  # noqa: E402

VDD = 1.8
PERIOD = 6.0
FIRST = 4.0
CYCLES = 2 * check.ROWS
RAMP = 0.1

# edges of one clean access in ns after acc starts to rise; 50% points fall mid-ramp
ACC = (0.0, 3.0)
EN_S = (0.15, 3.15)
READ_WL = 0.6
WRITE_WL = 1.2
WRITE_WL_OFF = 3.3
DONE = (1.5, 4.0)
SAE = (1.7, 3.2)
CLOSE = 2.0
BRIDGE = (0.4, 2.5)
WD_EN = (0.5, 3.6)
PRE_N = (0.2, 4.5)
INPUT_CHANGE = -1.0


def accesses():
    """Cycle c is a write of word c div 2 on even c and a read of it on odd c, as in the bench."""
    return [("write" if c % 2 == 0 else "read", c // 2) for c in range(CYCLES)]


def ramps(points, start, level):
    points.append((start, None))
    points.append((start + RAMP, level))


def synthetic(sae_delay=None, close=None, stray=None, missing=None, pre_n=PRE_N):
    """Breakpoints of every saved node over the 128 accesses.

    sae_delay and close map a cycle to its own done-to-sae or sae-to-close time; stray is
    (cycle, line, volts) for a pulse on a line that must rest; missing is (cycle, line) for a
    selected line that stays where it is."""
    sae_delay, close = sae_delay or {}, close or {}
    lines = {name: [] for name in check.INPUTS + check.checked_lines()}
    for index, (command, row) in enumerate(accesses()):
        start = FIRST + index * PERIOD

        def pulse(name, rise, fall, high=VDD, low=0.0):
            if missing and missing == (index, name):
                return
            ramps(lines[name], start + rise, high)
            ramps(lines[name], start + fall, low)

        change = start + INPUT_CHANGE
        for bit in range(check.ADDRESS_BITS):
            ramps(lines[f"addr_q{bit}"], change, VDD * ((row >> bit) & 1))
        ramps(lines["rd"], change, VDD * (command == "read"))
        ramps(lines["wr"], change, VDD * (command == "write"))
        pulse("acc", *ACC)
        pulse("xdut.en_s", *EN_S)
        pulse("pre_n", *pre_n)
        if command == "read":
            sae = DONE[0] + sae_delay.get(index, SAE[0] - DONE[0])
            shut = sae + close.get(index, CLOSE - SAE[0])
            for name in (f"wl1_{row}", f"wl2_{row}", "rwl"):
                pulse(name, READ_WL, shut)
            pulse("done", *DONE)
            pulse("sae", sae, SAE[1])
        else:
            for name in (f"wl1_{row}", f"wl2_{row}"):
                pulse(name, WRITE_WL, WRITE_WL_OFF)
            pulse(f"br_{row}", BRIDGE[0], BRIDGE[1], high=0.0, low=VDD)
            pulse("wd_en", *WD_EN)
        if stray and stray[0] == index:
            _, name, volts = stray
            resting = VDD if name.startswith("br_") else 0.0
            ramps(lines[name], start + 1.0, resting + volts)
            ramps(lines[name], start + 1.5, resting)
    times = {0.0, FIRST + CYCLES * PERIOD}
    for points in lines.values():
        times.update(time for time, _ in points)
    axis = np.array(sorted(times)) * 1e-9
    waves = {}
    for name, points in lines.items():
        resting = VDD if name.startswith("br_") or name == "supply" else 0.0
        waves[name] = breakpoints(axis, points, resting)
    return axis, waves


def breakpoints(axis, points, resting):
    """A wave that holds its level until each ramp's start and reaches the new level at its end."""
    times, values, level = [0.0], [resting], resting
    for time, new in points:
        if new is None:
            times.append(time * 1e-9)
            values.append(level)
        else:
            times.append(time * 1e-9)
            values.append(new)
            level = new
    return np.interp(axis, times, values)


def write_run(folder, axis, waves, garble=None):
    for group in check.GROUPS:
        names = check.columns(group)
        header = "time " + " ".join(f"v({name})" for name in names)
        data = np.column_stack([axis] + [waves[name] for name in names])
        text = header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in data) + "\n"
        if garble == group:
            text = text.replace("e-", "x-", 5)
        (folder / f"decoder64_{group}.txt").write_text(text)
    return folder


def run(tmp_path, **plants):
    return check.check(*check.read_run(write_run(tmp_path, *synthetic(**plants))))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run(tmp_path_factory.mktemp("clean"))


# known answer: a clean run has nothing wrong, and its stages are those planted
def test_clean_run(clean):
    assert clean["rows_wrong"] == 0
    assert clean["cycles"] == CYCLES
    assert clean["sae_after_done_ns"] == pytest.approx(SAE[0] - DONE[0])
    assert clean["wl_close_after_sae_ns"] == pytest.approx(CLOSE - SAE[0])
    assert clean["acc_en_s_ns"] == pytest.approx(EN_S[0] - ACC[0])
    assert clean["en_s_wl1_read_ns"] == pytest.approx(READ_WL - EN_S[0])
    assert clean["en_s_wl1_write_ns"] == pytest.approx(WRITE_WL - EN_S[0])
    assert clean["wd_en_wl1_ns"] == pytest.approx(WRITE_WL - WD_EN[0])
    assert clean["wl1_br_release_ns"] == pytest.approx(BRIDGE[1] - WRITE_WL)
    assert clean["pre_n_to_inputs_ns"] == pytest.approx(PERIOD + INPUT_CHANGE - PRE_N[1])


# inputs that change while pre_n is still high do not drive the decoder as the macro does
def test_inputs_before_pre_n_falls_fail(tmp_path):
    with pytest.raises(check.CheckError):
        run(tmp_path, pre_n=(PRE_N[0], PERIOD + INPUT_CHANGE + 0.2))


# an unselected word line at 0.3 V, above 10% of vdd, and a bridge line that dips 0.3 V
@pytest.mark.parametrize("line", ["wl1_5", "br_40"])
def test_stray_line_counted(tmp_path, line):
    assert run(tmp_path, stray=(20, line, 0.3 if line.startswith("wl") else -0.3))["rows_wrong"] == 1


# 0.1 V is within 10% of vdd and counts nothing
def test_small_disturbance_not_counted(tmp_path):
    assert run(tmp_path, stray=(20, "wl2_7", 0.1))["rows_wrong"] == 0


# rwl and sae must stay low in a write (cycle 20), wd_en in a read (cycle 21)
@pytest.mark.parametrize("cycle, line", [(20, "rwl"), (20, "sae"), (21, "wd_en")])
def test_strobe_in_wrong_command_counted(tmp_path, cycle, line):
    assert run(tmp_path, stray=(cycle, line, 1.0))["rows_wrong"] == 1


# cycle 21 reads word 10 and cycle 20 writes it
@pytest.mark.parametrize("cycle, line", [(21, "wl2_10"), (21, "rwl"), (20, "br_10"), (20, "wd_en"), (20, "wl1_10")])
def test_missing_selected_line_counted(tmp_path, cycle, line):
    assert run(tmp_path, missing=(cycle, line))["rows_wrong"] == 1


# the latest sae after done and the earliest close are the worst, wherever they fall
@pytest.mark.parametrize("late, early", [(1, 127), (127, 1)])
def test_worst_in_both_orders(tmp_path, late, early):
    result = run(tmp_path, sae_delay={late: 0.35, early: 0.05}, close={late: 0.6, early: 0.12})
    assert result["sae_after_done_ns"] == pytest.approx(0.35)
    assert result["wl_close_after_sae_ns"] == pytest.approx(0.12)
    assert result["wl_close_after_sae_max_ns"] == pytest.approx(0.6)


# a read that closes its word lines before sae gives a negative margin
def test_close_before_sae_is_negative(tmp_path):
    assert run(tmp_path, close={41: -0.3})["wl_close_after_sae_ns"] == pytest.approx(-0.3)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, *synthetic())
    (tmp_path / "decoder64_br.txt").unlink()
    with pytest.raises(check.CheckError):
        check.read_run(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, *synthetic(), garble="wl2")
    with pytest.raises(check.CheckError):
        check.read_run(tmp_path)


def test_short_run_fails(tmp_path):
    axis, waves = synthetic()
    keep = axis < (FIRST + 100 * PERIOD) * 1e-9
    write_run(tmp_path, axis[keep], {name: wave[keep] for name, wave in waves.items()})
    with pytest.raises(check.CheckError):
        check.check(*check.read_run(tmp_path))


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert check.main() == 1
    assert "rows_wrong" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert check.main() == 0
    out = capsys.readouterr().out
    assert "rows_wrong = 0\n" in out
    value = float(out.split("sae_after_done_ns = ")[1].split()[0])
    assert math.isfinite(value)
