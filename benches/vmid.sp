stoat-sar vmid against half the supply with its bias mirror

* SUPPLY AND BIAS
vsupply vdda 0 {vdd}
ibias vdda ibias 100n
xbias ibias nb_cmp nb_vmid vdda 0 sar_bias

* MID-RAIL FOLLOWER
xvmid vmid nb_vmid vdda 0 sar_vmid

* SETTLED LEVEL
* The run starts from the operating point, and the drift over its second half shows that it has settled.
.options klu
.tran 10n 10u
.meas tran vmid_early find v(vmid) at=5u
.meas tran vmid_v find v(vmid) at=10u
.meas tran drift_mv param='1000 * abs(vmid_v - vmid_early)'
.meas tran err_v param='abs(vmid_v - vdd / 2)'
.end
