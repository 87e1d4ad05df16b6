"""Fits the model from the corner's block runs (benches/model/*.spice) and prints its figures.

    python3 -m model.fit frames RUN --vdd V      stored frames for the relaxation deck
    python3 -m model.fit fit RUN --corner C --vdd V --temp T
    python3 -m model.fit agree RUN               with the transistor pair's log in RUN/pair.log

Figures are printed as `name = number`; lines starting with # are notes. Any missing or unreadable
run output, or a fit that fails, ends the command with a non-zero exit.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import sys

import numpy as np

from . import calibration, dac, relax_fit
from .linearity import sndr_db
from .params import Params

LSB_V = 1.6 / 1024
NOISY_RUNS = 100

# BOUNDS OF THE FIT
# the fitted halves against the transistor run at the frames' samples: a step of the calibration
# pair is the difference of two held frames, so a fit error of e moves the model's step error by up to
# 2e; 0.1 LSB keeps that within 0.2 LSB, under half the agreement's 0.5 LSB, with the rest left for the
# hold and the comparator. A well-read fit was 0.002 to 0.03 LSB at every corner run so far
FIT_BOUND_LSB = 0.1
# T_del is known to the run's time step at its edges; the samples may move by no more than this
# over one such step (T_del enters the model through the fast mode's residue only)
TDEL_STEP_BOUND_LSB = 0.01

# SNDR
# a full-scale coherent sine of 127 periods over 4096 samples (at one sample a refresh period of
# 896 us, a 34.6 Hz sine), each sample the nearest code, played through the calibrated transfer
SINE_SAMPLES = 4096
SINE_CYCLES = 127

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    """A block run's output is missing or does not read as expected."""


def read_log(path):
    if not os.path.isfile(path):
        raise RunError(f"no run output {path}")
    with open(path) as handle:
        return handle.read()


def echoed(text, name, path):
    """The last `name = number` line of an ngspice log."""
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    if not found:
        raise RunError(f"{path}: no line '{name} = number'")
    value = float(found[-1])
    if not math.isfinite(value):
        raise RunError(f"{path}: {name} is not finite")
    return value


def gain_points(text, path):
    points = re.findall(rf"^gain_point ({NUMBER}) ({NUMBER})\s*$", text, re.MULTILINE)
    if len(points) != 9:
        raise RunError(f"{path}: expected 9 gain points over the swing, found {len(points)}")
    out_v, gain_db = zip(*((float(v), float(g)) for v, g in points))
    if list(out_v) != sorted(out_v):
        raise RunError(f"{path}: gain points are not in order of output level")
    return list(out_v), list(gain_db)


def fitted_params(run, corner, vdd, temp):
    """Params from the three block runs in `run`."""
    params = Params(corner=corner, vdd=vdd, temp_c=temp)

    # RELAXATION HALVES
    wave = relax_fit.read_wave(os.path.join(run, "relax_wave.txt"))
    fitted, tdel_ns, tdel_step_ns, sampled = relax_fit.fit(wave, vdd)
    relax_log = os.path.join(run, "relax.log")
    relax_text = read_log(relax_log)
    params.tdel_ns = tdel_ns
    params.level_high_v = (fitted["p"]["level_high_v"] + fitted["n"]["level_high_v"]) / 2
    params.level_low_v = (fitted["p"]["level_low_v"] + fitted["n"]["level_low_v"]) / 2
    for half in ("p", "n"):
        values = fitted[half]
        setattr(params, f"tau_high_{half}_us", values["tau_high_us"])
        setattr(params, f"tau_low_{half}_us", values["tau_low_us"])
        setattr(params, f"fast_share_{half}", values["fast_share"])
        setattr(params, f"tau_fast_{half}_ns", values["tau_fast_us"] * 1e3)
        for level in ("first", "high", "low"):
            setattr(params, f"delay_{level}_{half}_ns", values[f"delay_{level}_us"] * 1e3)
        setattr(params, f"tdel_gain_{half}", values["tdel_gain"])
        setattr(params, f"tdel_offset_{half}_v", values["tdel_offset_v"])
        setattr(params, f"last_high_{half}_v", values["last_high_v"])
        setattr(params, f"cap_{half}_pf", echoed(relax_text, f"c_{half}_pf", relax_log))
    params.cap_bottom_pf = (echoed(relax_text, "c_bottom_p_pf", relax_log)
                            + echoed(relax_text, "c_bottom_n_pf", relax_log)) / 2

    # AMPLIFIER
    ota_log = os.path.join(run, "ota.log")
    ota_text = read_log(ota_log)
    params.gain_out_v, params.gain_db = gain_points(ota_text, ota_log)
    params.ota_noise_uv = echoed(ota_text, "ota_noise_uv", ota_log)
    params.reset_noise_uv = echoed(ota_text, "reset_noise_uv", ota_log)

    # COMPARATOR
    cmp_log = os.path.join(run, "comparator.log")
    cmp_text = read_log(cmp_log)
    params.cmp_offset_mv = echoed(cmp_text, "cmp_offset_mv", cmp_log)
    params.cmp_noise_uv = echoed(cmp_text, "cmp_noise_uv", cmp_log)

    # the differential error of the fitted halves at the frames' samples
    bits = np.array([[bit == "1" for bit in frame] for frame in relax_fit.FRAMES])
    model_held = dac.sample(params, "p", bits) - dac.sample(params, "n", ~bits)
    measured = sampled["p"] - sampled["n"]
    fit_error_lsb = float(np.max(np.abs(model_held - measured)) / LSB_V)

    # what T_del's time step could move: the model's samples with T_del one step longer and shorter
    moved = 0.0
    for sign in (-1, 1):
        other = dataclasses.replace(params, tdel_ns=tdel_ns + sign * tdel_step_ns)
        other_held = dac.sample(other, "p", bits) - dac.sample(other, "n", ~bits)
        moved = max(moved, float(np.max(np.abs(other_held - model_held)) / LSB_V))
    figures = {"relax_fit_error_lsb": fit_error_lsb, "tdel_step_ns": tdel_step_ns, "tdel_step_lsb": moved}
    return params, fitted, figures


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def command_frames(args):
    os.makedirs(args.run, exist_ok=True)
    relax_fit.write_frames(os.path.join(args.run, "relax_frames.txt"), args.vdd)
    print(f"{relax_fit.frames_end_us():g}u")


