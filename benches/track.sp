* stoat-sar sampling error after a full-scale input step

* SUPPLIES
vsup vdda 0 {vdd}
vrefsrc vref 0 {vdd}
vlogic vddd 0 {vdd}
vgnd vss 0 0
* Zero-volt sources split the analog supply per block for the current figures.
vib_boot vdda vdda_boot 0
vib_drv vdda vdda_drv 0
vib_vmid vdda vdda_vmid 0

* INPUT THROUGH 1 KOHM
* Full-scale steps at the second and third rst edges, with 20 ns edges.
vstep src 0 pwl(0 0 10.05u 0 10.07u {vdd} 20.05u {vdd} 20.07u 0)
rsrc src vin 1k

* BIAS
ibias vdda ibias 100n
xbias ibias nb_cmp nb_vmid vdda vss sar_bias

* COMPARATOR CLOCK
vclk clk_in 0 pulse(0 {vdd} 0 2n 2n 414.7n 833.3n)
xbclk clk_in vss vss vddd vddd clkc sky130_fd_sc_hd__buf_4

* CONTROL
* rst is high for two clock periods, smp follows it by 10 ns at both edges.
* During tracking the trial code is 512 (bm15..bm0 high, LSB bits low). The code before the
* first step is 0 and before the second 1023.
vrst rst_in 0 pwl(0 0 50n 0 51n {vdd} 1717n {vdd} 1718n 0
+ 10.05u 0 10.051u {vdd} 11.717u {vdd} 11.718u 0
+ 20.05u 0 20.051u {vdd} 21.717u {vdd} 21.718u 0)
vsmp smp_in 0 pwl(0 0 60n 0 61n {vdd} 1727n {vdd} 1728n 0
+ 10.06u 0 10.061u {vdd} 11.727u {vdd} 11.728u 0
+ 20.06u 0 20.061u {vdd} 21.727u {vdd} 21.728u 0)
vlow low_in 0 pwl(0 0 50n 0 51n {vdd} 2600n {vdd} 2601n 0
+ 10.05u 0 10.051u {vdd})
vhigh high_in 0 pwl(0 0 12.6u 0 12.601u {vdd} 20.05u {vdd} 20.051u 0)

xbrst rst_in vss vss vddd vddd rst sky130_fd_sc_hd__buf_2
xbsmp smp_in vss vss vddd vddd smp sky130_fd_sc_hd__buf_2

xbm30 high_in vss vss vddd vddd bm30 sky130_fd_sc_hd__buf_1
xbm29 high_in vss vss vddd vddd bm29 sky130_fd_sc_hd__buf_1
xbm28 high_in vss vss vddd vddd bm28 sky130_fd_sc_hd__buf_1
xbm27 high_in vss vss vddd vddd bm27 sky130_fd_sc_hd__buf_1
xbm26 high_in vss vss vddd vddd bm26 sky130_fd_sc_hd__buf_1
xbm25 high_in vss vss vddd vddd bm25 sky130_fd_sc_hd__buf_1
xbm24 high_in vss vss vddd vddd bm24 sky130_fd_sc_hd__buf_1
xbm23 high_in vss vss vddd vddd bm23 sky130_fd_sc_hd__buf_1
xbm22 high_in vss vss vddd vddd bm22 sky130_fd_sc_hd__buf_1
xbm21 high_in vss vss vddd vddd bm21 sky130_fd_sc_hd__buf_1
xbm20 high_in vss vss vddd vddd bm20 sky130_fd_sc_hd__buf_1
xbm19 high_in vss vss vddd vddd bm19 sky130_fd_sc_hd__buf_1
xbm18 high_in vss vss vddd vddd bm18 sky130_fd_sc_hd__buf_1
xbm17 high_in vss vss vddd vddd bm17 sky130_fd_sc_hd__buf_1
xbm16 high_in vss vss vddd vddd bm16 sky130_fd_sc_hd__buf_1
xbm15 low_in vss vss vddd vddd bm15 sky130_fd_sc_hd__buf_1
xbm14 low_in vss vss vddd vddd bm14 sky130_fd_sc_hd__buf_1
xbm13 low_in vss vss vddd vddd bm13 sky130_fd_sc_hd__buf_1
xbm12 low_in vss vss vddd vddd bm12 sky130_fd_sc_hd__buf_1
xbm11 low_in vss vss vddd vddd bm11 sky130_fd_sc_hd__buf_1
xbm10 low_in vss vss vddd vddd bm10 sky130_fd_sc_hd__buf_1
xbm9 low_in vss vss vddd vddd bm9 sky130_fd_sc_hd__buf_1
xbm8 low_in vss vss vddd vddd bm8 sky130_fd_sc_hd__buf_1
xbm7 low_in vss vss vddd vddd bm7 sky130_fd_sc_hd__buf_1
xbm6 low_in vss vss vddd vddd bm6 sky130_fd_sc_hd__buf_1
xbm5 low_in vss vss vddd vddd bm5 sky130_fd_sc_hd__buf_1
xbm4 low_in vss vss vddd vddd bm4 sky130_fd_sc_hd__buf_1
xbm3 low_in vss vss vddd vddd bm3 sky130_fd_sc_hd__buf_1
xbm2 low_in vss vss vddd vddd bm2 sky130_fd_sc_hd__buf_1
xbm1 low_in vss vss vddd vddd bm1 sky130_fd_sc_hd__buf_1
xbm0 low_in vss vss vddd vddd bm0 sky130_fd_sc_hd__buf_1
xbl4 high_in vss vss vddd vddd bl4 sky130_fd_sc_hd__buf_1
xbl3 high_in vss vss vddd vddd bl3 sky130_fd_sc_hd__buf_1
xbl2 high_in vss vss vddd vddd bl2 sky130_fd_sc_hd__buf_1
xbl1 high_in vss vss vddd vddd bl1 sky130_fd_sc_hd__buf_1
xbl0 high_in vss vss vddd vddd bl0 sky130_fd_sc_hd__buf_1

