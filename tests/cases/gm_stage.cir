* Non-reciprocal two-port: an inverting transconductor with shunt feedback.
* Y11 = 1/R1 + 1/Rf, Y12 = -1/Rf, Y21 = gm - 1/Rf, Y22 = 1/Rf + 1/R2 + jwC2,
* so S21 differs from S12 and a port swap shows in the transmissions.
.subckt gm_stage a b
r1 a 0 100
rf a b 500
gm b 0 a 0 40m
r2 b 0 200
c2 b 0 1p
.ends gm_stage
