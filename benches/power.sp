* Analog power over eight back-to-back conversions at 5 MS/s

* The top level comes from the metered copy that make all writes into build/spice, with a 0 V source
* on each block's supply pins, so that the product netlist carries no meters.
.include $ROOT/build/spice/sylmac_bench_metered.spice
.include $ROOT/build/stimulus/power.spice

.tran 1n {tstop} 0 4n

.control
* Restore the analog time-step tolerance (trtol 7), which ngspice lowers to 1 whenever an XSPICE
* device is present. This saves about a third of the iterations (CI time, Before and after).
set xtrtol=7
save done code0 code1 code2 code3 code4 vdd#branch vvwl#branch vvref#branch vdd vwl_src vref_src vddl
+ v.xdut.vmeter_column_vdd#branch v.xdut.vmeter_comparator_vdd#branch
+ v.xdut.vmeter_wordlines_vdd#branch v.xdut.vmeter_wordlines_vwl#branch
+ v.xdut.vmeter_dac_vdd#branch v.xdut.vmeter_dac_vref#branch v.xdut.vmeter_sample_vdd#branch
+ v.xdut.vmeter_write_vdd#branch v.xdut.vmeter_logic_vddl#branch
run
write power.raw done code0 code1 code2 code3 code4 vdd#branch vvwl#branch vvref#branch vdd vwl_src vref_src vddl
+ v.xdut.vmeter_column_vdd#branch v.xdut.vmeter_comparator_vdd#branch
+ v.xdut.vmeter_wordlines_vdd#branch v.xdut.vmeter_wordlines_vwl#branch
+ v.xdut.vmeter_dac_vdd#branch v.xdut.vmeter_dac_vref#branch v.xdut.vmeter_sample_vdd#branch
+ v.xdut.vmeter_write_vdd#branch v.xdut.vmeter_logic_vddl#branch
.endc
.end
