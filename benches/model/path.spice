* Analog path of the model's block runs and line sweep

.include $ROOT/benches/include/levels.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/wire_loads.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* active rows, the first plus of them hold +1; precharge held off when pre_off is 1
.param active=0 plus=0 pre_off=0

* supplies and references
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vvwl VWL_SRC 0 {vwl}
rvwl VWL_SRC VWL {rref}
vvref VREF_SRC 0 {vref}
rvref VREF_SRC VREF {rref}

* analog path
xwordlines RWL_EN0 RWL_EN1 RWL_EN2 RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13 RWL_EN14 RWL_EN15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD 0 wl_array
xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD 0 column
xwrite BL BLB 0 0 VDD 0 write_driver
xsample BL BLB TOPP TOPN SAMPLE VDD 0 sample_switch
xdac TOPP TOPN 0 0 DACP2 0 0 0 0 0 0 VREF VDD 0 cdac
xcomparator TOPP TOPN 0 CMPP CMPN VDD 0 comparator
xwires BL BLB TOPP TOPN CMPP CMPN 0 wire_loads

* weights: rows below plus hold +1 (Q low)
.ic v(xcolumn.xcell0.q)={vdd*(plus<=0)} v(xcolumn.xcell0.qb)={vdd*(plus>0)}
.ic v(xcolumn.xcell1.q)={vdd*(plus<=1)} v(xcolumn.xcell1.qb)={vdd*(plus>1)}
.ic v(xcolumn.xcell2.q)={vdd*(plus<=2)} v(xcolumn.xcell2.qb)={vdd*(plus>2)}
.ic v(xcolumn.xcell3.q)={vdd*(plus<=3)} v(xcolumn.xcell3.qb)={vdd*(plus>3)}
.ic v(xcolumn.xcell4.q)={vdd*(plus<=4)} v(xcolumn.xcell4.qb)={vdd*(plus>4)}
.ic v(xcolumn.xcell5.q)={vdd*(plus<=5)} v(xcolumn.xcell5.qb)={vdd*(plus>5)}
.ic v(xcolumn.xcell6.q)={vdd*(plus<=6)} v(xcolumn.xcell6.qb)={vdd*(plus>6)}
.ic v(xcolumn.xcell7.q)={vdd*(plus<=7)} v(xcolumn.xcell7.qb)={vdd*(plus>7)}
.ic v(xcolumn.xcell8.q)={vdd*(plus<=8)} v(xcolumn.xcell8.qb)={vdd*(plus>8)}
.ic v(xcolumn.xcell9.q)={vdd*(plus<=9)} v(xcolumn.xcell9.qb)={vdd*(plus>9)}
.ic v(xcolumn.xcell10.q)={vdd*(plus<=10)} v(xcolumn.xcell10.qb)={vdd*(plus>10)}
.ic v(xcolumn.xcell11.q)={vdd*(plus<=11)} v(xcolumn.xcell11.qb)={vdd*(plus>11)}
.ic v(xcolumn.xcell12.q)={vdd*(plus<=12)} v(xcolumn.xcell12.qb)={vdd*(plus>12)}
.ic v(xcolumn.xcell13.q)={vdd*(plus<=13)} v(xcolumn.xcell13.qb)={vdd*(plus>13)}
.ic v(xcolumn.xcell14.q)={vdd*(plus<=14)} v(xcolumn.xcell14.qb)={vdd*(plus>14)}
.ic v(xcolumn.xcell15.q)={vdd*(plus<=15)} v(xcolumn.xcell15.qb)={vdd*(plus>15)}

