* Operating-point table of one HV MOS for hand analysis: Vgs swept at each Vds, source and bulk
* at 0 (no body effect; the OTA ties every bulk to its source). A PMOS runs with negative sweeps:
* gate and drain below its source. Device values per run: ids, gm, gds, cgg, cgdol, cjd, vth.
.lib cornerMOShv.lib {{mos}}
.temp {{temp}}
.option num_threads=1

Vd d 0 DC 0
Vg g 0 DC 0
XM d g 0 0 {{model}} w={{w}}u l={{l}}u ng={{ng}} m=1

.control
save @n.xm.n{{model}}[ids] @n.xm.n{{model}}[gm] @n.xm.n{{model}}[gds] @n.xm.n{{model}}[cgg] @n.xm.n{{model}}[cgdol] @n.xm.n{{model}}[cjd] @n.xm.n{{model}}[vth]
dc Vg 0 {{vgs_stop}} {{vgs_step}} Vd {{vds_start}} {{vds_stop}} {{vds_step}}
wrdata mos_op.dat @n.xm.n{{model}}[ids] @n.xm.n{{model}}[gm] @n.xm.n{{model}}[gds] @n.xm.n{{model}}[cgg] @n.xm.n{{model}}[cgdol] @n.xm.n{{model}}[cjd] @n.xm.n{{model}}[vth]
let points = length(@n.xm.n{{model}}[ids])
echo RESULT points $&points
quit
.endc
.end
