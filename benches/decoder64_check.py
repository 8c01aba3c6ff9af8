#!/usr/bin/env python3
"""Counts the row and strobe lines of the 64-word decoder bench that move when they should not, or fail to move."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROWS = 64
ADDRESS_BITS = 6
GROUPS = ("inputs", "wl1", "wl2", "br")
INPUTS = ["supply", "acc", "rd", "wr", *(f"addr_q{bit}" for bit in range(ADDRESS_BITS)),
          "xdut.en_s", "done", "rwl", "sae", "wd_en", "pre_n"]

# a line at rest stays within 10% of vdd of its resting level, a line that moves passes 90% of vdd
REST = 0.1
MOVED = 0.9


class CheckError(Exception):
    pass


def columns(group):
    if group == "inputs":
        return INPUTS
    return [f"{group}_{row}" for row in range(ROWS)]


def read_group(path, names):
    """Time and the named columns of one wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} was not written")
    with path.open() as stream:
        header = stream.readline().lower().split()
        wanted = ["time", *(f"v({name})" for name in names)]
        if missing := [name for name in wanted if name not in header]:
            raise CheckError(f"{path} lacks the columns {' '.join(missing)}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise CheckError(f"{path} is not numeric: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(header):
        raise CheckError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a waveform")
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path} holds a value that is not finite")
    time = data[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise CheckError(f"{path} has a time column that does not rise")
    return time, {name: data[:, header.index(f"v({name})")] for name in names}


def read_run(folder):
    """Every saved node of the run, on one time axis."""
    time, waves = None, {}
    for group in GROUPS:
        group_time, group_waves = read_group(Path(folder) / f"decoder64_{group}.txt", columns(group))
        if time is None:
            time = group_time
        elif len(group_time) != len(time) or np.any(group_time != time):
            raise CheckError(f"decoder64_{group}.txt has a time axis of its own")
        waves.update(group_waves)
    return time, waves


def crossings(time, wave, level, rising):
    """Times at which the wave passes the level in the given direction, by linear interpolation."""
    above = wave >= level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = wave[steps], wave[steps + 1]
    return time[steps] + (level - start) / (end - start) * (time[steps + 1] - time[steps])


def first(times, after, before):
    inside = times[(times >= after) & (times < before)]
    return float(inside[0]) if len(inside) else math.nan


def level_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def cycles(time, waves, supply):
    """Each access from acc rising to the next, with its word and command sampled at the edge."""
    edges = crossings(time, waves["acc"], supply / 2, rising=True)
    if len(edges) == 0:
        raise CheckError("acc never rises")
    found = []
    for index, start in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else time[-1]
        high = {name: level_at(time, waves[name], start) > supply / 2
                for name in ["rd", "wr", *(f"addr_q{bit}" for bit in range(ADDRESS_BITS))]}
        if high["rd"] and high["wr"]:
            raise CheckError(f"rd and wr are both high at {start * 1e9:.3f} ns")
        command = "read" if high["rd"] else "write" if high["wr"] else "idle"
        row = sum(1 << bit for bit in range(ADDRESS_BITS) if high[f"addr_q{bit}"])
        found.append({"start": start, "end": end, "command": command, "row": row})
    return found


def expected(line, cycle):
    """Whether the line must move in the cycle; None before the first access, where nothing may move."""
    command = cycle["command"] if cycle else "idle"
    kind, _, row = line.partition("_")
    if kind in ("wl1", "wl2"):
        return command in ("read", "write") and int(row) == cycle["row"]
    if kind == "br":
        return command == "write" and int(row) == cycle["row"]
    if line in ("rwl", "sae"):
        return command == "read"
    if line == "wd_en":
        return command == "write"
    raise CheckError(f"no rule for {line}")


def wrong_lines(time, waves, supply, window, cycle):
    """Lines that move in the window when they should not, or fail to move when they should.

    br rests high and moves low; every other line rests low and moves high."""
    inside = (time >= window[0]) & (time < window[1])
    if np.count_nonzero(inside) < 2:
        raise CheckError(f"no waveform between {window[0] * 1e9:.3f} and {window[1] * 1e9:.3f} ns")
    wrong = []
    for line in checked_lines():
        wave = waves[line][inside]
        must_move = expected(line, cycle)
        if line.startswith("br_"):
            deepest = supply - wave.min()
        else:
            deepest = wave.max()
        if must_move and deepest < MOVED * supply:
            wrong.append(line)
        if not must_move and deepest > REST * supply:
            wrong.append(line)
    return wrong


def checked_lines():
    return [f"{kind}_{row}" for kind in ("wl1", "wl2", "br") for row in range(ROWS)] + ["rwl", "sae", "wd_en"]


def timing(time, waves, supply, cycle):
    """Edges of one access at 50% of vdd, in s; nan where an edge is missing."""
    half = supply / 2
    start, end, row = cycle["start"], cycle["end"], cycle["row"]
    rise = {name: first(crossings(time, waves[name], half, True), start, end)
            for name in ("xdut.en_s", "done", "sae", f"wl1_{row}", "wd_en")}
    figures = {"acc_en_s": rise["xdut.en_s"] - start,
               "en_s_wl1": rise[f"wl1_{row}"] - rise["xdut.en_s"]}
    if cycle["command"] == "read":
        # each line's fall after its own rise, so a close ahead of sae comes out negative
        closes = []
        for line in (f"wl1_{row}", f"wl2_{row}", "rwl"):
            opened = first(crossings(time, waves[line], half, True), start, end)
            closed = first(crossings(time, waves[line], half, False), opened, end)
            if not math.isnan(closed):
                closes.append(closed)
        figures["sae_after_done"] = rise["sae"] - rise["done"]
        figures["wl_close_after_sae"] = min(closes, default=math.nan) - rise["sae"]
        figures["wl_close_last_after_sae"] = max(closes, default=math.nan) - rise["sae"]
    if cycle["command"] == "write":
        figures["wd_en_wl1"] = rise[f"wl1_{row}"] - rise["wd_en"]
        release = first(crossings(time, waves[f"br_{row}"], half, True), start, end)
        figures["wl1_br_release"] = release - rise[f"wl1_{row}"]
    return figures


def input_margin(time, waves, supply, accesses):
    """Least time from pre_n falling to the next change of the address or command, in s.

    The capture latches open only after pre_n falls, so a bench that changes its inputs earlier
    does not drive the decoder as the macro does, and its count means nothing."""
    names = ["rd", "wr", *(f"addr_q{bit}" for bit in range(ADDRESS_BITS))]
    margin = math.inf
    for before, after in zip(accesses, accesses[1:]):
        window = (before["start"], after["start"])
        changes = [first(crossings(time, waves[name], supply / 2, rising), *window)
                   for name in names for rising in (True, False)]
        changes = [change for change in changes if not math.isnan(change)]
        if not changes:
            continue
        released = first(crossings(time, waves["pre_n"], supply / 2, False), *window)
        if math.isnan(released) or min(changes) < released:
            raise CheckError(f"the inputs change before pre_n falls in the access at {before['start'] * 1e9:.3f} ns")
        margin = min(margin, min(changes) - released)
    if math.isinf(margin):
        raise CheckError("the inputs never change")
    return margin


# figure name, the stage it takes from timing(), and whether its worst is the largest
FIGURES = [
    ("sae_after_done_ns", "sae_after_done", True),
    ("wl_close_after_sae_ns", "wl_close_after_sae", False),
    ("wl_close_after_sae_max_ns", "wl_close_last_after_sae", True),
    ("acc_en_s_ns", "acc_en_s", True),
    ("en_s_wl1_read_ns", "en_s_wl1", True),
    ("en_s_wl1_write_ns", "en_s_wl1", True),
    ("wd_en_wl1_ns", "wd_en_wl1", False),
    ("wl1_br_release_ns", "wl1_br_release", False),
]


def check(time, waves):
    """rows_wrong and the worst of each stage over the run, in ns."""
    supply = float(np.median(waves["supply"]))
    if not supply > 0.5:
        raise CheckError(f"vdd is {supply} V")
    accesses = cycles(time, waves, supply)
    rows_wrong = len(wrong_lines(time, waves, supply, (time[0], accesses[0]["start"]), None))
    stages = {"read": [], "write": []}
    for cycle in accesses:
        rows_wrong += len(wrong_lines(time, waves, supply, (cycle["start"], cycle["end"]), cycle))
        if cycle["command"] in stages:
            stages[cycle["command"]].append(timing(time, waves, supply, cycle))

    # every word must be read and written, else the run ended early
    for command in ("read", "write"):
        rows = {cycle["row"] for cycle in accesses if cycle["command"] == command}
        if len(rows) != ROWS:
            raise CheckError(f"only {len(rows)} of {ROWS} words are accessed by a {command}")

    # the last cycle must leave every line at rest
    for line in checked_lines():
        resting = supply if line.startswith("br_") else 0.0
        if abs(waves[line][-1] - resting) > REST * supply:
            rows_wrong += 1

    result = {"rows_wrong": rows_wrong, "pre_n_to_inputs_ns": input_margin(time, waves, supply, accesses) * 1e9}
    for name, stage, largest in FIGURES:
        command = "write" if stage in ("wd_en_wl1", "wl1_br_release") or name.endswith("_write_ns") else "read"
        values = [figures[stage] for figures in stages[command] if not math.isnan(figures[stage])]
        if not values:
            raise CheckError(f"{name} is measured in no {command}")
        result[name] = (max(values) if largest else min(values)) * 1e9
    result["cycles"] = len(accesses)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = check(*read_run(folder))
    except CheckError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"rows_wrong = {result.pop('rows_wrong')}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
