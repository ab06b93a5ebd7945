# ==============================================================================
# test_readout.py -- read-out figures on known-answer waveforms
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import readout
import schedule
from schedule import idle, read, write

VDD = 1.8
LEVEL = VDD / 2
PERIOD = 5.0
FIRST = schedule.FIRST_EDGE_NS
STEP = 0.01
RAMP = 0.04
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Synthetic bench
# ------------------------------------------------------------------------------
class Trace:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start, end, level):
        self.points += [(start, self.points[-1][1]), (end, level)]

    def ramp(self, centre, level):
        self.move(centre - RAMP / 2, centre + RAMP / 2, level)

    def sample(self, time):
        times, levels = zip(*self.points)
        return np.interp(time, times, levels)


class Bench:
    """Waveforms whose crossings and differentials are set per read and bit."""

    def __init__(self, cycles, period=PERIOD):
        self.cycles = list(cycles)
        self.period = period
        self.edges = FIRST + period * np.arange(len(self.cycles) + 1)
        self.q_delay = {}
        self.se_delay = {}
        self.margin = {}
        self.stuck_q = set()
        self.no_se = set()
        self.q_words = {}
        self.wl_fall = {}
        self.dwl_ramp = {}
        self.sef_ramp = {}
        self.latch = {}
        self.deficit = {}
        self.no_precharge_end = set()

    def waves(self):
        stop = self.edges[-1] + self.period
        time = np.arange(0.0, stop, STEP)
        waves = {"time": time}

        clock = Trace(0.0)
        for edge in self.edges:
            clock.ramp(edge, VDD)
            clock.ramp(edge + self.period / 2, 0.0)
        waves["clk"] = clock.sample(time)

        current = 0
        q_traces = [Trace(0.0) for _ in range(schedule.BITS)]
        for index, cycle in enumerate(self.cycles):
            word = self.q_words.get(index, cycle.expect if cycle.kind == "read" else None)
            if word is None:
                continue
            for bit, trace in enumerate(q_traces):
                value = word >> bit & 1
                if (index, bit) in self.stuck_q or value == current >> bit & 1:
                    continue
                delay = self.q_delay.get((index, bit), 1.0)
                trace.ramp(self.edges[index] + delay, VDD * value)
                current ^= 1 << bit
        for bit, trace in enumerate(q_traces):
            waves[f"q{bit}"] = trace.sample(time)

        sense = Trace(0.0)
        lines = [(Trace(VDD), Trace(VDD)) for _ in range(schedule.BITS)]
        for index, cycle in enumerate(self.cycles):
            if cycle.kind != "read":
                continue
            edge = self.edges[index]
            delay = self.se_delay.get(index, 0.8)
            release = edge + 0.6 * self.period
            if index not in self.no_se:
                sense.ramp(edge + delay, VDD)
                sense.ramp(release, 0.0)
            for bit, (true, complement) in enumerate(lines):
                margin = self.margin.get((index, bit), 0.2)
                high = bool(cycle.expect >> bit & 1) == (margin > 0)
                # The falling side drops linearly so that the pair is margin
                # apart at the sense instant and twice that at the release.
                falling = complement if high else true
                falling.move(edge, edge + 2 * delay, VDD - 2 * abs(margin))
                falling.ramp(release, VDD)
        for bit in range(len(lines)):
            waves[f"se{bit}"] = sense.sample(time)

        # The wordline ramp is centred wl_fall after the sense instant, 60 ps
        # by default, so it is still at the rail when sense-enable crosses.
        for end in (0, 3):
            wordline = Trace(0.0)
            for index, cycle in enumerate(self.cycles):
                if cycle.kind != "read":
                    continue
                sense_instant = self.edges[index] + self.se_delay.get(index, 0.8)
                wordline.ramp(self.edges[index] + 0.3, VDD)
                wordline.ramp(sense_instant + self.wl_fall.get((index, end), 0.06), 0.0)
            waves[f"wl{end}"] = wordline.sample(time)
        for bit, (true, complement) in enumerate(lines):
            waves[f"bl{bit}"] = true.sample(time)
            waves[f"blb{bit}"] = complement.sample(time)
        waves.update(self.timing_waves(time))
        return waves

    # Dummy wordline, sense-enable net, precharge, latch nodes and columns.
    # Ramps are centred on the 10 ps grid, so each 10 to 90 % rise is exactly
    # 0.8 of the ramp's width.
    def timing_waves(self, time):
        waves = {}
        dummy, sense_net, precharge = Trace(0.0), Trace(0.0), Trace(0.0)
        latch = [(Trace(VDD), Trace(VDD)) for _ in range(schedule.BITS)]
        columns = {name: Trace(VDD) for name in schedule.COLUMN_VECTORS[1:]}
        for index, cycle in enumerate(self.cycles):
            edge = self.edges[index]
            release = edge + 0.6 * self.period
            if index not in self.no_precharge_end:
                precharge.ramp(edge + 0.1, VDD)
                precharge.ramp(release, 0.0)
            if cycle.kind != "read":
                continue
            width = self.dwl_ramp.get(index, RAMP)
            dummy.move(edge + 0.2, edge + 0.2 + width, VDD)
            dummy.ramp(release, 0.0)
            width = self.sef_ramp.get(index, RAMP)
            sense_net.move(edge + 0.5, edge + 0.5 + width, VDD)
            sense_net.ramp(release, 0.0)
            delay = self.se_delay.get(index, 0.8)
            for bit, (true, complement) in enumerate(latch):
                margin = self.latch.get((index, bit), 0.09)
                high = bool(cycle.expect >> bit & 1) == (margin > 0)
                falling = complement if high else true
                falling.move(edge, edge + 2 * delay, VDD - 2 * abs(margin))
                falling.ramp(release, VDD)
            for bit in range(schedule.BITS):
                for line in ("bl", "blb"):
                    lowered = self.deficit.get((index, bit, line), 0.0)
                    if lowered:
                        trace = columns[f"{line}{bit}_{cycle.group}"]
                        trace.move(edge - 1.0, edge - 0.99, VDD - lowered)
                        trace.move(edge + 0.5, edge + 0.51, VDD)
        waves["dwl"] = dummy.sample(time)
        waves["sef"] = sense_net.sample(time)
        waves["pre"] = precharge.sample(time)
        for bit, (true, complement) in enumerate(latch):
            waves[f"sa{bit}"] = true.sample(time)
            waves[f"sb{bit}"] = complement.sample(time)
        for name, trace in columns.items():
            waves[name] = trace.sample(time)
        return waves

    def timing(self, waves=None):
        waves = self.waves() if waves is None else waves
        return readout.clock_edges(waves, len(self.cycles), LEVEL)

    def access(self):
        waves = self.waves()
        edges, following, _ = self.timing(waves)
        return readout.access_times(self.cycles, waves, edges, following, LEVEL)

    def margins(self):
        waves = self.waves()
        edges, following, _ = self.timing(waves)
        return readout.sense_margins(self.cycles, waves, edges, following, LEVEL)


