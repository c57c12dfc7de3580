* Line capacitance against voltage, and the kick when precharge releases

.include $ROOT/benches/model/path.spice

* 10 uA drawn from the lines for 20 ns after the release, or 1 uA from TOPP after sampling
.param draw_bl=10u draw_blb=10u draw_top=0
ibl BL 0 pulse(0 {draw_bl} 31n 100p 100p 19.8n 1)
iblb BLB 0 pulse(0 {draw_blb} 31n 100p 100p 19.8n 1)
itop TOPP 0 pulse(0 {draw_top} 61n 100p 100p 5.8n 1)

.tran 100p 82n 0 100p
.save v(BL) v(BLB) v(TOPP) v(TOPN)

.control
set num_threads=1
* common mode first, then BL alone for the coupling to BLB, then the held top plate
alterparam draw_blb=10u
reset
run
wrdata line_common.txt v(BL) v(BLB) v(TOPP) v(TOPN)
destroy all
alterparam draw_blb=0
reset
run
wrdata line_single.txt v(BL) v(BLB) v(TOPP) v(TOPN)
destroy all
alterparam draw_bl=0
alterparam draw_top=1u
reset
run
wrdata line_top.txt v(BL) v(BLB) v(TOPP) v(TOPN)
.endc
.end
