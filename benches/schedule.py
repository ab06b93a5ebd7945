# ==============================================================================
# schedule.py -- cycle schedules of the memory benches
# ==============================================================================

from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Bench timing and output
# ------------------------------------------------------------------------------
FIRST_EDGE_NS = 10.0
INPUT_DELAY_NS = 0.2
PERIOD_NS = {"words": 5.0, "pattern": 4.0, "quick": 5.0, "interleave": 5.0}
DATA_FILE = {"words": "words.data", "pattern": "pattern.data", "quick": "quick.data",
             "interleave": "interleave.data"}
WORDLINE_FILE = "wordlines.data"
WORDLINE_VECTORS = ("time", "wl0", "wl3")
TIMING_FILE = "timing.data"
TIMING_VECTORS = ("time", "dwl", "sef", "pre",
                  "sa0", "sb0", "sa1", "sb1", "sa2", "sb2", "sa3", "sb3")
COLUMN_FILE = "columns.data"
COLUMN_VECTORS = ("time",) + tuple(f"{line}{bit}_{group}" for bit in range(4)
                                   for group in range(4) for line in ("bl", "blb"))

VECTORS = ("time", "clk", "q0", "q1", "q2", "q3", "se0", "se1", "se2", "se3",
           "bl0", "blb0", "bl1", "blb1", "bl2", "blb2", "bl3", "blb3")

# ------------------------------------------------------------------------------
# Organisation
# ------------------------------------------------------------------------------
ROWS = 16
GROUPS = 4
BITS = 4
WORD_MASK = (1 << BITS) - 1
ADDRESS_MASK = ROWS * GROUPS - 1
IDLE_EVERY = 8

ADDRESS_PINS = ("a5", "a4", "a3", "a2", "a1", "a0")
DATA_PINS = ("d3", "d2", "d1", "d0")
INPUT_PINS = ("cen", "wen") + ADDRESS_PINS + DATA_PINS


@dataclass(frozen=True)
class Cycle:
    kind: str
    address: int
    data: int
    expect: int | None = None

    @property
    def row(self):
        return self.address >> 2

    @property
    def group(self):
        return self.address & 3

    def levels(self):
        levels = {"cen": int(self.kind == "idle"),
                  "wen": int(self.kind == "read")}
        for index, pin in enumerate(ADDRESS_PINS):
            levels[pin] = self.address >> (5 - index) & 1
        for index, pin in enumerate(DATA_PINS):
            levels[pin] = self.data >> (3 - index) & 1
        return levels


@dataclass(frozen=True)
class Schedule:
    name: str
    cycles: tuple
    before: Cycle

    def reads(self):
        return [index for index, cycle in enumerate(self.cycles)
                if cycle.kind == "read"]


# ------------------------------------------------------------------------------
# Cycle builders
# ------------------------------------------------------------------------------
def write(row, group, value):
    return Cycle("write", row << 2 | group, value)


def read(row, group, value):
    return Cycle("read", row << 2 | group, value ^ WORD_MASK, value)


def idle(following, flip=ADDRESS_MASK):
    return Cycle("idle", following.address ^ flip, following.data ^ WORD_MASK)


def with_idles(accesses, flip=ADDRESS_MASK, adjacent=None):
    # An idle cycle may not split the pair starting at index adjacent.
    cycles = []
    for index, access in enumerate(accesses):
        cycles.append(access)
        following = index + 1
        if following % IDLE_EVERY or following == len(accesses):
            continue
        if index == adjacent:
            continue
        cycles.append(idle(accesses[following], flip))
    return cycles


# ------------------------------------------------------------------------------
# Words bench
# ------------------------------------------------------------------------------
def words_schedule():
    writes = []
    for row in range(ROWS):
        writes.append(write(row, row % 4, 0b1010 if row % 2 == 0 else 0b0101))
    # The first read follows a write to another group, so a disturb of the
    # read row's word in the written group shows at (5, 3).
    writes.append(write(0, 1, 0b0001))
    writes.append(write(5, 3, 0b1011))
    writes.append(write(0, 3, 0b0100))

    contents = {(cycle.row, cycle.group): cycle.data for cycle in writes}

    def read_back(row, group):
        return read(row, group, contents[(row, group)])

    reads = [read_back(5, 1)]
    reads += [read_back(row, row % 4) for row in range(ROWS)]
    reads += [read_back(0, 1), read_back(5, 3), read_back(0, 3)]

    accesses = writes + reads
    body = with_idles(accesses, adjacent=len(writes) - 1)
    opening = [idle(accesses[0]), idle(accesses[0])]
    return Schedule("words", tuple(opening + body), opening[0])


