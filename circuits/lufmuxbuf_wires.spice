* Wire loads of the drawn macro, for the runs that simulate the top level as a schematic. Each is the
* macro's extracted capacitance on the net less what the leaves' own extractions put there (four channels'
* bus and the core's inp for bus, the core's out and inn for out), from make wire-loads at commit 36238c8.
.subckt lufmuxbuf_wires bus out vss
XCbus bus vss cparasitic c=3.68f                   ; tap from the column to inp
XCout out vss cparasitic c=3.14f                   ; out to the west pin and over to inn
.ends lufmuxbuf_wires
