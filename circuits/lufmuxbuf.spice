.subckt lufmuxbuf in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd vss
Xch0 in0 bus sel0 en vdd vss lufmuxbuf_channel
Xch1 in1 bus sel1 en vdd vss lufmuxbuf_channel
Xch2 in2 bus sel2 en vdd vss lufmuxbuf_channel
Xch3 in3 bus sel3 en vdd vss lufmuxbuf_channel
Xcore bus out out ibias en lp vdd vss lufmuxbuf_core
XCbus bus vss cparasitic c=40f                     ; bus wire across four channels
XCout out vss cparasitic c=20f                     ; output wire to the pin
.ends lufmuxbuf
