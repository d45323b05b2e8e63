* Read by LVS of the drawn macro in place of circuits/lufmuxbuf_wires.spice. The wires are metal there,
* and the extraction of the macro holds their capacitance.
.subckt lufmuxbuf_wires bus out vss
.ends lufmuxbuf_wires
