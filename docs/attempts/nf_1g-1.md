# nf_1g, attempt 1: the corners closed for NF at 85 C

Row: nf_1g (stretch), noise figure at 1 GHz, at most 3.5 dB at every corner.

What was changed (from the first cut, 03d01c5): the bleed mirror made of one unit finger
(5 um, L 0.3) with matched degeneration (Rb 44 ohm, Rpr 800 ohm of one 400-ohm unit),
so it tracks M2 over the corners and its noise current falls toward 4kT/Rb; Cf's bottom
plate moved onto y, Cy (0.1 pF) on y and the peaking coil from 12 to 22 nH, which turn the
input impedance inductive at the band top and free x's capacitance for M2; M2 from 62 to
70 fingers (6.8 mA, gm2 78 mS at tt); M3 to 12 fingers; Rf from 300 to 305 ohm; Cin from 25
to 29 pF. The drawn gate resistances (R4) and the MIM bottom plates (R3) were in for the
whole attempt.

| Run | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| First cut, schematic (03d01c5) | 3.36 | 4.42 | 2.41 | 2.34 | 4.62 |
| This attempt, schematic with the layout's allowances (40f54d5) | 3.24 | 4.28 | 2.35 | 2.25 | 4.29 |
| This attempt, extraction of the drawn cells (4966d61) | 3.17 | 4.20 | 2.29 | 2.17 | 4.19 |

(nf_1g_db in dB, `signoff sim signoff/libnac.toml ac --corner C --samples 0`, 2026-12-24.)

Why it fell short: at 85 C the F - 1 shares at 1 GHz on the extraction are M2 0.89
(ff_hot), Rf 0.27, M3 0.17, the gate resistances 0.12, M1's residue 0.10, the bleed 0.09:
1.62 in all, against the 1.24 that 3.5 dB allows. M2's share alone, with its noise factor
near 1.7 at L 0.15 and 85 C, needs gm2 of about 92 mS at 85 C to fit; it has 69 mS.
