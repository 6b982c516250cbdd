foldleak design {kit} {corner} {design} {vector}
* ---------------------------------------------------------------------------
* design.sp : mapped design flattened to the kit's cells, one batch op
* ---------------------------------------------------------------------------

* ---- models ----
.lib {models} {section}
{netlists}

* ---- corner ----
.temp {temp}
.options {options}

* ---- supplies and wells ----
{supplies}

* ---- inputs ----
{inputs}

* ---- instances ----
{instances}

* ---- starting points ----
{nodesets}

* ---- solve ----
* Currents are printed at 16 digits, so that the parser reads them exactly.
.control
set numdgt=15
op
{prints}
.endc

.end
