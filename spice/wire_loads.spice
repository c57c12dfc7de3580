* Estimated wire loads between blocks not yet drawn

.subckt wire_loads BL BLB TOPP TOPN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CMPP CMPN VSS

* bitlines: 20 um of metal 2 from the column's precharge end to the sampling switches, 0.17 fF/um
* The column itself is drawn, and its wiring comes from its extraction.
cbl BL VSS 3.4f
cblb BLB VSS 3.4f

* top plates: 60 um of routing plus the MIM bottom-plate fringe to substrate
ctopp TOPP VSS 15f
ctopn TOPN VSS 15f

* wordlines: 6 um of metal 1 from each driver to the column edge
cwl0 WL0 VSS 1f
cwl1 WL1 VSS 1f
cwl2 WL2 VSS 1f
cwl3 WL3 VSS 1f
cwl4 WL4 VSS 1f
cwl5 WL5 VSS 1f
cwl6 WL6 VSS 1f
cwl7 WL7 VSS 1f
cwl8 WL8 VSS 1f
cwl9 WL9 VSS 1f
cwl10 WL10 VSS 1f
cwl11 WL11 VSS 1f
cwl12 WL12 VSS 1f
cwl13 WL13 VSS 1f
cwl14 WL14 VSS 1f
cwl15 WL15 VSS 1f

* comparator outputs to the logic
ccmpp CMPP VSS 5f
ccmpn CMPN VSS 5f
.ends wire_loads
