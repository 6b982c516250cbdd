second simulation of sg13g2_ebufn_2, A rising to Z rising with TE_B low, at typ_1p20V_25C
* ---------------------------------------------------------------------------
* sg13g2_stdcell_ebufn_2_timing.sp : hand-written ramp deck, apart from the worker's
* ---------------------------------------------------------------------------

* ---- models ----
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- corner ----
.temp 25
.options gmin=1e-18 abstol=1e-15 vntol=1e-9 itl1=1000

* ---- sources ----
* A ramps from rail to rail in {RAMP}, which is the 20 % to 80 % slew over 0.6;
* TE_B low enables the driver
vdd   pwr   0  1.2
vss   vss   0  0
va    a     0  pwl 0 0 100p 0 {END} 1.2
vte   te_b  0  0

* ---- cell and load ----
* {LOAD} is the external capacitor alone: the table's index less Z's own capacitance
x1    z a te_b pwr vss  sg13g2_ebufn_2
cl    z     0  {LOAD}

.control
tran 1p {STOP} 0 1p
meas tran input  when v(a)=0.6 rise=1
meas tran output when v(z)=0.6 rise=1
let delay = output - input
print delay
.endc
.end
