"""The datasheet's Bode plot: open-loop gain and phase at the corners given (a small PNG)."""

from __future__ import annotations

from pathlib import Path

from odemux.plots import pyplot, save_png


def bode_png(curves: dict[str, list[list[float]]], out: Path) -> Path:
    """`curves`: corner -> [[f Hz, gain dB, phase deg], ...]. Written atomically."""
    fig, (ax_gain, ax_phase) = pyplot().subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    for corner, points in curves.items():
        f, gain, phase = zip(*points)
        ax_gain.semilogx(f, gain, label=corner)
        ax_phase.semilogx(f, phase, label=corner)
    ax_gain.axhline(0, color="grey", lw=0.5)
    ax_phase.axhline(-180, color="grey", lw=0.5)
    ax_gain.set_ylabel("open-loop gain (dB)")
    ax_phase.set_ylabel("phase (deg)")
    ax_phase.set_xlabel("frequency (Hz)")
    ax_gain.legend(fontsize=7)
    for ax in (ax_gain, ax_phase):
        ax.grid(True, which="both", lw=0.3)
    return save_png(fig, out)
