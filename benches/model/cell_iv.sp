* Read current of one cell against its bitline, wordline at VWL

.include $ROOT/benches/include/levels.spice

* row 0 on, weight +1 in one column and -1 in the other, both read lines on one swept source
.param vwl_shift=0 vdd_shift=0
xcolumn BL_P VDD WL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VDD 0 column
xcolumn_minus VDD BLB_M WL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VDD 0 column
vline LINE 0 {vdd}
vplus LINE BL_P 0
vminus LINE BLB_M 0
vwl WL 0 {vwl+vwl_shift}
vdd VDD 0 {vdd+vdd_shift}
.nodeset v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.nodeset v(xcolumn_minus.xcell0.q)={vdd} v(xcolumn_minus.xcell0.qb)=0

.control
set num_threads=1

* nominal, then 10 mV more wordline, then 50 mV more supply
dc vline 1.0 2.1 0.01
wrdata cell_iv.txt i(vplus) i(vminus)
alterparam vwl_shift=0.01
reset
dc vline 1.0 2.1 0.01
wrdata cell_iv_vwl.txt i(vplus) i(vminus)
alterparam vwl_shift=0
alterparam vdd_shift=0.05
reset
dc vline 1.0 2.1 0.01
wrdata cell_iv_vdd.txt i(vplus) i(vminus)
.endc
.end
