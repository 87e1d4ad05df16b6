"""Writes doc/sweep_inl.md and doc/sweep_inl.png: the model's INL and DNL over all codes at the five
corners, and over draws of the halves' radix mismatch (make sweep-inl).

At each corner the model bench runs as signoff runs it (`signoff sim signoff/yucca.toml model --corner
C`), which fits the model and holds the calibration pair in transistors. The mismatch is the model's
own draw: r0p - r0n from a normal distribution with the sigma that the rc_tau bench's 30 mismatch
samples give at tt_1v80_27 (`signoff sim signoff/yucca.toml rc_tau --corner tt_1v80_27`), split
equally between the halves, each draw calibrated with its own noise seed.
"""

import dataclasses
import datetime
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import calibration  # noqa: E402
from model.params import Params  # noqa: E402

CONFIG = "signoff/yucca.toml"
CORNERS = ["tt_1v80_27", "ss_1v62_85", "ss_1v62_0", "ff_1v98_85", "ff_1v98_0"]
DRAWS = 50
OUT = os.path.join(ROOT, "build", "sweep_inl")


def run(command):
    print("$ " + " ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def corner_run(corner):
    """The model bench at one corner: its figures, fitted parameters and INL, or the failure."""
    done = run(["signoff", "sim", CONFIG, "model", "--corner", corner])
    folder = os.path.join(ROOT, "build", "signoff", "yucca.sim.model", "spec", "model", corner)
    keep = os.path.join(OUT, corner)
    shutil.rmtree(keep, ignore_errors=True)
    if os.path.isdir(folder):
        shutil.copytree(folder, keep, ignore=shutil.ignore_patterns("*.spice", "relax_wave.txt", "pair_*"))
    figures = read_figures(os.path.join(keep, "command.log"))
    try:
        params = Params.from_json(os.path.join(keep, "model", "params.json"))
        with open(os.path.join(keep, "model", "model_result.json")) as handle:
            result = json.load(handle)
    except (OSError, ValueError) as err:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return {"corner": corner, "failure": f"{err}; " + " / ".join(tail)}
    failure = None if done.returncode == 0 and "agree_lsb" in figures else \
        "the bench did not finish: " + " / ".join((done.stdout + done.stderr).strip().splitlines()[-2:])
    return {"corner": corner, "params": params, "result": result, "figures": figures, "failure": failure}


def read_figures(path):
    """`name = number` lines of a log."""
    figures = {}
    if os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^([a-z0-9_]+) = ([-+0-9.eE]+)\s*$", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def radix_sigma():
    """Sigma of r0p - r0n over the rc_tau bench's mismatch samples at tt_1v80_27."""
    done = run(["signoff", "sim", CONFIG, "rc_tau", "--corner", "tt_1v80_27"])
    pattern = os.path.join(ROOT, "build", "signoff", "yucca.sim.rc_tau", "spec", "rc_tau",
                           "tt_1v80_27_sample_*", "run.log")
    values = []
    for path in sorted(glob.glob(pattern)):
        with open(path) as handle:
            found = re.findall(r"^radix_diff\s*=\s*([-+0-9.eE]+)", handle.read(), re.MULTILINE)
        if found:
            values.append(float(found[-1]))
    if len(values) < 10:
        raise RuntimeError(f"rc_tau gave {len(values)} radix_diff samples: {done.stdout[-300:]}")
    return float(np.std(values, ddof=1)), len(values)


def with_mismatch(params, difference):
    """Halves' dominant time constants moved so that r0p - r0n = difference, split equally."""
    changes = {}
    for half, sign in (("p", 1), ("n", -1)):
        for level in ("high", "low"):
            name = f"tau_{level}_{half}_us"
            radix = math.exp(params.clock_us / getattr(params, name)) + sign * difference / 2
            changes[name] = params.clock_us / math.log(radix)
    return dataclasses.replace(params, **changes)


def mismatch_draws(params, sigma):
    inls, dnls = [], []
    for seed in range(1, DRAWS + 1):
        rng = np.random.default_rng(seed)
        result = calibration.calibrated(with_mismatch(params, rng.normal(0.0, sigma)), rng)
        inls.append(result["inl_lsb"])
        dnls.append(result["dnl_lsb"])
    return np.array(inls), np.array(dnls)


def main(corners):
    os.makedirs(OUT, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    sigma, samples = radix_sigma()
    runs = [corner_run(corner) for corner in corners]

    rows = []
    for entry in runs:
        if "params" not in entry:
            rows.append(f"| {entry['corner']} | failed: {entry['failure']} | | | | | | | |")
            continue
        result, figures = entry["result"], entry["figures"]
        inls, dnls = mismatch_draws(entry["params"], sigma)
        entry["draws"] = inls
        agree = figures.get("agree_lsb")
        rows.append(
            f"| {entry['corner']} | {result['radix_code'] / 4096:.4f} ({result['m']}) | {result['inl_lsb']:.3f} | "
            f"{result['dnl_lsb']:.3f} | {figures.get('sndr_db', float('nan')):.2f} | "
            f"{inls.mean():.3f} / {inls.max():.3f} | {dnls.max():.3f} | "
            f"{result['step_error_lsb']:.3f} | "
            + (f"{agree:.3f}" if agree is not None else f"failed: {entry['failure']}") + " |")

    # PLOT
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 3.6), gridspec_kw={"width_ratios": [2, 1]})
    for entry in runs:
        if "result" in entry:
            left.plot(entry["result"]["inl"], linewidth=0.8, label=entry["corner"])
    left.set_xlabel("code")
    left.set_ylabel("INL (LSB)")
    left.set_title("Calibrated INL, model, endpoint line")
    left.grid(alpha=0.3)
    left.legend(fontsize=7)
    drawn = [entry for entry in runs if "draws" in entry]
    if drawn:
        right.boxplot([entry["draws"] for entry in drawn], labels=[e["corner"] for e in drawn])
        right.tick_params(axis="x", labelrotation=45, labelsize=7)
    right.axhline(1.0, color="red", linewidth=0.8)
    right.set_ylabel("INL (LSB)")
    right.set_title(f"{DRAWS} draws of r0p - r0n")
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "sweep_inl.png"), dpi=110)

    # TABLE
    command = "make sweep-inl (doc/sweep_inl.py " + " ".join(corners) + ")"
    lines = [
        "<!-- generated by doc/sweep_inl.py (make sweep-inl); do not edit -->",
        "# INL sweep of the model",
        "",
        f"Run {started:%Y-%m-%d %H:%M} UTC on commit {commit}" + (" with local changes" if dirty else "")
        + f", by `{command}`.",
        "",
        "At each corner the model bench (`signoff sim signoff/yucca.toml model --corner C`) fitted the",
        "model from its own block runs, calibrated it with the logic's search and held the calibration",
        "pair in transistors at the radix found. The mismatch columns are the model's own draw of",
        f"r0p - r0n, normal with sigma {sigma:.5f} (the rc_tau bench's {samples} mismatch samples at",
        f"tt_1v80_27), {DRAWS} draws a corner, each calibrated with noise in every decision (seeds 1 to",
        f"{DRAWS}). INL and DNL are over all 1024 codes against the endpoint line; the specification's",
        "limit for INL is 1 LSB. A corner whose bench failed is listed with its failure.",
        "",
        "| corner | radix (M) | INL (LSB) | DNL (LSB) | SNDR (dB) | INL with mismatch, mean / worst | "
        "DNL with mismatch, worst | step error, model (LSB) | agreement with transistors (LSB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ] + rows + ["", "![INL over codes and over mismatch draws](sweep_inl.png)", ""]
    with open(os.path.join(ROOT, "doc", "sweep_inl.md"), "w") as handle:
        handle.write("\n".join(lines))
    failed = [entry["corner"] for entry in runs if entry.get("failure")]
    if failed:
        print(f"sweep-inl: the model bench failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or CORNERS))
