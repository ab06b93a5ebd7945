# ==============================================================================
# memory_model.py -- macro port model with the sense failure law
# ==============================================================================

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.failure import BITS, OFFSET_SIGMA_V, WORDS, searched_code, sensed_bit  # noqa: E402

CODES = 4

# The model holds every cell at its nominal current, so the spread of the
# current factor in a random die is this bench's own choice. It moves dv by a
# few percent, and the amplifier offset still decides most reads.
FACTOR_SIGMA = 0.05


class CaseFileError(Exception):
    pass


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class CaseFile:
    corner: str
    dv_v:   tuple
    note:   str


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_case_file(path):
    path = Path(path)
    if not path.is_file():
        raise CaseFileError(f"{path}: case file not found")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CaseFileError(f"{path}: cannot read ({error})") from None
    if not isinstance(data, dict):
        raise CaseFileError(f"{path}: not a JSON object")

    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise CaseFileError(f"{path}: 'corner' is missing or not a name")

    dv = data.get("dv_v")
    if not isinstance(dv, list) or len(dv) != CODES:
        raise CaseFileError(f"{path}: 'dv_v' is not a list of {CODES} values")
    if not all(_number(value) and math.isfinite(value) for value in dv):
        raise CaseFileError(f"{path}: 'dv_v' holds a value that is not a finite number")
    if dv[0] <= 0:
        raise CaseFileError(f"{path}: 'dv_v' must be positive")
    # Every directed case places offsets between neighbouring codes.
    if any(later <= earlier for earlier, later in zip(dv, dv[1:])):
        raise CaseFileError(f"{path}: 'dv_v' does not rise with the code")

    note = data.get("note", "")
    if not isinstance(note, str):
        raise CaseFileError(f"{path}: 'note' is not text")
    return CaseFile(corner, tuple(float(value) for value in dv), note)


# ------------------------------------------------------------------------------
# Die
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Die:
    offsets:  np.ndarray
    factors:  np.ndarray
    floating: frozenset = frozenset()

    def __post_init__(self):
        offsets = np.array(self.offsets, dtype=float)
        factors = np.array(self.factors, dtype=float)
        if offsets.shape != (BITS,) or not np.all(np.isfinite(offsets)):
            raise ValueError(f"offsets must be {BITS} finite values")
        if factors.shape != (WORDS, BITS) or not np.all(np.isfinite(factors)):
            raise ValueError(f"factors must be {WORDS} by {BITS} finite values")
        if np.any(factors <= 0):
            raise ValueError("current factors must be positive")
        floating = frozenset(self.floating)
        if not floating <= set(range(CODES)):
            raise ValueError(f"floating codes must lie in 0 to {CODES - 1}")
        object.__setattr__(self, "offsets", offsets)
        object.__setattr__(self, "factors", factors)
        object.__setattr__(self, "floating", floating)

    @classmethod
    def nominal(cls):
        return cls(np.zeros(BITS), np.ones((WORDS, BITS)))

    @classmethod
    def random(cls, seed, offset_sigma=OFFSET_SIGMA_V, factor_sigma=FACTOR_SIGMA):
        rng = np.random.default_rng(seed)
        offsets = rng.normal(0.0, offset_sigma, BITS)
        factors = np.exp(rng.normal(0.0, factor_sigma, (WORDS, BITS)))
        return cls(offsets, factors)

    def with_offset(self, bit, volts):
        offsets = self.offsets.copy()
        offsets[bit] = volts
        return Die(offsets, self.factors, self.floating)

    def with_factor(self, word, bit, factor):
        factors = self.factors.copy()
        factors[word, bit] = factor
        return Die(self.offsets, factors, self.floating)

    # A die whose read outputs float (an open sense path) at these codes.
    def with_floating(self, codes):
        return Die(self.offsets, self.factors, frozenset(codes))


# ------------------------------------------------------------------------------
# Failure law
# ------------------------------------------------------------------------------
def checkerboard(word):
    return 0b1111 if ((word >> 2) ^ word) & 1 else 0b0000


def read_word(die, dv, word, stored):
    q = 0
    for bit in range(BITS):
        value = (stored >> bit) & 1
        q |= sensed_bit(value, dv * die.factors[word, bit], die.offsets[bit]) << bit
    return q


def failing_words(die, dv):
    return [word for word in range(WORDS)
            if read_word(die, dv, word, checkerboard(word)) != checkerboard(word)]


def predicted_passes(die, dv_v):
    return [code not in die.floating and not failing_words(die, dv)
            for code, dv in enumerate(dv_v)]


def first_pass(passes):
    return next((code for code, passed in enumerate(passes) if passed), None)


def expected_result(die, dv_v):
    """Kept code and no_pass as the search should leave them."""
    kept = searched_code(predicted_passes(die, dv_v))
    return (CODES - 1, True) if kept is None else (kept, False)


# ------------------------------------------------------------------------------
# Macro ports
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Access:
    code: int
    kind: str
    word: int
    data: object


class MacroMemory:
    """Array contents and the reads the die makes of them.

    A word never written since the model was made reads as None (unknown).
    """

    def __init__(self, die, dv_v):
        if len(dv_v) != CODES:
            raise ValueError(f"dv_v must hold {CODES} values")
        self.die         = die
        self.dv_v        = tuple(dv_v)
        self.words       = [None] * WORDS
        self.accesses    = []
        self.wrong_reads = []

    def write(self, word, data, code):
        self.accesses.append(Access(code, "write", word, data))
        self.words[word] = data

    def read(self, word, code):
        stored = self.words[word]
        if stored is None:
            q = None
        elif code in self.die.floating:
            q = None
            self.wrong_reads.append((len(self.accesses), code, word))
        else:
            q = read_word(self.die, self.dv_v[code], word, stored)
            if q != stored:
                self.wrong_reads.append((len(self.accesses), code, word))
        self.accesses.append(Access(code, "read", word, q))
        return q
