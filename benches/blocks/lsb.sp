* Bitline step per count on the sampled top plates

.include $ROOT/benches/include/levels.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/wl_array.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/wire_loads.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param rows=16

* 0: the 4-unit group on TOPP moves, 1: the one on TOPN
.param side=0

* supplies and references
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vvwl VWL_SRC 0 {vwl}
rvwl VWL_SRC VWL {rref}
vvref VREF_SRC 0 {vref}
rvref VREF_SRC VREF {rref}

* analog path, every weight +1
xwordlines RWL_EN0 RWL_EN1 RWL_EN2 RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13 RWL_EN14 RWL_EN15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD 0 wl_array
xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD 0 column
xwrite BL BLB 0 0 VDD 0 write_driver
xsample BL BLB TOPP TOPN SAMPLE VDD 0 sample_switch
xdac TOPP TOPN 0 0 DACP2 0 0 0 DACN2 0 0 VREF VDD 0 cdac
xcomparator TOPP TOPN CMP_CLK CMPP CMPN VDD 0 comparator
xwires BL BLB TOPP TOPN CMPP CMPN 0 wire_loads
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}

* control buffers on the logic supply
xbuf_pre PRE_N_IN 0 0 VDDL VDDL PRE_N sky130_fd_sc_hd__buf_4
xbuf_sample SAMPLE_IN 0 0 VDDL VDDL SAMPLE sky130_fd_sc_hd__buf_4
xbuf_dac DACP2_IN 0 0 VDDL VDDL DACP2 sky130_fd_sc_hd__buf_2
xbuf_dacn DACN2_IN 0 0 VDDL VDDL DACN2 sky130_fd_sc_hd__buf_2
xbuf_cmp CMP_CLK_IN 0 0 VDDL VDDL CMP_CLK sky130_fd_sc_hd__buf_2
xbuf_rwl0 RWL_EN_IN0 0 0 VDDL VDDL RWL_EN0 sky130_fd_sc_hd__buf_4
vrwl0 RWL_EN_IN0 0 pulse(0 {vdd*(rows>0)} 20n 150p 150p 30n 1)
xbuf_rwl1 RWL_EN_IN1 0 0 VDDL VDDL RWL_EN1 sky130_fd_sc_hd__buf_4
vrwl1 RWL_EN_IN1 0 pulse(0 {vdd*(rows>1)} 20n 150p 150p 30n 1)
xbuf_rwl2 RWL_EN_IN2 0 0 VDDL VDDL RWL_EN2 sky130_fd_sc_hd__buf_4
vrwl2 RWL_EN_IN2 0 pulse(0 {vdd*(rows>2)} 20n 150p 150p 30n 1)
xbuf_rwl3 RWL_EN_IN3 0 0 VDDL VDDL RWL_EN3 sky130_fd_sc_hd__buf_4
vrwl3 RWL_EN_IN3 0 pulse(0 {vdd*(rows>3)} 20n 150p 150p 30n 1)
xbuf_rwl4 RWL_EN_IN4 0 0 VDDL VDDL RWL_EN4 sky130_fd_sc_hd__buf_4
vrwl4 RWL_EN_IN4 0 pulse(0 {vdd*(rows>4)} 20n 150p 150p 30n 1)
xbuf_rwl5 RWL_EN_IN5 0 0 VDDL VDDL RWL_EN5 sky130_fd_sc_hd__buf_4
vrwl5 RWL_EN_IN5 0 pulse(0 {vdd*(rows>5)} 20n 150p 150p 30n 1)
xbuf_rwl6 RWL_EN_IN6 0 0 VDDL VDDL RWL_EN6 sky130_fd_sc_hd__buf_4
vrwl6 RWL_EN_IN6 0 pulse(0 {vdd*(rows>6)} 20n 150p 150p 30n 1)
xbuf_rwl7 RWL_EN_IN7 0 0 VDDL VDDL RWL_EN7 sky130_fd_sc_hd__buf_4
vrwl7 RWL_EN_IN7 0 pulse(0 {vdd*(rows>7)} 20n 150p 150p 30n 1)
xbuf_rwl8 RWL_EN_IN8 0 0 VDDL VDDL RWL_EN8 sky130_fd_sc_hd__buf_4
vrwl8 RWL_EN_IN8 0 pulse(0 {vdd*(rows>8)} 20n 150p 150p 30n 1)
xbuf_rwl9 RWL_EN_IN9 0 0 VDDL VDDL RWL_EN9 sky130_fd_sc_hd__buf_4
vrwl9 RWL_EN_IN9 0 pulse(0 {vdd*(rows>9)} 20n 150p 150p 30n 1)
xbuf_rwl10 RWL_EN_IN10 0 0 VDDL VDDL RWL_EN10 sky130_fd_sc_hd__buf_4
vrwl10 RWL_EN_IN10 0 pulse(0 {vdd*(rows>10)} 20n 150p 150p 30n 1)
xbuf_rwl11 RWL_EN_IN11 0 0 VDDL VDDL RWL_EN11 sky130_fd_sc_hd__buf_4
vrwl11 RWL_EN_IN11 0 pulse(0 {vdd*(rows>11)} 20n 150p 150p 30n 1)
xbuf_rwl12 RWL_EN_IN12 0 0 VDDL VDDL RWL_EN12 sky130_fd_sc_hd__buf_4
vrwl12 RWL_EN_IN12 0 pulse(0 {vdd*(rows>12)} 20n 150p 150p 30n 1)
xbuf_rwl13 RWL_EN_IN13 0 0 VDDL VDDL RWL_EN13 sky130_fd_sc_hd__buf_4
vrwl13 RWL_EN_IN13 0 pulse(0 {vdd*(rows>13)} 20n 150p 150p 30n 1)
xbuf_rwl14 RWL_EN_IN14 0 0 VDDL VDDL RWL_EN14 sky130_fd_sc_hd__buf_4
vrwl14 RWL_EN_IN14 0 pulse(0 {vdd*(rows>14)} 20n 150p 150p 30n 1)
xbuf_rwl15 RWL_EN_IN15 0 0 VDDL VDDL RWL_EN15 sky130_fd_sc_hd__buf_4
vrwl15 RWL_EN_IN15 0 pulse(0 {vdd*(rows>15)} 20n 150p 150p 30n 1)

