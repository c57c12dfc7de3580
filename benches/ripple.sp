* Sampled difference under a 100 mVpp 20 MHz square on VDD, four phases against a clean repetition

.include $ROOT/benches/include/sylmac_bench.spice
.include $ROOT/build/stimulus/ripple.spice

.tran 1n {tstop} 0 4n

.control
* Restore the analog time-step tolerance (trtol 7), which ngspice lowers to 1 whenever an XSPICE
* device is present. This saves about a third of the iterations (CI time, Before and after).
set xtrtol=7
save done code0 code1 code2 code3 code4 xdut.topp xdut.topn
run
write ripple.raw done code0 code1 code2 code3 code4 xdut.topp xdut.topn
.endc
.end
