# ==============================================================================
# trim_cases.py -- dies and expected results of the trim-search bench
# ==============================================================================

from dataclasses import dataclass

from memory_model import (CODES, OFFSET_SIGMA_V, Die, expected_result, first_pass,
                          predicted_passes)

ANY = "any"


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    die:       Die
    intent:    object = ANY
    weak_word: object = None

    def passes(self, dv_v):
        return predicted_passes(self.die, dv_v)

    def visited(self, dv_v):
        first = first_pass(self.passes(dv_v))
        return list(range(CODES if first is None else first + 1))

    def result(self, dv_v):
        return expected_result(self.die, dv_v)


@dataclass(frozen=True)
class Case:
    name:     str
    searches: tuple


def _midway(low, high):
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------------------
# Offsets are placed between the differentials of neighbouring codes, so every
# directed case keeps its meaning for any dv_v that rises with the code. An
# amplifier with a positive offset reads a stored 0 wrong once the offset
# exceeds dv, and one with a negative offset reads a stored 1 wrong.

def build_cases(dv_v):
    dv0, dv1, dv2, dv3 = dv_v
    quiet = Die.nominal()
    cases = []

    def add(name, *searches):
        cases.append(Case(name, tuple(searches)))

    # first pass at each code
    add("first_pass_0", Search(quiet.with_offset(0, 0.5 * dv0), 0))
    add("first_pass_1", Search(quiet.with_offset(1, _midway(dv0, dv1)), 1))
    add("first_pass_2", Search(quiet.with_offset(2, -_midway(dv1, dv2)), 2))
    add("first_pass_3", Search(quiet.with_offset(3, _midway(dv2, dv3)), 3))

    # every amplifier fails below code 3
    between = _midway(dv2, dv3)
    only_top = Die([between, -between, between, -between], quiet.factors)
    add("only_code_3", Search(only_top, 3))

    # no code passes
    add("no_pass", Search(quiet.with_offset(1, -1.5 * dv3), None))

    # One cell holding 0 is weakened until the amplifier offset wins at the
    # failing codes. Word 37 fails at codes 0 and 1, word 63 (the last read)
    # at code 0 only and word 0 (the first read) at codes 0 to 2.
    lean = 0.5 * dv0

    def weak(word, bit, up_to):
        factor = lean / _midway(dv_v[up_to], dv_v[up_to + 1])
        return quiet.with_offset(bit, lean).with_factor(word, bit, factor)

    add("weak_cell_word_37", Search(weak(37, 2, 1), 2, 37))
    add("pass_after_fail_last_word", Search(weak(63, 0, 0), 1, 63))
    add("weak_cell_first_word", Search(weak(0, 3, 2), 3, 0))

    # Outputs left unknown must count as failures, not as a match.
    add("floating_below_2", Search(quiet.with_floating({0, 1}), 2))
    add("floating_always", Search(quiet.with_floating(range(CODES)), None))

    # restart after no pass
    add("restart_after_no_pass",
        Search(quiet.with_offset(2, 1.5 * dv3), None),
        Search(quiet, 0))

    # random dies at the model's offset sigma
    for seed in (101, 102, 103, 104):
        add(f"random_model_{seed}", Search(Die.random(seed, OFFSET_SIGMA_V)))

    # Wide dies put the offset sigma at half of dv_v[1] so that the kept code
    # varies from die to die. They are not at the model's sigma.
    for seed in (201, 202, 203, 204):
        add(f"random_wide_{seed}", Search(Die.random(seed, 0.5 * dv1)))

    for case in cases:
        for search in case.searches:
            found = first_pass(search.passes(dv_v))
            if search.intent != ANY and found != search.intent:
                raise CaseError(f"{case.name}: the model law gives the first pass at "
                                f"{found}, the case is built for {search.intent}")
    return cases