# ------------------------------------------------------------------------------
# Quick bench, a few words in three rows and groups
# ------------------------------------------------------------------------------
QUICK_WORDS = ((0, 0, 0b1010), (5, 1, 0b0101), (10, 2, 0b1010))


def quick_schedule():
    writes = [write(row, group, value) for row, group, value in QUICK_WORDS]
    reads = [read(row, group, value) for row, group, value in QUICK_WORDS]
    reads.append(reads[1])
    accesses = writes + reads
    opening = [idle(accesses[0]), idle(accesses[0])]
    return Schedule("quick", tuple(opening + accesses), opening[0])


# ------------------------------------------------------------------------------
# Pattern bench
# ------------------------------------------------------------------------------
def checkerboard(row, group, invert):
    return WORD_MASK if (row + group) % 2 != invert else 0


def pattern_schedule(quarter):
    if quarter not in range(4):
        raise ValueError(f"quarter must be 0 to 3, not {quarter!r}")
    half = quarter % 2
    invert = quarter // 2
    words = [(half * 8 + row, group) for row in range(8) for group in range(GROUPS)]

    writes = [write(row, group, checkerboard(row, group, invert))
              for row, group in words]
    reads = [read(row, group, checkerboard(row, group, invert))
             for row, group in words]

    # a5 selects the half under test and is held for the whole run, idle
    # cycles included.
    flip = ADDRESS_MASK >> 1
    cycles = with_idles(writes + reads, flip)
    return Schedule("pattern", tuple(cycles), idle(writes[0], flip))


# ------------------------------------------------------------------------------
# Interleave bench, reads and writes mixed across rows and groups
# ------------------------------------------------------------------------------
# The sequence of design review finding R49, kept exactly as reported. Word
# 21 is row 5, group 1.
INTERLEAVE_CASE = (
    ("write", 0, 0, 0b0000),
    ("write", 5, 1, 0b0000),
    ("read",  0, 0, None),
    ("write", 0, 0, 0b1111),
    ("read",  5, 1, None),
    ("read",  0, 0, None),
    ("write", 5, 1, 0b1111),
    ("read",  0, 0, None),
    ("read",  5, 1, None),
)

# Groups 2 and 3 in rows 3, 10 and 15 with mixed data, so every column of
# every group reads both senses. Adds a read right after a write of the
# same word, and a read right after a write to another row of the read
# word's own group with every column written the other way.
INTERLEAVE_TAIL = (
    ("write", 10, 2, 0b0101),
    ("read",  10, 2, None),
    ("write", 15, 3, 0b1010),
    ("read",  10, 2, None),
    ("read",  15, 3, None),
    ("write", 15, 2, 0b1010),
    ("read",  10, 2, None),
    ("read",  15, 2, None),
    ("write", 3,  3, 0b0101),
    ("read",  3,  3, None),
    ("read",  5,  1, None),
)


def interleave_schedule():
    contents = {}
    accesses = []
    for kind, row, group, value in INTERLEAVE_CASE + INTERLEAVE_TAIL:
        if kind == "write":
            contents[(row, group)] = value
            accesses.append(write(row, group, value))
        else:
            accesses.append(read(row, group, contents[(row, group)]))
    opening = [idle(accesses[0]), idle(accesses[0])]
    return Schedule("interleave", tuple(opening + accesses), opening[0])


def build(name, quarter=0):
    if name == "words":
        return words_schedule()
    if name == "pattern":
        return pattern_schedule(quarter)
    if name == "quick":
        return quick_schedule()
    if name == "interleave":
        return interleave_schedule()
    raise ValueError(f"unknown bench {name!r}")