def write_data(path, waves, vectors=schedule.VECTORS):
    columns = [waves["time"] * 1e-9] + [
        waves[name] if name != "time" else waves["time"] * 1e-9 for name in vectors]
    header = " ".join(readout.expected_header(vectors))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments="")


def write_words(folder, waves):
    write_data(folder / "words.data", waves)
    write_data(folder / schedule.WORDLINE_FILE, waves, schedule.WORDLINE_VECTORS)
    write_data(folder / schedule.TIMING_FILE, waves, schedule.TIMING_VECTORS)
    write_data(folder / schedule.COLUMN_FILE, waves, schedule.COLUMN_VECTORS)


# Cycles 2, 4 and 5 are timed reads. Cycle 1 is the first read and cycle 6
# is not a full toggle.
SMALL = [
    write(0, 0, 0b1010),
    read(0, 0, 0b1010),
    read(1, 1, 0b0101),
    idle(read(2, 2, 0b1010)),
    read(2, 2, 0b1010),
    read(3, 3, 0b0101),
    read(4, 0, 0b0111),
    idle(write(0, 0, 0)),
]
TIMED = [2, 4, 5]


# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
def test_clock_edges_are_the_rising_crossings():
    bench = Bench(SMALL)
    edges, following, period = bench.timing()
    assert period == pytest.approx(PERIOD, abs=1e-9)
    assert edges == pytest.approx(bench.edges[:-1], abs=1e-9)
    assert following == pytest.approx(bench.edges[1:], abs=1e-9)


