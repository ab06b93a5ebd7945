# ==============================================================================
# test_schedule.py -- bench schedules, fault coverage and generated decks
# ==============================================================================

import math
import random
from pathlib import Path

import numpy as np
import pytest

import gen_benches
import readout
import schedule

ROOT = Path(__file__).resolve().parent.parent
QUARTERS = range(4)


# ------------------------------------------------------------------------------
# Behavioural memory
# ------------------------------------------------------------------------------
class Memory:
    def __init__(self, ignored=0, swap=False, disturb=False, idle_writes=False,
                 stuck=None, seed=7):
        generator = random.Random(seed)
        self.cells = [generator.randrange(16) for _ in range(64)]
        self.q = generator.randrange(16)
        self.ignored = ignored
        self.swap = swap
        self.disturb = disturb
        self.idle_writes = idle_writes
        self.stuck = stuck
        self.last_write = None

    def store(self, address, data):
        if self.swap:
            data = data & 0b1010 | (data & 1) << 2 | data >> 2 & 1
        if self.stuck:
            row, column, value = self.stuck
            bit, group = divmod(column, 4)
            if address == row << 2 | group:
                data = data & ~(1 << bit) | value << bit
        self.cells[address] = data

    def clock(self, cycle):
        levels = cycle.levels()
        address = 0
        for index, pin in enumerate(schedule.ADDRESS_PINS):
            address |= levels[pin] << (5 - index)
        address &= ~self.ignored
        data = 0
        for index, pin in enumerate(schedule.DATA_PINS):
            data |= levels[pin] << (3 - index)

        last_write, self.last_write = self.last_write, None
        if levels["cen"] and not self.idle_writes:
            return self.q
        if not levels["wen"]:
            self.store(address, data)
            self.last_write = (address, data)
        elif not levels["cen"]:
            if self.disturb and last_write:
                self.store(address & ~3 | last_write[0] & 3, last_write[1])
            self.q = self.cells[address]
        return self.q

    def errors(self, plan):
        return readout.count_errors(plan.cycles, [self.clock(cycle) for cycle in plan.cycles])


def words_errors(**fault):
    return Memory(**fault).errors(schedule.words_schedule())


def pattern_errors(**fault):
    return [Memory(**fault).errors(schedule.pattern_schedule(quarter)) for quarter in QUARTERS]


# ------------------------------------------------------------------------------
# Fault coverage
# ------------------------------------------------------------------------------
IGNORED_A5_A4_A3_A1 = 0b111010


@pytest.mark.parametrize("seed", [1, 7, 99])
def test_correct_memory_passes_every_schedule(seed):
    assert Memory(seed=seed).errors(schedule.words_schedule()) == 0
    for quarter in QUARTERS:
        assert Memory(seed=seed).errors(schedule.pattern_schedule(quarter)) == 0


def test_words_catch_dead_address_bits():
    assert words_errors(ignored=IGNORED_A5_A4_A3_A1) > 0


def test_words_catch_swapped_data_bits():
    assert words_errors(swap=True) > 0


def test_words_catch_write_then_read_disturb():
    assert words_errors(disturb=True) > 0


def test_words_catch_idle_writes():
    assert words_errors(idle_writes=True) > 0


def test_pattern_coverage():
    # Dead a4, a3 and a1 alias words of equal checkerboard value, and bit
    # swaps leave 0000 and 1111 unchanged. An idle cycle precedes the first
    # read, so the disturb fault never fires.
    assert pattern_errors(ignored=IGNORED_A5_A4_A3_A1) == [0, 0, 0, 0]
    assert pattern_errors(swap=True) == [0, 0, 0, 0]
    assert pattern_errors(disturb=True) == [0, 0, 0, 0]
    assert all(errors > 0 for errors in pattern_errors(idle_writes=True))


def test_stuck_cell_outside_the_words_is_seen_by_the_pattern_only():
    stuck = (9, 6, 0)
    assert words_errors(stuck=stuck) == 0
    assert pattern_errors(stuck=stuck) == [0, 1, 0, 0]


# ------------------------------------------------------------------------------
# Words schedule
# ------------------------------------------------------------------------------
def test_words_schedule_shape():
    cycles = schedule.words_schedule().cycles
    kinds = [cycle.kind for cycle in cycles]
    assert kinds[:2] == ["idle", "idle"]
    assert kinds.count("write") == 19
    assert kinds.count("read") == 20
    assert kinds.count("idle") == 6
    assert len(cycles) == 45

    last_write = max(index for index, kind in enumerate(kinds) if kind == "write")
    first_read = kinds.index("read")
    assert first_read == last_write + 1
    assert (cycles[last_write].row, cycles[last_write].group) == (0, 3)
    assert (cycles[first_read].row, cycles[first_read].group) == (5, 1)


