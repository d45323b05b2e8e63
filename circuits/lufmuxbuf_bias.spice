.subckt lufmuxbuf_bias ibias en enb pb pcas vdd vss

* ENABLE
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.4u       ; logic only
XMIN enb en vss vss sg13_hv_nmos w=0.5u l=0.45u    ; logic only
XMSW ibias en na vss sg13_hv_nmos w=4u l=0.45u     ; series switch, under 20 mV at 10 uA and 2.7 V

* NMOS REFERENCE
XRB na nb vss rppd w=1u l=90u                      ; 23 kOhm sets the cascode drop I*R
XMNC nb na nc vss sg13_hv_nmos w=8u l=1u ng=2      ; cascode
XMN1 nc nb vss vss sg13_hv_nmos w=8u l=2u ng=2     ; 10 uA unit

* NMOS OUTPUT TO PMOS REFERENCE
XMN2 nd nb vss vss sg13_hv_nmos w=8u l=2u ng=2     ; copy of the unit
XMN2C pcas na nd vss sg13_hv_nmos w=8u l=1u ng=2   ; cascode

* PMOS REFERENCE
XRP pb pcas vss rppd w=1u l=90u                    ; 23 kOhm, same drop as the NMOS side
XMPC pb pcas np vdd sg13_hv_pmos w=10u l=1u ng=2   ; cascode
XMP1 np pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2    ; 10 uA unit

* POWER DOWN
XMPD1 na enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPD2 nb enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPD3 pb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XMPD4 pcas en vdd vdd sg13_hv_pmos w=0.5u l=0.4u

XCPB pb vss cparasitic c=20f
XCPC pcas vss cparasitic c=20f
.ends lufmuxbuf_bias
