"""The logic's search run on the model's own DAC, the calibrated transfer, and its figures."""

import dataclasses

import numpy as np

from . import dac, logic
from .linearity import inl_dnl

CODES = 1024


def calibrate(params, rng=None):
    """Radix (Q2.12), M and top weight found by the twelve-step search on this DAC.

    Each decision is cmp = (V_B - V_A + noise > offset): the comparator, auto-zeroed on V_A, sees
    V_B. Noise (two held samples and the comparator) is drawn from rng when given.
    """
    offset = params.cmp_offset_mv * 1e-3
    sigma = params.decision_noise_uv() * 1e-6

    def decide(step, bits_a, bits_b):
        held_a, held_b = dac.held(params, [bits_a, bits_b])
        noise = rng.normal(0.0, sigma) if rng is not None else 0.0
        return int(held_b - held_a + noise > offset)

    return logic.search(decide)


def transfer(params, radix):
    """Held output of every 10-bit code, translated with the radix loaded as the logic does."""
    radix, q, m, top = logic.load_radix(radix)
    bits = logic.translate_codes(np.arange(CODES), top, q, m)
    return dac.held(params, bits), bits, q, m, top


def step_error_signed(volts, code_b):
    """V(B) - V(A) - 1 LSB in LSB of the line through codes 0 and 1023."""
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    return (volts[code_b] - volts[code_b - 1]) / lsb - 1


def step_error(volts, code_b):
    return abs(step_error_signed(volts, code_b))


def figures(params, radix):
    """INL, DNL, the pair and its step error at a radix."""
    volts, bits, q, m, top = transfer(params, radix)
    inl, dnl = inl_dnl(volts)
    code_b = logic.pair_code(top, q, m)
    return {"radix": radix, "m": m, "volts": volts, "inl": inl, "dnl": dnl, "pair_code_b": code_b,
            "inl_lsb": float(np.max(np.abs(inl))), "dnl_lsb": float(np.max(np.abs(dnl))),
            "step_error_lsb": step_error(volts, code_b),
            "step_error_signed_lsb": step_error_signed(volts, code_b)}


def calibrated(params, rng=None):
    radix, _, _ = calibrate(params, rng)
    return figures(params, radix)


def noisy(params, runs, first_seed=1):
    """Step error and INL over `runs` calibrations, each with its own fixed seed."""
    steps, inls, radices = [], [], []
    for seed in range(first_seed, first_seed + runs):
        result = calibrated(params, np.random.default_rng(seed))
        steps.append(result["step_error_lsb"])
        inls.append(result["inl_lsb"])
        radices.append(result["radix"])
    return np.array(steps), np.array(inls), np.array(radices)


# TERMS
# each returns the parameters with one term of the fit set to its ideal value
def _mean(params, *names):
    return sum(getattr(params, name) for name in names) / len(names)


def without_halves_mismatch(params):
    changes = {}
    for base in ("tau_high_{}_us", "tau_low_{}_us", "fast_share_{}", "tau_fast_{}_ns", "delay_first_{}_ns",
                 "delay_high_{}_ns", "delay_low_{}_ns", "tdel_gain_{}", "tdel_offset_{}_v", "last_high_{}_v"):
        value = _mean(params, base.format("p"), base.format("n"))
        changes[base.format("p")] = changes[base.format("n")] = value
    return dataclasses.replace(params, **changes)


def without_level_taus(params):
    changes = {}
    for half in ("p", "n"):
        value = _mean(params, f"tau_high_{half}_us", f"tau_low_{half}_us")
        changes[f"tau_high_{half}_us"] = changes[f"tau_low_{half}_us"] = value
    return dataclasses.replace(params, **changes)


def without_fast_mode(params):
    return dataclasses.replace(params, fast_share_p=0.0, fast_share_n=0.0)


def without_delays(params):
    changes = {}
    for half in ("p", "n"):
        for level in ("first", "high", "low"):
            changes[f"delay_{level}_{half}_ns"] = 0.0
    return dataclasses.replace(params, **changes)


def without_handover(params):
    return dataclasses.replace(params, last_high_p_v=0.0, last_high_n_v=0.0)


def without_amplifier_gain(params):
    return dataclasses.replace(params, gain_db=[200.0] * len(params.gain_db))


def without_comparator_offset(params):
    return dataclasses.replace(params, cmp_offset_mv=0.0)


TERMS = {
    "halves_mismatch": without_halves_mismatch,
    "level_taus": without_level_taus,
    "fast_mode": without_fast_mode,
    "driver_delays": without_delays,
    "handover": without_handover,
    "amplifier_gain": without_amplifier_gain,
    "comparator_offset": without_comparator_offset,
}


def best_radix(params, radix, reach=4):
    """The radix within `reach` codes of the one found whose transfer has the least INL."""
    results = [figures(params, code) for code in range(radix - reach, radix + reach + 1)]
    return min(results, key=lambda result: result["inl_lsb"])
