#!/usr/bin/env python3
"""Read errors and margin over sigma of the read-path mismatch runs, one table row per lead."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
PER_LEAD = re.compile(r"^(margin|wrong|diff|wl_sae)_(high|low)(?:_mv|_ps)?_lead(\d+(?:\.\d+)?)$")
REQUIRED_RATIO = 6.0


class BadInput(Exception):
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
        raise BadInput(f"{path}: no offset_mv, so the run failed or did not finish")
    return figures


def leads_of(figures):
    return sorted({float(match.group(3)) for name in figures if (match := PER_LEAD.match(name))})


def lead_name(lead):
    return f"{lead:g}"


def summarize(samples):
    """One row per lead: read errors and, for each stored value, the margin's mean, sigma and their ratio."""
    if len(samples) < 2:
        raise BadInput(f"{len(samples)} samples, and a sigma needs at least 2")
    leads = leads_of(samples[0])
    if not leads:
        raise BadInput("the first sample printed no figure for any lead")
    rows = []
    for lead in leads:
        row = {"lead_ps": lead, "errors": 0}
        for side in ("high", "low"):
            margins, leads_ps = [], []
            for index, figures in enumerate(samples):
                names = [f"margin_{side}_mv_lead{lead_name(lead)}", f"wrong_{side}_lead{lead_name(lead)}",
                         f"wl_sae_{side}_ps_lead{lead_name(lead)}"]
                if missing := [name for name in names if name not in figures]:
                    raise BadInput(f"sample {index + 1} lacks {', '.join(missing)}")
                if figures[names[1]] not in (0.0, 1.0):
                    raise BadInput(f"sample {index + 1}: {names[1]} is {figures[names[1]]:g}, not 0 or 1")
                margins.append(figures[names[0]])
                row["errors"] += int(figures[names[1]])
                leads_ps.append(figures[names[2]])
            mean, sigma = statistics.mean(margins), statistics.stdev(margins)
            row[side] = {"mean": mean, "sigma": sigma, "ratio": mean / sigma if sigma > 0 else math.inf,
                         "lead_ps": statistics.mean(leads_ps)}
        worst = min(("high", "low"), key=lambda side: row[side]["ratio"])
        row["worst"] = worst
        row["ratio"] = row[worst]["ratio"]
        rows.append(row)
    return rows


def table(rows, count):
    lines = [f"{count} samples",
             "| Lead at source, ps | Lead at lines, ps | Read errors | High read, mean / sigma, mV | "
             "Low read, mean / sigma, mV | Worst mean over sigma |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        high, low = row["high"], row["low"]
        lines.append(f"| {row['lead_ps']:g} | {(high['lead_ps'] + low['lead_ps']) / 2:.0f} | {row['errors']} | "
                     f"{high['mean']:.1f} / {high['sigma']:.1f} | {low['mean']:.1f} / {low['sigma']:.1f} | "
                     f"{row['ratio']:.2f} ({row['worst']}) |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff sim run folder of the readpath bench, or a folder of run logs")
    parser.add_argument("--samples", type=int, required=True, help="the number of runs that must be there")
    args = parser.parse_args(argv)
    try:
        logs = sorted(Path(args.folder).rglob("run.log"))
        if len(logs) != args.samples:
            raise BadInput(f"{len(logs)} run logs under {args.folder}, not {args.samples}")
        rows = summarize([read_sample(path) for path in logs])
    except BadInput as error:
        print(f"readpath_stats: {error}", file=sys.stderr)
        return 2
    print(table(rows, len(logs)))
    good = [lead_name(row["lead_ps"]) for row in rows if row["errors"] == 0 and row["ratio"] >= REQUIRED_RATIO]
    print(f"leads with no read error and mean over sigma of at least {REQUIRED_RATIO:g}: {', '.join(good) or 'none'}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
