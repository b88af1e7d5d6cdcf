# odemux

A generator library for the baseband analog demultiplexer that SMILE-style antenna-array receivers
need after the mixer (one RF chain, antennas switched in turn), on IHP SG13G2 with the 3.3 V devices.
Each cell is a typed, frozen, validated dataclass that emits an ngspice netlist, a CDL for LVS, its
GDS (drawn with klayout.db and the kit's SG13_dev PCells under `klayout -zz -r`) and a LEF.

## The two commands (fresh machine)

Main job, the switch sign-off on the embedded default kit (ihp-sg13g2):

    bash scripts/setup.sh && make signoff CELL=switch

Tests:

    bash scripts/setup.sh && make test

`scripts/setup.sh` installs `make` from Debian where it is missing, the package with pytest and
pytest-xdist from PyPI (editable, into the machine's python3), and checks that the machine's ngspice, KLayout, Magic, the kit under
`$PDK_ROOT` and `$PYTHON_EXE` (the kit scripts' Python) are there. CI (`.ci/run`) runs the same
set-up, prints the unmet list and runs `make test`.

Other targets: `make corners CELL=switch` (full corner set, 5 MOS x 3 RES x 3 V x 3 T, on
parallel workers, one run folder each), `make size CELL=switch` (sizing report), `make unmet`.
The command line behind them is `python3 -m odemux --help`.

## Layout of the repository

| path | what |
|---|---|
| `src/odemux/kit/` | kit facts in one place: device limits, corner sets, RC pairing, tool paths (`__init__.py`), layer map and drawing rules (`tech.py`); `nokit` for anything else |
| `src/odemux/cells/<cell>/` | one folder per cell: `cell.py` (dataclass, netlists), `sizing.py` (hand analysis on measured device parameters), `benches.py` (what each bench measures), `layout.py` (GDS), `flow.py` (what sign-off needs) |
| `src/odemux/benches/<cell>/*.cir` | ngspice bench decks with their control scripts; `benches/kit/` holds the device characterisation bench |
| `src/odemux/sim/` | ngspice runner (run folder per run, one thread) and the parallel worker pool |
| `src/odemux/layout/` | KLayout drawing helpers shared by the cells |
| `src/odemux/signoff/` | DRC, LVS (kit KLayout decks), extraction and LEF (Magic), layout checks, planted faults |
| `src/odemux/flow.py` | the chain: size, netlists, GDS, checks, DRC, LVS, extraction, benches per view and corner, spec check, LEF, signoff.json |
| `spec/odemux.yaml` | the spec table (rows, corner sets, RC pairing) as data |
| `spec/unmet.yaml` | the one list of figures not yet met (CI prints it) |
| `docs/datasheets/` | generated datasheets (committed) |
| `tests/` | pytest; `tests/cases/` generated stimuli, `tests/fixtures/` files from elsewhere |

Build products (GDS, run folders, extraction, logs) go to `build/` and are never committed.

## Cells

- `switch` — `SwitchPair`: one channel's differential input switch. Series sg13_hv_nmos per leg
  (gates on `en`), shunt sg13_hv_nmos per output leg to `vss` (gates on `en_b`). Pins
  `inp inn outp outn en en_b vss`. Sizes come from `sizing.py`: KP and Vth are measured by the
  characterisation bench at the switch's own bias (body effect included), then
  rds = 1/(KP (W/L) (Vgs - Vth)) sets the series width at the worst corner of the short set; the
  shunt is sized from the simulated isolation without shunts. See `docs/datasheets/switch.md`.

## As a library

    from pathlib import Path
    from odemux.cells.common import Mos
    from odemux.cells.switch import SwitchPair

    cell = SwitchPair(series=Mos(w=348.66, l=0.45, ng=36), shunt=Mos(w=31.84, l=0.45, ng=4))
    print(cell.spice())                       # ngspice subcircuit, mm_ok=1 on every device
    gds = cell.write_gds(Path("build/my_switch.gds"))
    lef = cell.write_lef(gds, Path("build/my_switch_lef"))

A size under the kit's minimum, an odd finger count or an off-grid width raises `ParameterError`
naming the field and the limit; any kit other than ihp-sg13g2 raises `UnknownKitError` (`nokit`).

## Tools

ngspice 45 with the kit's OSDI models, KLayout 0.30 (the kit's run_drc.py and run_lvs.py under
`$PYTHON_EXE`), Magic 8.3 (extraction, LEF). The flow's `make lvs` is not used: the kit's
run_lvs.py is run directly and judged from its log and lvsdb (it exits 0 on a mismatch).
