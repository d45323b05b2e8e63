* Extracted core in the flat form of Magic, cut down to the output stage
.subckt lufmuxbuf_core inp inn out ibias en lp vdd vss
X0 vss n1 out vss sg13_hv_nmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=2u
X1 out n1 vss vss sg13_hv_nmos ad=2.28p pd=12.38u
+ as=2.28p ps=12.38u w=12u l=2u
X2 out enb vss vss sg13_hv_nmos w=1u l=0.45u
X3 out pcas n7 vdd sg13_hv_pmos w=5u l=1u
X4 vss n1 n1 vss sg13_hv_nmos w=40u l=2u
X5 vss vss out vss sg13_hv_nmos w=4u l=2u
X6 vss vss out vss sg13_hv_nmos w=4u l=2u
X7 vss vss out vss sg13_hv_nmos w=4u l=2u
C0 out vss 1f
.ends lufmuxbuf_core
.subckt lufmuxbuf_channel in bus sel en vdd vss
X0 in gate bus vss sg13_hv_nmos w=50u l=0.45u
.ends lufmuxbuf_channel
