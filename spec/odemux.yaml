# odemux specification table: the figures every cell is held to, as data.
# The code reads the kit, the back-end pairing, the corner sets and the rows from here; nothing
# repeats them in Python. Rows: name, cell, kind (binding | stretch), direction (<= | >=), limit,
# unit, conditions, source, reason. A limit never changes: a row whose source is `brief` (a requirement of the specification) carries
# the specification's own figure (spec/ledger.yaml, checked on load), and every row keeps the direction,
# limit, unit and kind it was first committed with (`odemux unmet --check` reads the history).
kit: ihp-sg13g2

# Back-end corners: each pairs a resistor and a capacitor model corner with the Magic RC extraction
# variant that goes with them (a slow back end is high R and high C). "nominal" is Magic's plain
# ngspice style. A corner names its back end; its name is <mos>_<backend>_<vdd>V_<temp>C.
backend:
  typ: {res: res_typ, cap: cap_typ, rc: nominal}
  wcs: {res: res_wcs, cap: cap_wcs, rc: hrhc}
  bcs: {res: res_bcs, cap: cap_bcs, rc: lrlc}

corners:
  # Sizing and sign-off (schematic and extracted) run this set: typical and the two extremes.
  short:
    - {mos: mos_tt, backend: typ, vdd: 3.3, temp: 27}
    - {mos: mos_ss, backend: wcs, vdd: 3.0, temp: 125}
    - {mos: mos_ff, backend: bcs, vdd: 3.6, temp: -40}
  # `make corners` runs every combination of these (5 x 3 x 3 x 3 = 135).
  full:
    mos: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
    backend: [typ, bcs, wcs]
    vdd: [3.0, 3.3, 3.6]
    temp: [-40, 27, 125]

# Monte Carlo: runs of the kit's mismatch sections (mos, res and cap) at one corner. Run i draws
# with seed + i, so a longer run (make mc RUNS=200) repeats these runs first, and chunks on
# parallel workers equal one sequential run.
monte_carlo:
  corner: {mos: mos_tt, backend: typ, vdd: 3.3, temp: 27}
  runs: 40
  seed: 1216

# The demultiplexer's operating point: what the channel's four-slot bench runs, and later the
# controller and the reconstruction filters. Each slot lasts 1 / (channels x channel_rate).
multiplex:
  channels: 4
  band: 5.0e+4  # Hz per antenna
  channel_rate: 2.5e+5  # Hz: each channel's sample rate, >= band x channels (200 kHz) with 25 % margin
  gap: 5.0e-8  # s: the non-overlap gap between slots
  tone: 1.25e+4  # Hz: the test tone, channel_rate / 20 (a whole number of frames per period)
  amplitude: 0.15  # V: differential, per antenna
  phase_step: 30.0  # deg: antenna k at k x phase_step

# The controller's 1.2 V core (the kit's sg13g2_stdcell). Each corner pairs one of the kit's
# standard-cell liberties with the cornerMOSlv section, supply and temperature its
# transistor-level benches run. The clock period is one slot of `multiplex`; the controller's
# SDC is written from these numbers and the slot, nothing else (times in ns, loads in pF).
digital:
  corners:
    typ: {liberty: sg13g2_stdcell_typ_1p20V_25C, mos: mos_tt, vdd: 1.2, temp: 25}
    slow: {liberty: sg13g2_stdcell_slow_1p08V_125C, mos: mos_ss, vdd: 1.08, temp: 125}
    fast: {liberty: sg13g2_stdcell_fast_1p32V_m40C, mos: mos_ff, vdd: 1.32, temp: -40}
  synthesis: typ  # the liberty Yosys maps to and the flow places and routes with
  sta: [slow, fast]  # the corners whose setup and hold slack are rows
  clock_uncertainty: 0.1  # ns, on setup and hold checks
  input_delay: 20  # % of the period: rst_n comes from a block clocked by the same clock
  output_delay: 95  # % of the period: each sel settles within the slot's first 5 % (the clk_to_out row)
  derate: {early: 0.95, late: 1.05}  # on every cell and net delay: on-chip variation
  input_transition: 0.1  # ns at clk and rst_n
  output_load: 0.01  # pF on each sel: a level shifter's input
  die: {width: 130, height: 130, core_margin: 25}  # um: a smaller core leaves the power grid no room
  hold_margin: 0.15  # ns: the flow repairs hold to this slack at the synthesis corner, so the fast corner keeps some

