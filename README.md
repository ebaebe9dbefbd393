# Libnac

Libnac is a wideband (0.4-2.4 GHz) noise-cancelling low-noise amplifier IP on SKY130, for
the multi-band receiver of a wireless microcontroller, with a built-in gain self-test that a
production tester reads as a 4-bit code. One 50-ohm input serves every band with no per-band
matching network; the output drives a mixer input (300 fF).

Every block is in transistors, with the sequencer, a bench for every row and the
measurement code with its tests. The two amplifier stages, lna_match and lna_cancel, are
drawn (Magic scripts in layout/), and every row is simulated on their extraction. The bias
and the test path are still simulated from their schematics with wire loads.

The amplifier has a Verilog-A model (model/libnac_lna.va), fitted to the transistors at
each corner, which the iip3 and model_gain rows judge. The sequencer goes through its
OpenROAD flow on sky130hd (flow/), with slack, DRC, antenna and gate-level rows of the
project's own. signoff/pending lists what is still missed: the stretch row nf_1g.

## Block diagram

```
RFIN --Cin--+-- x ------------+--------------------------+   Cin: cap_mim_m3_1 (rfin on metal3)
            |                 |                          |   with cap_mim_m3_2 stacked over it
            |                 |                          |   in parallel (rfin on metal5), 28 pF
    vbn -- Rgb     M1 (x) -- M1c (vbc) -- y      M2 (x) -- M2c (vbc) -- out --+-- 300 fF (mixer)
                                          |                               |
          VDD -- Lpk (coil, Q 8) -- RL ---+                               +-- pkdet: vpk, vrep
                                          +-- Cf -- Rf -- x (shunt feedback; Cf's plate on y)
                                          +-- Csf -- ys: M3 (lvt, body = out) from VDD (d3) to out
                                                   bleed PMOS Mb + Rb (mirror of M2r) from VDD to out
lna_bias: ibias (100 uA from the bench) -> vbn, vbc, vbd, vbt
self-test: vpk, vrep -> tap_ladder (t0..t15 above vrep) -> tap_mux (sel one-hot) -> vtap
           sa_comp (preamp, StrongARM, SR latch: vpk against vtap on cmp_clk) -> cmp
           -> gain_seq (SystemVerilog, 20 MHz, 4 SAR trials) -> sel, cmp_clk, code[3:0], done,
              test_en (the test path on from the start edge to done)
```

The matching stage (M1, cascode M1c, Rf) sets the 50-ohm input; M1's channel noise appears
in phase at x and y while the signal is inverted between them. The cancelling stage sums
-gm2 V(x) and the follower M3's copy of V(y) on out; with gm3 = gm2 Rs/(Rs + Rf) M1's noise
cancels. Code k reads as a gain of 6.5 + k dB.

## Results

The figures below come from `signoff run signoff/libnac.toml`, the run that `make test` and
`make corners` make, in CI on a clean clone of 424be58, 2026-12-25, after the detector's
change of design review R9 (build/signoff/libnac/spec/table.md; the rows the table merges,
the model's two-tone row and the sequencer's flow, are from the same run).
- Corners: the five locked corners (tt; ss_cold; ff_cold; ff_hot, ff at 1.62 V and 85 C with
  the resistors low; ff_hot_rh, the same with the resistors and capacitors high); 30
  mismatch samples at tt with no pad and behind the 6 dB pad, and 10 at each of ss_cold and
  ff_hot.
- lna_match and lna_cancel were simulated from their extraction; lna_bias and the test path
  from their schematics with wire loads. signoff's table therefore says 'on the schematic';
  this table says 'met'.
- Verdict: SIGNOFF PASS. The stretch row nf_1g is missed (out of reach after three recorded
  attempts) and gates nothing; it stays on signoff/pending.
