"""The DAC's analog side: both relaxation halves through a frame, T_del, the sample and the hold.

Each half is the top plate's voltage against its summing node (the cap's voltage v). Its RC network
is the dominant pole with time constant tau and gain a0, plus the distributed RC's fast mode with
tau_f and gain 1 - a0. Driven to level u for a time t, each mode relaxes towards its share of u:

    x0(t) = a0 u + (x0 - a0 u) e^(-t/tau),      x1(t) = (1 - a0) u + (x1 - (1 - a0) u) e^(-t/tau_f)
    v = x0 + x1

tau depends on the driven level (the driver's two paths), so a half has r_high = e^(T/tau_high) and
r_low = e^(T/tau_low), and each level starts its own delay after the clock edge. Init leaves v = 0.
The M bits drive the p half, least significant first, and the n half with their complements. Then
both halves are driven to VREFL for T_del, and the reset opens, freezing each cap's charge:

    v_s = alpha x0 + beta + gamma b_last + (x1 - (1 - a0) u_low) e^(-T_del/tau_f)

alpha = e^(-T_del/tau) is T_del's attenuation of the dominant mode, beta the share of VREFL that T_del
adds, gamma the residue that a last bit at VREFH leaves (the drivers' hand-over to T_del); the fast
mode's own residue dies with e^(-T_del/tau_f). In hold
each cap flips around the amplifier, whose finite gain A at the output level V leaves

    V = (v_p - v_n) / (1 + 1/(A(V) beta_f)),      beta_f = C / (C + C_bottom)
"""

import numpy as np


def relax_step(slow, fast, level, duration, tau, a0, tau_fast):
    """Both modes after `duration` at `level` (arrays broadcast)."""
    slow = a0 * level + (slow - a0 * level) * np.exp(-duration / tau)
    fast = (1 - a0) * level + (fast - (1 - a0) * level) * np.exp(-duration / tau_fast)
    return slow, fast


def sample(params, half, high):
    """Each cap's voltage at the sample. high: (frames x M) booleans, the half's level a cycle."""
    term = lambda name: getattr(params, name.format(half=half))
    a0 = 1.0 - term("fast_share_{half}")
    tau_fast = term("tau_fast_{half}_ns") * 1e-3
    high = np.asarray(high, dtype=bool)
    delay = np.where(high, term("delay_high_{half}_ns"), term("delay_low_{half}_ns")) * 1e-3
    delay[:, 0] = term("delay_first_{half}_ns") * 1e-3
    duration = np.full(high.shape, params.clock_us)
    duration[:, :-1] += delay[:, 1:] - delay[:, :-1]

    slow = np.zeros(high.shape[0])
    fast = np.zeros(high.shape[0])
    for cycle in range(high.shape[1]):
        level = np.where(high[:, cycle], params.level_high_v, params.level_low_v)
        tau = np.where(high[:, cycle], term("tau_high_{half}_us"), term("tau_low_{half}_us"))
        slow, fast = relax_step(slow, fast, level, duration[:, cycle], tau, a0, tau_fast)
    fast_left = (fast - (1 - a0) * params.level_low_v) * np.exp(-params.tdel_ns / (tau_fast * 1e3))
    return (term("tdel_gain_{half}") * slow + term("tdel_offset_{half}_v")
            + term("last_high_{half}_v") * high[:, -1] + fast_left)


def hold_gain(params, held):
    """1 / (1 + 1/(A beta)) at each output level."""
    gain = 10 ** (np.interp(held, params.gain_out_v, params.gain_db) / 20)
    cap = (params.cap_p_pf + params.cap_n_pf) / 2
    beta = cap / (cap + params.cap_bottom_pf)
    return 1 / (1 + 1 / (gain * beta))


def held(params, bits):
    """Held differential output for frames of bits (frames x M, first cycle first)."""
    bits = np.atleast_2d(np.asarray(bits, dtype=bool))
    sampled = sample(params, "p", bits) - sample(params, "n", ~bits)
    return sampled * hold_gain(params, sampled * hold_gain(params, sampled))
