# ==============================================================================
# trim_bench.py -- cocotb cases for the trim search on the macro model
# ==============================================================================

import json
import os
from dataclasses import dataclass
from enum import Enum

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from trim_cases import build_cases
from memory_model import WORDS, MacroMemory, checkerboard, read_case_file

PERIOD_NS     = 5
ACCESS_NS     = 2
RESET_CYCLES  = 4
IDLE_CYCLES   = 3
SEARCH_CYCLES = 1000    # a search through all four codes takes about 540
HOLD_CYCLES   = 8

CASE_FILE = read_case_file(os.environ["TRIM_BENCH_CASE_FILE"])
DV_V      = CASE_FILE.dv_v
CASES     = {case.name: case for case in build_cases(DV_V)}
RECORD    = os.environ["TRIM_BENCH_RECORD"]

# an Enum, so that cocotb names each test after its case
CaseName = Enum("CaseName", list(CASES))

OUTPUTS = ("cen", "wen", "addr", "d", "trim", "busy", "done", "no_pass", "code")


@dataclass
class Sample:
    start:   int
    cen:     object
    wen:     object
    addr:    object
    d:       object
    trim:    object
    busy:    object
    done:    object
    no_pass: object
    code:    object

    def known(self):
        return all(getattr(self, name) is not None for name in OUTPUTS)


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, case):
        self.dut        = dut
        self.case       = case
        self.memory     = MacroMemory(case.searches[0].die, DV_V)
        self.trace      = []
        self.reset_left = RESET_CYCLES
        self.want_start = False
        self.released   = None
        self.tick       = Event()
        self.checks     = []
        self.results    = []

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed),
                            "detail": "" if passed else detail})
        if not passed:
            self.dut._log.error("%s: %s failed %s", self.case.name, name, detail)

    # Outputs are sampled on the falling edge, so each sample holds exactly what
    # the macro captures at the next rising edge.
    async def cycles(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            start = int(self.want_start and self.reset_left == 0)
            self.want_start = False
            sample = Sample(start, *(level(getattr(dut, name)) for name in OUTPUTS))
            self.trace.append(sample)

            if self.reset_left > 0:
                self.reset_left -= 1
                if self.reset_left == 0:
                    dut.rst_n.value = 1
                    self.released = len(self.trace)
            dut.start.value = start
            self.tick.set()

            await RisingEdge(dut.clk)
            await self.access(sample)

    # macro access at the rising edge
    async def access(self, sample):
        if sample.cen != 0:
            return
        if sample.wen is None or sample.addr is None or sample.trim is None:
            self.memory.accesses.append(None)
            return
        if sample.wen == 0:
            self.memory.write(sample.addr, sample.d, sample.trim)
            return
        q = self.memory.read(sample.addr, sample.trim)
        await Timer(ACCESS_NS, unit="ns")
        self.dut.q.value = LogicArray("XXXX") if q is None else q

    async def next_sample(self):
        await self.tick.wait()
        self.tick.clear()
        return self.trace[-1]

    # reset with the macro output unknown
    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.q.value = LogicArray("XXXX")
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False))
        cocotb.start_soon(self.cycles())
        while self.released is None:
            await self.next_sample()
        for _ in range(IDLE_CYCLES):
            await self.next_sample()

    # --------------------------------------------------------------------------
    # One search
    # --------------------------------------------------------------------------
    async def search(self, number, search):
        label = f"search {number}: " if len(self.case.searches) > 1 else ""
        self.memory.die = search.die
        accesses = len(self.memory.accesses)
        self.want_start = True

        started = None
        finished = None
        for _ in range(SEARCH_CYCLES):
            sample = await self.next_sample()
            if started is None and sample.start:
                started = len(self.trace) - 1
            elif started is not None and sample.done == 1:
                finished = len(self.trace) - 1
                break
        for _ in range(HOLD_CYCLES):
            await self.next_sample()

        self.check(label + "finishes", finished is not None,
                   f"done not seen within {SEARCH_CYCLES} cycles of start")
        if finished is None:
            for name in ("kept code", "handshake", "coverage", "model reads"):
                self.check(label + name, False, "search did not finish")
            return

        self.check_result(label, search, finished)
        self.check_handshake(label, started, finished)
        self.check_coverage(label, search, accesses)
        self.check_model(label, search, accesses)

    def check_result(self, label, search, finished):
        code, no_pass = search.result(DV_V)
        sample = self.trace[finished]
        self.results.append({"code": sample.code, "no_pass": sample.no_pass,
                             "expected_code": code, "expected_no_pass": int(no_pass)})
        self.check(label + "kept code", sample.code == code,
                   f"code {sample.code}, expected {code}")
        self.check(label + "no_pass", sample.no_pass == int(no_pass),
                   f"no_pass {sample.no_pass}, expected {int(no_pass)}")

    def check_handshake(self, label, started, finished):
        problems = []
        if self.trace[started].busy != 0:
            problems.append(f"busy already high at start (sample {started})")
        first = self.trace[started + 1]
        if first.busy != 1 or first.done != 0 or first.no_pass != 0:
            problems.append("busy, done and no_pass are not 1, 0, 0 the cycle after start")
        for index in range(started + 1, finished):
            sample = self.trace[index]
            if sample.busy != 1 or sample.done != 0:
                problems.append(f"busy {sample.busy} done {sample.done} mid-search "
                                f"(sample {index})")
                break
        end = self.trace[finished]
        if end.busy != 0:
            problems.append("busy still high with done")
        for index in range(finished + 1, finished + 1 + HOLD_CYCLES):
            sample = self.trace[index]
            held = (sample.busy, sample.done, sample.code, sample.no_pass)
            if held != (0, 1, end.code, end.no_pass):
                problems.append(f"result not held after done (sample {index})")
                break
        self.check(label + "handshake", not problems, "; ".join(problems))

    def check_coverage(self, label, search, first_access):
        accesses = self.memory.accesses[first_access:]
        problems = []
        if any(access is None for access in accesses):
            problems.append("access with unknown wen, addr or trim")
            accesses = [access for access in accesses if access is not None]

        visited = []
        for access in accesses:
            if not visited or visited[-1] != access.code:
                visited.append(access.code)
        expected = search.visited(DV_V)
        if visited != expected:
            problems.append(f"codes visited {visited}, expected {expected}")

        for code in sorted(set(visited)):
            block = [access for access in accesses if access.code == code]
            kinds = [access.kind for access in block]
            writes = [access for access in block if access.kind == "write"]
            reads = [access for access in block if access.kind == "read"]
            if kinds != ["write"] * WORDS + ["read"] * WORDS:
                problems.append(f"code {code}: {len(writes)} writes and {len(reads)} reads, "
                                f"not {WORDS} writes then {WORDS} reads")
            if sorted(access.word for access in writes) != list(range(WORDS)):
                problems.append(f"code {code}: writes do not cover every word once")
            if sorted(access.word for access in reads) != list(range(WORDS)):
                problems.append(f"code {code}: reads do not cover every word once")
            wrong = [access.word for access in writes
                     if access.data != checkerboard(access.word)]
            if wrong:
                problems.append(f"code {code}: checkerboard written wrong at words {wrong[:4]}")
        self.check(label + "coverage", not problems, "; ".join(problems))

    # The model's own reads must agree with the law that gave the expected code;
    # a disagreement is a bench fault rather than a logic one.
    def check_model(self, label, search, first_access):
        wrong = {}
        for index, code, word in self.memory.wrong_reads:
            if index >= first_access:
                wrong.setdefault(code, set()).add(word)
        passes = search.passes(DV_V)
        problems = [f"code {code}: model read {'wrong' if code in wrong else 'right'}, "
                    f"law says {'pass' if passes[code] else 'fail'}"
                    for code in search.visited(DV_V) if (code not in wrong) != passes[code]]
        if search.weak_word is not None:
            for code, words in sorted(wrong.items()):
                if words != {search.weak_word}:
                    problems.append(f"code {code}: words {sorted(words)} read wrong, "
                                    f"expected only {search.weak_word}")
        self.check(label + "model reads", not problems, "; ".join(problems))

    # --------------------------------------------------------------------------
    # Whole trace
    # --------------------------------------------------------------------------
    def check_trace(self):
        trace = self.trace[self.released:]
        unknown = [index for index, sample in enumerate(trace) if not sample.known()]
        self.check("outputs known", not unknown,
                   f"{len(unknown)} samples with unknown outputs after reset")

        # The replica decodes trim without a register, so trim must hold from
        # the edge before an access to the edge after it.
        moved = []
        for index in range(1, len(trace) - 1):
            if trace[index].cen == 0:
                around = {trace[index - 1].trim, trace[index].trim, trace[index + 1].trim}
                if len(around) != 1:
                    moved.append(index)
        self.check("trim static", not moved,
                   f"trim moves next to {len(moved)} accesses, first at sample "
                   f"{moved[0] + self.released if moved else None}")

        active = [index for index, sample in enumerate(trace)
                  if sample.busy == 0 and sample.cen != 1]
        self.check("idle while not busy", not active,
                   f"cen low with busy low at {len(active)} samples")

    async def run(self):
        await self.reset()
        for number, search in enumerate(self.case.searches, start=1):
            await self.search(number, search)
        self.check_trace()


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@cocotb.test
@cocotb.parametrize(case=list(CaseName))
async def trim_case(dut, case):
    name = case.name
    bench = Bench(dut, CASES[name])
    await bench.run()

    failed = [check["name"] for check in bench.checks if not check["passed"]]
    with open(RECORD, "a") as record:
        entry = {"case": name, "results": bench.results, "checks": bench.checks}
        record.write(json.dumps(entry) + "\n")
    assert not failed, f"{name}: {', '.join(failed)}"
