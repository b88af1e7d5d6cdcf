# Changelog

No release exists. A release is a version section here plus a git tag, and it is cut only when
`odemux unmet` prints an empty list (save rows that analysis and three recorded attempts show out
of reach); `odemux unmet --check`, which CI runs, fails while a version section or a version tag
stands beside a non-empty list.

## Unreleased

- The controller (issue 15): `make signoff CELL=controller` signs off the one-hot ring counter of
  the kit's sg13g2_stdcell that walks the channels in slot order. Its RTL and SDC are written from
  the spec (a new `digital` section: the liberty corners typ/slow/fast each paired with its
  cornerMOSlv section, supply and temperature; the clock one slot of `multiplex`; uncertainty, I/O
  delays, derates, load, die, hold margin). Yosys and the OpenROAD flow scripts route it on a fixed
  130 x 130 um die on the kit's own cell files; the kit's DRC (0) and LVS (match, flat and as a
  parent sees it, against OpenROAD's CDL with the kit's cell CDL as masters by a quoted include);
  OpenSTA at the three corners with the flow's parasitics and a propagated clock (setup and hold
  slack rows at slow and fast: 48.4 ns and 0.27 ns at worst) writes a Liberty view per corner (the
  reset's checks relabelled recovery and removal). The RTL and the routed netlist run in iverilog
  (the kit's cell models through an ifnone-stripped copy made in the build folder), the transistor
  netlist (kit cell netlists plus the SPEF's net capacitances) in ngspice at the three corners:
  one-hot, order and reset rows at every level, clock-to-output 0.14 % of a slot at worst. Each
  Liberty entry type is held against its own transistor bench (pin capacitance, clock-to-output
  delay and transition at the table's largest load, the clock tree's least and greatest insertion
  delay, recovery and removal against a bisection of the reset's release). The published channel's
  four-slot bench runs with its enables taken from the controller's transistor outputs (ideal level
  shifting and gap as test equipment): phase error 0.00 deg. Faults: a flip-flop removed, a cell
  mis-sized, a master transistor past the deck's tolerance, ports swapped, a net opened, a net
  shorted, a spacing cut (each through `odemux verify controller`), the slot order reversed (a
  patched scratch copy of the generator: the order row fails at RTL, gate and transistor level and
  the driven channel bench fails the phase row). `channels: 8` in a params file signs off the
  eight-slot ring. The analog-only commands (size, netlist, corners, mc, characterise) refuse a
  digital cell with a clear error; `odemux cases controller` writes its benches to tests/cases/.
- The channel is laid out and signed off (issue 14): `make signoff CELL=channel` places the
  switch's and the OTA's own layouts (drawn by their generators from the published sizes, as
  signed off) as child cells and draws R1..R4 as two arrays of the one unbent rppd unit (R1 R3 and
  R2 R4, A B alternating, a dummy unit on vss at each end), Metal3 rails for vdd, vref and vss
  across the whole width, inputs on the top edge and out on the bottom. Its layout check reads the
  arrays back from the GDS (units, chains traced through the metal, interleave, end dummies) and
  runs the OTA's cross-quad and ring checks on the placed OTA cell. KLayout DRC 0, LVS match (flat
  and as a parent sees it), Magic extraction per RC variant, every row on the extracted view at
  the short set, the four-slot bench with four extracted channels and the 40-run Monte Carlo on
  the extracted view; LEF, datasheet with a picture of the layout. On the extracted view the loop
  opens at R2's end (the one rppd terminal on out moves to a pin fb); the four-slot transients run
  on a lumped variant of the extraction (metal resistance dropped, capacitance kept, parallel
  fingers joined; the full extraction took over four minutes per four-channel transient against
  82 s), whose AC gain is checked against the full one's. R2/R1 is read from each netlist and
  checked against the AC gain. The channel's benches now find operating points by gmin stepping
  (`noopiter`), and its Monte Carlo null comes from two operating points instead of a DC sweep:
  on the extracted view a direct Newton start found the rppd's pinched-off point (Rz's end at
  -400 V) in one run of five. `check-layout`'s pins are the top cell's own labels (a block's
  labels inside no longer stand in for the parent's pins); Metal3 and Metal4 may carry pins.
  Every laid-out cell's sign-off now also runs Magic's DRC (style drc(fast), the gate; drc(full)
  reported: on the Miller cap's top plate it adds Slt.c and MIM.e findings that the kit's KLayout
  deck, which checks both rules, does not have) and Netgen's LVS against the CDL (tied-off dummies
  left out, as KLayout leaves them out); both must agree with the kit's KLayout deck. Netgen joins
  the tools `scripts/setup.sh` checks.

- Planted faults leave the product (issue 22): `--plant-fault`, `run_cell(fault=)`, the fault
  tables and sites of the cells, the OTA generator's fault variants, the four-slot bench's slot
  `order=` and `measure(crosschecks=False)` are gone. A designer's own layout has a user path:
  `odemux verify CELL --gds FILE [--cdl FILE]` (layout checks, DRC, LVS; exit 0/1/2; builds into
  `build/<cell>-verify`, publishes nothing) and `odemux signoff CELL --gds FILE [--cdl FILE]` (the
  whole sign-off of that layout at the published or given sizes, its layout gates first; builds into
  `build/<cell>-gds`, never publishes). The tests damage copies (`tests/damage.py` on a GDS, text
  edits on a CDL or a four-slot deck, patches on a scratch copy of the generator's source) and run
  those commands. LVS now also compares each cell as its parent sees it (a wrapper cell with one
  instance against the CDL plus one X call in the declared port order) and requires paired port
  nets to carry the same names: two ports swapped in the `.SUBCKT` line fail (flat, they matched).
  The kit deck's built-in relative tolerance on MOS, rppd and cmim sizes (1e-6, measured) is data
  (`LVS_TOLERANCES`), with a case just inside and just past it. The extracted views carry no
  `.option rshunt`: the rppd's own region, a node Magic gives no device terminal, has its
  capacitors moved onto the resistor's ends, and a netlist with a node only capacitors touch is
  refused. Without the shunt, the rppd model's pinched-off solution (an end thousands of volts
  from its body, no current) also solves the OTA, and a direct Newton start found it on the
  extracted view: the OTA's benches now find operating points by gmin stepping from the start
  (`noopiter`), and its open-loop benches (DC transfer, off-state DC slope, the Monte Carlo's
  open-loop way) find their crossing by halving the input step, one operating point each, in
  place of DC sweeps. The OTA's extracted Monte Carlo 3 sigma moved from 2.24 to 2.31 mV (the tied netlist's
  canonical order puts 42 of its 166 device calls elsewhere, and each run draws per device in
  netlist order: another sample of 40); the DC slopes now agree with the AC gains to 0.01 dB.
