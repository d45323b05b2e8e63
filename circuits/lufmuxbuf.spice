.subckt lufmuxbuf in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd vss
Xch0 in0 bus sel0 en vdd vss lufmuxbuf_channel
Xch1 in1 bus sel1 en vdd vss lufmuxbuf_channel
Xch2 in2 bus sel2 en vdd vss lufmuxbuf_channel
Xch3 in3 bus sel3 en vdd vss lufmuxbuf_channel
Xcore bus out out ibias en lp vdd vss lufmuxbuf_core
* The wire loads of bus and out are a cell of their own, so that each configuration picks its view:
* circuits/lufmuxbuf_wires.spice for the schematic runs, circuits/lufmuxbuf_wires_drawn.spice (empty) for
* LVS of the drawn macro, whose extraction gives the metal's capacitance.
Xwires bus out vss lufmuxbuf_wires
.ends lufmuxbuf
