# Libnac review table

The project's own review table. It holds each finding of the design review of the plan (DR1
to DR9), each case of the second review, and each finding of the review of the first cut
(R1 to R7), with the run or test that shows it and what it showed.

Unless a line names another run, figures are from `signoff run signoff/libnac.toml` on
2026-12-24, on 649eb7c (build/signoff/libnac), verdict SIGNOFF PASS, and from `signoff run
signoff/core.toml` on 4966d61 (build/signoff/core; the layouts are unchanged since). The runs
covered five corners and 30 mismatch samples at tt. lna_match and lna_cancel were simulated
from their extraction (capacitance only); lna_bias and the test path from their schematics
with wire loads. The bench figures of DR1 to DR9 and R1 to R5 are the same in both runs of
the libnac configuration (4966d61, 649eb7c): the model, the flow and the sequencer's reset
synchroniser came in between, and none of them changed the transistor benches' figures.

## Design review (DR1-DR9)

| ID | Run or test | What it showed |
|---|---|---|
| DR1 | selftest prints i3_mod, M3's peak signal current over its mean (through Vd3, M3's drain port), at 400-500 ns under the -27 dBm tone, at each corner and sample | tt 0.26; ss_hot 0.23, ss_cold 0.24, ff_cold 0.28, ff_hot 0.23; 30 samples 0.24-0.29: under the 0.35 budget. I3 is about 3.0 mA at tt (M2 6.8 mA, bleed 3.7 mA; operating point of a scratch deck of lna on the schematic, 2026-12-24). The model bench's compression run at 1.5 GHz gives the transistors' 1 dB point at each corner: -11.02 dBm at tt, -9.64 to -15.59 dBm over the corners (ss_cold lowest). That is 16 dB or more above the -27 dBm test tone at tt and 11.4 dB above it at ss_cold. |
| DR2 | ac: measure.shares groups the one-point .noise at 1 GHz by nets; share_bleed is every device on a net of the bleed and its mirror (Mb, Rb, Mpr, Rpr, Mls, M2r, M2rc, Rls, Rbf) | share_bleed 0.046 at tt (F - 1 = 1.07), 0.084 at ss_hot, 0.089 at ff_hot: under the 0.15 budget at every corner (the first cut read 0.24 at ff_hot, R2). |
| DR3 | selftest prints zero_mv = vpk - vrep at the operating point, before the tone, at each corner and sample | tt -0.03 mV; ss_hot -0.12, ss_cold -0.11, ff_cold +0.01, ff_hot -0.00: within 1 mV. Under mismatch the pair's zero spreads -2.6 to +3.2 mV over the 30 samples (sigma 1.46 mV): the random part of the pair, see the budget lines below. |
| DR4 | selftest prints kick_mv, the most differential step of vpk - vtap in the 5 ns after each strobe | tt 0.59 mV; ss_hot 0.45, ss_cold 0.51, ff_cold 0.84, ff_hot 0.69; 30 samples 0.54-0.83: within the 1 mV budget everywhere (the first cut read 1.002 mV at ff_cold). sel changes one full cycle before each strobe (seq_rtl: failures = 0). |
| DR5 | ac prints s11_max_db and where, and cx_pf, the capacitance that x shows at 2.4 GHz | s11_max_db -10.9 dB at tt, worst -10.06 dB at ff_hot (2.4 GHz), row -8 dB; cx_pf 0.54-0.76 pF over the corners (0.63 at tt), under the 0.85 pF budget. The Miller and plate capacitance is still there: y's capacitive load above the coil's peak turns the input impedance inductive at the band top (failure note 31). |
| DR6 | ac prints gain_2g4_db and gain_ripple_db at every corner | 2.4 GHz gain 17.5 dB at tt, 15.5 dB at ff_hot (row 11 dB); ripple 1.30 dB at tt, at most 1.71 dB (ss_hot): the stretch row gain_ripple is met at every corner. |
| DR7 | sp prints idd_ma beside ac's (both ports through 1 F DC blocks) | equal in both benches at every corner (10.89 mA at tt, 10.73-11.23 mA over the corners). |
| DR8 | selftest prints ripple_mv, vpk's peak to peak over the 2 ns before each strobe | tt 0.62 mV; ss_hot 0.50, ss_cold 0.58, ff_cold 0.77, ff_hot 0.60; 30 samples 0.54-0.73: within 1 mV. |
| DR9 | gain_code at the five corners and gain_code_mismatch over 30 samples | code_error_db 0.02 dB at tt, 0.02-0.72 dB over the corners (ss_cold worst, code 14 for 19.78 dB); 30 samples 0.005-1.02 dB (sample 21 worst): within 2 dB with no trim. |

