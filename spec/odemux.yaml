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
