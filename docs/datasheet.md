# Libnac datasheet

Wideband (0.4-2.4 GHz) noise-cancelling LNA with a built-in gain self-test, SKY130,
1.62-1.98 V, -40 to 85 C.

Unless a line names another run, every figure is from `signoff run signoff/libnac.toml`,
2026-12-24, on a1e81d3 (build/signoff/libnac: spec/table.md, spec/values.csv and each
bench's run folder), verdict SIGNOFF PASS. It ran five corners and 30 mismatch samples at tt.
lna_match and lna_cancel were simulated from their extraction (capacitance only, with the
drawn fingers' gate resistances in spice/lna.spice); lna_bias and the test path from their
schematics with wire loads. The drawn core's own checks come from `signoff run
signoff/core.toml` on the same tree (SIGNOFF PASS). a1e81d3 is the design with Cin of
cap_mim_m3_1 and cap_mim_m3_2 stacked (design review R13); a line that names b66d0e4 gives
a figure of the run before that change.

Corners:

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | | |
| ss_cold | ss | 1.62 V | -40 C | high | high |
| ff_cold | ff | 1.98 V | -40 C | high | low |
| ff_hot | ff | 1.62 V | 85 C | low | low |
| ff_hot_rh | ff | 1.62 V | 85 C | high | high |

## What it is

One 50-ohm input serves the whole band with no per-band matching. The output drives a mixer
input of 300 fF.

The matching stage is M1 with its cascode M1c and the shunt feedback Rf + Cf. It sets the
input resistance, and M1's channel noise appears in phase at x and y. The cancelling stage
sums -gm2 V(x) from M2 and the follower M3's copy of V(y) on out, so M1's noise cancels
while the signal adds.

A production tester reads the gain as a 4-bit code:
- a source-follower peak detector, referred to a matched replica,
- a 16-tap ladder in 1 dB steps from 6 to 21 dB,
- a preamplified StrongARM comparator,
- and the sequencer gain_seq, which runs a successive-approximation search at 20 MHz.

## Ports and pins

libnac (spice/libnac.spice):

| Port | Direction | What |
|---|---|---|
| rfin | in | 50-ohm RF input, AC-coupled inside (Cin 28 pF: cap_mim_m3_1 with cap_mim_m3_2 stacked over it). Allowance for a pad, ESD and bond wire: section The input: pad, ESD and bond wire |
| out | out | to the mixer input (300 fF). DC 0.58 V (ss_cold) to 1.11 V (ff_cold), 0.87 V at tt and 0.77-0.78 V at the hot corners: the em bench's operating point (extracted stages, lna_bias's schematic) with a print of v(out) added, a scratch copy of each corner's run folder of the sign-off run on b66d0e4, 2026-12-24 (Cin is a coupling capacitor and moves no DC level; the em bench's currents on a1e81d3 equal b66d0e4's within 0.2 %). AC-couple the mixer. |
| ibias | in | 100 uA from VDD into the pin (the bench current). While en is low a PMOS switch in lna_bias opens the pin: it draws nothing, and it may float. The pin sits about 40 mV above the internal bias node when on (the switch) |
| en | in | 1 (vdd): on. 0: off, every current of the IP stops and the nodes that would float are held at vss or vdd (section Modes). Raise en only once vdd is within 1.62-1.98 V: with en tied to vdd, or rising with it, the wake circuit does not act (section Modes) |
| cmp_clk, sel0..sel15 | in | from gain_seq: the comparator strobe and the one-hot tap select |
| cmp | out | the comparator's decision, 1 when the detector is above the selected tap |
| test_en | in | from gain_seq: 1 turns the test path on (detector sinks, comparator, ladder current, tap mux), 0 leaves it asleep (mission mode); with en low it is asleep whatever test_en is |
| vdd, vss | supply | 1.62-1.98 V |

The peaking coil sits outside the core: 22 nH from vdd to lna_match's pin ld, with Q 8 at
2.4 GHz (41.5 ohm in series).

gain_seq (rtl/gain_seq.sv):
- inputs: clk (20 MHz from the tester), rst_n (the tester's, asynchronous), start, cmp;
- outputs: sel[15:0], cmp_clk, code[3:0], done, test_en (the test path's enable; timing in
  section The sequencer).

## Symbol

xschem/libnac.sym places the IP in an xschem schematic. It has no schematic of its own: its
netlist is the hand-written subcircuit libnac. Its spice_sym_def writes `.include
spice/libnac.spice` into the deck. xschem then takes the instance line's pin order from that
file's .subckt line, and falls back to the symbol's own pin order only when the port counts
differ. The deck must also supply lna (`.include spice/lna.spice`) and the xschem leaves.
Netlist from the project's root, with xschem/ on the symbol path, as
benches/symbol_netlist.sh does. Inputs are on the left, outputs on the right, vdd at the
top and vss at the bottom. Below the dashed line are the power-down and test-path controls.

![The IP's symbol](libnac_symbol.png)

*The symbol as xschem/libnac.sym draws it, pins coloured by direction
(`python3 docs/plot_symbol.py` on d6a09b5, 2026-12-25).*

| Pin | Side | Direction | What |
|---|---|---|---|
| rfin | left, top | in | 50-ohm RF input, AC-coupled inside |
| out | right, top | out | to the mixer input (300 fF) |
| ibias | left | in | 100 uA from VDD into the pin |
| en | left, controls | in | 1 (vdd): on; 0: power-down, every current of the IP off |
| test_en | left, controls | in | 1: the test path on (gain_seq's test_en); 0: mission mode, the test path asleep |
| cmp_clk | left, controls | in | comparator strobe from gain_seq (evaluates on its rising edge) |
| cmp | right, controls | out | comparator decision, 1 when the detector is above the selected tap |
| sel0..sel15 | left, controls | in | one-hot tap select from gain_seq (tap k reads a gain of 6 + k dB) |
| vdd | top | inout | supply, 1.62-1.98 V |
| vss | bottom | inout | ground |

The .subckt's port order is rfin out ibias en test_en cmp_clk cmp sel0 ... sel15 vdd vss.
The symbol's pins are in that order in its file.

Test schematic: xschem/libnac_tb.sch places the symbol as the ac bench places libnac:
- a 50-ohm source, ac 1 V;
- the 300 fF load on out;
- 100 uA from vdd into ibias;
- en high, and test_en, cmp_clk and sel0..sel15 at 0 V.

Its code block holds the .ac at 1 GHz and prints gain_1g_db, the gain over half the source's
open-circuit voltage. The deck that xschem writes from it is the bench symbol
(benches/symbol.sh), with the project's row symbol_gain (at least 11 dB, tt). Both runs were
made on d6a09b5, 2026-12-25: `signoff sim signoff/libnac.toml symbol --corner tt
--samples 0` and the same with ac. They read the same gain:

| Bench | gain_1g_db at tt |
|---|---|
| symbol (the deck xschem writes from xschem/libnac_tb.sch) | 18.336094 dB |
| ac (benches/ac.sp) | 18.336094 dB (from its ac.raw; 18.3361 as printed) |

The two differ by 5e-10 dB. tests/test_symbol.py netlists the test schematic with the same
command. It checks two orders against the .subckt line of spice/libnac.spice: the symbol's
pins in its file, and the instance line's nets. A port added to the .subckt and not to the
symbol makes xschem fall back to the symbol's order with exit code 0, and the test then
fails.

## Operating range

| Quantity | Range |
|---|---|
| Supply | 1.62-1.98 V (the corners above) |
| Temperature | -40 to 85 C |
| Band | 0.4-2.4 GHz |
| Source, load | 50 ohm; 300 fF (the mixer's input) |
| Bias | 100 uA into ibias |
| Self-test tone | -27 dBm at 1 GHz; 20 MHz clock |

## Modes: off, mission, test

| Mode | en | test_en | What runs |
|---|---|---|---|
| Off | 0 | either | nothing: lna_bias opens ibias (MPen) and holds ib, vbn and vbc at vss; lna_cancel's level shifter opens with vbc (Msl); the test path is asleep; x, the hold caps and the detector's gates are held at vss, ys and y at vdd, the SR latch keeps its state |
| Mission | 1 | 0 | the amplifier; the test path asleep (its biases at vss, the ladder's mirror gates at vdd, the comparator's bias string open, vtap at vss); Cx in pkdet keeps the detector's load on out as in test mode |
| Test | 1 | 1 | the amplifier and the test path; gain_seq raises test_en from a search's start to done |

Waking (en rising): lna_bias raises wk for 0.86-1.16 us (the five corners, in a scratch
transient of lna with the extracted stages and no tone, 2026-12-25: failure note 99); while it is high a buffer in lna_bias (a cascoded OTA with a
400 uA tail, on only then) copies the reference node a onto x through MS2, and lna_cancel's
transmission gate ties vbn to x, so Cin, Cf (Miller-multiplied as M1 turns on) and Cbn charge
from the buffer instead of through Rbn and Rgb; the reference node itself carries only gates
and settles in tens of nanoseconds. The pulse ends a fixed time after the reference has settled
(Cw discharged by a 1/200 copy of it), with x within 1.3 mV of its final value. The test path
wakes with test_en in 0.6-0.8 us (gain_seq waits SETTLE = 16 cycles, 800 ns). The figures:
the modes bench (one transient with a -40 dBm 1 GHz tone: test, mission, off for 5 us, then
3 us awake) and the ac_modes bench (the ac bench with test_en low, then high).

Raise en only once vdd is within 1.62-1.98 V. The wake circuit acts on en's rising edge: its
one-shot capacitor Cw charges only while en is low and vdd is up. With en tied to vdd, or
rising with it, no wake pulse comes, and the amplifier settles through its bias filter (Rbn,
Rgb into Cin and the Miller-multiplied Cf), far more slowly than the wake figures of this
section.

<!-- modes begin -->
From signoff sim signoff/libnac.toml modes (and ac_modes) --corner C --samples 0, one run a corner, on the circuits committed with this table, 2026-12-25: every current from the supply, the bench's 100 uA reference included (switched off with en); the test path's current through libnac's Vtp.

| Corner | Supply, test (mA) | Supply, mission (mA) | Test path asleep (uA) | Supply, off (uA) | Wake (us) | Band rows' shift (dB) |
|---|---|---|---|---|---|---|
| tt | 10.912 | 10.744 | 0.020 | 0.011 | 1.095 | 0.037 |
| ss_cold | 10.779 | 10.654 | 0.008 | 0.002 | 0.973 | 0.026 |
| ff_cold | 11.183 | 11.009 | 0.008 | 0.003 | 1.032 | 0.047 |
| ff_hot | 10.752 | 10.587 | 0.280 | 0.348 | 0.866 | 0.040 |
| ff_hot_rh | 10.690 | 10.546 | 0.268 | 0.348 | 1.165 | 0.011 |
<!-- modes end -->

## Rows at every corner

<!-- rows begin -->
Every row at every corner where it is judged, from signoff run signoff/libnac.toml in CI on a clean clone of 424be58, 2026-12-25 (spec/values.csv; generated by docs/make_rows.py). Margin: how far the worst value is inside its limit (negative: missed).

| Row | Kind | Limit | tt | ss_cold | ff_cold | ff_hot | ff_hot_rh | Worst margin |
|---|---|---|---|---|---|---|---|---|
| gain | binding | min 11 dB | 17.2 | 18.6 | 18.2 | 14.8 | 16.1 | 3.76 dB |
| nf | binding | max 5 dB | 3.54 | 2.63 | 2.46 | 4.68 | 4.16 | 0.324 dB |
| s11 | binding | max -8 dB | -12 | -13.2 | -11.4 | -10.4 | -9.73 | 1.73 dB |
| gain_code | binding | max 2 dB | 0.164 | 0.0807 | 0.494 | 0.639 | 0.799 | 1.2 dB |
| gain_code_mismatch | binding | max 2 dB | 0.000504 to 0.309 (30 samples) |  |  |  |  | 1.69 dB |
| iip3 | binding | min -12 dBm | 0.482 | -5.22 | 1.24 | 0.296 | -0.87 | 6.78 dB |
| power | binding | max 20 mW | 19.5 |  |  |  |  | 0.477 mW |
| model_gain | binding | max 0.5 dB | 0.0104 | 0.00498 | 0.00371 | 0.0138 | 0.0103 | 0.486 dB |
| k_min | binding | min 1  | 4.8 | 4.47 | 4.41 | 5.01 | 4.73 | 3.41 |
| nf_1g | stretch | max 3.5 dB | 3.18 | 2.31 | 2.18 | 4.25 | 3.6 | -0.754 dB |
| gain_ripple | stretch | max 2 dB | 1.52 | 1.3 | 1.08 | 1.78 | 1.97 | 0.0257 dB |
| gain_code_pad | own | max 2 dB | 0.000154 to 1.06 (30 samples) |  |  |  |  | 0.944 dB |
| read_spread_pad | own | max 1.5 dB | no value |  |  |  |  | no value |
| gain_code_corners_mc | own | max 2 dB |  | 0.00733 to 1.01 (10 samples) |  | 0.228 to 0.774 (10 samples) |  | 0.99 dB |
| iip3_tran | own | max 1 dB | 0.0321 | 0.803 |  |  |  | 0.197 dB |
| s11_pkg | own | max -8 dB | -12.3 | -13.6 | -11.9 | -10.6 | -11 | 2.63 dB |
| nf_pkg | own | max 5 dB | 3.45 | 2.55 | 2.44 | 4.57 | 4.01 | 0.435 dB |
| gain_pkg | own | min 11 dB | 17.2 | 18.6 | 18.2 | 14.8 | 16.2 | 3.84 dB |
| seq_rtl | own | max 0  | 0 |  |  |  |  | 0 |
| seq_flow_setup_slow | own | min 0 ns | 0.457 |  |  |  |  | 0.457 ns |
| seq_flow_hold_slow | own | min 0 ns | 0.268 |  |  |  |  | 0.268 ns |
| seq_flow_setup_fast | own | min 0 ns | 1.94 |  |  |  |  | 1.94 ns |
| seq_flow_hold_fast | own | min 0 ns | 0.0958 |  |  |  |  | 0.0958 ns |
| seq_flow_drc | own | max 0  | 0 |  |  |  |  | 0 |
| seq_flow_antenna | own | max 0  | 0 |  |  |  |  | 0 |
| seq_flow_antenna_pins | own | max 0  | 0 |  |  |  |  | 0 |
| seq_flow_gate_slow | own | max 0  | 0 |  |  |  |  | 0 |
| seq_flow_gate_fast | own | max 0  | 0 |  |  |  |  | 0 |
<!-- rows end -->

Supply power at tt is 19.52 mW for the amplifier, the test path and the 100 uA bias (the
power row). The power bench runs gain_seq as an ideal d_cosim model. The routed sequencer
adds 0.076 mW at 20 MHz, so the IP draws 19.60 mW in all (section The sequencer).

## Gain, noise figure and input match over the band

![gain, NF and S11 over the band at the five corners](ac_corners.png)

(docs/ac_corners.png, made by `python3 docs/plot_ac.py` from the run's ac bench.)

| Corner | Gain at 1 GHz | Gain at 2.4 GHz | NF at 1 GHz | S11 worst (at) | x capacitance at 2.4 GHz | Supply current |
|---|---|---|---|---|---|---|
| tt | 18.41 dB | 17.40 dB | 3.18 dB | -12.02 dB (1.3 GHz) | 0.59 pF | 10.89 mA |
| ss_cold | 19.65 dB | 18.80 dB | 2.31 dB | -13.18 dB (1.3 GHz) | 0.44 pF | 10.73 mA |
| ff_cold | 19.06 dB | 18.32 dB | 2.18 dB | -11.39 dB (1.5 GHz) | 0.64 pF | 11.19 mA |
| ff_hot | 16.22 dB | 14.97 dB | 4.25 dB | -10.40 dB (0.4 GHz) | 0.79 pF | 10.74 mA |
| ff_hot_rh | 17.77 dB | 16.32 dB | 3.60 dB | -9.68 dB (2.4 GHz) | 0.77 pF | 10.68 mA |

The figures above and the plot come from the ac bench of `signoff run signoff/libnac.toml`,
2026-12-24, on a1e81d3 (lna_match with Cin stacked, design review R13).

S11 at 2.4 GHz is worst where heat and the poly resistors' high corner meet (ff_hot_rh):
RL and Rf are high and gm1 is at its least, and y's capacitive load then pulls the input
conductance off 50 ohm. At ff, 1.62 V, resistors and capacitors high, the worst S11 over the
band reads -12.01 dB at -40 C, -11.40 dB at 27 C and -9.68 dB at 85 C (`signoff sim
signoff/libnac.toml ac --corner ff_hot_rh --samples 0 --at temp=-40,27,85`, 2026-12-24, on
a1e81d3). Outside the locked corners, at 85 C with the resistors high, scratch
corners of the same bench, on the core before Cin was stacked (R12's redraw), read -9.14 dB (ff, 1.62 V, resistors high, capacitors low), -10.00
dB (ff, 1.98 V), -11.04 dB (tt, 1.8 V) and -11.91 dB (ss, 1.62 V); the ripple there is
1.65-1.88 dB, and 2.04 dB at ss, 1.62 V, 85 C, resistors and capacitors high, a corner
outside the lock (a scratch copy of signoff/libnac.toml with those corners added, ac bench,
2026-12-24).

The supply current at tt, 10.9 mA, splits as follows (the em bench's operating point in
`signoff run signoff/core.toml`, a1e81d3):
- M1: 3.58 mA;
- M2: 6.85 mA (M3 3.12 mA plus the bleed's 3.74 mA);
- the bias, the bleed's reference and the test path: about 0.5 mA.

## The input: pad, ESD and bond wire

The rows hold for a 50-ohm port on the bare die's rfin. An integrator adds a pad with its
ESD pair (a capacitance on rfin) and, in a package, a bond wire ahead of it. The die's input
is capacitive at the band top, so a bond wire tunes some of that capacitance out, while on
a probed or flip-chip die every femtofarad on rfin costs S11 and NF at once.

![S11 at ff_hot_rh and NF at ff_hot against the capacitance at the die's pad](input_allowance.png)

(docs/input_allowance.png and the table below, made by `make input-allowance`:
docs/input_allowance.py running `signoff sim signoff/libnac.toml ac_pkg --corner C
--samples 0 --at lbw=0,0.5n,1n,1.5n --at cpad=0,25f,...,450f` at the five corners, 2026-12-24,
on a1e81d3's design; the bench benches/ac_pkg.sp puts an ideal bond wire lbw from the 50-ohm
port on rfin to the pad and cpad from the pad to ground. S11 is worst at ff_hot_rh and NF and
gain at ff_hot.)

The largest capacitance at the die's pad at which S11 (at most -8 dB), NF (at most 5 dB) and
gain (at least 11 dB) all hold at every one of the five corners, on a 25 fF grid:

| Bond wire | Largest capacitance met | First miss | Worst at 250 fF: S11 / NF / gain |
|---|---|---|---|
| none (probed or flip-chip die) | 200 fF | 225 fF: S11 -7.93 dB at ff_hot_rh (edge about 215 fF) | -7.76 / 5.03 / 14.71 dB |
| 0.5 nH | 400 fF | 425 fF: S11 -7.88 dB at ff_hot_rh, NF 5.01 dB at ff_hot | -9.22 / 4.76 / 14.91 dB |
| 1 nH | 450 fF or more (the sweep's top) | none up to 450 fF (S11 -8.94 dB, NF 4.84 dB there) | -10.63 / 4.56 / 15.05 dB |
| 1.5 nH | 450 fF or more | none up to 450 fF (S11 -10.06 dB, NF 4.73 dB there) | -10.94 / 4.45 / 15.12 dB |

Gain is never the limit: at least 14.47 dB over the whole sweep. The project holds one
packaged input as rows at the five corners (bench ac_pkg: 1 nH and 250 fF, an MCU's QFN):
s11_pkg -10.63 dB (ff_hot), nf_pkg 4.56 dB (ff_hot), gain_pkg 15.05 dB (ff_hot), against -8,
5 and 11 dB (section Rows at every corner). The wire and pad are ideal in the bench: a real
bond wire's loss and a pad's resistance add noise that the figures do not hold.

For a user who adds an input match of their own: a shunt capacitance on rfin up to the
first row's figure needs nothing more; beyond it, the rows below say how much a series
inductance of 0.5-1.5 nH ahead of the pad (the bond wire, or a trace) carries.

## Stability: K and mu

![Rollett K, mu and mu' from 10 MHz to 10 GHz at the five corners](k_mu.png)

(docs/k_mu.png, made by `python3 docs/plot_sp.py` from the run's sp bench: 50-ohm ports
through ideal DC blocks, 10 MHz-10 GHz.)
- K's least is 4.40 at ff_cold, at 5.75 GHz. K stays above 4.4 at every corner.
- mu, the distance to unstable loads, is least 1.66 at ss_cold.
- mu', the distance to unstable sources, tends to 1/|S11|, about 1.01, at 10 MHz. There
  the input is a 28 pF coupling capacitor and S12 is near zero. This is not a loss of
  stability.
- S21 into 50 ohm at 1 GHz: 11.43 dB at tt, 9.31 dB at ff_hot, 12.97 dB at ss_cold.
  (The sp bench of the sign-off run on a1e81d3.)

## Noise parameters and the Touchstone files

`make touchstone` writes build/touchstone/libnac_<corner>.s2p at each corner, in Touchstone
version 1 as scikit-rf writes and reads it. Each file holds:
- S-parameters with 50-ohm ports, 10 MHz-10 GHz, from the sp bench;
- a noise block over 0.4-2.4 GHz (41 points): NFmin, Gamma_opt and Rn.

The header names the corner, the netlist, the two runs, the date, the commit and the
command. The noise parameters come from the sp_noise bench. It drives the sp bench's
netlist from five noiseless source impedances, 25-100 ohm, two of them with a series
capacitor. Their input-referred noise fixes the amplifier's en, in and the correlation of
the two. NF and NFmin take the source at 290 K and the amplifier at the corner's
temperature, as the nf row does. `make touchstone` fails unless, at every corner, NF at
50 ohm from the file equals the ac bench's NF within 0.1 dB at 0.4, 1 and 2.4 GHz, and NFmin
is at most that NF. In the run below they differ by at most 1e-4 dB
(build/touchstone/check.txt).

![NFmin and NF at 50 ohm against frequency at tt and at the worst corner](noise_params.png)

<!-- noise-params begin -->
(From `make touchstone`, 2026-12-25, on dd07a95: build/touchstone/libnac_<corner>.s2p read by scikit-rf; table and plot made by `python3 docs/plot_noise_params.py`.)

| Corner | Frequency | NFmin | NF at 50 ohm | Gamma_opt | Zopt | Rn | NF from a VSWR-2 source, least-most |
|---|---|---|---|---|---|---|---|
| tt | 0.4 GHz | 3.16 dB | 3.34 dB | 0.20 at 75 deg | 51 + j21 ohm | 29.7 ohm | 3.25-4.38 dB |
| tt | 1 GHz | 2.98 dB | 3.18 dB | 0.22 at 92 deg | 45 + j21 ohm | 25.4 ohm | 3.04-4.26 dB |
| tt | 2.4 GHz | 2.91 dB | 3.54 dB | 0.36 at 107 deg | 32 + j26 ohm | 26.0 ohm | 2.92-5.06 dB |
| ff_hot | 0.4 GHz | 4.15 dB | 4.39 dB | 0.23 at 66 deg | 55 + j24 ohm | 43.4 ohm | 4.20-5.56 dB |
| ff_hot | 1 GHz | 3.99 dB | 4.25 dB | 0.24 at 84 deg | 47 + j24 ohm | 37.6 ohm | 4.03-5.46 dB |
| ff_hot | 2.4 GHz | 3.94 dB | 4.68 dB | 0.38 at 104 deg | 32 + j28 ohm | 38.3 ohm | 3.95-6.33 dB |

Over the five corners of the same run: NF at 50 ohm lies at most 0.29 dB above NFmin up to 1 GHz and 0.86 dB at 2.4 GHz; |Gamma_opt| is 0.18-0.42 and Rn 14-43 ohm over the band; a VSWR-2 source at its worst phase adds at most 1.21 dB to NF at 1 GHz and 1.68 dB at 2.4 GHz.
<!-- noise-params end -->

The noise circles. With a source reflection Gamma_s,
F = Fmin + 4 (Rn/50) |Gamma_s - Gamma_opt|^2 / ((1 - |Gamma_s|^2) |1 + Gamma_opt|^2).
NF grows from NFmin with the distance from Gamma_opt, scaled by Rn/50; each NF above
NFmin is a circle on the Smith chart.

By design the amplifier is matched at 50 ohm for power (S11) and close to it for noise:
the cancelling stage's condition gm3 = gm2 Rs/(Rs + Rf) cancels M1's channel noise for the
50-ohm source that it is set for. So Gamma_opt sits near the chart's centre, at an
inductive Zopt, and moves out towards the band top.

A user who adds an input match and moves the source to Gamma_opt gains at most the
difference between NF at 50 ohm and NFmin, and only near one frequency. The cost is S11,
which is set at 50 ohm. A network that leaves the source within VSWR 2 of 50 ohm keeps NF
within the table's last column.

## Noise at 1 GHz

These are shares of F - 1 from measure.shares, which groups the .noise contributions of the
ac bench by the devices' nets in the run's netlist.

| Corner | F - 1 | M2 | Rf | M3 | gate resistances | M1 after cancellation | bleed and mirror | M2c | rest |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | 0.55 | 0.20 | 0.09 | 0.09 | 0.09 | 0.05 | 0.01 | 0.01 |
| ff_hot | 1.66 | 0.85 | 0.27 | 0.18 | 0.12 | 0.11 | 0.09 | 0.03 | 0.02 |
| ff_hot_rh | 1.29 | 0.60 | 0.23 | 0.12 | 0.09 | 0.15 | 0.06 | 0.02 | 0.02 |

(The ac bench of the sign-off run on a1e81d3.) The stretch row nf_1g (3.5 dB) is missed at
85 C: 4.25 dB at ff_hot, 3.60 dB at ff_hot_rh.
Its three attempts are in docs/attempts/; the locked limits mark it out of reach, and it is
on signoff/pending.

## Linearity

The iip3 row is judged on the Verilog-A model (section The model). The model's third-order
coefficient comes from a transistor compression run at the same corner.

| Corner | IIP3, two tones on the model | Transistors' cubic intercept (1.5 GHz) | a3's phase against a1 | 1 dB point: transistors / model | Row's tones | IM3 slope (model) |
|---|---|---|---|---|---|---|
| tt | +0.48 dBm | +1.04 dBm | -144 deg | -10.65 / -10.62 dBm | -34.0 to -24.0 dBm | 3.10 |
| ss_cold | -5.22 dBm | -4.91 dBm | -143 deg | -15.02 / -14.95 dBm | -39.9 to -29.9 dBm | 3.05 |
| ff_cold | +1.24 dBm | +1.61 dBm | -135 deg | -10.01 / -9.97 dBm | -33.4 to -23.4 dBm | 3.06 |
| ff_hot | +0.30 dBm | +1.13 dBm | -148 deg | -10.37 / -10.30 dBm | -33.9 to -23.9 dBm | 3.14 |
| ff_hot_rh | -0.87 dBm | +1.25 dBm | -143 deg | -11.97 / -11.91 dBm | -33.8 to -23.8 dBm | 3.36 |

(The model bench of the sign-off run on a1e81d3.)

- The row's limit is -12 dBm. The worst corner, ss_cold, has 6.8 dB in hand.
- The tones sit 25 to 35 dB below the intercept.
- The IIP3 reading is the lowest over the three levels and both IM3 sides. It lies below the
  cubic intercept because the fifth order is already felt at the top level; most at
  ff_hot_rh, where IM3's slope over the row's tones is 3.36 and the reading is 2.1 dB under
  the cubic intercept.

The transistors' own two tones (bench iip3_tran, at the same three levels) read +0.45 dBm
at tt (IM3 slope 3.14), 0.03 dB from the model's +0.48 dBm, and -6.02 dBm at ss_cold (slope
3.24), 0.80 dB under the model's -5.22 dBm. ss_cold is the corner of the least IIP3; the
project's own row iip3_tran allows 1 dB at both.

![two-tone sweep on the model at tt](iip3_sweep.png)

(docs/iip3_sweep.png, made by `make iip3-sweep`, 2026-12-24, on 3cba56e's tree, on the card
that `make model` fitted at tt: benches/iip3_sweep.sp, measure.lna_model sweep,
docs/plot_sweep.py.)
- Left panel: the tones are swept from -45 to -5 dBm in 1 dB steps. The fundamental
  saturates without turning back. IM3 follows its slope-3 line from -45 dBm until the
  compression, and the lines meet at +1.0 dBm.
- Right panel: the tone pair is stepped over the band at -27 dBm. IIP3 falls from +2.0 dBm
  at 0.4 GHz to -0.3 dBm at 2.4 GHz. It stays beside the transistors' cubic intercepts at
  0.4, 1.5 and 2.4 GHz (+2.6, +1.1 and -0.2 dBm).

## The model

model/libnac_lna.va is a Verilog-A model of lna, from rfin to out, compiled by OpenVAF.
- Pins: rfin, out, ibias, vdd, vss. They are lna's first five ports, so the model takes
  lna's place in a bench that does not use vbd and vbt.
- Its equations are the architecture's, one node each: the input network (Cin, the
  capacitance at x, the shunt feedback Rf + Cf, M1's gate-drain capacitance), M1's
  transconductance into y with its load (RL and the coil), the follower path (Csf, M3 with
  its gate-source capacitance), the sensing path M2, and out's admittance into the load.
- A third-order term is the cube of V(x) through a ladder of five lags. Its weights give the
  transistors' complex a3 at 0.4, 1.5 and 2.4 GHz.
- Two saturating terms are fitted through the transistors' 1 dB point and the top of their
  compression run (-3 dBm): a bound on the cube's argument, and a limiter on the output
  current that has no cubic term.
- The model's compression at 1.5 GHz stays close to every transistor run from -42 to
  -3 dBm (the fit's comp_dev_max_db, sign-off run on a1e81d3): within 0.05 dB at tt, 0.11 dB
  at ff_cold, 0.19 dB at ff_hot and 0.42 dB at ff_hot_rh. At ss_cold it is within 0.82 dB,
  near -3 dBm; at the
  1 dB point the model is within 0.08 dB everywhere.
- It models the fundamental, the compression and IM3. It does not model even-order
  products, noise, or the phase turn of the transistors' fundamental at large signal
  (AM-PM): the model's saturating terms bend the magnitude only.

`make model` runs the model bench at tt. It leaves the compiled model
build/model/libnac_lna.osdi, its card build/model/libnac_lna_tt.mod (`.model
libnac_lna_fit libnac_lna ...`) and the fit's figures build/model/fit_tt.txt. In ngspice:
`pre_osdi build/model/libnac_lna.osdi` in .control, `.include` the card, and an instance
`N1 rfin out ibias vdd vss libnac_lna_fit`. The model bench fits a card at every corner in
its run folder.

| Corner | 1 GHz gain: transistors / model | Difference (row model_gain, at most 0.5 dB) |
|---|---|---|
| tt | 18.454 / 18.465 dB | 0.010 dB |
| ss_cold | 19.692 / 19.697 dB | 0.005 dB |
| ff_cold | 19.090 / 19.094 dB | 0.004 dB |
| ff_hot | 16.255 / 16.268 dB | 0.014 dB |
| ff_hot_rh | 17.811 / 17.821 dB | 0.010 dB |

These gains are of lna alone, as the model bench simulates it. The ac bench's libnac adds
the detector's coupling on out, about 0.04 dB at 1 GHz (18.40 dB at tt).

## Self-test

![code error at the five corners and over 30 mismatch samples](code_error.png)

(docs/code_error.png, made by `python3 docs/plot_code.py` from the run's selftest bench.)

How to use it:
1. Hold rst_n low, then release it. The sequencer leaves reset on the second rising edge of
   clk after rst_n rises (its reset synchroniser).
2. Feed -27 dBm at 1 GHz into rfin and start clk at 20 MHz. en is high, raised once vdd was
   within 1.62-1.98 V: with en tied to vdd, or rising with it, the wake circuit does not act
   (section Modes), and a search started while the amplifier settles reads a die that is not
   yet biased.
3. Raise start, at least 3 ns away from a rising edge of clk. E0 is the first rising edge
   that sees start high out of reset. test_en rises on E0 and turns the test path on.
4. From E0, SETTLE = 16 cycles (800 ns) pass while the test path wakes from its sleep and
   settles (0.6-0.8 us at the corners). Then come four trials, each setting sel one full
   cycle before its strobe on cmp_clk.
5. done rises 23 cycles (1150 ns) after E0, and test_en falls on the same edge. code[3:0] is
   then valid and sel rests on the result's tap.
6. Code k reads as a gain of 6.5 + k dB, the middle of its 1 dB step: 0 is 6-7 dB and 15 is
   21-22 dB.

The tester's sequence in the benches:
- rst_n rises at 40 ns, start at 100 ns, clk rises at 25 + 50k ns;
- reset is released at 125 ns and E0 falls at 175 ns, where test_en rises;
- done rises and test_en falls at 1325 ns (both cross vdd/2 at 1326.6 ns), and the bench
  reads code 1 ns later.
- With the IP off before the test (the selftest_wake bench): en rises at 100 ns and the whole
  sequence comes 2 us later; the code must equal the one of the run that starts on.

| Corner | Code | Reads | 1 GHz gain | Error (row at most 2 dB) | Unquantised reading |
|---|---|---|---|---|---|
| tt | 12 | 18.5 dB | 18.34 dB | 0.16 dB | 18.29 dB |
| ss_cold | 13 | 19.5 dB | 19.58 dB | 0.08 dB | 19.74 dB |
| ff_cold | 13 | 19.5 dB | 19.01 dB | 0.49 dB | 19.00 dB |
| ff_hot | 9 | 15.5 dB | 16.14 dB | 0.64 dB | 15.62 dB |
| ff_hot_rh | 12 | 18.5 dB | 17.70 dB | 0.80 dB | 17.90 dB |

(`signoff sim signoff/libnac.toml selftest --corner C --samples 0`, 2026-12-25, on the design
of c8c9392 with the deck of R11.) Over the 30 mismatch samples at tt every sample reads code 12, the error 0.0005 to 0.31 dB (sample 3), the unquantised reading within -0.41 to +0.40 dB of the gain (the sign-off run in CI on 424be58, 2026-12-25). No trim is used.

On the production tester. The tester probes the bare die, so its 50-ohm source reaches rfin
through the probe pad, whose pad and ESD pair put their capacitance on rfin with no bond
wire. With 250 fF there (`make selftest-probe`: the selftest bench with
benches/probe_pad.inc in place of its source resistor, five corners, no mismatch,
2026-12-24, on a1e81d3):
- the 1 GHz gain of the same netlist falls by 0.07-0.11 dB (tt 18.41 -> 18.32 dB, ss_cold
  19.65 -> 19.58, ff_cold 19.06 -> 18.97, ff_hot 16.22 -> 16.11, ff_hot_rh 17.77 ->
  17.68 dB): the pad's capacitance on rfin moves the input match and takes a little of the
  tone that reaches x;
- the code follows the gain: tt 12, ss_cold 14 and ff_hot_rh 12 as without the pad; ff_cold
  12 (18.97 dB) and ff_hot 9 (16.11 dB), one code under the bare die's, as both gains sit
  within 0.11 dB of a step's edge (19 and 16 dB);
- the error against the same netlist's gain is 0.18, 0.92, 0.47, 0.61 and 0.82 dB (tt,
  ss_cold, ff_cold, ff_hot, ff_hot_rh), within the 2 dB of the gain_code row.
The code is a reading of the gain that the die has with the probe on it; a packaged part's
gain differs from it by what the package does at 1 GHz (section The input).

At a low-gain die (design review R9). A tester screens near the bottom of the range, where
the detector's output is small: behind a matched 6 dB T pad between the tester's source and
rfin (benches/pad6.inc: 16.61, 66.93 and 16.61 ohm; bench selftest_pad, rows gain_code_pad
and read_spread_pad) the die's 1 GHz gain is 12.34 dB at tt. The detector pair was
redrawn for it (W40/L0.5 followers with 1.15 pF coupling and 14 kohm gate bias, W4/L4 sinks;
the ladder refitted): its random zero fell from sigma 1.58 to about 1.0 mV while its output
near 12 dB rose by a fifth. Before the change the 30 seeded samples behind the pad read codes 4
to 8 (signed error sigma 0.85 dB, worst 1.98 dB; review table, section R9 before).
After the change, over the same 30 seeded samples behind the pad (the sign-off run in CI on
424be58, 2026-12-25): codes 5 to 7 (14, 15 and 1 samples) for 12.19-12.58 dB, the worst error
1.06 dB (sample 24, the pair's largest zero, +2.93 mV) against gain_code_pad's 2 dB, and the
unquantised reading's 3 sigma 1.26 dB (mean -0.43 dB) against read_spread_pad's 1.5 dB.

![the code's error against gain through matched pads, and the mismatch samples](selftest_sweep.png)

(docs/selftest_sweep.png, made by `make selftest-sweep PADS=0:12:2 SWEEP_JOBS=3`
(docs/plot_selftest_sweep.py), 2026-12-25, on 424be58: the selftest bench at tt with no
mismatch behind matched T pads of 0, 2, ..., 12 dB, and the mismatch samples at tt of the sign-off run in CI on 424be58, 2026-12-25, with
`--no-sim --spec` on that run's spec folder.)

| Pad | 1 GHz gain | Code | Reads | Error | Unquantised reading - gain |
|---|---|---|---|---|---|
| 0 dB | 18.34 dB | 12 | 18.5 dB | 0.16 dB | -0.04 dB |
| 2 dB | 16.34 dB | 9 | 15.5 dB | 0.84 dB | -0.38 dB |
| 4 dB | 14.34 dB | 8 | 14.5 dB | 0.16 dB | -0.38 dB |
| 6 dB | 12.34 dB | 6 | 12.5 dB | 0.16 dB | -0.28 dB |
| 8 dB | 10.34 dB | 3 | 9.5 dB | 0.84 dB | -0.30 dB |
| 10 dB | 8.34 dB | 1 | 7.5 dB | 0.84 dB | -0.33 dB |
| 12 dB | 6.34 dB | 0 | 6.5 dB | 0.16 dB | -0.36 dB |

From 6 to 18 dB the unquantised reading (gain_read_db: where vpk - vrep meets the ladder,
interpolated between the two taps that bracket it at the last decision) sits 0.04-0.38 dB
below the gain; the code's error is that plus where the gain falls within its 1 dB step.

## The sequencer

gain_seq's outputs, in clk cycles from E0 (SETTLE = 16; every output comes from a flip-flop and
changes only on a rising edge of clk):

| Output | Timing | Load and budget (the flow's constraints) |
|---|---|---|
| sel[15:0] | tap 8 at E0; the next trial's tap one cycle after each strobe; the result's tap with done; tap 0 in reset | 20 fF; settled 5 ns after the edge |
| cmp_clk | high at E0 + SETTLE + 2k for one cycle, k = 0..3 (four strobes) | 20 fF; 5 ns |
| code[3:0], done | cleared at E0; set at E0 + SETTLE + 7 (23 cycles, 1150 ns) and held until the next E0 or reset | 50 fF; 20 ns (the tester reads them on the falling edge) |
| test_en | rises at E0; falls at E0 + SETTLE + 7, on the edge where done rises; low in reset, while idle and while done is high | 50 fF (the whole test path); 5 ns |

test_en is the flip-flop that marks the search (busy), through one output buffer. The test
path therefore has SETTLE cycles (800 ns) from its enable to the first strobe. A reset in
mid-search turns it off at once, with the other outputs (within 5 ns of rst_n falling).

gain_seq is placed and routed by the OpenROAD flow (flow/config.mk, sky130hd) in a
90 x 90 um die: 157 cells after synthesis (38 flip-flops; test_en adds none), a design area
of 2,340 um2 and 50 % utilisation. The seq_flow bench judged it, `signoff sim
signoff/libnac.toml seq_flow --corner tt --samples 0`, 2026-12-25, with test_en and SETTLE
= 16 (the tree after 25627e9):

| Figure | Slow (ss, 1.60 V, -40 C) | Fast (ff, 1.95 V, -40 C) |
|---|---|---|
| Setup slack, 20 MHz with the tester's port budgets | 0.1323 ns | 1.845 ns |
| Hold slack | 0.3325 ns | 0.1018 ns |
| Testbench on the routed netlist with the corner's SDF: failures | 0 | 0 |

- The router reports 0 DRC violations, and check_antennas finds 0 antenna violations.
- The testbench checks the analog side's needs: the outputs reset within 5 ns of rst_n
  falling, sel has settled at least 45 ns before each strobe, and sel does not change in the
  first 40 ns of cmp_clk high. It checks test_en and done at every cycle of every run
  against the busy window, and that test_en changes only within 5 ns of a rising edge, once
  an edge.
- The slowest path is start into the sequencer's flip-flops (sel, trial, bitmask), with
  start taken 3 ns from a clock edge. Its slack was 0.457 ns before test_en (CI's sign-off run
  on 424be58), 0.2085 ns with test_en and SETTLE = 8 (the helper branch's run), and 0.1323 ns
  with SETTLE = 16, whose wait counter is one bit wider.

Power at 20 MHz is 75.6 uW, with the gate-level testbench's own activity (self-test runs
back to back). It comes from `make flow-power`, 2026-12-25, on the routed design that the
seq_flow run above left in build/flow, with the typical Liberty (tt, 1.80 V, 25 C), the routed
design's parasitics and the constraints' output loads. Idle with the clock running it is
59.9 uW; leakage is about 1 nW.

## The drawn core

The layout scripts are layout/lna_match.tcl and layout/lna_cancel.tcl (Magic, the kit's
device generators), built by `make gds`. DRC, LVS and extraction come from `signoff run
signoff/core.toml`: SIGNOFF PASS (2026-12-24, on a1e81d3).

| Cell | Size | Area |
|---|---|---|
| lna_match | 169.5 x 151.2 um | 25,633 um2 |
| lna_cancel | 84.0 x 70.2 um | 5,897 um2 |

![lna_match](layout_lna_match.png)

![lna_cancel](layout_lna_cancel.png)

(docs/layout_*.png, made by `klayout -zz -r docs/plot_layout.py` from build/gds after
`make gds`; lna_cancel's from the tree of 7ac7ffd, 2026-12-25, with its power-down and wake
switches.)

lna_cancel abuts lna_match's east edge, with its bottom at y 112 um of lna_match's
coordinates (lna_match spans y 60-211.2 um), so that x, y and vbc
meet across the edge. Their routes and vbn's 45 um run are wire loads in spice/lna.spice.

The drawn stages alone (benches/stages.sp, with an ideal bias) give a 1 GHz gain into 300 fF
of 15.70 dB (ff_hot) to 19.26 dB (ss_cold); the row is 11 dB (signoff/core.toml, a1e81d3;
15.69-19.26 dB on 7ac7ffd, `signoff run signoff/core.toml`, 2026-12-25, SIGNOFF PASS, with
the switches below).

Power-down and wake switches in lna_cancel (issue 13). With en low lna_bias pulls vbn and vbc
to vss. Two parts of lna_cancel then needed switches of their own:
- Msl (nfet_01v8, W 2, L 0.15, gate vbc) in series with Rls at its vss end. Without it the
  bleed's node n rose to vdd and the level shifter Mls drew its current through Rls's 40 kohm
  from vdd. With it Rls's path opens with vbc. The stages' supply current with vbn = vbc = 0
  and wk = 0 (lna_stages on the extraction, ideal 0 V sources on vbn and vbc, one `op` at
  each corner, a scratch deck on 7ac7ffd, 2026-12-25):

  | Corner | tt | ss_cold | ff_cold | ff_hot | ff_hot_rh |
  |---|---|---|---|---|---|
  | without Msl (aae2a83) | 19.4 uA | 14.2 uA | 20.5 uA | 18.6 uA | 14.4 uA |
  | with Msl (7ac7ffd) | 0.17 nA | 0.13 nA | 0.17 nA | 0.65 nA | 0.65 nA |

  With the bias on (lna with lna_bias, 100 uA into ibias, the same scratch deck's `op`) Msl
  moves pg by at most 0.15 mV, M3's current by at most 0.04 % and the supply current by at
  most 0.002 % at any corner.
- The wake switch from vbn to x (port wk, last of the cell's ports: x y out vbn vbc vdd vss
  d3 wk). x's DC path is lna_match's Rgb (20 kohm) from vbn, and x carries Cin and Cf; once
  M1 conducts, Cf's Miller factor (1 + gm1 RL, about 8) makes x about 150 pF, so through
  Rgb alone x settles with a time constant near 3 us. While wk is high a transmission gate
  ties x to vbn: Mwk (nfet_01v8, W 2, L 0.15, gate wk) and Mwkp (pfet_01v8_lvt, two
  fingers of 4 um, L 0.35, gate wkb from an inverter in the cell). An NMOS alone is open
  near vbn at ss_cold (Design failures met on the way, note 96). At x = vbn the pair reads
  1.06 kohm at tt, 0.44 kohm at ff_cold, 1.16 kohm at the hot corners and 4.8 kohm at
  ss_cold (an `op` with wk at vdd and the stages bench's bias). In operation wk is 0, and
  both are off.
  A scratch transient checked the wake (lna_stages on the extraction; the reference of
  benches/stages.sp steps on at t = 0 with vbn an ideal buffer of it; wk high from 0 to 1 us;
  1 mV at 1 GHz from the 50-ohm source; 20 ps steps, 7ac7ffd, 2026-12-25). It gives the time
  after which the 1 GHz gain stays within 0.5 dB of its settled value: 0.53 us (tt), 0.83 us
  (ss_cold), 0.99 us (ff_cold), 0.45 us (ff_hot) and 0.67 us (ff_hot_rh). At ss_cold x is
  still 36 mV below vbn when wk falls, and it settles through Rgb: the gain dips by at most
  0.29 dB (at 3.5 us) and returns within 0.21 dB by 6 us. At ff_cold the gain runs 0.5 dB low
  while wk is high, because the closed switch loads x, and returns to within 0.02 dB when wk
  falls. With wk held at 0 (the same deck on the first cut's extraction, the switch off) the
  gain at tt was still 2.9 dB low 3 us after the step. These figures take vbn as an ideal
  source: lna_bias's own vbn filter (Rbn, 40 kohm, and Cbn) lies in series with the switch
  and is not in them.
- What the switches add to x: the ac bench on 7ac7ffd (`signoff sim signoff/libnac.toml ac
  --corner C --samples 0`, 2026-12-25), each figure after the same bench's on aae2a83, the
  tree before the switches:

  | Corner | cx_pf | gain_min_db | nf_max_db | s11_max_db | gain_ripple_db |
  |---|---|---|---|---|---|
  | tt | 0.5800 / 0.5834 | 17.185 / 17.180 | 3.540 / 3.545 | -12.033 / -12.028 | 1.521 / 1.526 |
  | ff_hot | 0.7800 / 0.7831 | 14.765 / 14.759 | 4.676 / 4.681 | -10.405 / -10.400 | 1.779 / 1.784 |
  | ff_hot_rh | 0.7638 / 0.7677 | 16.119 / 16.109 | 4.155 / 4.162 | -9.730 / -9.679 | 1.974 / 1.984 |

  x gains 3.0-3.9 fF: 1.3 fF of wiring in the extraction, the rest the two switches'
  junctions and gate overlaps, most of it Mwkp's. S11 at ff_hot_rh, where the band top is
  most sensitive (about 0.013 dB a fF), moves by 0.05 dB, and the stretch row gain_ripple by
  0.009 dB, to 1.984 dB against its 2 dB. An NMOS alone would add about 1 fF, but it cannot
  wake x at ss_cold.
- Layout: Msl sits between stage 1's guard ring and the bias resistors' ring, with M2c's top
  vbc bar run on to its gate. The wake switch and its inverter sit in stage 1's ring west of
  M2c, their x strips right on M2's top gate bar. wk is labelled on metal1 at the west edge
  (y 18.0-18.2 um), between x's pin and vbc's. The inverter's vdd comes from the deep n-well
  ring of M3 in metal2; the inverter draws no static current.

lna_match's Cin (28 pF) is the specification's cap_mim_m3_1 (metal3 bottom plate on rfin,
its top plate on x through metal4) with a cap_mim_m3_2 stacked over it in the same
footprint and in parallel (metal4 bottom plate on x, metal5 top plate on rfin): eight
stacked sites, each the two generators' output in one cell. x's metal4 lies between rfin's
two plates, and rfin's metal3 per pF is half that of a single layer of MIM: rfin shows
135.5 fF to vss in the extraction and x 45.0 fF (design review R13). Cf (15 pF) is a
cap_mim_m3_2 array, whose metal4 bottom plate on y has a third less area capacitance to
substrate than a metal3 plate; y carries no capacitor of its own. That keeps S11 within the
row where heat and high resistors meet (section Gain, noise figure and input match over the
band).

Electromigration. Every strap, bus and via stack that carries DC current in both cells is
drawn for at most 80 % of the kit's DC limit at a 90 C junction (met1 and met2 2.8 mA per um
of width, met3 and met4 6.8 mA/um; via 0.29 mA, via2 and via3 0.48 mA a cut), and each
layout script states beside it the current it carries. The em bench of `signoff run
signoff/core.toml` (a1e81d3) takes the currents from an operating point of the extracted
stages with lna_bias, and each path's least width and cuts from the built GDS: the most-used
path is lna_cancel's out riser (metal3, 1.6 um, 7.03 mA of M2's current) at 64.6 % at
ff_cold; lna_match's most used is the y bus at 56.0 %. On 7ac7ffd (2026-12-25) the figures
are the same, and the level shifter's path through Msl is used at most 2.3 % (one via1 at
ff_cold). Every DC path of both cells is in the
bench: the currents at each cell's supply ports equal the sum of the named paths' currents
within 1 %, lna_cancel's replica branch and level shifter included. The table of every path is in the
review table (design review R8).

## Extraction against schematic

Each cell below reads schematic / extracted:
- schematic: `signoff sim signoff/libnac.toml ac --corner C --samples 0 --schematic`,
  2026-12-24, on the tree of a1e81d3, with no wire loads in the cells;
- extracted: the extraction, from the sign-off run on a1e81d3.

| Corner | gain_min_db | nf_max_db | s11_max_db | cx_pf |
|---|---|---|---|---|
| tt | 17.20 / 17.40 | 3.55 / 3.54 | -10.46 / -12.02 | 0.83 / 0.59 |
| ss_cold | 18.57 / 18.80 | 2.62 / 2.63 | -10.99 / -13.18 | 0.68 / 0.44 |
| ff_cold | 18.07 / 18.32 | 2.52 / 2.46 | -9.32 / -11.39 | 0.98 / 0.64 |
| ff_hot | 14.91 / 14.97 | 4.68 / 4.68 | -9.80 / -10.40 | 0.94 / 0.79 |
| ff_hot_rh | 16.50 / 16.32 | 4.06 / 4.15 | -10.37 / -9.68 | 0.83 / 0.77 |

The schematic's match is worse than the extraction's everywhere but at ff_hot_rh. Since the
redraw of design review R12 y has no capacitor of its own, and the schematic has none of its
wiring either (98.9 fF in lna_match's extraction): y's lighter load gives more gain at the
band top, and the feedback through Rf and M1's gate-drain capacitance shows x a larger
capacitance (0.83-0.98 pF against 0.44-0.79 pF extracted). The design point is the drawn y,
and the rows are judged on the extraction. Before the redraw, the schematic (with Cy) read
-10.65 to -13.74 dB and the extraction -10.06 to -12.29 dB over the old corners (run on
4966d61).

The extraction draws 0.17 mA more than the schematic at tt (failure note 47; 10.89 against
10.72 mA here), and it reads its MIMs about 4.5 % high (failure note 48).
