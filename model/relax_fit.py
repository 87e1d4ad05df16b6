"""Stored frames for the relaxation deck, and the fit of each half's modes to its waveform."""

import numpy as np
from scipy.optimize import least_squares

from . import dac
from .params import Params

# FRAMES
# first cycle first: runs of five for the time constants and the fast mode at their edges, and last
# bits at either level from cap voltages across the range, for the map through T_del. Twelve bits
# settle each half's own start (r0^-12 < 0.01 %) and keep the whole-macro run short
FRAMES = [
    "111110000011",
    "110010001110",
    "000000000001",
    "111111111110",
    "111111111111",
    "000000000000",
]
WAKE_FRAME_US = 5.0
FIRST_FRAME_US = 31.0
FRAME_PERIOD_US = 16.0
EDGE_NS = 2.0
RELEASE_US = 1.0
LSB_V = 1.6 / 1024

# READING THE RUN
# the bits are fitted on an even 5 ns grid (the run's time-step limit); each frame's sample is read in
# its hold, HOLD_READ_US after the reset opened: the held difference is still within 1e-4 LSB from
# 1.5 us on at tt_1v80_27 (0 and 37 C), and the next frame's Init comes 3 us - T_del after the opening
# (16 us frames: Init, 12 bits, then T_del of 0.15 to 0.25 us), at least 0.25 us after the reading
GRID_US = 0.005
HOLD_READ_US = 2.5
HOLD_FLAT_US = 0.5
HOLD_FLAT_LSB = 0.02
HOLD_MARGIN_US = 0.05


def frame_start_us(index):
    return FIRST_FRAME_US + FRAME_PERIOD_US * index


def frames_end_us():
    return frame_start_us(len(FRAMES))


def write_frames(path, vdd):
    """relax_frames.txt: time, pd, conv, drven, keep, bitp, bitn, each on the clock's rising edge.

    A wake frame of code 0 with the output switches closed comes first, as the logic starts after
    power-down; the fitted frames follow it.
    """
    rows = [(0.0, (1, 0, 0, 0, 0, 0))]
    state = (1, 0, 0, 0, 0, 0)

    def change(time_us, new):
        nonlocal state
        rows.append((time_us, state))
        rows.append((time_us + EDGE_NS * 1e-3, new))
        state = new

    change(RELEASE_US, (0, 0, 0, 0, 0, 0))
    frames = [(WAKE_FRAME_US, "0" * len(FRAMES[0]), 1)]
    frames += [(frame_start_us(index), frame, 0) for index, frame in enumerate(FRAMES)]
    for start, frame, keep in frames:
        change(start, (0, 1, 0, keep, 0, 0))
        for cycle, bit in enumerate(frame):
            bit = int(bit)
            change(start + 1 + cycle, (0, 1, 1, keep, bit, 1 - bit))
        change(start + 1 + len(frame), (0, 0, 0, 0, 0, 0))
    rows.append((frames_end_us(), state))
    with open(path, "w") as handle:
        for time_us, levels in rows:
            handle.write(f"{time_us * 1e-6:.9e} " + " ".join(f"{level * vdd:g}" for level in levels) + "\n")


def read_wave(path):
    """Columns of wrdata with a header row: time, cap_p, cap_n, rst, tdel, conv, at the simulator's own
    time points (finer than the 5 ns limit at every edge)."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 1000:
        raise ValueError(f"{path}: expected six columns of a whole run, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {"time_us": data[:, 0] * 1e6, "p": data[:, 1], "n": data[:, 2],
            "rst": data[:, 3], "tdel": data[:, 4], "conv": data[:, 5]}


def on_grid(wave, step_us=GRID_US):
    """Both halves on an even grid from the run's start, for the fit over the bits: the least squares
    then weighs each stretch of a bit alike, not the simulator's crowded points at its edges."""
    time = np.arange(int(wave["time_us"][-1] / step_us + 1e-6) + 1) * step_us
    return {"time_us": time, "p": np.interp(time, wave["time_us"], wave["p"]),
            "n": np.interp(time, wave["time_us"], wave["n"])}


