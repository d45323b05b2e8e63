* lufmuxbuf_core, extracted by Magic
.subckt lufmuxbuf_core inp inn out ibias en lp vdd vss
X0 out inp vss vss sg13_hv_nmos w=1u l=1u
Cw0 inn inp 2f
Cw1 inp vdd 8e-15
Cw2 inn out 4e-15
Cw3 inn vdd 3e-15
Cw4 out vss 20e-15
.ends
