* stoat-sar charge lost through the open top-plate switch in the first trial

* SUPPLIES
vsup vdda 0 {vdd}
vlogic vddd 0 {vdd}

* SWITCH TERMINALS
* dac_top is held at its lowest level of the first trial, an input at VREF with vmid at the low end of
* its window (VDDA/2 - 0.47 VREF - 0.05 V). cmp_ref and vmid stay at mid-rail and dac_lsb at ground.
.param top_level={max(vdd/2-0.47*vdd-0.05, 0)}
.param unit=30f
vtop top 0 {top_level}
vmid vmid 0 {vdd/2}
vref ref 0 {vdd/2}
vlsb lsb 0 0

* RST FALLS AT 50 NS
vrst rst_in 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4

xtop top lsb ref vmid rst 0 vdda 0 sar_topsw

.options abstol=1e-15 method=gear
.tran 1n 1u

* LOST CHARGE OVER ONE PERIOD
* The window starts 100 ns after rst falls, past the switch's own injection. One LSB of the sampled
* charge is 32 Cu VREF / 1024. The current is a few pA, so abstol is cut, and gear integration keeps
* the trapezoidal rule from ringing on the source's current.
.meas tran lost_charge integ i(vtop) from=150n to=983.3n
.meas tran lost_lsb param='abs(lost_charge)/(32*unit*vdd/1024)'
.meas tran leak_pa avg par('-i(vtop)*1e12') from=150n to=983.3n

.end
