.subckt lufmuxbuf_rzbias pb pcas rzg vdd vss
XM8 n8 pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2     ; one PMOS unit, 1/6 of the M6 load
XM8C rzg pcas n8 vdd sg13_hv_pmos w=10u l=1u ng=2  ; cascode
XMR rzg rzg nr vss sg13_hv_nmos w=2u l=1u          ; diode that sets the Rz gate
XM6R nr nr vss vss sg13_hv_nmos w=22u l=2u ng=2    ; replica of M6 at 1/6 width and current
.ends lufmuxbuf_rzbias
