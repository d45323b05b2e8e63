.subckt lufmuxbuf_bias ibias en lp enb pb pcas vdd vss

* ENABLE
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.4u           ; logic only
XMIN enb en vss vss sg13_hv_nmos w=0.5u l=0.45u        ; logic only
XMSW ibias en na vss sg13_hv_nmos w=4u l=0.45u         ; series switch, under 20 mV at 10 uA and 2.7 V

* NMOS REFERENCE
* The cascode gate comes from ibias itself, through the resistor, so no current loop has to
* start the bias.
XRB na nb vss rppd w=1u l=173u                         ; 45 kOhm, 0.45 V puts the unit 0.1 V past vdsat
XMNC nb na nc vss sg13_hv_nmos w=8u l=0.45u ng=2       ; cascode, gm/ID 16, shortest L so XMN1 keeps 0.1 V past vdsat at 2.5 uA
XMN1 nc nb vss vss sg13_hv_nmos w=16u l=2u ng=4        ; 10 uA unit, gm/ID 10

* LOW-POWER UNITS
* With lp high the three units share the reference with XMN1, so every mirror copies 2.5 uA.
* The drain switch leaves the units' gates on nb, where their gate charge stays in both modes.
XMN1A nl nb vss vss sg13_hv_nmos w=16u l=2u ng=4       ; equal to XMN1, gm/ID 16 at 2.5 uA
XMN1B nl nb vss vss sg13_hv_nmos w=16u l=2u ng=4       ; equal to XMN1
XMN1C nl nb vss vss sg13_hv_nmos w=16u l=2u ng=4       ; equal to XMN1
XMLP nc lp nl vss sg13_hv_nmos w=2u l=0.45u            ; triode, 6 mV at 7.5 uA at ss_cold

* NMOS OUTPUT TO PMOS REFERENCE
XMN2 nd nb vss vss sg13_hv_nmos w=16u l=2u ng=4        ; copy of the unit
XMN2C pcas na nd vss sg13_hv_nmos w=8u l=0.45u ng=2     ; cascode, as XMNC

* PMOS REFERENCE
XRP pm pcas vss rppd w=1u l=173u                       ; 45 kOhm, same drop as the NMOS side
XRPL pb pm vss rppd w=0.5u l=259.5u                    ; 135 kOhm, keeps the 0.45 V drop at 2.5 uA
XMRS pm lp pb vdd sg13_hv_pmos w=4u l=0.4u             ; shorts XRPL with lp low, 3.4 kOhm at ss_cold
XMPC pb pcas np vdd sg13_hv_pmos w=20u l=1u ng=4       ; cascode at gm/ID 9.5
XMP1 np pb vdd vdd sg13_hv_pmos w=30u l=2u ng=6        ; 10 uA unit, gm/ID 8.2

* POWER DOWN
XMPD1 na enb vss vss sg13_hv_nmos w=0.5u l=0.45u       ; minimum, off in operation
XMPD2 nb enb vss vss sg13_hv_nmos w=0.5u l=0.45u       ; minimum, off in operation
XMPD3 pb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u         ; minimum, off in operation
XMPD4 pcas en vdd vdd sg13_hv_pmos w=0.5u l=0.4u       ; minimum, off in operation
* With en low and lp low the units and XMLP are all off, and nl would float with no DC path, which
* stops the operating point from converging at the cold corners.
XMPD5 nl enb vss vss sg13_hv_nmos w=0.5u l=0.45u       ; minimum, off in operation
.ends lufmuxbuf_bias
