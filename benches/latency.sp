* Evaluation plus conversion time with every decision checked

.include $ROOT/benches/include/sylmac_bench.spice
.include $ROOT/build/stimulus/latency.spice

* Hold the floating top plates to 0.1 mV. At reltol 1e-3 they drift by several mV over a
* conversion, as much as the quarter-unit offset (note Floating top plates at the default tolerance).
.option reltol=1e-4
.tran 1n {tstop} 0 4n

.control
* Restore the analog time-step tolerance (trtol 7), which ngspice lowers to 1 whenever an XSPICE
* device is present. This saves about a third of the iterations (CI time, Before and after).
set xtrtol=7
save done code0 code1 code2 code3 code4 xdut.pre_n xdut.cmp_clk xdut.xcomparator.decp xdut.xcomparator.decn
run
write latency.raw done code0 code1 code2 code3 code4 xdut.pre_n xdut.cmp_clk xdut.xcomparator.decp xdut.xcomparator.decn
.endc
.end
