* Charge that an active cell moves beyond its window current, lines held

.include $ROOT/benches/model/path.spice

* both lines held, precharge off; the evaluation window is 30 to 50 ns
.param vhold={vdd}
vhold_bl BL 0 {vhold}
vhold_blb BLB 0 {vhold}

.tran 50p 60n 0 50p
.save vhold_bl#branch vhold_blb#branch v(VWL)

.control
set num_threads=1
* the model bench appends one run for each held level and row count
