.subckt lufmuxbuf_channel in bus sel en vdd vss

* SWITCH
XMN bus gate_n in vss sg13_hv_nmos w=10u l=0.45u ng=2 ; Ron at 1.3 V and ss_hot near 0.8 kOhm, shared middle drain on bus
XMP bus gate_p in vdd sg13_hv_pmos w=1u l=0.40u ; kept narrow because its drain leakage to the well sets the off current

* SELECT LOGIC
XNAND_P1 gate_p sel vdd vdd sg13_hv_pmos w=0.6u l=0.40u ; light load, small switch gate and inverter
XNAND_P2 gate_p en vdd vdd sg13_hv_pmos w=0.6u l=0.40u ; same as the other pull-up
XNAND_N1 gate_p sel stack vss sg13_hv_nmos w=1u l=0.45u ; series pair, wider to match the pull-up
XNAND_N2 stack en vss vss sg13_hv_nmos w=1u l=0.45u ; same as the upper device
XINV_P gate_n gate_p vdd vdd sg13_hv_pmos w=2u l=0.40u ; charges the 10 um switch gate in a few ns
XINV_N gate_n gate_p vss vss sg13_hv_nmos w=1u l=0.45u ; pulls the switch gate down within 2 ns of sel

.ends lufmuxbuf_channel
