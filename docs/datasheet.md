# Libnac datasheet (first cut, schematic)

Wideband noise-cancelling LNA with gain self-test, SKY130, 1.62-1.98 V, -40 to 85 C.
Figures: `signoff run signoff/libnac.toml`, 2026-12-23, on the schematic netlists with wire
loads (nothing is drawn yet). Corners: tt 1.8 V 27 C; ss_hot 1.62 V 85 C; ss_cold 1.62 V
-40 C; ff_cold 1.98 V -40 C. Mismatch: 30 seeded samples at tt.

![gain, NF and S11 over the band at the four corners](ac_corners.png)

(docs/ac_corners.png, made by `python3 docs/plot_ac.py` from that run's ac bench.)

## Ports (libnac)

| Port | Direction | What |
|---|---|---|
| rfin | in | 50-ohm RF input, AC-coupled inside (Cin 25 pF) |
| out | out | to the mixer input (300 fF); DC 0.58-1.13 V over corners |
| ibias | in | 100 uA from VDD into the pin; the pin sits near 1.3 V |
| cmp_clk, sel0..sel15 | in | from gain_seq: comparator strobe, one-hot tap select |
| cmp | out | comparator decision, 1 when the detector is above the selected tap |
| vdd, vss | supply | 1.62-1.98 V |

gain_seq (rtl/gain_seq.sv): clk (20 MHz), rst_n, start, cmp in; sel[15:0], cmp_clk,
code[3:0], done out. Code k reads as a gain of 6.5 + k dB; done rises 750 ns after the
start edge.

## Figures

| Figure | tt | Worst (corner) | Limit |
|---|---|---|---|
| Gain, least over 0.4-2.4 GHz | 16.5 dB | 15.6 dB (ss_hot) | at least 11 dB |
| Gain at 1 GHz | 18.0 dB | 17.7-19.4 dB | (ladder range 6-21 dB) |
| NF, most over the band | 3.6 dB | 4.7 dB (ss_hot) | at most 5 dB |
| NF at 1 GHz | 3.4 dB | 4.4 dB (ss_hot) | stretch: 3.5 dB |
| S11, most over the band | -10.4 dB | -9.8 dB (ff_cold) | at most -8 dB |
| Gain ripple | 1.8 dB | 2.5 dB (ss_hot) | stretch: 2 dB |
| Rollett K, least 10 MHz-10 GHz | 3.9 | 3.5 (ff_cold) | above 1 |
| Supply power (with the 100 uA bias) | 18.0 mW | | at most 20 mW at tt |
| Self-test code error | 0.47 dB | 0.66 dB (mismatch sample) | within 2 dB |
| Capacitance shown at x, 2.4 GHz | 0.87 pF | 0.95 pF (ff_cold) | budget 0.85 pF |

Supply current 10.0 mA at tt: M1 3.5 mA, M2 6.2 mA (M3 2.6 mA plus the bleed 3.6 mA),
bias and test path about 0.3 mA.

## Noise at 1 GHz, tt (shares of the source's noise; F - 1 = 1.17)

M2 0.73, Rf 0.19, M3 0.10, bleed with its mirror 0.09, M1 after cancellation 0.04.
