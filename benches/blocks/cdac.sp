* Sampling switch and capacitor DAC

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/levels.spice
.include $ROOT/spice/cdac.spice

.param swing = 0.24
.param edge = 150p

* Supplies and reference at the typed levels
Vdd vdd 0 {vdd}
Vref vref_in 0 {vref}
Rref vref_in vref {rref}

* Bitlines
* Ramp BL at 12 mV/ns for 20 ns, the fastest evaluation, then hold it for
* 10 ns before SAMPLE opens. A write later pulls BL to ground with SAMPLE open.
* The write starts 5 ns after the last comparator reset, so that the reset is not counted as write kick.
Vbl bl_in 0 pwl(0 {vdd} 10n {vdd} 30n {vdd-swing} 155n {vdd-swing} 155.15n 0 175n 0 175.15n {vdd})
Rbl bl_in bl 200
Xcbl bl 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Vblb blb_in 0 {vdd}
Rblb blb_in blb 200
Xcblb blb 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* Control drivers
* Keep the 20 ns schedule of the sequencer. SAMPLE opens 10 ns after the
* evaluation ends, DOFS follows, then one DAC group moves per cycle. The N
* bit-3 group moves last, after the write, so that both bit-3 groups are measured.
* The comparator clock is high for the first half of each of the five compare
* cycles, as CMP_CLK = CLK & compare in the sequencer, through the same buf_2.
* A lead strobe at 20 ns, while the plates track, stands in for the last strobe
* of the previous conversion. Without it the first strobe of a fresh comparator
* leaves about 0.5 LSB on the plates (note Comparator state before the first strobe).
Vcmp_clk cmp_clk_in 0 pwl(0 0 20n 0 {20n+edge} {vdd} 30n {vdd} {30n+edge} 0 60n 0 {60n+edge} {vdd} 70n {vdd} {70n+edge} 0
+ 80n 0 {80n+edge} {vdd} 90n {vdd} {90n+edge} 0 100n 0 {100n+edge} {vdd} 110n {vdd} {110n+edge} 0
+ 120n 0 {120n+edge} {vdd} 130n {vdd} {130n+edge} 0 140n 0 {140n+edge} {vdd} 150n {vdd} {150n+edge} 0)
Vsample sample_in 0 pulse({vdd} 0 40n {edge} {edge} 300n 600n)
Vdofs dofs_in 0 pulse(0 {vdd} 50n {edge} {edge} 300n 600n)
Vdacp3 dacp3_in 0 pulse(0 {vdd} 70n {edge} {edge} 300n 600n)
Vdacn2 dacn2_in 0 pulse(0 {vdd} 90n {edge} {edge} 300n 600n)
Vdacp1 dacp1_in 0 pulse(0 {vdd} 110n {edge} {edge} 300n 600n)
Vdacn0 dacn0_in 0 pulse(0 {vdd} 130n {edge} {edge} 300n 600n)
Vdacn3 dacn3_in 0 pulse(0 {vdd} 185n {edge} {edge} 300n 600n)
Xbsample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xbdofs dofs_in 0 0 vdd vdd dofs sky130_fd_sc_hd__buf_2
Xbdacp3 dacp3_in 0 0 vdd vdd dacp3 sky130_fd_sc_hd__buf_2
Xbdacn2 dacn2_in 0 0 vdd vdd dacn2 sky130_fd_sc_hd__buf_2
Xbdacp1 dacp1_in 0 0 vdd vdd dacp1 sky130_fd_sc_hd__buf_2
Xbdacn0 dacn0_in 0 0 vdd vdd dacn0 sky130_fd_sc_hd__buf_2
Xbdacn3 dacn3_in 0 0 vdd vdd dacn3 sky130_fd_sc_hd__buf_2
Xbcmp_clk cmp_clk_in 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* Unused DAC inputs
Xbidle 0 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2

* Device under test
Xsw bl blb topp topn sample vdd 0 sample_switch
Xdac topp topn idle dacp1 idle dacp3 dacn0 idle dacn2 dacn3 dofs vref vdd 0 cdac

* Comparator on the top plates, its outputs loaded by the sequencer's input buffers
Xcomparator topp topn cmp_clk cmpp cmpn vdd 0 comparator
Xloadp cmpp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_1
Xloadn cmpn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_1

* Hold the floating top plates to 0.1 mV. At reltol 1e-3 they drift by several mV over a
* conversion, as much as the quarter-unit offset (note Floating top plates at the default tolerance).
.option reltol=1e-4
.tran 10p 200n

* Figures
* Every step is taken 0.1 ns before the comparator clock rises, where the comparator
* reads the top plates. Each step therefore holds one strobe and its reset.

* Tracking and sampling
.meas tran track_top find par('v(topp)-v(topn)') at=39.9n
.meas tran track_line find par('v(blb)-v(bl)') at=39.9n
.meas tran line find par('v(blb)-v(bl)') at=45n
.meas tran sampled find par('v(topp)-v(topn)') at=45n
.meas tran track_mv param='1000*(track_top-track_line)'
.meas tran sampled_mv param='1000*sampled'
.meas tran injection_mv param='1000*(sampled-line)'

