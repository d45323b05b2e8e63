* lufmuxbuf, cut off
.subckt lufmuxbuf in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd vss
Cw0 bus vss 1x5
