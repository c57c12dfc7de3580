* Reference levels shared by the benches

* compute wordline level and DAC reference
* VREF is set so that one DAC unit equals the typical-corner bitline step per count.
* Both come from the lsb bench at tt (benches/blocks/lsb.sp: lsb_mv, vref_for_lsb_v).
.param vwl=0.85
.param vref=0.421

* typical-corner differential step per count, in volts
.param lsb=0.02253

* source impedance of VWL and VREF that the datasheet assumes
.param rref=200
