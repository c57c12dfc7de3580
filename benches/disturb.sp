* Stored bits with all sixteen wordlines on through a conversion sequence

.include $ROOT/benches/include/levels.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/wl_array.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/wire_loads.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 0: all +1, 1: all -1, 2: row 0 opposed, 3: row 15 opposed
.param pattern=0

* supplies and references
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vvwl VWL_SRC 0 {vwl}
rvwl VWL_SRC VWL {rref}
vvref VREF_SRC 0 {vref}
rvref VREF_SRC VREF {rref}

* column, wordlines, write driver off, sampling, DAC and comparator
xwordlines RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN RWL_EN
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD 0 wl_array
xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD 0 column
xwrite BL BLB 0 0 VDD 0 write_driver
xsample BL BLB TOPP TOPN SAMPLE VDD 0 sample_switch
xdac TOPP TOPN DACP0 DACP1 DACP2 DACP3 DACN0 DACN1 DACN2 DACN3 DOFS VREF VDD 0 cdac
xcomparator TOPP TOPN CMP_CLK CMPP CMPN VDD 0 comparator
xwires BL BLB TOPP TOPN CMPP CMPN 0 wire_loads

* control buffers on the logic supply
xbuf_rwl RWL_IN 0 0 VDDL VDDL RWL_EN sky130_fd_sc_hd__buf_8
xbuf_pre PRE_N_IN 0 0 VDDL VDDL PRE_N sky130_fd_sc_hd__buf_4
xbuf_sample SAMPLE_IN 0 0 VDDL VDDL SAMPLE sky130_fd_sc_hd__buf_4
xbuf_dofs DOFS_IN 0 0 VDDL VDDL DOFS sky130_fd_sc_hd__buf_2
xbuf_clk CMP_IN 0 0 VDDL VDDL CMP_CLK sky130_fd_sc_hd__buf_2
xbuf_p3 P3_IN 0 0 VDDL VDDL DACP3 sky130_fd_sc_hd__buf_2
xbuf_n2 N2_IN 0 0 VDDL VDDL DACN2 sky130_fd_sc_hd__buf_2
xbuf_p1 P1_IN 0 0 VDDL VDDL DACP1 sky130_fd_sc_hd__buf_2
xbuf_n0 N0_IN 0 0 VDDL VDDL DACN0 sky130_fd_sc_hd__buf_2
vtie_n3 DACN3 0 0
vtie_p2 DACP2 0 0
vtie_n1 DACN1 0 0
vtie_p0 DACP0 0 0

* conversion schedule: C0 rises at 20 ns, precharge releases at 30, wordlines fall at 50,
* SAMPLE opens at 60, DOFS at 70, strobes in C3 to C7, precharge and SAMPLE back at 180
vrwl RWL_IN 0 pwl(0 0 20n 0 20.15n {vdd} 50n {vdd} 50.15n 0)
vpre PRE_N_IN 0 pwl(0 0 30n 0 30.15n {vdd} 180n {vdd} 180.15n 0)
vsample SAMPLE_IN 0 pwl(0 {vdd} 60n {vdd} 60.15n 0 180n 0 180.15n {vdd})
vdofs DOFS_IN 0 pwl(0 0 70n 0 70.15n {vdd} 180n {vdd} 180.15n 0)
vcmp CMP_IN 0 pulse(0 {vdd} 80n 150p 150p 9.85n 20n 5)
vp3 P3_IN 0 pwl(0 0 90n 0 90.15n {vdd} 180n {vdd} 180.15n 0)
vn2 N2_IN 0 pwl(0 0 110n 0 110.15n {vdd} 180n {vdd} 180.15n 0)
vp1 P1_IN 0 pwl(0 0 130n 0 130.15n {vdd} 180n {vdd} 180.15n 0)
vn0 N0_IN 0 pwl(0 0 150n 0 150.15n {vdd} 180n {vdd} 180.15n 0)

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
foreach pattern 0 1 2 3
  alterparam pattern=$pattern
  reset
  run
  * Write every probe out, so that an extracted column's renamed nets are found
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

  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
echo "flips = $&flips"
echo "lowest_high_v = $&lowest"
.endc
.end
