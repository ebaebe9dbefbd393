# Design failures met on the way

Each note: what failed, its cause, its fix. Figures name their run: `signoff sim
signoff/libnac.toml BENCH --corner C` (or the scratch runs named), 2026-12-23, on the
schematic netlists with their wire loads.

## Amplifier (lna_match, lna_cancel, lna_bias)

1. **NF over 5 dB at ss_hot.** First sizing (Rf 250 ohm, M2 300 um at 6 mA, gm2 67 mS)
   read NF 5.06 dB at 0.4 GHz at ss_hot (scratch deck, source referred to 290 K).
   Cause: M2's share of F - 1 was 1.3, not the budget's 0.57: its channel-noise factor is
   near 1.9 at L 0.15, and its flicker noise still carries 19 % of its noise at 0.4 GHz;
   Rf's share was 0.21. Fix: Rf 300 ohm (less of both shares), M2 403 um at 15 uA/um
   (gm2 72 mS at the same current), M1 227.5 um for the gm1 of 45 mS that Rin = 50 ohm then
   needs. ac at ss_hot now reads nf_max_db 4.68.
2. **M1 and M2 ran 15 % under their currents.** A one-finger 6.5 um reference against
   5 um fingers in M1 and M2 copied a different current density (narrow-width and edge
   effects). Fix: every finger of M1, M2 and M2r is 6.5 um, the reference MNR is one of them.
3. **The bleed PMOS could not reach 3 mA at ss_cold.** At 1.62 V and -40 C, an 80 um pfet
   needs VSG 1.37 V for 3 mA, and a diode-connected reference stacked on M2r and its
   cascode leaves at most 1.0 V. Fix: the follower Mls level-shifts the reference's drain
   down to the PMOS gates, so the gate reaches 0.19 V (VSG 1.43 V) at ss_cold with M2r
   still cascoded.
4. **M2c out of saturation at ss_cold.** out sits at VDD - Vgs3 (0.57 V at ss_cold), and
   with vbc = vbn + 0.48 V M2's drain was at 0.43 V, leaving M2c 0.15 V. Fix: Rc 4.8 to
   3.5 kohm, vbc = vbn + 0.35 V: M2 and M2c each keep about 0.29 V at ss_cold. out stays
   at 0.58 V, under the architecture's 0.65 V headroom budget: M3's Vgs at 2.5-3 mA is set
   by gm3 = gm2/7, so out can only rise with a smaller I3, which DR1 forbids. Open budget,
   listed on the pending list.
5. **Load resistor 33 % high.** RL drawn from 330 ohm a square read 265 ohm (y at 0.81 V):
   the heads of res_high_po add about 73 ohm at 5.73 um and 525 ohm at 0.69 um. Fix: every
   length from a fit at tt, R = 72.8 + 56.6 L (W 5.73 um), R = 525 + 471 L (W 0.69 um).
6. **S11 and NF at the band's bottom.** Cin of 15 pF gave S11 -10 dB and 0.3 dB more NF at
   0.4 GHz (its 27 ohm reactance in series with the port). Fix: Cin 25 pF.
7. **Gain ripple 2.39 dB at tt (stretch row).** The output pole: M2c's 403 um drain on out.
   Fix: M2c 260 um (its Vgs rises, M2's VDS falls to 0.23 V at ss_hot), ripple 1.84 dB at
   tt; still 2.49 dB at ss_hot, on the pending list. A larger peaking coil did little
   (4.8 to 20 nH: 2.38 to 2.05 dB), as the roll-off is at out, not y; Lpk is 12 nH.
8. **Test-path bias current a third low at ss_cold.** The 0.65 um copy MNt lost a third of
   its current to narrow-width effects. Fix: 1.3 um (about 20 uA), vbt 3.5-5.2 uA over
   corners.

## Benches

9. **sp's operating point failed at ss_hot and still printed figures.** rfin had no DC path
   behind Cin and the port's DC block: the operating point failed, ngspice went on from a
   transient start, and idd_ma read 14.5 mA against ac's 10.1. Fix: 1 Gohm from rfin to
   ground (the application's 50-ohm source holds it at 0 V); DR7's idd_ma comparison is
   the check that shows it.
10. **A planted open Csf gave a failed operating point, not a cancellation fault.** A Csf
    left with one plate floating made the matrix singular. Fix: the planted bug removes
    Csf, so M3's gate is held by Rsb alone.

## Measurement code (measure/)

11. **The port-swap test could not see an S12/S21 exchange.** The first network (series R,
    shunt R, series C) is reciprocal. Fix: a second, non-reciprocal network (a 40 mS
    transconductor with feedback and loads, |S21| 1.6, |S12| 0.085).
12. **A mu test case meant to be unstable was stable** (mu 1.05), its S picked by eye.
    Fix: values with K 0.59 and mu 0.41; the test asserts which side of 1 each case is on.
13. **A noisy 50-ohm load adds to inoise:** a matched 6 dB pad read 9.03 dB. Fix: the
    pad's load is noiseless, and NF is never taken from the sp bench (the ac bench's load
    is the noiseless 300 fF).
14. **`.options temp=16.85` with the source's `dtemp` put the source at 279.85 K**: dtemp
    is relative to the run's temperature. Fix: one or the other.
15. **`write f.raw ac1.v(p1)` names the vector `v(ac1.v(p1))`.** Fix: setplot and plain
    names.
16. **The noise-share script counted resistor lines twice**: each ngspice line
    `onoise_r...` has `_thermal` and `_1overf` lines below it, and Rf read 0.37 of F - 1
    instead of 0.18. Fix: lines ending in those suffixes are skipped.

## Detector and ladder (pkdet, tap_ladder)

Figures from the blocks' scratch benches during design, through signoff sim (not kept in the project; pkdet and tap_ladder with an ideal 5 uA vbt diode and
vbd at 1.30 V, all four corners, 2026-12-23).

