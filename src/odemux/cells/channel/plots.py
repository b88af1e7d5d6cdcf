"""The datasheet's picture of the four-slot bench: the recovered (filtered) outputs over one
period of the tone (a small PNG)."""

from __future__ import annotations

from pathlib import Path

from odemux.plots import pyplot, save_png
from odemux.spec import Multiplex


def recovered_png(curve: dict, corner: str, mux: Multiplex, out: Path) -> Path:
    """`curve`: {'t': [s], 'filtered': [[V] per channel]}, the bench filter's gain divided out."""
    fig, ax = pyplot().subplots(figsize=(6.4, 3.6), dpi=90)
    t_us = [t * 1e6 for t in curve["t"]]
    for k, values in enumerate(curve["filtered"]):
        ax.plot(t_us, [v * 1e3 for v in values], label=f"channel {k} (antenna at {k * mux.phase_step:g} deg)")
    ax.set_xlabel(f"time over one period of the {mux.tone / 1e3:g} kHz tone (us)")
    ax.set_ylabel("recovered out - vref (mV)")
    ax.set_title(f"four-slot bench at {corner}", fontsize=9)
    ax.legend(fontsize=7, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.22))
    ax.grid(True, lw=0.3)
    return save_png(fig, out)
