stoat-sar comparator input offset by a trip-point search

* SUPPLY AND BIAS
vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd}
ibias vdda ibias 100n
xbias ibias nb_cmp nb_vmid vdda 0 sar_bias

* CLOCK
* The clock starts high (latch in reset) and falls at 417 ns, so each run decides twice at 1.2 MHz.
vclk clk_in 0 pulse({vdd} 0 414.7n 2n 2n 414.7n 833.3n)
xbclk clk_in 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_4

* INPUTS AND THEIR LOADS
* 50 kOhm sources recover from kickback within the reset phase and leave the inputs floating during the
* nanoseconds of regeneration, as in the macro.
vcm cm 0 {vdd/2}
vdiff drive_p cm 0
rp drive_p inp 50k
rn cm inn 50k
xcdac1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac4 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac5 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac6 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac7 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac8 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac9 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac10 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xcdac11 inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xchold1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xchold2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xchold3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1
xchold4 inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1 m=1

* COMPARATOR
xcmp inp inn clkc out nb_cmp vdda 0 sar_cmp
xbout out 0 0 vddd vddd out_load sky130_fd_sc_hd__buf_1

.options klu

* TRIP-POINT SEARCH
* Each trial is a fresh run from the operating point at one input difference, read after the second decision.
* Both ends of the range are tried first, so an offset outside it leaves offset_mv unprinted. The search keeps
* its state in shell variables, because every tran starts a new plot and vectors stay behind in the old one.
.control
set low = -0.1
set high = 0.1
set found = 1

alter vdiff dc = $low
tran 1n 1.75u
let decision = v(out)[length(v(out)) - 1] / v(vdda)[0]
if decision > 0.5
  set found = 0
end
alter vdiff dc = $high
tran 1n 1.75u
let decision = v(out)[length(v(out)) - 1] / v(vdda)[0]
if decision < 0.5
  set found = 0
end

set trial = 0
while $trial < 15
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 1n 1.75u
  let decision = v(out)[length(v(out)) - 1] / v(vdda)[0]
  if decision > 0.5
    set high = $middle
  else
    set low = $middle
  end
  let next = $trial + 1
  set trial = "$&next"
end

if $found = 1
  let offset_mv = 500 * ($low + $high)
  print offset_mv
else
  echo "cmp_offset: the trip point lies outside -100 to 100 mV"
end
.endc
.end
