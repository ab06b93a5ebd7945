# ==============================================================================
# failure.py -- sense-amplifier decision and read-failure probability
# ==============================================================================

import numpy as np
from scipy.stats import norm

# The specification's limit on the offset sigma, so the probabilities hold for
# any amplifier that passes sign-off, whatever the offset bench measured.
OFFSET_SIGMA_V = 15e-3

WORDS     = 64
BITS      = 4
AMPLIFIERS = BITS


# ------------------------------------------------------------------------------
# One decision
# ------------------------------------------------------------------------------
def sensed_bit(stored, dv, offset):
    """Bit the amplifier resolves for a cell holding `stored`.

    dv is the differential at sense-enable (V, never negative) and offset the
    amplifier's input-referred offset (V), positive towards reading 1.
    """
    if dv < 0:
        raise ValueError("dv must not be negative")
    differential = dv if stored else -dv
    return int(differential + offset > 0)


# ------------------------------------------------------------------------------
# Probabilities
# ------------------------------------------------------------------------------
def pfail_bit(dv, sigma=OFFSET_SIGMA_V):
    """One read of one cell resolves wrong, for a Gaussian offset of one sign."""
    return float(norm.sf(dv / sigma))


def pfail_array(dv, sigma=OFFSET_SIGMA_V, amplifiers=AMPLIFIERS):
    """One read of the whole array has a wrong bit.

    The array holds both values under every amplifier, so an amplifier fails
    the read when its offset exceeds dv in either direction. The offsets of
    the amplifiers are independent.
    """
    both_sides = 2.0 * norm.sf(dv / sigma)
    if both_sides >= 1.0:
        return 1.0
    return float(-np.expm1(amplifiers * np.log1p(-both_sides)))


def searched_code(passes):
    """Code that the trim search keeps: first passing code plus one, up to 3.

    passes is a sequence of four booleans for codes 0 to 3; None when no code
    passes.
    """
    for code, passed in enumerate(passes):
        if passed:
            return min(code + 1, len(passes) - 1)
    return None
