* Estimated wire loads between blocks not yet drawn

.subckt wire_loads BL BLB TOPP TOPN CMPP CMPN VSS

* bitlines: 20 um of metal 2 from the column's precharge end to the sampling switches, 0.17 fF/um
* The column and the wordline array are drawn, and their wiring comes from their extractions.
cbl BL VSS 3.4f
cblb BLB VSS 3.4f

* top plates: 60 um of routing plus the MIM bottom-plate fringe to substrate
ctopp TOPP VSS 15f
ctopn TOPN VSS 15f

* comparator outputs to the logic
ccmpp CMPP VSS 5f
ccmpn CMPN VSS 5f
.ends wire_loads