## Second review of the plan

| Case | Run or test | What it showed |
|---|---|---|
| 1. code_error_db and gain_error_db must be magnitudes | tests/test_figures.py: code 7 against a 17 dB gain gives 3.5 dB; a model 3 dB below the transistors gives 3.0 dB; tests/test_post.py runs measure.selftest on a written selftest.txt with code 7 | The case held for the plan (a signed error would have passed). Fixed: measure.figures.code_error_db and gain_error_db are absolute values; the selftest bench's figure comes from it. |
| 2. The model's cubic fit must use the complex fundamental and the magnitude of complex a3 | tests/test_lna_model.py: single tones on a known cubic with a3 at 180 and at 90 degrees to a1 (through a delay line); the model bench's fit at every corner | The fit returns complex a1 and a3, and the intercept counts abs(a3): with a3 at 90 degrees the test recovers abs(a3) within 1 % and the phase within 1 degree, where a fit of magnitudes alone would read almost no compression. On the transistors a3 sits at -139 to -157 degrees to a1 at 1.5 GHz (tt -146), so a3 is partly out of phase and the magnitude counts in full. |

## Review of the first cut (R1-R7)

| ID | Run or test | What it showed |
|---|---|---|
| R1 | every row at ff_hot, the fifth locked corner, in `signoff run` | ff_hot is now the worst corner of four rows: gain 15.48 dB (row 11), NF 4.60 dB (row 5), S11 -10.06 dB (row -8), and the drawn stages' own gain 16.06 dB (core). On the first cut it read 14.48, 4.87 and -9.11 (`signoff sim signoff/libnac.toml ac --corner ff_hot`, 03d01c5). |
| R2 | measure.shares at ff_hot and ss_hot, 1 GHz, before (first cut, 03d01c5, its ac bench run with today's net-grouped measure.shares) and after (this run, extraction) | ff_hot: F - 1 1.89 -> 1.62 (M2 1.13 -> 0.83, bleed 0.24 -> 0.09, M3 0.20 -> 0.17, Rf 0.24 -> 0.27, M1's residue 0.04 -> 0.11, gate resistances 0 -> 0.12, M2c 0.03 -> 0.03); ss_hot: 1.77 -> 1.63 (M2 1.17 -> 0.89, bleed 0.13 -> 0.08, M3 0.16 -> 0.14, Rf 0.23 -> 0.26, M1 0.05 -> 0.10, gate resistances 0 -> 0.12). NF over the band at 85 C: 4.87 -> 4.60 dB (ff_hot), 4.68 -> 4.56 dB (ss_hot), with the gate resistances and every plate now in. The schematic aim of 4.5 dB was reached by the schematic without wire loads (4.48 dB at ff_hot, `signoff sim ... ac --schematic`) and missed by 0.1 dB with the layout's allowances and on the extraction. |
| R3 | cx_pf and s11 at ff_hot on the schematic with the plates as wire loads (40f54d5), then on the extraction | Schematic with Cin's 0.21 pF on rfin and Cf's 0.11 pF on y: S11 -10.62 dB, cx_pf 0.74 pF at ff_hot; extraction (rfin 0.231 pF, y 0.130 pF, x 0.041 pF in lna_match and 0.040 pF to vss in lna_cancel): S11 -10.06 dB, cx_pf 0.76 pF. Cf's bottom plate faces y (y-Cf-Rf-x), where it helps S11 (failure note 31). |
| R4 | nf at ff_hot with the drawn gate resistances in spice/lna.spice (Rg2 3.6, Rg3 10.5, Rg2c 6.7 ohm, from layout/lna_cancel.tcl's fingers, both-end contacts and bars); measure.shares prints share_rg | share_rg 0.12 of F - 1 at ff_hot and ss_hot, 0.09 at tt (nearly all M2's); NF 4.60 dB at ff_hot with it. M2's gates are contacted at both ends with two contacts per end (one end only would give 11.8 ohm, +0.28 on F - 1). |
| R5 | ac and selftest at every corner on the extraction; tests/test_shares.py on a stored noise print of the extracted cells | The ac post and the selftest bench run at every corner on the extraction (one device per finger, layout names): I3 comes through Vd3 on lna_cancel's port d3, the shares from the devices' nets. The stored print (tests/cases/extracted_shares_1g.txt), read against a fresh `signoff extract` of the same layouts, groups into shares that sum to the F - 1 of measure.ac's nf_1g_db within 0.1 %. |
| R6 | The model bench at every corner prints IM3's slope over the row's tones and the model's 1 dB point beside the transistors'; a3 is fitted at 0.4, 1.5 and 2.4 GHz; `make iip3-sweep` sweeps -45 to -5 dBm and steps the tone pair over the band | IM3's slope over the row's tones (25 to 35 dB below the intercept) is 3.04 to 3.13 (3 within 0.2). The model's 1 dB point against the transistors' is tt -11.00/-11.02, ss_hot -13.51/-13.54, ss_cold -15.58/-15.59, ff_cold -10.40/-10.43 and ff_hot -9.57/-9.64 dBm (within 0.07 dB). a3 stays complex as fitted (-139 to -157 degrees to a1 at 1.5 GHz). Two saturating terms hold the top of the sweep: a limiter with no cubic term, fitted through the 1 dB point, and a bound on the cube's argument, fitted through the transistors' compression at -3 dBm. By the fit's describing function (comp_dev_max_db, the most that the model's compression departs from any transistor run at 1.5 GHz, -42 to -3 dBm), the model follows the transistors within 0.04 dB at tt, 0.13 dB at ff_cold and 0.35 dB at ff_hot. At ss_hot and ss_cold it is within 0.72 and 0.76 dB, at the top of the run, where the two terms cannot meet both points. In the sweep the fundamental saturates without turning back (docs/iip3_sweep.png). Over the band the model's IIP3 at -27 dBm runs from +1.9 to -1.1 dBm, beside the transistors' cubic intercepts of +2.6, +0.6 and -1.4 dBm at 0.4, 1.5 and 2.4 GHz. |
| R7 | seq_flow: rtl/gain_seq_tb.sv on the routed netlist with the flow's SDF at the slow and fast corners; seq_rtl on the RTL | In a working run of seq_flow's gate-level step with the old tolerances (2026-12-24, during the change; not repeated on the final tree) the routed netlist gave 104 failures (slow) and 103 (fast): sel changed less than a whole cycle before every strobe, and the 0.1 ns and 1 ns reset checks failed. A zero-delay gate run gave 0, and checks no timing. The new tolerances come from the analog side's needs: outputs reset within 5 ns, sel settled at least 45 ns before each strobe, no sel change in the first 40 ns of cmp_clk high. With them gate_failures_slow and gate_failures_fast are 0, and seq_rtl is 0. Icarus evaluates no timing checks; setup, hold, recovery and removal are OpenSTA's (slacks in the table below). |

