.subckt stoat_sar vin vref vdda vddd vss ibias clk rst_n trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid

* INPUT BRIDGES
* The buffer on cmp stands in for the input load of the capturing flop.
xbuf_cmp cmp vss vss vddd vddd cmp_b sky130_fd_sc_hd__buf_1
abridge_in [clk rst_n cmp_b] [dig_clk dig_rst_n dig_cmp] sar_bridge_in
.model sar_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* CONTROLLER
* Both vectors are listed highest bit first, as d_cosim reads them.
actrl [dig_clk dig_rst_n dig_cmp]
+ [dig_rst dig_smp
+ dig_bm30 dig_bm29 dig_bm28 dig_bm27 dig_bm26 dig_bm25 dig_bm24 dig_bm23 dig_bm22 dig_bm21
+ dig_bm20 dig_bm19 dig_bm18 dig_bm17 dig_bm16 dig_bm15 dig_bm14 dig_bm13 dig_bm12 dig_bm11
+ dig_bm10 dig_bm9 dig_bm8 dig_bm7 dig_bm6 dig_bm5 dig_bm4 dig_bm3 dig_bm2 dig_bm1 dig_bm0
+ dig_bl4 dig_bl3 dig_bl2 dig_bl1 dig_bl0
+ dig_code9 dig_code8 dig_code7 dig_code6 dig_code5 dig_code4 dig_code3 dig_code2 dig_code1 dig_code0
+ dig_valid] sar_ctrl_cosim
.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p

* OUTPUT BRIDGES
abridge_out
+ [dig_rst dig_smp
+ dig_bm30 dig_bm29 dig_bm28 dig_bm27 dig_bm26 dig_bm25 dig_bm24 dig_bm23 dig_bm22 dig_bm21
+ dig_bm20 dig_bm19 dig_bm18 dig_bm17 dig_bm16 dig_bm15 dig_bm14 dig_bm13 dig_bm12 dig_bm11
+ dig_bm10 dig_bm9 dig_bm8 dig_bm7 dig_bm6 dig_bm5 dig_bm4 dig_bm3 dig_bm2 dig_bm1 dig_bm0
+ dig_bl4 dig_bl3 dig_bl2 dig_bl1 dig_bl0
+ dig_code9 dig_code8 dig_code7 dig_code6 dig_code5 dig_code4 dig_code3 dig_code2 dig_code1 dig_code0
+ dig_valid]
+ [pre_rst pre_smp
+ pre_bm30 pre_bm29 pre_bm28 pre_bm27 pre_bm26 pre_bm25 pre_bm24 pre_bm23 pre_bm22 pre_bm21
+ pre_bm20 pre_bm19 pre_bm18 pre_bm17 pre_bm16 pre_bm15 pre_bm14 pre_bm13 pre_bm12 pre_bm11
+ pre_bm10 pre_bm9 pre_bm8 pre_bm7 pre_bm6 pre_bm5 pre_bm4 pre_bm3 pre_bm2 pre_bm1 pre_bm0
+ pre_bl4 pre_bl3 pre_bl2 pre_bl1 pre_bl0
+ pre_code9 pre_code8 pre_code7 pre_code6 pre_code5 pre_code4 pre_code3 pre_code2 pre_code1 pre_code0
+ pre_valid] sar_bridge_out
.model sar_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p

* TOP-PLATE RESET
xbuf_rst pre_rst vss vss vddd vddd rst sky130_fd_sc_hd__buf_4

* SAMPLING ENABLE
* smp rises on the same clock edge as rst, and either pin may switch first. sar_boot starts tracking only once
* its own delayed copy of rst is high and ends it from rst, so neither edge of smp sets a timing.
xbuf_smp pre_smp vss vss vddd vddd smp sky130_fd_sc_hd__buf_2

* COMPARATOR CLOCK
xbuf_clkc clk vss vss vddd vddd clkc sky130_fd_sc_hd__buf_4

