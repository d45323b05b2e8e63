.subckt lufmuxbuf_core inp inn out ibias en lp vdd vss
Xbias ibias en lp enb pb pcas vdd vss lufmuxbuf_bias
Xrz pb pcas rzg vdd vss lufmuxbuf_rzbias
Xamp inp inn out pb pcas rzg enb vdd vss lufmuxbuf_amp
.ends lufmuxbuf_core
