* Schematic core: the output stage sits one level down
.subckt lufmuxbuf_core inp inn out ibias en lp vdd vss
Xbias ibias en lp enb pb pcas vdd vss lufmuxbuf_bias
Xamp inp inn out pb pcas enb vdd vss lufmuxbuf_amp
.ends lufmuxbuf_core
.subckt lufmuxbuf_amp inp inn out pb pcas enb vdd vss
XM6 out n1 vss vss sg13_hv_nmos w=144u l=2u ng=12 ; output sink
XM7C out pcas n7 vdd sg13_hv_pmos w=120u l=1u ng=24
XMPD3 out enb vss vss sg13_hv_nmos w=1u l=0.45u
XM4 n1 nm vss vss sg13_hv_nmos w=24u l=2u ng=2
.ends lufmuxbuf_amp
.subckt lufmuxbuf_bias ibias en lp enb pb pcas vdd vss
XMB1 out ibias vss vss sg13_hv_nmos w=500u l=2u
.ends lufmuxbuf_bias
