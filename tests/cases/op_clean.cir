Divider operating point, log case for the fallback count
* ---------------------------------------------------------------------------
* op_clean.cir : an operating point that converges at once
* ---------------------------------------------------------------------------
v1 top 0 1
r1 top mid 1k
r2 mid 0 1k
.control
op
print v(mid)
.endc
.end
