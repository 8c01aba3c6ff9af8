#!/usr/bin/env python3
"""Draws the datasheet's plots from the folders of signoff sim runs."""

import argparse
import csv
import io
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402

MATPLOTLIB = "matplotlib==3.11.2"
LIMITS = ROOT / "signoff" / "bacsen.limits.toml"
CORNER_POINTS = ROOT / "scripts" / "pattern_read_access.csv"
WIDTH_IN = 8.0
DPI = 100

WAVE_PANELS = [
    ("clock", [("clk", "clk"), ("xmacro.acc", "acc"), ("xmacro.xdec.en_s", "en_s")]),
    ("strobes", [("xmacro.pre_n_c15", "pre_n"), ("xmacro.wd_en_c15", "wd_en"), ("xmacro.sae_c15", "sae")]),
    ("row 3", [("xmacro.wl1_3_c15", "wl1"), ("xmacro.wl2_3_c15", "wl2"), ("xmacro.br_3_c15", "br")]),
    ("row 12", [("xmacro.wl1_12_c15", "wl1"), ("xmacro.wl2_12_c15", "wl2"), ("xmacro.br_12_c15", "br")]),
    ("bit lines", [("xmacro.bl_15", "bl"), ("xmacro.blb_15", "blb")]),
    ("row 3 cell", [("xmacro.xcol15.xcell3_q", "q"), ("xmacro.xcol15.xcell3_qb", "qb")]),
    ("output", [("dout15", "dout15")]),
]
WAVE_CYCLES = [(15, "write row 3"), (25, "read row 3"), (35, "read row 12")]
WAVE_START_NS = 8


class PlotError(Exception):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError(f"matplotlib is missing: python3 -m pip install {MATPLOTLIB}") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)
    # a 64-colour palette keeps the PNGs small; with no metadata a rerun writes the same bytes
    image = Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


def one_folder(pattern, folder, what):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise PlotError(f"{folder} holds {len(found)} {what}, not one")
    return found[0]


# waveforms

def read_waves(folder):
    path = one_folder("spec/waves/*/waves.txt", folder, "waveform files")
    names = list(dict.fromkeys([node for _, signals in WAVE_PANELS for node, _ in signals]
                               + [node for _, node, *_ in STROBES]))
    try:
        return snm.read_waveforms(path, names)
    except snm.MeasureError as error:
        raise PlotError(str(error)) from None


def plot_waves(waves, path):
    plt = pyplot()
    time = [value * 1e9 for value in waves["time"]]
    first = next(index for index, value in enumerate(time) if value >= WAVE_START_NS)
    figure, axes = plt.subplots(len(WAVE_PANELS), 1, sharex=True, figsize=(WIDTH_IN, 9.0))
    for axis, (title, signals) in zip(axes, WAVE_PANELS):
        for node, label in signals:
            axis.plot(time[first:], waves[f"v({node})"][first:], linewidth=0.9, label=label)
        axis.set_ylabel(title, fontsize=8)
        axis.set_ylim(-0.2, 2.0)
        axis.tick_params(labelsize=7)
        axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
        for edge, _ in WAVE_CYCLES:
            axis.axvline(edge, color="0.8", linewidth=0.6)
    for edge, label in WAVE_CYCLES:
        axes[0].annotate(label, (edge + 0.3, 2.05), fontsize=7, annotation_clip=False)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.tight_layout(h_pad=0.2)
    save(figure, path)


# strobe edges of one write and one read
STROBES = [
    ("acc", "xmacro.acc", "rise", True, True),
    ("en_s", "xmacro.xdec.en_s", "rise", True, True),
    ("pre_n, precharge off", "xmacro.pre_n_c15", "rise", True, True),
    ("wd_en", "xmacro.wd_en_c15", "rise", True, False),
    ("br of the row", "xmacro.br_3_c15", "fall", True, False),
    ("wl1 of the row", "xmacro.wl1_3_c15", "rise", True, True),
    ("sae", "xmacro.sae_c15", "rise", False, True),
    ("dout15", "dout15", "either", False, True),
    ("wl1 of the row", "xmacro.wl1_3_c15", "fall", True, True),
    ("sae", "xmacro.sae_c15", "fall", False, True),
    ("wd_en", "xmacro.wd_en_c15", "fall", True, False),
    ("pre_n, precharge on", "xmacro.pre_n_c15", "fall", True, True),
]