def command_fit(args):
    params, fitted, figures = fitted_params(args.run, args.corner, args.vdd, args.temp)
    params.to_json(os.path.join(args.run, "params.json"))
    for line in params.describe():
        print(f"# {line}")
    for half in ("p", "n"):
        print(f"# {half} half: waveform fit rms {fitted[half]['rms_uv']:.1f} uV over the bits")

    # FITTED TERMS
    show("r0p", params.radix("p", "high"))
    show("r0n", params.radix("n", "high"))
    show("tdel_ns", params.tdel_ns, 2)
    show("tdel_step_ns", figures["tdel_step_ns"], 2)
    show("tdel_step_lsb", figures["tdel_step_lsb"])
    show("relax_fit_error_lsb", figures["relax_fit_error_lsb"])
    show("cmp_offset_mv", params.cmp_offset_mv)

    # CALIBRATED TRANSFER
    result = calibration.calibrated(params)
    show("radix", result["radix"] / 4096, 5)
    print(f"radix_code = {result['radix']}")
    print(f"m_bits = {result['m']}")
    print(f"pair_code_b = {result['pair_code_b']}")
    show("inl_noiseless_lsb", result["inl_lsb"])
    print(f"inl_worst_code = {int(np.argmax(np.abs(result['inl'])))}")
    show("dnl_lsb", result["dnl_lsb"])
    show("sndr_db", sndr_db(result["volts"], SINE_SAMPLES, SINE_CYCLES), 2)
    show("gain_error_pct", ((result["volts"][-1] - result["volts"][0]) / (1023 * LSB_V) - 1) * 100, 3)
    show("step_error_lsb", result["step_error_lsb"])
    show("step_error_signed_lsb", result["step_error_signed_lsb"])

    # NOISE
    # an estimate: each half's kT/C from its fitted C, the summing nodes' reset sample and the
    # amplifier's share from .noise; the decision noise adds two held samples and the comparator
    print("# noise_uvrms is an estimate from the fitted terms (kT/C of each half, reset sample, amplifier)")
    show("noise_uvrms", params.held_noise_uv(), 1)
    show("ktc_uvrms", params.ktc_uv(), 1)
    show("decision_noise_lsb", params.decision_noise_uv() * 1e-6 / LSB_V)

    # NOISY CALIBRATIONS
    # a calibration on silicon decides with noise, so INL is judged at the worst of them
    steps, inls, radices = calibration.noisy(params, NOISY_RUNS)
    print(f"# {NOISY_RUNS} calibrations with noise drawn into every decision, seeds 1..{NOISY_RUNS}")
    show("step_error_noisy_max_lsb", steps.max())
    show("step_error_noisy_mean_lsb", steps.mean())
    show("inl_noisy_max_lsb", inls.max())
    show("inl_noisy_mean_lsb", inls.mean())
    print(f"radix_noisy_spread_codes = {int(radices.max() - radices.min())}")
    print(f"radix_noisy_min_code = {int(radices.min())}")
    print(f"radix_noisy_max_code = {int(radices.max())}")
    inl_lsb = max(inls.max(), result["inl_lsb"])
    show("inl_lsb", inl_lsb)

    # BOW
    # INL after calibration with each fitted term set to its ideal value in turn
    without = {}
    for name, change in calibration.TERMS.items():
        without[name] = calibration.calibrated(change(params))["inl_lsb"]
        show(f"inl_without_{name}_lsb", without[name])
    best = calibration.best_radix(params, result["radix"])
    show("inl_best_radix_lsb", best["inl_lsb"])
    print(f"best_radix_code = {best['radix']}")
    print(f"radix_over_best_codes = {result['radix'] - best['radix']}")
    dominant = min(without, key=without.get)
    print(f"# bow: INL {result['inl_lsb']:.3f} LSB, worst at code {int(np.argmax(np.abs(result['inl'])))}; "
          f"the term whose removal lowers it most is {dominant} ({without[dominant]:.3f} LSB without it)")

    with open(os.path.join(args.run, "model_result.json"), "w") as handle:
        json.dump({"radix_code": result["radix"], "m": result["m"], "pair_code_b": result["pair_code_b"],
                   "step_error_lsb": result["step_error_lsb"],
                   "step_error_signed_lsb": result["step_error_signed_lsb"], "inl_lsb": inl_lsb,
                   "inl_noiseless_lsb": result["inl_lsb"],
                   "dnl_lsb": result["dnl_lsb"], "inl": result["inl"].tolist(), "dnl": result["dnl"].tolist(),
                   "without": without}, handle)
        handle.write("\n")

    # a fit outside its bounds fails the command, after its figures are out for the diagnosis
    if figures["relax_fit_error_lsb"] > FIT_BOUND_LSB:
        raise RunError(f"relax_fit_error_lsb {figures['relax_fit_error_lsb']:.4f} is over the fit's bound of "
                       f"{FIT_BOUND_LSB} LSB: the fitted model does not reproduce the transistor run")
    if figures["tdel_step_lsb"] > TDEL_STEP_BOUND_LSB:
        raise RunError(f"T_del is known to {figures['tdel_step_ns']:.2f} ns, which moves the samples by "
                       f"{figures['tdel_step_lsb']:.4f} LSB (bound {TDEL_STEP_BOUND_LSB})")


