* odemux_switch CDL for LVS
.SUBCKT odemux_switch inp inn outp outn en en_b vss
Mseries_p outp en inp vss sg13_hv_nmos w=348.6600u l=0.4500u ng=36 m=1
Mseries_n outn en inn vss sg13_hv_nmos w=348.6600u l=0.4500u ng=36 m=1
Mshunt_p outp en_b vss vss sg13_hv_nmos w=31.8400u l=0.4500u ng=4 m=1
Mshunt_n outn en_b vss vss sg13_hv_nmos w=31.8400u l=0.4500u ng=4 m=1
.ENDS
* odemux_ota CDL for LVS
.SUBCKT odemux_ota inp inn out vdd vss ibias
Min_n mir inn tail tail sg13_hv_pmos w=130.0800u l=2.0000u ng=16 m=1
Min_p x inp tail tail sg13_hv_pmos w=130.0800u l=2.0000u ng=16 m=1
Mload_d mir mir vss vss sg13_hv_nmos w=53.4800u l=4.0000u ng=8 m=1
Mload_o x mir vss vss sg13_hv_nmos w=53.4800u l=4.0000u ng=8 m=1
Mtail tail ibias vdd vdd sg13_hv_pmos w=75.0500u l=1.0000u ng=10 m=1
Mdriver out x vss vss sg13_hv_nmos w=228.8400u l=1.0000u ng=24 m=1
Msource out ibias vdd vdd sg13_hv_pmos w=510.3400u l=1.0000u ng=68 m=1
Mbias ibias ibias vdd vdd sg13_hv_pmos w=45.0300u l=1.0000u ng=6 m=1
Rrz x cz vss rppd w=1.0000u l=4.0650u b=0 m=1
Ccc cz out cap_cmim w=44.7250u l=44.7250u m=1
.ENDS
* odemux_channel CDL for LVS
.SUBCKT odemux_channel inp inn en en_b vref out vdd vss ibias
Xswitch inp inn sw_p sw_n en en_b vss odemux_switch
Rr1_0 sw_p amp_n vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr2_0 out r2_1 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr2_1 r2_1 r2_2 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr2_2 r2_2 r2_3 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr2_3 r2_3 r2_4 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr2_4 r2_4 amp_n vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr3_0 sw_n amp_p vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr4_0 vref r4_1 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr4_1 r4_1 r4_2 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr4_2 r4_2 r4_3 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr4_3 r4_3 r4_4 vss rppd w=2.0000u l=77.1150u b=0 m=1
Rr4_4 r4_4 amp_p vss rppd w=2.0000u l=77.1150u b=0 m=1
Xota amp_p amp_n out vdd vss ibias odemux_ota
.ENDS
