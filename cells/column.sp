* column: one plumram bitline column (the drawn core's unit): 16 wacells on one BL,
* the precharge, the sense amplifier and the write driver at the foot.
* Ports (doc/blocks.md): WL0..WL15 WAZ0..WAZ15 PRE_N SAE WE D Q FGND VDD VSS.
* Internal nets: bl (probed as v(...xcolB.bl)); cells xcell0..xcell15, xcellN on WLN/WAZN
* (their storage nets probed as v(...xcolB.xcellN.q)). A plain netlist with no generator; a level above the
* leaf cells (decks .include it; signoff supplies wacell, precharge, sense_amp, write_driver).
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WAZ0 WAZ1 WAZ2 WAZ3 WAZ4 WAZ5 WAZ6 WAZ7 WAZ8 WAZ9 WAZ10 WAZ11 WAZ12 WAZ13 WAZ14 WAZ15 PRE_N SAE WE D Q FGND VDD VSS
* the 16 cells, word N at position N from the foot (xcell15 farthest)
xcell0 bl WL0 WAZ0 FGND VDD VSS wacell
xcell1 bl WL1 WAZ1 FGND VDD VSS wacell
xcell2 bl WL2 WAZ2 FGND VDD VSS wacell
xcell3 bl WL3 WAZ3 FGND VDD VSS wacell
xcell4 bl WL4 WAZ4 FGND VDD VSS wacell
xcell5 bl WL5 WAZ5 FGND VDD VSS wacell
xcell6 bl WL6 WAZ6 FGND VDD VSS wacell
xcell7 bl WL7 WAZ7 FGND VDD VSS wacell
xcell8 bl WL8 WAZ8 FGND VDD VSS wacell
xcell9 bl WL9 WAZ9 FGND VDD VSS wacell
xcell10 bl WL10 WAZ10 FGND VDD VSS wacell
xcell11 bl WL11 WAZ11 FGND VDD VSS wacell
xcell12 bl WL12 WAZ12 FGND VDD VSS wacell
xcell13 bl WL13 WAZ13 FGND VDD VSS wacell
xcell14 bl WL14 WAZ14 FGND VDD VSS wacell
xcell15 bl WL15 WAZ15 FGND VDD VSS wacell
* bitline foot: precharge (PRE_N low at a read's start), sense latch, tri-state write driver
xpre bl PRE_N VDD precharge
xsa  bl SAE Q VDD VSS sense_amp
xwd  bl D WE VDD VSS write_driver
* BL wire: about 40 um of Metal2 over 16 cell pitches at about 0.2 fF/um; the cells' N3
* drain junctions and the foot devices' junctions and gates come with their instances
xwbl bl VSS cparasitic c=8f
.ends column
