foldleak oracle {kit} {corner} {cell}
* ---------------------------------------------------------------------------
* oracle.sp : one cell instance per state, one batch op
* ---------------------------------------------------------------------------

* ---- models ----
.lib {models} {section}
.include {netlist}

* ---- corner ----
.temp {temp}
.options {options}

* ---- states ----
{states}

* ---- solve ----
* Currents are printed at 16 digits, so that the parser reads them exactly.
.control
set numdgt=15
op
{prints}
.endc

.end
