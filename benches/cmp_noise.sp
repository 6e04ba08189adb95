comparator input-referred noise at the preamplifier operating point

* ngspice has no periodic noise analysis, so this is an estimate: the clock is held high (latch in
* reset) and the preamplifier output noise from .noise is referred to its input by the low-frequency
* gain. The default solver is kept because KLU breaks .noise.

* SUPPLY AND BIAS
vsupply vdda 0 {vdd}
ibias vdda ibias 100n
xbias ibias nb_cmp nb_vmid vdda 0 sar_bias

* CLOCK HELD HIGH
vclk clk_in 0 {vdd}
xclk clk_in 0 0 vdda vdda clk sky130_fd_sc_hd__buf_1

* INPUTS
* One differential source drives both inputs around vdd/2 through a balun. Each input sees its own
* capacitance (dac_top 1.1 pF, the cmp_ref hold capacitor 0.4 pF) to a driven node, with a noiseless
* 1 TOhm resistor for the DC level.
vcm cm 0 {vdd/2}
vdiff diff 0 dc 0 ac 1
ebalun_p drive_p cm diff 0 0.5
ebalun_n drive_n cm diff 0 -0.5
cdac drive_p inp 1.1p
rdac drive_p inp 1e12 noisy=0
chold drive_n inn 0.4p
rhold drive_n inn 1e12 noisy=0

xcmp inp inn clk out nb_cmp vdda 0 sar_cmp
* The output latch would otherwise sit metastable at the operating point. It is isolated from the
* preamplifier, so only its DC current changes.
.nodeset v(out)=0

.control
noise v(xcmp.pre_p, xcmp.pre_n) vdiff dec 20 1 10g
setplot noise1
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
setplot noise2
let vn_mv = 1000 * onoise_total / noise1.gain
print vn_mv
.endc
.end
