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


# Layers of the layout picture, bottom up: (name in tech.LAYERS, colour, opacity).
LAYOUT_LAYERS = (("NWell", "#b0c4de", 0.5), ("Activ", "#2e8b57", 0.6), ("GatPoly", "#c0392b", 0.6), ("PolyRes", "#f5b041", 0.8),
                 ("Metal1", "#3498db", 0.35), ("Metal2", "#8e44ad", 0.35), ("Metal3", "#16a085", 0.35), ("Metal4", "#d35400", 0.35),
                 ("Metal5", "#7f8c8d", 0.35), ("MIM", "#f1c40f", 0.5), ("TopMetal1", "#34495e", 0.25))


def layout_png(gds: Path, top: str, out: Path, title: str) -> Path:
    """A picture of the cell `top` drawn from its GDS: the merged shapes of LAYOUT_LAYERS, flattened,
    inside the prBoundary's outline (um)."""
    import klayout.db as db
    from matplotlib.collections import PolyCollection

    from odemux.kit import tech

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    fig, ax = pyplot().subplots(figsize=(8.0, 4.8), dpi=110)
    handles = []
    for name, colour, alpha in LAYOUT_LAYERS:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()] for poly in region.each()]
        if polygons:
            ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(pyplot().Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    boundary = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["prBoundary"]))).bbox().to_dtype(layout.dbu)
    ax.add_patch(pyplot().Rectangle((boundary.left, boundary.bottom), boundary.width(), boundary.height(), fill=False, lw=0.8))
    ax.set_xlim(boundary.left - 2, boundary.right + 2)
    ax.set_ylim(boundary.bottom - 2, boundary.top + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title, fontsize=9)
    ax.legend(handles=handles, fontsize=6, ncol=6, loc="upper center", bbox_to_anchor=(0.5, -0.14))
    return save_png(fig, out)
