* odemux_switch: differential series switch with shunts (ihp-sg13g2)
.subckt odemux_switch inp inn outp outn en en_b vss
Xseries_p outp en inp vss sg13_hv_nmos w=348.6600u l=0.4500u ng=36 m=1 mm_ok=1
Xseries_n outn en inn vss sg13_hv_nmos w=348.6600u l=0.4500u ng=36 m=1 mm_ok=1
Xshunt_p outp en_b vss vss sg13_hv_nmos w=31.8400u l=0.4500u ng=4 m=1 mm_ok=1
Xshunt_n outn en_b vss vss sg13_hv_nmos w=31.8400u l=0.4500u ng=4 m=1 mm_ok=1
.ends odemux_switch