def test_words_idle_after_every_eight_accesses():
    cycles = schedule.words_schedule().cycles[2:]
    accesses = 0
    for index, cycle in enumerate(cycles):
        if cycle.kind == "idle":
            assert accesses % 8 == 0
            assert cycles[index - 1].kind != "idle"
        else:
            accesses += 1
            if accesses % 8 == 0 and index + 1 < len(cycles):
                assert cycles[index + 1].kind == "idle"


def test_words_cycle_inputs():
    cycles = schedule.words_schedule().cycles
    for index, cycle in enumerate(cycles):
        levels = cycle.levels()
        if cycle.kind == "idle":
            following = next(later for later in cycles[index + 1:] if later.kind != "idle")
            assert (levels["cen"], levels["wen"]) == (1, 0)
            assert cycle.address == following.address ^ 0b111111
            assert cycle.data == following.data ^ 0b1111
        elif cycle.kind == "read":
            assert (levels["cen"], levels["wen"]) == (0, 1)
            assert cycle.data == cycle.expect ^ 0b1111
        else:
            assert (levels["cen"], levels["wen"]) == (0, 0)


def test_words_contents_and_read_order():
    cycles = schedule.words_schedule().cycles
    writes = [(cycle.row, cycle.group, cycle.data) for cycle in cycles if cycle.kind == "write"]
    reads = [(cycle.row, cycle.group, cycle.expect) for cycle in cycles if cycle.kind == "read"]
    words_a = [(row, row % 4, 0b1010 if row % 2 == 0 else 0b0101) for row in range(16)]
    extra = [(0, 1, 0b0001), (5, 3, 0b1011), (0, 3, 0b0100)]
    assert writes == words_a + extra
    assert reads == [(5, 1, 0b0101)] + words_a + extra


def test_timed_reads_are_the_full_toggles():
    cycles = schedule.words_schedule().cycles
    timed = readout.timed_reads(cycles)
    rows_a = [cycles[index].row for index in timed if cycles[index].group == cycles[index].row % 4]
    assert rows_a == list(range(16))
    # Word (0, 3), 0100 after 1011, is a full toggle as well.
    others = [(cycles[index].row, cycles[index].expect) for index in timed
              if cycles[index].group != cycles[index].row % 4]
    assert others == [(0, 0b0100)]


# ------------------------------------------------------------------------------
# Pattern schedule
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("quarter", QUARTERS)
def test_pattern_schedule(quarter):
    plan = schedule.pattern_schedule(quarter)
    half, invert = quarter % 2, quarter // 2
    accesses = [cycle for cycle in plan.cycles if cycle.kind != "idle"]
    words = [(row, group) for row in range(8 * half, 8 * half + 8) for group in range(4)]

    assert [(cycle.row, cycle.group) for cycle in accesses[:32]] == words
    assert [(cycle.row, cycle.group) for cycle in accesses[32:]] == words
    assert {cycle.kind for cycle in accesses[:32]} == {"write"}
    assert {cycle.kind for cycle in accesses[32:]} == {"read"}
    assert len(plan.cycles) == 64 + 7

    for cycle in (plan.before,) + plan.cycles:
        assert cycle.levels()["a5"] == half
    for cycle in accesses[:32]:
        bits = [(cycle.row + 4 * bit + cycle.group) % 2 ^ invert for bit in range(4)]
        assert cycle.data == sum(value << bit for bit, value in enumerate(bits))
        assert cycle.data in (0b0000, 0b1111)
    assert plan.before.kind == "idle"


def test_pattern_rejects_bad_quarter():
    with pytest.raises(ValueError):
        schedule.pattern_schedule(4)


# ------------------------------------------------------------------------------
# Interleave schedule
# ------------------------------------------------------------------------------
FAILING_CASE = [
    ("write", 0, 0b0000),
    ("write", 21, 0b0000),
    ("read", 0, 0b0000),
    ("write", 0, 0b1111),
    ("read", 21, 0b0000),
    ("read", 0, 0b1111),
    ("write", 21, 0b1111),
    ("read", 0, 0b1111),
    ("read", 21, 0b1111),
]


def access_pairs(cycles):
    """Each access with the one before it and the one after it, the latter
    None at the end."""
    accesses = [cycle for cycle in cycles if cycle.kind != "idle"]
    following = accesses[2:] + [None]
    return list(zip(accesses, accesses[1:], following))


