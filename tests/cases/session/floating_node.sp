node without a dc path
* ---------------------------------------------------------------------------
* floating_node.sp : node b reaches the rest through capacitors only
* ---------------------------------------------------------------------------

v1  a  0  1.0
c1  a  b  1p
r1  b  c  1k
c2  c  0  1p

.end
