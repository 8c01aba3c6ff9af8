#!/usr/bin/env python3
"""Read static noise margin of the bitcell, from Seevinck's series noise sources ramped in a transient."""

import math
import os
import re
import subprocess
import sys
from itertools import accumulate
from pathlib import Path

# halving the ramp to 800 ns moves the ss figure by 3 mV, and the slower the ramp the more the bridged high node creeps
RAMP_NS = 1600
RAMP_START_NS = 12
STEP_PS = 50
SAVED = ("a", "b", "ga", "gb", "xcell.q", "xcell.qb")
BUTTERFLY_STEP_MV = 2
BUTTERFLY_SAVED = ("sweep", "a", "b")


class MeasureError(Exception):
    pass


def seevinck_cell(netlist):
    """The bitcell with its inverter gates cut from a and b and brought out as ga and gb."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(r"(?ims)^\.subckt\s+bitcell\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise MeasureError("the netlist holds no subcircuit bitcell")
    ports, body = found[1].split(), found[2]
    if ports != ["bl", "blb", "wl1", "wl2", "br", "vdd", "vss"]:
        raise MeasureError(f"bitcell has the ports {' '.join(ports)}")
    lines, gates = [], {"a": 0, "b": 0}
    for line in body.split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "x" and len(words) > 5 and words[2] in gates:
            gates[words[2]] += 1
            words[2] = "g" + words[2]
        lines.append(" ".join(words))
    if gates != {"a": 2, "b": 2}:
        raise MeasureError(f"expected two inverter gates on each of a and b, found {gates}")
    head = ".subckt bitcell_seevinck bl blb wl1 wl2 br vdd vss a b ga gb"
    return "\n".join([head, *lines, ".ends bitcell_seevinck", ""])


def deck(stored, header, kit_cells, ramp_ns=RAMP_NS):
    high, low = ("vdd", "0") if stored else ("0", "vdd")
    # stored 1: inverter a sees its input lowered and inverter b its input raised
    sign = 1 if stored else -1
    start, stop = RAMP_START_NS, RAMP_START_NS + ramp_ns
    end = stop + 2
    return f"""* read static noise margin after writing q = {stored}
.include "{header}"
.include "{kit_cells}"
.include "seevinck.spice"

vdd vdd 0 {{vdd}}

* control edges
vpre pre_source 0 pwl(0 0 1n 0 1.05n {{vdd}} 8n {{vdd}} 8.05n 0)
vwd wd_source 0 pwl(0 {{vdd}} 1.2n {{vdd}} 1.25n 0 7.8n 0 7.85n {{vdd}})
vbr br_source 0 pwl(0 {{vdd}} 1.5n {{vdd}} 1.55n 0 5n 0 5.05n {{vdd}})
vwl wl_source 0 pwl(0 0 2.5n 0 2.55n {{vdd}} 6.5n {{vdd}} 6.55n 0 10n 0 10.05n {{vdd}})
xpre_buffer pre_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xwd_buffer wd_source 0 0 vdd vdd wd_b sky130_fd_sc_hd__buf_2
xbr_buffer br_source 0 0 vdd vdd br sky130_fd_sc_hd__buf_4
xwl1_buffer wl_source 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_4
xwl2_buffer wl_source 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_4

* row lines carry fifteen more cells and their wire
cwl1 wl1 0 20f
cwl2 wl2 0 20f
cbr br 0 30f

* write drivers, then the precharge pfets hold the bit lines in the read
xbl_driver {high} wd_b 0 0 vdd vdd bl sky130_fd_sc_hd__ebufn_2
xblb_driver {low} wd_b 0 0 vdd vdd blb sky130_fd_sc_hd__ebufn_2
xbl_precharge bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb_precharge blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbl bl 0 30f
cblb blb 0 30f

* cell and noise sources
xcell bl blb wl1 wl2 br vdd 0 a b ga gb bitcell_seevinck
vnoise_a a ga pwl(0 0 {start}n 0 {stop}n {{{sign} * vdd / 2}})
vnoise_b gb b pwl(0 0 {start}n 0 {stop}n {{{sign} * vdd / 2}})

* start from the complement so that the write must flip the cell
.ic v(xcell.q)={low} v(xcell.qb)={high} v(a)={low} v(b)={high} v(ga)={low} v(gb)={high} v(bl)={{vdd}} v(blb)={{vdd}}

