* Analog power over eight back-to-back conversions at 5 MS/s

.include $ROOT/benches/include/sylmac_bench.spice
.include $ROOT/build/stimulus/power.spice

.tran 1n {tstop} 0 4n

.control
* Restore the analog time-step tolerance (trtol 7), which ngspice lowers to 1 whenever an XSPICE
* device is present. This saves about a third of the iterations (CI time, Before and after).
set xtrtol=7
save done code0 code1 code2 code3 code4 vdd#branch vvwl#branch vvref#branch vdd vwl_src vref_src
run
write power.raw done code0 code1 code2 code3 code4 vdd#branch vvwl#branch vvref#branch vdd vwl_src vref_src
.endc
.end
