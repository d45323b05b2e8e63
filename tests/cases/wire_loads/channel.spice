* lufmuxbuf_channel, extracted by Magic
.subckt lufmuxbuf_channel in bus sel en vdd vss
X0 bus gate_n in vss sg13_hv_nmos w=10u l=0.45u
Cw0 bus gate_n 0.5e-15
Cw1 bus vss 1.5e-15
Cw2 in vss 1e-15
.ends