- The input as the specification names it: Cin is cap_mim_m3_1, with cap_mim_m3_2 stacked
  over it in parallel (design review R13). The rows s11_pkg, nf_pkg and gain_pkg (the
  project's own) hold the specification's limits behind a packaged input: 1 nH of bond wire
  and 250 fF at the die's pad. The largest pad capacitance that every row takes at every
  corner is 200 fF with no bond wire (a probed or flip-chip die), 400 fF behind 0.5 nH and
  450 fF or more behind 1 nH (docs/datasheet.md, section The input; that sweep ran on a1e81d3,
  before the detector's change, which added about 40 fF on out).

`signoff run signoff/core.toml`, on the same tree, also gave SIGNOFF PASS. It covers DRC
and LVS of both drawn cells, their extraction, the stages' own 1 GHz gain (15.70-19.26 dB
against 11) and the electromigration of the drawn metal (row em_use: the most-used path at
64.6 % of the kit's DC limit at ff_cold, against 80 %; every DC path of both cells is in
the bench).

Curves and more figures are in docs/datasheet.md, and the review table is docs/review.md.

The rows of the IP's modes (issue 13: idd_off_tt, idd_off, wake, test_off, band_shift,
gain_code_wake) and symbol_gain came after that run. Their benches were run one at a time
(`signoff sim signoff/libnac.toml BENCH --corner C --samples 0`, 2026-12-25); the modes'
figures at each corner are in docs/datasheet.md, section Modes, with the run named.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, source available voltage to the 300 fF mixer load, least over 0.4-2.4 GHz | at least 11 | 14.765 | dB | ff_hot | 14.765 | 18.597 | met |
| Noise figure from .noise, source at 290 K, most over 0.4-2.4 GHz | at most 5 | 4.6759 | dB | ff_hot | 2.4562 | 4.6759 | met |
| Input reflection, 50 ohm port, mixer load on the output, most over 0.4-2.4 GHz | at most -8 | -9.7299 | dB | ff_hot_rh | -13.209 | -9.7299 | met |
| Gain read by the self-test from a -27 dBm 1 GHz tone, against the 1 GHz gain of the same netlist, no trim | at most 2 | 0.79912 | dB | ff_hot_rh | 0.080736 | 0.79912 | met |
| The same, under mismatch: every one of 30 seeded samples at typical | at most 2 | 0.30912 | dB | tt sample 3 | 0.00050393 | 0.30912 | met |
| Gain read by the self-test behind a matched 6 dB pad ahead of rfin (about 12.5 dB at 1 GHz), under mismatch: every one of 30 seeded samples at typical | at most 2 | 1.0556 | dB | tt sample 24 | 0.00015362 | 1.0556 | met |
| Unquantised self-test reading minus the 1 GHz gain behind a matched 6 dB pad, over 30 seeded samples at typical: the mean plus 3 sigma (mean -0.43 dB, 3 sigma 1.26 dB; Least is the mean minus 3 sigma) | at most 1.5 | 0.83831 | dB | tt, mean plus 3 sigma of 30 samples | -1.6894 | 0.83831 | met |
| Gain read by the self-test under mismatch at ss_cold and ff_hot: every one of 10 seeded samples at each | at most 2 | 1.0097 | dB | ss_cold sample 8 | 0.0073335 | 1.0097 | met |
| Input IP3 at 1.5 GHz, two tones on the model, third-order coefficient from a transistor compression run at the same corner | at least -12 | -5.2152 | dBm | ss_cold | -5.2152 | 1.2426 | met |
| Supply power, amplifier and test path, bench bias current included | at most 20 | 19.523 | mW | tt | 19.523 | 19.523 | met |
| Model against transistors: difference of the 1 GHz gain at the same corner | at most 0.5 | 0.013785 | dB | ff_hot | 0.0037123 | 0.013785 | met |
| Rollett K with 50 ohm ports, least over 10 MHz-10 GHz | at least 1 | 4.4148 |  | ff_cold | 4.4148 | 5.0137 | met |
| Noise figure at 1 GHz | at most 3.5 | 4.254 | dB | ff_hot | 2.1761 | 4.254 | missed (stretch, pending) |
| In-band gain ripple, most minus least over 0.4-2.4 GHz | at most 2 | 1.9743 | dB | ff_hot_rh | 1.0799 | 1.9743 | met (stretch) |
| Model against transistors: difference of the two-tone IIP3 at 1.5 GHz, at the model bench's three tone levels (own row, tt and ss_cold) | at most 1 | 0.80259 | dB | ss_cold | 0.032076 | 0.80259 | met |
| Input reflection at the package's 50 ohm port, 1 nH bond wire to a 250 fF pad (pad and ESD), mixer load on the output, most over 0.4-2.4 GHz (own row) | at most -8 | -10.631 | dB | ff_hot | -13.633 | -10.631 | met |
| Noise figure from .noise behind the package's input (1 nH bond wire, 250 fF pad), source at 290 K, most over 0.4-2.4 GHz (own row) | at most 5 | 4.5645 | dB | ff_hot | 2.4413 | 4.5645 | met |
| Voltage gain, source available voltage to the 300 fF mixer load, behind the package's input (1 nH bond wire, 250 fF pad), least over 0.4-2.4 GHz (own row) | at least 11 | 15.05 | dB | ff_hot | 15.05 | 18.833 | met |
| gain_seq's testbench: mismatches and timing violations over every code and the edge cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| gain_seq routed: worst setup slack, slow / fast corner (own rows) | at least 0 | 0.457 / 1.939 | ns | | | | met |
| gain_seq routed: worst hold slack, slow / fast corner (own rows) | at least 0 | 0.268 / 0.0958 | ns | | | | met |
| gain_seq routed: router DRC, antenna nets, antenna pins (own rows) | at most 0 | 0 / 0 / 0 |  | | | | met |
| gain_seq's testbench on the routed netlist with the slow / fast SDF (own rows) | at most 0 | 0 / 0 |  | | | | met |

## Set-up and use

Two commands on a fresh machine. The tools are `signoff`, ngspice, xschem, Magic, KLayout,
netgen, Icarus Verilog, yosys, OpenVAF, OpenROAD with its flow scripts at $FLOW_HOME, and
the SKY130 kit under $PDK_ROOT. Every target that runs a bench, a post or a test first
installs the PyPI packages (once, behind the stamp build/.pypi-installed; `make deps` again).

    make typ     # every bench at the typical corner
    make test    # Python tests, both sign-off runs (the drawn core; every corner, 30 mismatch samples)

