* Asymmetric, lossy, reciprocal two-port: series R, shunt R, series C.
* S11 differs from S22, so a port swap shows in the reflections.
.subckt rc_asym a b
rser a m 30
rsh m 0 100
cser m b 2p
.ends rc_asym
