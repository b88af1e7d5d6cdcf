* Open-loop gain of the OTA: an AC source on inp at the common mode; inn follows out through a
* 1e12 H choke with 1 F to ground, so the operating point is the unity-gain follower's while the
* loop is open at every frequency measured (its corner lies near 1e-7 Hz). Writes out/in.
{{setup}}
Vin inp 0 DC {{vcm}} AC 1
Lservo out inn 1e12
Cservo inn 0 1

.control
ac dec {{points_per_decade}} {{f_start}} {{f_stop}}
wrdata ol_ac.dat v(out)
quit
.endc
.end
