* Extracted core in the flat form of Magic, cut down to the output stage with its Miller capacitor and nulling resistor
.subckt lufmuxbuf_core inp inn out ibias en lp vdd vss
X0 vss n1 out vss sg13_hv_nmos w=12u l=2u
X1 out n1 vss vss sg13_hv_nmos w=12u l=2u
X2 n1 rzg xamp_x vss sg13_hv_nmos w=14u l=1u
X3 xamp_x out cap_cmim l=34.6u w=34.6u
X4 nr rzg rzg vss sg13_hv_nmos w=4u l=1u
X5 n1 nm vss vss sg13_hv_nmos w=12u l=2u
X6 out pcas n7 vdd sg13_hv_pmos w=5u l=1u
C0 xamp_x vss 20f
.ends lufmuxbuf_core