Other targets:
- `make corners`: the sign-off run alone.
- `make core`: the drawn core (its GDS, `signoff run signoff/core.toml`, then gain, S11 and
  NF of the amplifier on the extraction at every corner).
- `make model`: the model bench at tt. It leaves the compiled model, its card and the fit in
  build/model.
- `make iip3-sweep`: the long two-tone sweep on that model, into build/iip3_sweep and
  docs/iip3_sweep.png.
- `make touchstone`: the sp and sp_noise benches at every corner, written by scikit-rf as
  build/touchstone/libnac_<corner>.s2p (S-parameters, 10 MHz-10 GHz, and noise parameters,
  0.4-2.4 GHz). It fails unless each file's NF at 50 ohm equals the ac bench's within 0.1 dB
  at 0.4, 1 and 2.4 GHz (build/touchstone/check.txt). `python3 docs/plot_noise_params.py`
  then draws docs/noise_params.png and the datasheet's table of noise parameters.
- `make flow` and `make flow-power`: the sequencer placed and routed into build/flow, and its
  power at 20 MHz.
- `make gds`: the layouts into build/gds.
- `make selftest`: the tester sequence at typical.
- `make selftest-probe`: the same sequence through the production probe's pad (250 fF on
  rfin, benches/probe_pad.inc) at the five corners, into build/selftest_probe.
- `make selftest-sweep`: the self-test's error against gain, behind matched T pads of 0-12 dB
  at typical (PADS, e.g. PADS=0,6,12), into build/selftest_sweep and docs/selftest_sweep.png;
  SWEEP_SPEC=build/signoff/libnac/spec adds the panel of a sign-off run's mismatch samples.
- `make selftest-settling`: how vpk - vrep settles once the tester's tone starts
  (benches/selftest_settle.sp, no strobe) at the five corners, into
  build/selftest_settling (figures.txt); design review R11.
- `make input-allowance`: the ac_pkg bench swept over the bond wire (0-1.5 nH) and the
  capacitance at the die's pad (0-450 fF) at the five corners, into build/input_allowance
  (table.md) and docs/input_allowance.png.
- `make netlists`: the xschem leaves into build/xschem.

The layout pictures come from `klayout -zz -r docs/plot_layout.py` after `make gds`.

`signoff` is a tool this project needs: it judges the rows of the specification on the
benches (signoff/libnac.toml, which includes the locked signoff/libnac.limits.toml) and the
drawn core (signoff/core.toml: DRC, LVS, extraction and the stages' own row). Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands on signoff/pending.

## Files

| Folder | What |
|---|---|
| xschem/ | the leaf cells, one a file: lna_match, lna_cancel, lna_bias, pkdet, tap_ladder, tap_mux, sa_comp; libnac.sym, the IP's symbol (its netlist the hand-written subcircuit of spice/libnac.spice), and libnac_tb.sch, its test schematic |
| layout/ | Magic Tcl scripts of the drawn cells, one a cell: lna_match, lna_cancel |
| spice/ | the levels above: lna.spice (lna_stages with the drawn gate resistances, the inter-cell wire loads and the coil Lpk, Q 8 at 2.4 GHz; lna), libnac.spice |
| rtl/ | gain_seq.sv (sequencer, with its reset synchroniser), its testbench (RTL and gate level) and runner |
| model/ | libnac_lna.va, the amplifier's Verilog-A model (OpenVAF) |
| flow/ | the sequencer's OpenROAD flow (config.mk, constraint.sdc, its Tcl steps) |
| benches/ | ngspice decks and command benches: ac, ac_pkg (the packaged input), sp, sp_noise (noise parameters for the Touchstone files), power, selftest (transient with d_cosim, and its .ac; an input network such as probe_pad.inc may stand for its source resistor), selftest_settle (the detector's settling under the tone), stages (the drawn stages alone), em (electromigration of the drawn metal), model (transistor runs, fit, model runs), iip3_tran, iip3_sweep, seq_flow, symbol (the deck that xschem writes from the symbol's test schematic), modes (one transient through test, mission, power-down and the wake, with the reference at ibias switched by en: ref_en.inc), ac_modes (the ac bench with test_en low, then high), selftest_wake (selftest.sh --wake: the tester's sequence from power-down) |
| measure/ | Python: raw reader, S-parameters, K and mu, NF, two-port noise parameters (noiseparams), gain, the model's equations and fit (lna_model), Touchstone (with scikit-rf), electromigration (em: currents, widths and cuts), the input allowance (allowance), the post scripts (modes: the modes' currents and the wake, cycle by cycle; ac_modes) |
| tests/ | pytest against scikit-rf; cases/ (inputs written here), faults/ (planted bugs) |
| signoff/ | configurations (libnac.toml, core.toml), the locked limits' copy, the pending list |
| docs/ | datasheet, review table, failure notes, attempts/ (recorded attempts at missed rows), plot and table scripts and their PNGs |
