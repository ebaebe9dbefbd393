# Libnac datasheet (core drawn, extracted)

Wideband noise-cancelling LNA with gain self-test, SKY130, 1.62-1.98 V, -40 to 85 C.
Figures: `signoff run signoff/libnac.toml` and `signoff run signoff/core.toml`, 2026-12-24,
on 4966d61 (build/signoff/libnac, build/signoff/core), unless a line names another run.
lna_match and lna_cancel are simulated from their extraction (capacitance only; the gate
resistances of the drawn fingers in spice/lna.spice), lna_bias and the test path from
their schematics with wire loads. Corners: tt 1.8 V 27 C; ss_hot 1.62 V 85 C; ss_cold
1.62 V -40 C; ff_cold 1.98 V -40 C; ff_hot 1.98 V 85 C. Mismatch: 30 seeded samples at tt.

![gain, NF and S11 over the band at the five corners](ac_corners.png)

(docs/ac_corners.png, made by `python3 docs/plot_ac.py` from that run's ac bench.)

## Ports (libnac)

| Port | Direction | What |
|---|---|---|
| rfin | in | 50-ohm RF input, AC-coupled inside (Cin 29 pF) |
| out | out | to the mixer input (300 fF); DC 0.57 V (ss_cold) to 1.14 V (ff_hot), the operating point of a scratch deck of lna on the schematic, 2026-12-24 |
| ibias | in | 100 uA from VDD into the pin; the pin sits near 1.3 V (first cut's operating point, 2026-12-23; lna_bias unchanged) |
| cmp_clk, sel0..sel15 | in | from gain_seq: comparator strobe, one-hot tap select |
| cmp | out | comparator decision, 1 when the detector is above the selected tap |
| vdd, vss | supply | 1.62-1.98 V |

The peaking coil is outside the core: 22 nH with Q 8 at 2.4 GHz (41.5 ohm in series), from
vdd to lna_match's pin ld.

gain_seq (rtl/gain_seq.sv): clk (20 MHz), rst_n, start, cmp in; sel[15:0], cmp_clk,
code[3:0], done out. Code k reads as a gain of 6.5 + k dB; done rises 750 ns after the
start edge (seq_rtl, rtl/gain_seq_tb.sv).

## Figures

| Figure | tt | Worst (corner) | Limit |
|---|---|---|---|
| Gain, least over 0.4-2.4 GHz | 17.5 dB | 15.5 dB (ff_hot) | at least 11 dB |
| Gain at 1 GHz | 18.5 dB | 16.6-19.8 dB | (ladder range 6-21 dB) |
| NF, most over the band | 3.5 dB | 4.6 dB (ff_hot) | at most 5 dB |
| NF at 1 GHz | 3.2 dB | 4.2 dB (ss_hot) | stretch: 3.5 dB (missed, pending) |
| S11, most over the band | -10.9 dB | -10.1 dB (ff_hot) | at most -8 dB |
| Gain ripple | 1.3 dB | 1.7 dB (ss_hot) | stretch: 2 dB |
| Rollett K, least 10 MHz-10 GHz | 5.3 | 4.6 (ff_cold) | above 1 |
| Supply power (with the 100 uA bias) | 19.5 mW | | at most 20 mW at tt |
| Self-test code error | 0.02 dB | 0.72 dB (ss_cold); 1.02 dB (mismatch sample 21) | within 2 dB |
| Capacitance shown at x, 2.4 GHz | 0.63 pF | 0.76 pF (ff_hot) | budget 0.85 pF |

Supply current 10.9 mA at tt: M1 3.5 mA, M2 6.8 mA (M3 about 3.0 mA plus the bleed
3.7 mA), bias, the bleed's reference and the test path about 0.6 mA.

## Noise at 1 GHz (shares of F - 1, measure.shares)

| Corner | F - 1 | M2 | Rf | M3 | gate resistances | M1 after cancellation | bleed and mirror | M2c | rest |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.07 | 0.54 | 0.20 | 0.09 | 0.09 | 0.09 | 0.05 | 0.01 | 0.01 |
| ff_hot | 1.62 | 0.83 | 0.27 | 0.17 | 0.12 | 0.11 | 0.09 | 0.03 | 0.02 |

## The drawn core

Layout scripts layout/lna_match.tcl and layout/lna_cancel.tcl (Magic, the kit's device
generators), built by `make gds`; DRC, LVS and extraction by `signoff run
signoff/core.toml`: SIGNOFF PASS.

| Cell | Size | Area |
|---|---|---|
| lna_match | 160.5 x 209.0 um | 33,544 um2 |
| lna_cancel | 84.0 x 70.2 um | 5,897 um2 |

![lna_match](layout_lna_match.png)

![lna_cancel](layout_lna_cancel.png)

(docs/layout_*.png, made by `klayout -zz -r docs/plot_layout.py` from build/gds after
`make gds`.) lna_cancel abuts lna_match's east edge, its bottom 112 um up, so that x, y and
vbc meet across the edge; their routes and vbn's 45 um run are wire loads in
spice/lna.spice.

The drawn stages alone (benches/stages.sp, ideal bias), 1 GHz gain into 300 fF: 16.06 dB
(ff_hot) to 19.39 dB (ss_cold), row 11 dB (signoff/core.toml).

## Extraction against schematic

`signoff sim signoff/libnac.toml ac --corner C --samples 0` on the schematic without wire
loads (`--schematic`, 4966d61) and with the layout's allowances as wire loads (plates,
routes, 40f54d5), against the extraction of the sign-off run above.

| Corner | gain_min_db: schematic / allowances / extracted | nf_max_db | s11_max_db | cx_pf |
|---|---|---|---|---|
| tt | 17.61 / 17.63 / 17.48 | 3.41 / 3.56 / 3.54 | -12.29 / -12.17 / -10.92 | 0.48 / 0.58 / 0.63 |
| ss_hot | 16.67 / 16.74 / 16.60 | 4.45 / 4.58 / 4.56 | -12.61 / -12.42 / -10.97 | 0.40 / 0.54 / 0.59 |
| ss_cold | 19.01 / 19.00 / 18.81 | 2.50 / 2.62 / 2.62 | -13.74 / -13.08 / -11.15 | 0.28 / 0.47 / 0.54 |
| ff_cold | 18.43 / 18.54 / 18.47 | 2.51 / 2.53 / 2.45 | -11.76 / -12.03 / -12.29 | 0.59 / 0.58 / 0.61 |
| ff_hot | 15.58 / 15.59 / 15.48 | 4.48 / 4.65 / 4.60 | -10.65 / -10.62 / -10.06 | 0.70 / 0.74 / 0.76 |

The extraction draws 0.17 mA more at tt than the schematic (failure note 47) and reads its
MIMs about 4.5 % high (failure note 48).
