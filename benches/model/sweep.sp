* Differential bitline over the 33 dot products, for the model comparison

.include $ROOT/benches/model/path.spice

.tran 100p 60n 0 100p
.save v(BL) v(BLB)

.control
set num_threads=1
* the model bench appends one run for each dot product