.save {' '.join(f'v({name})' for name in SAVED)}
.control
set wr_singlescale
set wr_vecnames
tran {STEP_PS}p {end}n
wrdata snm_q{stored}.txt {' '.join(f'v({name})' for name in SAVED)}
.endc
.end
"""


def read_waveforms(path, names=SAVED, scale="time"):
    """Columns of an ngspice wrdata file with a header, as a dict of lists keyed by node."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [word.lower() for word in rows[0]]
    wanted = [*([scale] if scale else []), *(f"v({name})" for name in names)]
    if missing := [name for name in wanted if name not in header]:
        raise MeasureError(f"{path} lacks the columns {' '.join(missing)}")
    columns = {name: [] for name in wanted}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} columns, not {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number} is not finite")
        for name in wanted:
            columns[name].append(values[header.index(name)])
    return columns


def flip_voltage(noise, q, qb, stored, start=0):
    """Noise voltage at which q - qb first leaves the sign of the stored value, by linear interpolation."""
    if not len(noise) == len(q) == len(qb) or len(noise) < 2:
        raise MeasureError("the waveforms differ in length or are empty")
    if not 0 <= start < len(noise):
        raise MeasureError("the ramp starts outside the waveform")
    sense = 1 if stored else -1
    split = [sense * (high - low) for high, low in zip(q, qb)]
    if split[start] <= 0:
        raise MeasureError(f"the cell does not hold {stored} when the ramp starts, so the write failed")
    for index in range(start + 1, len(split)):
        if split[index] <= 0:
            share = split[index - 1] / (split[index - 1] - split[index])
            return noise[index - 1] + share * (noise[index] - noise[index - 1])
    raise MeasureError(f"the cell holding {stored} never flipped within the ramp")


def read_snm(margins):
    """The smaller of the two margins, and which stored value gave it."""
    if set(margins) != {0, 1}:
        raise MeasureError("a margin is needed for each stored value")
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def margin_mv(path, stored, ramp_start_s):
    waves = read_waveforms(path)
    if stored:
        noise = [raised - node for raised, node in zip(waves["v(gb)"], waves["v(b)"])]
    else:
        noise = [raised - node for raised, node in zip(waves["v(ga)"], waves["v(a)"])]
    start = next((index for index, time in enumerate(waves["time"]) if time >= ramp_start_s), None)
    if start is None:
        raise MeasureError(f"{path} ends before the ramp")
    return 1000 * flip_voltage(noise, waves["v(xcell.q)"], waves["v(xcell.qb)"], stored, start)


def simulate(folder, stored, header, kit_cells, ramp_ns):
    name = f"snm_q{stored}"
    (folder / f"{name}.sp").write_text(deck(stored, header, kit_cells, ramp_ns))
    (folder / f"{name}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    if done.returncode or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", log):
        raise MeasureError(f"ngspice failed on {name}.sp, see {folder / name}.log")
    return margin_mv(folder / f"{name}.txt", stored, RAMP_START_NS * 1e-9)


def butterfly_deck(header, kit_cells, vdd, step_mv=BUTTERFLY_STEP_MV):
    stop = f"{vdd:g}"
    return f"""* read butterfly of the bitcell, both half cells swept in dc
.include "{header}"
.include "{kit_cells}"
.include "seevinck.spice"

vdd vdd 0 {{vdd}}

* row lines and precharge on, write drivers off
vrow row_source 0 {{vdd}}
vpre pre_source 0 0
xpre_buffer pre_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xwd_buffer row_source 0 0 vdd vdd wd_b sky130_fd_sc_hd__buf_2
xbr_buffer row_source 0 0 vdd vdd br sky130_fd_sc_hd__buf_4
xwl1_buffer row_source 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_4
xwl2_buffer row_source 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_4
xbl_driver vdd wd_b 0 0 vdd vdd bl sky130_fd_sc_hd__ebufn_2
xblb_driver 0 wd_b 0 0 vdd vdd blb sky130_fd_sc_hd__ebufn_2
xbl_precharge bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb_precharge blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* both inverter gates on one sweep; with the loop cut the two half cells do not interact
vsweep sweep 0 0
xcell bl blb wl1 wl2 br vdd 0 a b sweep sweep bitcell_seevinck

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 {stop} {step_mv / 1000:g}
wrdata butterfly.txt {' '.join(f'v({name})' for name in BUTTERFLY_SAVED)}
.endc
.end
"""


def crossing_positions(x, y):
    """Position of each point along the diagonal direction, x - y, which must rise strictly."""
    position = [left - right for left, right in zip(x, y)]
    if any(later <= earlier for earlier, later in zip(position, position[1:])):
        raise MeasureError("a transfer curve is not falling, so it is no inverter")
    return position


