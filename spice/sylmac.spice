* SYLMAC top level

.subckt sylmac VDD VDDL VSS VWL VREF CLK RST_N START WE WDIN WADDR0 WADDR1 WADDR2 WADDR3
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE READY

* sequencer on the logic supply
xlogic CLK RST_N START WE WDIN WADDR0 WADDR1 WADDR2 WADDR3
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 CMPP CMPN
+ RWL_EN0 RWL_EN1 RWL_EN2 RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13 RWL_EN14 RWL_EN15 
+ WWL_EN0 WWL_EN1 WWL_EN2 WWL_EN3 WWL_EN4 WWL_EN5 WWL_EN6 WWL_EN7 WWL_EN8 WWL_EN9 WWL_EN10 WWL_EN11 WWL_EN12 WWL_EN13 WWL_EN14 WWL_EN15 
+ WRITE PRE_N WEN WDATA SAMPLE CMP_CLK DACP0 DACP1 DACP2 DACP3 DACN0 DACN1 DACN2 DACN3 DOFS
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE READY VDDL VSS sar_control

* wordlines
xwordlines RWL_EN0 RWL_EN1 RWL_EN2 RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13 RWL_EN14 RWL_EN15 
+ WWL_EN0 WWL_EN1 WWL_EN2 WWL_EN3 WWL_EN4 WWL_EN5 WWL_EN6 WWL_EN7 WWL_EN8 WWL_EN9 WWL_EN10 WWL_EN11 WWL_EN12 WWL_EN13 WWL_EN14 WWL_EN15 
+ WRITE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD VSS wl_array

* column and write path
xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD VSS column
xwrite BL BLB WDATA WEN VDD VSS write_driver

* sampling, DAC and comparator
xsample BL BLB TOPP TOPN SAMPLE VDD VSS sample_switch
xdac TOPP TOPN DACP0 DACP1 DACP2 DACP3 DACN0 DACN1 DACN2 DACN3 DOFS VREF VDD VSS cdac
xcomparator TOPP TOPN CMP_CLK CMPP CMPN VDD VSS comparator

* wiring estimate
xwires BL BLB TOPP TOPN CMPP CMPN VSS wire_loads
.ends sylmac
