* Comparator input-referred noise estimate

.param vcm={vdd-0.12}
.param drop=0.3

vdd vdd 0 {vdd}

* the second strobe of a free comparator gives the integration time, because the
* first one starts from the idle level of the common source and is slower
vclk_b clk_b 0 pulse({vdd} 0 2n 150p 150p 9.8n 20n 2)
xclk clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vin_p src_p 0 {vcm+0.75m}
vin_n src_n 0 {vcm-0.75m}
rin_p src_p inp 10k
rin_n src_n inn 10k
xcap_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 mf=1
xcap_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 mf=1
xstrobe inp inn clk outp outn vdd 0 comparator
xload_p outp 0 0 vdd vdd load_p sky130_fd_sc_hd__buf_1
xload_n outn 0 0 vdd vdd load_n sky130_fd_sc_hd__buf_1
cwire_p outp 0 5f
cwire_n outn 0 5f

* first stage frozen where integration starts
* CLK is high and both latch nodes are held low, so the tail gate is on. The tail
* capacitor is held empty and XP and XN are held 0.3 V (drop) below VDD, so the held
* sources carry the pair's drain currents.
vclk_on clk_on 0 {vdd}
rclk_on clk_on clk_hold 1k
vnoise_p np 0 dc {vcm} ac 1
vnoise_n nn 0 dc {vcm}
xhold np nn clk_hold hold_p hold_n vdd 0 comparator
vdecp xhold.decp 0 0
vdecn xhold.decn 0 0
vtail xhold.tail 0 0
vxp xhold.xp 0 {vdd-drop}
vxn xhold.xn 0 {vdd-drop}

* differential drain current as a voltage, 1 V per mA
hsense_p sense mid vxp 1k
hsense_n mid 0 vxn -1k

.control
save v(clk) v(xstrobe.xp) v(xstrobe.xn) v(vdd)
tran 5p 28n

* integration time, from CLK rising to the faster drain falling by about one latch-input threshold
let supply = v(vdd)[0]
let half = supply/2
let knee = supply - 0.4
meas tran clk_rise when v(clk)=$&half rise=2
meas tran knee_fall when v(xstrobe.xp)=$&knee fall=2
let integration = knee_fall - clk_rise
set integration = "$&integration"

* drop the transient save list, which would leave .noise with no output
delete all
noise v(sense) vnoise_p dec 20 1meg 100g
setplot noise1

* weight the input PSD by the sinc squared of an integrate-and-dump
let f = frequency
let x = pi*f*$integration
let weight = (sin(x)/x)^2
let psd = inoise_spectrum^2*weight
let n = length(f)
let width = f[1,n-1] - f[0,n-2]
let area = (psd[1,n-1] + psd[0,n-2])/2*width
let total = mean(area)*(n-1)
let noise_uv_rms = sqrt(total)*1e6
let integration_ns = $integration*1e9
echo "integration_ns = $&integration_ns"
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