- OTA layout (issue 8): `MillerOta` draws its GDS with the kit's PCells: the input pair as a 2 x 2
  cross-quad with end dummies inside a closed ntap guard ring, the mirror load interdigitated A B B
  A, PMOS and NMOS bands, Rz and Cc. The pair's and the load's finger counts are now multiples of
  4 (pair 16 fingers, load 8 a side). `odemux signoff ota` runs the whole chain: its own layout
  check (`signoff/matching.py` recognises the pair's devices from the GDS: halves, common
  centroid within 5 nm, A B / B A, end dummies, one closed ring around them; also `odemux
  check-layout ota --gds FILE`), DRC 0, LVS match, Magic RC extraction per paired variant with
  `mm_ok=1` on every device and (until issue 22) an ideal shunt option on every node,
  every row on the extracted view at the short set, the Monte Carlo on both views, a LEF. The
  OTA's generator draws three planted faults (`cross_quad_swap`, `side_by_side`, `ring_gap`).
  The extresist capacitances are rebuilt from the lumped extraction (on the OTA, extresist dropped
  half the coupling capacitance). The OTA's DC transfers run in two passes (coarse, then fine
  around the crossing): 10x faster on the extracted view. `mc` in a report is now per view.
  The LVS reasons name a schematic pin the layout lacks.