def crossing(time, values, level, direction, start, stop):
    """First time after start and before stop at which values cross level in the direction."""
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        rising, falling = before < 0 <= after, before > 0 >= after
        if (direction == "rise" and rising) or (direction == "fall" and falling) or \
                (direction == "either" and (rising or falling)):
            share = before / (before - after)
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= found < stop:
                return found
    raise PlotError(f"no {direction} crossing of {level:.3f} V between {start:.3g} and {stop:.3g} s")


def strobe_edges(waves, write_edge_ns=15.0, read_edge_ns=25.0, period_ns=10.0):
    """(signal, edge, write ns, read ns) from each clk edge, at half the supply, in the far column."""
    time = waves["time"]
    clk = waves["v(clk)"]
    level = max(clk) / 2
    rows = []
    for label, node, direction, in_write, in_read in STROBES:
        delays = []
        for used, edge_ns in ((in_write, write_edge_ns), (in_read, read_edge_ns)):
            if not used:
                delays.append(None)
                continue
            start = edge_ns * 1e-9 - 1e-9
            clock = crossing(time, clk, level, "rise", start, start + 2e-9)
            found = crossing(time, waves[f"v({node})"], level, direction, clock, clock + period_ns * 1e-9)
            delays.append((found - clock) * 1e9)
        rows.append((label, direction, *delays))
    return rows


def edge_table(rows):
    lines = ["| Signal | Edge | Write | Read |", "|---|---|---|---|"]
    for label, direction, write, read in rows:
        cells = ["" if value is None else f"{value:.2f}" for value in (write, read)]
        lines.append(f"| {label} | {'50%' if direction == 'either' else direction} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines)


# offset histogram

def read_offsets(folder, figure="offset_mv"):
    """One offset a sample from each run.log, checked against the sigma that signoff wrote."""
    pattern = re.compile(rf"(?m)^{figure}\s*=\s*(\S+)\s*$")
    logs = list(Path(folder).glob("spec/offset/*_sample_*/run.log"))
    if not logs:
        raise PlotError(f"{folder} holds no offset samples")
    samples = {}
    for log in logs:
        number = int(log.parent.name.rsplit("_", 1)[1])
        found = pattern.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise PlotError(f"{log} prints {figure} {len(found)} times")
        try:
            samples[number] = float(found[0])
        except ValueError:
            raise PlotError(f"{log} gives {figure} as {found[0]}") from None
        if not math.isfinite(samples[number]):
            raise PlotError(f"{log} gives {figure} as {found[0]}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"{folder} lacks samples {sorted(set(range(1, max(samples) + 1)) - set(samples))}")
    if len(samples) < 2:
        raise PlotError(f"{folder} holds one sample, and a sigma needs two")
    offsets = [samples[number] for number in sorted(samples)]
    rows = read_values(Path(folder) / "spec" / "values.csv", ["sa_offset_sigma"])
    if len(rows) != 1:
        raise PlotError(f"{folder} has {len(rows)} sigma rows, not one")
    if not math.isclose(rows[0]["value"], statistics.stdev(offsets), rel_tol=1e-6):
        raise PlotError(f"the samples' sigma {statistics.stdev(offsets):.4f} mV is not signoff's {rows[0]['value']:.4f} mV")
    return offsets


def plot_offsets(offsets, path):
    plt = pyplot()
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.6))
    low = 2 * math.floor(min(offsets + [mean - 3 * sigma]) / 2)
    high = 2 * math.ceil(max(offsets + [mean + 3 * sigma]) / 2)
    axis.hist(offsets, bins=range(low, high + 2, 2), color="0.6", edgecolor="white")
    axis.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} mV")
    for side in (-1, 1):
        axis.axvline(mean + side * sigma, color="black", linestyle="--", linewidth=0.9,
                     label=f"mean ± sigma, sigma {sigma:.2f} mV" if side > 0 else None)
    axis.set_xlabel("input offset (mV)", fontsize=9)
    axis.set_ylabel(f"samples of {len(offsets)}", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=8, frameon=False)
    figure.tight_layout()
    save(figure, path)
    return mean, sigma


