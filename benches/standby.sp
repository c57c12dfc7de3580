* Supply current with the clock stopped in idle, sar_control as synthesized kit cells

.include $ROOT/benches/include/levels.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/wl_array.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/build/spice/sar_control_synth.spice
.include $ROOT/build/stimulus/standby.spice

* supplies and references through the datasheet source impedance
vdd VDD vdd_ripple {vdd}
vddl VDDL 0 {vdd}
vvwl VWL_SRC 0 {vwl}
rvwl VWL_SRC VWL {rref}
vvref VREF_SRC 0 {vref}
rvref VREF_SRC VREF {rref}
vss VSS 0 0

* The top level of spice/sylmac.spice, written out here so that signoff renames the probes
* of the extracted column, which it does only below an instance at the top of the deck.
* tests/test_measure.py holds these lines to that subcircuit.
xlogic CLK RST_N START WE WDIN WADDR0 WADDR1 WADDR2 WADDR3
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 CMPP CMPN
+ RWL_EN0 RWL_EN1 RWL_EN2 RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13 RWL_EN14 RWL_EN15 
+ WWL_EN0 WWL_EN1 WWL_EN2 WWL_EN3 WWL_EN4 WWL_EN5 WWL_EN6 WWL_EN7 WWL_EN8 WWL_EN9 WWL_EN10 WWL_EN11 WWL_EN12 WWL_EN13 WWL_EN14 WWL_EN15 
+ WRITE PRE_N WEN WDATA SAMPLE CMP_CLK DACP0 DACP1 DACP2 DACP3 DACN0 DACN1 DACN2 DACN3 DOFS
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE READY VDDL VSS sar_control
xwordlines RWL_EN0 RWL_EN1 RWL_EN2 RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13 RWL_EN14 RWL_EN15 
+ WWL_EN0 WWL_EN1 WWL_EN2 WWL_EN3 WWL_EN4 WWL_EN5 WWL_EN6 WWL_EN7 WWL_EN8 WWL_EN9 WWL_EN10 WWL_EN11 WWL_EN12 WWL_EN13 WWL_EN14 WWL_EN15 
+ WRITE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD VSS wl_array
xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD VSS column
xwrite BL BLB WDATA WEN VDD VSS write_driver
xsample BL BLB TOPP TOPN SAMPLE VDD VSS sample_switch
xdac TOPP TOPN DACP0 DACP1 DACP2 DACP3 DACN0 DACN1 DACN2 DACN3 DOFS VREF VDD VSS cdac
xcomparator TOPP TOPN CMP_CLK CMPP CMPN VDD VSS comparator
xwires BL BLB TOPP TOPN CMPP CMPN VSS wire_loads

* outputs loaded by the next stage
xload_code0 CODE0 0 0 VDDL VDDL load_code0 sky130_fd_sc_hd__buf_1
xload_code1 CODE1 0 0 VDDL VDDL load_code1 sky130_fd_sc_hd__buf_1
xload_code2 CODE2 0 0 VDDL VDDL load_code2 sky130_fd_sc_hd__buf_1
xload_code3 CODE3 0 0 VDDL VDDL load_code3 sky130_fd_sc_hd__buf_1
xload_code4 CODE4 0 0 VDDL VDDL load_code4 sky130_fd_sc_hd__buf_1
xload_done DONE 0 0 VDDL VDDL load_done sky130_fd_sc_hd__buf_1
xload_ready READY 0 0 VDDL VDDL load_ready sky130_fd_sc_hd__buf_1

* weights, a checkerboard as in sylmac/stimulus.py; Q low stores +1
* They are set by .ic, because sixteen writes through the synthesized logic would cost about
* four times the rest of the run (CI time, Standby with the synthesized logic). The program
* converts once with every input active before the clock stops.
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0

.tran 1n {tstop} 0 4n

.control
save vdd#branch vddl#branch vvwl#branch vvref#branch ready
+ v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell1.q) v(xcolumn.xcell1.qb)
+ v(xcolumn.xcell2.q) v(xcolumn.xcell2.qb) v(xcolumn.xcell3.q) v(xcolumn.xcell3.qb)
+ v(xcolumn.xcell4.q) v(xcolumn.xcell4.qb) v(xcolumn.xcell5.q) v(xcolumn.xcell5.qb)
+ v(xcolumn.xcell6.q) v(xcolumn.xcell6.qb) v(xcolumn.xcell7.q) v(xcolumn.xcell7.qb)
+ v(xcolumn.xcell8.q) v(xcolumn.xcell8.qb) v(xcolumn.xcell9.q) v(xcolumn.xcell9.qb)
+ v(xcolumn.xcell10.q) v(xcolumn.xcell10.qb) v(xcolumn.xcell11.q) v(xcolumn.xcell11.qb)
+ v(xcolumn.xcell12.q) v(xcolumn.xcell12.qb) v(xcolumn.xcell13.q) v(xcolumn.xcell13.qb)
+ v(xcolumn.xcell14.q) v(xcolumn.xcell14.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
run
write standby.raw vdd#branch vddl#branch vvwl#branch vvref#branch ready
+ v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell1.q) v(xcolumn.xcell1.qb)
+ v(xcolumn.xcell2.q) v(xcolumn.xcell2.qb) v(xcolumn.xcell3.q) v(xcolumn.xcell3.qb)
+ v(xcolumn.xcell4.q) v(xcolumn.xcell4.qb) v(xcolumn.xcell5.q) v(xcolumn.xcell5.qb)
+ v(xcolumn.xcell6.q) v(xcolumn.xcell6.qb) v(xcolumn.xcell7.q) v(xcolumn.xcell7.qb)
+ v(xcolumn.xcell8.q) v(xcolumn.xcell8.qb) v(xcolumn.xcell9.q) v(xcolumn.xcell9.qb)
+ v(xcolumn.xcell10.q) v(xcolumn.xcell10.qb) v(xcolumn.xcell11.q) v(xcolumn.xcell11.qb)
+ v(xcolumn.xcell12.q) v(xcolumn.xcell12.qb) v(xcolumn.xcell13.q) v(xcolumn.xcell13.qb)
+ v(xcolumn.xcell14.q) v(xcolumn.xcell14.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
.endc
.end