def test_clock_period_is_measured():
    bench = Bench(SMALL, period=3.0)
    bench.q_delay = {(2, 0): 2.5}
    assert bench.timing()[2] == pytest.approx(3.0, abs=1e-9)
    assert bench.access()[2] == pytest.approx(2.5, abs=1e-9)


def test_missing_clock_edges_fail():
    bench = Bench(SMALL)
    waves = bench.waves()
    with pytest.raises(readout.ReadoutError, match="shorter"):
        readout.clock_edges(waves, len(SMALL) + 3, LEVEL)


# ------------------------------------------------------------------------------
# Access
# ------------------------------------------------------------------------------
def test_timed_reads():
    assert readout.timed_reads(SMALL) == TIMED


@pytest.mark.parametrize("slow_read", TIMED)
@pytest.mark.parametrize("slow_bit", range(4))
def test_access_is_the_latest_bit_of_the_slowest_read(slow_read, slow_bit):
    bench = Bench(SMALL)
    for index in TIMED:
        for bit in range(4):
            bench.q_delay[(index, bit)] = 0.5 + 0.1 * bit + 0.05 * index
    bench.q_delay[(slow_read, slow_bit)] = 1.37
    access = bench.access()
    assert set(access) == set(TIMED)
    assert access[slow_read] == pytest.approx(1.37, abs=1e-9)
    assert max(access.values()) == pytest.approx(1.37, abs=1e-9)


def test_access_ignores_untimed_reads():
    bench = Bench(SMALL)
    for bit in range(4):
        bench.q_delay[(1, bit)] = 3.9
        bench.q_delay[(6, bit)] = 3.9
    bench.q_delay[(4, 2)] = 0.73
    for index in TIMED:
        for bit in range(4):
            bench.q_delay.setdefault((index, bit), 0.41)
    assert max(bench.access().values()) == pytest.approx(0.73, abs=1e-9)


def test_access_fails_when_a_bit_never_moves():
    bench = Bench(SMALL)
    bench.stuck_q = {(4, 1)}
    with pytest.raises(readout.ReadoutError, match="cycle 4: q1"):
        bench.access()


def test_access_fails_when_a_bit_moves_the_wrong_way():
    # q3 rises where the expected word asks it to fall.
    bench = Bench(SMALL)
    bench.q_words = {1: 0b0010, 2: 0b1101}
    with pytest.raises(readout.ReadoutError, match="cycle 2: q3 does not fall"):
        bench.access()


def test_access_fails_when_a_bit_moves_after_the_next_edge():
    bench = Bench(SMALL)
    bench.q_delay[(5, 0)] = PERIOD + 0.3
    with pytest.raises(readout.ReadoutError, match="cycle 5: q0"):
        bench.access()


# ------------------------------------------------------------------------------
# Bitline differential
# ------------------------------------------------------------------------------
READS = [1, 2, 4, 5, 6]


def test_margins_are_signed_toward_the_expected_data():
    bench = Bench(SMALL)
    bench.se_delay = {index: 0.6 + 0.1 * index for index in READS}
    for index in READS:
        for bit in range(4):
            bench.margin[(index, bit)] = 0.1 + 0.01 * index + 0.002 * bit
    bench.margin[(4, 1)] = -0.05
    margins = bench.margins()
    assert set(margins) == {(index, bit) for index in READS for bit in range(4)}
    for key, value in margins.items():
        assert value == pytest.approx(bench.margin[key], abs=1e-9)


@pytest.mark.parametrize("small_read, large_read", [(1, 6), (6, 1), (4, 2)])
def test_smallest_and_largest_margin(small_read, large_read):
    bench = Bench(SMALL)
    for index in READS:
        for bit in range(4):
            bench.margin[(index, bit)] = 0.3
    bench.margin[(small_read, 3)] = 0.121
    bench.margin[(small_read, 0)] = 0.187
    bench.margin[(large_read, 0)] = 0.642
    values = bench.margins().values()
    assert min(values) == pytest.approx(0.121, abs=1e-9)
    assert max(values) == pytest.approx(0.642, abs=1e-9)


