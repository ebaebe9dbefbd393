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

RESULTS_TABLE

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
