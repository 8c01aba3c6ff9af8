import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

GENERATED = {
    "scripts/gen_macro.py": ["circuits/column.spice", "circuits/column64.spice", "circuits/bacsen.spice",
                             "circuits/bacsen_split.spice", "circuits/bacsen64.spice", "circuits/bacsen64_reduced.spice"],
    "scripts/gen_benches.py": ["benches/pattern.sp", "benches/power.sp", "benches/leakage.sp", "benches/waves.sp",
                               "benches/pattern64.sp", "benches/pattern64_whole.sp"],
}


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_committed_output_is_current(tmp_path, script):
    for folder in ("circuits", "benches"):
        (tmp_path / folder).mkdir()
    subprocess.run([sys.executable, ROOT / script, tmp_path], check=True)
    for name in GENERATED[script]:
        committed = (ROOT / name).read_text()
        assert (tmp_path / name).read_text() == committed, f"{name} is stale, rerun {script}"
        # a deck's title line comes first, so the note may follow its include
        head = committed.split("\n")[:5]
        assert any(line.startswith(f"* typed out by {script};") for line in head), name


def test_pattern_data_toggles_every_bit():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_benches

    words = gen_benches.choose_data()
    assert len(set(words)) == gen_benches.ROWS
    cycles = gen_benches.pattern_cycles(words)
    assert gen_benches.toggles_ok(cycles, initial=0)
    # a data set of one repeated word must be refused
    assert not gen_benches.toggles_ok(gen_benches.pattern_cycles([0x1234] * 16), initial=0)


def test_pattern_reads_after_complement_writes():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_benches

    words = gen_benches.choose_data()
    cycles = gen_benches.pattern_cycles(words)
    writes = [row for op, row, _ in cycles if op == "write"]
    reads = [row for op, row, _ in cycles if op == "read"]
    assert sorted(writes) == list(range(gen_benches.ROWS))
    assert sorted(reads) == list(range(gen_benches.ROWS))

    # a read right after a write of its complement, between rows that share no predecode line
    _, memory = gen_benches.expected_reads(cycles)
    pairs = [(cycles[k][1], cycles[k + 1][1]) for k in range(len(cycles) - 1)
             if cycles[k][0] == "write" and cycles[k + 1][0] == "read"]
    assert len(pairs) >= gen_benches.ROWS // 2
    for written, read in pairs:
        assert memory[written] == memory[read] ^ 0xFFFF
        assert written & 3 != read & 3 and written >> 2 != read >> 2

    # idle cycles change the address and the data with we high
    idle = [(row, data) for op, row, data in cycles if op == "idle"]
    assert len({row for row, _ in idle}) == len(idle) >= 2


def test_pattern64_covers_both_predecoders_and_both_values():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_benches

    words = gen_benches.choose_data64()
    cycles = gen_benches.pattern64_cycles(words)
    written = {row for op, row, _ in cycles if op == "write"}
    read = {row for op, row, _ in cycles if op == "read"}
    assert written == read == set(gen_benches.ROWS64)
    # every line of each 3-to-8 predecoder is selected
    assert {row & 7 for row in read} == set(range(8))
    assert {row >> 3 for row in read} == set(range(8))

    # the near and the far row are read holding both values in every column
    memory, seen = {}, {0: set(), 63: set()}
    for op, row, data in cycles:
        if op == "write":
            memory[row] = data
        elif op == "read" and row in seen:
            seen[row].add(memory[row])
    for row, values in seen.items():
        assert any(a ^ b == 0xFFFF for a in values for b in values), row

    # a read right after a write of its complement to a row that shares no predecode line
    _, final = gen_benches.expected_reads(cycles)
    pairs = []
    memory = {}
    for k, (op, row, data) in enumerate(cycles[:-1]):
        if op == "write":
            memory[row] = data
            following = cycles[k + 1]
            if following[0] == "read":
                pairs.append((row, following[1], data, memory[following[1]]))
    assert any(data == held ^ 0xFFFF and row & 7 != other & 7 and row >> 3 != other >> 3
               for row, other, data, held in pairs)

    # the far row starts with the near row's word, and the far column changes in the last read
    assert words[-1] == words[0]
    reads, _ = gen_benches.expected_reads(cycles)
    assert (reads[-1] ^ reads[-2]) >> 15 & 1
