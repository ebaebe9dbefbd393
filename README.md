# Libnac

Libnac is a wideband (0.4-2.4 GHz) noise-cancelling low-noise amplifier IP on SKY130, for
the multi-band receiver of a wireless microcontroller, with a built-in gain self-test that a
production tester reads as a 4-bit code. One 50-ohm input serves every band with no per-band
matching network; the output drives a mixer input (300 fF).

This is the first cut: every block in transistors on the schematic (with wire-load
capacitors), the sequencer, a bench for every transistor row, and the measurement code with
its tests. Nothing is drawn yet; the model, the layout and the sequencer's flow come later
(signoff/pending lists them).

## Block diagram

```
RFIN --Cin--+-- x ------------+--------------------------+
            |                 |                          |
    vbn -- Rgb     M1 (x) -- M1c (vbc) -- y      M2 (x) -- M2c (vbc) -- out --+-- 300 fF (mixer)
                                          |                               |
          VDD -- Lpk (coil, Q 8) -- RL ---+                               +-- pkdet: vpk, vrep
                                          +-- Rf -- Cf -- x (shunt feedback)
                                          +-- Csf -- ys: M3 (lvt, body = out) from VDD to out
                                                   bleed PMOS (mirror of M2r) from VDD to out
lna_bias: ibias (100 uA from the bench) -> vbn, vbc, vbd, vbt
self-test: vpk, vrep -> tap_ladder (t0..t15 above vrep) -> tap_mux (sel one-hot) -> vtap
           sa_comp (preamp, StrongARM, SR latch: vpk against vtap on cmp_clk) -> cmp
           -> gain_seq (SystemVerilog, 20 MHz, 4 SAR trials) -> sel, cmp_clk, code[3:0], done
```

The matching stage (M1, cascode M1c, Rf) sets the 50-ohm input; M1's channel noise appears
in phase at x and y while the signal is inverted between them. The cancelling stage sums
-gm2 V(x) and the follower M3's copy of V(y) on out; with gm3 = gm2 Rs/(Rs + Rf) M1's noise
cancels. Code k reads as a gain of 6.5 + k dB.

## Results

From `signoff run signoff/libnac.toml` (the run that `make test` and `make corners` make), 2026-12-23, at the four
locked corners and 30 mismatch samples at tt, on the schematic netlists with wire loads
(build/signoff/libnac/spec/table.md). Verdict: SIGNOFF OPEN, every failed row on
signoff/pending (the model rows are not built yet). Curves and more figures:
docs/datasheet.md; the review table: docs/review.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, source available voltage to the 300 fF mixer load, least over 0.4-2.4 GHz | at least 11 | 15.647 | dB | ss_hot | 15.647 | 17.961 | met on the schematic |
| Noise figure from .noise, source at 290 K, most over 0.4-2.4 GHz | at most 5 | 4.6844 | dB | ss_hot | 2.6545 | 4.6844 | met on the schematic |
| Input reflection, 50 ohm port, mixer load on the output, most over 0.4-2.4 GHz | at most -8 | -9.8359 | dB | ff_cold | -11.647 | -9.8359 | met on the schematic |
| Gain read by the self-test from a -27 dBm 1 GHz tone, against the 1 GHz gain of the same netlist, no trim | at most 2 | 0.46738 | dB | tt | 0.070995 | 0.46738 | met on the schematic |
| The same, under mismatch: every one of 30 seeded samples at typical | at most 2 | 0.66343 | dB | tt sample 8 | 0.33287 | 0.66343 | met on the schematic |
| Input IP3 at 1.5 GHz, two tones on the model, third-order coefficient from a transistor compression run at the same corner | at least -12 |  | dBm |  |  |  | not measured |
| Supply power, amplifier and test path, bench bias current included | at most 20 | 17.971 | mW | tt | 17.971 | 17.971 | met on the schematic |
| Model against transistors: difference of the 1 GHz gain at the same corner | at most 0.5 |  | dB |  |  |  | not measured |
| Rollett K with 50 ohm ports, least over 10 MHz-10 GHz | at least 1 | 3.5108 |  | ff_cold | 3.5108 | 4.1731 | met on the schematic |
| Noise figure at 1 GHz | at most 3.5 | 4.4205 | dB | ss_hot | 2.3374 | 4.4205 | missed on the schematic (stretch) |
| In-band gain ripple, most minus least over 0.4-2.4 GHz | at most 2 | 2.4882 | dB | ss_hot | 1.3136 | 2.4882 | missed on the schematic (stretch) |
| gain_seq's testbench: mismatches and timing violations over every code and the edge cases | at most 0 | 0 |  | tt | 0 | 0 | met |

## Set-up and use

Two commands on a fresh machine (tools: `signoff`, ngspice, xschem, Icarus Verilog, yosys
and the SKY130 kit under $PDK_ROOT; PyPI packages are installed by the Makefile):

    make typ     # every bench at the typical corner
    make test    # Python tests, the whole sign-off run (every corner, 30 mismatch samples)

Also: `make corners` (the sign-off run alone), `make selftest` (the tester sequence at
typical), `make netlists` (the xschem leaves into build/xschem). `make core`, `make model`
and `make iip3-sweep` stop with 'not built yet'.

`signoff` is a tool this project needs: it judges the rows of the specification on the
benches (signoff/libnac.toml, which includes the locked signoff/libnac.limits.toml). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands on signoff/pending.

## Files

| Folder | What |
|---|---|
| xschem/ | the leaf cells, one a file: lna_match, lna_cancel, lna_bias, pkdet, tap_ladder, tap_mux, sa_comp |
| spice/ | the levels above: lna.spice (with the coil Lpk, Q 8 at 2.4 GHz), libnac.spice |
| rtl/ | gain_seq.sv (sequencer), its testbench and runner |
| benches/ | ngspice decks: ac, sp, power, selftest (transient with d_cosim, and its .ac) |
| measure/ | Python: raw reader, S-parameters, K and mu, NF, gain, the post scripts |
| tests/ | pytest against scikit-rf; cases/ (inputs written here), faults/ (planted bugs) |
| signoff/ | configuration, the locked limits' copy, the pending list |
| docs/ | datasheet, review table, failure notes |
