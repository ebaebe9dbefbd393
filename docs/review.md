# Libnac review table

The project's own review table. It holds each finding of the design review of the plan (DR1
to DR9), each case of the second review, each finding of the review of the first cut (R1 to
R7), of the review of the drawn core and the model (R8 to R12) and of the review of the
amplifier over the whole range (R13, R14), with the run or test that shows it and what it
showed.

Two sign-off runs stand behind the figures. The lines of DR1 to R12 keep those of
`signoff run signoff/libnac.toml` and `signoff run signoff/core.toml` in one `make test` on
2026-12-24, on b66d0e4 (both SIGNOFF PASS), unless a line names another run. R13, R14, the
electromigration table, the model's table and the lines marked 'a1e81d3' come from the same
two commands run again on 2026-12-24 on a1e81d3, after Cin was stacked (both SIGNOFF PASS). The runs covered the five
locked corners (tt, ss_cold, ff_cold, ff_hot at ff 1.62 V 85 C with the resistors low, and
ff_hot_rh, the same with the resistors and capacitors high) and 30 mismatch samples at tt.
lna_match and lna_cancel were simulated from their extraction (capacitance only); lna_bias
and the test path from their schematics with wire loads. Lines that give figures of ss_hot,
or of ff_hot at 1.98 V, come from the earlier runs they name (the lock then held those
corners).

## Design review (DR1-DR9)

