* Read and write access of one row

.include $ROOT/benches/include/levels.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/wl_array.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/wire_loads.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and references
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vvwl VWL_SRC 0 {vwl}
rvwl VWL_SRC VWL {rref}
vvref VREF_SRC 0 {vref}
rvref VREF_SRC VREF {rref}

* analog path
xwordlines RWL_EN0 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN1 RWL_EN15
+ WWL_EN0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WRITE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD 0 wl_array
xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD 0 column
xwrite BL BLB WDATA WEN VDD 0 write_driver
xsample BL BLB TOPP TOPN SAMPLE VDD 0 sample_switch
xdac TOPP TOPN 0 0 0 0 0 0 0 0 0 VREF VDD 0 cdac
xcomparator TOPP TOPN 0 CMPP CMPN VDD 0 comparator
xwires BL BLB TOPP TOPN CMPP CMPN 0 wire_loads

* control buffers on the logic supply
xbuf_pre PRE_N_IN 0 0 VDDL VDDL PRE_N sky130_fd_sc_hd__buf_4
xbuf_sample SAMPLE_IN 0 0 VDDL VDDL SAMPLE sky130_fd_sc_hd__buf_4
xbuf_write WRITE_IN 0 0 VDDL VDDL WRITE sky130_fd_sc_hd__buf_2
xbuf_wen WEN_IN 0 0 VDDL VDDL WEN sky130_fd_sc_hd__buf_2
xbuf_wdata WDATA_IN 0 0 VDDL VDDL WDATA sky130_fd_sc_hd__buf_2
xbuf_wwl0 WWL_EN0_IN 0 0 VDDL VDDL WWL_EN0 sky130_fd_sc_hd__buf_4
xbuf_rwl0 RWL_EN0_IN 0 0 VDDL VDDL RWL_EN0 sky130_fd_sc_hd__buf_4
xbuf_rwl1 RWL_EN1_IN 0 0 VDDL VDDL RWL_EN1 sky130_fd_sc_hd__buf_4
xbuf_rwl15 RWL_EN1_IN 0 0 VDDL VDDL RWL_EN15 sky130_fd_sc_hd__buf_4

* write row 0 to +1 at 20 ns, read it alone from 100 ns, raise all rows at 340 ns, write it back to -1 at 400 ns
* The bitlines stay driven for 10 ns after each write wordline falls, as in the sequencer.
vpre PRE_N_IN 0 pwl(0 0 20n 0 20.15n {vdd} 50n {vdd} 50.15n 0 100n 0 100.15n {vdd} 300n {vdd} 300.15n 0
+ 400n 0 400.15n {vdd} 430n {vdd} 430.15n 0)
vsample SAMPLE_IN 0 pwl(0 {vdd} 20n {vdd} 20.15n 0 50n 0 50.15n {vdd} 400n {vdd} 400.15n 0 430n 0 430.15n {vdd})
vwrite WRITE_IN 0 pwl(0 0 20n 0 20.15n {vdd} 40n {vdd} 40.15n 0 400n 0 400.15n {vdd} 420n {vdd} 420.15n 0)
vwen WEN_IN 0 pwl(0 0 20n 0 20.15n {vdd} 50n {vdd} 50.15n 0 400n 0 400.15n {vdd} 430n {vdd} 430.15n 0)
vwdata WDATA_IN 0 pwl(0 {vdd} 380n {vdd} 380.15n 0)
vwwl0 WWL_EN0_IN 0 pwl(0 0 20n 0 20.15n {vdd} 40n {vdd} 40.15n 0 400n 0 400.15n {vdd} 420n {vdd} 420.15n 0)
vrwl0 RWL_EN0_IN 0 pwl(0 0 102n 0 102.15n {vdd} 300n {vdd} 300.15n 0 340n 0 340.15n {vdd} 360n {vdd} 360.15n 0)
vrwl1 RWL_EN1_IN 0 pulse(0 {vdd} 340n 150p 150p 20n 1)

* row 0 starts with weight -1
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0

.tran 0.2n 500n
.save v(SPLIT) v(BL) v(BLB) v(WL0) v(WL15) v(RWL_EN15) v(VDD) v(VWL) v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb)

* bitline split, a probe for the read measurement
bsplit SPLIT 0 v=v(BLB)-v(BL)

.control
run
let half = v(VDD)[0]/2
let tenth = v(VDD)[0]/10
let ninety = v(VDD)[0]*0.9
let wl_half = v(VWL)[0]/2
let wl_high = v(VWL)[0]*0.9

* time both stored nodes of both writes from the write wordline
meas tran plus_fall trig v(WL0) val=$&half rise=1 targ v(xcolumn.xcell0.q) val=$&tenth fall=1
meas tran plus_rise trig v(WL0) val=$&half rise=1 targ v(xcolumn.xcell0.qb) val=$&ninety rise=1
meas tran minus_fall trig v(WL0) val=$&half rise=1 td=390n targ v(xcolumn.xcell0.qb) val=$&tenth fall=1 td=390n
meas tran minus_rise trig v(WL0) val=$&half rise=1 td=390n targ v(xcolumn.xcell0.q) val=$&ninety rise=1 td=390n
meas tran read_time trig v(WL0) val=$&wl_half rise=2 targ v(SPLIT) val=0.05 rise=1 td=101n
meas tran rise_time trig v(RWL_EN15) val=$&half rise=1 targ v(WL15) val=$&wl_high rise=1
meas tran stored_low find v(xcolumn.xcell0.q) at=99n
meas tran stored_high find v(xcolumn.xcell0.qb) at=99n
meas tran restored_low find v(xcolumn.xcell0.qb) at=499n
meas tran restored_high find v(xcolumn.xcell0.q) at=499n

* report the later node of the slower write
let write_fall_ns = max(plus_fall, minus_fall)*1e9
let write_rise_ns = max(plus_rise, minus_rise)*1e9
let write_ns = max(write_fall_ns, write_rise_ns)
let read_ns = read_time*1e9
let wl_rise_ns = rise_time*1e9
echo "write_ns = $&write_ns"
echo "write_fall_ns = $&write_fall_ns"
echo "write_rise_ns = $&write_rise_ns"
echo "read_ns = $&read_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "stored_low_v = $&stored_low"
echo "stored_high_v = $&stored_high"
echo "restored_low_v = $&restored_low"
echo "restored_high_v = $&restored_high"
.endc
.end
