# odemux

A generator library for the baseband analog demultiplexer that SMILE-style antenna-array receivers
need after the mixer (one RF chain, antennas switched in turn), on IHP SG13G2 with the 3.3 V devices.
Each cell is a typed, frozen, validated dataclass that emits an ngspice netlist, a CDL for LVS, its
GDS (drawn with klayout.db and the kit's SG13_dev PCells under `klayout -zz -r`) and a LEF.

## The two commands (fresh machine)

Main job, the switch sign-off on the embedded default kit (ihp-sg13g2, named in `spec/odemux.yaml`):

    bash scripts/setup.sh && make signoff CELL=switch

Tests:

    bash scripts/setup.sh && make test

`scripts/setup.sh` installs `make` and `git` (the ledger check reads the history) from Debian where they are missing, makes a virtual environment
`.venv` inside this checkout (so two checkouts never share an install; it sees the machine's Python
packages, which bring the klayout module that comes with the kit's tools), installs the package
with numpy, PyYAML, matplotlib (the datasheets' plots), pytest and pytest-xdist from PyPI
into it (editable), and checks that the machine's ngspice,
KLayout, Magic, Netgen, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`, their flow folder),
OpenSTA, Icarus Verilog, `$PDK_ROOT` with the kit and `$PYTHON_EXE` (the kit scripts' Python) are there.
CI (`.ci/run`) runs the same set-up, prints the one list with its ledger check (`odemux unmet
--check`, see below) and runs `make test`.

## How far the product is from its specification: the ledger

`spec/ledger.yaml` is the ledger: one entry for each row, cell, view, bench and fault the
specification asks for, in groups (the table of figures, release 1, release 2, release 3, planted
faults, CI, options). A built entry names its evidence: the tests (pytest node ids) and committed
files that show it; an entry without evidence is not built. A row entry holds the specification's
own figure and the spec rows that carry it, and the spec does not load if one of them differs (a
limit never changes: 55 dB stays 55 dB, 3 % stays 3 %).

`odemux unmet` (`make unmet`) prints ONE list, which CI prints too: first every figure not yet met
(`spec/unmet.yaml`, with its corner and reason; a row shown out of reach by three recorded
attempts and an analysis is printed with its best figure), then every entry of the ledger not yet
built, by group, with how many of the group are built. Its last line counts the list
(`N entries on the list`); it reads `0 entries on the list` only when every entry is built and
every row met. `odemux unmet --check` (CI runs it) also checks that the ledger is honest: each
evidence test is collected by pytest and each evidence file is tracked by git, no row has changed
or gone since it was first committed, and no release stands while the list holds an entry; it
exits 1 on a miss.

## Releases

None yet. A release is a version section in `CHANGELOG.md` plus a git tag, cut only when the list
is empty (save rows shown out of reach). 0.1.0 was cut while most of the specification was not built and
is withdrawn. What milestone 1 holds (`CHANGELOG.md`, `docs/milestone-1.md`): one channel at
schematic level with its benches over the corners and the Monte Carlo, the OTA at schematic level,
and the input switch signed off with its layout and extraction. A binding miss that is not on the
unmet list fails CI, released or not; after a release, a listed binding miss fails too unless it
is shown out of reach.

## Running the chain

The command line is `.venv/bin/odemux` (`odemux --help` lists the commands, the choices of every
argument and the exit codes); the Makefile wraps it. It runs inside a checkout: the spec and the
unmet list are read from `spec/` of the checkout around the working folder (or `--spec FILE`, with
`unmet.yaml` and `ledger.yaml` beside it), never from where the package is installed. Options go before or after
the command.

| make | odemux | what |
|---|---|---|
| `make signoff CELL=switch` | `odemux signoff switch` | sizing, netlists, layout, layout checks, DRC, LVS, and Magic's DRC and Netgen's LVS, which must agree (a layout that fails one of them stops the run there), extraction per RC variant, benches on both views at the short corners, spec, LEF; publishes `views/<cell>/` and `docs/datasheets/<cell>.md` on a pass |
| `make signoff CELL=ota` | `odemux signoff ota` | the OTA: as the switch, with its own layout check (the cross-quad input pair and its guard ring, read back from the GDS), every row at the 135 corners of the full set (schematic) and at the short set on both views, the 40-run Monte Carlo on both views, the extracted capacitance around the Miller cap; writes `build/ota/signoff.json` and publishes, with a Bode plot |
| `odemux check-layout channel --gds FILE` | | the layout checks alone on any GDS (pins, prBoundary, grid and the cell's own); exit 0 clean, 1 on a miss, 2 on bad input |
| `odemux verify switch --gds FILE [--cdl FILE]` | | the layout gates alone on a layout you drew or edited: the cell's layout checks, the kit's DRC, and LVS against the published CDL (or yours), flat and as a parent sees the cell; builds into `build/<cell>-verify`, publishes nothing; exit 0 / 1 / 2 |
| `odemux signoff switch --gds FILE [--cdl FILE]` | | the whole sign-off of that layout instead of a drawn one, at the published sizes (or `--params`): its layout gates first, then the sizing's analysis, extraction, benches on both views, spec and LEF; builds into `build/<cell>-gds`, never publishes |
| `make characterise CELL=...` | `odemux characterise CELL` | the schematic part of any cell: sizing, netlists, benches, spec, datasheet (published only for a cell without a layout yet) |
| `make signoff CELL=channel` | `odemux signoff channel` | one channel (the published switch and OTA with the rppd difference amplifier), laid out: the blocks' own layouts placed, the resistor arrays drawn; its layout check (the arrays' units, chains, interleave and end dummies, and the OTA's pair on its placed cell), DRC, LVS, extraction per RC variant; every per-corner row at the 135 corners (schematic) and at the short set on both views, the four-slot phase bench at the short set on both views, the 40-run Monte Carlo on both views; writes `build/channel/signoff.json` (with `phase`, `operating_point`, `resistor_ratio`) and publishes, with a picture of the layout |
| `make signoff CELL=controller` | `odemux signoff controller` | the controller, a digital cell: RTL and SDC written from the spec (`digital`, the clock one slot of `multiplex`), simulated in iverilog; Yosys and the OpenROAD flow scripts (`FLOW_HOME`) on the kit's cells, a fixed die; the layout checks, the kit's DRC and LVS (against OpenROAD's CDL, flat and as a parent sees it); OpenSTA at the three digital corners (setup and hold slack rows at slow and fast) with a Liberty view written at each; the routed netlist in iverilog; the transistor netlist (the kit's cell netlists, the flow's net capacitances) in ngspice at each corner; each Liberty entry type against its own transistor bench; the published channel's four-slot bench driven by the controller's outputs; publishes `views/controller/` (RTL, routed Verilog, SDC, CDL, LEF, Liberty x 3, params) and its datasheet. `--params` with `channels: 8` signs off the eight-slot ring. `odemux verify controller --gds --cdl` runs its layout gates on a copy |
| `make corners CELL=switch` | `odemux corners switch --set full` | schematic benches over a corner set of the spec (full: 5 MOS x 3 back end x 3 V x 3 T) on parallel workers; prints the worst case per row |
| `make mc CELL=ota RUNS=200` | `odemux mc ota --runs 200` | the cell's Monte Carlo alone at the spec's corner and seed; run i always draws with seed + i, so the first 40 runs are the spec's |
| `make size CELL=switch PARAMS_OUT=my_switch.yaml` | `odemux size switch --write-params my_switch.yaml` | the sizing report; writes the sized cell's params |
| `make cases CELL=switch` | `odemux cases switch` | regenerate the committed stimuli in `tests/cases/` |

Sign-off of sizes of your own: write the params (the cell dataclass's fields; `size --write-params`
writes them, and every sign-off publishes them as `views/<cell>/<top>.params.yaml`), edit, and

    .venv/bin/odemux size switch --write-params my_switch.yaml
    .venv/bin/odemux signoff switch --params my_switch.yaml      # or: make signoff CELL=switch PARAMS=my_switch.yaml

signs off exactly those sizes: the hand analysis is run on them for the report, nothing is re-sized.

A layout of your own (a hand edit of the drawn cell, say in KLayout): take the GDS a sign-off
drew, edit it, and check it, then sign it off whole:

    cp build/switch/odemux_switch.gds my_switch.gds        # edit my_switch.gds, keep the top cell's name
    .venv/bin/odemux verify switch --gds my_switch.gds      # layout checks, DRC, LVS against views/switch/odemux_switch.cdl
    .venv/bin/odemux signoff switch --gds my_switch.gds     # and extraction, benches on both views, spec, LEF

`--cdl FILE` compares with a netlist of your own instead (its `.SUBCKT` named as the cell's top;
the schematic view's benches still run the sizes of `--params` or the published ones).

Runs never lose a result. Each run builds into a fresh folder (`build/<cell>.running-<stamp>`;
`build/<cell>` for the cell's highest level: sign-off once it has a layout, else characterise;
`build/<cell>-characterise`, `build/<cell>-corners-<set>`, `build/<cell>-mc`, `build/<cell>-size`
for the others) and replaces its target only when it completes and passes. A
failing or interrupted run leaves the previous result, `views/` and the datasheet untouched and
keeps its own folder as `<target>.failed-<stamp>`. A second run on the same cell in the same build
folder is refused at once (a lock that dies with its process). Everything a run needs (tools,
`$PYTHON_EXE` and its klayout module, `PDK_ROOT` and the kit, the spec and the unmet list, the
folders it writes) is checked before anything is created. Long steps print progress on stderr
(step, count done of total, elapsed); each run ends with the worst figure of every row, its
corner and margin, and the path of its JSON.

Exit codes (the same through make, which shows them as `odemux exit N`; GNU make itself exits 2
whenever a recipe fails, so scripts that need 0/1/2 call `.venv/bin/odemux`):

| code | meaning |
|---|---|
| 0 | done: every row met, DRC clean, LVS match, layout checks passed |
| 1 | a miss: a spec row not on the unmet list, DRC, LVS or a layout check; for `unmet --check`, a ledger that is not honest |
| 2 | bad input or a tool error: an argument, a params file, the spec, the kit, a tool, a folder, a busy cell |
| 130 | interrupted (Ctrl-C or SIGTERM): every tool stopped, the partial folder kept as `.failed-<stamp>` |

## Gates that catch planted bugs

Every gate is shown catching its fault on the path a user runs. A fault is damage a test does to
a COPY -- of a GDS, a CDL, a stimulus or the source -- never an option of the product:

- `tests/test_damage.py` draws each laid-out cell from its published sizes, damages a copy and
  runs `odemux verify CELL --gds COPY [--cdl COPY]` (or `odemux signoff CELL --gds COPY`) on it.
  The sites are found from the GDS and the pins (`tests/damage.py`): the first output pin bridged
  to the ground pin; one Via1 column cut under the pin with the fewest of them (the switch's vss,
  the OTA's ibias); a Metal1 box 5 nm under the M1.b spacing rule; the first device drawn 0.1 um
  per finger narrower than the CDL; a Metal1 sheet over the whole cell (`signoff --gds`: it stops
  at LVS, before any extraction); on the OTA, one contact pitch cut out of the guard ring (DRC and
  LVS pass, only the ring check fails) and two generator faults drawn by a patched scratch copy of
  its source: row 2's halves with their gate wiring exchanged (LVS and the cross-quad check fail)
  and the halves side by side, A A / B B, wired right (only the cross-quad check fails).
- The controller (`tests/test_controller_signoff.py`, through `odemux verify controller`): a
  flip-flop removed from a copy of the CDL, an output buffer written one size up, sel[0] and sel[1]
  swapped in the `.SUBCKT` line (matches flat, fails as the parent sees it), one transistor of the
  flip-flop master 2x the deck's tolerance wide in a copy of the kit's cell CDL (0.5x passes), the
  routed wire cut where it leaves a pin, two pins bridged, a Metal2 box 5 nm under M2.b. The slot
  order reversed is a patched scratch copy of the RTL generator signed off whole
  (`tests/test_controller_reversed.py`): the order row fails at RTL, gate and transistor level and
  the channel's four-slot bench driven by it fails the phase row. Each Liberty entry type is shown
  failing at a factor of 2 (both ways), with rise and fall exchanged, with another corner's view in
  its place and with recovery and removal exchanged (`tests/test_controller_signoff.py`).
- LVS-only damage on a copy of the CDL, the GDS untouched (DRC 0): one MOS W and one MOS L a grid
  step (5 nm) past the drawn value, the OTA's rppd l and cmim w the same; W moved by 1.1 of the
  deck's tolerance fails and by 0.9 of it passes (the kit's KLayout deck, the sign-off's one LVS
  engine, compares these sizes to a relative 1e-6 of its own: `LVS_TOLERANCES`); two ports
  swapped in the `.SUBCKT` line (the inputs, and the output with the ground). A flat top cell's
  pins pair by name, so the swap matches flat: LVS also compares the cell as its parent sees it
  (a wrapper cell with one instance and its pins copied up, against the CDL plus one X call in
  the declared port order) and requires every paired port net to carry the same name on both
  sides. Each damage ends with exit 1 and names its gate (`FAIL: LVS: no match: [...]` with the
  broken net or device, `FAIL: DRC: 1 errors {'M1.b': 1}`, `FAIL: layout: diagonal: ...`), and
  nothing is published.
- The quarter Miller cap is a sizes file: `odemux signoff ota --params` with Cc's sides halved
  passes its layout gates and fails the phase margin on the extracted view. R2 at half length is a
  params file of the channel (the gain rows fail) and, drawn, a GDS copy with R2's five bodies
  halved (LVS fails; extracted as it is, the gain rows fail at 2.5); the channel's arrays drawn
  without interleave (a patch of a scratch copy of its generator) pass DRC and LVS and fail the
  layout check alone; the reversed slot order is an edited copy of the four-slot deck.
- Any sign-off whose layout fails its checks, DRC or LVS stops there with exit 1: nothing is
  extracted from a layout that does not match its schematic.
- Each row is pinned to its bench by a test on a case whose answer is known without the bench
  (`tests/test_row_benches.py`: made-up devices of ideal elements with figures solved by hand,
  planted four-slot results, legs made unequal on purpose, the Monte Carlo seed rule against a
  deck of the test's own), and each gate has cases just past and on its limit
  (`tests/test_gates.py`, `tests/test_damage.py`).
- Cross-checks share no code with what they check: GBW and phase margin are found a second way
  (numpy interpolation on the other bench's data), and the sizings read their simulated figures
  from the benches, not from the chain's `measure`.
- `make mutations` (on demand, outside CI; `ONLY="id ..."`, `MUTATION_JOBS=N`) applies each
  planted bug of `tests/mutations.yaml` alone to a scratch copy of the checkout, runs the tests
  named for it there and prints caught or survived per bug; it exits 1 if one survived. Tests
  that compare with committed files are named `test_committed_*` and never count as a catch.

## Layout of the repository

| path | what |
|---|---|
| `src/odemux/kit/` | kit facts in one place: device limits, the corner-library sections, RC variants, supply and temperature ranges and tool paths (`__init__.py`), layer map and drawing rules (`tech.py`); `nokit` for anything else |
| `src/odemux/cells/base.py` | the `CellFlow` protocol: all the chain knows of a cell; `cells/registry.py` names the cells |
| `src/odemux/cells/<cell>/` | one folder per cell: `cell.py` (dataclass, netlists), `sizing.py` (hand analysis on measured device parameters), `benches.py` (what each bench measures), `layout.py` (GDS), `flow.py` (its `CellFlow`) |
| `src/odemux/cells/devices.py` | device parameters for hand analysis from characterisation benches: MOS gm/Id tables (ids, gm, gds, cgg, cgdol, cjd, vth per um over Vgs and Vds), A_VT from a small Monte Carlo, rppd sheet and heads, cmim densities |
| `src/odemux/benches/<cell>/*.cir` | ngspice bench decks with their control scripts; `benches/kit/` holds the device characterisation benches |
| `src/odemux/sim/` | ngspice runner (run folder per run, one thread) and the parallel worker pool |
| `src/odemux/layout/` | KLayout drawing helpers shared by the cells |
| `src/odemux/signoff/` | DRC, LVS (kit KLayout decks), extraction and LEF (Magic), layout checks, planted faults |
| `src/odemux/flow.py` | the chain, for any cell: size, netlists, GDS, checks, DRC, LVS, extraction, benches per view and corner, spec check, LEF, report JSON and datasheet |
| `src/odemux/build.py`, `preflight.py`, `progress.py` | run folders and the cell lock, the checks before a run, progress on stderr |
| `spec/odemux.yaml` | the spec as data, the one source of the kit name, the back-end corners (RES, CAP, Magic RC variant paired), the corner sets, the Monte Carlo (corner, runs, seed), the demultiplexer's operating point (`multiplex`), each cell's bench conditions (`operating`) and the rows; validated on load |
| `spec/unmet.yaml` | the figures not yet met, the only place a miss may stand |
| `spec/ledger.yaml`, `src/odemux/ledger.py` | the ledger of the specification's deliverables and the one list `odemux unmet` prints (with the unmet figures); its checks |
| `docs/datasheets/`, `views/<cell>/` | what a passing sign-off (characterise for a cell without a layout) publishes (committed): datasheet and its plots; spice, CDL, LEF and params |
| `src/odemux/digital/` | the digital half's tools: the OpenROAD flow scripts, OpenSTA, Icarus Verilog, the gate netlist and SPEF readers, a Liberty reader |
| `tests/` | pytest; `tests/cases/` generated stimuli, `tests/fixtures/` files from elsewhere |

Build products (GDS, run folders, extraction, logs) go to `build/` and are never committed.

## Cells

- `switch` — `SwitchPair`: one channel's differential input switch. Series sg13_hv_nmos per leg
  (gates on `en`), shunt sg13_hv_nmos per output leg to `vss` (gates on `en_b`). Pins
  `inp inn outp outn en en_b vss`. Sizes come from `sizing.py`: KP and Vth are measured by the
  characterisation bench at the switch's own bias (body effect included), then
  rds = 1/(KP (W/L) (Vgs - Vth)) sets the series width at the worst corner of the short set; the
  shunt is sized from the simulated isolation without shunts. See `docs/datasheets/switch.md`.
- `ota` — `MillerOta`: the channel's two-stage Miller OTA, laid out and signed off. PMOS input pair with its bulk on its source (so the OTA stays linear at the 0.275 V input
  level of a channel whose switch is off), NMOS mirror, NMOS common-source second stage with a PMOS
  current source, Miller `cap_cmim` with an `rppd` nulling resistor, PMOS bias diode on `ibias`.
  Pins `inp inn out vdd vss ibias`; `ibias` takes 20 uA drawn out of the pin by an external sink.
  Sized by hand analysis (gm/Id on measured tables, Pelgrom with measured A_VT) in one pass; the
  sizing report sets hand beside simulation. Rows: DC gain, GBW, phase margin (probe), swing each
  side in the gain -5 difference amplifier, gain with the switch off, PSRR (stretch), offset
  3 sigma from the Monte Carlo; every figure checked by a second bench. Layout: the input pair as a
  2 x 2 cross-quad (A B / B A, each input in two halves of half its fingers, so the pair's finger
  count is a multiple of 4) with a dummy at both ends of each row inside a closed ntap guard ring on
  its own well; the mirror load as one row with drains A B B A (common centroid); PMOS and NMOS
  bands, Rz and Cc on the right; pins on Metal2 at the edge. `signoff/matching.py` reads the
  cross-quad and the ring back from the GDS. See `docs/datasheets/ota.md`.

- `channel` — `Channel`: one demultiplexer channel, laid out and signed off. The published `SwitchPair`
  feeds the published `MillerOta` wired as a difference amplifier: R1 from the switch's outp to the
  OTA's inverting input, R2 from out back to it, R3 from outn to the other input, R4 from there to
  `vref`; every resistor a chain of one unbent rppd unit (R1 = R3 one unit, R2 = R4 five), so the
  gain -R2/R1 = -5 holds over the resistor corners. The unit's length comes from the measured rppd
  sheet and heads, its width from the measured rppd mismatch (the off level's 3 sigma). Pins
  `inp inn en en_b vref out vdd vss ibias`. The spec's `multiplex` section holds the operating point
  (4 channels, 50 kHz per antenna, 250 kHz per channel, 1 us slots, 50 ns gap, 12.5 kHz test tone,
  0.15 V per antenna at k x 30 deg). Rows: gain within 3 % each side, loop phase margin, off level,
  supply current (stretch) at every corner; the four-slot bench's phase error, switched gain and
  crosstalk (stretch) at the short set; input offset 3 sigma from the Monte Carlo. The four-slot
  bench's stimulus is written by Python as PWL into `tests/cases/channel/`. The layout places the
  switch's and the OTA's own layouts as child cells, the resistors as two arrays of the one unit
  (R1 R3 and R2 R4, alternating, a dummy at each end), vdd, vref and vss as Metal3 rails across the
  whole width (channels side by side share them), inputs on the top edge and out on the bottom.
  On the extracted view the loop is opened at R2's end (the one rppd terminal on out moves to a
  pin fb), and the four-slot transients run on its lumped variant (metal resistance dropped,
  fingers joined; its AC gain checked against the full extraction's). See
  `docs/datasheets/channel.md` and `docs/milestone-1.md` (the rows confirmed against hand analysis).
- `controller` — `RingCounter`: the one-hot ring counter that walks the channels in slot order, a
  digital cell of the kit's sg13g2_stdcell (1.2 V core). Pins `clk rst_n sel[0..N-1] VDD VSS`;
  N from the spec's `multiplex.channels` (4; 8 with a params file `channels: 8`), the clock period
  one slot (1 us at 4 channels and 250 kHz per channel), rst_n active low loading slot 0. The spec's
  `digital` section pairs each liberty corner (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V
  -40 C) with its cornerMOSlv section and holds the SDC's numbers (uncertainty, input and output
  delays as shares of the period, derates, input transition, output load) and the die. Rows:
  setup and hold slack (OpenSTA at slow and fast), and at every level (RTL and gate netlist in
  iverilog, transistor netlist at the three corners) exactly one output high at every sample, the
  order 0 -> 1 -> ... -> N-1, reset to slot 0; clock-to-output under 5 % of a slot (transistor).
  The 3.3 V level shifters and non-overlapping drives are not part of it yet (`r3.non_overlapping_drives`
  on the one list); the channel bench it drives gets them as ideal test equipment. See
  `docs/datasheets/controller.md`.

## As a library

    from pathlib import Path
    from odemux.cells.common import Mos
    from odemux.cells.switch import SwitchPair

    # inside a checkout (the default kit comes from its spec/odemux.yaml)
    cell = SwitchPair(series=Mos(w=348.66, l=0.45, ng=36), shunt=Mos(w=31.84, l=0.45, ng=4))
    print(cell.spice())                       # ngspice subcircuit, mm_ok=1 on every device
    gds = cell.write_gds(Path("build/my_switch.gds"))
    lef = cell.write_lef(gds, Path("build/my_switch_lef"))

A size that is not a finite number, under the kit's minimum, off-grid, wider per finger than the
layout draws, or an odd or zero finger count raises `ParameterError` naming the field and the limit
(numpy numbers are taken as plain ones); a kit this library does not implement raises
`UnknownKitError` (`nokit`).

## Tools

ngspice 45 with the kit's OSDI models, KLayout 0.30 (the kit's run_drc.py and run_lvs.py under
`$PYTHON_EXE`), Magic 8.3 (extraction, LEF). The flow's `make lvs` is not used: the kit's
run_lvs.py is run directly and judged from its log and lvsdb (it exits 0 on a mismatch).