| ID | Run or test | What it showed |
|---|---|---|
| DR1 | selftest prints i3_mod, M3's peak signal current over its mean (through Vd3, M3's drain port), at 400-500 ns under the -27 dBm tone, at each corner and sample | tt 0.26; ss_cold 0.25, ff_cold 0.28, ff_hot 0.22, ff_hot_rh 0.23; 30 samples 0.23-0.30: under the 0.35 budget. I3 is 3.12 mA at tt (M2 6.85 mA, bleed 3.74 mA; the em bench's operating point in the core run). The model bench's compression run at 1.5 GHz gives the transistors' 1 dB point at each corner: -10.63 dBm at tt, -9.99 to -15.02 dBm over the corners (ss_cold lowest). That is 16 dB or more above the -27 dBm test tone at tt and 12.0 dB above it at ss_cold. |
| DR2 | ac: measure.shares groups the one-point .noise at 1 GHz by nets; share_bleed is every device on a net of the bleed and its mirror (Mb, Rb, Mpr, Rpr, Mls, M2r, M2rc, Rls, Rbf) | share_bleed 0.047 at tt (F - 1 = 1.09), 0.094 at ff_hot, 0.058 at ff_hot_rh, 0.02 at the cold corners: under the 0.15 budget at every corner (the first cut read 0.24 at ff_hot, R2). |
| DR3 | selftest prints zero_mv = vpk - vrep at the operating point, before the tone, at each corner and sample | tt -0.03 mV; ss_cold -0.11, ff_cold +0.01, ff_hot -0.05, ff_hot_rh +0.00: within 1 mV. Under mismatch the pair's zero spreads -3.6 to +4.6 mV over the 30 samples (sigma 1.58 mV): the random part of the pair, see the budget lines below. |
| DR4 | selftest prints kick_mv, the most differential step of vpk - vtap in the 5 ns after each strobe | tt 0.60 mV; ss_cold 0.50, ff_cold 0.84, ff_hot 0.49, ff_hot_rh 0.50; 30 samples 0.53-0.78: within the 1 mV budget everywhere (the first cut read 1.002 mV at ff_cold). sel changes one full cycle before each strobe (seq_rtl: failures = 0). |
| DR5 | ac prints s11_max_db and where, and cx_pf, the capacitance that x shows at 2.4 GHz | On a1e81d3: s11_max_db -12.02 dB at tt, worst -9.68 dB at ff_hot_rh (2.4 GHz), row -8 dB; cx_pf 0.44-0.79 pF over the corners (0.59 at tt, 0.79 at ff_hot), under the 0.85 pF budget (b66d0e4: -11.81, -9.37 dB; 0.48-0.83 pF). The Miller and plate capacitance is still there: y's capacitive load above the coil's peak turns the input impedance inductive at the band top (failure note 31), and at 85 C with the resistors high it pulls the input conductance off 50 ohm (R12). |
| DR6 | ac prints gain_2g4_db and gain_ripple_db at every corner | 2.4 GHz gain 17.37 dB at tt, 14.94 dB at ff_hot (row 11 dB); ripple 1.38 dB at tt, at most 1.85 dB (ff_hot_rh): the stretch row gain_ripple is met at every corner. |
| DR7 | sp prints idd_ma beside ac's (both ports through 1 F DC blocks) | equal in both benches at every corner (10.89 mA at tt, 10.68-11.19 mA over the corners). |
| DR8 | selftest prints ripple_mv, vpk's peak to peak over the 2 ns before each strobe | tt 0.61 mV; ss_cold 0.57, ff_cold 0.76, ff_hot 0.54, ff_hot_rh 0.51; 30 samples 0.53-0.73: within 1 mV. |
| DR9 | gain_code at the five corners and gain_code_mismatch over 30 samples | code_error_db 0.10 dB at tt, 0.29-0.86 dB over the corners (ss_cold worst, code 14 for 19.64 dB); 30 samples 0.003-1.03 dB (sample 24 worst): within 2 dB with no trim. |

## Second review of the plan

| Case | Run or test | What it showed |
|---|---|---|
| 1. code_error_db and gain_error_db must be magnitudes | tests/test_figures.py: code 7 against a 17 dB gain gives 3.5 dB; a model 3 dB below the transistors gives 3.0 dB; tests/test_post.py runs measure.selftest on a written selftest.txt with code 7 | The case held for the plan (a signed error would have passed). Fixed: measure.figures.code_error_db and gain_error_db are absolute values; the selftest bench's figure comes from it. |
| 2. The model's cubic fit must use the complex fundamental and the magnitude of complex a3 | tests/test_lna_model.py: single tones on a known cubic with a3 at 180 and at 90 degrees to a1 (through a delay line); the model bench's fit at every corner | The fit returns complex a1 and a3, and the intercept counts abs(a3): with a3 at 90 degrees the test recovers abs(a3) within 1 % and the phase within 1 degree, where a fit of magnitudes alone would read almost no compression. On the transistors a3 sits at -139 to -157 degrees to a1 at 1.5 GHz (tt -146), so a3 is partly out of phase and the magnitude counts in full. |

## Review of the first cut (R1-R7)

| ID | Run or test | What it showed |
|---|---|---|
| R1 | every row at the hot corners in `signoff run` | ff_hot (ff, 1.62 V, 85 C, resistors low) is the worst corner of three rows: gain 14.94 dB (row 11), NF 4.72 dB (row 5) and the drawn stages' own gain 15.69 dB (core); ff_hot_rh (the same with the resistors and capacitors high) of S11, -9.37 dB (row -8, R12). On the first cut, with ff_hot at 1.98 V, gain, NF and S11 read 14.48, 4.87 and -9.11 (`signoff sim signoff/libnac.toml ac --corner ff_hot`, 03d01c5). |
| R2 | measure.shares at ff_hot and ss_hot, 1 GHz, before (first cut, 03d01c5, its ac bench run with today's net-grouped measure.shares) and after (the sign-off run on 649eb7c, extraction; ff_hot then at 1.98 V) | ff_hot: F - 1 1.89 -> 1.62 (M2 1.13 -> 0.83, bleed 0.24 -> 0.09, M3 0.20 -> 0.17, Rf 0.24 -> 0.27, M1's residue 0.04 -> 0.11, gate resistances 0 -> 0.12, M2c 0.03 -> 0.03); ss_hot: 1.77 -> 1.63 (M2 1.17 -> 0.89, bleed 0.13 -> 0.08, M3 0.16 -> 0.14, Rf 0.23 -> 0.26, M1 0.05 -> 0.10, gate resistances 0 -> 0.12). NF over the band at 85 C: 4.87 -> 4.60 dB (ff_hot), 4.68 -> 4.56 dB (ss_hot), with the gate resistances and every plate now in. The schematic aim of 4.5 dB was reached by the schematic without wire loads (4.48 dB at ff_hot, `signoff sim ... ac --schematic`) and missed by 0.1 dB with the layout's allowances and on the extraction. Today, with ff_hot at 1.62 V: F - 1 1.67 at ff_hot (M2 0.85, Rf 0.27, M3 0.18, gate resistances 0.12, M1 0.11, bleed 0.09, M2c 0.03) and 1.29 at ff_hot_rh; NF over the band 4.72 and 4.21 dB. |
| R3 | cx_pf and s11 at ff_hot (then 1.98 V) on the schematic with the plates as wire loads (40f54d5), then on the extraction (4966d61) | Schematic with Cin's 0.21 pF on rfin and Cf's 0.11 pF on y: S11 -10.62 dB, cx_pf 0.74 pF at ff_hot; extraction (rfin 0.231 pF, y 0.130 pF, x 0.041 pF in lna_match and 0.040 pF to vss in lna_cancel): S11 -10.06 dB, cx_pf 0.76 pF. Cf's bottom plate faces y (y-Cf-Rf-x), where it helps S11 (failure note 31). |
| R4 | nf at ff_hot with the drawn gate resistances in spice/lna.spice (Rg2 3.6, Rg3 10.5, Rg2c 6.7 ohm, from layout/lna_cancel.tcl's fingers, both-end contacts and bars); measure.shares prints share_rg | share_rg 0.12 of F - 1 at ff_hot, 0.09 at ff_hot_rh and at tt (nearly all M2's); NF 4.72 dB at ff_hot with it. M2's gates are contacted at both ends with two contacts per end (one end only would give 11.8 ohm, +0.28 on F - 1). |
| R5 | ac and selftest at every corner on the extraction; tests/test_shares.py on a stored noise print of the extracted cells | The ac post and the selftest bench run at every corner on the extraction (one device per finger, layout names): I3 comes through Vd3 on lna_cancel's port d3, the shares from the devices' nets. The stored print (tests/cases/extracted_shares_1g.txt), read against a fresh `signoff extract` of the same layouts, groups into shares that sum to the F - 1 of measure.ac's nf_1g_db within 0.1 %. |
| R6 | The model bench at every corner prints IM3's slope over the row's tones and the model's 1 dB point beside the transistors'; a3 is fitted at 0.4, 1.5 and 2.4 GHz; `make iip3-sweep` sweeps -45 to -5 dBm and steps the tone pair over the band | IM3's slope over the row's tones (25 to 35 dB below the intercept) is 3.05 to 3.14 at four corners and 3.36 at ff_hot_rh, where the fifth order is felt at the top tone and the row's reading (-0.85 dBm) lies 2.1 dB under the cubic intercept (+1.29 dBm). The model's 1 dB point against the transistors' is tt -10.60/-10.63, ss_cold -14.95/-15.02, ff_cold -9.95/-9.99, ff_hot -10.28/-10.35 and ff_hot_rh -11.89/-11.96 dBm (within 0.08 dB). a3 stays complex as fitted (-136 to -148 degrees to a1 at 1.5 GHz). Two saturating terms hold the top of the sweep: a limiter with no cubic term, fitted through the 1 dB point, and a bound on the cube's argument, fitted through the transistors' compression at -3 dBm. By the fit's describing function (comp_dev_max_db, the most that the model's compression departs from any transistor run at 1.5 GHz, -42 to -3 dBm), the model follows the transistors within 0.05 dB at tt, 0.11 dB at ff_cold, 0.19 dB at ff_hot and 0.43 dB at ff_hot_rh; at ss_cold within 0.83 dB, at the top of the run, where the two terms cannot meet both points. In the sweep (`make iip3-sweep` at tt, 2026-12-24) the fundamental saturates without turning back (docs/iip3_sweep.png). Over the band the model's IIP3 at -27 dBm runs from +2.0 to -0.3 dBm, beside the transistors' cubic intercepts of +2.6, +1.1 and -0.2 dBm at 0.4, 1.5 and 2.4 GHz. |
| R7 | seq_flow: rtl/gain_seq_tb.sv on the routed netlist with the flow's SDF at the slow and fast corners; seq_rtl on the RTL | In a working run of seq_flow's gate-level step with the old tolerances (2026-12-24, during the change; not repeated on the final tree) the routed netlist gave 104 failures (slow) and 103 (fast): sel changed less than a whole cycle before every strobe, and the 0.1 ns and 1 ns reset checks failed. A zero-delay gate run gave 0, and checks no timing. The new tolerances come from the analog side's needs: outputs reset within 5 ns, sel settled at least 45 ns before each strobe, no sel change in the first 40 ns of cmp_clk high. With them gate_failures_slow and gate_failures_fast are 0, and seq_rtl is 0. Icarus evaluates no timing checks; setup, hold, recovery and removal are OpenSTA's (slacks in the table below). |

## Review of the drawn core and the model (R8-R12)

| ID | Run or test | What it showed |
|---|---|---|
| R8 | em bench of signoff/core.toml (benches/em.sh, measure/em.py; row em_use at most 80 % at every corner): the DC currents from an operating point of the extracted stages with lna_bias and 100 uA into ibias, each named path's least width and cuts counted by KLayout in the built GDS from the segments that each layout script writes (build/gds/CELL.em); tests/test_em.py on GDS files built in the test | Before, counted in the landed GDS by the review: M1's drain stack 9 via, 4 via2 and 4 via3 cuts (1.92 mA) for 3.5 mA; the y bus metal2 0.6 um (1.68 mA) for 2.9 mA; lna_cancel's out risers 6, 4 and 10 via2 cuts for 3.7, 3.0 and 6.7 mA; M3's metal2 buses 0.95 um (2.66 mA) for 3.0 mA. After the redraw (failure notes 60-63), every path is at most 64.6 % of its limit over the five corners (table below); the currents are highest at ff_cold (M1 3.66, M2 7.03, M3 3.22, bleed 3.81 mA). Where metal layers run stacked along a supply strap, the layout script gives each layer a share of the current above its part by the layers' sheet conductance (the kit's 0.125 ohm/sq on met1 and met2, 0.047 on met3 and met4): on lna_cancel's vss strap met1 0.2, met2 0.2, met3 0.4, met4 0.5, summing to 1.3, against parts of 0.14, 0.14, 0.36 and 0.36. The rows of R12 hold on the redrawn extraction (out's wiring 78 to 86 fF). On a1e81d3 the bench also holds lna_cancel's replica branch (n, m2rd; i_mpr 0.21 mA, 44.0 % on its one via3 at ff_cold) and level shifter (Mls, Rls; 2.3 %), and checks that each cell's supply-port currents equal the sum of its named paths within 1 %, so no DC path is left out of the table below; Rls's return to vss, which ran on the guard ring's li1, is on metal1 (failure note 67). |
| R9 | bench selftest_pad (benches/selftest.sh behind benches/pad6.inc, a matched 6 dB T pad ahead of rfin) with rows gain_code_pad (30 samples at tt, at most 2 dB) and read_spread_pad (3 sigma of read_offset_db, at most 1.5 dB); the before run (section R9 before); the design change and its runs (section R9: the detector for a low-gain die); the sign-off run in CI on 424be58 (`signoff run signoff/libnac.toml`, 2026-12-25) | Before: codes 4 to 8 for 12.27-12.66 dB, signed error sigma 0.85 dB, worst 1.98 dB (sample 24). After (W40/L0.5 pair with 1.15 pF coupling and 14 kohm gate bias, the ladder refitted): codes 5 to 7, worst error 1.06 dB (sample 24, the largest zero, +2.93 mV), read_offset_db 3 sigma about the mean 1.26 dB (mean -0.43, range -1.08 to +0.75 dB) against 1.5 (signoff prints the row's figure as mean + 3 sigma, 0.84 dB; mean - 3 sigma is -1.69 dB); the pair's zero sigma 0.97 mV (1.58 before). No pad, 30 samples: all code 12, worst 0.31 dB (0.98 before). The code's error from 6 to 18 dB through pads of 0-12 dB at tt: at most 0.84 dB, the reading 0.04-0.38 dB low (datasheet, Self-test). Met. |
| R10 | benches/selftest_tran.sp and measure.selftest (gain_read_db, read_offset_db), tests/test_post.py on tests/cases/selftest_reading.sp; row gain_code_corners_mc (10 samples at each of ss_cold and ff_hot) in the CI sign-off run on 424be58; section 'The self-test's reading and its deck's speed' below | The reading is printed at every run. On the new detector, no mismatch: read_offset_db -0.04 (tt), +0.16 (ss_cold), -0.01 (ff_cold), -0.52 (ff_hot), +0.20 dB (ff_hot_rh): ff_hot's code error (0.64 dB) is mostly the ladder's tracking, the others mostly the step. gain_code_corners_mc, 10 samples each: ss_cold codes 13-14, worst 1.01 dB (sample 8), reading -0.20 to +0.60 dB of the gain; ff_hot codes 9-10, worst 0.77 dB (sample 1), reading -0.86 to +0.07 dB (before the detector's change, a scratch run of the same row read 0.94 and 0.82 dB). Met. |
| R11 | the selftest bench before and after at the five corners, alone and side by side, on the old design and again on the new detector (sections below); the settling bench (make selftest-settling); CI on a clean clone of 424be58 | 2.1-2.4 times less CPU time, 1.6-2.4 times less wall time (2.39 alone at tt), every figure held within 0.05 dB or 0.05 mV on both designs. CI on a clean clone of 424be58 (shared beside it, an empty HOME, 2026-12-25 02:53-03:59 UTC, about 66 minutes on 8 cores, the datasheet's 7-run pad sweep sharing the machine for its first 20 minutes) ended SIGNOFF PASS for both configurations; its 55 selftest runs (the five corners, 30 samples at tt, 10 at each of ss_cold and ff_hot) took 184-481 s each (median 242 s; slowest tt sample 3) and its 30 selftest_pad runs at most 278 s, from each run folder's first and last file. The bench's minutes: 20 for selftest (2.5 times its slowest run), 10 for selftest_pad (2.2 times). Met. |
| R12 | ac at the five corners before (the landed extraction, `signoff sim signoff/libnac.toml ac --corner C --samples 0` on fe18e6e, 2026-12-24) and after (the sign-off run); the S11 sweep over temperature at ff_hot_rh (`signoff sim signoff/libnac.toml ac --corner ff_hot_rh --samples 0 --at temp=-40,27,85`, 2026-12-24, on the redrawn core); scratch corners at 85 C with the resistors high (a scratch copy of signoff/libnac.toml with those corners added) | The change: Cy (0.1 pF on y) removed, and Cin and Cf redrawn as cap_mim_m3_2 (metal4 bottom plates): y to vss 129.8 fF plus Cy becomes 98.9 fF, rfin to vss 231 becomes 179.5 fF (lna_match's extraction; layout/lna_match.tcl says why beside the plates). S11 at ff_hot_rh -6.88 -> -9.37 dB (2.4 GHz); cx_pf 0.85 -> 0.81 pF; NF 4.25 -> 4.21 dB; F - 1 at 1 GHz 1.285 -> 1.295, shares M2 0.587 -> 0.600, Rf 0.239 -> 0.234, M1 0.161 -> 0.156, M3 0.122 -> 0.125, gate resistances 0.084 -> 0.087, bleed 0.056 -> 0.058, M2c 0.018 -> 0.018, rest 0.018 -> 0.018. Over temperature at ff, 1.62 V, resistors and capacitors high: -11.48 / -8.58 / -6.88 dB before (the review's run), -11.76 / -11.00 / -9.37 dB after, at -40 / 27 / 85 C. At 85 C with the resistors high outside the lock: -9.14 dB (ff 1.62 V, capacitors low), -10.00 (ff 1.98 V), -11.04 (tt), -11.91 (ss 1.62 V). Every other row holds at the five corners (before -> after): gain tt 17.48 -> 17.37, ss_cold 18.81 -> 18.78, ff_cold 18.47 -> 18.29, ff_hot 15.03 -> 14.94, ff_hot_rh 15.99 -> 16.27 dB (row 11); NF ff_hot 4.70 -> 4.72 dB (0.02 dB lost to this change, at most 0.1 allowed; row 5); power 19.52 mW at tt (row 20); K at least 4.42 (ff_cold). gain_ripple (stretch): 1.58 -> 1.65 dB at ff_hot, 2.17 -> 1.85 dB at ff_hot_rh, met at every corner (2.04 dB at a scratch corner outside the lock, ss 1.62 V 85 C resistors and capacitors high). Tried and not kept: Cf of 6 units (S11 -9.55 dB at ff_hot_rh but -10.07 dB and NF 4.75 dB at ff_hot; layout/lna_match.tcl). The bias whose gm tracks the poly was not needed for the row and was not built. |

## R9 before

The self-test behind the matched 6 dB pad (design review R9), on the design as it stood
before R9's change: `signoff sim signoff/libnac.toml selftest_pad --corner tt -j 3 --out
build/r9_before` on b5a3db6's design with the bench of 751c46a (benches/pad6.inc),
2026-12-24 23:53 to 2026-12-25 01:31 UTC, 30 seeded samples at tt (seeds 1-30, the draws of
gain_code_mismatch). Samples 6, 12, 13, 14, 15 and 22 timed out at the bench's 10 minutes on
the loaded machine (failure note 73) and were run again, 2026-12-25, with
benches/selftest.sh on the header and netlist that signoff wrote for the run.

- Codes 4 to 8 (4 once, 5 seven times, 6 fourteen, 7 seven, 8 once), sigma 0.87 code, for
  1 GHz gains of 12.27 to 12.66 dB (mean 12.43 dB; the pad included).
- Signed error, code_gain_db - gain_1g_db: -1.77 to +1.98 dB, mean +0.07 dB, sigma 0.85 dB
  (3 sigma 2.55 dB).
- Worst: sample 24, code 8 for 12.52 dB, code_error_db 1.98 dB, 0.02 dB inside the row;
  then sample 3, code 4 for 12.27 dB, 1.77 dB. No sample exceeds 2 dB, so gain_code_pad
  holds on this run and is not on signoff/pending; R9's aim (3 sigma within 2 dB) is not
  met, and review_R9 stays there.
- The detector pair's zero (zero_mv) spreads -3.65 to +4.57 mV, sigma 1.58 mV. The two worst
  samples are the two with the largest zero, 24 (+4.57 mV) and 3 (-3.65 mV); next in zero
  come 9 (-3.03 mV, 1.04 dB) and 20 (-2.46 mV, 0.88 dB).
- With no mismatch the same bench reads code 6 for 12.41 dB (0.09 dB; the test of
  docs/plot_selftest_sweep.py on pads of 0, 6 and 12 dB, `signoff sim
  build/selftest_sweep/sweep.toml ... --corner tt --samples 0 -j 3`, 2026-12-25): the
  spread is the mismatch's.

The design review's paragraph 'R9 measured (run)' read sample 24 as code 8 for 12.47 dB
(2.03 dB) and gains of 12.25 to 12.65 dB; here sample 24 reads 12.52 dB and the codes agree
(4 to 8, sample 3 code 4). That paragraph names neither its commit nor its pad's values, so
the 0.05 dB is not traced; with 0.02 dB to spare the row's verdict hangs on it.

<!-- em begins -->
Electromigration, each path's most-used segment over the five corners, from `signoff run signoff/core.toml` on 7ac7ffd, 2026-12-25 (em bench; generated by docs/make_em_table.py). Current: the path's named current x the segment's share of it.

| Cell | Path | Worst corner | Current (mA) | Layer | Least width or cuts | Limit (mA) | Use (%) |
|---|---|---|---|---|---|---|---|
| lna_match | m1_drain | ff_cold | 0.209 (i_m1 3.659 x 0.0571) | met2 | 0.260 um | 0.728 | 28.7 |
| lna_match | vss | ff_cold | 3.659 (i_m1) | met2 | 2.500 um | 7.000 | 52.3 |
| lna_match | y | ff_cold | 1.255 (i_m1 3.659 x 0.3429) | met2 | 0.800 um | 2.240 | 56.0 |
| lna_match | ld | ff_cold | 3.659 (i_m1) | met4 | 1.000 um | 6.800 | 53.8 |
| lna_cancel | m2_source | ff_cold | 1.758 (i_m2 7.031 x 0.25) | met2 | 2.700 um | 7.560 | 23.3 |
| lna_cancel | m2_drain | ff_cold | 2.812 (i_m2 7.031 x 0.4) | met2 | 2.100 um | 5.880 | 47.8 |
| lna_cancel | m2c_drain | ff_cold | 7.031 (i_m2) | met2 | 4.100 um | 11.480 | 61.2 |
| lna_cancel | m3_source | ss_cold | 0.448 (i_m3 3.729 x 0.12) | met2 | 0.260 um | 0.728 | 61.5 |
| lna_cancel | m3_drain | ss_cold | 0.444 (i_m3 3.729 x 0.119) | met2 | 0.260 um | 0.728 | 61.0 |
| lna_cancel | bleed | ff_cold | 2.288 (i_mb 3.813 x 0.6) | met2 | 1.300 um | 3.640 | 62.9 |
| lna_cancel | out | ff_cold | 7.031 (i_m2) | met3 | 1.600 um | 10.880 | 64.6 |
| lna_cancel | replica | ff_cold | 0.211 (i_mpr) | via3 | 1 cut | 0.480 | 44.0 |
| lna_cancel | shifter | ff_cold | 0.007 (i_mls) | via | 1 cut | 0.290 | 2.3 |
| lna_cancel | vss | ff_cold | 2.175 (i_vss 7.249 x 0.3) | met3 | 0.850 um | 5.780 | 37.6 |
| lna_cancel | vdd | ff_cold | 1.209 (i_vdd 4.031 x 0.3) | met1 | 2.000 um | 5.600 | 21.6 |

Most used: lna_cancel out, 64.6 % at ff_cold (row em_use, at most 80 %).
<!-- em ends -->

## Review of the amplifier over the whole range (R13-R14)

| ID | Run or test | What it showed |
|---|---|---|
| R13 | lna_match's netlist (xschem/lna_match.sch: Cin, cap_mim_m3_1 30 x 30 um x 8, x to rfin; Cin2, cap_mim_m3_2 28 x 30 um x 8, rfin to x) and its LVS in `signoff run signoff/core.toml` on a1e81d3 (Magic extracts eight cap_mim_m3_1 from x to rfin and eight cap_mim_m3_2 from rfin to x, and netgen matches them); DRC in the same run; the ac bench at the five corners before (the sign-off run on b66d0e4) and after (on a1e81d3); the S11 sweep over temperature at ff_hot_rh (`signoff sim signoff/libnac.toml ac --corner ff_hot_rh --samples 0 --at temp=-40,27,85`, 2026-12-24, on a1e81d3) | The kit's DRC (KLayout deck and Magic's full rules) takes the stack once the two top-plate contacts do not cross and each bottom-plate contact column keeps its distance from the other device's plate (failure note 70). lna_match's extraction: rfin to vss 179.5 -> 135.5 fF, x to vss 38.7 -> 45.0 fF (x's metal4 lies between rfin's plates; its own contact columns and bus add the rest), y 98.9 fF as before; Cin 29.1 -> 28.2 pF by the kit's model. S11 at ff_hot_rh -9.37 -> -9.68 dB (aim at most -9), NF at ff_hot 4.72 -> 4.68 dB (at most 4.80). Every row at the five corners, before -> after: gain tt 17.37 -> 17.40, ss_cold 18.78 -> 18.80, ff_cold 18.29 -> 18.32, ff_hot 14.94 -> 14.97, ff_hot_rh 16.27 -> 16.32 dB; S11 -11.81 -> -12.02, -12.95 -> -13.18, -11.18 -> -11.39, -10.41 -> -10.40 (now at 0.4 GHz), -9.37 -> -9.68 dB; NF 3.58 -> 3.54, 2.66 -> 2.63, 2.45 -> 2.46, 4.72 -> 4.68, 4.21 -> 4.15 dB; K at least 4.42 -> 4.40; power 19.52 mW at tt both; gain_code worst 0.86 -> 0.85 dB (ss_cold); gain_code_mismatch 1.03 -> 0.98 dB (sample 24); iip3 worst -5.21 -> -5.22 dBm (ss_cold); model_gain worst 0.012 -> 0.014 dB; gain_ripple worst 1.85 -> 1.80 dB (ff_hot_rh). Over temperature at ff_hot_rh: -11.76 / -11.00 / -9.37 dB before, -12.01 / -11.40 / -9.68 dB after, at -40 / 27 / 85 C. lna_match's area 35,805 -> 25,633 um2. |
| R14 | bench ac_pkg (benches/ac_pkg.sp: the 50-ohm port on rfin, 1 nH bond wire, 250 fF at the die's pad) with rows s11_pkg, nf_pkg and gain_pkg at the five corners in the sign-off run on a1e81d3; the input-allowance sweep (`make input-allowance`: docs/input_allowance.py, ac_pkg at 0, 0.5, 1 and 1.5 nH and 0-450 fF in 25 fF steps, five corners, 2026-12-24, on a1e81d3's design); the self-test through the probe's pad (`make selftest-probe`, 250 fF on rfin, five corners, 2026-12-24, on a1e81d3) | ac_pkg, tt / ss_cold / ff_cold / ff_hot / ff_hot_rh: S11 -12.34 / -13.63 / -11.91 / -10.63 / -10.94 dB (row -8), NF 3.45 / 2.55 / 2.44 / 4.56 / 4.01 dB (row 5), gain 17.45 / 18.83 / 18.34 / 15.05 / 16.45 dB (row 11): met with 2.6, 0.44 and 4.0 dB to spare. The sweep's largest capacitance with every row met at every corner: 200 fF with no bond wire (225 fF: S11 -7.93 dB at ff_hot_rh), 400 fF behind 0.5 nH (425 fF: S11 -7.88 dB, NF 5.01 dB), 450 fF or more (the sweep's top) behind 1 and 1.5 nH (at 450 fF behind 1 nH: S11 -8.94 dB at ff_hot_rh, NF 4.84 dB at ff_hot). The stacked Cin (R13) moved the bare-die allowance from about 175 fF (the same sweep on c121345's design in a working run, 2026-12-24, which read the review's figures back: 150 / 300 fF with no wire S11 -8.20 / -7.21 dB, 300 fF behind 1 nH -10.00 dB) to 200 fF. Through the probe's 250 fF the 1 GHz gain falls 0.07-0.11 dB and the code follows it: error 0.18 / 0.92 / 0.47 / 0.61 / 0.82 dB against the same netlist's gain, within the 2 dB row (datasheet, section Self-test). |

## R9: the detector for a low-gain die (after)

The change (c8c9392, xschem/pkdet.sch and xschem/tap_ladder.sch, reasons beside the devices):
the detector and replica followers W16/L0.5 -> W40/L0.5 (10 fingers, weak inversion at
5.5 uA), coupling caps 12 x 12 -> 24 x 24 um cap_mim_m3_1 (1.15 pF, out on the top plate),
gate bias resistors 140 -> 14 kohm, sinks W2/L2 -> W4/L4 units; the ladder's sixteen
segments refitted to the new detector law with the amplifier in the loop, and Vref, Rref and
the 16 taps for 6 to 21 dB kept. The tone stays at -27 dBm. Why this mix, from runs of pkdet
alone (an ideal 1 GHz sine at out, 5 ps steps, 30 seeds of the pair's zero at tt, scratch decks,
2026-12-25):

| pair (follower, Cc, sinks) | zero sigma, mV | vpk - vrep at 12 dB, mV | sigma in dB at 12 dB | gate C on out |
|---|---|---|---|---|
| W16/L0.5, 0.29 pF, W2/L2 (before) | 1.68 | 9.7 | 0.79 | 33 fF |
| W64/L0.5, 1.15 pF, W4/L4 | 0.81 | 11.2 | 0.33 | 113 fF (ripple row missed, failure note 72) |
| W64/L0.25, 1.15 pF, W4/L4 | 1.38 | 12.3 | 0.51 | 58 fF |
| W40/L0.5, 1.15 pF, W4/L4 (kept) | 1.01 | 11.5 | 0.40 | 76 fF |

(sigma in dB = zero sigma / (0.22 x vpk - vrep), the law's slope near 12 dB.) More area in the
follower pair is the lever; a shorter channel converts more but mismatches more; the
follower's gate on out is what limits the area, through the stretch row gain_ripple at
ff_hot_rh (1.80 dB before, 1.97 dB with W40, `signoff sim signoff/libnac.toml ac --corner
ff_hot_rh --samples 0`, 2026-12-25); the sink current hardly moved the conversion (the
follower is not quasi-static at 1 GHz) and a lower one settled in 200 ns. The 14 kohm gate
bias came from failure note 71: with 140 kohm the reading depended on the time step.

The ladder's fit: tap k at vpk - vrep of a die of 6 + k dB at tt, from runs of the amplifier
with the detector (pads of 0-10.4 dB and a tone 2.6 dB up, 10 ps steps), each tap centred
between the five corners' ends (pkdet alone at each corner; spread 0.2-0.4 dB a tap, 0.7 dB
at t0), then lowered by 0.35 dB of reading after the selftest bench read the first fit at the
five corners and behind the 6 dB pad (codes one low at ff_hot and behind the pad). Above 16 dB
the -27 dBm tone compresses the amplifier by about 0.3 dB, so t10-t11 is shorter than t9-t10.

The selftest bench on this design (`signoff sim signoff/libnac.toml selftest --corner C
--samples 0`, 2026-12-25, after-deck of R11; and behind the 6 dB pad at tt with the deck
before R11): codes tt 12 (18.34 dB, error 0.16 dB, reading 18.29 dB), ss_cold 13 (19.58,
0.08, 19.74), ff_cold 13 (19.01, 0.49, 19.00), ff_hot 9 (16.14, 0.64, 15.62), ff_hot_rh 12
(17.70, 0.80, 17.90); behind the pad code 6 for 12.34 dB (0.16 dB). ripple_mv rose from
0.61 to 1.29 mV at tt (1.59 mV at ff_cold): the W40 gate's capacitance to vpk couples the
tone onto the hold cap; kick_mv, which is read as the largest step in the 5 ns after a strobe,
carries that ripple (0.97 mV at tt, 1.21 mV at ff_cold). Both were within 1 mV before; the
rows they serve (gain_code, gain_code_pad) hold, and their share of the reading is at most
0.8 mV / 3.1 mV per dB = 0.25 dB near 12 dB. The mismatch rows are in the sign-off run
(section 'R9 after: the sign-off run' below).

R11's deck on this design (the detector settles faster: g in 20 ns): before (the deck of
R10) and after at the five corners, the same commands, 2026-12-25: code equal at all five;
gain_read_db -0.011, -0.009, -0.008, -0.014 and -0.017 dB (tt, ss_cold, ff_cold, ff_hot,
ff_hot_rh); gain_1g_db, code_error_db and zero_mv equal; i3_mod within 0.0006; ripple_mv
within 0.004 mV; kick_mv +0.025, +0.016, +0.021, +0.015 and +0.020 mV: every figure within
0.05 dB or 0.05 mV of before.

## The self-test's reading and its deck's speed (R10, R11)

Runs of 2026-12-25. 'Before' is main's deck (b5a3db6) with the reading's lines added and
nothing else changed (its other figures equal main's own run at tt to the last digit); 'after'
is this branch's benches/selftest_tran.sp. Each is `signoff sim signoff/libnac.toml selftest
--corner C --samples 0 --out DIR` (before: a scratch copy with `minutes = 60`). The machine
was shared with other work, whose load (uptime's one-minute average at the runs' start and
end) changed the wall times; the CPU times are ngspice's and the post script's, from
`/usr/bin/time`.

R10, the reading. The transient writes vpk, vrep and the taps t0..t15 at the fourth rising edge
of cmp_clk; measure.selftest prints gain_read_db, interpolated between the two taps that
bracket vpk (tap k reads 6 + k dB; the end segments extrapolate), and read_offset_db =
gain_read_db - gain_1g_db, signed; tests/test_post.py runs the bench's own lines on a stored
case (tests/cases/selftest_reading.sp) and refuses missing, non-finite or non-rising taps. At
the five corners the reading sits 0.015-0.051 dB below the 1 GHz gain at tt, ff_cold and
ff_hot and 0.34-0.36 dB above it at ss_cold and ff_hot_rh (table below), where the codes'
errors are 0.85 and 0.73 dB. The row with ten mismatch samples at ss_cold and ff_hot is not built.

R11, where the time went (scratch runs of the deck over 200 ns at tt, ngspice's `rusage all`):
10,103 time points at tmax 20 ps, 2.9 Newton iterations a point, 71 % of the analysis in
loading the devices (factoring 9 %, solving 3 %). With gain_seq replaced by fixed sources (no
d_cosim) the time was the same within 6 %; with no tone a point took 2.0 iterations and 0.70 of
the time. With tmax 1 ns the truncation error alone set the step: 1,789 points kept and 806
rejected.

| Lever | Run | What it bought |
|---|---|---|
| tmax 20 -> 50 ps | whole deck over 1 us at tt, ngspice alone on the run's header and netlist | 50,340 -> 20,422 points, 571 -> 241 s of CPU (2.4 times); figures at the five corners below |
| tmax 100 ps, 1 ns | the same | 10,474 and 8,951 points, 133 and 157 s (rejected steps); vpk - vrep 0.23 mV low at the last decision (0.034 dB at 18 dB, ten times that on the bottom taps), i3_mod 0.006 low: not taken |
| code read when done rises, run to 940 ns | after-deck | 6 % fewer points than to 1 us |
| fewer saved nodes | 200 ns at 50 ps, tt: 11 nodes (out and cmp left out), 29 (with the 16 taps), every node | 56.8 and 49.5 s (two runs), 51.0 s, 47.0 s of CPU: no cost within the runs' spread, so the taps stay saved for the reading |
| tone later (the tester's start and SETTLE unchanged) | not taken | a point without the tone costs 0.70 of one with it: a tone from 175 ns would save about 6 % (estimated, not run) and leave 400 ns to settle, 6.2 constants at the slowest corners (table below) |
| breakpoints on the clock's threshold crossings (Vclk_bp) | after-deck | 2 % more points (19,210 -> 19,595 at tt); the strobes fall at 576.56 ns whatever the step (failure note 72) |

How vpk - vrep settles once the tone starts, with no strobe (`make selftest-settling JOBS=4`,
benches/selftest_settle.sp: tap 8 selected, tmax 50 ps, 1.5 us; means over the five tone
cycles before each time; err is the distance to the mean at 1.5 us):

| Corner | vpk - vrep at 1.5 us (mV) | err at 300 / 400 / 575 / 875 ns (uV) | constant from 300 and 400 ns | within 100 / 20 uV from |
|---|---|---|---|---|
| tt | 37.014 | -107 / -20 / -9.8 / -4.0 | 59 ns | 350 / 400 ns |
| ss_cold | 52.920 | -594 / -127 / -5.2 / +0.2 | 65 ns | 450 / 550 ns |
| ff_cold | 44.100 | +59 / -1.2 / -10.8 / -4.2 | (overshoot: +100 uV at 250 ns) | 300 / 350 ns |
| ff_hot | 21.078 | -116 / -24 / -5.4 / -1.8 | 64 ns | 350 / 450 ns |
| ff_hot_rh | 30.966 | -479 / -104 / -12.8 / -4.8 | 65 ns | 450 / 550 ns |

What sets it, from scratch runs of the same test path at tt over 2.5 us, one element changed
at a time (means fitted as a constant with the tone's first five harmonics):
- The hold caps. C3 and C4 (6.08 pF each) against the detector follower's conductance
  (4.42 uA, gm 99.4 uS: C/gm = 61 ns) carry the 37 mV step; with both doubled the error at the
  first strobe grew from -0.013 to -0.198 mV (against 2.48 us) and the constant to about 115 ns;
  -0.020 mV was left at the fourth strobe.
- The gate's coupling. As the tone ramps, out's mean moves about 0.35 mV and the detector gate's
  mean (against vbd) steps 1 mV through C1; it decays with 65-68 ns at tt (R1 150 kohm with
  C1 0.295 pF is 44 ns; R1's own capacitance and the gate add the rest) to +0.03 mV. With R1
  and R2 doubled it decayed with 100-110 ns, and vpk - vrep settled 0.44 mV lower (the longer
  resistors' capacitance loads the gate: its swing fell from 102.6 to 101.8 mV).
- vbd's filter (39.6 kohm, 2.0 pF, 79 ns) moves vrep by up to 0.17 mV in the first 300 ns, and
  vpk with it: with Rvbd doubled vpk - vrep moved 0.5 uV at most. The amplifier's bias filters
  (vbn 216 ns, vbc 79 ns), doubled, moved it 2 uV at most.
- A tail of 5-13 uV from 575 ns to 1.5 us follows out's slow drift (its mean falls 0.08-0.10 mV
  over that time at every corner), outside the detector.

The slowest constant of the detector is thus 59-65 ns over the corners, the hold caps' against
the follower (the gate's coupling is as slow at tt but carries 1 mV). The deck keeps the tone
from t = 0, so the first strobe comes 576 ns after it: 8.8 constants at the slowest corners,
where vpk - vrep is within 13 uV of its value at 1.5 us (at most 0.002 dB at the five corners'
working taps, 0.02 dB on the bottom taps at 0.64 mV/dB). A detector twice as slow, as the
doubled hold caps were at tt, is still within 0.20 mV at the first strobe and 0.02 mV at the
last. Starting the tone at 175 ns would have left today's detector 104-127 uV short at ss_cold
and ff_hot_rh, and the one with doubled hold caps 0.89 mV at tt.

Before and after at the five corners (before / after; i3_mod judged within 0.005, half the
last digit that the review prints and 1.4 % of its 0.35 budget):

| Figure | tt | ss_cold | ff_cold | ff_hot | ff_hot_rh | largest move | held within |
|---|---|---|---|---|---|---|---|
| code | 12 / 12 | 14 / 14 | 13 / 13 | 10 / 10 | 12 / 12 | 0 | equal |
| zero_mv | -0.0256 / -0.0256 | -0.1135 / -0.1135 | 0.0116 / 0.0116 | -0.0528 / -0.0528 | 0.0035 / 0.0035 | 0 | 0.05 mV |
| i3_mod | 0.2605 / 0.2604 | 0.2472 / 0.2471 | 0.2842 / 0.2832 | 0.2203 / 0.2201 | 0.2278 / 0.2276 | -0.0010 | 0.005 |
| ripple_mv | 0.6112 / 0.6108 | 0.5740 / 0.5679 | 0.7604 / 0.7536 | 0.5378 / 0.5372 | 0.5059 / 0.5055 | -0.0069 | 0.05 mV |
| kick_mv | 0.5983 / 0.6067 | 0.5019 / 0.5046 | 0.8381 / 0.8465 | 0.4897 / 0.4921 | 0.5031 / 0.5103 | +0.0084 | 0.05 mV |
| gain_1g_db | 18.413 / 18.413 | 19.653 / 19.653 | 19.062 / 19.062 | 16.216 / 16.216 | 17.771 / 17.771 | 0 | 0.05 dB |
| code_error_db | 0.087 / 0.087 | 0.847 / 0.847 | 0.438 / 0.438 | 0.284 / 0.284 | 0.729 / 0.729 | 0 | 0.05 dB |
| gain_read_db | 18.401 / 18.398 | 20.022 / 20.016 | 19.014 / 19.011 | 16.196 / 16.165 | 18.151 / 18.110 | -0.042 | 0.05 dB |
| read_offset_db | -0.012 / -0.015 | 0.369 / 0.363 | -0.048 / -0.051 | -0.020 / -0.051 | 0.381 / 0.339 | -0.042 | 0.05 dB |

The largest move, gain_read_db at ff_hot_rh (-0.042 dB, vpk - vrep 0.26 mV lower at the fourth
strobe, where the taps are 6.5 mV apart), is two parts, from scratch runs of the transient at
ff_hot_rh with vpk and vrep written out: 0.15 mV is the before-deck's own strobe timing (its
strobes fell 10 ps late; with Vclk_bp added to it, vpk - vrep read 0.15 mV lower at the fourth
strobe; failure note 75) and 0.11 mV is the 50 ps step (that run against the same with tmax
50 ps). With no strobe the 50 ps step reads vpk - vrep 0.064 mV low at ff_hot_rh; each strobe
adds 0.01-0.03 mV to that. Behind a low-gain die, on taps 1.55 mV a dB apart (R9's pad),
0.11 mV is 0.07 dB.

Run times:

| Runs | Load | Before: wall, CPU (s) | After: wall, CPU (s) | Wall, CPU ratio |
|---|---|---|---|---|
| tt, one run alone | 9-10 before, 3-4 after | 527.6, 512.0 | 221.0, 217.8 | 2.39, 2.35 |
| tt, main's own deck alone (2026-12-24 23:53) against the after-deck without Vclk_bp | 5-7, 7-14 | 541.9, 534.9 | 211.5, 207.6 | 2.56, 2.58 |
| four corners at once (ss_cold, ff_cold, ff_hot, ff_hot_rh) | near 7 before, 4-12 after | 572.6-616.7, 563-607 | 344.3-361.8, 250-263 | 1.6-1.8, 2.1-2.4 |
| the same without Vclk_bp, four at once | 6-11 | (as above) | 200.9-228.0, 194-220 | 2.5-3.1, 2.6-3.1 |
| two before and two after at once (ss_cold, ff_hot_rh), the same minutes | 11-15 | 698.9, 575.6-581.2 | 353.8-365.8, 242.3-253.7 | 1.9-2.0, 2.3-2.4 |
| main's own deck, four corners at once | 6-22 | stopped at 600 s (failure note 74) | | |

With Vclk_bp the after-deck takes 2.1-2.4 times less CPU time in every pairing; its wall time,
which the other work on the machine sets as much as the deck, fell 1.6-2.4 times. The
transient alone (its deck's and its log's times in the run folder): tt alone 512.6 -> 207.3 s
(2.47 times); two and two at once 682.1 and 683.5 -> 345.8 and 336.1 s (1.97-2.03 times); the
.ac and signoff's own steps add 8-13 s a run. The slowest after-run here, 366 s at a load of
11-15, leaves the bench's 10 minutes 1.6 times that; its time in CI (eight runs at once) and
CI's whole time on a clean clone were not measured, and the limit stays open with R11 on
signoff/pending.

## The model against the transistors

IIP3 at 1.5 GHz (dBm). The model's figure is two tones on the model (the iip3 row). The
transistors' cubic intercept is (4/3)abs(a1/a3) from their compression run. The transistors'
two tones come from bench iip3_tran, at tt and at ss_cold (the corner of the least IIP3), at
the model bench's three levels.

| Corner | Model, two tones | Transistors, cubic intercept | Transistors, two tones | Model's 1 GHz gain error |
|---|---|---|---|---|
| tt | +0.48 | +1.04 | +0.45 (IM3 slope 3.14) | 0.010 dB |
| ss_cold | -5.22 | -4.91 | -6.02 (IM3 slope 3.24) | 0.005 dB |
| ff_cold | +1.24 | +1.61 | not run | 0.004 dB |
| ff_hot | +0.30 | +1.13 | not run | 0.014 dB |
| ff_hot_rh | -0.87 | +1.25 | not run | 0.010 dB |

(The model and iip3_tran benches of the sign-off run on a1e81d3.)

Row iip3_tran (the model against the transistors' own two tones, at most 1 dB): 0.03 dB at
tt and 0.80 dB at ss_cold, where the model reads above the transistors. The fit was left as
it is: the gap is within the row. Both read below the cubic intercept, because the fifth
order is already felt at the top level, 25 dB below it; at ss_cold the transistors' own
slope of 3.24 shows it most. Before the redraw of R12 the same row at ss_cold read 0.70 dB
(transistors -6.52, model -5.83 dBm; `signoff sim signoff/libnac.toml iip3_tran --corner
ss_cold --samples 0` on the layouts of fe18e6e, 2026-12-24).

tests/test_lna_model.py checks the following:
- the compiled model's .ac equals the model's equations in measure.lna_model to 1e-6;
- a known cubic's intercept and IM3 slope read back, by single tones and by two tones;
- the third-order weights put the model's a3 on the targets at all three frequencies.

## Budgets of the architecture (left the pending list)

| Budget | Now | Row it serves, margin at the worst corner, and why it no longer binds |
|---|---|---|
| out headroom, out at least 0.65 V at ss_cold | out 0.58 V at ss_cold on the extraction (the em bench's operating point with a print of v(out), a scratch copy of the core run's ss_cold folder, b66d0e4); on the schematic 0.57 V (40f54d5, `signoff sim ... ac --corner ss_cold`): M2 VDS 0.28 V (Vdsat 0.09 V), M2c VDS 0.27 V (Vdsat 0.11 V) | Serves gain and nf: both devices stay saturated with 0.16-0.19 V to spare, gain at ss_cold 18.8 dB (row 11), NF 2.6 dB (row 5). The budget assumed 0.3 V for each device's VDS; the simulated Vdsat is a third of that. |
| kick, at most 1 mV (and DR8's ripple, at most 1 mV) | Before R9's change: 0.84 mV worst (ff_cold), 0.78 mV over the samples. After it (the CI sign-off run on 424be58, 85 runs): kick_mv 0.51-1.21 mV, ripple_mv 0.66-1.59 mV, both worst at ff_cold: the W40 follower's gate capacitance to vpk couples the 1 GHz tone onto the hold cap, and kick_mv, the largest step in the 5 ns after a strobe, carries that ripple | Missed as budgets (signoff/pending, budget_ripple_kick). The rows they serve hold: gain_code 0.80 dB worst, gain_code_pad 1.06 dB, gain_code_corners_mc 1.01 dB against 2 dB; the ripple's share of the reading is at most about 0.8 mV / 3.1 mV a dB = 0.25 dB near 12 dB. |
| detector pair's random sigma, at most 1 mV | Before R9's change 1.58 mV over the 30 samples; after it 0.97 mV (zero_mv over the 30 samples at tt, the CI sign-off run on 424be58) | Met. Serves gain_code_mismatch (0.31 dB worst) and gain_code_pad (1.06 dB worst) against 2 dB. |
| detector's load on out, at most 30 fF | About 70 fF since R9's change (the W40 follower's 76 fF gate behind 1.15 pF; 40 fF before) | Serves gain (2.4 GHz) and gain_ripple: gain 14.77 dB at ff_hot against 11 dB; ripple 1.97 dB at ff_hot_rh against the stretch row's 2 dB, 0.03 dB to spare (the CI sign-off run on 424be58). The budget line is exceeded; the rows it serves hold. |
| x capacitance, at most 0.85 pF (with the Cin plate at 0.1 pF on rfin) | On a1e81d3: cx_pf 0.79 pF worst (ff_hot), 0.77 pF at ff_hot_rh; in lna_match's extraction rfin shows 135.5 fF to vss and x 45.0 fF, with Cin stacked (R13); b66d0e4: 0.83 and 0.81 pF, rfin 179.5 fF, x 38.7 fF | Met, with 0.06 pF to spare. The budget served S11; S11 is now set at ff_hot_rh by y's load and rfin's plate rather than by x's capacitance (R12, R13), and reads -10.40 dB at ff_hot. The plate's 0.1 pF of the budget is 0.136 pF drawn: rfin carries the metal3 plate, x the metal4 between rfin's two plates. |

## Other checks of this issue

| What | Run or test | What it showed |
|---|---|---|
| Drawn core | `signoff run signoff/core.toml` on a1e81d3 | SIGNOFF PASS: DRC (KLayout deck and Magic's full rules) and LVS (Magic and netgen against the xschem netlists) clean for both cells, extraction written; lna_match 169.5 x 151.2 um (25,633 um2; 35,805 um2 before R13), lna_cancel 84.0 x 70.2 um (5,897 um2); stages_gain 15.70 dB (ff_hot) to 19.26 dB (ss_cold), row 11 dB; em_use 61.6-64.6 % over the corners, row 80 % (R8). |
| Noise cancellation on the drawing | planted fault open_csf (Csf left out of layout/lna_cancel.tcl) | `signoff run`'s faults check reruns the nf row at every corner on a patched copy: the row fails at all five, 9.77 to 12.37 dB (worst ff_hot) against 5 dB, and the check passed. |
| A fresh machine | a clean clone of 0a30c40 with a Python virtual environment holding numpy alone first on PATH and an empty HOME: `make typ`, 2026-12-24 | Exit 0 in 7 min 34 s: the PyPI packages installed once (the stamp build/.pypi-installed), the netlists, the GDS and the sequencer's RTL built, then one `signoff sim signoff/libnac.toml` call with all eight benches at tt. Every row's figure at tt equals the sign-off run's (gain 17.3701 dB, NF 3.58019 dB, S11 -11.8095 dB, power 19.519 mW). |
| measure/ against scikit-rf | tests/test_sparams.py, tests/test_noise.py (pytest) | S, K and mu of four networks within 1e-6 of scikit-rf; the 6.0206 dB pad's S21 and NF within 0.01 dB (NF 6.0206 dB at 290 K). |
| Port swap | tests/test_sparams.py, and the planted fault swap_ports | The swapped run follows scikit-rf's port flip; with S12 and S21 exchanged the test fails ('S21 does not follow the port swap'). |
| Truncated raw file | tests/test_raw.py | Binary and ASCII files cut at 20-97 % and one byte short raise RawError. |
| Sequencer | seq_rtl (rtl/run_tb.sh); seq_flow (benches/seq_flow.sh: the OpenROAD flow, OpenSTA at each corner, check_antennas, the gate-level testbench) | seq_rtl: failures = 0 over every code 0..15 and the edge cases, run once, not once a corner. seq_flow: setup slack 0.457 ns (slow, ss 1.60 V -40 C) and 1.939 ns (fast, ff 1.95 V -40 C); hold 0.268 and 0.096 ns; router DRC 0, antenna 0; gate-level failures 0 at both corners. |
| Bleed mirror at ss_cold (found by the em bench on a1e81d3, failure note 68) | the em bench's currents at the five corners, and an operating-point print of n and pg at ss_cold | At ss_cold the bleed's reference loop sits at its rail: Mls is off (n 0.22 V, pg 0 V), Mpr gives its most (0.177 mA), M2rc keeps 0.03 V of VDS, and M2r copies 0.0259 of M2's current against 0.0299-0.0307 at the other corners. Every row holds at ss_cold (gain 18.80 dB, NF 2.63 dB, i3_mod 0.25, code error 0.85 dB); the loop's headroom there is not mended in this change and stays open as a design item; it misses no figure, so it is not on signoff/pending. |
| Stretch row nf_1g | docs/attempts/nf_1g-1.md to -3.md | Three attempts (their runs had ss_hot and ff_hot at 1.98 V); the locked limits now mark the row out of reach. Today 4.26 dB at ff_hot and 3.61 dB at ff_hot_rh on the extraction against 3.5 dB (tt 3.19, the cold corners 2.18-2.32 dB); out of reach by analysis within the 20 mW supply row (attempt 3's note). On signoff/pending. |

## The IP's symbol (issue 13, section 4)

| What | Run or test | What it showed |
|---|---|---|
| The symbol's test schematic against the ac bench | `signoff sim signoff/libnac.toml symbol --corner tt --samples 0` and the same with ac, on d6a09b5, 2026-12-25 | symbol gain_1g_db 18.336094 dB (row symbol_gain, at least 11 dB: met); ac gain_1g_db 18.336094 dB (18.3361 as printed, the same from its ac.raw); they differ by 5e-10 dB, within 0.05 dB. |
| Pin order of the symbol | tests/test_symbol.py (pytest, 4 tests) | The symbol's pins in file order and the instance line's nets in xschem's netlist both read as .subckt libnac's ports. Two swapped nets fail, and so does a port planted in the .subckt and not in the symbol, for which xschem writes the symbol's order with exit code 0. |

## The IP's modes and the integrator's views (issue 13; the third review's integrator's gaps)

The third review listed, among the integrator's gaps, no power-down, the test path running in
mission mode, and no noise parameters in the views. Each now has a bench or a test:

| What | Run or test | What it showed |
|---|---|---|
| Power-down (en low): every current stops, nothing floats | the modes bench (rows idd_off_tt at most 1 uA, idd_off at most 10 uA at every corner); before the design, a scratch deck of lna with ideal switches at tt (failure note 83) | Before: 19.4 uA left in lna_cancel's level shifter (pg 0.83 V over Rls). After Msl (lna_cancel) and lna_bias's switches: the stages alone draw 0.13-0.65 nA with the biases at vss (an operating point at each corner, helper branch h-cancel on 7ac7ffd). CI on a clean clone of ae28f5f read 1.18 uA at tt 5 us after en fell: the ladder's vg, left high by the test run, kept MA conducting (failure note 100: MQ5), and x's slow fall through Rgb drew Cf's charge from vdd (failure note 101: MDx holds x). The IP's figures at the five corners are in the datasheet's modes table. |
| Wake within 2 us | the modes bench (row wake, every corner); scratch transients with ideal switches (failure notes 84-87); a scratch transient of lna with the extracted stages and no tone at the five corners (failure note 99) | Through Rbn and Rgb alone the gain was 3 dB low 6 us after the reference returned (Cf's Miller multiplication makes x about 150-190 pF). The first built circuit tied a, vbn and x to the 100 uA reference (MS1, lna_cancel's transmission gate, a native path with 1 kohm): in CI on a clean clone of ae28f5f the ss_cold run's final gain was still 0.20 dB low 5 us after en rose, x having been left 16 mV low (failure notes 96-99). Now a cascoded OTA in lna_bias (400 uA tail, on only while wk is high) copies a onto x through the native MS2: x ends within 1.3 mV of its final value at every corner, the pulse lasts 0.86-1.16 us. `signoff sim signoff/libnac.toml modes --corner C --samples 0` on the working tree (2026-12-25, before MDx): wake 1.095 us at tt and 0.973 us at ss_cold, the final gain within 0.013 dB of the mission gain; the five corners' figures are in the datasheet's modes table. |
| The test path asleep in mission mode | the modes bench (row test_off, at most 5 uA at every corner) | The test path's supply through Vtp; asleep its biases are at vss, the ladder's mirror gates and y at vdd and vg at vss (MQ5), the comparator's string open. After a test run the ladder had drawn 1.75 uA in mission mode and 0.74 uA off until MQ5 held vg (failure note 100); then 0.020 uA at tt and 0.008 uA at ss_cold (`signoff sim signoff/libnac.toml modes --corner C --samples 0`, 2026-12-25). |
| The detector's load on out stays between modes | the ac_modes bench (row band_shift, at most 0.05 dB at every corner) | With the follower off its gate lost about 30 fF at out: the 2.4 GHz gain moved 0.12-0.17 dB (failure note 89). With Cx (3.3 um) switched in while asleep, `signoff sim ... ac_modes` read 0.047 dB at ff_cold and 0.037 dB at tt (2026-12-25); gain_ripple at ff_hot_rh 1.991 dB against its 2 dB stretch row. |
| The test path wakes before the first strobe | the selftest bench, whose test path now wakes with gain_seq's test_en at E0 | With SETTLE = 8 (400 ns) the reading failed: vrep 0.13 V and the ladder without current at the last decision (failure note 94). With 20 uA test-path biases, the ladder's faster loop and SETTLE = 16: at tt code 12, reading 18.24 dB against 18.34 dB; ss_cold 13, 19.68 against 19.58; ff_hot 9, 15.57 against 16.14 (`signoff sim ... selftest --corner C --samples 0`, 2026-12-25, before Cx's last trim). |
| en low to high does not upset the sequencer | selftest_wake (row gain_code_wake at tt and ss_cold): en and the reference low, en rising at 100 ns, the tester's sequence 2 us later | At tt (scratch run on the tree of 2026-12-25 08:00): code 12, as the selftest bench; error 0.16 dB; the reading 0.24 dB under the gain, 0.14 dB lower than the selftest bench's while the wake switches still load x. |
| The two parts of the self-test drew the same mismatch | measure.selftest: lna_bias's node a, read by the transient after done and by the .ac at its operating point, within 0.2 mV (tests/test_post.py) | The detector pair's zero can no longer witness it: the test path sleeps at the transient's start. A missing or differing witness fails the bench. The pair's zero of DR3 is now the .ac part's zero_ac_mv, read in test mode. |
| Noise parameters in the Touchstone files | `make touchstone` (its check: NF at 50 ohm from the file against the ac bench's within 0.1 dB at 0.4, 1 and 2.4 GHz, NFmin at most that NF), tests/test_noiseparams.py and tests/test_touchstone.py on stored cases | On dd07a95 (helper branch h-noise, 2026-12-25) the files' NF at 50 ohm matched the ac bench within 2.2e-5 dB at all five corners; NFmin 2.91-2.98 dB at tt, 3.94-4.15 dB at ff_hot; the datasheet's section Noise parameters and the Touchstone files. Not rerun on the modes' circuits. |
