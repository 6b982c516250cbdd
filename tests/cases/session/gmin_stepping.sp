diode stack solved by stepping
* ---------------------------------------------------------------------------
* gmin_stepping.sp : noopiter sends op straight to gmin stepping
* ---------------------------------------------------------------------------

.model  dx  d  is=1e-14  n=1
.options noopiter

v1  a  0  5
r1  a  b  10
d1  b  c  dx
d2  c  0  dx

.end
