* stoat-sar analog core

.subckt sar_analog vin vref vdda vss ibias rst smp clkc cmp
+ bm30 bm29 bm28 bm27 bm26 bm25 bm24 bm23 bm22 bm21 bm20 bm19 bm18 bm17 bm16 bm15
+ bm14 bm13 bm12 bm11 bm10 bm9 bm8 bm7 bm6 bm5 bm4 bm3 bm2 bm1 bm0
+ bl4 bl3 bl2 bl1 bl0 trim3 trim2 trim1 trim0

* BIAS AND MID-RAIL
xbias ibias nb_cmp nb_vmid vdda vss sar_bias
xvmid vmid nb_vmid vdda vss sar_vmid

* SAMPLING SWITCH
* Tracking starts with smp high some 10 ns after rst has closed the top-plate switches, and ends about
* 1 ns after rst opens them. hold stays high until vg is low, so no plate is driven while its sampling
* switch conducts.
xboot vin vin_s vg smp rst hold vdda vss sar_boot

* TOP-PLATE SWITCHES AND COMPARATOR
xtop dac_top dac_lsb cmp_ref vmid rst smp vdda vss sar_topsw
xcmp dac_top cmp_ref clkc cmp nb_cmp vdda vss sar_cmp

* CAPACITOR ARRAY
xdac dac_top dac_lsb
+ pm30 pm29 pm28 pm27 pm26 pm25 pm24 pm23 pm22 pm21 pm20 pm19 pm18 pm17 pm16 pm15
+ pm14 pm13 pm12 pm11 pm10 pm9 pm8 pm7 pm6 pm5 pm4 pm3 pm2 pm1 pm0
+ psmp pl4 pl3 pl2 pl1 pl0 pt3 pt2 pt1 pt0 vss sar_dac

* MSB DRIVERS
xdm30 bm30 hold vg vin_s pm30 vref vdda vss sar_drv
xdm29 bm29 hold vg vin_s pm29 vref vdda vss sar_drv
xdm28 bm28 hold vg vin_s pm28 vref vdda vss sar_drv
xdm27 bm27 hold vg vin_s pm27 vref vdda vss sar_drv
xdm26 bm26 hold vg vin_s pm26 vref vdda vss sar_drv
xdm25 bm25 hold vg vin_s pm25 vref vdda vss sar_drv
xdm24 bm24 hold vg vin_s pm24 vref vdda vss sar_drv
xdm23 bm23 hold vg vin_s pm23 vref vdda vss sar_drv
xdm22 bm22 hold vg vin_s pm22 vref vdda vss sar_drv
xdm21 bm21 hold vg vin_s pm21 vref vdda vss sar_drv
xdm20 bm20 hold vg vin_s pm20 vref vdda vss sar_drv
xdm19 bm19 hold vg vin_s pm19 vref vdda vss sar_drv
xdm18 bm18 hold vg vin_s pm18 vref vdda vss sar_drv
xdm17 bm17 hold vg vin_s pm17 vref vdda vss sar_drv
xdm16 bm16 hold vg vin_s pm16 vref vdda vss sar_drv
xdm15 bm15 hold vg vin_s pm15 vref vdda vss sar_drv
xdm14 bm14 hold vg vin_s pm14 vref vdda vss sar_drv
xdm13 bm13 hold vg vin_s pm13 vref vdda vss sar_drv
xdm12 bm12 hold vg vin_s pm12 vref vdda vss sar_drv
xdm11 bm11 hold vg vin_s pm11 vref vdda vss sar_drv
xdm10 bm10 hold vg vin_s pm10 vref vdda vss sar_drv
xdm9 bm9 hold vg vin_s pm9 vref vdda vss sar_drv
xdm8 bm8 hold vg vin_s pm8 vref vdda vss sar_drv
xdm7 bm7 hold vg vin_s pm7 vref vdda vss sar_drv
xdm6 bm6 hold vg vin_s pm6 vref vdda vss sar_drv
xdm5 bm5 hold vg vin_s pm5 vref vdda vss sar_drv
xdm4 bm4 hold vg vin_s pm4 vref vdda vss sar_drv
xdm3 bm3 hold vg vin_s pm3 vref vdda vss sar_drv
xdm2 bm2 hold vg vin_s pm2 vref vdda vss sar_drv
xdm1 bm1 hold vg vin_s pm1 vref vdda vss sar_drv
xdm0 bm0 hold vg vin_s pm0 vref vdda vss sar_drv

* Sample-only plate, held at ground in conversion
xdsmp vss hold vg vin_s psmp vref vdda vss sar_drv

* LSB DRIVERS
* They never sample, so their sampling switches stay off with hold, vg and the switch bodies at ground.
xdl4 bl4 vss vss vss pl4 vref vdda vss sar_drv
xdl3 bl3 vss vss vss pl3 vref vdda vss sar_drv
xdl2 bl2 vss vss vss pl2 vref vdda vss sar_drv
xdl1 bl1 vss vss vss pl1 vref vdda vss sar_drv
xdl0 bl0 vss vss vss pl0 vref vdda vss sar_drv

* TRIM SWITCHES
xt3 trim3 pt3 dac_lsb vdda vss sar_trimsw
xt2 trim2 pt2 dac_lsb vdda vss sar_trimsw
xt1 trim1 pt1 dac_lsb vdda vss sar_trimsw
xt0 trim0 pt0 dac_lsb vdda vss sar_trimsw

* WIRE ESTIMATES
* Until the macro is drawn, each long net carries 0.2 fF/um of metal 2 over its estimated run. vg, vin_s
* and hold run along the 33 sampling drivers (200 um), rst to the top-plate switches and the bootstrap
* (100 um), smp from the controller's edge (50 um), and each driver bit from its buffer (75 um).
cw_vg vg vss 40f
cw_vin_s vin_s vss 40f
cw_hold hold vss 40f
cw_rst rst vss 20f
cw_smp smp vss 10f
cw_bm30 bm30 vss 15f
cw_bm29 bm29 vss 15f
cw_bm28 bm28 vss 15f
cw_bm27 bm27 vss 15f
cw_bm26 bm26 vss 15f
cw_bm25 bm25 vss 15f
cw_bm24 bm24 vss 15f
cw_bm23 bm23 vss 15f
cw_bm22 bm22 vss 15f
cw_bm21 bm21 vss 15f
cw_bm20 bm20 vss 15f
cw_bm19 bm19 vss 15f
cw_bm18 bm18 vss 15f
cw_bm17 bm17 vss 15f
cw_bm16 bm16 vss 15f
cw_bm15 bm15 vss 15f
cw_bm14 bm14 vss 15f
cw_bm13 bm13 vss 15f
cw_bm12 bm12 vss 15f
cw_bm11 bm11 vss 15f
cw_bm10 bm10 vss 15f
cw_bm9 bm9 vss 15f
cw_bm8 bm8 vss 15f
cw_bm7 bm7 vss 15f
cw_bm6 bm6 vss 15f
cw_bm5 bm5 vss 15f
cw_bm4 bm4 vss 15f
cw_bm3 bm3 vss 15f
cw_bm2 bm2 vss 15f
cw_bm1 bm1 vss 15f
cw_bm0 bm0 vss 15f
cw_bl4 bl4 vss 15f
cw_bl3 bl3 vss 15f
cw_bl2 bl2 vss 15f
cw_bl1 bl1 vss 15f
cw_bl0 bl0 vss 15f

.ends sar_analog
