# odemux specification table: the figures every cell is held to, as data.
# The code reads the kit, the back-end pairing, the corner sets and the rows from here; nothing
# repeats them in Python. Rows: name, cell, kind (binding | stretch), direction (<= | >=), limit,
# unit, conditions, source, reason. A limit may change once, by a factor of 2 at most, for a
# written engineering reason: then `original` keeps the first figure and `change` the reason; both
# are printed.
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

# Bench conditions per cell, used by every bench of that cell (volts, ohms, farads).
operating:
  ota:
    vcm: 1.65  # input common mode: the mixer output's, unless a row says otherwise
    vref: 1.65  # the fixed level the load returns to, also at 3.0 and 3.6 V
    load_res: 10000.0  # the channel's bench load, 10 kOhm || 10 pF
    load_cap: 1.0e-11
    r_in: 10000.0  # the difference amplifier around the OTA (test equipment here): R1 = R3
    r_fb: 50000.0  # R2 = R4, gain -R2/R1 = -5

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
