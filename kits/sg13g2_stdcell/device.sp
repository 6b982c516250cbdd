foldleak device {kit} {corner} {title}
* ---------------------------------------------------------------------------
* device.sp : reference devices of the static power fit
* ---------------------------------------------------------------------------

* ---- models ----
* section {section} of {models}
{section_lines}

* ---- corner ----
.temp {temp}
.options {options}

* ---- devices ----
{devices}

* ---- analysis ----
* print gives 15 digits and wrdata 16, so that the parser reads the values exactly.
.control
set numdgt=15
set wr_singlescale
set wr_vecnames
{analysis}
.endc

.end