## The model against the transistors

IIP3 at 1.5 GHz (dBm). The model's figure is two tones on the model (the iip3 row). The
transistors' cubic intercept is (4/3)abs(a1/a3) from their compression run. The transistors'
two tones come from bench iip3_tran, at tt only, at the model bench's three levels.

| Corner | Model, two tones | Transistors, cubic intercept | Transistors, two tones | Model's 1 GHz gain error |
|---|---|---|---|---|
| tt | +0.16 | +0.56 | -0.00 (IM3 slope 3.14) | 0.002 dB |
| ss_hot | -3.22 | -2.69 | not run | 0.005 dB |
| ss_cold | -5.83 | -5.53 | not run | 0.001 dB |
| ff_cold | +0.75 | +0.99 | not run | 0.004 dB |
| ff_hot | +0.96 | +1.74 | not run | 0.003 dB |

At tt the model reads 0.17 dB above the transistors' own two tones (row iip3_tran: at most
1 dB). Both read below the cubic intercept, because the fifth order is already felt at the
top level, 25 dB below it.

tests/test_lna_model.py checks the following:
- the compiled model's .ac equals the model's equations in measure.lna_model to 1e-6;
- a known cubic's intercept and IM3 slope read back, by single tones and by two tones;
- the third-order weights put the model's a3 on the targets at all three frequencies.