* C0 rises at 20 ns: precharge released at 30 ns, wordlines fall at 50 ns, SAMPLE opens at 60 ns
vpre PRE_N_IN 0 pwl(0 0 30n 0 30.15n {vdd})
vsample SAMPLE_IN 0 pwl(0 {vdd} 60n {vdd} 60.15n 0)

* strobe the comparator in the high halves of C3 and C4, as a conversion does
* The top plates carry the comparator's gates, whose charge follows the strobes.
vcmp CMP_CLK_IN 0 pulse(0 {vdd} 80n 150p 150p 9.85n 20n 2)

* the 4-unit group on TOPP moves at the C3 falling edge, for the DAC unit step (bit 3 is split unequally)
vdac DACP2_IN 0 pwl(0 0 90n 0 90.15n {vdd*(side==0)})
vdacn DACN2_IN 0 pwl(0 0 90n 0 90.15n {vdd*(side==1)})

* typed LSB as a node, for the check against the shared levels
vtyped TYPED_LSB 0 {lsb}

* Hold the floating top plates to 0.1 mV. At reltol 1e-3 they drift by several mV over a
* conversion, as much as the quarter-unit offset (note Floating top plates at the default tolerance).
.option reltol=1e-4
.tran 200p 100n 0 50p
.save v(TOPP) v(TOPN) v(BL) v(BLB) v(VREF_SRC) v(TYPED_LSB)

.control
let steps = vector(4)
let units = vector(4)
let unit_n = vector(2)
let counts = vector(4)
let counts[0] = 0
let counts[1] = 1
let counts[2] = 8
let counts[3] = 16
let index = 0
foreach k 0 1 8 16
  alterparam rows=$k
  reset
  run
  let split = v(TOPP) - v(TOPN)
  meas tran diff find split at=79.7n
  meas tran moved find split at=99.7n
  let units[index] = (diff - moved)/4*1000
  meas tran vref_used find v(VREF_SRC) at=1n
  set vref_used = "$&vref_used"
  meas tran typed find v(TYPED_LSB) at=1n
  set typed_mv = "$&typed"
  meas tran lowest find v(BL) at=69n
  let steps[index] = diff
  set line_low = "$&lowest"
  let index = index + 1
  destroy all
end

* step of the TOPN group with no active row, which moves the difference the other way
alterparam rows=0
alterparam side=1
reset
run
let split = v(TOPP) - v(TOPN)
meas tran diff find split at=79.7n
meas tran moved find split at=99.7n
let unit_n[0] = (moved - diff)/4*1000
destroy all

let lsb_mv = (steps[3] - steps[0])/16*1000
let offset_mv = steps[0]*1000
let first_mv = (steps[1] - steps[0])*1000
* Take the DAC step as the mean of the TOPP and TOPN groups in runs with no active row, whose strobe
* sees almost no input. After the full-scale strobe the StrongARM leaves a residue on the plates, a
* history error that the comparator's offset run judges, so that step is printed apart.
let dac_unit_p = units[0]
let dac_unit = (dac_unit_p + unit_n[0])/2
let dac_unit_full = units[3]
let vref_match = $vref_used*lsb_mv/dac_unit
let typed_error_pct = (lsb_mv/($typed_mv*1000) - 1)*100
let dac_error_pct = (dac_unit/lsb_mv - 1)*100
let nonlinearity_lsb = ((steps[2] - steps[0])*1000/lsb_mv - 8)
echo "lsb_mv = $&lsb_mv"
echo "zero_mv = $&offset_mv"
echo "first_count_mv = $&first_mv"
echo "mid_error_lsb = $&nonlinearity_lsb"
echo "line_low_v = $line_low"
echo "dac_unit_mv = $&dac_unit"
echo "dac_unit_p_mv = $&dac_unit_p"
let dac_unit_n = unit_n[0]
echo "dac_unit_n_mv = $&dac_unit_n"
echo "dac_unit_after_full_scale_mv = $&dac_unit_full"
echo "vref_for_lsb_v = $&vref_match"
echo "typed_error_pct = $&typed_error_pct"
echo "dac_error_pct = $&dac_error_pct"
.endc
.end
