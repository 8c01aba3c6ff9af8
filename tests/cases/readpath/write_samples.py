#!/usr/bin/env python3
"""Writes sample1.log to sample3.log, run logs of the readpath bench with margins chosen by hand,
two broken copies of sample3.log, a cut copy and the log of a run that failed, then replica1.log to
replica3.log, logs of the readpath64 bench (sae from the replica, so no lead in the names) with the
margins of one lead, and a log that mixes both forms."""

from pathlib import Path

# offset in mV, the pull-down gate of the high and the low read in mV,
# then for each lead in ps: high margin, low margin, wrong high, wrong low
SAMPLES = [
    (1.5, (900.0, 880.0), {80: (40.0, 90.0, 0, 0), 160: (200.0, 260.0, 0, 0)}),
    (-2.0, (920.0, 890.0), {80: (60.0, 110.0, 0, 1), 160: (220.0, 280.0, 0, 0)}),
    (0.25, (940.0, 900.0), {80: (80.0, 130.0, 1, 0), 160: (240.0, 300.0, 0, 0)}),
]


def main():
    here = Path(__file__).resolve().parent
    for number, (offset, (gate_high, gate_low), leads) in enumerate(SAMPLES, 1):
        lines = ["Circuit: * read-path margin of the far cell against the sample's own sense-amplifier offset",
                 "supply              =  1.620000e+00 at=  3.900000e-09",
                 f"offset_mv = {offset}"]
        for lead, (high, low, wrong_high, wrong_low) in leads.items():
            lines += [f"wl_sae_high_ps_lead{lead} = {lead - 3}", f"wl_sae_low_ps_lead{lead} = {lead - 2}",
                      f"diff_high_mv_lead{lead} = {high + offset}", f"diff_low_mv_lead{lead} = {offset - low}",
                      f"margin_high_mv_lead{lead} = {high}", f"margin_low_mv_lead{lead} = {low}",
                      f"wrong_high_lead{lead} = {wrong_high}", f"wrong_low_lead{lead} = {wrong_low}",
                      f"gate_high_mv_lead{lead} = {gate_high}", f"gate_low_mv_lead{lead} = {gate_low}"]
        (here / f"sample{number}.log").write_text("\n".join(lines) + "\n")

    # a letter in a number, and a margin left out
    text = (here / "sample3.log").read_text()
    (here / "garbled.log").write_text(text.replace("margin_low_mv_lead160 = 300.0", "margin_low_mv_lead160 = 3O0.0"))
    (here / "missing.log").write_text("".join(line for line in text.splitlines(True)
                                              if not line.startswith("margin_high_mv_lead80")))

    # a log cut before the offset was printed, and a run that stopped at a failed measure
    (here / "cut.log").write_text("".join(line for line in text.splitlines(True) if not line.startswith("offset_mv")))
    (here / "failed.log").write_text("\n".join([
        "Circuit: * read-path margin of the far cell against the sample's own sense-amplifier offset",
        "Error: the write did not leave 0 in the far cell at lead 8e-11",
        "supply              =  1.620000e+00"]) + "\n")

    # the 64-row bench: each figure once, named without a lead
    for lead, prefix in ((80, "replica"), (160, "replica_wide")):
        for number in range(1, 4):
            text = (here / f"sample{number}.log").read_text()
            kept = [line.replace(f"_lead{lead} ", " ") for line in text.splitlines()
                    if "_lead" not in line or f"_lead{lead} " in line]
            (here / f"{prefix}{number}.log").write_text("\n".join(kept) + "\nrwl_done_high_ps = 812.5\n")
    text = (here / "replica2.log").read_text()
    (here / "mixed.log").write_text(text + "margin_high_mv_lead160 = 200.0\n")


if __name__ == "__main__":
    main()
