import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TIMING = CASES / "ctrl_timing.txt"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)
SOURCES = ["benches/ctrl_bench.sv", "benches/ctrl_bench.sh", "rtl/bacsen_model.sv", "rtl/bacsen_timing.svh",
           "rtl/bacsen_ctrl.sv"]


def copy_tree(folder, edits=()):
    """The bench and the rtl in a folder of their own, with (path, old, new) edits made once each."""
    for name in SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    for name, old, new in edits:
        text = (folder / name).read_text()
        assert text.count(old) == 1, f"{old!r} is not in {name} exactly once"
        (folder / name).write_text(text.replace(old, new))
    return folder


def run(folder, *arguments):
    variables = dict(os.environ, SIGNOFF_DIR=str(folder / "work"))
    try:
        done = subprocess.run(["sh", "benches/ctrl_bench.sh", *arguments], cwd=folder, capture_output=True,
                              text=True, timeout=120, env=variables)
    except subprocess.TimeoutExpired:
        pytest.fail("the bench ran past 120 s")
    return done.returncode, done.stdout, done.stderr


def figures(folder, *arguments):
    code, output, errors = run(folder, *arguments)
    assert code == 0, errors[-2000:]
    values = {name: int(value) for name, value in FIGURE.findall(output)}
    assert "failures" in values, output[-2000:]
    return values


def timing(folder, **values):
    """The typical set of the case file with some values replaced, as a plusarg."""
    lines = []
    for line in TIMING.read_text().splitlines():
        name = line.split()[0]
        lines.append(f"{name} {values.pop(name)}" if name in values else line)
    assert not values, f"no such timing names: {sorted(values)}"
    path = folder / "timing.txt"
    path.write_text("\n".join(lines) + "\n")
    return f"+bacsen_timing={path}"


def test_clean_run(tmp_path):
    values = figures(copy_tree(tmp_path))
    assert values["failures"] == 0
    assert values["controller_failures"] == values["dout_failures"] == values["memory_failures"] == 0
    assert values["cycles"] > 4000
    assert values["reads"] > 1000 and values["writes"] > 1000
    # four unwritten words, ten reads after window cases, the cut read and the two words of the
    # cut write, sixteen after the address moved on a write
    assert values["unknown_reads"] == 33


def test_other_seed_and_timing_file(tmp_path):
    values = figures(copy_tree(tmp_path), "+seed=7", timing(tmp_path))
    assert values["seed"] == 7
    assert values["failures"] == 0


# the gate from the registered enable, caught by the model's outputs as well as at the controller
def test_registered_enable_is_caught(tmp_path):
    folder = copy_tree(tmp_path)
    patch = ROOT / "tests" / "faults" / "ctrl_gate_registered_enable.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder, check=True)
    values = figures(folder)
    assert values["controller_failures"] > 100
    assert values["dout_failures"] > 100
    assert values["memory_failures"] > 100


# read access against the specification's 3.0 ns: 2.90 ns passes, 3.10 ns fails
@pytest.mark.parametrize("sense_ns, caught", [(1.57, False), (1.77, True)])
def test_late_dout_is_caught(tmp_path, sense_ns, caught):
    values = figures(copy_tree(tmp_path), timing(tmp_path, t_sense_rise=sense_ns, t_sense_fall=sense_ns - 0.03))
    assert (values["dout_failures"] > 0) == caught
    assert values["memory_failures"] == 0


# a write that ends after clk falls (5.11 ns) is lost, one that ends at 4.91 ns is not
@pytest.mark.parametrize("write_ns, caught", [(3.8, False), (4.0, True)])
def test_lost_write_is_caught(tmp_path, write_ns, caught):
    values = figures(copy_tree(tmp_path), timing(tmp_path, t_write=write_ns))
    assert (values["memory_failures"] > 0) == caught


# a model that ignores the window keeps known data where the bench expects unknown
def test_ignored_window_is_caught(tmp_path):
    folder = copy_tree(tmp_path, [("rtl/bacsen_model.sv", "                corrupt();\n", "                ;\n")])
    values = figures(folder)
    assert values["dout_failures"] > 0
    assert values["memory_failures"] > 0


def test_dout_moving_without_a_read_is_caught(tmp_path):
    folder = copy_tree(tmp_path, [("rtl/bacsen_model.sv", "            else if (rd)\n",
                                   "            if (rd || wr)\n")])
    values = figures(folder)
    assert values["dout_failures"] > 0


# a controller that ignores rst_n runs the accesses requested in reset
def test_access_in_reset_is_caught(tmp_path):
    latches = [f"{indent}.D({d}),\n{indent}.GATE(capture_open),\n{indent}.RESET_B(rst_n),"
               for indent, d in ((" " * 12, "addr_held[i]"), (" " * 12, "din_held[i]"), (" " * 8, "rd_next"),
                                 (" " * 8, "wr_next"))]
    edits = [("rtl/bacsen_ctrl.sv", latch, latch.replace("RESET_B(rst_n)", "RESET_B(1'b1)")) for latch in latches]
    edits.append(("rtl/bacsen_ctrl.sv", "        .B(rst_n),\n", "        .B(1'b1),\n"))
    folder = copy_tree(tmp_path, edits)
    values = figures(folder)
    assert values["memory_failures"] > 0
    assert values["controller_failures"] > 0


# runs that must withhold the figure
@pytest.mark.parametrize("arguments", [
    pytest.param([f"+bacsen_timing={CASES / 'ctrl_timing_garbled.txt'}"], id="garbled_timing"),
    pytest.param([f"+bacsen_timing={CASES / 'no_such_timing.txt'}"], id="missing_timing"),
])
def test_bad_timing_gives_no_figure(tmp_path, arguments):
    code, output, errors = run(copy_tree(tmp_path), *arguments)
    assert code != 0
    assert "failures" not in output


def test_window_that_does_not_fit_gives_no_figure(tmp_path):
    code, output, errors = run(copy_tree(tmp_path), timing(tmp_path, t_hold=2.5))
    assert code != 0
    assert "failures" not in output


def test_missing_model_gives_no_figure(tmp_path):
    folder = copy_tree(tmp_path)
    (folder / "rtl" / "bacsen_model.sv").unlink()
    code, output, errors = run(folder)
    assert code != 0
    assert "cannot read" in errors
    assert "failures" not in output


def test_crash_gives_no_figure(tmp_path):
    folder = copy_tree(tmp_path, [("benches/ctrl_bench.sv", "        // wait for the last check\n",
                                   "        $fatal(1, \"planted stop\");\n")])
    code, output, errors = run(folder)
    assert code != 0
    assert "failures" not in output


# an en or we move inside the window loses nothing where the other holds the access away from it
def test_window_moves_that_cannot_access(tmp_path):
    values = figures(copy_tree(tmp_path))
    assert values["failures"] == 0