def crossings(time, signal, level, rising):
    """Times at which `signal` crosses `level`, and the time step that brackets each."""
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1] if rising is None else
                           (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    # linear interpolation between the two points around each crossing
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0), t1 - t0


def frame_timing(wave, vdd):
    """Each frame's T_del window (tdel high, us), the reset's opening (us), and the longest time step
    around a T_del edge (ns): T_del is known to that step, no better."""
    half = vdd / 2
    (tdel_rise, rise_step), (tdel_fall, fall_step), (rst_fall, _) = (
        crossings(wave["time_us"], wave[name], half, rising)
        for name, rising in (("tdel", True), ("tdel", False), ("rst", False)))
    late = tdel_rise > FIRST_FRAME_US
    tdel_rise, rise_step = tdel_rise[late], rise_step[late]
    late = tdel_fall > FIRST_FRAME_US
    tdel_fall, fall_step = tdel_fall[late], fall_step[late]
    rst_fall = rst_fall[rst_fall > FIRST_FRAME_US]
    if not (tdel_rise.size == tdel_fall.size == rst_fall.size == len(FRAMES)):
        raise ValueError(f"expected {len(FRAMES)} frames, found T_del {tdel_rise.size}/{tdel_fall.size} "
                         f"and {rst_fall.size} samples")
    starts = np.array([frame_start_us(index) for index in range(len(FRAMES))])
    if np.any((tdel_rise < starts) | (tdel_fall < tdel_rise) | (rst_fall < tdel_rise)):
        raise ValueError("T_del and the reset's opening are out of order in a frame")
    step_ns = float(max(rise_step.max(), fall_step.max()) * 1e3)
    return tdel_rise, tdel_fall, rst_fall, step_ns


def held(wave, rst_fall):
    """Each frame's frozen charge as each half's cap voltage, read HOLD_READ_US after the reset opened,
    and the largest drift of the difference before the reading (LSB).

    The charge that the summing node keeps is set as the reset opens, but the cap's voltage moves for
    a few hundred ns after it (the reset switches' channel charge, the drivers opening, the flip onto
    the outputs, the loads' kick through the output switch). Once the hold has settled the cap sits
    between its output and the virtual ground with no current in R, so its voltage is the frozen
    charge over C (within C_bottom / (C A) of the held value, microvolts). Both halves' common mode
    settles last, with the CMFB, and leaves the difference alone; a difference that still moves by
    HOLD_FLAT_LSB over the HOLD_FLAT_US before the reading, or a reading that is not inside the hold,
    fails the fit."""
    time = wave["time_us"]
    read = rst_fall + HOLD_READ_US
    ends = np.array([frame_start_us(index + 1) for index in range(len(FRAMES))]) - HOLD_MARGIN_US
    if np.any(read > ends) or read[-1] > time[-1]:
        raise ValueError(f"the hold reading {HOLD_READ_US} us after the reset's opening falls past the "
                         f"frame's hold (the next frame starts {np.round(ends + HOLD_MARGIN_US - rst_fall, 3)} "
                         f"us after each opening)")
    out = {half: np.interp(read, time, wave[half]) for half in ("p", "n")}
    before = {half: np.interp(read - HOLD_FLAT_US, time, wave[half]) for half in ("p", "n")}
    drift = np.abs((out["p"] - out["n"]) - (before["p"] - before["n"])) / LSB_V
    if np.any(drift > HOLD_FLAT_LSB):
        worst = int(np.argmax(drift))
        raise ValueError(f"the hold is not settled at the reading: frame {worst}'s difference moved "
                         f"{drift[worst]:.3f} LSB over the last {HOLD_FLAT_US} us (bound {HOLD_FLAT_LSB} LSB)")
    return out, float(drift.max())


def intervals(frame, half, edge_us, clock_us, delays):
    """(start, duration, high) of each bit's interval (complemented for the n half), each starting
    its level's delay after the clock edge (the first bit: the open driver's delay), the last one
    cycle long."""
    first, high, low = delays
    levels = [(bit == "1") == (half == "p") for bit in frame]
    starts = [edge_us + first] + [edge_us + clock_us * cycle + (high if level else low)
                                  for cycle, level in enumerate(levels) if cycle > 0]
    ends = starts[1:] + [starts[-1] + clock_us]
    return [(start, end - start, level) for start, end, level in zip(starts, ends, levels)]


