foldleak leakage {kit} {corner} {cell}
* ---------------------------------------------------------------------------
* leakage.sp : one cell, states set by alter and solved by op
* ---------------------------------------------------------------------------

* ---- models ----
.lib {models} {section}
.include {netlist}

* ---- corner ----
.temp {temp}
.options {options}

* ---- supplies and wells ----
{supplies}

* ---- inputs ----
{inputs}

* ---- cell ----
{instance}

.end
