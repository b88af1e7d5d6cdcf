# odemux specification table: the figures every cell is held to, as data.
# Rows: name, cell, kind (binding | stretch), direction (<= | >=), limit, unit, conditions,
# source, reason. A limit may change once, by a factor of 2 at most, for a written engineering
# reason: then `original` keeps the first figure and `change` the reason; both are printed.
kit: ihp-sg13g2

corners:
  # The set CI runs: typical and the two extremes.
  short:
    - {mos: mos_tt, res: res_typ, cap: cap_typ, vdd: 3.3, temp: 27}
    - {mos: mos_ss, res: res_wcs, cap: cap_typ, vdd: 3.0, temp: 125}
    - {mos: mos_ff, res: res_bcs, cap: cap_typ, vdd: 3.6, temp: -40}
  # `make corners` runs every combination of these.
  full:
    mos: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
    res: [res_typ, res_bcs, res_wcs]
    vdd: [3.0, 3.3, 3.6]
    temp: [-40, 27, 125]

# Magic RC extraction variant paired with each back-end (resistor) corner; "" is Magic's nominal style.
rc_pairing:
  res_typ: ""
  res_wcs: hrhc
  res_bcs: lrlc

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
