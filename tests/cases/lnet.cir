* Resistive L network: series R1 = 10 ohm from a to b, shunt R2 = 20 ohm at b. Its noise
* parameters in closed form (en = e1 + R1 i2, in = i2; T the resistors' temperature):
* Rn = (T/T0) R1 (R1 + R2) / R2 = 15 ohm at T0, Zopt = sqrt(R1 (R1 + R2)) = 17.32 ohm
* (real, at every T), Fmin = 1 + 2 Rn (1/Zopt + 1/(R1 + R2)) = 3.732 at T0.
.subckt lnet a b
r1 a b 10
r2 b 0 20
.ends lnet
