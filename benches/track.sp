* stoat-sar sampling error after a full-scale input step
.include ../spice/sar_analog.spice

* SUPPLIES
vsup vdda 0 {vdd}
vrefsrc vref 0 {vdd}
vlogic vddd 0 {vdd}
vgnd vss 0 0

* INPUT THROUGH 1 KOHM
* Full-scale steps at the second and third rst edges, with 20 ns edges.
vstep src 0 pwl(0 0 10.05u 0 10.07u {vdd} 20.05u {vdd} 20.07u 0)
rsrc src vin 1k

* BIAS AND COMPARATOR CLOCK
ibias vdda ibias 100n
vclk clk_in 0 pulse(0 {vdd} 0 2n 2n 414.7n 833.3n)
xbclk clk_in vss vss vddd vddd clkc sky130_fd_sc_hd__buf_4

* CONTROL
* rst is high for two clock periods, and smp follows it by 10 ns at both edges. While tracking the
* trial code is 512 (bm15..bm0 high, LSB bits low). The code before the first step is 0 and before
* the second 1023.
vrst rst_in 0 pwl(0 0 50n 0 51n {vdd} 1717n {vdd} 1718n 0
+ 10.05u 0 10.051u {vdd} 11.717u {vdd} 11.718u 0
+ 20.05u 0 20.051u {vdd} 21.717u {vdd} 21.718u 0)
vsmp smp_in 0 pwl(0 0 60n 0 61n {vdd} 1727n {vdd} 1728n 0
+ 10.06u 0 10.061u {vdd} 11.727u {vdd} 11.728u 0
+ 20.06u 0 20.061u {vdd} 21.727u {vdd} 21.728u 0)
vlow low_in 0 pwl(0 0 50n 0 51n {vdd} 2600n {vdd} 2601n 0
+ 10.05u 0 10.051u {vdd})
vhigh high_in 0 pwl(0 0 12.6u 0 12.601u {vdd} 20.05u {vdd} 20.051u 0)
xbrst rst_in vss vss vddd vddd rst sky130_fd_sc_hd__buf_4
xbsmp smp_in vss vss vddd vddd smp sky130_fd_sc_hd__buf_4
* Driver bits through the macro's delay buffers
xbbm30 high_in vss vss vddd vddd bm30 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm29 high_in vss vss vddd vddd bm29 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm28 high_in vss vss vddd vddd bm28 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm27 high_in vss vss vddd vddd bm27 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm26 high_in vss vss vddd vddd bm26 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm25 high_in vss vss vddd vddd bm25 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm24 high_in vss vss vddd vddd bm24 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm23 high_in vss vss vddd vddd bm23 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm22 high_in vss vss vddd vddd bm22 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm21 high_in vss vss vddd vddd bm21 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm20 high_in vss vss vddd vddd bm20 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm19 high_in vss vss vddd vddd bm19 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm18 high_in vss vss vddd vddd bm18 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm17 high_in vss vss vddd vddd bm17 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm16 high_in vss vss vddd vddd bm16 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbl4 high_in vss vss vddd vddd bl4 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbl3 high_in vss vss vddd vddd bl3 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbl2 high_in vss vss vddd vddd bl2 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbl1 high_in vss vss vddd vddd bl1 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbl0 high_in vss vss vddd vddd bl0 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm15 low_in vss vss vddd vddd bm15 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm14 low_in vss vss vddd vddd bm14 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm13 low_in vss vss vddd vddd bm13 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm12 low_in vss vss vddd vddd bm12 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm11 low_in vss vss vddd vddd bm11 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm10 low_in vss vss vddd vddd bm10 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm9 low_in vss vss vddd vddd bm9 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm8 low_in vss vss vddd vddd bm8 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm7 low_in vss vss vddd vddd bm7 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm6 low_in vss vss vddd vddd bm6 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm5 low_in vss vss vddd vddd bm5 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm4 low_in vss vss vddd vddd bm4 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm3 low_in vss vss vddd vddd bm3 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm2 low_in vss vss vddd vddd bm2 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm1 low_in vss vss vddd vddd bm1 sky130_fd_sc_hd__clkdlybuf4s50_1
xbbm0 low_in vss vss vddd vddd bm0 sky130_fd_sc_hd__clkdlybuf4s50_1

* TRIM CODE 8
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* ANALOG CORE
xana vin vref vdda vss ibias rst smp clkc cmp
+ bm30 bm29 bm28 bm27 bm26 bm25 bm24 bm23 bm22 bm21 bm20 bm19 bm18 bm17 bm16 bm15
+ bm14 bm13 bm12 bm11 bm10 bm9 bm8 bm7 bm6 bm5 bm4 bm3 bm2 bm1 bm0
+ bl4 bl3 bl2 bl1 bl0 trim3 trim2 trim1 trim0 sar_analog
xbcmp cmp vss vss vddd vddd cmp_load sky130_fd_sc_hd__buf_1

