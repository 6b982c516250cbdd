loop of two sources
* ---------------------------------------------------------------------------
* source_loop.sp : two unequal sources across one node
* ---------------------------------------------------------------------------

v1  a  0  1.0
v2  a  0  2.0
r1  a  0  1k

.end
