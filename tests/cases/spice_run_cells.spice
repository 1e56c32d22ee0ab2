.subckt rc_low in out
r1 in out 1k
c1 out 0 1n
.ends
