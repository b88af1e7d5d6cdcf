* odemux_switch CDL for LVS
.SUBCKT odemux_switch inp inn outp outn en en_b vss
Mseries_p outp en inp vss sg13_hv_nmos w=348.6600u l=0.4500u ng=36 m=1
Mseries_n outn en inn vss sg13_hv_nmos w=348.6600u l=0.4500u ng=36 m=1
Mshunt_p outp en_b vss vss sg13_hv_nmos w=31.8400u l=0.4500u ng=4 m=1
Mshunt_n outn en_b vss vss sg13_hv_nmos w=31.8400u l=0.4500u ng=4 m=1
.ENDS