# Bench conditions per cell, used by every bench of that cell (volts, ohms, farads).
operating:
  ota:
    vcm: 1.65  # input common mode: the mixer output's, unless a row says otherwise
    vref: 1.65  # the fixed level the load returns to, also at 3.0 and 3.6 V
    load_res: 10000.0  # the channel's bench load, 10 kOhm || 10 pF
    load_cap: 1.0e-11
    r_in: 10000.0  # the difference amplifier around the OTA (test equipment here): R1 = R3
    r_fb: 50000.0  # R2 = R4, gain -R2/R1 = -5
  channel:
    vcm: 1.65  # the multiplexed input's common mode (the mixer output's)
    vref: 1.65  # the output reference pin
    load_res: 10000.0  # the channel's bench load, 10 kOhm || 10 pF to vref
    load_cap: 1.0e-11
    r_in: 10000.0  # R1 = R3 (rppd)
    r_fb: 50000.0  # R2 = R4 (rppd): gain -R2/R1 = -5

rows:
  - name: switch.ron
    cell: switch
    kind: binding
    direction: "<="
    limit: 100
    unit: ohm
    conditions: >-
      each leg, DC, en = VDD, en_b = 0, input level 1.65 V and swept over +-0.2 V around it;
      the value is the worst of both legs and the whole sweep; every corner run
    source: issue 2
    reason: >-
      1 % of R1 = 10 kOhm, so the series switch uses at most a third of the 3 % budget of the
      closed-loop gain -R2/R1
  - name: switch.isolation
    cell: switch
    kind: binding
    direction: ">="
    limit: 60
    unit: dB
    conditions: >-
      10 MHz, AC, en = 0 and en_b = VDD each through 2 kOhm, one input leg driven single-ended
      at a time, each output loaded by 10 kOhm to a 1.65 V AC ground; the worse output counts
    source: issue 2
    reason: 20 dB beyond the -40 dB channel crosstalk row to come
  - name: ota.dc_gain
    cell: ota
    kind: binding
    direction: ">="
    limit: 55
    unit: dB
    conditions: >-
      open loop at 1 Hz, input common mode 1.65 V, operating point held by a DC-only follower
      feedback (1e12 H / 1 F), load 10 kOhm || 10 pF to 1.65 V; every corner
    source: brief
    reason: >-
      the loop gain of the gain -5 difference amplifier (beta = 1/6) stays near 100 (40 dB), so
      the closed-loop gain error from finite gain is under 1 % of the 3 % budget
  - name: ota.gbw
    cell: ota
    kind: binding
    direction: ">="
    limit: 5
    unit: MHz
    conditions: frequency where the open-loop gain of ota.dc_gain's bench falls to 0 dB; every corner
    source: brief
    reason: >-
      the difference amplifier's closed-loop bandwidth GBW/6 stays above 800 kHz, 16 times the
      50 kHz per-antenna band, so the channel's phase at f0 is set by the filters, not the OTA
  - name: ota.phase_margin
    cell: ota
    kind: binding
    direction: ">="
    limit: 55
    unit: deg
    conditions: >-
      unity-gain feedback, loop gain by double injection (probe between out and inn), load
      10 kOhm || 10 pF to 1.65 V; 180 deg plus the phase of the loop gain at its 0 dB crossing; every corner
    source: brief
    reason: unity gain is the hardest feedback the OTA sees; 55 deg keeps the step overshoot near 10 %
  - name: ota.offset_3sigma
    cell: ota
    kind: binding
    direction: "<="
    limit: 6
    unit: mV
    conditions: >-
      3 times the standard deviation of the follower's output error over the spec's fixed-seed
      Monte Carlo (monte_carlo: 40 runs, mos, res and cap mismatch) at typical
    source: brief
    reason: >-
      referred to the channel input through the gain of 5, 6 mV of OTA offset is 1.2 % of the
      0.15 V antenna amplitude (DC, removed before the phase fit)
  - name: ota.swing_pos
    cell: ota
    kind: binding
    direction: ">="
    limit: 1.0
    unit: V
    conditions: >-
      the OTA in the gain -5 difference amplifier (bench R1 = R3 = 10 kOhm, R2 = R4 = 50 kOhm,
      R4 to 1.65 V), load 10 kOhm || 10 pF to 1.65 V, DC sweep of the differential input; the
      output rise above 1.65 V over which the incremental gain stays within 3 % of its value at
      zero input; every corner (at 3.0 V this leaves 0.35 V to the rail)
    source: issue 6
    reason: >-
      a channel of gain 5 must carry the 0.15 V antenna tone (0.75 V at the output) plus offset
      and settling with room; the gain row's 3 % must hold over the whole swing
  - name: ota.swing_neg
    cell: ota
    kind: binding
    direction: ">="
    limit: 1.0
    unit: V
    conditions: as ota.swing_pos, the output fall below 1.65 V
    source: issue 6
    reason: as ota.swing_pos, on the other side
  - name: ota.off_gain
    cell: ota
    kind: binding
    direction: ">="
    limit: 40
    unit: dB
    conditions: >-
      the gain -5 difference amplifier with both input resistors grounded (the channel's switch
      off, its shunts on): inputs near 0.275 V, out holding 1.65 V; the OTA's open-loop gain at
      1 Hz with R2 behind a 1e12 H choke; every corner
    source: issue 6
    reason: >-
      an OTA that leaves linear operation in the off state rails its output between slots (a
      PMOS-pair prototype gave -40 dB and an output at 15 mV), and the channel's switched gain
      and off level fail with it
  - name: ota.psrr_pos
    cell: ota
    kind: stretch
    direction: ">="
    limit: 60
    unit: dB
    conditions: unity-gain follower at 1.65 V, 1 kHz, 1 V AC on vdd; sources and load to true ground; every corner
    source: issue 6
    reason: supply ripple at 1 mV stays under 1 uV at the output, far below the tone's LSB of interest
  - name: ota.psrr_neg
    cell: ota
    kind: stretch
    direction: ">="
    limit: 60
    unit: dB
    conditions: as ota.psrr_pos, 1 V AC on vss
    source: issue 6
    reason: as ota.psrr_pos, for ground bounce
  - name: channel.gain_low
    cell: channel
    kind: binding
    direction: ">="
    limit: 4.85
    unit: V/V
    conditions: >-
      |v(out) / (v(inp) - v(inn))| at 1 kHz, AC, switch on (en = VDD, en_b = 0), inputs at the
      common mode 1.65 V, vref 1.65 V, load 10 kOhm || 10 pF to vref; every corner
    source: brief
    reason: the closed-loop gain -R2/R1 = 5 V/V within 3 %, this side
  - name: channel.gain_high
    cell: channel
    kind: binding
    direction: "<="
    limit: 5.15
    unit: V/V
    conditions: as channel.gain_low
    source: brief
    reason: the closed-loop gain -R2/R1 = 5 V/V within 3 %, the other side
  - name: channel.phase_error
    cell: channel
    kind: binding
    direction: "<="
    limit: 5
    unit: deg
    conditions: >-
      the four-slot bench (spec `multiplex`): four channels share the multiplexed input, which
      holds antenna k's tone during slot k; each output low-pass filtered (bench equipment) and
      fitted at the tone by least squares over whole periods after the start-up; the largest
      error of (phase of channel k - phase of channel 0) against k x 30 deg; the short corners
    source: brief
    reason: the demultiplexer must keep each antenna's phase for the array's direction finding
  - name: channel.switched_gain_error
    cell: channel
    kind: binding
    direction: "<="
    limit: 3
    unit: "%"
    conditions: >-
      the four-slot bench: the worst channel's recovered tone amplitude over its antenna's
      amplitude, against 5 x (on-time / period), as |ratio - 1|; the short corners
    source: issue 7
    reason: >-
      the phase row cannot see a channel whose output rails between slots (a prototype did so
      and still recovered the phase to 0.01 deg, with 25 % too much gain); 3 % as the gain row
  - name: channel.off_level
    cell: channel
    kind: binding
    direction: "<="
    limit: 20
    unit: mV
    conditions: >-
      |v(out) - vref| with the switch held off (en = 0, en_b = VDD, DC), inputs at 1.65 V, load
      10 kOhm || 10 pF to vref; every corner
    source: issue 7
    reason: >-
      between its slots a channel must return to vref, or its held error enters the recovered
      tone (1 % of the 0.75 V output is 7.5 mV) and the reconstruction filters' range
  - name: channel.phase_margin
    cell: channel
    kind: binding
    direction: ">="
    limit: 55
    unit: deg
    conditions: >-
      the channel's own loop (beta = 1/6 with the rppd parasitics), double injection between out
      and R2's output end, switch on, load 10 kOhm || 10 pF; every corner
    source: issue 7
    reason: >-
      the closed loop settles each 1 us slot without ringing into the next; 55 deg as the OTA's
      own row
  - name: channel.offset_3sigma
    cell: channel
    kind: binding
    direction: "<="
    limit: 6
    unit: mV
    conditions: >-
      3 times the standard deviation of the input-referred offset, (v(out) - vref) / -5 with the
      switch on and both inputs at 1.65 V, over the spec's fixed-seed Monte Carlo (MOS, resistor
      and capacitor mismatch) at typical
    source: issue 7
    reason: >-
      as ota.offset_3sigma: 4 % of the 0.15 V antenna amplitude at 3 sigma, a DC term the phase
      fit removes
  - name: channel.crosstalk
    cell: channel
    kind: stretch
    direction: "<="
    limit: -40
    unit: dB
    conditions: >-
      the four-slot bench with only antenna 1's tone on (the others at zero differential): the
      largest recovered tone amplitude of another channel relative to channel 1's; the short corners
    source: brief
    reason: one antenna must not appear in another's channel above 1 % of its own amplitude
  - name: channel.supply_current
    cell: channel
    kind: stretch
    direction: "<="
    limit: 1
    unit: mA
    conditions: the current out of vdd, switch on, inputs at 1.65 V (the bias reference included); every corner
    source: brief
    reason: four channels within a 4 mA budget of the receiver's baseband
  - name: controller.setup_slack
    cell: controller
    kind: binding
    direction: ">="
    limit: 0
    unit: ns
    conditions: >-
      OpenSTA on the routed netlist with the flow's parasitics against the controller's SDC
      (spec `digital`), the worst setup or recovery slack of any path; at the `digital.sta` corners
    source: design target
    reason: a ring counter that misses a clock edge loses its one-hot state and the slot order
  - name: controller.hold_slack
    cell: controller
    kind: binding
    direction: ">="
    limit: 0
    unit: ns
    conditions: as controller.setup_slack, the worst hold or removal slack of any path
    source: design target
    reason: a hold miss lets a bit pass two flip-flops in one edge and breaks the one-hot state
  - name: controller.one_hot_misses
    cell: controller
    kind: binding
    direction: "<="
    limit: 0
    unit: count
    conditions: >-
      two full rotations after reset, sampled in the middle and at the end of every slot: the
      number of samples where not exactly one sel is high (at VDD/2 on the transistor view);
      RTL and the routed gate netlist in iverilog, the transistor netlist at every digital corner
    source: design target
    reason: two channels on at once join two antennas in one output; none on loses a slot
  - name: controller.order_misses
    cell: controller
    kind: binding
    direction: "<="
    limit: 0
    unit: count
    conditions: as controller.one_hot_misses, the number of slots whose high output is not the one after the previous slot's (0, 1, ..., N-1, 0)
    source: design target
    reason: the channels must walk the antennas in slot order or the phase progression is lost
  - name: controller.reset_misses
    cell: controller
    kind: binding
    direction: "<="
    limit: 0
    unit: count
    conditions: as controller.one_hot_misses, the samples during and in the first slot after reset where sel is not slot 0 alone
    source: design target
    reason: the receiver's frame starts at antenna 0 after reset
  - name: controller.clk_to_out
    cell: controller
    kind: binding
    direction: "<="
    limit: 5
    unit: "%"
    conditions: >-
      the transistor netlist (kit stdcell netlists, the flow's net capacitances) at every digital
      corner, each sel loaded by digital.output_load: the largest delay from clk at VDD/2 to a
      sel edge at VDD/2, in % of a slot
    source: design target
    reason: the switch drives take the slot's first 5 %; the rest is the channel's settling
