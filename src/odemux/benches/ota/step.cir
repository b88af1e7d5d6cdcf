* Small step in unity-gain feedback: inp steps by {{step}} V at 100 ns (1 ns edges). The
* overshoot gives the damping of the closed loop. Writes out against time.
{{setup}}
Vin inp 0 DC {{vcm}} PULSE({{vcm}} {{step_top}} 100n 1n 1n 1 2)
Vfb out inn DC 0

.control
tran {{tstep}} {{tstop}} 0 {{tstep}}
wrdata step.dat v(out)
quit
.endc
.end
