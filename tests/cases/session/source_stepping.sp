diode stack solved by stepping
* ---------------------------------------------------------------------------
* source_stepping.sp : noopiter without gmin steps leaves source stepping
* ---------------------------------------------------------------------------

.model  dx  d  is=1e-14  n=1
.options noopiter gminsteps=0

v1  a  0  5
r1  a  b  10
d1  b  c  dx
d2  c  0  dx

.end
