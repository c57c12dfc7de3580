* Stored bits of the drawn column, driven by the drawn wordline array through a conversion

.include $ROOT/benches/include/levels.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/wl_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 0: all +1, 1: all -1, 2: row 0 opposed, 3: row 15 opposed
.param pattern=0

* supplies and the VWL input through its source impedance
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vvwl VWL_SRC 0 {vwl}
rvwl VWL_SRC VWL {rref}

* column and wordline array, no write
xwordlines RWL_EN0 RWL_EN1 RWL_EN2 RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13 RWL_EN14 RWL_EN15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD 0 wl_array
xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD 0 column

* line loads while sampled: one transmission gate per line as in sample_switch, onto a
* stand-in for the held top plate. The cdac bench measured C(top) as 18.22 units of 28.7 fF
* at tt with the comparator on the plates. Of that, the DAC's own 16.5 units are MIM with the
* DAC's instance sizes, and the rest (about 46 fF, the comparator's input and the junctions)
* is one nfet gate of 5.3 um2, which is inverted at the plate's level.
xsample_pp TOPP SAMPLE_N BLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsample_np BLB SAMPLE TOPP 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsample_pn TOPN SAMPLE_N BL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsample_nn BL SAMPLE TOPN 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsample_inv_p SAMPLE_N SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xsample_inv_n SAMPLE_N SAMPLE 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xunit_p0 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p1 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p2 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p3 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p4 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p5 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p6 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p7 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p8 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p9 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p10 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p11 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p12 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p13 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_p14 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xhalf_p0 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xhalf_p1 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xquarter_p0 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
xquarter_p1 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
xgates_p TOPP 0 0 0 sky130_fd_pr__nfet_01v8 L=2.3 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.126 nrs=0.126 sa=0 sb=0 sd=0 mult=1 m=1
xunit_n0 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n1 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n2 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n3 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n4 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n5 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n6 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n7 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n8 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n9 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n10 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n11 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n12 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n13 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xunit_n14 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
xhalf_n0 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xhalf_n1 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xquarter_n0 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
xquarter_n1 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
xgates_n TOPN 0 0 0 sky130_fd_pr__nfet_01v8 L=2.3 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.126 nrs=0.126 sa=0 sb=0 sd=0 mult=1 m=1

* control buffers on the logic supply, one for each enable as at the sequencer's outputs
xbuf_pre PRE_N_IN 0 0 VDDL VDDL PRE_N sky130_fd_sc_hd__buf_4
xbuf_sample SAMPLE_IN 0 0 VDDL VDDL SAMPLE sky130_fd_sc_hd__buf_4
xbuf_rwl0 RWL_IN 0 0 VDDL VDDL RWL_EN0 sky130_fd_sc_hd__buf_1
xbuf_rwl1 RWL_IN 0 0 VDDL VDDL RWL_EN1 sky130_fd_sc_hd__buf_1
xbuf_rwl2 RWL_IN 0 0 VDDL VDDL RWL_EN2 sky130_fd_sc_hd__buf_1
xbuf_rwl3 RWL_IN 0 0 VDDL VDDL RWL_EN3 sky130_fd_sc_hd__buf_1
xbuf_rwl4 RWL_IN 0 0 VDDL VDDL RWL_EN4 sky130_fd_sc_hd__buf_1
xbuf_rwl5 RWL_IN 0 0 VDDL VDDL RWL_EN5 sky130_fd_sc_hd__buf_1
xbuf_rwl6 RWL_IN 0 0 VDDL VDDL RWL_EN6 sky130_fd_sc_hd__buf_1
xbuf_rwl7 RWL_IN 0 0 VDDL VDDL RWL_EN7 sky130_fd_sc_hd__buf_1
xbuf_rwl8 RWL_IN 0 0 VDDL VDDL RWL_EN8 sky130_fd_sc_hd__buf_1
xbuf_rwl9 RWL_IN 0 0 VDDL VDDL RWL_EN9 sky130_fd_sc_hd__buf_1
xbuf_rwl10 RWL_IN 0 0 VDDL VDDL RWL_EN10 sky130_fd_sc_hd__buf_1
xbuf_rwl11 RWL_IN 0 0 VDDL VDDL RWL_EN11 sky130_fd_sc_hd__buf_1
xbuf_rwl12 RWL_IN 0 0 VDDL VDDL RWL_EN12 sky130_fd_sc_hd__buf_1
xbuf_rwl13 RWL_IN 0 0 VDDL VDDL RWL_EN13 sky130_fd_sc_hd__buf_1
xbuf_rwl14 RWL_IN 0 0 VDDL VDDL RWL_EN14 sky130_fd_sc_hd__buf_1
xbuf_rwl15 RWL_IN 0 0 VDDL VDDL RWL_EN15 sky130_fd_sc_hd__buf_1

