* stoat-sar analog core

.subckt sar_analog vin vref vdda vss ibias rst smp clkc cmp
+ bm30 bm29 bm28 bm27 bm26 bm25 bm24 bm23 bm22 bm21 bm20 bm19 bm18 bm17 bm16 bm15
+ bm14 bm13 bm12 bm11 bm10 bm9 bm8 bm7 bm6 bm5 bm4 bm3 bm2 bm1 bm0
+ bl4 bl3 bl2 bl1 bl0 trim3 trim2 trim1 trim0

* BIAS AND MID-RAIL
xbias ibias nb_cmp nb_vmid vdda vss sar_bias
xvmid vmid nb_vmid vdda vss sar_vmid

* SAMPLING SWITCH
xboot vin vin_s vg smp vdda vss sar_boot

* TOP-PLATE SWITCHES AND COMPARATOR
xtop dac_top dac_lsb cmp_ref vmid rst vdda vss sar_topsw
xcmp dac_top cmp_ref clkc cmp nb_cmp vdda vss sar_cmp

* CAPACITOR ARRAY
xdac dac_top dac_lsb
+ pm30 pm29 pm28 pm27 pm26 pm25 pm24 pm23 pm22 pm21 pm20 pm19 pm18 pm17 pm16 pm15
+ pm14 pm13 pm12 pm11 pm10 pm9 pm8 pm7 pm6 pm5 pm4 pm3 pm2 pm1 pm0
+ psmp pl4 pl3 pl2 pl1 pl0 pt3 pt2 pt1 pt0 vss sar_dac

* MSB DRIVERS
xdm30 bm30 smp vg vin_s pm30 vref vdda vss sar_drv
xdm29 bm29 smp vg vin_s pm29 vref vdda vss sar_drv
xdm28 bm28 smp vg vin_s pm28 vref vdda vss sar_drv
xdm27 bm27 smp vg vin_s pm27 vref vdda vss sar_drv
xdm26 bm26 smp vg vin_s pm26 vref vdda vss sar_drv
xdm25 bm25 smp vg vin_s pm25 vref vdda vss sar_drv
xdm24 bm24 smp vg vin_s pm24 vref vdda vss sar_drv
xdm23 bm23 smp vg vin_s pm23 vref vdda vss sar_drv
xdm22 bm22 smp vg vin_s pm22 vref vdda vss sar_drv
xdm21 bm21 smp vg vin_s pm21 vref vdda vss sar_drv
xdm20 bm20 smp vg vin_s pm20 vref vdda vss sar_drv
xdm19 bm19 smp vg vin_s pm19 vref vdda vss sar_drv
xdm18 bm18 smp vg vin_s pm18 vref vdda vss sar_drv
xdm17 bm17 smp vg vin_s pm17 vref vdda vss sar_drv
xdm16 bm16 smp vg vin_s pm16 vref vdda vss sar_drv
xdm15 bm15 smp vg vin_s pm15 vref vdda vss sar_drv
xdm14 bm14 smp vg vin_s pm14 vref vdda vss sar_drv
xdm13 bm13 smp vg vin_s pm13 vref vdda vss sar_drv
xdm12 bm12 smp vg vin_s pm12 vref vdda vss sar_drv
xdm11 bm11 smp vg vin_s pm11 vref vdda vss sar_drv
xdm10 bm10 smp vg vin_s pm10 vref vdda vss sar_drv
xdm9 bm9 smp vg vin_s pm9 vref vdda vss sar_drv
xdm8 bm8 smp vg vin_s pm8 vref vdda vss sar_drv
xdm7 bm7 smp vg vin_s pm7 vref vdda vss sar_drv
xdm6 bm6 smp vg vin_s pm6 vref vdda vss sar_drv
xdm5 bm5 smp vg vin_s pm5 vref vdda vss sar_drv
xdm4 bm4 smp vg vin_s pm4 vref vdda vss sar_drv
xdm3 bm3 smp vg vin_s pm3 vref vdda vss sar_drv
xdm2 bm2 smp vg vin_s pm2 vref vdda vss sar_drv
xdm1 bm1 smp vg vin_s pm1 vref vdda vss sar_drv
xdm0 bm0 smp vg vin_s pm0 vref vdda vss sar_drv

* Sample-only plate, held at ground in conversion
xdsmp vss smp vg vin_s psmp vref vdda vss sar_drv

* LSB DRIVERS
* They never sample, so their sampling switches stay off with smp and vg at ground.
xdl4 bl4 vss vss vin_s pl4 vref vdda vss sar_drv
xdl3 bl3 vss vss vin_s pl3 vref vdda vss sar_drv
xdl2 bl2 vss vss vin_s pl2 vref vdda vss sar_drv
xdl1 bl1 vss vss vin_s pl1 vref vdda vss sar_drv
xdl0 bl0 vss vss vin_s pl0 vref vdda vss sar_drv

* TRIM SWITCHES
xt3 trim3 pt3 dac_lsb vdda vss sar_trimsw
xt2 trim2 pt2 dac_lsb vdda vss sar_trimsw
xt1 trim1 pt1 dac_lsb vdda vss sar_trimsw
xt0 trim0 pt0 dac_lsb vdda vss sar_trimsw

.ends sar_analog
