* odemux_ota: two-stage Miller OTA (ihp-sg13g2); ibias: 20 uA out of pin
.subckt odemux_ota inp inn out vdd vss ibias
Xin_n mir inn tail tail sg13_hv_pmos w=130.0800u l=2.0000u ng=16 m=1 mm_ok=1
Xin_p x inp tail tail sg13_hv_pmos w=130.0800u l=2.0000u ng=16 m=1 mm_ok=1
Xload_d mir mir vss vss sg13_hv_nmos w=53.4800u l=4.0000u ng=8 m=1 mm_ok=1
Xload_o x mir vss vss sg13_hv_nmos w=53.4800u l=4.0000u ng=8 m=1 mm_ok=1
Xtail tail ibias vdd vdd sg13_hv_pmos w=75.0500u l=1.0000u ng=10 m=1 mm_ok=1
Xdriver out x vss vss sg13_hv_nmos w=228.8400u l=1.0000u ng=24 m=1 mm_ok=1
Xsource out ibias vdd vdd sg13_hv_pmos w=510.3400u l=1.0000u ng=68 m=1 mm_ok=1
Xbias ibias ibias vdd vdd sg13_hv_pmos w=45.0300u l=1.0000u ng=6 m=1 mm_ok=1
Xrz x cz vss rppd w=1.0000u l=4.0650u b=0 m=1 mm_ok=1
Xcc cz out cap_cmim w=44.7250u l=44.7250u m=1 mm_ok=1
.ends odemux_ota