* conversion schedule: C0 rises at 20 ns, precharge releases at 30, wordlines fall at 50,
* SAMPLE opens at 60, precharge and SAMPLE back at 180
vrwl RWL_IN 0 pwl(0 0 20n 0 20.15n {vdd} 50n {vdd} 50.15n 0)
vpre PRE_N_IN 0 pwl(0 0 30n 0 30.15n {vdd} 180n {vdd} 180.15n 0)
vsample SAMPLE_IN 0 pwl(0 {vdd} 60n {vdd} 60.15n 0 180n 0 180.15n {vdd})

* weights: Q low stores +1
.ic v(xcolumn.xcell0.q)={vdd*((pattern==1)+(pattern==2))} v(xcolumn.xcell0.qb)={vdd*(1-(pattern==1)-(pattern==2))}
.ic v(xcolumn.xcell1.q)={vdd*(pattern==1)} v(xcolumn.xcell1.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell2.q)={vdd*(pattern==1)} v(xcolumn.xcell2.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell3.q)={vdd*(pattern==1)} v(xcolumn.xcell3.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell4.q)={vdd*(pattern==1)} v(xcolumn.xcell4.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell5.q)={vdd*(pattern==1)} v(xcolumn.xcell5.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell6.q)={vdd*(pattern==1)} v(xcolumn.xcell6.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell7.q)={vdd*(pattern==1)} v(xcolumn.xcell7.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell8.q)={vdd*(pattern==1)} v(xcolumn.xcell8.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell9.q)={vdd*(pattern==1)} v(xcolumn.xcell9.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell10.q)={vdd*(pattern==1)} v(xcolumn.xcell10.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell11.q)={vdd*(pattern==1)} v(xcolumn.xcell11.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell12.q)={vdd*(pattern==1)} v(xcolumn.xcell12.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell13.q)={vdd*(pattern==1)} v(xcolumn.xcell13.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell14.q)={vdd*(pattern==1)} v(xcolumn.xcell14.qb)={vdd*(1-(pattern==1))}
.ic v(xcolumn.xcell15.q)={vdd*((pattern==1)+(pattern==3))} v(xcolumn.xcell15.qb)={vdd*(1-(pattern==1)-(pattern==3))}

.tran 0.2n 220n

