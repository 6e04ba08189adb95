* stoat-sar gate drive of the top-plate switches over the longest tracking

* SUPPLIES
vsup vdda 0 {vdd}
vlogic vddd 0 {vdd}

* SWITCH TERMINALS
* vmid is an ideal source at mid-rail, and dac_top carries the plates of the array.
vmid vmid 0 {vdd/2}
vlsb lsb 0 0
ctop top 0 1.1p

* TRACKING
* Ten times the two periods of tracking at 1.2 MHz. smp follows rst by 10 ns at both edges.
.param track=16.667u
vrst rst_in 0 pwl(0 0 50n 0 51n {vdd} {track+50n} {vdd} {track+51n} 0)
vsmp smp_in 0 pwl(0 0 60n 0 61n {vdd} {track+60n} {vdd} {track+61n} 0)
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
xbsmp smp_in 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4

xtop top lsb ref vmid rst smp vdda 0 sar_topsw

.tran {track/2000} {track+100n}
.save v(xtop.rst_d) v(vmid) @m.xtop.xm1.msky130_fd_pr__nfet_01v8[gds] @m.xtop.xm1.msky130_fd_pr__nfet_01v8[vth]

* GATE DRIVE
* Read 1.667 us after rst rises (two periods at 1.2 MHz) and 1 ns before it falls.
.meas tran drive_short_v find par('v(xtop.rst_d)-v(vmid)') at=1.717u
.meas tran drive_v find par('v(xtop.rst_d)-v(vmid)') at={track+49n}
.meas tran vth_v find @m.xtop.xm1.msky130_fd_pr__nfet_01v8[vth] at={track+49n}
.meas tran overdrive_v param='drive_v-vth_v'

* ON-RESISTANCE OF THE DAC_TOP SWITCH
* dac_top sits at vmid while tracking, so the gds of M1 is the switch's conductance. The kit wraps each
* MOS in a subcircuit, hence the inner device name.
.meas tran g_short find @m.xtop.xm1.msky130_fd_pr__nfet_01v8[gds] at=1.717u
.meas tran g_end find @m.xtop.xm1.msky130_fd_pr__nfet_01v8[gds] at={track+49n}
.meas tran ron_short_ohm param='1/g_short'
.meas tran ron_ohm param='1/g_end'
.meas tran ron_ratio param='g_short/g_end'

.end
