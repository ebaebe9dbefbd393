* 6 dB pi pad from E96 values (exact: shunt 150.5, series 37.35 ohm): slightly off 50 ohm,
* so that S11 is small but not zero and 20 log10 |S11| stays finite.
.subckt pi6db a b
rsa a 0 150
rser a b 37.4
rsb b 0 150
.ends pi6db