def transition_kinds(first, second, written_before):
    kinds = set()
    if first.kind == "write" and second.kind == "read":
        if first.address == second.address:
            kinds.add("read after write, same word")
        elif first.row != second.row and first.group != second.group:
            kinds.add("read after write, other row and group")
    if first.kind == "read" and second.kind == "write":
        kinds.add("write after read")
    if second.kind == "read" and written_before == second.address:
        kinds.add("read two cycles after write")
    return kinds


REQUIRED_KINDS = {"read after write, same word", "read after write, other row and group",
                  "write after read", "read two cycles after write"}


def test_interleave_schedule_shape():
    plan = schedule.interleave_schedule()
    kinds = [cycle.kind for cycle in plan.cycles]
    assert kinds[:2] == ["idle", "idle"]
    assert "idle" not in kinds[2:]
    assert 20 <= len(kinds) <= 24
    assert plan.before == plan.cycles[0]
    assert schedule.build("interleave") == plan


def test_interleave_opens_with_the_failing_case():
    cycles = schedule.interleave_schedule().cycles[2:11]
    found = [(cycle.kind, cycle.address,
              cycle.data if cycle.kind == "write" else cycle.expect) for cycle in cycles]
    assert found == FAILING_CASE
    assert (cycles[1].row, cycles[1].group) == (5, 1)


def test_interleave_holds_every_transition_with_a_group_change_after():
    cycles = schedule.interleave_schedule().cycles
    accesses = [cycle for cycle in cycles if cycle.kind != "idle"]
    seen, changed = set(), set()
    for index, (first, second, after) in enumerate(access_pairs(cycles)):
        written_before = None
        if index > 0 and accesses[index - 1].kind == "write":
            written_before = accesses[index - 1].address
        kinds = transition_kinds(first, second, written_before)
        seen |= kinds
        if after is not None and after.group != second.group:
            changed |= kinds
    assert seen == REQUIRED_KINDS
    assert changed == REQUIRED_KINDS


def test_interleave_reads_follow_the_write_history():
    contents = {}
    reads = 0
    for cycle in schedule.interleave_schedule().cycles:
        if cycle.kind == "write":
            contents[cycle.address] = cycle.data
        elif cycle.kind == "read":
            assert cycle.address in contents
            assert cycle.expect == contents[cycle.address]
            assert cycle.data == cycle.expect ^ 0b1111
            reads += 1
    assert reads >= 10


def test_interleave_reads_both_senses_on_every_column():
    senses = {}
    rows = set()
    for cycle in schedule.interleave_schedule().cycles:
        if cycle.kind != "read":
            continue
        rows.add(cycle.row)
        for bit in range(4):
            senses.setdefault((bit, cycle.group), set()).add(cycle.expect >> bit & 1)
    assert set(senses) == {(bit, group) for bit in range(4) for group in range(4)}
    assert all(values == {0, 1} for values in senses.values())
    assert len(rows) >= 4


@pytest.mark.parametrize("seed", [1, 7, 99])
def test_correct_memory_passes_the_interleave(seed):
    assert Memory(seed=seed).errors(schedule.interleave_schedule()) == 0


def test_interleave_catches_write_then_read_disturb():
    assert Memory(disturb=True).errors(schedule.interleave_schedule()) > 0


# ------------------------------------------------------------------------------
# Generated decks
# ------------------------------------------------------------------------------
def circuit_lines(deck):
    lines = []
    in_control = False
    for line in deck.splitlines():
        if line.startswith(".control"):
            in_control = True
        elif line.startswith(".endc"):
            in_control = False
        elif not in_control and not line.startswith("*"):
            lines.append(line)
    return lines


def joined(lines):
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def source_points(deck, pin, quarter):
    for card in joined(circuit_lines(deck)[1:]):
        if card.startswith(f"v{pin} {pin}_src 0 pwl("):
            body = card.split("pwl(", 1)[1].rsplit(")", 1)[0]
            break
    else:
        raise AssertionError(f"no source for {pin}")

    names = {"vdd": 1.0, "quarter": quarter, "floor": math.floor, "__builtins__": {}}
    tokens = body.split()
    times, levels = [], []
    for time, level in zip(tokens[0::2], tokens[1::2]):
        times.append(float(time[:-1]) if time.endswith("n") else float(time))
        levels.append(eval(level.strip("{}"), names) if level.startswith("{") else float(level))
    return np.array(times), np.array(levels)


def test_committed_decks_are_current():
    assert (ROOT / "benches" / "words.sp").read_text() == gen_benches.words_deck()
    assert (ROOT / "benches" / "pattern.sp").read_text() == gen_benches.pattern_deck()
    assert (ROOT / "benches" / "quick.sp").read_text() == gen_benches.quick_deck()
    assert (ROOT / "benches" / "interleave.sp").read_text() == gen_benches.interleave_deck()


