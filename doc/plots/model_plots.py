"""Plots and tables of the datasheet from the Python model.

    python3 doc/plots/model_plots.py inl RUNS       INL and DNL over all codes at the five corners
    python3 doc/plots/model_plots.py drift RUNS     INL after a calibration at 27 C, at other temperatures

RUNS is a folder that holds one model run a folder, each with model/params.json as the bench `model`
writes it: for `inl`, the folders that `make sweep-inl` keeps (build/sweep_inl/CORNER); for `drift`,
the folder of `signoff sim signoff/yucca.toml model --corner tt_1v80_27 --at temp=0,37,85`
(build/signoff/yucca.sim.model/spec/model, with tt_1v80_27_temp_T.0 in it) and a run at 27 C
(tt_1v80_27 from the sweep, given as a second argument).

Drift: the radix that the model's search finds at 27 C is kept (the logic keeps it until the next
calibration); the transfer at temperature T is that of the parameters fitted from the transistor runs
at T, translated with the 27 C radix. Each PNG goes to doc/, and the drift's table is printed.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import calibration  # noqa: E402
from model.params import Params  # noqa: E402

CORNERS = ["tt_1v80_27", "ss_1v62_85", "ss_1v62_0", "ff_1v98_85", "ff_1v98_0"]


def params_in(folder):
    path = os.path.join(folder, "model", "params.json")
    if not os.path.exists(path):
        sys.exit(f"model_plots.py: no {path}")
    return Params.from_json(path)


def plot_inl(runs):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    codes = np.arange(1024)
    for corner in CORNERS:
        result = calibration.calibrated(params_in(os.path.join(runs, corner)))
        top.plot(codes, result["inl"], lw=0.7, label=f"{corner}: {result['inl_lsb']:.2f}")
        bottom.plot(codes[1:], result["dnl"], lw=0.5, label=f"{corner}: {result['dnl_lsb']:.2f}")
        print(f"{corner}: radix {result['radix']} M {result['m']} inl {result['inl_lsb']:.3f} "
              f"dnl {result['dnl_lsb']:.3f}")
    top.set(ylabel="INL (LSB)", title="Calibrated transfer, model fitted at each corner (endpoint line)")
    bottom.set(xlabel="code", ylabel="DNL (LSB)")
    top.legend(fontsize=7, ncol=2, title="worst |INL|", title_fontsize=7)
    bottom.legend(fontsize=7, ncol=2, title="worst |DNL|", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "model_inl_dnl.png"), dpi=90)


def plot_drift(runs, reference):
    base = params_in(reference)
    radix = calibration.calibrated(base)["radix"]
    rows = [(27.0, calibration.figures(base, radix))]
    for name in sorted(os.listdir(runs)):
        if name.startswith("tt_1v80_27_temp_"):
            temp = float(name.rsplit("_", 1)[1])
            rows.append((temp, calibration.figures(params_in(os.path.join(runs, name)), radix)))
    if len(rows) < 3:
        sys.exit(f"model_plots.py: {runs} holds fewer than two runs at other temperatures")
    rows.sort(key=lambda row: row[0])
    fig, axis = plt.subplots(figsize=(7, 3.5))
    print("| die temperature | INL with the 27 C radix | DNL | pair step error |")
    print("|---|---|---|---|")
    for temp, result in rows:
        axis.plot(result["inl"], lw=0.7, label=f"{temp:.0f} C: {result['inl_lsb']:.2f} LSB")
        print(f"| {temp:.0f} C | {result['inl_lsb']:.2f} LSB | {result['dnl_lsb']:.2f} LSB | "
              f"{result['step_error_lsb']:.2f} LSB |")
    axis.set(xlabel="code", ylabel="INL (LSB)",
             title=f"Calibrated at 27 C (radix {radix / 4096:.4f}), held at T: model, tt, 1.80 V")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "inl_drift.png"), dpi=90)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "inl":
        plot_inl(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "drift":
        plot_drift(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
