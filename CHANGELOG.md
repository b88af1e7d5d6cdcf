# Changelog

## Unreleased
- SwitchPair: dataclass, sizing from measured KP/Vth, benches over corners, spec check, layout,
  DRC, LVS, Magic extraction per RC corner, re-simulation, LEF and datasheet (issue 2).
- The chain as a designer meets it (issue 5): runs build into a fresh folder and replace the last
  result only on a pass (failed runs kept as `.failed-<stamp>`, views and datasheets published
  only by a pass), a per-cell lock, checks before any work, the spec as the one source of the kit,
  back-end pairing (RES, CAP, Magic RC) and corner sets, validated on load and found from the
  checkout; `.venv` set-up; `--params` sign-off of given sizes and `size --write-params`;
  `characterise` for any cell through the `CellFlow` protocol; exit codes 0/1/2 (130 on an
  interrupt), progress and a worst-case summary; every bad input a clear error.
  The slow and fast back-end corners now pair the capacitor corner too (cap_wcs, cap_bcs); the
  switch has no MIM, so its figures are unchanged.
