# Changelog

## Unreleased
- SwitchPair: dataclass, sizing from measured KP/Vth, benches over corners, spec check, layout,
  DRC, LVS, Magic extraction per RC corner, re-simulation, LEF and datasheet (issue 2).