.control
let flips = 0
let lowest = 10
let line_low = 10
let wl_start = unitvec(16) * 10
foreach pattern 0 1 2 3
  alterparam pattern=$pattern
  reset
  run
  * Write every probe out, so that the extracted column's renamed nets are found
  meas tran q_start_0 find v(xcolumn.xcell0.q) at=1n
  meas tran q_end_0 find v(xcolumn.xcell0.q) at=219n
  meas tran q_low_0 min v(xcolumn.xcell0.q) from=1n to=219n
  meas tran qb_start_0 find v(xcolumn.xcell0.qb) at=1n
  meas tran qb_end_0 find v(xcolumn.xcell0.qb) at=219n
  meas tran qb_low_0 min v(xcolumn.xcell0.qb) from=1n to=219n
  meas tran q_start_1 find v(xcolumn.xcell1.q) at=1n
  meas tran q_end_1 find v(xcolumn.xcell1.q) at=219n
  meas tran q_low_1 min v(xcolumn.xcell1.q) from=1n to=219n
  meas tran qb_start_1 find v(xcolumn.xcell1.qb) at=1n
  meas tran qb_end_1 find v(xcolumn.xcell1.qb) at=219n
  meas tran qb_low_1 min v(xcolumn.xcell1.qb) from=1n to=219n
  meas tran q_start_2 find v(xcolumn.xcell2.q) at=1n
  meas tran q_end_2 find v(xcolumn.xcell2.q) at=219n
  meas tran q_low_2 min v(xcolumn.xcell2.q) from=1n to=219n
  meas tran qb_start_2 find v(xcolumn.xcell2.qb) at=1n
  meas tran qb_end_2 find v(xcolumn.xcell2.qb) at=219n
  meas tran qb_low_2 min v(xcolumn.xcell2.qb) from=1n to=219n
  meas tran q_start_3 find v(xcolumn.xcell3.q) at=1n
  meas tran q_end_3 find v(xcolumn.xcell3.q) at=219n
  meas tran q_low_3 min v(xcolumn.xcell3.q) from=1n to=219n
  meas tran qb_start_3 find v(xcolumn.xcell3.qb) at=1n
  meas tran qb_end_3 find v(xcolumn.xcell3.qb) at=219n
  meas tran qb_low_3 min v(xcolumn.xcell3.qb) from=1n to=219n
  meas tran q_start_4 find v(xcolumn.xcell4.q) at=1n
  meas tran q_end_4 find v(xcolumn.xcell4.q) at=219n
  meas tran q_low_4 min v(xcolumn.xcell4.q) from=1n to=219n
  meas tran qb_start_4 find v(xcolumn.xcell4.qb) at=1n
  meas tran qb_end_4 find v(xcolumn.xcell4.qb) at=219n
  meas tran qb_low_4 min v(xcolumn.xcell4.qb) from=1n to=219n
  meas tran q_start_5 find v(xcolumn.xcell5.q) at=1n
  meas tran q_end_5 find v(xcolumn.xcell5.q) at=219n
  meas tran q_low_5 min v(xcolumn.xcell5.q) from=1n to=219n
  meas tran qb_start_5 find v(xcolumn.xcell5.qb) at=1n
  meas tran qb_end_5 find v(xcolumn.xcell5.qb) at=219n
  meas tran qb_low_5 min v(xcolumn.xcell5.qb) from=1n to=219n
  meas tran q_start_6 find v(xcolumn.xcell6.q) at=1n
  meas tran q_end_6 find v(xcolumn.xcell6.q) at=219n
  meas tran q_low_6 min v(xcolumn.xcell6.q) from=1n to=219n
  meas tran qb_start_6 find v(xcolumn.xcell6.qb) at=1n
  meas tran qb_end_6 find v(xcolumn.xcell6.qb) at=219n
  meas tran qb_low_6 min v(xcolumn.xcell6.qb) from=1n to=219n
  meas tran q_start_7 find v(xcolumn.xcell7.q) at=1n
  meas tran q_end_7 find v(xcolumn.xcell7.q) at=219n
  meas tran q_low_7 min v(xcolumn.xcell7.q) from=1n to=219n
  meas tran qb_start_7 find v(xcolumn.xcell7.qb) at=1n
  meas tran qb_end_7 find v(xcolumn.xcell7.qb) at=219n
  meas tran qb_low_7 min v(xcolumn.xcell7.qb) from=1n to=219n
  meas tran q_start_8 find v(xcolumn.xcell8.q) at=1n
  meas tran q_end_8 find v(xcolumn.xcell8.q) at=219n
  meas tran q_low_8 min v(xcolumn.xcell8.q) from=1n to=219n
  meas tran qb_start_8 find v(xcolumn.xcell8.qb) at=1n
  meas tran qb_end_8 find v(xcolumn.xcell8.qb) at=219n
  meas tran qb_low_8 min v(xcolumn.xcell8.qb) from=1n to=219n
  meas tran q_start_9 find v(xcolumn.xcell9.q) at=1n
  meas tran q_end_9 find v(xcolumn.xcell9.q) at=219n
  meas tran q_low_9 min v(xcolumn.xcell9.q) from=1n to=219n
  meas tran qb_start_9 find v(xcolumn.xcell9.qb) at=1n
  meas tran qb_end_9 find v(xcolumn.xcell9.qb) at=219n
  meas tran qb_low_9 min v(xcolumn.xcell9.qb) from=1n to=219n
  meas tran q_start_10 find v(xcolumn.xcell10.q) at=1n
  meas tran q_end_10 find v(xcolumn.xcell10.q) at=219n
  meas tran q_low_10 min v(xcolumn.xcell10.q) from=1n to=219n
  meas tran qb_start_10 find v(xcolumn.xcell10.qb) at=1n
  meas tran qb_end_10 find v(xcolumn.xcell10.qb) at=219n
  meas tran qb_low_10 min v(xcolumn.xcell10.qb) from=1n to=219n
  meas tran q_start_11 find v(xcolumn.xcell11.q) at=1n
  meas tran q_end_11 find v(xcolumn.xcell11.q) at=219n
  meas tran q_low_11 min v(xcolumn.xcell11.q) from=1n to=219n
  meas tran qb_start_11 find v(xcolumn.xcell11.qb) at=1n
  meas tran qb_end_11 find v(xcolumn.xcell11.qb) at=219n
  meas tran qb_low_11 min v(xcolumn.xcell11.qb) from=1n to=219n
  meas tran q_start_12 find v(xcolumn.xcell12.q) at=1n
  meas tran q_end_12 find v(xcolumn.xcell12.q) at=219n
  meas tran q_low_12 min v(xcolumn.xcell12.q) from=1n to=219n
  meas tran qb_start_12 find v(xcolumn.xcell12.qb) at=1n
  meas tran qb_end_12 find v(xcolumn.xcell12.qb) at=219n
  meas tran qb_low_12 min v(xcolumn.xcell12.qb) from=1n to=219n
  meas tran q_start_13 find v(xcolumn.xcell13.q) at=1n
  meas tran q_end_13 find v(xcolumn.xcell13.q) at=219n
  meas tran q_low_13 min v(xcolumn.xcell13.q) from=1n to=219n
  meas tran qb_start_13 find v(xcolumn.xcell13.qb) at=1n
  meas tran qb_end_13 find v(xcolumn.xcell13.qb) at=219n
  meas tran qb_low_13 min v(xcolumn.xcell13.qb) from=1n to=219n
  meas tran q_start_14 find v(xcolumn.xcell14.q) at=1n
  meas tran q_end_14 find v(xcolumn.xcell14.q) at=219n
  meas tran q_low_14 min v(xcolumn.xcell14.q) from=1n to=219n
  meas tran qb_start_14 find v(xcolumn.xcell14.qb) at=1n
  meas tran qb_end_14 find v(xcolumn.xcell14.qb) at=219n
  meas tran qb_low_14 min v(xcolumn.xcell14.qb) from=1n to=219n
  meas tran q_start_15 find v(xcolumn.xcell15.q) at=1n
  meas tran q_end_15 find v(xcolumn.xcell15.q) at=219n
  meas tran q_low_15 min v(xcolumn.xcell15.q) from=1n to=219n
  meas tran qb_start_15 find v(xcolumn.xcell15.qb) at=1n
  meas tran qb_end_15 find v(xcolumn.xcell15.qb) at=219n
  meas tran qb_low_15 min v(xcolumn.xcell15.qb) from=1n to=219n

  * wordlines and the VWL source when precharge releases, lines over the whole sequence
  meas tran vwl_source find v(vwl_src) at=30n
  meas tran wl_at_0 find v(wl0) at=30n
  meas tran wl_at_1 find v(wl1) at=30n
  meas tran wl_at_2 find v(wl2) at=30n
  meas tran wl_at_3 find v(wl3) at=30n
  meas tran wl_at_4 find v(wl4) at=30n
  meas tran wl_at_5 find v(wl5) at=30n
  meas tran wl_at_6 find v(wl6) at=30n
  meas tran wl_at_7 find v(wl7) at=30n
  meas tran wl_at_8 find v(wl8) at=30n
  meas tran wl_at_9 find v(wl9) at=30n
  meas tran wl_at_10 find v(wl10) at=30n
  meas tran wl_at_11 find v(wl11) at=30n
  meas tran wl_at_12 find v(wl12) at=30n
  meas tran wl_at_13 find v(wl13) at=30n
  meas tran wl_at_14 find v(wl14) at=30n
  meas tran wl_at_15 find v(wl15) at=30n
  meas tran bl_low min v(bl) from=1n to=219n
  meas tran blb_low min v(blb) from=1n to=219n
  if bl_low < line_low
    let line_low = bl_low
  end
  if blb_low < line_low
    let line_low = blb_low
  end

  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = wl_at_{$row}/vwl_source
    if level < wl_start[$row]
      let wl_start[$row] = level
    end
    let q_start = q_start_{$row}
    let qb_start = qb_start_{$row}
    let q_end = q_end_{$row}
    let qb_end = qb_end_{$row}
    let q_low = q_low_{$row}
    let qb_low = qb_low_{$row}
    if (q_start - qb_start)*(q_end - qb_end) < 0
      let flips = flips + 1
    end
    if q_start > qb_start
      let high_low = q_low
    else
      let high_low = qb_low
    end
    if high_low < lowest
      let lowest = high_low
    end
  end
end

* levels against the VWL source, the worst of the four patterns
let wl_start_min = vecmin(wl_start)
let line_over_vwl_mv = (line_low - vwl_source)*1000
echo "flips = $&flips"
echo "lowest_high_v = $&lowest"
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = wl_start[$row]
  echo "wl_start_$row = $&level"
end
echo "wl_start_min = $&wl_start_min"
echo "line_low_v = $&line_low"
echo "line_over_vwl_mv = $&line_over_vwl_mv"
.endc
.end
