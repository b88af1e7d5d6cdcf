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
- MillerOta at schematic level (issue 6): dataclass, device characterisation benches (gm/Id
  tables, A_VT, rppd and cmim), one-pass hand-analysis sizing with hand beside simulation, twelve
  benches (open loop, probe, swing, off state, PSRR, supply current, DC transfer, step, THD, two
  Monte Carlo ways), every row at the 135 corners and in a 40-run Monte Carlo, each figure checked
  by a second bench (a disagreement fails the run), Bode plot in the datasheet, `make mc`. The
  chain runs a cell's extra corner sets and Monte Carlo, gates cross-checks, and builds a cell's
  highest level into `build/<cell>`; the switch's cross-checks now carry their tolerances.