.save v(src) v(vin) v(xana.vg) v(xana.xboot.boost_b) v(xana.xtop.rst_d) v(xana.pm0) v(xana.dac_top) v(xana.cmp_ref) v(xana.vmid) v(rst) v(smp)
.options klu
.tran 5n 21.8u

* MID-RAIL AT THE SAMPLING INSTANT
.meas tran vmid_up find v(xana.vmid) at=11.717u
.meas tran vmid_down find v(xana.vmid) at=21.717u
.meas tran dev_up param='abs(vmid_up-vdd/2)'
.meas tran dev_down param='abs(vmid_down-vdd/2)'
.meas tran vmid param='dev_up >= dev_down ? vmid_up : vmid_down'
.meas tran vmid_err_v param='max(dev_up,dev_down)'

* GATE DRIVE OF THE SAMPLING SWITCH
* vg less the input just before each of the three sampling instants (rst starts to fall at 1.717, 11.717
* and 21.717 us)
.meas tran vgs_first find par('v(xana.vg)-v(vin)') at=1.7169u
.meas tran vgs_up find par('v(xana.vg)-v(vin)') at=11.7169u
.meas tran vgs_down find par('v(xana.vg)-v(vin)') at=21.7169u
.meas tran min_vgs_v param='min(min(vgs_first,vgs_up),vgs_down)'
.meas tran min_vgs_share param='min_vgs_v/vdd'

* DAC_TOP AGAINST THE RAILS
.meas tran top_max max v(xana.dac_top) from=100n to=21.8u
.meas tran top_min min v(xana.dac_top) from=100n to=21.8u
.meas tran top_over_v param='top_max-vdd'
.meas tran top_under_v param='-top_min'
.meas tran top_past_rail_v param='max(max(top_over_v,top_under_v),0)'
.meas tran top_below_vss_v param='max(top_under_v,0)'

* SAMPLED INPUT ERROR
* The sampling instants are the rst falls at 11.717 us and 21.717 us. The charge on the floating
* dac_top is read twice: once the dac_top switch's gate is down (2 % of the supply), and again as
* sar_boot starts the second step of its cut (boost_b rising). In between the plates still follow the
* input through 1 kOhm as they recover from the switch's injection, and then take the first step's
* kick together, and dac_top follows them by 1/k, k = Ctot/Cs.
* The input that the charge represents is plate - k (dac_top - cmp_ref). k belongs to the array, so
* it is fitted to both steps at once, because the window of one step can be too short to give it.
.meas tran in_up find v(src) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=11.7u
.meas tran plate1_up find v(xana.pm0) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=11.7u
.meas tran top1_up find v(xana.dac_top) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=11.7u
.meas tran ref1_up find v(xana.cmp_ref) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=11.7u
.meas tran plate2_up find v(xana.pm0) when v(xana.xboot.boost_b)='0.5*vdd' rise=1 td=11.7u
.meas tran top2_up find v(xana.dac_top) when v(xana.xboot.boost_b)='0.5*vdd' rise=1 td=11.7u
.meas tran in_down find v(src) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=21.7u
.meas tran plate1_down find v(xana.pm0) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=21.7u
.meas tran top1_down find v(xana.dac_top) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=21.7u
.meas tran ref1_down find v(xana.cmp_ref) when v(xana.xtop.rst_d)='0.02*vdd' fall=1 td=21.7u
.meas tran plate2_down find v(xana.pm0) when v(xana.xboot.boost_b)='0.5*vdd' rise=1 td=21.7u
.meas tran top2_down find v(xana.dac_top) when v(xana.xboot.boost_b)='0.5*vdd' rise=1 td=21.7u
.meas tran ratio param='((plate2_up-plate1_up)*(top2_up-top1_up)+(plate2_down-plate1_down)*(top2_down-top1_down))/((top2_up-top1_up)*(top2_up-top1_up)+(top2_down-top1_down)*(top2_down-top1_down))'
.meas tran held_up param='plate1_up-ratio*(top1_up-ref1_up)'
.meas tran err_up param='abs(in_up-held_up)*1024/vdd'
.meas tran held_down param='plate1_down-ratio*(top1_down-ref1_down)'
.meas tran err_down param='abs(in_down-held_down)*1024/vdd'
.meas tran err_lsb param='max(err_up,err_down)'
.end
