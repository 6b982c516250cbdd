resistor load
* ---------------------------------------------------------------------------
* resistor.sp : one source driving one resistor
* ---------------------------------------------------------------------------

v1  a  0  1.0
r1  a  0  2.2k

.end