def test_quick_schedule_reads_back_what_it_wrote():
    plan = schedule.build("quick")
    written = {(cycle.row, cycle.group): cycle.data
               for cycle in plan.cycles if cycle.kind == "write"}
    reads = [plan.cycles[index] for index in plan.reads()]
    assert len(written) == 3 and len(reads) == 4
    assert {(cycle.row, cycle.group) for cycle in reads} == set(written)
    for cycle in reads:
        assert cycle.expect == written[(cycle.row, cycle.group)]
    assert reads[2].expect ^ reads[3].expect == schedule.WORD_MASK


def test_decks_use_the_parameters():
    words = gen_benches.words_deck()
    pattern = gen_benches.pattern_deck()
    assert any("{vdd}" in line for line in circuit_lines(words))
    assert any("{vdd" in line for line in circuit_lines(pattern))
    assert ".param quarter=0" in pattern.splitlines()
    assert any("quarter" in line and not line.startswith(".param")
               for line in circuit_lines(pattern))


def test_deck_header_and_output():
    for name, deck in (("words", gen_benches.words_deck()), ("pattern", gen_benches.pattern_deck()),
                       ("interleave", gen_benches.interleave_deck())):
        lines = deck.splitlines()
        assert not lines[0].startswith("*")
        assert f"{name}.sp" in lines[2] and "tools/gen_benches.py" in lines[2]
        assert ".include macro/poise_sram.sp" in lines
        assert "set num_threads=1" in lines
        wrdata = next(line for line in lines if line.startswith("wrdata "))
        assert wrdata.split()[1:] == [schedule.DATA_FILE[name]] + list(schedule.VECTORS)
        assert ".meas" not in deck.lower()


@pytest.mark.parametrize("name, quarter",
                         [("words", 0), ("interleave", 0)] + [("pattern", q) for q in QUARTERS])
def test_deck_stimulus_follows_the_schedule(name, quarter):
    decks = {"words": gen_benches.words_deck, "pattern": gen_benches.pattern_deck,
             "interleave": gen_benches.interleave_deck}
    deck = decks[name]()
    plan = schedule.build(name, quarter)
    period = schedule.PERIOD_NS[name]
    edges = schedule.FIRST_EDGE_NS + period * np.arange(len(plan.cycles))

    for pin in schedule.INPUT_PINS:
        times, levels = source_points(deck, pin, quarter)
        assert np.all(np.diff(times) >= 0)
        expected = [cycle.levels()[pin] for cycle in plan.cycles]
        # Inputs are settled from 0.3 ns after one edge to 0.2 ns after the next.
        for offset in (-period + 0.3, 0.0, 0.2):
            assert list(np.interp(edges + offset, times, levels)) == expected
        assert np.interp(0.0, times, levels) == plan.before.levels()[pin]


def test_deck_clock_and_stop():
    deck = gen_benches.words_deck()
    times, levels = source_points(deck, "clk", 0)
    rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)] - 0.1
    count = len(schedule.words_schedule().cycles)
    assert list(rises) == pytest.approx(10.0 + 5.0 * np.arange(count + 1))
    assert f"tran 100p {10 + 5 * (count + 1)}n 0 100p" in deck.splitlines()


def analysis_lines(deck):
    lines = deck.splitlines()
    start = lines.index("* Analysis")
    return [line for line in lines[start:] if not line.startswith("tran ")]


def trim_lines(deck):
    return [line for line in deck.splitlines() if "trim" in line.lower()]


def test_interleave_deck_saves_what_words_saves():
    words = gen_benches.words_deck()
    interleave = gen_benches.interleave_deck()
    assert interleave.splitlines()[0] == "poise_sram interleave testbench"
    assert (analysis_lines(interleave)
            == analysis_lines(words.replace("wrdata words.data", "wrdata interleave.data")))
    assert trim_lines(interleave) == trim_lines(words)
    options = [line for line in words.splitlines() if line.startswith(".option")]
    assert options and f"reltol={gen_benches.RELTOL}" in options[0]
    assert options == [line for line in interleave.splitlines() if line.startswith(".option")]
    count = len(schedule.interleave_schedule().cycles)
    assert f"tran 100p {10 + 5 * (count + 1):g}n 0 100p" in interleave.splitlines()


def test_cycle_limit_shortens_the_deck():
    deck = gen_benches.words_deck(cycles=6)
    assert "tran 100p 45n 0 100p" in deck.splitlines()
    times, _ = source_points(deck, "cen", 0)
    assert times.max() < 45
