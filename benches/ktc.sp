stoat-sar kT/C noise frozen on dac_top and on the cmp_ref hold capacitor

* ngspice has no periodic noise analysis, so this is an estimate: the top-plate switches are held closed
* as in tracking and the noise of each node against vmid is integrated well past every pole. It equals
* kT/C of the capacitance that the switch leaves behind at the sampling instant. The default solver is
* kept because KLU breaks .noise.

* SUPPLY, BIAS AND MID-RAIL
vsupply vdda 0 {vdd}
ibias vdda ibias 100n
xbias ibias nb_cmp nb_vmid vdda 0 sar_bias
xvmid vmid nb_vmid vdda 0 sar_vmid

* SWITCHES CLOSED
* smp low keeps the switches' gate driven, as it is before tracking starts.
vrst rst 0 {vdd}
xtop dac_top dac_lsb cmp_ref vmid rst 0 vdda 0 sar_topsw

* ARRAY
* While tracking the plates sit on driven nodes, so they are at AC ground here.
xdac dac_top dac_lsb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 sar_dac

* COMPARATOR AS INPUT LOAD
* The clock is high (latch in reset), and the output latch would otherwise sit metastable.
vclk clk 0 {vdd}
xcmp dac_top cmp_ref clk out nb_cmp vdda 0 sar_cmp
.nodeset v(out)=0

* NOISE INPUT
* .noise wants an input source with an AC value. This one drives nothing, since only the output noise is used.
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1meg noisy=0

.control
noise v(dac_top, vmid) vprobe dec 10 1 1e11
setplot noise2
let top_uv = 1e6 * onoise_total
print top_uv
noise v(cmp_ref, vmid) vprobe dec 10 1 1e11
setplot noise4
let hold_uv = 1e6 * onoise_total
print hold_uv
.endc
.end