* SAMPLING PATH
xvmid vmid nb_vmid vdda_vmid vss sar_vmid
xboot vin vin_s vg smp vdda_boot vss sar_boot
xtop dac_top dac_lsb cmp_ref vmid rst vdda vss sar_topsw
xcmp dac_top cmp_ref clkc cmp nb_cmp vdda vss sar_cmp
xbcmp cmp vss vss vddd vddd cmp_load sky130_fd_sc_hd__buf_1

* CAPACITOR ARRAY AT TRIM CODE 8
xdac dac_top dac_lsb
+ pm30 pm29 pm28 pm27 pm26 pm25 pm24 pm23 pm22 pm21 pm20 pm19 pm18 pm17 pm16 pm15
+ pm14 pm13 pm12 pm11 pm10 pm9 pm8 pm7 pm6 pm5 pm4 pm3 pm2 pm1 pm0
+ psmp pl4 pl3 pl2 pl1 pl0 pt3 pt2 pt1 pt0 vss sar_dac
xt3 vdda pt3 dac_lsb vdda vss sar_trimsw
xt2 vss pt2 dac_lsb vdda vss sar_trimsw
xt1 vss pt1 dac_lsb vdda vss sar_trimsw
xt0 vss pt0 dac_lsb vdda vss sar_trimsw