* DAC steps
.meas tran before_ofs find par('v(topp)-v(topn)') at=49.9n
.meas tran after_ofs find par('v(topp)-v(topn)') at=59.9n
.meas tran before_p3 find par('v(topp)-v(topn)') at=59.9n
.meas tran after_p3 find par('v(topp)-v(topn)') at=79.9n
.meas tran before_n2 find par('v(topp)-v(topn)') at=79.9n
.meas tran after_n2 find par('v(topp)-v(topn)') at=99.9n
.meas tran before_p1 find par('v(topp)-v(topn)') at=99.9n
.meas tran after_p1 find par('v(topp)-v(topn)') at=119.9n
.meas tran before_n0 find par('v(topp)-v(topn)') at=119.9n
.meas tran after_n0 find par('v(topp)-v(topn)') at=139.9n
.meas tran before_n3 find par('v(topp)-v(topn)') at=184.9n
.meas tran after_n3 find par('v(topp)-v(topn)') at=194.9n
.meas tran offset_mv param='1000*(after_ofs-before_ofs)'
.meas tran step3_mv param='1000*(before_p3-after_p3)'
.meas tran step2_mv param='1000*(after_n2-before_n2)'
.meas tran step1_mv param='1000*(before_p1-after_p1)'
.meas tran step0_mv param='1000*(after_n0-before_n0)'
.meas tran step3n_mv param='1000*(after_n3-before_n3)'
.meas tran msb_split_units param='(step3n_mv-step3_mv)/step0_mv'
.meas tran offset_units param='offset_mv/step0_mv'
.meas tran lsb_mv param='step0_mv'
.meas tran ctop_units param='1000*vref/lsb_mv'

* Movement of the plate that holds still during the first group step
.meas tran topn_before_p3 find v(topn) at=59.9n
.meas tran topn_after_p3 find v(topn) at=79.9n
.meas tran still_side_p3_mv param='1000*(topn_after_p3-topn_before_p3)'
.meas tran topp_before_p3 find v(topp) at=59.9n
.meas tran topp_after_p3 find v(topp) at=79.9n
.meas tran moved_side_p3_mv param='1000*(topp_before_p3-topp_after_p3)'

* Kickback of the first strobe, held while the comparator stays latched
.meas tran latched find par('v(topp)-v(topn)') at=69.9n
.meas tran strobe_kick_mv param='1000*(latched-after_ofs)'
.meas tran decision find par('v(cmpp)-v(cmpn)') at=69.9n

* VREF just before each strobe
.meas tran vref_ofs find v(vref) at=59.9n
.meas tran vref_p3 find v(vref) at=79.9n
.meas tran vref_n2 find v(vref) at=99.9n
.meas tran vref_p1 find v(vref) at=119.9n
.meas tran vref_n0 find v(vref) at=139.9n
.meas tran vref_low min v(vref) from=45n to=150n
.meas tran vref_peak_mv param='1000*(vref-vref_low)'
.meas tran vref_kick_mv param='1000*max(max(max(abs(vref_ofs-vref),abs(vref_p3-vref)),max(abs(vref_n2-vref),abs(vref_p1-vref))),abs(vref_n0-vref))'

* Write with SAMPLE open
.meas tran before_write find par('v(topp)-v(topn)') at=154.9n
.meas tran write_low min par('v(topp)-v(topn)') from=154.9n to=184.9n
.meas tran write_high max par('v(topp)-v(topn)') from=154.9n to=184.9n
.meas tran write_kick_mv param='1000*max(abs(write_low-before_write),abs(write_high-before_write))'

.control
run

* Settling of each step
* A step counts as settled from the last time it lies more than 0.1 LSB away
* from its mean over 9.4 to 9.9 ns after the control edge, just before the next
* strobe. The window ends there because the strobe kicks the top plates.
let diff = v(topp) - v(topn)
let before = (time gt 119.4n) * (time lt 119.9n)
let after = (time gt 139.4n) * (time lt 139.9n)
let tolerance = 0.1 * abs(mean(after * diff) / mean(after) - mean(before * diff) / mean(before))
let settle = 0
foreach start 50 70 90 110 130
  let begin = $start * 1e-9
  let window = (time gt begin) * (time lt begin + 9.4e-9)
  let tail = (time gt begin + 9.4e-9) * (time lt begin + 9.9e-9)
  let final = mean(tail * diff) / mean(tail)
  let last = vecmax(window * (abs(diff - final) gt tolerance) * time) - begin
  let last_ns = 1e9 * last
  echo "step at $start ns settles in $&last_ns ns"
  if last gt settle
    let settle = last
  end
end
let settle_ns = 1e9 * settle
echo "settle_ns = $&settle_ns"

* Quit here, because batch mode would otherwise run the analysis a second
* time and the .meas params fail on the second pass.
quit
.endc

.end
