foldleak leakage {kit} {corner} {cell}
* ---------------------------------------------------------------------------
* leakage.sp : one cell, states set by alter and solved by op
* ---------------------------------------------------------------------------

* ---- models ----
* section {section} of {models}
* The section's lines are written out, because a .lib line makes ngspice read
* the files of every section (sky130 opens models_fet.spice 19 times).
{section_lines}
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
