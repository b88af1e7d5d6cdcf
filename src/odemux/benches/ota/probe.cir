* Loop gain of the OTA in unity-gain feedback by double injection (Middlebrook): a 0 V source
* between out and inn (DC 0 keeps the loop closed) and a 0 A current source into inn. Run 1
* injects voltage: Tv = -v(out)/v(inn). Run 2 injects current: Ti = -i(Vprb)/(1 + i(Vprb)).
* The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), formed from both files.
{{setup}}
Vin inp 0 DC {{vcm}}
Vprb out inn DC 0 AC 1
Iprb 0 inn DC 0 AC 0

.control
ac dec {{points_per_decade}} {{f_start}} {{f_stop}}
let tv = -v(out) / v(inn)
wrdata probe_v.dat tv
alter @vprb[acmag]=0
alter @iprb[acmag]=1
ac dec {{points_per_decade}} {{f_start}} {{f_stop}}
let ti = -i(Vprb) / (1 + i(Vprb))
wrdata probe_i.dat ti
quit
.endc
.end
