.subckt lufmuxbuf_amp inp inn out pb pcas rzg enb vdd vss

* FIRST STAGE
XMT tail pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4     ; two PMOS units, 20 uA
XM1 n1 inp tail vdd sg13_hv_pmos w=64u l=1u ng=8     ; well at vdd for drain headroom at 0.3 V
XM2 nm inn tail vdd sg13_hv_pmos w=64u l=1u ng=8
XM3 nm nm vss vss sg13_hv_nmos w=22u l=2u ng=2       ; density of M6
XM4 n1 nm vss vss sg13_hv_nmos w=22u l=2u ng=2

* SECOND STAGE
XM6 out n1 vss vss sg13_hv_nmos w=132u l=2u ng=12    ; six mirror units, 60 uA
XM7 n7 pb vdd vdd sg13_hv_pmos w=60u l=2u ng=12      ; six PMOS units
XM7C out pcas n7 vdd sg13_hv_pmos w=60u l=1u ng=12   ; cascode

* COMPENSATION
XCC x out cap_cmim w=34.6u l=34.6u                   ; 1.8 pF
XMZ x rzg n1 vss sg13_hv_nmos w=9u l=1u              ; triode nulling resistor
XCX out vss cparasitic c=10f                         ; Cc bottom plate

* POWER DOWN
XMPD1 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPD2 nm enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPD3 out enb vss vss sg13_hv_nmos w=1u l=0.45u

XCN1 n1 vss cparasitic c=10f
.ends lufmuxbuf_amp
