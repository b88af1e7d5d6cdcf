* SwitchPair off-isolation, AC: en low and en_b high, each driven through 2 kOhm (a real gate
* driver is no AC ground). Two copies of the switch: copy A has inp driven single-ended, copy B
* has inn driven. Each output is loaded by R1 = 10 kOhm to a 1.65 V AC ground (the difference
* amplifier's input resistor). Isolation is the worse output of either copy.
.lib cornerMOShv.lib mos_tt
.temp 27
.option num_threads=1
.include dut.spice

Vref ref  0    DC 1.65
Ven  en_drv  0 DC 0
Venb enb_drv 0 DC 3.3
Rgen en_drv en 2k
Rgenb enb_drv en_b 2k

Va_p a_inp 0   DC 1.65 AC 1
Va_n a_inn 0   DC 1.65
Xa   a_inp a_inn a_outp a_outn en en_b 0 odemux_switch
Ra_p a_outp ref 10k
Ra_n a_outn ref 10k

Vb_p b_inp 0   DC 1.65
Vb_n b_inn 0   DC 1.65 AC 1
Xb   b_inp b_inn b_outp b_outn en en_b 0 odemux_switch
Rb_p b_outp ref 10k
Rb_n b_outn ref 10k

.control
ac lin 1 1e+07 1e+07
let leg_p = mag(v(a_outp))
let leg_n = mag(v(b_outn))
let cross = max(mag(v(a_outn)), mag(v(b_outp)))
let worst = max(max(leg_p, leg_n), cross)
let iso_db = -20 * log10(worst)
let iso_p_db = -20 * log10(leg_p)
let iso_n_db = -20 * log10(leg_n)
echo RESULT iso_db $&iso_db
echo RESULT iso_p_db $&iso_p_db
echo RESULT iso_n_db $&iso_n_db
quit
.endc
.end
