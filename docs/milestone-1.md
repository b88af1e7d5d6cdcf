# Milestone 1: the rows against hand analysis

One channel at schematic level on IHP SG13G2 3.3 V devices, with the specification's load (10 kOhm ||
10 pF to 1.65 V) and the spec's operating point (`multiplex`: 4 channels, 1 us slots, 50 ns gap,
12.5 kHz tone, 0.15 V per antenna). For each row: the hand figure (worst over the three short
corners, from the sizing reports: `docs/datasheets/{switch,ota,channel}.md`), the simulated worst
corner (135 corners of the full set unless noted), and the decision. **Every row is confirmed.**
A limit never changes: the specification's rows carry its own figures (`spec/ledger.yaml`) and ours
the figures they were first committed with. Rows marked (specification) carry a figure the specification
states; the others are ours.

Milestone 1 is not a release: most of the specification (the layouts of release 2, the subsystem of
release 3, the options) is not built yet. `odemux unmet` prints what is missing, built or met.

| row | limit | hand (worst short corner) | simulated worst | decision | reason |
|---|---|---|---|---|---|
| switch.ron | <= 100 ohm | 80.0 ohm (ss, 1.85 V in) | 82.9 ohm extracted (ss) | confirm | 1 % of R1; the channel's gain row holds with it (Ron costs 0.3 % of gain at ss) |
| switch.isolation | >= 60 dB | 80.0 dB with layout C_io (ss) | 78.3 dB extracted (ss) | confirm | 20 dB under the crosstalk row; the channel's crosstalk sits far below it |
| ota.dc_gain (specification) | >= 55 dB | 74.7 dB (ss) | 74.6 dB (ff_wcs, 3.0 V, 125 C) | confirm | at beta = 1/6 the loop gain of 75 dB leaves 0.1 % gain error against the 3 % row; 55 dB would still leave 1 % |
| ota.gbw (specification) | >= 5 MHz | 7.0 MHz (ss) | 6.57 MHz (ss_wcs, 3.0 V, 125 C) | confirm | the channel's loop crosses at GBW/6: 1.15 MHz at ss settles the 0.95 us on-time to 7 time constants; the four-slot switched gain is 1 % from ideal there |
| ota.phase_margin (specification) | >= 55 deg | 63.7 deg (ff) | 60.4 deg (sf_bcs, 3.0 V, -40 C) | confirm | unity gain is the OTA's hardest use (the filters of release 3 may buffer with it); in the channel's own loop it has 79 deg |
| ota.offset_3sigma (specification) | <= 6 mV | 2.40 mV (ss, Pelgrom on measured A_VT) | 2.17 mV (tt, 40 runs) | confirm | DC, removed by the phase fit; 6 mV at the OTA is 4 % of the antenna amplitude at the input |
| ota.swing_pos / neg | >= 1.0 V | 1.24 / 1.55 V (ss) | 1.24 / 1.56 V | confirm | the 0.75 V output of the tone plus settling and offset; at 3.0 V supply 0.35 V is left to the rail |
| ota.off_gain | >= 40 dB | 64.7 dB (ss) | 59.0 dB (sf_typ, 3.6 V, 125 C) | confirm | keeps the off channel at vref (off level 0.42 mV worst) |
| ota.psrr_pos / neg (stretch) | >= 60 dB | - | 109.5 / 77.2 dB | confirm | supply ripple of 1 mV stays under 1 uV at the OTA's output |
| channel.gain_low / high (specification) | 5 V/V within 3 % | 4.980 V/V (ss), 4.993 (ff) | 4.977 (ss_bcs, 3.0 V, 125 C), 4.993 (ff_wcs, 3.6 V, -40 C) | confirm | R2 is five of R1's rppd units, so the ratio holds over the resistor corners; Ron (0.3 %) and finite gain (0.1 %) set the low side; resistor mismatch adds 0.16 % sigma (0.14 % per unit at 2 x 77 um) |
| channel.phase_error (specification) | <= 5 deg | 0 deg (the channels are one circuit; a slot's position moves only the sampling harmonics) | 0.0003 deg (short set) | confirm | set by the array's direction finding, not by this block; mismatch between channels moves the phase at 12.5 kHz by about 0.1 deg per 20 % of loop bandwidth |
| channel.switched_gain_error | <= 3 % | 0.4 % (ss: Ron and finite gain) | 0.99 % (ss, short set) | confirm | catches a channel that rails between slots (a prototype: 25 %); the rest of the gap is the NMOS switch's effective on-time, shorter than the enable's half-height width |
| channel.off_level | <= 20 mV | 0.60 mV (ss, the driver's Vgs shift; an upper estimate) | 0.42 mV (sf_bcs, 3.6 V, 125 C) | confirm | also held over mismatch by design: the rppd unit's width sets the off level's 3 sigma to 16.8 mV hand, 13.3 mV simulated at tt |
| channel.phase_margin | >= 55 deg | 79.8 deg (ff) | 78.95 deg (ff_bcs, 3.6 V, -40 C) | confirm | each slot settles without ringing; the rppd and the OTA's 0.7 pF input add one pole near 25 MHz |
| channel.offset_3sigma | <= 6 mV | 2.87 mV (ss: 1.2 x the OTA's sigma; the resistor term is zero with the inputs at vref) | 2.85 mV (tt, 40 runs) | confirm | as the OTA's row, referred to the channel input |
| channel.crosstalk (specification, stretch) | <= -40 dB | about -150 dB (the off switch's few-fF drain-source coupling into its ~50 ohm shunt at 12.5 kHz) | -150 dB (ss, short set: the transient's numerical floor) | confirm | with an ideal multiplexed source the only path is the off switch; a source impedance (the mixer's) belongs to the release 3 bench |
| channel.supply_current (specification, stretch) | <= 1 mA | 0.284 mA (ff) | 0.284 mA (ff_typ, 3.6 V, 125 C) | confirm | four channels in 1.1 mA; the bias reference of release 3 adds to it |

Gaps over 25 % between hand and simulation, explained:
- channel off level: the hand term is the second stage's Vgs shift when R2 draws its current from
  the output in the off state (an upper estimate); the simulated level also holds the pair's and
  the mirror's own systematic terms, of either sign (0.07 mV simulated against 0.60 mV hand at ss).
- channel crosstalk: both are far under the limit; the simulation reads its numerical floor.
Every other figure agrees within 25 % (gain 0.02 %, phase margin 0.9 deg, loop crossover 9 %,
offset sigma 3 %, off-level sigma 21 %, supply current 0.1 %).