* PLATE DRIVERS
xdm30 bm30 smp vg vin_s pm30 vref vdda_drv vss sar_drv
xdm29 bm29 smp vg vin_s pm29 vref vdda_drv vss sar_drv
xdm28 bm28 smp vg vin_s pm28 vref vdda_drv vss sar_drv
xdm27 bm27 smp vg vin_s pm27 vref vdda_drv vss sar_drv
xdm26 bm26 smp vg vin_s pm26 vref vdda_drv vss sar_drv
xdm25 bm25 smp vg vin_s pm25 vref vdda_drv vss sar_drv
xdm24 bm24 smp vg vin_s pm24 vref vdda_drv vss sar_drv
xdm23 bm23 smp vg vin_s pm23 vref vdda_drv vss sar_drv
xdm22 bm22 smp vg vin_s pm22 vref vdda_drv vss sar_drv
xdm21 bm21 smp vg vin_s pm21 vref vdda_drv vss sar_drv
xdm20 bm20 smp vg vin_s pm20 vref vdda_drv vss sar_drv
xdm19 bm19 smp vg vin_s pm19 vref vdda_drv vss sar_drv
xdm18 bm18 smp vg vin_s pm18 vref vdda_drv vss sar_drv
xdm17 bm17 smp vg vin_s pm17 vref vdda_drv vss sar_drv
xdm16 bm16 smp vg vin_s pm16 vref vdda_drv vss sar_drv
xdm15 bm15 smp vg vin_s pm15 vref vdda_drv vss sar_drv
xdm14 bm14 smp vg vin_s pm14 vref vdda_drv vss sar_drv
xdm13 bm13 smp vg vin_s pm13 vref vdda_drv vss sar_drv
xdm12 bm12 smp vg vin_s pm12 vref vdda_drv vss sar_drv
xdm11 bm11 smp vg vin_s pm11 vref vdda_drv vss sar_drv
xdm10 bm10 smp vg vin_s pm10 vref vdda_drv vss sar_drv
xdm9 bm9 smp vg vin_s pm9 vref vdda_drv vss sar_drv
xdm8 bm8 smp vg vin_s pm8 vref vdda_drv vss sar_drv
xdm7 bm7 smp vg vin_s pm7 vref vdda_drv vss sar_drv
xdm6 bm6 smp vg vin_s pm6 vref vdda_drv vss sar_drv
xdm5 bm5 smp vg vin_s pm5 vref vdda_drv vss sar_drv
xdm4 bm4 smp vg vin_s pm4 vref vdda_drv vss sar_drv
xdm3 bm3 smp vg vin_s pm3 vref vdda_drv vss sar_drv
xdm2 bm2 smp vg vin_s pm2 vref vdda_drv vss sar_drv
xdm1 bm1 smp vg vin_s pm1 vref vdda_drv vss sar_drv
xdm0 bm0 smp vg vin_s pm0 vref vdda_drv vss sar_drv
xdsmp vss smp vg vin_s psmp vref vdda_drv vss sar_drv
xdl4 bl4 vss vss vin_s pl4 vref vdda_drv vss sar_drv
xdl3 bl3 vss vss vin_s pl3 vref vdda_drv vss sar_drv
xdl2 bl2 vss vss vin_s pl2 vref vdda_drv vss sar_drv
xdl1 bl1 vss vss vin_s pl1 vref vdda_drv vss sar_drv
xdl0 bl0 vss vss vin_s pl0 vref vdda_drv vss sar_drv

.save v(src) v(vin) v(vin_s) v(vg) v(pm0) v(dac_top) v(cmp_ref) v(dac_lsb) v(vmid) v(rst) v(smp)
+ i(vib_boot) i(vib_drv) i(vib_vmid)
.tran 5n 21.8u

* SAMPLED INPUT ERROR
* The sampling instants are the rst falls at 11.717 us and 21.717 us. Each is read 5 ns later,
* after the top-plate switches open and before smp falls.
.meas tran in_up find v(src) at=11.722u
.meas tran held_up find par('v(pm0)-v(dac_top)+v(cmp_ref)') at=11.722u
.meas tran in_down find v(src) at=21.722u
.meas tran held_down find par('v(pm0)-v(dac_top)+v(cmp_ref)') at=21.722u
.meas tran err_up param='abs(in_up-held_up)*1024/vdd'
.meas tran err_down param='abs(in_down-held_down)*1024/vdd'
.meas tran err_lsb param='max(err_up,err_down)'

* MID-RAIL AT THE SAMPLING INSTANT
.meas tran vmid_up find v(vmid) at=11.717u
.meas tran vmid_down find v(vmid) at=21.717u
.meas tran dev_up param='abs(vmid_up-vdd/2)'
.meas tran dev_down param='abs(vmid_down-vdd/2)'
.meas tran vmid param='dev_up >= dev_down ? vmid_up : vmid_down'
.meas tran vmid_err_v param='max(dev_up,dev_down)'

* DAC_TOP AGAINST THE RAILS
.meas tran top_max max v(dac_top) from=100n to=21.8u
.meas tran top_min min v(dac_top) from=100n to=21.8u
.meas tran top_over_v param='top_max-vdd'
.meas tran top_under_v param='-top_min'
.meas tran top_past_rail_v param='max(max(top_over_v,top_under_v),0)'

* SUPPLY CURRENTS OVER ONE CONVERSION
* The window from 10.05 us to 20.05 us holds one tracking phase and one code change.
.meas tran boot_ua avg par('i(vib_boot)*1e6') from=10.05u to=20.05u
.meas tran drv_ua avg par('i(vib_drv)*1e6') from=10.05u to=20.05u
.meas tran drv_idle_na avg par('i(vib_drv)*1e9') from=5u to=10u
.meas tran vmid_na avg par('i(vib_vmid)*1e9') from=5u to=10u

.end
