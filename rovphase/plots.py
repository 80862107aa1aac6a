"""Plots of the loop records: python3 -m rovphase.plots lock|tuning|noise RECORD PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def _load(record, columns):
    data = np.loadtxt(record, skiprows=1, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < 2:
        raise ValueError(f"{record} holds fewer than {columns} columns or two rows")
    return data


def lock_plot(record, output, title="settling run at tt, behavioural oscillator and divider"):
    """Phase error at each reference edge, with the model, and vctrl where the record has it."""
    data = _load(record, 2)
    with_vctrl = data.shape[1] > 3
    figure, axes = plt.subplots(2 if with_vctrl else 1, 1, figsize=(7, 5 if with_vctrl else 3.6), sharex=True,
                                constrained_layout=True, squeeze=False)
    error = axes[0, 0]
    error.plot(data[:, 0] * 1e6, data[:, 1] * 1e12, ".-", markersize=3, linewidth=0.8, label="settling run")
    if data.shape[1] > 2:
        error.plot(data[:, 0] * 1e6, data[:, 2] * 1e12, linewidth=1.2, label="phase-domain model")
    error.axhspan(-20, 20, color="0.9", zorder=0, label="lock window, 20 ps")
    error.set_ylabel("feedback minus reference (ps)")
    error.set_title(title)
    error.legend(loc="upper right", fontsize=8)
    if with_vctrl:
        axes[1, 0].plot(data[:, 0] * 1e6, data[:, 3], linewidth=1)
        axes[1, 0].set_ylabel("vctrl (V)")
    axes[-1, 0].set_xlabel("time (us)")
    for row in axes[:, 0]:
        row.grid(True, linewidth=0.3)
    figure.savefig(output, dpi=100)


def tuning_plot(record, output, title="ring tuning at tt"):
    """Frequency against vctrl, one line a band code, from rows of code, vctrl and frequency."""
    data = _load(record, 3)
    figure, axes = plt.subplots(figsize=(6, 4.2), constrained_layout=True)
    colours = plt.get_cmap("viridis")
    codes = np.unique(data[:, 0]).astype(int)
    for code in codes:
        rows = data[data[:, 0] == code]
        rows = rows[np.argsort(rows[:, 1])]
        axes.plot(rows[:, 1], rows[:, 2] / 1e9, "o-", markersize=3, linewidth=1,
                  color=colours(code / max(codes.max(), 1)), label=f"{code}")
    axes.axhline(2.5, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", ncol=2, fontsize=7, title_fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.savefig(output, dpi=100)


def noise_plot(record, output, title="phase noise by source at tt, estimate from device noise and sensitivities",
               carrier=2.5e9):
    """Phase noise of each source in the closed loop, the total and the free-running ring, from a record whose
    header names its columns (frequency first, then excess-delay spectra in s^2/Hz) before a note in parentheses."""
    with open(record) as text:
        header = text.readline().split("(")[0].split()
    data = _load(record, 3)
    if len(header) != data.shape[1] or header[0] != "frequency_hz":
        raise ValueError(f"{record} does not name its {data.shape[1]} columns")
    frequency = data[:, 0]
    figure, axes = plt.subplots(figsize=(7, 4.5), constrained_layout=True)
    for column, name in enumerate(header[1:], start=1):
        density = np.maximum(data[:, column], 1e-60)
        style = {"total": dict(color="black", linewidth=2),
                 "free_running_ring": dict(color="0.5", linestyle="--", linewidth=1.2)}.get(name, dict(linewidth=1.2))
        axes.semilogx(frequency, 10 * np.log10((2 * np.pi * carrier) ** 2 * density / 2),
                      label=name.replace("_", " "), **style)
    axes.axvspan(1e6, 78e6, color="0.93", zorder=0, label="integration, 1 to 78 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -170))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.savefig(output, dpi=85)


if __name__ == "__main__":
    plots = {"lock": lock_plot, "tuning": tuning_plot, "noise": noise_plot}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        sys.exit("usage: python3 -m rovphase.plots lock|tuning|noise RECORD PNG")
    # a run that stopped early leaves no record, and says so in its own log
    try:
        plots[sys.argv[1]](sys.argv[2], sys.argv[3])
    except (OSError, ValueError) as failure:
        sys.exit(f"no {sys.argv[1]} plot: the run wrote no usable record ({failure})")
