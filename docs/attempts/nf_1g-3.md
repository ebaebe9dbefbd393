# nf_1g, attempt 3: M1 and M2 at half the current density

Row: nf_1g (stretch), at most 3.5 dB at every corner.

What was changed (on attempt 1's schematic, 40f54d5, with the layout's allowances): the
bias reference MNR and its cascode MNRc from one to two fingers (7.7 uA/um instead of 15),
so that M1 and M2 (which share x as their gate) run at a higher gm/Id: M1 and M1c 54
fingers, M2 120 fingers, M2r and M2rc 4 fingers.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nf_1g_db | 3.38 | 4.42 | 2.43 | 2.32 | 4.51 |
| nf_max_db (row nf) | 4.29 | 5.31 | 3.23 | 2.95 | 5.47 |
| s11_max_db (row s11) | -6.31 | -6.55 | -6.37 | -7.04 | -6.19 |
| idd_ma | 8.78 | 8.78 | 8.78 | 8.88 | 8.97 |

(`signoff sim signoff/libnac.toml ac --corner C --samples 0` on a scratch copy of the
project with the three schematics edited, 2026-12-24.)

Why it fell short: the wider devices nearly doubled the capacitance on x; S11 and the NF at
2.4 GHz broke their rows at every corner, and the 1 GHz figure did not improve: at half the
density M2 carries 6.0 mA (120 fingers) against 6.8, so its gm rose little, and M1 at 2.7 mA
left more of its noise uncancelled. Not kept.

## The row after three attempts

By analysis it is out of reach within the supply row: at 85 C, with Rf bounded by the
1 GHz gain (at most 20 dB at ss_cold, so that the code stays inside the ladder), Rf's share
is 0.25-0.27 and M3's at least 0.14; 3.5 dB leaves M2 about 0.64, which needs gm2 near
92 mS at 85 C, about 9 mA in M2 and 13 mA in all: 23 mW at tt against the 20 mW row. The
row stays on signoff/pending with its best figure (attempt 1 on the extraction: 4.20 dB at
ss_hot, 4.19 dB at ff_hot), for the specification's owner to mark out of reach.
