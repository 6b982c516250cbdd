foldleak timing {kit} {corner} {cell}
* ---------------------------------------------------------------------------
* timing.sp : one cell, arcs walked by alter and tran
* ---------------------------------------------------------------------------

* ---- models ----
* section {section} of {models}
{section_lines}
.include {netlist}

* ---- corner ----
.temp {temp}
.options {options}

* ---- supplies and wells ----
{supplies}

* ---- inputs, one ramp each ----
{inputs}

* ---- loads ----
{loads}

* ---- three-state output ----
* The hold switch keeps the output at the rail opposite its enabled level until
* the enable edge starts. It lives in this deck alone, because its off resistance
* would add V^2/1e12 to every leakage state.
{three_state}

* ---- cell ----
{instance}

.end