17. **The ladder's first reference had no headroom.** A PMOS diode stacked on a Vgs-based
    Vref: pfet_01v8 needs 1.07-1.3 V of |Vgs| at ss_cold, and 1.62 V cannot also hold a
    0.6 V Vref. Fix: a common-gate sense device, a source-follower level shift, and PMOS
    current sources with no diode in that branch.
18. **The sense device's current flowed into Rref** and spoiled the tracking over the
    resistor corner (tap scale 0.989 at ss_hot against the 0.942 needed). Fix: a matched
    W 2 L 16 sink takes it back out.
19. **Supply steps kicked the taps**: with the loop's cap to vss, a 50 mV step on vdd moved
    the taps 8 mV and rang for 500 ns. Fix: the compensation cap to vdd: 1.5 mV, settled in
    250 ns.
20. **The detector pair's random offset was 2.2 mV** with 0.1 pF coupling and a W 8 L 0.5
    follower. Fix: 0.30 pF coupling, W 16 L 0.5, sinks of 2 x 2 unit devices: 1.23 mV. The
    coupling now loads out with about 40 fF, above the 30 fF budget.
21. **vbd was 0.1-0.2 V low for the detector.** A single W 0.5 L 4 diode gave 1.10-1.22 V,
    under the 1.25 V that keeps vrep above 0.45 V at ss_cold. Fix: two stacked W 16 L 1
    diodes at 5 uA: 1.24-1.40 V over the corners.

## Comparator, mux and sequencer (sa_comp, tap_mux, gain_seq)

Figures from the blocks' scratch benches during design, through signoff sim (not kept in the project; 2026-12-23, four corners, 30 samples at tt).

22. **A NAND SR latch on the StrongARM outputs gave hysteresis** (+0.3 mV ignored after a 0,
    +-1.35 mV on a ramp): a NAND's input capacitance follows its output state, so the two
    latch nodes were loaded unequally. Fix: an inverter on each latch output, then a NOR SR
    latch; hysteresis is one ramp step (0.075 mV).
23. **False decisions at 0.1-0.2 ns time steps**: the integrator could land the
    regenerating latch on the wrong side (inputs 110 mV apart decided wrongly). Fix: a
    50 ps maximum step in the comparator decks (the selftest transient uses 20 ps).
24. **Slow recovery after an overload**: a 0.5 mV input right after a 30 mV one of the
    other sign read wrongly; stage 1's time constant was 21 ns. Fix: a smaller stage-2 pair,
    35 kohm stage-1 loads and an 18 uA tail: about 6 ns, and an overload clears within one
    cycle.
25. **A vtap step leaked onto vpk** through the input pair's shared source and its 1.0 pF
    Cgs (errors of 1.1-1.3 mV at the decision). Fix: about 100 fF cross-coupled
    neutralisation capacitors; errors at most 0.5 mV.
26. **Nothing was reset in d_cosim before the first clock edge**: d_cosim starts its inputs
    at 0 with no edge, the asynchronous reset never fired, every sel was low at the
    operating point and vtap floated. Fix: the cosim include gives rst_n a falling edge at
    10 ps and holds sel0 high for 1 ns.
27. **The comparator's first offset sigma was 0.9 mV**: latch and stage-2 offsets were
    divided by too little gain. Fix: a larger first pair and more gain ahead of the latch:
    0.53-0.56 mV.
28. **d_cosim's Icarus simulation runs once per ngspice process**: a second analysis in the
    same deck (an op before the transient, or the .ac after it) failed with 'This VVP
    simulation has already run and can not be reused'. Fix: the power deck holds one
    transient; the selftest bench runs its transient and its .ac as two ngspice processes of
    one run (benches/selftest.sh), and checks that both drew the same mismatch.
