.subckt lufmuxbuf_wires bus out vss
XCbus bus vss cparasitic c=40f                     ; bus wire across four channels
XCout out vss cparasitic c=20f                     ; output wire to the pin
.ends lufmuxbuf_wires
