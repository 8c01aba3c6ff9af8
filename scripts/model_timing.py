#!/usr/bin/env python3
"""Types out rtl/bacsen_timing.svh, the model's timing at each corner, from the model bench's runs."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from model import TIMING_NAMES  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


class TimingError(Exception):
    pass


def read_timing(path):
    """name value lines, each of the model's names once."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path} was not written")
    timing = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in TIMING_NAMES or words[0] in timing:
            raise TimingError(f"{path} line {number} is not a new timing name and value")
        try:
            timing[words[0]] = float(words[1])
        except ValueError:
            raise TimingError(f"{path} line {number} has no number") from None
    if missing := [name for name in TIMING_NAMES if name not in timing]:
        raise TimingError(f"{path} lacks {' '.join(missing)}")
    return timing


def svh(sets, source):
    lines = [f"// typed out by scripts/model_timing.py from {source}; run `make model_timing`, do not edit",
             "// stage delays in ns, current in A, capacitance in F, differentials in V", "",
             "function automatic bit load_corner(input string corner);",
             "    load_corner = 1'b1;"]
    for index, corner in enumerate(sets):
        keyword = "if" if index == 0 else "else if"
        lines.append(f'    {keyword} (corner == "{corner}") begin')
        for name in TIMING_NAMES:
            lines.append(f"        {name} = {sets[corner][name]:.6g};")
        lines.append("    end")
    lines += ["    else load_corner = 1'b0;", "endfunction", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the --out folder of `signoff sim ... model` at every corner")
    parser.add_argument("--source", required=True, help="the run named in the file's first line")
    parser.add_argument("--output", default="rtl/bacsen_timing.svh")
    arguments = parser.parse_args()
    try:
        sets = {corner: read_timing(Path(arguments.runs) / "spec" / "model" / corner / "timing.txt")
                for corner in CORNERS}
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(svh(sets, arguments.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
