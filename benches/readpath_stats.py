#!/usr/bin/env python3
"""Read errors and margin over sigma of the read-path mismatch runs, one table row per lead.

A bench whose sae comes from the replica bit line prints its figures without a lead, and gives one row."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
PER_LEAD = re.compile(r"^(margin|wrong|diff|wl_sae|gate)_(high|low)(?:_mv|_ps)?(?:_lead(\d+(?:\.\d+)?))?$")
KINDS = ("margin", "wrong", "diff", "wl_sae", "gate")
REQUIRED_RATIO = 6.0


class BadInput(Exception):
    pass


class FailedRun(BadInput):
    pass


def read_sample(path):
    """The figures that one run printed, as {name: value}."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name != "offset_mv" and not PER_LEAD.match(name):
            continue
        try:
            value = float(text)
        except ValueError:
            raise BadInput(f"{path}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}: {name} is {text}")
        if name in figures:
            raise BadInput(f"{path}: {name} is printed twice")
        figures[name] = value
    if "offset_mv" not in figures:
        if figures:
            raise BadInput(f"{path}: figures without offset_mv, so the log is cut or garbled")
        raise FailedRun(f"{path}: no offset_mv, so the run failed or did not finish")
    return figures


def leads_of(figures):
    """The leads at the source, or [None] for a read whose sae comes from the replica."""
    leads = {match.group(3) for name in figures if (match := PER_LEAD.match(name))}
    if None in leads:
        if len(leads) > 1:
            raise BadInput("figures with and without a lead in one run")
        return [None]
    return sorted(float(lead) for lead in leads)


def lead_name(lead):
    return "replica" if lead is None else f"{lead:g}"


def figure_name(kind, side, lead):
    unit = {"margin": "_mv", "diff": "_mv", "gate": "_mv", "wl_sae": "_ps", "wrong": ""}[kind]
    return f"{kind}_{side}{unit}" + ("" if lead is None else f"_lead{lead_name(lead)}")


def summarize(samples):
    """One row per lead: read errors and, for each stored value, the margin's mean, sigma and their ratio,
    the mean differential in the read's own sense, the mean lead at the lines and the pull-down's gate."""
    if len(samples) < 2:
        raise BadInput(f"{len(samples)} samples, and a sigma needs at least 2")
    leads = leads_of(samples[0])
    if not leads:
        raise BadInput("the first sample printed no figure for any lead")
    rows = []
    for lead in leads:
        row = {"lead_ps": lead, "errors": 0}
        for side in ("high", "low"):
            values = {kind: [] for kind in KINDS}
            for index, figures in enumerate(samples):
                names = {kind: figure_name(kind, side, lead) for kind in KINDS}
                if missing := [name for name in names.values() if name not in figures]:
                    raise BadInput(f"sample {index + 1} lacks {', '.join(missing)}")
                if figures[names["wrong"]] not in (0.0, 1.0):
                    raise BadInput(f"sample {index + 1}: {names['wrong']} is {figures[names['wrong']]:g}, not 0 or 1")
                for kind, name in names.items():
                    values[kind].append(figures[name])
            row["errors"] += int(sum(values["wrong"]))
            mean, sigma = statistics.mean(values["margin"]), statistics.stdev(values["margin"])
            sense = 1 if side == "high" else -1
            row[side] = {"mean": mean, "sigma": sigma, "ratio": mean / sigma if sigma > 0 else math.inf,
                         "lead_ps": statistics.mean(values["wl_sae"]),
                         "diff_mv": sense * statistics.mean(values["diff"]),
                         "gate_mv": statistics.mean(values["gate"])}
        worst = min(("high", "low"), key=lambda side: row[side]["ratio"])
        row["worst"] = worst
        row["ratio"] = row[worst]["ratio"]
        row["lines_ps"] = (row["high"]["lead_ps"] + row["low"]["lead_ps"]) / 2
        rows.append(row)
    return rows


