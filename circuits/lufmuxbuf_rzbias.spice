.subckt lufmuxbuf_rzbias pb pcas rzg vdd vss
XM8 n8 pb vdd vdd sg13_hv_pmos w=30u l=2u ng=6        ; one PMOS unit, 10 uA, 1/6 of the M6 load
XM8C rzg pcas n8 vdd sg13_hv_pmos w=20u l=1u ng=4     ; cascode, as XM7C
XMR rzg rzg nr vss sg13_hv_nmos w=4u l=1u             ; gm/ID 8.3, V_GS 1.0 V keeps the stack 0.3 V inside 2.7 V
XM6R nr nr vss vss sg13_hv_nmos w=24u l=2u ng=2       ; replica of M6 at 1/6 width and current, gate at V_G6
.ends lufmuxbuf_rzbias
