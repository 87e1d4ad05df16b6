"""The logic's fixed-point arithmetic, bit for bit as rtl/yucca_logic.sv does it.

Formats: r = radix / 2^12 (Q2.12, 14 bits), q = 1/r (Q0.20), weights and residues Q12.12 (24 bits).
A 10-bit code c enters as the residue c << 14, that is the 12-bit code 4c.
"""

import numpy as np

RADIX_BITS = 14
Q_BITS = 20
WEIGHT_BITS = 24
STEPS = 22          # bits of a search frame, and the most in use
SEARCH_STEPS = 12
HALF = Q_BITS // 2

RADIX_ONE = 4096
RADIX_TWO = 8192
Q_HALF = 1 << (Q_BITS - 1)
RADIX_START = 6144  # the search's first trial, r = 1.5
TOP_TWO = 0x800200
M_TWO = 14

WEIGHT_MASK = (1 << WEIGHT_BITS) - 1


def divide(numerator, denominator, quotient_bits):
    """The restoring divider: floor(numerator 2^quotient_bits / denominator), numerator below it."""
    if not 0 <= numerator < denominator:
        raise ValueError(f"divider needs 0 <= numerator < denominator, got {numerator}, {denominator}")
    return (numerator << quotient_bits) // denominator


def reciprocal(radix):
    """q = 1/r in Q0.20, as both search dividers and the load path form it."""
    return divide(RADIX_ONE, radix, Q_BITS)


def weight_next(weight, q):
    """w(i-1) = w(i) q, rounded, from two 24 x 10 partial products."""
    q_high = q >> HALF
    q_low = q & ((1 << HALF) - 1)
    product_high = weight * q_high
    product_low = weight * q_low
    product_sum = product_high + ((product_low + (1 << (Q_BITS - 1))) >> HALF)
    return (product_sum >> HALF) & WEIGHT_MASK


def weights(top, q, count):
    """The weights of a translation, first (largest) first."""
    out = [top]
    for _ in range(count - 1):
        out.append(weight_next(out[-1], q))
    return out


def translate(residue, top, q, count):
    """Greedy translation, top weight first; bits returned in frame order (first cycle first)."""
    decided = []
    weight = top
    for _ in range(count):
        take = residue >= weight
        decided.append(take)
        if take:
            residue -= weight
        weight = weight_next(weight, q)
    return decided[::-1]


def translate_codes(codes, top, q, count):
    """Frame bits (codes x count, first cycle first) of 10-bit codes, vectorised."""
    residue = np.asarray(codes, dtype=np.int64) << 14
    bits = np.zeros((residue.size, count), dtype=np.int8)
    weight = top
    for position in range(count - 1, -1, -1):
        take = residue >= weight
        bits[:, position] = take
        residue = residue - np.where(take, weight, 0)
        weight = weight_next(weight, q)
    return bits


def residue_of_b(q):
    """B = ceil(2^14 q) in 14-bit codes, as a Q12.12 residue: the pair is taken a quarter of a
    12-bit LSB apart, because the search decides at V_B = V_A where the right radix gives one
    step of the pair."""
    ceiling = (q + 63) >> 6
    return (ceiling << 10) & WEIGHT_MASK


def residue_of_a(q):
    return (residue_of_b(q) - 1024) & WEIGHT_MASK


def gain_correction(q):
    """M and the top weight for normal translation from q, as CHAIN and GAIN do.

    The chain runs P(j) = 2^24 q^j and stops at the least M >= 2 with 2^13 (P(M-1) - P(M)) + P(M)
    below 2^24 (bottom weight G under half a 12-bit LSB), or at 22; top = 2^24 (1 - q) / (1 - q^M).
    """
    weight = q << 4
    residue = 0
    count = 1
    while True:
        difference = (residue - weight) & WEIGHT_MASK
        chain_sum = ((difference & 0x7FF) << 13) + weight
        met = (difference >> 11) == 0 and not (chain_sum >> WEIGHT_BITS) & 1
        if (count >= 2 and met) or count == STEPS:
            break
        residue = weight
        weight = weight_next(weight, q)
        count += 1
    numerator = ((1 << Q_BITS) - q) << 4
    denominator = (1 << WEIGHT_BITS) - weight
    top = divide(numerator, denominator, WEIGHT_BITS) & WEIGHT_MASK
    return count, top


def load_radix(radix_in):
    """What radix_load leaves in use: radix, q, M and top weight."""
    radix = radix_in if radix_in > RADIX_ONE else RADIX_ONE + 1
    q = reciprocal(radix)
    m, top = gain_correction(q)
    return radix, q, m, top


def search_pair(q):
    """Frame bits of A and B for a search step at q (22 bits each, first cycle first)."""
    top = q << 4
    bits_a = translate(residue_of_a(q), top, q, STEPS)
    bits_b = translate(residue_of_b(q), top, q, STEPS)
    return bits_a, bits_b


def search(decide):
    """The twelve-step successive approximation of r over [1, 2), from r = 1.5.

    decide(step, bits_a, bits_b) returns the comparator's output (1 raises r). Each trial moves by
    half its interval; the last decision keeps the trial or the code below it. Returns the radix
    found (Q2.12), its M and top weight.
    """
    radix = RADIX_START
    q = reciprocal(radix)
    for step in range(1, SEARCH_STEPS + 1):
        last = step == SEARCH_STEPS
        step_size = 1 if last else 1 << (SEARCH_STEPS - 1 - step)
        bits_a, bits_b = search_pair(q)
        if decide(step, bits_a, bits_b):
            radix = radix if last else radix + step_size
        else:
            radix = radix - step_size
        q = reciprocal(radix)
    m, top = gain_correction(q)
    return radix, m, top


def pair_code(top, q, m):
    """The calibration pair's B: the least 10-bit code whose translation sets the top bit."""
    bits = translate_codes(np.arange(1024), top, q, m)
    high = np.flatnonzero(bits[:, m - 1])
    if high.size == 0 or high[0] == 0:
        raise ValueError("no 10-bit code pair straddles the top bit")
    return int(high[0])