def interpolate(points, x):
    """Linear interpolation in (x, y) points sorted by x; None outside them."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return None


def required_lead(rows, ratio=REQUIRED_RATIO):
    """Lead at the lines where the worst mean over sigma first reaches ratio, and the worse read's mean
    differential there, both by linear interpolation between rows; None if no row reaches it."""
    if any(row["lead_ps"] is None for row in rows):
        return None
    points = sorted((row["lines_ps"], row) for row in rows)
    if points and points[0][1]["ratio"] >= ratio:
        return None
    for (x0, row0), (x1, row1) in zip(points, points[1:]):
        if row0["ratio"] < ratio <= row1["ratio"]:
            lead = x0 + (x1 - x0) * (ratio - row0["ratio"]) / (row1["ratio"] - row0["ratio"])
            return lead, differential_at(rows, lead)
    return None


def differential_at(rows, lead_ps):
    """The smaller of the two reads' mean differentials at a lead at the lines, by interpolation."""
    values = []
    for side in ("high", "low"):
        points = sorted((row[side]["lead_ps"], row[side]["diff_mv"]) for row in rows)
        value = interpolate(points, lead_ps)
        if value is None:
            return None
        values.append(value)
    return min(values)


def table(rows, count, failed=0):
    lines = [f"{count} samples, {failed} failed",
             "| Lead at source, ps | Lead at lines, ps | Read errors | Differential high / low, mV | "
             "Margin sigma high / low, mV | Mean over sigma high / low | Pull-down gate high / low, mV |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        high, low = row["high"], row["low"]
        lines.append(f"| {lead_name(row['lead_ps'])} | {row['lines_ps']:.0f} | {row['errors']} | "
                     f"{high['diff_mv']:.1f} / {low['diff_mv']:.1f} | {high['sigma']:.1f} / {low['sigma']:.1f} | "
                     f"{high['ratio']:.2f} / {low['ratio']:.2f} | {high['gate_mv']:.0f} / {low['gate_mv']:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff sim run folder of the readpath bench, or a folder of run logs")
    parser.add_argument("--samples", type=int, required=True, help="the number of runs that must be there")
    parser.add_argument("--at", type=float, action="append", default=[], metavar="PS",
                        help="also print the mean differential at this lead at the lines")
    args = parser.parse_args(argv)
    failed = []
    try:
        logs = sorted(Path(args.folder).rglob("run.log"))
        if len(logs) != args.samples:
            raise BadInput(f"{len(logs)} run logs under {args.folder}, not {args.samples}")
        samples = []
        for path in logs:
            try:
                samples.append(read_sample(path))
            except FailedRun as error:
                failed.append(str(error))
        rows = summarize(samples)
    except BadInput as error:
        print(f"readpath_stats: {error}", file=sys.stderr)
        return 2
    for line in failed:
        print(f"readpath_stats: {line}", file=sys.stderr)
    print(table(rows, len(logs), len(failed)))
    found = required_lead(rows)
    if rows[0]["lead_ps"] is None:
        row = rows[0]
        print(f"mean over sigma {row['ratio']:.2f} with sae from the replica, {row['lines_ps']:.0f} ps after the word line, "
              f"with {min(row['high']['diff_mv'], row['low']['diff_mv']):.0f} mV")
    elif found:
        lead, diff = found
        print(f"mean over sigma reaches {REQUIRED_RATIO:g} at {lead:.0f} ps at the lines"
              + (f", with {diff:.0f} mV" if diff is not None else ""))
    else:
        print(f"mean over sigma does not cross {REQUIRED_RATIO:g} within the leads")
    for lead in args.at:
        diff = differential_at(rows, lead)
        print(f"differential at {lead:g} ps at the lines: " + (f"{diff:.0f} mV" if diff is not None else "outside the leads"))
    good = [lead_name(row["lead_ps"]) for row in rows if row["errors"] == 0 and row["ratio"] >= REQUIRED_RATIO]
    print(f"leads with no read error and mean over sigma of at least {REQUIRED_RATIO:g}: {', '.join(good) or 'none'}")
    return 0 if good and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
