# nf_1g, attempt 2: more current in M2, less in M1

Row: nf_1g (stretch), at most 3.5 dB at every corner.

What was changed (on attempt 1's schematic, 40f54d5, with the layout's allowances): M2
from 70 to 80 fingers (7.7 mA) and M3 from 12 to 14 fingers to keep the cancellation, paid
for by M1 from 35 to 30 fingers with RL from 200 to about 255 ohm (L 3.2 um) so that Rin
stays near 50 ohm.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nf_1g_db | 3.09 | 4.06 | 2.26 | 2.14 | 4.09 |
| nf_max_db (row nf) | 3.65 | 4.66 | 2.71 | 2.49 | 4.73 |
| s11_max_db (row s11) | -9.42 | -9.58 | -9.91 | -10.45 | -8.52 |
| idd_ma | 11.07 | 11.13 | 11.19 | 11.02 | 11.17 |

(`signoff sim signoff/libnac.toml ac --corner C --samples 0` on a scratch copy of the
project with the two schematics edited, 2026-12-24.)

Why it fell short: 0.2 dB at 1 GHz for 0.35 mA more, with the supply at 11.07 mA (about
19.9 mW with the test path, against the 20 mW row at tt) and no room left; M2's larger gate
capacitance took S11 at ff_hot to -8.5 dB and the band's NF up by 0.08 dB. Not kept.
