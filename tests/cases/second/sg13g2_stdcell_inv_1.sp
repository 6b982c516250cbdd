second simulation of sg13g2_inv_1, A high, at typ_1p20V_125C
* ---------------------------------------------------------------------------
* sg13g2_stdcell_inv_1.sp : hand-written deck, apart from the worker's
* ---------------------------------------------------------------------------

* ---- models ----
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- corner ----
.temp 125
.options gmin=1e-18 abstol=1e-16 vntol=1e-9 itl1=1000

* ---- sources ----
vdd   pwr   0  1.2
vss   vss   0  0
vin   in    0  1.2

* ---- cell ----
x1  out in pwr vss  sg13g2_inv_1

.control
set numdgt=12
op
print vdd#branch vin#branch
.endc
.end