def waveform(spans, times, level_high, level_low, tau_high, tau_low, a0, tau_fast):
    """One half's cap voltage at `times`, from v = 0 before the first span, and its dominant mode at the
    last span's end."""
    out = np.zeros(times.shape)
    slow = fast = 0.0
    for start, duration, high in spans:
        level = level_high if high else level_low
        tau = tau_high if high else tau_low
        inside = (times >= start) & (times <= start + duration)
        out[inside] = sum(dac.relax_step(slow, fast, level, times[inside] - start, tau, a0, tau_fast))
        slow, fast = dac.relax_step(slow, fast, level, duration, tau, a0, tau_fast)
    return out, slow


NAMES = ["level_high_v", "level_low_v", "tau_high_us", "tau_low_us", "fast_share", "tau_fast_us",
         "delay_first_us", "delay_high_us", "delay_low_us"]


def fit_half(wave, half, samples, clock_us, guess):
    """Each half in two steps: its modes and delays by least squares over the bits of every frame,
    then the map through T_del to the sample, v_s = alpha x0 + beta + gamma b_last, from the frames'
    samples (x0: the dominant mode at the last bit's end; the fast mode is gone at the sample).
    wave: both halves on the even grid; samples: the half's held value a frame."""
    time = wave["time_us"]
    frames = []
    for index, frame in enumerate(FRAMES):
        edge = frame_start_us(index) + 1 + EDGE_NS * 0.5e-3
        inside = (time >= edge) & (time <= edge + clock_us * len(frame))
        frames.append((frame, edge, time[inside], wave[half][inside]))

    def model(x, frame, edge, times):
        spans = intervals(frame, half, edge, clock_us, x[6:])
        return waveform(spans, times, x[0], x[1], x[2], x[3], 1 - x[4], x[5])

    def residual(x):
        return np.concatenate([model(x, frame, edge, times)[0] - measured
                               for frame, edge, times, measured in frames])

    start = [guess.level_high_v, guess.level_low_v, 2.0, 2.0, 0.0, 0.02, 0.005, 0.005, 0.005]
    lower = [0.2, -0.7, 0.3, 0.3, -0.5, 1e-3, -0.02, -0.02, -0.02]
    upper = [0.7, -0.2, 10.0, 10.0, 0.5, 0.5, 0.05, 0.05, 0.05]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", xtol=1e-10,
                           ftol=1e-10, max_nfev=400)
    if result.status < 0:
        raise RuntimeError(f"fit of the {half} half failed: {result.message}")
    fitted = dict(zip(NAMES, result.x))
    fitted["rms_uv"] = float(np.sqrt(np.mean(result.fun ** 2))) * 1e6

    # T_DEL MAP
    ends = np.array([model(result.x, frame, edge, times)[1] for frame, edge, times, _ in frames])
    last = np.array([(frame[-1] == "1") == (half == "p") for frame in FRAMES], dtype=float)
    design = np.column_stack([ends, np.ones_like(ends), last])
    (alpha, beta, gamma), *_ = np.linalg.lstsq(design, samples, rcond=None)
    fitted.update(tdel_gain=alpha, tdel_offset_v=beta, last_high_v=gamma)
    fitted["held_fit_uv"] = ((design @ [alpha, beta, gamma]) - samples) * 1e6
    return fitted


def fit(wave, vdd, clock_us=1.0, guess=None):
    """Both halves' fitted modes, the mean T_del (ns) and its time step (ns), each frame's held cap
    voltages, and the hold's drift before the reading (LSB)."""
    guess = guess or Params()
    tdel_rise, tdel_fall, rst_fall, step_ns = frame_timing(wave, vdd)
    sampled, drift_lsb = held(wave, rst_fall)
    grid = on_grid(wave)
    fitted = {half: fit_half(grid, half, sampled[half], clock_us, guess) for half in ("p", "n")}
    return fitted, float(np.mean(tdel_fall - tdel_rise) * 1e3), step_ns, sampled, drift_lsb
