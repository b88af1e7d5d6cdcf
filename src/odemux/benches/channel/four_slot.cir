* The four-slot bench: {{channels}} channels share the multiplexed input (stimulus.inc: antenna k's
* tone during slot k of every frame, written by Python). Ideal pulse sources (test equipment) turn
* each channel on in its slot, complementary en / en_b, {{gap}} s non-overlap gap between slots.
* Each output is low-pass filtered by bench equipment: two buffered RC poles at {{filter_corner}} Hz.
* out<k> and flt<k> are written on a uniform {{tstep}} s grid.
{{setup}}
.include stimulus.inc
{{channel_lines}}

.control
save {{vectors}}
tran {{tstep}} {{tstop}}
linearize {{vectors}}
wrdata four_slot.dat {{vectors}}
quit
.endc
.end
