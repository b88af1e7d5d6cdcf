* SwitchPair off-isolation from a transient 1e+07 tone (independent of the AC bench): same
* drive, gate resistors and loads as iso_ac; the output tone's amplitude is fitted afterwards.
.lib cornerMOShv.lib mos_tt
.temp 27
.option num_threads=1
.option reltol=1e-6 vntol=1e-12 abstol=1e-15
.include dut.spice

Vref ref  0    DC 1.65
Ven  en_drv  0 DC 0
Venb enb_drv 0 DC 3.3
Rgen en_drv en 2k
Rgenb enb_drv en_b 2k

Va_p a_inp 0   SIN(1.65 0.1 1e+07)
Va_n a_inn 0   DC 1.65
Xa   a_inp a_inn a_outp a_outn en en_b 0 odemux_switch
Ra_p a_outp ref 10k
Ra_n a_outn ref 10k

Vb_p b_inp 0   DC 1.65
Vb_n b_inn 0   SIN(1.65 0.1 1e+07)
Xb   b_inp b_inn b_outp b_outn en en_b 0 odemux_switch
Rb_p b_outp ref 10k
Rb_n b_outn ref 10k

.control
tran 1e-09 1.2e-06 0 1e-09
let out_p = v(a_outp) - v(ref)
let out_n = v(b_outn) - v(ref)
linearize out_p out_n
wrdata iso_tran.dat out_p out_n
echo RESULT done 1
quit
.endc
.end
