.subckt lufmuxbuf_amp inp inn out pb pcas rzg enb vdd vss

* FIRST STAGE
XMT tail pb vdd vdd sg13_hv_pmos w=60u l=2u ng=12     ; two PMOS units, 20 uA, vdsat 0.22 V at ss 125 for headroom at vin 1.3 V
XM1 n1 inp tail vdd sg13_hv_pmos w=64u l=1u ng=8      ; gm/ID 14.6 sets gm1 150 uS, 64 um2 for matching, well at vdd
XM2 nm inn tail vdd sg13_hv_pmos w=64u l=1u ng=8      ; matched to XM1
XM3 nm nm vss vss sg13_hv_nmos w=24u l=2u ng=2        ; current density of XM6 so n1 rests at V_G6, 48 um2 for matching
XM4 n1 nm vss vss sg13_hv_nmos w=24u l=2u ng=2        ; matched to XM3

* SECOND STAGE
XM6 out n1 vss vss sg13_hv_nmos w=144u l=2u ng=12     ; six mirror units, 60 uA, vdsat 0.19 V at ss 125 for out 0.3 V
XM7 n7 pb vdd vdd sg13_hv_pmos w=180u l=2u ng=36      ; six PMOS units, 60 uA
XM7C out pcas n7 vdd sg13_hv_pmos w=120u l=1u ng=24   ; cascode at gm/ID 9.5, wide for a low V_SG

* COMPENSATION
XCC x out cap_cmim w=34.6u l=34.6u                    ; 1.8 pF, 20 uA slews it at 11 V/us
XMZ x rzg n1 vss sg13_hv_nmos w=14u l=1u              ; triode, Rz*gm6 2.1 at tt, kept for the model row (doc/design_notes.md)

* DUMMIES
* The layout abuts one dummy finger at each end of the pair rows and of the mirror, so each shares a
* terminal with its group and LVS keeps it. Gates sit on the rail that holds them off.
XMDP1 tail vdd vdd vdd sg13_hv_pmos w=8u l=1u         ; pair, lower row, left
XMDP2 tail vdd vdd vdd sg13_hv_pmos w=8u l=1u         ; pair, lower row, right
XMDP3 tail vdd vdd vdd sg13_hv_pmos w=8u l=1u         ; pair, upper row, left
XMDP4 tail vdd vdd vdd sg13_hv_pmos w=8u l=1u         ; pair, upper row, right
XMDN1 nm vss vss vss sg13_hv_nmos w=12u l=2u          ; mirror, left
XMDN2 nm vss vss vss sg13_hv_nmos w=12u l=2u          ; mirror, right

* POWER DOWN
XMPD1 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u      ; minimum, holds the M6 gate low, never high
XMPD2 nm enb vss vss sg13_hv_nmos w=0.5u l=0.45u      ; minimum, off in operation
XMPD3 out enb vss vss sg13_hv_nmos w=1u l=0.45u       ; holds out at vss, small to keep out light
.ends lufmuxbuf_amp