* MSB DRIVER BITS
* Delay buffers, so that the plates leave the last code of a conversion only once rst has closed the top-plate
* switches. With plain buffers the plates moved while dac_top still floated, and the sample-only plate, held at
* ground, was pushed 0.32 V below it (stress, tt).
xbuf_bm30 pre_bm30 vss vss vddd vddd bm30 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm29 pre_bm29 vss vss vddd vddd bm29 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm28 pre_bm28 vss vss vddd vddd bm28 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm27 pre_bm27 vss vss vddd vddd bm27 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm26 pre_bm26 vss vss vddd vddd bm26 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm25 pre_bm25 vss vss vddd vddd bm25 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm24 pre_bm24 vss vss vddd vddd bm24 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm23 pre_bm23 vss vss vddd vddd bm23 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm22 pre_bm22 vss vss vddd vddd bm22 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm21 pre_bm21 vss vss vddd vddd bm21 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm20 pre_bm20 vss vss vddd vddd bm20 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm19 pre_bm19 vss vss vddd vddd bm19 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm18 pre_bm18 vss vss vddd vddd bm18 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm17 pre_bm17 vss vss vddd vddd bm17 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm16 pre_bm16 vss vss vddd vddd bm16 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm15 pre_bm15 vss vss vddd vddd bm15 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm14 pre_bm14 vss vss vddd vddd bm14 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm13 pre_bm13 vss vss vddd vddd bm13 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm12 pre_bm12 vss vss vddd vddd bm12 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm11 pre_bm11 vss vss vddd vddd bm11 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm10 pre_bm10 vss vss vddd vddd bm10 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm9 pre_bm9 vss vss vddd vddd bm9 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm8 pre_bm8 vss vss vddd vddd bm8 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm7 pre_bm7 vss vss vddd vddd bm7 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm6 pre_bm6 vss vss vddd vddd bm6 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm5 pre_bm5 vss vss vddd vddd bm5 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm4 pre_bm4 vss vss vddd vddd bm4 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm3 pre_bm3 vss vss vddd vddd bm3 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm2 pre_bm2 vss vss vddd vddd bm2 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm1 pre_bm1 vss vss vddd vddd bm1 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bm0 pre_bm0 vss vss vddd vddd bm0 sky130_fd_sc_hd__clkdlybuf4s50_1

* LSB DRIVER BITS
xbuf_bl4 pre_bl4 vss vss vddd vddd bl4 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bl3 pre_bl3 vss vss vddd vddd bl3 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bl2 pre_bl2 vss vss vddd vddd bl2 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bl1 pre_bl1 vss vss vddd vddd bl1 sky130_fd_sc_hd__clkdlybuf4s50_1
xbuf_bl0 pre_bl0 vss vss vddd vddd bl0 sky130_fd_sc_hd__clkdlybuf4s50_1

* RESULT PINS
xbuf_code9 pre_code9 vss vss vddd vddd code9 sky130_fd_sc_hd__buf_2
xbuf_code8 pre_code8 vss vss vddd vddd code8 sky130_fd_sc_hd__buf_2
xbuf_code7 pre_code7 vss vss vddd vddd code7 sky130_fd_sc_hd__buf_2
xbuf_code6 pre_code6 vss vss vddd vddd code6 sky130_fd_sc_hd__buf_2
xbuf_code5 pre_code5 vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 pre_code4 vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 pre_code3 vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 pre_code2 vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 pre_code1 vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 pre_code0 vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuf_valid pre_valid vss vss vddd vddd valid sky130_fd_sc_hd__buf_2

* ANALOG BLOCKS
xana vin vref vdda vss ibias rst smp clkc cmp
+ bm30 bm29 bm28 bm27 bm26 bm25 bm24 bm23 bm22 bm21 bm20 bm19 bm18 bm17 bm16 bm15
+ bm14 bm13 bm12 bm11 bm10 bm9 bm8 bm7 bm6 bm5 bm4 bm3 bm2 bm1 bm0
+ bl4 bl3 bl2 bl1 bl0 trim3 trim2 trim1 trim0 sar_analog

.ends stoat_sar
