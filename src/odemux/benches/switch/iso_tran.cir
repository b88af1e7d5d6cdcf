* SwitchPair off-isolation from a transient {{freq}} tone (independent of the AC bench): same
* drive, gate resistors and loads as iso_ac; the output tone's amplitude is fitted afterwards.
.lib cornerMOShv.lib {{mos}}
.temp {{temp}}
.option num_threads=1
.option reltol=1e-6 vntol=1e-12 abstol=1e-15
.include {{dut}}

Vref ref  0    DC {{vcm}}
Ven  en_drv  0 DC 0
Venb enb_drv 0 DC {{vdd}}
Rgen en_drv en 2k
Rgenb enb_drv en_b 2k

Va_p a_inp 0   SIN({{vcm}} {{amp}} {{freq}})
Va_n a_inn 0   DC {{vcm}}
Xa   a_inp a_inn a_outp a_outn en en_b 0 {{cell}}
Ra_p a_outp ref 10k
Ra_n a_outn ref 10k

Vb_p b_inp 0   DC {{vcm}}
Vb_n b_inn 0   SIN({{vcm}} {{amp}} {{freq}})
Xb   b_inp b_inn b_outp b_outn en en_b 0 {{cell}}
Rb_p b_outp ref 10k
Rb_n b_outn ref 10k

.control
tran {{tstep}} {{tstop}} 0 {{tstep}}
let out_p = v(a_outp) - v(ref)
let out_n = v(b_outn) - v(ref)
linearize out_p out_n
wrdata iso_tran.dat out_p out_n
echo RESULT done 1
quit
.endc
.end
