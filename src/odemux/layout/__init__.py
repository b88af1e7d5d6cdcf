"""Layout helpers shared by every cell (layer numbers and drawing rules: odemux.kit.tech).

`prims` : drawing primitives run inside KLayout (or with the standalone `klayout.db` module):
          MOS PCell placement with a shape check, finger straps, gate straps, ptap rows, pins,
          prBoundary.
`run`   : the Python side: run a KLayout generator script and publish its GDS atomically.
"""