## Budgets of the architecture (left the pending list)

| Budget | Now | Row it serves, margin at the worst corner, and why it no longer binds |
|---|---|---|
| out headroom, out at least 0.65 V at ss_cold | out 0.57 V at ss_cold on the schematic (40f54d5, `signoff sim ... ac --corner ss_cold`): M2 VDS 0.28 V (Vdsat 0.09 V), M2c VDS 0.27 V (Vdsat 0.11 V) | Serves gain and nf: both devices stay saturated with 0.16-0.19 V to spare, gain at ss_cold 18.8 dB (row 11), NF 2.6 dB (row 5). The budget assumed 0.3 V for each device's VDS; the simulated Vdsat is a third of that. |
| kick, at most 1 mV | 0.84 mV worst (ff_cold), 0.83 mV over the samples | Met. |
| detector pair's random sigma, at most 1 mV | 1.46 mV over the 30 samples | Serves gain_code_mismatch: 1.02 dB worst (sample 21) against 2 dB, 0.98 dB to spare; the 1 mV sigma came from the plan's error budget (random 3 sigma 0.4 dB), and at the detector's 5.4-6.2 mV/dB the pair's 3 sigma is 0.8 dB, which the row holds with the other terms smaller than budgeted. |
| detector's load on out, at most 30 fF | about 40 fF (pkdet's coupling, unchanged since the first cut) | Serves gain (2.4 GHz) and gain_ripple: gain 15.48 dB at ff_hot against 11 dB, ripple 1.71 dB against 2 dB (stretch); out's whole extracted wiring is 78 fF, and the band's gain holds with it. |
| x capacitance, at most 0.85 pF | cx_pf 0.76 pF worst (ff_hot) | Met. |

## Other checks of this issue

| What | Run or test | What it showed |
|---|---|---|
| Drawn core | `signoff run signoff/core.toml` | SIGNOFF PASS: DRC (KLayout deck and Magic's full rules) and LVS (Magic and netgen against the xschem netlists) clean for both cells, extraction written; lna_match 160.5 x 209.0 um (33,544 um2), lna_cancel 84.0 x 70.2 um (5,897 um2); stages_gain 16.06 dB (ff_hot) to 19.39 dB (ss_cold), row 11 dB. |
| Noise cancellation on the drawing | planted fault open_csf (Csf left out of layout/lna_cancel.tcl) | The nf row fails: 9.97 dB at ff_cold (`signoff sim signoff/libnac.toml ac --corner ff_cold` on a patched copy); `signoff run`'s faults check, which reruns the row at every corner on a patched copy: passed. |
| measure/ against scikit-rf | tests/test_sparams.py, tests/test_noise.py (pytest) | S, K and mu of four networks within 1e-6 of scikit-rf; the 6.0206 dB pad's S21 and NF within 0.01 dB (NF 6.0206 dB at 290 K). |
| Port swap | tests/test_sparams.py, and the planted fault swap_ports | The swapped run follows scikit-rf's port flip; with S12 and S21 exchanged the test fails ('S21 does not follow the port swap'). |
| Truncated raw file | tests/test_raw.py | Binary and ASCII files cut at 20-97 % and one byte short raise RawError. |
| Sequencer | seq_rtl (rtl/run_tb.sh); seq_flow (benches/seq_flow.sh: the OpenROAD flow, OpenSTA at each corner, check_antennas, the gate-level testbench) | seq_rtl: failures = 0 over every code 0..15 and the edge cases, run once, not once a corner. seq_flow: setup slack 0.457 ns (slow, ss 1.60 V -40 C) and 1.939 ns (fast, ff 1.95 V -40 C); hold 0.268 and 0.096 ns; router DRC 0, antenna 0; gate-level failures 0 at both corners. |
| Stretch row nf_1g | docs/attempts/nf_1g-1.md to -3.md | Three attempts; best 4.20 dB (ss_hot), 4.19 dB (ff_hot) on the extraction against 3.5 dB; out of reach by analysis within the 20 mW supply row (attempt 3's note). On signoff/pending. |