# read butterfly

def read_butterflies(folder):
    """Transfer curves of each run of the snm bench, keyed by the run's name (ss_temp_-40)."""
    paths = sorted(Path(folder).glob("spec/snm/*/butterfly.txt"))
    if not paths:
        raise PlotError(f"{folder} holds no butterfly")
    curves = {}
    for path in paths:
        try:
            waves = snm.read_waveforms(path, snm.BUTTERFLY_SAVED, scale=None)
            squares = snm.butterfly_squares(waves["v(sweep)"], waves["v(b)"], waves["v(a)"])
        except snm.MeasureError as error:
            raise PlotError(str(error)) from None
        curves[path.parent.name] = (waves["v(sweep)"], waves["v(b)"], waves["v(a)"], squares)
    return curves


def temperature(name):
    found = re.search(r"temp_(-?[\d.]+)", name)
    if not found:
        raise PlotError(f"the run {name} names no temperature")
    return float(found[1])


def plot_butterflies(curves, path):
    plt = pyplot()
    from matplotlib.patches import Rectangle
    figure, axes = plt.subplots(1, len(curves), figsize=(WIDTH_IN, WIDTH_IN / len(curves) + 0.4), squeeze=False)
    for axis, name in zip(axes[0], sorted(curves, key=temperature)):
        sweep, out_one, out_two, squares = curves[name]
        axis.plot(sweep, out_one, color="C0", linewidth=1.1, label="b against a")
        axis.plot(out_two, sweep, color="C1", linewidth=1.1, label="a against b")
        for x, y, side in squares:
            if side > 0:
                axis.add_patch(Rectangle((x, y), side, side, fill=False, linewidth=0.8, linestyle="--"))
        smaller = min(side for *_, side in squares)
        axis.set_title(f"{name.replace('_temp_', ', ')} C: {1000 * smaller:.0f} mV", fontsize=9)
        axis.set_xlabel("a (V)", fontsize=8)
        axis.set_ylabel("b (V)", fontsize=8)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7, frameon=False, loc="upper right")
    figure.tight_layout()
    save(figure, path)


# read access against supply and temperature

def read_values(path, rows):
    """Lines of a signoff values.csv for the given rows, with the corner and settings of each."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise PlotError(f"{path} lacks the columns row, where, value and unit")
        lines = [line for line in reader if line["row"] in rows]
    values = []
    for line in lines:
        words = line["where"].replace(",", " ").split()
        if not words:
            raise PlotError(f"{path} has a row {line['row']} with no corner")
        settings = {}
        for word in words[1:]:
            name, equal, value = word.partition("=")
            if equal:
                try:
                    settings[name] = float(value)
                except ValueError:
                    raise PlotError(f"{path} gives {name} as {value}") from None
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path} gives {line['row']} at {line['where']} as {line['value']}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} gives {line['row']} at {line['where']} as {line['value']}")
        values.append({"row": line["row"], "corner": words[0], "settings": settings, "value": value,
                       "unit": line["unit"]})
    return values


def rows_of(figure, limits=LIMITS):
    text = Path(limits).read_text()
    rows = [spec["name"] for spec in tomllib.loads(text).get("spec", []) if spec.get("figure") == figure]
    if not rows:
        raise PlotError(f"no row of {limits} reads the figure {figure}")
    return rows


def corners(limits=LIMITS):
    return {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])}


def sweep_points(path, figure, limits=LIMITS):
    """(vdd, temp, value) of every run of the figure, with the corner's own vdd and temp where --at set none."""
    known = corners(limits)
    points = {}
    for line in read_values(path, rows_of(figure, limits)):
        corner = known.get(line["corner"])
        if corner is None:
            raise PlotError(f"{path} names the corner {line['corner']}, which {limits} does not hold")
        vdd = line["settings"].get("vdd", corner["vdd"])
        temp = line["settings"].get("temp", corner["temp"])
        if points.setdefault((vdd, temp), line["value"]) != line["value"]:
            raise PlotError(f"{path} gives {figure} two values at {vdd:g} V and {temp:g} C")
    if not points:
        raise PlotError(f"{path} holds no value of {figure}")
    return [(vdd, temp, value) for (vdd, temp), value in sorted(points.items())]


