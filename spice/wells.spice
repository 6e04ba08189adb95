* The kit's p-well to deep n-well diode without series resistance, wrapped as the combined library wraps its
* diodes. Its junction multipliers come from the combined library's own parameters, so that corners and
* mismatch follow it.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/3.8945e-4}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor anode cathode area=1 perim=1
dwell anode cathode sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends
