"""Plots of the datasheet from transistor runs: the calibration and held ramp, the wake transient and
the held noise density.

    python3 doc/plots/plots.py cal|wake|noise RUN_FOLDER

RUN_FOLDER is the folder that `signoff sim signoff/yucca.toml BENCH --corner C` leaves for the bench
at that corner (build/signoff/yucca.sim.BENCH/spec/BENCH/C). The deck signoff ran there (run.sp) is
copied to plot.sp with one wrdata line added after the analysis, and run again in ngspice, so the
curves come from the same netlist, models and corner as the bench's figures. The PNG goes to doc/
(make plots runs all three at tt_1v80_27).
"""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench: (line of the deck after which the data is written, wrdata arguments)
WRITES = {
    "cal": ("run", "wrdata plot.txt v(outp)-v(outn) v(busy) v(mark)"),
    "wake": ("run", "wrdata plot.txt v(outp)-v(outn) v(pd)"),
    # the hold deck runs .noise once a held code; the plot is midscale's
    "noise": ("noise v(outp,outn) vrefh dec 10 1 1meg", "if $code = 512\nwrdata plot.txt noise1.onoise_spectrum\nend"),
}


def rerun(bench, folder):
    anchor, write = WRITES[bench]
    with open(os.path.join(folder, "run.sp")) as handle:
        lines = handle.read().splitlines()
    hits = [i for i, line in enumerate(lines) if line.strip() == anchor]
    if len(hits) != 1:
        sys.exit(f"plots.py: {folder}/run.sp has {len(hits)} lines '{anchor}', not one")
    lines.insert(hits[0] + 1, write)
    with open(os.path.join(folder, "plot.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "plot.log"), "w") as log:
        status = subprocess.call(["ngspice", "-b", "plot.sp"], cwd=folder, stdout=log, stderr=log)
    data = os.path.join(folder, "plot.txt")
    if status != 0 or not os.path.exists(data):
        sys.exit(f"plots.py: ngspice failed in {folder} (plot.log)")
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[0] < 10:
        sys.exit(f"plots.py: {data} holds no curve")
    return table


def corner_of(folder):
    return os.path.basename(os.path.normpath(folder))


def plot_cal(folder):
    t = rerun("cal", folder)
    time_us, vdiff, busy, mark = t[:, 0] * 1e6, t[:, 1], t[:, 3], t[:, 5]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5))
    top.plot(time_us, vdiff, lw=0.6)
    high = busy > busy.max() / 2
    top.fill_between(time_us, vdiff.min(), vdiff.max(), where=high, color="0.85", label="calibration (busy)")
    top.set(xlabel="time (us)", ylabel="OUTP - OUTN (V)",
            title=f"Power-up, calibration, held ramp and pair (cal, {corner_of(folder)}, transistors)")
    top.legend(loc="lower right", fontsize=8)
    ramp = time_us > time_us[np.argmax(~high & (time_us > time_us[high].max()))] if high.any() else time_us > 0
    bottom.plot(time_us[ramp], vdiff[ramp], lw=0.8)
    marks = np.flatnonzero((mark[1:] > mark.max() / 2) & (mark[:-1] <= mark.max() / 2)) + 1
    bottom.plot(time_us[marks], vdiff[marks], "o", ms=4, label="measured at each mark")
    bottom.set(xlabel="time (us)", ylabel="OUTP - OUTN (V)", title="Held ramp: codes 0 .. 1023 in eight steps, then the pair")
    bottom.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "cal_ramp.png"), dpi=90)


def plot_wake(folder):
    t = rerun("wake", folder)
    time_us, vdiff, pd = t[:, 0] * 1e6, t[:, 1], t[:, 3]
    fig, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(time_us, vdiff, lw=0.8, label="OUTP - OUTN")
    axis.plot(time_us, pd, lw=0.8, label="PD")
    axis.set(xlabel="time (us)", ylabel="V", title=f"Power-down and wake (wake, {corner_of(folder)}, transistors)")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "wake.png"), dpi=90)


def plot_noise(folder):
    t = rerun("noise", folder)
    freq, density = t[:, 0], t[:, 1]
    fig, axis = plt.subplots(figsize=(7, 3.5))
    axis.loglog(freq, density * 1e9, lw=0.9)
    axis.set(xlabel="frequency (Hz)", ylabel="nV/sqrt(Hz)",
             title=f"Held noise density at midscale, OUTP - OUTN (hold_noise, {corner_of(folder)})")
    axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "hold_noise.png"), dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in WRITES:
        sys.exit(__doc__)
    {"cal": plot_cal, "wake": plot_wake, "noise": plot_noise}[sys.argv[1]](sys.argv[2])