def merged_sweep_points(paths, figure, limits=LIMITS):
    """Points of several sweep runs, as one list; a point given by two runs must agree."""
    merged = {}
    for path in paths:
        for vdd, temp, value in sweep_points(path, figure, limits):
            if merged.setdefault((vdd, temp), value) != value:
                raise PlotError(f"{path} gives {figure} two values at {vdd:g} V and {temp:g} C")
    return [(vdd, temp, value) for (vdd, temp), value in sorted(merged.items())]


def read_corner_points(path=CORNER_POINTS):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        try:
            return [(line["corner"], float(line["vdd"]), float(line["temp"]), float(line["read_access_ns"]))
                    for line in reader]
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path} is not a table of corner, vdd, temp and read_access_ns") from None


def plot_sweep(points, corner_points, figure_name, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 4.0))
    for temp in sorted({temp for _, temp, _ in points}):
        line = [(vdd, value) for vdd, at, value in points if at == temp]
        axis.plot(*zip(*line), marker="o", markersize=3, linewidth=1.0, label=f"{figure_name}, {temp:g} C")
    placed = []
    for name, vdd, temp, value in sorted(corner_points, key=lambda point: (point[1], point[3])):
        axis.plot(vdd, value, marker="s", color="black", markersize=4, linestyle="none")
        # labels sit left of their squares, clear of the model's lines, and near-equal corners at one
        # supply are stacked
        crowded = sum(1 for at, other in placed if at == vdd and abs(other - value) < 0.05)
        placed.append((vdd, value))
        axis.annotate(f"{name} {temp:g} C", (vdd, value), xytext=(-5, 3 + 9 * crowded), textcoords="offset points",
                      fontsize=7, horizontalalignment="right")
    axis.margins(x=0.1)
    axis.plot([], [], marker="s", color="black", markersize=4, linestyle="none",
              label="pattern bench, transistors, five corners")
    axis.set_xlabel("vdd (V)", fontsize=9)
    axis.set_ylabel("read access (ns)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", type=Path, help="run folder of the waves bench")
    parser.add_argument("--offset", type=Path, help="run folder of the offset bench with samples")
    parser.add_argument("--snm", type=Path, help="run folder of the snm bench")
    parser.add_argument("--sweep", type=Path, nargs="+", help="values.csv of runs with --at over vdd and temp")
    parser.add_argument("--figure", default="model.read_access_ns", help="figure plotted from --sweep")
    parser.add_argument("--corner-points", type=Path, default=CORNER_POINTS)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    if not any((args.waves, args.offset, args.snm, args.sweep)):
        parser.error("name at least one run")

    try:
        if args.waves:
            waves = read_waves(args.waves)
            plot_waves(waves, args.doc / "waves.png")
            print(edge_table(strobe_edges(waves)))
        if args.offset:
            mean, sigma = plot_offsets(read_offsets(args.offset), args.doc / "offset.png")
            print(f"offset mean {mean:.3f} mV, sigma {sigma:.3f} mV")
        if args.snm:
            curves = read_butterflies(args.snm)
            plot_butterflies(curves, args.doc / "butterfly.png")
            for name, (*_, squares) in sorted(curves.items()):
                print(f"butterfly {name}: {1000 * min(side for *_, side in squares):.1f} mV")
        if args.sweep:
            points = merged_sweep_points(args.sweep, args.figure)
            plot_sweep(points, read_corner_points(args.corner_points), args.figure, args.doc / "read_access.png")
    except (PlotError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
