"""Small datasheet pictures: matplotlib without a display, PNG bytes that repeat exactly for the
same data (no software stamp), written atomically."""

from __future__ import annotations

import io
from pathlib import Path

from odemux.tools import write_atomic


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save_png(fig, out: Path) -> Path:
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", metadata={"Software": None})
    pyplot().close(fig)
    return write_atomic(out, buffer.getvalue())
