include of an absent file
* ---------------------------------------------------------------------------
* missing_include.sp : includes a file that does not exist
* ---------------------------------------------------------------------------

.include absent_cell.spice

v1  a  0  1.0
r1  a  0  1k

.end
