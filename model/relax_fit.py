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
# the wake frame ends at 18 us; each fitted frame holds conv for 13 us and the next starts 2 us later
WAKE_FRAME_US = 5.0
FIRST_FRAME_US = 24.0
FRAME_PERIOD_US = 15.0
EDGE_NS = 2.0
RELEASE_US = 1.0

# READING THE RUN
# the bits are fitted on an even 5 ns grid, interpolated from the run's own points (10 ns apart at
# most: at tt_1v80_27 a 5 ns bound moved INL and the pair's step error by under 0.001 LSB). Each
# frame's sample is the cap voltage at the reset's opening, read on the simulator's own points,
# which must be finer there than SAMPLE_STEP_NS: the flip follows the opening within a few ns (the
# cap moves from 2.5 ns on at ff_1v98_0) and swings the cap by up to 30 mV; a reading interpolated
# across it (as on a 5 ns grid) is no sample. Readings from 5 ns before the opening to 2 ns after it
# give the same fit within 3e-4 LSB (bench `model` runs at ff_1v98_0, tt_1v80_27 37 C and ss_1v62_0),
# so the opening's exact instant does not matter
GRID_US = 0.005
SAMPLE_STEP_NS = 0.5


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
    time points (finer than the 10 ns limit at every edge)."""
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
    around a T_del edge (ns): T_del is known to that step, no better. Points coarser than
    SAMPLE_STEP_NS at an opening fail."""
    half = vdd / 2
    (tdel_rise, rise_step), (tdel_fall, fall_step), (rst_fall, rst_step) = (
        crossings(wave["time_us"], wave[name], half, rising)
        for name, rising in (("tdel", True), ("tdel", False), ("rst", False)))
    late = tdel_rise > FIRST_FRAME_US
    tdel_rise, rise_step = tdel_rise[late], rise_step[late]
    late = tdel_fall > FIRST_FRAME_US
    tdel_fall, fall_step = tdel_fall[late], fall_step[late]
    late = rst_fall > FIRST_FRAME_US
    rst_fall, rst_step = rst_fall[late], rst_step[late]
    if not (tdel_rise.size == tdel_fall.size == rst_fall.size == len(FRAMES)):
        raise ValueError(f"expected {len(FRAMES)} frames, found T_del {tdel_rise.size}/{tdel_fall.size} "
                         f"and {rst_fall.size} samples")
    starts = np.array([frame_start_us(index) for index in range(len(FRAMES))])
    if np.any((tdel_rise < starts) | (tdel_fall < tdel_rise) | (rst_fall < tdel_rise)):
        raise ValueError("T_del and the reset's opening are out of order in a frame")
    if rst_step.max() * 1e3 > SAMPLE_STEP_NS:
        raise ValueError(f"the run's points are {rst_step.max() * 1e3:.2f} ns apart at a reset's opening, "
                         f"over {SAMPLE_STEP_NS} ns: the sample can't be told from the flip (a linearized run?)")
    step_ns = float(max(rise_step.max(), fall_step.max()) * 1e3)
    return tdel_rise, tdel_fall, rst_fall, step_ns


def sampled(wave, rst_fall):
    """Each half's cap voltage at each frame's reset opening: the charge that its summing node keeps."""
    return {half: np.interp(rst_fall, wave["time_us"], wave[half]) for half in ("p", "n")}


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
    wave: both halves on the even grid; samples: the half's sample a frame."""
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
    """Both halves' fitted modes, the mean T_del (ns) and its time step (ns), and each frame's sampled
    cap voltages."""
    guess = guess or Params()
    tdel_rise, tdel_fall, rst_fall, step_ns = frame_timing(wave, vdd)
    samples = sampled(wave, rst_fall)
    grid = on_grid(wave)
    fitted = {half: fit_half(grid, half, samples[half], clock_us, guess) for half in ("p", "n")}
    return fitted, float(np.mean(tdel_fall - tdel_rise) * 1e3), step_ns, samples