def interpolate(points, at):
    """Piecewise linear value of points [(position, value)] at each position of at."""
    values, index = [], 0
    for where in at:
        while index < len(points) - 2 and points[index + 1][0] < where:
            index += 1
        (left, low), (right, high) = points[index], points[index + 1]
        values.append(low + (high - low) * (where - left) / (right - left))
    return values


def butterfly_squares(sweep, out_one, out_two):
    """Largest squares in the two lobes of a butterfly, by Seevinck's diagonal method.

    Half cell one maps sweep to out_one and is drawn as (sweep, out_one); half cell two maps sweep to
    out_two and is drawn mirrored, as (out_two, sweep). Along each line x - y = c the side of the
    square between the curves is the difference of their x. Returns (x, y, side) of the lower-left
    corner and the side for the upper-left and the lower-right lobe, in volts; a lobe that is missing
    gives a side of zero or less."""
    if not len(sweep) == len(out_one) == len(out_two) or len(sweep) < 3:
        raise MeasureError("the transfer curves differ in length or are too short")
    if not all(math.isfinite(value) for value in (*sweep, *out_one, *out_two)):
        raise MeasureError("a transfer curve is not finite")
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise MeasureError("the sweep does not rise")
    one = list(zip(crossing_positions(sweep, out_one), sweep))
    mirrored = list(out_two[::-1]), list(sweep[::-1])
    two = list(zip(crossing_positions(*mirrored), mirrored[0]))
    start, stop = max(one[0][0], two[0][0]), min(one[-1][0], two[-1][0])
    if stop <= start:
        raise MeasureError("the transfer curves do not overlap")
    grid = sorted({start, stop, *(c for c, _ in one + two if start < c < stop)})
    x_one, x_two = interpolate(one, grid), interpolate(two, grid)
    sides = [right - left for right, left in zip(x_one, x_two)]

    # the lobes lie either side of the metastable point, so split there; a split anywhere else, or
    # curves of low gain that cross once, would give squares that no lobe encloses
    prefix = list(accumulate(sides, max))
    suffix = list(accumulate((-side for side in reversed(sides)), max))[::-1]
    split = max(range(1, len(sides)),
                key=lambda index: (min(prefix[index - 1], suffix[index]), prefix[index - 1] + suffix[index]))
    upper = max(range(split), key=lambda index: sides[index])
    lower = max(range(split, len(sides)), key=lambda index: -sides[index])
    squares = []
    for index, side in ((upper, sides[upper]), (lower, -sides[lower])):
        left = min(x_one[index], x_two[index])
        squares.append((left, left - grid[index], side))
    return squares


def butterfly_snm(sweep, out_one, out_two):
    """The smaller largest square of a butterfly, and the sides in its upper-left and lower-right lobes."""
    (*_, upper_left), (*_, lower_right) = butterfly_squares(sweep, out_one, out_two)
    return min(upper_left, lower_right), upper_left, lower_right


def butterfly_mv(path):
    waves = read_waveforms(path, BUTTERFLY_SAVED, scale=None)
    snm, upper_left, lower_right = butterfly_snm(waves["v(sweep)"], waves["v(b)"], waves["v(a)"])
    return 1000 * snm, 1000 * upper_left, 1000 * lower_right


def simulate_butterfly(folder, header, kit_cells, vdd):
    (folder / "butterfly.sp").write_text(butterfly_deck(header, kit_cells, vdd))
    (folder / "butterfly.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "butterfly.sp", "-o", "butterfly.log"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / "butterfly.log").read_text(errors="replace") if (folder / "butterfly.log").exists() else ""
    if done.returncode or re.search(r"(?im)^\s*error|simulation interrupted|no convergence", log):
        raise MeasureError(f"ngspice failed on butterfly.sp, see {folder / 'butterfly.log'}")
    return butterfly_mv(folder / "butterfly.txt")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kit_cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    ramp_ns = float(sys.argv[1]) if len(sys.argv) > 1 else RAMP_NS
    try:
        (folder / "seevinck.spice").write_text(seevinck_cell(Path(netlist).read_text()))
        margins = {stored: simulate(folder, stored, header, kit_cells, ramp_ns) for stored in (1, 0)}
        worst, _ = read_snm(margins)
        butterfly, upper_left, lower_right = simulate_butterfly(folder, header, kit_cells, vdd)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"snm_q1_mv = {margins[1]:.2f}")
    print(f"snm_q0_mv = {margins[0]:.2f}")
    print(f"read_snm_mv = {worst:.2f}")
    # the dc butterfly is printed for the datasheet, and the row keeps the transient figure
    print(f"butterfly_q0_mv = {upper_left:.2f}")
    print(f"butterfly_q1_mv = {lower_right:.2f}")
    print(f"butterfly_snm_mv = {butterfly:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
