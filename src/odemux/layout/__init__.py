"""Layout helpers shared by every cell.

`tech`  : SG13G2 layer numbers and the few rule values the helpers draw to (pure Python).
`prims` : drawing primitives run inside KLayout (or with the standalone `klayout.db` module):
          MOS PCell placement with a shape check, finger straps, gate straps, ptap rows, pins,
          prBoundary.
`run`   : the Python side: run a KLayout generator script and publish its GDS atomically.
"""
