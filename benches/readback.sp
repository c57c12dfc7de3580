* Weights read back through conversions after the clock was stopped in idle

.include $ROOT/benches/include/sylmac_bench.spice
.include $ROOT/build/stimulus/readback.spice

.tran 1n {tstop} 0 4n

.control
* Restore the analog time-step tolerance (trtol 7), which ngspice lowers to 1 whenever an XSPICE
* device is present. This saves about a third of the iterations (CI time, Before and after).
set xtrtol=7
save done code0 code1 code2 code3 code4 vdd#branch vvwl#branch vvref#branch vddl#branch
run
write readback.raw done code0 code1 code2 code3 code4 vdd#branch vvwl#branch vvref#branch vddl#branch
.endc
.end
