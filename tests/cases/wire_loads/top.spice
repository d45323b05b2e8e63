* lufmuxbuf, extracted by Magic
.subckt lufmuxbuf in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd vss
X0 out bus vss vss sg13_hv_nmos w=1u l=1u
Cw0 bus out 2.5e-15
Cw1 bus vdd 8e-15
Cw2 bus vss 10e-15
Cw3 bus xch0_gate_n 0.5e-15
Cw4 bus xch1_gate_n 0.5e-15
Cw5 bus xch2_gate_n 0.5e-15
Cw6 bus xch3_gate_n 0.5e-15
Cw7 out vdd 3e-15
Cw8 out vss 21.5e-15
.ends