def test_margin_fails_without_sense_enable():
    bench = Bench(SMALL)
    bench.no_se = {5}
    with pytest.raises(readout.ReadoutError, match="cycle 5: se0"):
        bench.margins()


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
def test_error_count():
    cycles = [idle(write(0, 0, 1)), write(0, 0, 1), read(0, 0, 0b1010),
              write(1, 0, 2), idle(read(0, 0, 3)), read(0, 0, 0b0011)]
    assert readout.count_errors(cycles, [0b1111, 0b0110, 0b1010, 0b1010, 0b1010, 0b0011]) == 0
    assert readout.count_errors(cycles, [0, 0, 0b1000, 0b1000, 0b1000, 0b0011]) == 1
    assert readout.count_errors(cycles, [0, 0, 0b1010, 0b1011, 0b1010, 0b0011]) == 1
    assert readout.count_errors(cycles, [0, 0, 0b1010, 0b1010, 0b0101, 0b1100]) == 8


def test_sampled_words_and_errors():
    bench = Bench(SMALL)
    bench.q_words = {2: 0b1001}
    waves = bench.waves()
    edges, _, period = bench.timing(waves)
    words = readout.sample_words(waves, edges + period - 0.1, LEVEL)
    assert words == [0b0000, 0b1010, 0b1001, 0b1001, 0b1010, 0b0101, 0b0111, 0b0111]
    # q2 and q3 are wrong at cycle 2, and the idle cycle after it holds that word.
    assert readout.count_errors(SMALL, words) == 2


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------
def words_bench():
    plan = schedule.words_schedule()
    bench = Bench(plan.cycles)
    timed = readout.timed_reads(plan.cycles)
    for number, index in enumerate(plan.reads()):
        bench.se_delay[index] = 0.7 + 0.001 * number
        for bit in range(4):
            bench.q_delay[(index, bit)] = 1.2 + 0.01 * bit
            bench.margin[(index, bit)] = 0.25 + 0.001 * number + 0.0001 * bit
    bench.q_delay[(timed[5], 2)] = 2.345
    bench.margin[(plan.reads()[10], 1)] = 0.1234
    bench.margin[(plan.reads()[15], 3)] = 0.4321
    bench.wl_fall[(plan.reads()[7], 3)] = 0.075
    return bench


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def run_main(monkeypatch, folder, bench="words", vdd=VDD, quarter=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    if quarter is not None:
        monkeypatch.setenv("SIGNOFF_QUARTER", str(quarter))
    return readout.main([bench])


def test_words_run(tmp_path, monkeypatch, capsys):
    write_words(tmp_path, words_bench().waves())
    assert run_main(monkeypatch, tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "errors = 0",
        "t_access_ns = 2.3450",
        "dv_sense_mv = 123.4000",
        "dv_largest_read_mv = 432.1000",
        "wl_at_se_pct = 100.0000",
        "load_match_dwl = 1.0000",
        "load_match_se = 1.0000",
        "dv_latch_mv = 90.0000",
        "precharge_level_pct = 100.0000",
        "wl_fall_lag_ps = 75.0000",
        "t_se_far_ns = 0.7070",
        "t_wl_fall_ns = 0.7820",
    ]


@pytest.mark.parametrize("end", [0, 3])
@pytest.mark.parametrize("early, late", [(0.01, 0.03), (0.03, 0.01)])
def test_wordline_level_is_the_lowest_at_sense_enable(tmp_path, monkeypatch, capsys,
                                                      end, early, late):
    # A ramp centred 10 ps after the sense instant has fallen a quarter of
    # its 40 ps by then (75 %), one centred 30 ps after is still at the rail.
    bench = words_bench()
    reads = schedule.build("words", 0).reads()
    bench.wl_fall[(reads[3], end)] = early
    bench.wl_fall[(reads[9], end)] = late
    write_words(tmp_path, bench.waves())
    assert run_main(monkeypatch, tmp_path) == 0
    assert printed(capsys)["wl_at_se_pct"] == "75.0000"


def test_words_run_needs_the_wordline_file(tmp_path, monkeypatch, capsys):
    write_data(tmp_path / "words.data", words_bench().waves())
    assert run_main(monkeypatch, tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "wordlines.data" in captured.err


def test_words_run_counts_errors(tmp_path, monkeypatch, capsys):
    bench = words_bench()
    # (0, 1) is read two cycles from the end and is not a timed read.
    last = bench.cycles[-3]
    bench.q_words = {len(bench.cycles) - 3: last.expect ^ 0b0100}
    write_words(tmp_path, bench.waves())
    assert run_main(monkeypatch, tmp_path) == 0
    assert capsys.readouterr().out.splitlines()[0] == "errors = 1"


@pytest.mark.parametrize("delay, errors", [(4.85, 0), (4.95, 2)])
def test_words_are_sampled_just_before_the_next_edge(tmp_path, monkeypatch, capsys,
                                                     delay, errors):
    # The last read (0100 after 1011) moves every bit; q0 and q2 are delayed.
    bench = words_bench()
    last = len(bench.cycles) - 1
    bench.q_delay[(last, 0)] = delay
    bench.q_delay[(last, 2)] = delay
    write_words(tmp_path, bench.waves())
    assert run_main(monkeypatch, tmp_path) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"errors = {errors}"


def test_threshold_follows_the_supply(tmp_path, monkeypatch, capsys):
    # A 0.6 V threshold moves every rising crossing 6.7 ps earlier, which
    # shortens the bitline discharge seen at the smallest read's sense instant.
    write_words(tmp_path, words_bench().waves())
    assert run_main(monkeypatch, tmp_path, vdd=1.2) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    shift = RAMP / 2 - RAMP * 0.6 / VDD
    assert float(printed["t_access_ns"]) == pytest.approx(2.345, abs=1e-4)
    assert float(printed["dv_sense_mv"]) == pytest.approx(
        123.4 * (0.71 - shift) / 0.71, abs=1e-4)

    assert run_main(monkeypatch, tmp_path, vdd=4.0) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "0 clock edges" in captured.err


@pytest.mark.parametrize("quarter", [0, 3])
def test_pattern_run(tmp_path, monkeypatch, capsys, quarter):
    plan = schedule.pattern_schedule(quarter)
    bench = Bench(plan.cycles, period=schedule.PERIOD_NS["pattern"])
    write_data(tmp_path / "pattern.data", bench.waves())
    assert run_main(monkeypatch, tmp_path, "pattern", quarter=quarter) == 0
    assert capsys.readouterr().out.splitlines() == ["errors = 0"]

    other = schedule.pattern_schedule(quarter ^ 2)
    assert run_main(monkeypatch, tmp_path, "pattern", quarter=quarter ^ 2) == 0
    errors = int(capsys.readouterr().out.split("=")[1])
    assert errors == 4 * len(other.reads())


@pytest.mark.parametrize("quarter", ["", "4", "1.5", "two"])
def test_pattern_needs_a_quarter(tmp_path, monkeypatch, capsys, quarter):
    monkeypatch.delenv("SIGNOFF_QUARTER", raising=False)
    assert run_main(monkeypatch, tmp_path, "pattern",
                    quarter=quarter if quarter else None) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_QUARTER" in captured.err


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def reference_lines(tmp_path_factory):
    path = tmp_path_factory.mktemp("reference") / "words.data"
    write_data(path, words_bench().waves())
    return path.read_text().splitlines()


@pytest.mark.parametrize("damage, message", [
    ("empty", "empty"),
    ("blank", "empty"),
    ("header only", "fewer than two"),
    ("wrong header", "header"),
    ("missing column", "missing se2"),
    ("garbled", "not numeric"),
    ("short row", "fields"),
    ("nan", "nan"),
    ("backwards", "time decreases"),
    ("truncated", "shorter"),
    ("binary", "cannot read"),
])
def test_damaged_files_fail(tmp_path, monkeypatch, capsys, reference_lines, damage, message):
    lines = list(reference_lines)
    header, rows = lines[0], lines[1:]
    write_words(tmp_path, words_bench().waves())
    path = tmp_path / "words.data"
    if damage == "empty":
        path.write_text("")
    elif damage == "blank":
        path.write_text("\n \n")
    elif damage == "header only":
        path.write_text(header + "\n")
    elif damage == "wrong header":
        path.write_text("\n".join([header.replace("blb3", "blb4")] + rows))
    elif damage == "missing column":
        keep = [index for index, name in enumerate(header.split()) if name != "se2"]
        trimmed = [" ".join(line.split()[index] for index in keep) for line in lines]
        path.write_text("\n".join(trimmed))
    elif damage == "garbled":
        rows[500] = rows[500].replace("e", "x", 3)
        path.write_text("\n".join([header] + rows))
    elif damage == "short row":
        rows[700] = " ".join(rows[700].split()[:-1])
        path.write_text("\n".join([header] + rows))
    elif damage == "nan":
        fields = rows[900].split()
        fields[5] = "nan"
        rows[900] = " ".join(fields)
        path.write_text("\n".join([header] + rows))
    elif damage == "backwards":
        rows[1000], rows[1001] = rows[1001], rows[1000]
        path.write_text("\n".join([header] + rows))
    elif damage == "truncated":
        path.write_text("\n".join([header] + rows[: len(rows) * 9 // 10]))
    elif damage == "binary":
        path.write_bytes(b"\xff\xfe\x00" * 100)

    assert run_main(monkeypatch, tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert run_main(monkeypatch, tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not found" in captured.err


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment_fails(tmp_path, monkeypatch, capsys, variable):
    write_data(tmp_path / "words.data", words_bench().waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv(variable)
    assert readout.main(["words"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert variable in captured.err


def test_unknown_bench_fails(capsys):
    assert readout.main(["trim"]) == 1
    assert "usage" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# ngspice output format
# ------------------------------------------------------------------------------
def test_ngspice_wrdata_file_is_read():
    # Every third row of a words run of the macro at tt, cut to 12 cycles.
    waves = readout.load_waveforms(CASES / "stub_words.data")
    assert set(waves) == set(schedule.VECTORS)
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(75.0, abs=0.05)
    edges, _, period = readout.clock_edges(waves, 12, LEVEL)
    assert period == pytest.approx(PERIOD, abs=0.01)
    with pytest.raises(readout.ReadoutError, match="shorter"):
        readout.figures("words", 0, waves, VDD)


# ------------------------------------------------------------------------------
# Rise times, latch differential, precharge level and wordline fall
# ------------------------------------------------------------------------------
def figures_of(bench):
    waves = bench.waves()
    return readout.figures("words", 0, waves, VDD, waves, waves, waves)


@pytest.mark.parametrize("width", [0.1, 0.2])
def test_rise_time_of_a_known_ramp(width):
    time = np.arange(0.0, 2.0, 0.01)
    ramp = np.clip((time - 0.5) / width, 0.0, 1.0) * VDD
    rise = readout.rise_time(time, ramp, 0.1 * VDD, 0.9 * VDD, 0.0, 2.0)
    assert rise == pytest.approx(0.8 * width, abs=1e-9)
    assert readout.rise_time(time, VDD - ramp, 0.1 * VDD, 0.9 * VDD, 0.0, 2.0) is None


@pytest.mark.parametrize("vector, figure", [("dwl", "load_match_dwl"), ("sef", "load_match_se")])
@pytest.mark.parametrize("width, ratio", [(2 * RAMP, 2.0), (RAMP / 2, 0.5)])
def test_load_ratio_against_the_wordline(vector, figure, width, ratio):
    bench = words_bench()
    ramps = bench.dwl_ramp if vector == "dwl" else bench.sef_ramp
    ramps[schedule.words_schedule().reads()[4]] = width
    assert figures_of(bench)[figure] == pytest.approx(ratio, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_load_ratio_farthest_from_one_wins(first, second):
    bench = words_bench()
    reads = schedule.words_schedule().reads()
    bench.dwl_ramp[reads[2]] = first
    bench.dwl_ramp[reads[9]] = second
    assert figures_of(bench)["load_match_dwl"] == pytest.approx(0.75, abs=1e-6)
    assert readout.farthest_from_one([1.25, 0.75]) == 0.75
    assert readout.farthest_from_one([0.75, 1.4]) == 1.4


def test_load_ratio_fails_without_a_dummy_wordline_rise():
    bench = words_bench()
    waves = bench.waves()
    waves["dwl"] = np.zeros_like(waves["dwl"])
    with pytest.raises(readout.ReadoutError, match="dummy wordline"):
        readout.figures("words", 0, waves, VDD, waves, waves, waves)


@pytest.mark.parametrize("small, large", [(3, 11), (11, 3)])
def test_latch_differential_is_the_smallest_read(small, large):
    bench = words_bench()
    reads = schedule.words_schedule().reads()
    bench.latch[(reads[small], 2)] = 0.061
    bench.latch[(reads[large], 1)] = 0.122
    assert figures_of(bench)["dv_latch_mv"] == pytest.approx(61.0, abs=1e-6)


def test_latch_differential_toward_the_wrong_bit_is_negative():
    bench = words_bench()
    bench.latch[(schedule.words_schedule().reads()[5], 0)] = -0.03
    assert figures_of(bench)["dv_latch_mv"] == pytest.approx(-30.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.018, 0.054), (0.054, 0.018)])
def test_precharge_level_is_the_lowest_line(first, second):
    bench = words_bench()
    reads = schedule.words_schedule().reads()
    bench.deficit[(reads[1], 1, "blb")] = first
    bench.deficit[(reads[6], 3, "bl")] = second
    level = 100 * (VDD - 0.054) / VDD
    assert figures_of(bench)["precharge_level_pct"] == pytest.approx(level, abs=1e-6)


def test_precharge_level_ignores_unselected_columns():
    bench = words_bench()
    waves = bench.waves()
    index = schedule.words_schedule().reads()[2]
    group = bench.cycles[index].group
    other = (group + 1) % 4
    near = np.abs(waves["time"] - bench.edges[index]) < 0.5
    waves[f"bl2_{other}"] = waves[f"bl2_{other}"] - 0.5 * near
    results = readout.figures("words", 0, waves, VDD, waves, waves, waves)
    assert results["precharge_level_pct"] == pytest.approx(100.0, abs=1e-6)
    waves[f"bl2_{group}"] = waves[f"bl2_{group}"] - 0.09 * near
    results = readout.figures("words", 0, waves, VDD, waves, waves, waves)
    assert results["precharge_level_pct"] == pytest.approx(95.0, abs=1e-6)


def test_precharge_level_fails_when_precharge_never_ends():
    bench = words_bench()
    bench.no_precharge_end = {schedule.words_schedule().reads()[3]}
    with pytest.raises(readout.ReadoutError, match="precharge"):
        figures_of(bench)


@pytest.mark.parametrize("lag", [0.02, 0.09])
def test_wordline_fall_after_sense_enable(lag):
    bench = words_bench()
    reads = schedule.words_schedule().reads()
    bench.wl_fall = {(index, end): 0.05 for index in reads for end in (0, 3)}
    bench.wl_fall[(reads[12], 3)] = lag
    results = figures_of(bench)
    assert results["wl_fall_lag_ps"] == pytest.approx(1e3 * max(lag, 0.05), abs=1e-6)
    latest = reads[12] if lag > 0.05 else None
    if latest is not None:
        assert results["t_se_far_ns"] == pytest.approx(bench.se_delay[latest], abs=1e-9)
        assert results["t_wl_fall_ns"] == pytest.approx(bench.se_delay[latest] + lag, abs=1e-9)


def test_wordline_fall_fails_when_the_wordline_stays_high():
    bench = words_bench()
    waves = bench.waves()
    index = schedule.words_schedule().reads()[4]
    inside = ((waves["time"] > bench.edges[index] + 0.5)
              & (waves["time"] < bench.edges[index + 1] + 0.1))
    waves["wl3"] = np.where(inside, VDD, waves["wl3"])
    with pytest.raises(readout.ReadoutError, match="wl3 does not fall"):
        readout.figures("words", 0, waves, VDD, waves, waves, waves)


def damage_file(path, damage):
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 2)
        path.write_text("\n".join(lines))


@pytest.mark.parametrize("file_name", [schedule.TIMING_FILE, schedule.COLUMN_FILE])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_timing_files_fail(tmp_path, monkeypatch, capsys, file_name, damage):
    write_words(tmp_path, words_bench().waves())
    path = tmp_path / file_name
    damage_file(path, damage)
    assert run_main(monkeypatch, tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert file_name in captured.err


# ------------------------------------------------------------------------------
# Interleave run
# ------------------------------------------------------------------------------
def interleave_bench():
    plan = schedule.interleave_schedule()
    bench = Bench(plan.cycles)
    for number, index in enumerate(plan.reads()):
        bench.se_delay[index] = 0.7 + 0.002 * number
        for bit in range(4):
            bench.margin[(index, bit)] = 0.25 + 0.001 * number + 0.0001 * bit
            bench.latch[(index, bit)] = 0.11 + 0.001 * number
    reads = plan.reads()
    bench.margin[(reads[3], 2)] = 0.1717
    bench.latch[(reads[6], 1)] = 0.0812
    return bench


def write_interleave(folder, waves):
    write_data(folder / "interleave.data", waves)
    write_data(folder / schedule.TIMING_FILE, waves, schedule.TIMING_VECTORS)


def test_interleave_run(tmp_path, monkeypatch, capsys):
    write_interleave(tmp_path, interleave_bench().waves())
    assert run_main(monkeypatch, tmp_path, "interleave") == 0
    assert capsys.readouterr().out.splitlines() == [
        "errors = 0",
        "dv_sense_mv = 171.7000",
        "dv_latch_mv = 81.2000",
    ]


def test_interleave_counts_a_swapped_pair_of_bits(tmp_path, monkeypatch, capsys):
    # Bits 0 and 1 of a 0101 read come out swapped, two bits wrong, and the
    # write after it holds the same word on q.
    bench = interleave_bench()
    index = next(index for index in schedule.interleave_schedule().reads()
                 if bench.cycles[index].expect == 0b0101
                 and bench.cycles[index + 1].kind == "write")
    bench.q_words = {index: 0b0110}
    write_interleave(tmp_path, bench.waves())
    assert run_main(monkeypatch, tmp_path, "interleave") == 0
    assert printed(capsys)["errors"] == "2"


def test_interleave_counts_the_failing_reads_of_word_21(tmp_path, monkeypatch, capsys):
    # Both reads of word 21 in the opening case return the other word.
    bench = interleave_bench()
    misread = [index for index in schedule.interleave_schedule().reads()[:5]
               if bench.cycles[index].address == 21]
    assert len(misread) == 2
    bench.q_words = {index: bench.cycles[index].expect ^ 0b1111 for index in misread}
    for index in misread:
        for bit in range(4):
            bench.latch[(index, bit)] = -0.02
    write_interleave(tmp_path, bench.waves())
    assert run_main(monkeypatch, tmp_path, "interleave") == 0
    results = printed(capsys)
    assert results["errors"] == "8"
    assert float(results["dv_latch_mv"]) == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("latch", [0.059, 0.118])
def test_interleave_latch_differential_is_read_at_sense_enable(tmp_path, monkeypatch, capsys,
                                                                latch):
    # The latch pair keeps parting after sense-enable and is twice as far
    # apart at release, so a read-out at the wrong instant doubles the figure.
    bench = interleave_bench()
    bench.latch[(schedule.interleave_schedule().reads()[8], 3)] = latch
    write_interleave(tmp_path, bench.waves())
    assert run_main(monkeypatch, tmp_path, "interleave") == 0
    expected = min(latch, 0.0812) * 1e3
    assert float(printed(capsys)["dv_latch_mv"]) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("file_name", ["interleave.data", schedule.TIMING_FILE])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_interleave_files_fail(tmp_path, monkeypatch, capsys, file_name, damage):
    write_interleave(tmp_path, interleave_bench().waves())
    path = tmp_path / file_name
    damage_file(path, damage)
    assert run_main(monkeypatch, tmp_path, "interleave") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert file_name in captured.err