- Gates that catch planted bugs (issue 17): `odemux signoff CELL --plant-fault
  {short,open,spacing,missized}` plants one fault in the drawn GDS before the layout gates; each
  ends with exit 1 naming its gate, builds beside the cell's folder and publishes nothing. A
  sign-off whose layout fails its checks, DRC or LVS stops there (it used to reach extraction and
  end as a tool error). Every row is pinned to its bench by a test on a case with a known answer;
  every gate has cases just past and on its limit. GBW and phase margin are cross-checked by a
  second crossing method; the sizings read their simulated figures from the benches (the flow <->
  sizing import circles are gone). `make mutations` plants each bug of `tests/mutations.yaml`
  alone and prints caught or survived. Tests that could not fail were made to bind.
- The brief as a ledger (issue 13): `spec/brief.yaml` holds the brief as data, one entry per row,
  cell, view, bench and fault, each with the tests and committed files that show it once built.
  `odemux unmet` prints ONE list (every figure not yet met and every entry not yet built, grouped,
  counted on its last line); CI prints it. Loading the spec holds each row the brief names to the
  brief's own figure (direction, limit, unit, kind); `odemux unmet --check` holds every row to the
  figure it was first committed with, checks that each evidence test is collected and each
  evidence file tracked, and refuses a release while the list holds an entry. The limit-change
  allowance (`original`/`change`) is gone: a limit never changes. An unmet row may carry three
  recorded attempts and an analysis (out of reach), the only entry that may stand at a release.
  0.1.0 is withdrawn: it was cut while most of the brief was not built.

### Milestone 1 (schematic channel), not a release

Cut on 2026-12-16 as 0.1.0 and withdrawn: the channel's layout, the subsystem of release 3 and the
options were not built (`odemux unmet` lists them). What milestone 1 holds: one demultiplexer
channel at schematic level, with its benches over corners and mismatch, and the rows checked
against hand analysis (`docs/milestone-1.md`: every limit confirmed).

- Channel (issue 7): `Channel` composes the published `SwitchPair` and `MillerOta` with an rppd
  difference amplifier, gain -R2/R1 = -5: every resistor a chain of one unbent rppd unit (R1 one,
  R2 five), its length from the measured sheet and heads, its width (2 um) from the measured rppd
  mismatch so the off level's 3 sigma stays inside its row. The spec gains the demultiplexer's
  operating point (`multiplex`) and nine channel rows. Benches: gain at 1 kHz and by DC transfer,
  loop gain by a probe inside the difference amplifier and by a choke break, PSRR two ways, off
  level two ways, supply current, a 40-run Monte Carlo with MOS and resistor mismatch (offset two
  ways), and the four-slot phase bench (four channels on one multiplexed PWL input written into
  `tests/cases/channel/`, bench filters, least-squares fit against a DFT of the raw outputs) with
  its crosstalk run. Planted faults: R2 at half length fails the gain rows; the slot order
  reversed fails the phase row.
- Worst margins of milestone 1 (schematic; per-corner rows over the 135 corners, four-slot rows
  over the short set, offsets over the 40-run Monte Carlo):
  - channel gain 4.977 V/V (ss_bcs_3.0V_125C) against >= 4.85, and 4.993 (ff_wcs_3.6V_-40C)
    against <= 5.15; switched gain 0.99 % from ideal (ss) against 3 %; phase error 0.0003 deg
    against 5 deg; loop phase margin 78.95 deg (ff_bcs_3.6V_-40C); off level 0.42 mV against
    20 mV; input offset 3 sigma 2.85 mV against 6 mV; crosstalk -150 dB; supply 0.284 mA per
    channel against 1 mA;
  - OTA: phase margin 60.39 deg against 55 (sf_bcs_3.0V_-40C), GBW 6.57 MHz against 5
    (ss_wcs_3.0V_125C), DC gain 74.55 dB against 55, offset 3 sigma 2.17 mV against 6, swing
    1.24 V against 1.0, off-state gain 59.0 dB against 40;
  - switch (signed off, extracted): Ron 82.9 ohm against 100, isolation 78.3 dB against 60.
- The chain: rows a cell measures only at the sign-off set (`signoff_set_rows`), a cell's own bench
  netlist (the channel's loop-gain variant), report keys and a datasheet section from its results;
  one bench header for every cell's decks; Monte Carlo decks index a chunk of one run (ngspice made
  `vector(1)` a scalar, which failed `mc ota --runs 6` as well).

### Earlier work in milestone 1 (issues 2, 5, 6)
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
