second simulation of sky130_fd_sc_hd__inv_1, A high, at tt_n40C_1v80
* ---------------------------------------------------------------------------
* sky130_fd_sc_hd_inv_1.sp : hand-written deck, apart from the worker's
* ---------------------------------------------------------------------------

* ---- models ----
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- corner ----
.temp -40
.options gmin=1e-18 abstol=1e-18 vntol=1e-9 itl1=1000

* ---- sources ----
vpwr  pwr   0  1.8
vgnd  vgnd  0  0
vpb   nw    0  1.8
vnb   pw    0  0
vin   in    0  1.8

* ---- cell ----
x1  in vgnd pw nw pwr out  sky130_fd_sc_hd__inv_1

.control
set numdgt=12
op
print vpwr#branch vpb#branch vin#branch
.endc
.end