* control buffers on the logic supply
xbuf_pre PRE_N_IN 0 0 VDDL VDDL PRE_N sky130_fd_sc_hd__buf_4
xbuf_sample SAMPLE_IN 0 0 VDDL VDDL SAMPLE sky130_fd_sc_hd__buf_4
xbuf_dac DACP2_IN 0 0 VDDL VDDL DACP2 sky130_fd_sc_hd__buf_2
xbuf_rwl0 RWL_EN_IN0 0 0 VDDL VDDL RWL_EN0 sky130_fd_sc_hd__buf_4
vrwl0 RWL_EN_IN0 0 pulse(0 {vdd*(active>0)} 20n 150p 150p 30n 1)
xbuf_rwl1 RWL_EN_IN1 0 0 VDDL VDDL RWL_EN1 sky130_fd_sc_hd__buf_4
vrwl1 RWL_EN_IN1 0 pulse(0 {vdd*(active>1)} 20n 150p 150p 30n 1)
xbuf_rwl2 RWL_EN_IN2 0 0 VDDL VDDL RWL_EN2 sky130_fd_sc_hd__buf_4
vrwl2 RWL_EN_IN2 0 pulse(0 {vdd*(active>2)} 20n 150p 150p 30n 1)
xbuf_rwl3 RWL_EN_IN3 0 0 VDDL VDDL RWL_EN3 sky130_fd_sc_hd__buf_4
vrwl3 RWL_EN_IN3 0 pulse(0 {vdd*(active>3)} 20n 150p 150p 30n 1)
xbuf_rwl4 RWL_EN_IN4 0 0 VDDL VDDL RWL_EN4 sky130_fd_sc_hd__buf_4
vrwl4 RWL_EN_IN4 0 pulse(0 {vdd*(active>4)} 20n 150p 150p 30n 1)
xbuf_rwl5 RWL_EN_IN5 0 0 VDDL VDDL RWL_EN5 sky130_fd_sc_hd__buf_4
vrwl5 RWL_EN_IN5 0 pulse(0 {vdd*(active>5)} 20n 150p 150p 30n 1)
xbuf_rwl6 RWL_EN_IN6 0 0 VDDL VDDL RWL_EN6 sky130_fd_sc_hd__buf_4
vrwl6 RWL_EN_IN6 0 pulse(0 {vdd*(active>6)} 20n 150p 150p 30n 1)
xbuf_rwl7 RWL_EN_IN7 0 0 VDDL VDDL RWL_EN7 sky130_fd_sc_hd__buf_4
vrwl7 RWL_EN_IN7 0 pulse(0 {vdd*(active>7)} 20n 150p 150p 30n 1)
xbuf_rwl8 RWL_EN_IN8 0 0 VDDL VDDL RWL_EN8 sky130_fd_sc_hd__buf_4
vrwl8 RWL_EN_IN8 0 pulse(0 {vdd*(active>8)} 20n 150p 150p 30n 1)
xbuf_rwl9 RWL_EN_IN9 0 0 VDDL VDDL RWL_EN9 sky130_fd_sc_hd__buf_4
vrwl9 RWL_EN_IN9 0 pulse(0 {vdd*(active>9)} 20n 150p 150p 30n 1)
xbuf_rwl10 RWL_EN_IN10 0 0 VDDL VDDL RWL_EN10 sky130_fd_sc_hd__buf_4
vrwl10 RWL_EN_IN10 0 pulse(0 {vdd*(active>10)} 20n 150p 150p 30n 1)
xbuf_rwl11 RWL_EN_IN11 0 0 VDDL VDDL RWL_EN11 sky130_fd_sc_hd__buf_4
vrwl11 RWL_EN_IN11 0 pulse(0 {vdd*(active>11)} 20n 150p 150p 30n 1)
xbuf_rwl12 RWL_EN_IN12 0 0 VDDL VDDL RWL_EN12 sky130_fd_sc_hd__buf_4
vrwl12 RWL_EN_IN12 0 pulse(0 {vdd*(active>12)} 20n 150p 150p 30n 1)
xbuf_rwl13 RWL_EN_IN13 0 0 VDDL VDDL RWL_EN13 sky130_fd_sc_hd__buf_4
vrwl13 RWL_EN_IN13 0 pulse(0 {vdd*(active>13)} 20n 150p 150p 30n 1)
xbuf_rwl14 RWL_EN_IN14 0 0 VDDL VDDL RWL_EN14 sky130_fd_sc_hd__buf_4
vrwl14 RWL_EN_IN14 0 pulse(0 {vdd*(active>14)} 20n 150p 150p 30n 1)
xbuf_rwl15 RWL_EN_IN15 0 0 VDDL VDDL RWL_EN15 sky130_fd_sc_hd__buf_4
vrwl15 RWL_EN_IN15 0 pulse(0 {vdd*(active>15)} 20n 150p 150p 30n 1)

* C0 rises at 20 ns: precharge released at 30 ns, wordlines fall at 50 ns, SAMPLE opens at 60 ns
vpre PRE_N_IN 0 pwl(0 {vdd*pre_off} 30n {vdd*pre_off} 30.15n {vdd})
vsample SAMPLE_IN 0 pwl(0 {vdd} 60n {vdd} 60.15n 0)

* the 4-unit group on TOPP moves at 72 ns, for the DAC unit step
vdac DACP2_IN 0 pwl(0 0 72n 0 72.15n {vdd})
