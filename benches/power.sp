* stoat_sar power over three conversions at one level
.include ../spice/sar_analog.spice
.include ../spice/stoat_sar.spice

.param period={1/1.2e6}

* SUPPLIES AND BIAS
* The bias current is drawn from the analog supply, so i(vvdda) counts it.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref 0 {vdd}
ibias vdda ibias 100n

* CLOCK, RESET AND INPUT
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {period/2} 0 {period/2+2n} {vdd})
rrst rst_source rst_n 50
vin vin_source 0 {vdd*511.5/1024}
rin vin_source vin 1k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vin vref vdda vddd 0 ibias clk rst_n trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid stoat_sar

.save i(vvdda) i(vvddd) i(vvref)
* Sampling switch drive at the sampling instants
.save vin xdut.xana.vg xdut.rst
* Controller pins at the bridges, for the switching activity of the logic power.
.save clk rst_n xdut.cmp_b xdut.pre_rst xdut.pre_smp xdut.pre_bm30 xdut.pre_bm29 xdut.pre_bm28 xdut.pre_bm27
+ xdut.pre_bm26 xdut.pre_bm25 xdut.pre_bm24 xdut.pre_bm23 xdut.pre_bm22 xdut.pre_bm21 xdut.pre_bm20
+ xdut.pre_bm19 xdut.pre_bm18 xdut.pre_bm17 xdut.pre_bm16 xdut.pre_bm15 xdut.pre_bm14 xdut.pre_bm13
+ xdut.pre_bm12 xdut.pre_bm11 xdut.pre_bm10 xdut.pre_bm9 xdut.pre_bm8 xdut.pre_bm7 xdut.pre_bm6
+ xdut.pre_bm5 xdut.pre_bm4 xdut.pre_bm3 xdut.pre_bm2 xdut.pre_bm1 xdut.pre_bm0 xdut.pre_bl4
+ xdut.pre_bl3 xdut.pre_bl2 xdut.pre_bl1 xdut.pre_bl0 xdut.pre_code9 xdut.pre_code8 xdut.pre_code7
+ xdut.pre_code6 xdut.pre_code5 xdut.pre_code4 xdut.pre_code3 xdut.pre_code2 xdut.pre_code1
+ xdut.pre_code0 xdut.pre_valid
.options klu
.tran 1n {38*period} 0 50n
.control
run
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vvdda) i(vvddd) i(vvref)
wrdata sampling.txt vin xdut.xana.vg xdut.rst
wrdata activity.txt clk rst_n xdut.cmp_b xdut.pre_rst xdut.pre_smp xdut.pre_bm30 xdut.pre_bm29 xdut.pre_bm28
+ xdut.pre_bm27 xdut.pre_bm26 xdut.pre_bm25 xdut.pre_bm24 xdut.pre_bm23 xdut.pre_bm22 xdut.pre_bm21
+ xdut.pre_bm20 xdut.pre_bm19 xdut.pre_bm18 xdut.pre_bm17 xdut.pre_bm16 xdut.pre_bm15 xdut.pre_bm14
+ xdut.pre_bm13 xdut.pre_bm12 xdut.pre_bm11 xdut.pre_bm10 xdut.pre_bm9 xdut.pre_bm8 xdut.pre_bm7
+ xdut.pre_bm6 xdut.pre_bm5 xdut.pre_bm4 xdut.pre_bm3 xdut.pre_bm2 xdut.pre_bm1 xdut.pre_bm0
+ xdut.pre_bl4 xdut.pre_bl3 xdut.pre_bl2 xdut.pre_bl1 xdut.pre_bl0 xdut.pre_code9 xdut.pre_code8
+ xdut.pre_code7 xdut.pre_code6 xdut.pre_code5 xdut.pre_code4 xdut.pre_code3 xdut.pre_code2
+ xdut.pre_code1 xdut.pre_code0 xdut.pre_valid
.endc
.end
