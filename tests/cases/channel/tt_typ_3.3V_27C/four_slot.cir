* The four-slot bench: 4 channels share the multiplexed input (stimulus.inc: antenna k's
* tone during slot k of every frame, written by Python). Ideal pulse sources (test equipment) turn
* each channel on in its slot, complementary en / en_b, 5e-08 s non-overlap gap between slots.
* Each output is low-pass filtered by bench equipment: two buffered RC poles at 50000 Hz.
* out<k> and flt<k> are written on a uniform 5e-09 s grid.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.3 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Vref vref 0 DC 1.65
.include stimulus.inc
* channel 0: on in slot 0
Ven0 en0 0 PULSE(0 3.3 2.25e-08 5e-09 5e-09 9.45e-07 4e-06)
Venb0 en_b0 0 PULSE(3.3 0 2.25e-08 5e-09 5e-09 9.45e-07 4e-06)
Ibias0 ibias0 0 DC 2e-05
RL0 out0 vref 10000
CL0 out0 vref 1e-11
Xdut0 mux_p mux_n en0 en_b0 vref out0 vdd vss ibias0 odemux_channel
Eflt0_0 flt0_0b 0 out0 vref 1
Rflt0_0 flt0_0b flt0_0 10000
Cflt0_0 flt0_0 0 3.1831e-10
Eflt0_1 flt0_1b 0 flt0_0 0 1
Rflt0_1 flt0_1b flt0 10000
Cflt0_1 flt0 0 3.1831e-10
* channel 1: on in slot 1
Ven1 en1 0 PULSE(0 3.3 1.0225e-06 5e-09 5e-09 9.45e-07 4e-06)
Venb1 en_b1 0 PULSE(3.3 0 1.0225e-06 5e-09 5e-09 9.45e-07 4e-06)
Ibias1 ibias1 0 DC 2e-05
RL1 out1 vref 10000
CL1 out1 vref 1e-11
Xdut1 mux_p mux_n en1 en_b1 vref out1 vdd vss ibias1 odemux_channel
Eflt1_0 flt1_0b 0 out1 vref 1
Rflt1_0 flt1_0b flt1_0 10000
Cflt1_0 flt1_0 0 3.1831e-10
Eflt1_1 flt1_1b 0 flt1_0 0 1
Rflt1_1 flt1_1b flt1 10000
Cflt1_1 flt1 0 3.1831e-10
* channel 2: on in slot 2
Ven2 en2 0 PULSE(0 3.3 2.0225e-06 5e-09 5e-09 9.45e-07 4e-06)
Venb2 en_b2 0 PULSE(3.3 0 2.0225e-06 5e-09 5e-09 9.45e-07 4e-06)
Ibias2 ibias2 0 DC 2e-05
RL2 out2 vref 10000
CL2 out2 vref 1e-11
Xdut2 mux_p mux_n en2 en_b2 vref out2 vdd vss ibias2 odemux_channel
Eflt2_0 flt2_0b 0 out2 vref 1
Rflt2_0 flt2_0b flt2_0 10000
Cflt2_0 flt2_0 0 3.1831e-10
Eflt2_1 flt2_1b 0 flt2_0 0 1
Rflt2_1 flt2_1b flt2 10000
Cflt2_1 flt2 0 3.1831e-10
* channel 3: on in slot 3
Ven3 en3 0 PULSE(0 3.3 3.0225e-06 5e-09 5e-09 9.45e-07 4e-06)
Venb3 en_b3 0 PULSE(3.3 0 3.0225e-06 5e-09 5e-09 9.45e-07 4e-06)
Ibias3 ibias3 0 DC 2e-05
RL3 out3 vref 10000
CL3 out3 vref 1e-11
Xdut3 mux_p mux_n en3 en_b3 vref out3 vdd vss ibias3 odemux_channel
Eflt3_0 flt3_0b 0 out3 vref 1
Rflt3_0 flt3_0b flt3_0 10000
Cflt3_0 flt3_0 0 3.1831e-10
Eflt3_1 flt3_1b 0 flt3_0 0 1
Rflt3_1 flt3_1b flt3 10000
Cflt3_1 flt3 0 3.1831e-10

.control
save v(out0) v(out1) v(out2) v(out3) v(flt0) v(flt1) v(flt2) v(flt3)
tran 5e-09 0.00024
linearize v(out0) v(out1) v(out2) v(out3) v(flt0) v(flt1) v(flt2) v(flt3)
wrdata four_slot.dat v(out0) v(out1) v(out2) v(out3) v(flt0) v(flt1) v(flt2) v(flt3)
quit
.endc
.end
