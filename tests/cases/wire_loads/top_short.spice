* lufmuxbuf, extracted by Magic, with less on bus than its leaves
.subckt lufmuxbuf in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd vss
Cw0 bus vss 10e-15
Cw1 out vss 30e-15
.ends
