"""Plots of the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DPI = 80
COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ss_hot": "#7f3fbf", "ff_cold": "#2a9d4a", "ff_hot": "#d0641c"}


def _colour(corner, index):
    return COLOURS.get(corner, f"C{index}")


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def residue(panels, limit_mv, path):
    """panels: (corner, transistor steps or None, model steps or None), one axis each."""
    rows = (len(panels) + 2) // 2
    figure, axes = plt.subplots(rows, 2, figsize=(8, 2.3 * rows), sharex=True, sharey=True, squeeze=False)
    flat = axes.ravel()
    for axis, (corner, transistors, model) in zip(flat, panels):
        for limit in (-limit_mv, limit_mv):
            axis.axhline(limit, color="#b03030", linewidth=0.8, linestyle="--")
        if transistors is not None:
            axis.plot(transistors["vin_mv"], transistors["error_mv"], "o-", color="#1f5fbf",
                      markersize=2.5, linewidth=0.8, label="transistors")
        if model is not None:
            axis.plot(model["vin_mv"], model["error_mv"], "x-", color="#d0641c",
                      markersize=3, linewidth=0.8, label="model")
        missing = [name for name, steps in (("transistors", transistors), ("model", model)) if steps is None]
        if missing:
            axis.text(0.02, 0.92, "missing: " + ", ".join(missing), transform=axis.transAxes,
                      fontsize=7, color="#b03030", va="top")
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7, labelbottom=True)
    for axis in axes[:, 0]:
        axis.set_ylabel("error (mV, input)", fontsize=8)
    for axis in axes[-1, :]:
        axis.set_xlabel("differential input (mV)", fontsize=8)
    legend = flat[len(panels)] if len(panels) < len(flat) else None
    handles = [matplotlib.lines.Line2D([], [], color="#1f5fbf", marker="o", markersize=3, label="transistors"),
               matplotlib.lines.Line2D([], [], color="#d0641c", marker="x", markersize=3, label="model"),
               matplotlib.lines.Line2D([], [], color="#b03030", linestyle="--", label=f"limit, {limit_mv:g} mV")]
    if legend is not None:
        legend.axis("off")
        legend.legend(handles=handles, loc="center", fontsize=8, frameon=False)
        for spare in flat[len(panels) + 1:]:
            spare.axis("off")
    else:
        flat[0].legend(handles=handles, fontsize=7)
    _save(figure, path)


def spectrum(table, corner, sndr_db, spur, path):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    frequency = table["freq_hz"] / 1e6
    power = table["power_dbfs"]
    axis.plot(frequency, power, color="#1f5fbf", linewidth=0.6)
    axis.plot(frequency[spur["carrier_bin"]], power[spur["carrier_bin"]], "v", color="#222222", markersize=5)
    axis.plot(frequency[spur["spur_bin"]], power[spur["spur_bin"]], "v", color="#d0641c", markersize=5)
    sndr = "missing" if sndr_db is None else f"{sndr_db:.2f} dB"
    axis.text(0.98, 0.95, f"{corner}\nSNDR {sndr}\nSFDR {spur['sfdr_db']:.2f} dB",
              transform=axis.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "#999999", "linewidth": 0.5})
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("power (dBFS)", fontsize=8)
    axis.set_xlim(0, frequency[-1])
    axis.set_ylim(max(float(np.min(power)), -160.0) - 5, 5)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    _save(figure, path)


def sndr_frequency(sweeps, path):
    """sweeps: corner to its table of freq_hz and sndr_db."""
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for index, (corner, table) in enumerate(sweeps.items()):
        axis.plot(table["freq_hz"] / 1e6, table["sndr_db"], "o-", color=_colour(corner, index), markersize=3.5,
                  linewidth=0.9, label=corner)
    axis.set_xlabel("input frequency (MHz)", fontsize=8)
    axis.set_ylabel("SNDR (dB)", fontsize=8)
    axis.set_xlim(0, 5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    _save(figure, path)


def loop(curves, path):
    """curves: (corner, loop table, (unity Hz, phase deg, margin deg))."""
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for index, (corner, table, (unity, at_unity, margin)) in enumerate(curves):
        colour = _colour(corner, index)
        gain.semilogx(table["frequency"], table["gain_db"], color=colour, linewidth=0.9,
                      label=f"{corner}: {unity / 1e6:.1f} MHz, {margin:.1f} deg")
        phase.semilogx(table["frequency"], table["gain_deg"], color=colour, linewidth=0.9)
        gain.plot(unity, 0, "o", color=colour, markersize=3.5)
        phase.plot(unity, at_unity, "o", color=colour, markersize=3.5)
    gain.axhline(0, color="#888888", linewidth=0.6)
    phase.axhline(-180, color="#888888", linewidth=0.6)
    phase.axhline(-125, color="#b03030", linewidth=0.8, linestyle="--", label="55 deg margin")
    gain.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=7, title="crossover, margin", title_fontsize=7)
    phase.legend(fontsize=7, loc="lower left")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=7)
    _save(figure, path)


def linearity(corner, table, path):
    figure, (dnl, inl) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    dnl.plot(table["code"], table["dnl_lsb"], color="#1f5fbf", linewidth=0.6)
    inl.plot(table["code"], table["inl_lsb"], color="#1f5fbf", linewidth=0.6)
    dnl.set_title(corner, fontsize=9)
    dnl.set_ylabel("DNL (LSB)", fontsize=8)
    inl.set_ylabel("INL (LSB)", fontsize=8)
    inl.set_xlabel("output code", fontsize=8)
    for axis in (dnl, inl):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    _save(figure, path)