def command_agree(args):
    with open(os.path.join(args.run, "model_result.json")) as handle:
        model = json.load(handle)
    pair_log = os.path.join(args.run, "pair.log")
    text = read_log(pair_log)
    transistor = echoed(text, "step_error_lsb", pair_log)
    code_b = echoed(text, "pair_code_b", pair_log)
    if int(code_b) != model["pair_code_b"]:
        raise RunError(f"the transistor pair's B is {int(code_b)}, the model's {model['pair_code_b']}")
    # signed on both sides: errors of opposite sign must not cancel
    v0000, v1023, v_pair_a, v_pair_b = (echoed(text, name, pair_log)
                                        for name in ("v0000", "v1023", "v_pair_a", "v_pair_b"))
    signed = (v_pair_b - v_pair_a) / ((v1023 - v0000) / 1023) - 1
    if abs(abs(signed) - transistor) > 1e-3:
        raise RunError(f"the pair's levels give a step error of {abs(signed):.4f} LSB, its log {transistor:.4f}")
    show("step_error_tr_lsb", transistor)
    show("step_error_tr_signed_lsb", signed)
    show("agree_lsb", abs(model["step_error_signed_lsb"] - signed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.fit")
    sub = parser.add_subparsers(dest="command", required=True)
    frames = sub.add_parser("frames")
    frames.add_argument("run")
    frames.add_argument("--vdd", type=float, required=True)
    fit = sub.add_parser("fit")
    fit.add_argument("run")
    fit.add_argument("--corner", required=True)
    fit.add_argument("--vdd", type=float, required=True)
    fit.add_argument("--temp", type=float, required=True)
    agree = sub.add_parser("agree")
    agree.add_argument("run")
    args = parser.parse_args(argv)
    try:
        {"frames": command_frames, "fit": command_fit, "agree": command_agree}[args.command](args)
    except (RunError, ValueError, RuntimeError, OSError) as err:
        print(f"model.fit {args.command}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
