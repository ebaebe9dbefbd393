# Design failures met on the way

Each note: what failed, its cause, its fix. Figures name their run: `signoff sim
signoff/libnac.toml BENCH --corner C` (or the scratch runs named), 2026-12-23 for notes 1-28
(the first cut, schematic netlists with their wire loads) and 2026-12-24 for notes 29 on
(the corners closed and the core drawn).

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

## Corners closed with room for the layout (lna_match, lna_cancel, lna.spice)

Notes 29-34: scratch decks of the amplifier through signoff's corner headers (the same
models, temperatures and supplies as `signoff sim`), run during design and not kept in the
project, unless a note names another run.

29. **NF 4.87 dB and gain 14.5 dB at ff_hot on the first cut.** The bleed mirror did not
    track M2: Mpr was one 4.5 um finger at a VSD of 0.4 V against Mb's twelve 5 um fingers
    at 0.9 V, all at L 0.15, so the bleed rose to 4.26 mA at ff_hot (3.4 at tt), I3 fell to
    1.79 mA and with it M3's gm and the gain, and the bleed's share of F - 1 reached 0.24.
    Fix: Mpr and Mb of one unit finger (5 um, L 0.3), 2 and 36 units, degenerated by one
    400-ohm resistor unit (Rpr two in series, Rb nine in parallel): I3 2.8-3.6 mA over the
    five corners, the bleed's share 0.09 at ff_hot.
30. **The degenerated bleed starved at the slow corners.** At 40 uA/um with L 0.3 and
    Rb's drop the PMOS gates reached 0 V at ss_hot and ss_cold: the bleed fell to 1.9 mA at
    ss_cold and out to 0.48 V. Fix: 36 units instead of 16, 20 uA/um.
31. **Cin's bottom plate took S11 past the row.** 0.21 pF on rfin (16 units of met3 at
    12.4 aF/um2 plus their edges) took S11 at ff_hot from -9.1 to -7.6 dB. Fix: Cf's bottom
    plate onto y (y-Cf-Rf-x), Cy 0.1 pF on y and the coil from 12 to 22 nH: y's capacitive
    load above its peak turns the input impedance inductive at the band top, -10.6 dB at
    ff_hot with every plate in (`signoff sim ... ac`, 40f54d5). The gain ripple fell too,
    to 1.64 dB at ss_hot (stretch row met).
32. **Narrow M2 fingers to cut its gate resistance lost current.** 140 fingers of 3.25 um
    (Rg2 0.85 ohm) carried 17 % less than 70 of 6.5 um at tt and 29 % less at ff_cold
    against the 6.5 um reference finger (narrow-width effect). Not kept: M2 stays at 6.5 um
    fingers contacted at both ends, 3.6 ohm.
33. **A bias current rising with temperature did little.** With the bench current set
    15 % up at 85 C and 15 % down at -40 C (an ideal stand-in for a PTAT bias), the NF at
    85 C fell by only 0.1 dB. Not kept: the bias stays the mirror of the bench current.
34. **Half the current density for M1 and M2** (attempt 3 of nf_1g,
    docs/attempts/nf_1g-3.md): x's capacitance nearly doubled, S11 -6.2 dB at ff_hot.

## Drawing (layout/lna_match.tcl, layout/lna_cancel.tcl)

Notes 35-44: `signoff run signoff/core.toml --only drc,lvs,pex` and `signoff extract
signoff/core.toml CELL` during drawing, 2026-12-24.

35. **LVS: m1d in 18 pieces.** Each metal2 jumper joined one M1 drain strip to one M1c
    source strip and nothing joined the jumpers. Fix: a metal2 strap across them.
36. **LVS: a MIM's bottom plate unconnected** (Cf's metal3 sheet had no tab to y). Fix: a
    via2 and a metal3 tab.
37. **DRC licon, ct and mcon rules at the gate contacts.** Contact rows drawn in the top
    cell overlapped the generator's own gate contacts, which sit in the device cell; at
    L 0.15 the generator contacts alternate fingers at one end only, and heads at both ends
    are too close (poly.2, li.3, m1.6). Fix: a poly bar joining the heads at each end, and
    single contacts only where the generator left a finger end bare.
38. **y and m1d carried 37 fF between them**: the generator puts metal1 over every strip's
    full length. Fix: metal1 over 40 % of the m1d and y strips (17.5 fF).
39. **The guard ring near the MIM plates** added 3.6 fF on y and 2.4 fF on rfin. Fix: the
    plates 4.4 um clear of the ring.
40. **About 3 ohm in series with M2's gate**: x reached lna_match's east pin only through
    M1's narrow gate straps. Fix: the metal5 bus runs on to the east edge.
41. **LVS: eleven NMOS in lna_cancel against five**: m2d was in three pieces, each M2
    segment joined only to the M2c segment above it. Fix: metal4 joiners between the rows.
42. **capm.2b and capm.11**: a metal3 line 0.55 um under Csf's plate. Fix: on metal4.
43. **Via rules over 0.23 um strips** (m2.5, via.5a): Magic rebuilds via areas from the GDS
    cuts and wants more metal. Fix: 0.26 um metal1 pads along each bus.
44. **A poly contact 0.05 um too near M3's p-tap ring** (licon.9, psdm.5a). Fix: the ring
    moved out.

## Benches and measurement on the extraction

45. **The noise shares found no M3 under the planted open_csf fault**, so the ac bench's
    post exited 1 and the fault showed as a crash, not as a missed row: with Csf out of the
    drawing M3's gate net ys lost its name. Fix: measure.shares tells M2, M3, M1 and Rf by
    the cells' ports (x, d3, vbn); the fault now fails the nf row (9.97 dB at ff_cold).
46. **Segments of a long resistor fell outside their group**: the extraction joins Rls's,
    Rbf's and Rsb's segments by unnamed nets. Fix: measure.shares merges resistor chains
    through unnamed nets before grouping.
47. **The drawn stages draw 0.17 mA more than their schematic** (10.89 against 10.72 mA at
    tt, 0.50 mA more at ff_cold): the extracted fingers carry no sa, sb (the kit's stress
    model applies), while the bias reference MNR in the undrawn lna_bias still has sa = sb
    = 0. Not mended in this issue: power 19.52 mW at tt against the 20 mW row
    (`signoff sim signoff/libnac.toml power --corner tt`); the reference follows when
    lna_bias is drawn.
48. **Magic extracts each MIM's metal3-metal4 overlap beside the MIM device**, so Cin, Cf,
    Csf and Cbf simulate about 4.5 % above their drawn value (1.32 pF more on Cin). The
    kit's extraction rule, not the layout; left as it is (a larger Cin and Cf only help at
    0.4 GHz, so the extraction reads that end of the band slightly optimistic).

## The model

49. **A false 0.07 dB step in the compression runs' gain** between 35 and 80 ns, at every
    amplitude and with the pkdet off: the DFT's window was chosen by comparing float times,
    so it held 99 or 100 samples of 3 periods by turns. Fix: measure.lna_model takes whole
    periods by sample index on the linearized uniform grid; the gain is then settled to
    0.001 dB from 20 ns on at tt.
50. **OpenVAF dropped out's capacitance**: the model's gain was 0.2 dB high at 1 GHz and
    1 dB at 2.4 GHz, with 15 degrees less phase, against its own equations in Python. The
    limiter's current was written on the branch (vss, out) and out's conductance and
    capacitance on (out, vss); the compiled model kept the resistive part and lost ddt()
    on that pair. Fix: every contribution at out on (out, vss); tests/test_lna_model.py
    compares the compiled model's .ac with the equations and checks that ten times Cout
    moves the 2 GHz gain.
51. **No limiter could be fitted at ss_cold**: the cubic fit over -36 to -16 dBm caught the
    fifth and seventh orders there (the gain is 0.9 dB down at -16 dBm), read |a3/a1| twice
    too large (intercept -7.2 dBm against about -5.5), and the cube alone then compressed
    1 dB before the transistors did. Fix: the cubic region is the runs whose gain is within
    0.25 dB of a1 (refitted until it holds), with runs from -42 dBm in smaller steps; at
    ss_cold it ends at -22 dBm, at tt at -16 dBm.
52. **The model's fundamental turned back above -7 dBm in the long sweep** (design review
    R6), with the limiter in: a bare cube, out of phase with a1, outgrew the linear term
    ahead of the limiter, whose input then fell. Fix: the cube is taken of
    xc tanh(V(x)/xc), with xc fitted (with imax) through the transistors' compression at
    the top of their run, -3 dBm; at tt the model's compression then follows the
    transistors' within 0.04 dB from -36 to -3 dBm (describing function, measure.lna_model).
53. **A failed fit went on to write into the project's root**: benches/model.sh had
    `cd root && fit && cd run`, and `set -e` does not stop inside an `&&` list, so after a
    failed fit the script compiled the model in the root. Fix: one step a line.

## The sequencer through its flow

54. **The testbench failed every trial on the routed netlist** (104 failures at the slow
    corner, 103 at the fast, with the flow's SDF; 0 with no SDF, which checks no timing):
    it wanted sel to change a whole 50 ns before each strobe to within 1 ps and the
    outputs to reset within 0.1-1 ns (design review R7). Fix: the analog side's needs
    (outputs reset within 5 ns of rst_n falling, sel settled 45 ns before each strobe, no
    sel change in the first 40 ns of cmp_clk high); seq_flow's gate-level failures are 0 at
    both corners and seq_rtl still 0.
55. **The flow repaired the wrong slow corner**: the kit's ss 100 C 1.60 V Liberty, while
    at 1.60 V the cells are slower cold (ss -40 C read 0.095 ns of setup slack against
    0.48 ns on the same routed design). Fix: slow is ss -40 C 1.60 V, and the flow repairs
    there.
56. **The gate-level run took no delays from the SDF**: OpenSTA wrote (min::max) triples
    and Icarus annotated nothing ('Chosen value not defined'), so the run passed with zero
    delays. Fix: write_sdf -include_typ; the bench fails on any other SDF message and
    checks that the SDF holds typical IOPATH values.
57. **Reset to Q written as 0 ns in the SDF**: OpenSTA does not time through the
    flip-flops' clear arcs by default. Fix: those arcs are timed for write_sdf only; the
    slack reports keep the default, since rst_n's assertion is asynchronous and false-pathed.
58. **rst_n released into every flip-flop asynchronously.** Fix: a two-flip-flop reset
    synchroniser in gain_seq (asynchronous assert, synchronous release); the tester's
    sequence now releases at 125 ns, starts at 175 ns and ends with done at 925 ns.
59. **The long sweep's IM3 was ragged below -40 dBm** (bumps of 2-3 dB about the slope-3
    line): at reltol 1e-6 the model's transient error was near IM3's level (-90 dBc). A
    first try at reltol 1e-9 stopped the operating point ('source stepping failed',
    'tran simulation(s) aborted'), and the run still wrote raw files of zeros, which the
    bench's log check let through. Fix: reltol 1e-8 in the model's decks (IM3 on its line
    from -45 dBm); the benches and `make iip3-sweep` fail on those two messages, and
    measure.lna_model refuses a tone or product of zero amplitude.

## lna_match redrawn for electromigration and the hot input match (design review R8, R12)

60. **cap_mim_m3_2's top plates could not be joined over the array**: its generator draws each
    unit column's bottom-plate contact as a metal5 strip the column's whole height, on the
    top plate's own layer, so the metal5 bus that had joined cap_mim_m3_1's top plates (via4
    over their metal4) would short them to the bottom plate. Fix: both arrays placed mirrored
    (contact columns on the west, the east column's top plate facing M1's gate stack), and
    the unit columns' top-plate strips joined by a metal5 bus beyond the contact columns'
    ends, 1.6 um from them (x along Cin's north edge, fx along Cf's south edge, Rf between).
61. **DRC after the redraw** (signoff run signoff/core.toml): the x bar on metal5, narrowed to
    2.0 um, left the via4 of x's gate stack (2.8 um tall) with 1.2 um of metal5 (met5.1,
    met5.3); and RL's 5.7 um metal2 riser made the y bus wide metal, with a y jumper 0.075 um
    inside its edge (met2.3a). Fix: the bar 3.4 um tall over the stack; RL moved 0.24 um east
    so that the riser's edges fall midway between y's jumpers, 0.35 um from each.

## The drawn core's electromigration (lna_cancel)

62. **lna_cancel's wiring was drawn for capacitance, not for current** (design review R8):
    at ff_cold and ss_cold its out risers had 6, 4 and 10 via2 cuts for 3.7, 3.0 and
    6.7 mA (0.48 mA a cut at 90 C); M2c's out bus (metal2 2.3 um, 6.4 mA) carried all of
    I(M2); M3's buses were metal2 0.95 um (2.66 mA) for up to 3.7 mA, and the 0.95 um bus
    left room for only two via1 on each of M3's strips (0.58 mA for 0.62 mA of two fingers).
    Fix: every DC path redrawn for 1.25 times its design current (layout/lna_cancel.tcl,
    each with its current and width or cuts): metal3 over M2c's out bus with via2 arrays,
    a 1.6 um out riser, M3's buses as interleaved metal2 combs with four via1 on each strip,
    the bleed's sb risers and buses widened, metal4 on the vss strap. The script writes
    build/gds/lna_cancel.em; the worst segment is at 71 % of its limit at the design
    currents, 65 % at the extraction's ff_cold/ss_cold currents. out's extracted
    capacitance rose from 77.6 to 86.3 fF (gain_min -0.03 to -0.04 dB at tt, ff_hot, ff_hot_rh).
63. **The widened buses broke two spacing rules**: the sb bus made 3.6 um tall counted as
    wide metal2 (m2.3ab: 0.28 um) against Mpr's spr pads 0.2 um off, and the bleed's out bus
    made taller came 0.1 um from pg's metal2 riser (m2.2). Fix: the sb bus 2.95 um tall, and
    the out bus widened only across n's metal3 riser at Mpr1, where metal3 can't help.

## The hot, high-resistance corner and the em bench

64. **S11 failed at the new locked corner ff_hot_rh** (`signoff run signoff/libnac.toml` in
    CI on the commit that copied the lock, 2026-12-24): -6.88 dB at 2.4 GHz against -8 dB,
    design review R12. Cause: y's capacitance (Cy's 0.1 pF, Cf's bottom plate on metal3, the
    y bus; 230 fF in all) at the top of the band, with RL and Rf at the poly's high corner and
    gm1 at its least (85 C): the feedback admittance through Rf takes a real part from y's
    load that pulls the input conductance off 20 mS; more bias current, a smaller M1c and
    another coil moved it by tenths of a dB on scratch decks. Fix: Cy removed and Cin, Cf
    redrawn as cap_mim_m3_2 (metal4 bottom plates, a third less area capacitance to
    substrate): y 98.9 fF, rfin 179.5 fF extracted; S11 -9.37 dB at ff_hot_rh (notes 60, 61
    for the drawing's own failures).
65. **The em bench's first cut drove the stages with the ideal bias** of benches/stages.sp:
    100 uA into one finger and an ideal 0.35 V for vbc give M1 2.50 mA at tt against the
    3.58 mA that lna_bias sets in the product, and less at ff_cold than at tt where lna_bias
    gives more (2.06 against 3.66 mA; `signoff sim signoff/core.toml em` at tt and ff_cold with each
    bias, 2026-12-24): every use would have read about 30 % low. Fix: the
    bench's operating point is lna (the extracted stages with lna_bias's schematic and 100 uA
    into ibias, as libnac runs them); i_m1 3.51-3.66 mA over the five corners.
66. **tests/test_shares.py failed after the redraw** (`make test`, 2026-12-24): the stored
    noise print was written again from the redrawn cells' tt run, but the test's
    EXTRACTED_NF_1G_DB still held the old run's 3.16631 dB, so the shares summed to an F - 1
    1.1 % away. Cause: the case has two parts from one run and only one was renewed. Fix: the
    figure taken from the same run's post (nf_1g_db = 3.19102).

## The em bench's replica and level-shifter paths

67. **Rls's DC ran to vss on li1**: the level shifter's current (Mls and Rls, up to 0.007
    mA; `signoff sim signoff/core.toml em --corner C --samples 0` at the five corners,
    2026-12-24) left Rls's vss end through one mcon into the bias resistors' p-tap guard
    ring, whose only metal tie to the vss strap was its bottom side: about 25 um of li1
    0.17 um wide to the west and 42 um to the east, about 1.2 kohm at the kit's 12.8 ohm/sq
    by the drawn lengths, in series with Rls's 40 kohm and missing from the C-only
    extraction, and DC on a layer the em contract keeps it off. Cause: the ring was drawn as
    a tap, and served as a wire. Fix: metal1 0.3 um over the ring's top and west sides from
    Rls's last head to the vss strap (layout/lna_cancel.tcl); DRC and LVS clean (`signoff
    run signoff/core.toml --only drc,lvs`, 2026-12-24); stages_gain at tt 17.8768 -> 17.8767
    dB, and at ff_hot gain_min 14.9351 -> 14.9345 dB, nf_max 4.72158 -> 4.72156 dB, s11_max
    -10.4103 -> -10.4105 dB (`signoff sim signoff/libnac.toml ac --corner ff_hot --samples
    0`, 2026-12-24, before and after).
68. **The em bench stopped at ss_cold with i_mls = 3.5e-13 A** (`signoff sim
    signoff/core.toml em --corner ss_cold --samples 0`, 2026-12-24, once the level shifter
    had its named current). Cause: at ss_cold Mls is cut off: its gate n sits at 0.22 V
    and pg at 0 V, so the bleed's reference loop is at its rail; Mpr gives its most, 0.177
    mA, M2rc keeps 0.03 V of VDS and M2r copies 0.0259 of I(M2), against 0.0299-0.0307 at
    the other four corners (2/70 = 0.0286 by size; the em bench's currents, and an op print
    of v(n) and v(pg) on the same deck at ss_cold). The bench
    reads a current under 1 nA as a wrong selection. Fix: i_mls may read none (measure.em,
    MAY_BE_ZERO); its device is still checked by the port sums on vdd (i_mb + i_mpr +
    i_mls) and vss (i_m2 + i_m2r + i_mls). The rail itself is not fixed here: failure
    note 3's design had pg at 0.19 V at ss_cold; every row held at ss_cold in the sign-off
    run on b66d0e4 (README).

## The input's allowance (design review R14)

69. **tests/test_allowance.py failed on its own case** (`python3 -m pytest -q
    tests/test_allowance.py`, 2026-12-24): the check that a capacitance with no figures stops
    measure.allowance reused the made-up table from which the previous check had removed NF
    at 0 fF, so the reader stopped at that hole first, with its other message. Cause: two
    checks on one table. Fix: the second check has a whole table of its own.

## Cin of cap_mim_m3_1 with cap_mim_m3_2 stacked (design review R13)

70. **The first stacked Cin failed DRC and shorted its plates** (Magic scripts of one stacked
    site in a scratch folder, `drc check` in the full style and `extract`, 2026-12-24). Three
    causes, one after another: the two generators' outputs placed as two subcells in one
    footprint broke Magic's rule that a contact layer may not overlap between subcells; with
    both top-plate contacts at full coverage the via4 contact crossed the via3 contact
    (cap2m.8); and with both units centred on the generators' own origins, cap_mim_m3_2's
    metal4 bottom plate (x) reached over cap_mim_m3_1's bottom-plate contact column (rfin on
    metal4), so the extracted cap_mim_m3_1 had both terminals on one net. Fix: the two
    generators' output flattened into one cell (lna_match_cin); each top-plate contact over
    45 % of its plate, cap_mim_m3_1's on the east and cap_mim_m3_2's on the west
    (ccov -45 and +45); cap_mim_m3_1 mirrored so its contact column lies west, and
    cap_mim_m3_2 28 um wide and 1.275 um east, its plate 1.36 um from that column
    (cap2m.11 asks 1.34 um). DRC and LVS clean on the cell (`signoff run signoff/core.toml
    --only drc,lvs`).

## The self-test at a low-gain die (design review R9)

71. **The detector's reading hung on the transient's time step** (pkdet alone, driven by an
    ideal 1 GHz sine at out through 90 ohm, at tt, 2026-12-25): with the 140 kohm gate bias
    resistors, vpk - vrep at a 12.4 dB die read 26.3, 18.5, 14.4, 12.4 and 11.3 mV at a
    largest step of 40, 20, 10, 5 and 2.5 ps, first-order in the step, and g's mean rose
    10 mV above vbd at 20 ps: the trapezoidal rule leaves a small net charge on the follower's
    gate each cycle, and 140 kohm turned it into a gate shift that the hold cap reads. The
    selftest bench ran near the converged figure only because its clocks and bridges keep
    ngspice's steps short. Cause: a bias resistor that integrates the error for 250 ns. Fix:
    Rb 14 kohm (W 0.35, L 15), high-pass 10 MHz with Cc 1.15 pF, far below the 1 GHz tone:
    the same cell read 9.96 and 9.71 mV at 20 and 5 ps, and g settles in 20 ns.
72. **A W64 detector pair loaded out past the ripple row** (`signoff sim signoff/libnac.toml
    ac --corner ff_hot_rh --samples 0`, 2026-12-25): the follower pair at W64/L0.5 (sigma
    0.81 mV of pair and sinks, 30 seeds of pkdet alone) put about 105 fF on out and the
    stretch row gain_ripple read 2.13 dB against its 2 dB (1.80 dB before); a 26 nH coil
    brought it only to 2.03 dB. A shorter channel (W64/L0.25) converted more (12.3 mV at
    12 dB) with 58 fF of gate, but its pair sigma was 1.38 mV. Fix: W40/L0.5 (76 fF of gate,
    1.97 dB of ripple, sigma 1.01 mV), with Cc 1.15 pF so that the divider stays at 0.93.
## The self-test behind a 6 dB pad (design review R9)

73. **Six of selftest_pad's 30 samples timed out** (`signoff sim signoff/libnac.toml
    selftest_pad --corner tt -j 3 --out build/r9_before`, 2026-12-24/25, the machine's load
    at 7-16 on 8 cores): samples 6, 12, 13, 14, 15 and 22 had not finished at the bench's
    10 minutes (sample 22 in its .ac, after its transient), and the row gain_code_pad was
    'not measured'. Cause: under that load a run of the selftest bench takes 9-10 minutes,
    at the limit that selftest_pad takes from selftest (design review R11). Fix for the
    record: the six samples run again with benches/selftest.sh on the header (seed = sample)
    and netlist that signoff wrote for the run, with no time limit: 548-619 s each. Open: the
    faster deck and its minutes (R11, signoff/pending); until then a loaded CI can time out
    on the rows that now run the bench 50 more times.
## The selftest deck's speed and the unquantised reading (design review R10, R11)

74. **The selftest transient ran out of its 10 minutes four at once** (`signoff sim
    signoff/libnac.toml selftest --corner C --samples 0` at ss_cold, ff_cold, ff_hot and
    ff_hot_rh side by side on main's b5a3db6, 2026-12-25, the machine's load average rising
    from 6 to 22 with other work): all four stopped at 600 s ('had not finished after 10
    minutes'); the same deck with the reading (R10), four at once with `minutes = 60` in a
    scratch copy at a load near 7, took 573-617 s. Cause: tmax 20 ps
    gave 50,340 time points over 1 us at about 11 ms each, 71 % of it the devices' evaluation
    (ngspice's rusage on 200 ns of the deck); d_cosim's share was too small to see. Fix: tmax
    50 ps (20,422 points) and the run ends 15 ns after done rises (benches/selftest_tran.sp;
    docs/review.md, R11).
75. **The strobes' timing moved with the step** (scratch runs of benches/selftest_tran.sp at
    ff_hot_rh, tmax 20 and 50 ps, cmp_clk's crossings read from the waveforms, 2026-12-25):
    the strobes fell at 576.570 ns with 20 ps and at 576.585 ns with 50 ps, against 576.560 ns
    when the simulator has a time point where the clock crosses its threshold. Cause: gs_adc
    (an adc_bridge) reads the clock only at the simulator's time points, so an edge is seen up
    to one step late, and each strobe's kick on vpk depends on when it falls: by the fourth
    decision vpk - vrep moved 0.15 mV between the 20 ps deck and the same deck with the
    strobes on time, and the 50 ps deck read 0.044 dB below the 20 ps one (gain_read_db).
    Fix: a source whose corners put breakpoints on the clock's rising threshold crossings
    (Vclk_bp in benches/selftest_tran.sp); with it the strobes fall at 576.560 ns whatever the
    step.
76. **The first settling analysis saw a 0.6 mV shift of the detector gate's mean that was not
    there** (scratch runs with the tone from t = 0 and no strobe, tt, 2026-12-25): the mean of
    g - vbd over the 5 ns before each time, by the trapezoidal rule on the 100 time points in
    that window, read -0.615 mV at 2.48 us. Cause: 100 points at 50 ps span 4.95 ns, not five
    whole cycles, and g swings 102.6 mV; a fit of a constant with the tone's first five
    harmonics to the same points gives +0.032 mV. ngspice's `meas avg` is off too, by about
    0.15 % of a swing (a 1 V, 1 GHz sine over 5 ns read 1.49 mV). Fix:
    benches/selftest_settle.sp takes each mean from a running integral (integ) read at the
    window's ends, of a small deviation, since meas keeps 7 significant digits.

## After the detector's change (design review R9)

77. **vpk's ripple and the step after a strobe passed their 1 mV budgets** (the selftest
    bench at the five corners, `signoff sim signoff/libnac.toml selftest --corner C --samples
    0`, 2026-12-25, and the sign-off run in CI on 424be58): ripple_mv 0.61 -> 1.29 mV at tt
    and 1.59 mV at ff_cold, kick_mv 0.60 -> 0.97 and 1.21 mV. Cause: the W40 follower's gate
    capacitance to vpk, with 0.93 of out's tone at the gate, couples the 1 GHz tone onto the
    6.1 pF hold cap; kick_mv reads that ripple too. Not fixed: every self-test row holds
    (worst 1.06 dB against 2 dB); the budgets stay on signoff/pending (budget_ripple_kick).

## The test path's enable, gain_seq's test_en

78. **A deck with the sequencer's test_en and a source on the same net did not start**
    (scratch deck of benches/gain_seq_cosim.inc and benches/tester.inc with `Vten test_en 0
    {vdd}` as benches/power.sp had it, plain ngspice, 2026-12-25): 'singular matrix: check
    node ags_out#branch_1_22', gmin and source stepping failed, 'Transient op failed'. Cause:
    the include's dac_bridge now drives net test_en, and a dac_bridge output is a voltage
    source: two of them on one net. Fix: benches/power.sp, which holds the test path on for
    the whole run, ties libnac's test_en to net ten_on with its own source and leaves net
    test_en to the sequencer; benches/selftest_tran.sp lost its source, so the sequencer drives
    libnac's test_en. With the fix the power bench read 19.523 mW at tt, as before.

## The IP's symbol and its test schematic (issue 13, section 4)

79. **xschem wrote 'xdut - libnac IS MISSING' and exited with code 10** (the first netlist of
    xschem/libnac_tb.sch with the kit's xschemrc, a scratch run,
    2026-12-25). Cause: the kit's symbol path does not hold xschem/, and xschem does not look
    beside the schematic, so the instance of libnac.sym was dropped. Fix:
    benches/symbol_netlist.sh appends the project's xschem/ to XSCHEM_LIBRARY_PATH (--tcl),
    and it fails on any non-zero exit code (10 for a netlist error) or 'IS MISSING'.
80. **xschem flagged 18 undriven nodes and exited with code 10** (the same netlist once the
    symbol was found, 2026-12-25): test_en, clk0 and sel0..sel15. Cause: the first test
    schematic held the test path idle by `.include benches/test_path_idle.inc` in its code
    block, whose sources xschem cannot see, and the symbol's pins are inputs. Fix: the
    sources (Vten, Vclk, Vsel[0:15] at 0 V) are drawn in the schematic, each pin on a net of
    its own name. cmp, an output left open, carries a noconn.
81. **The first symbol run stopped on 'unknown subckt: ... lna_match'** (`signoff sim
    signoff/libnac.toml symbol --corner tt --samples 0`, 2026-12-25). Cause: the bench had
    no `cell` list, and a command bench gets only the cells it lists: $SIGNOFF_NETLIST was
    empty (27 bytes). Fix: the bench lists the seven leaves of [library] cells.

## Noise parameters in the Touchstone files (issue 13)

82. **The noise fit did not close with an inductor in the source** (a first benches/sp_noise.sp
    with a termination of 50 ohm + 6 nH; the stored case tests/cases/lnet.cir, 10 ohm series
    and 20 ohm shunt, through tests/cases/noiseparams_bench.sp at 16.85 C, 2026-12-25): the
    input-referred noise of the inductive termination was off its closed form at random, by
    up to 8.7e-6 from point to point, the other four by a steady -3.3e-7 (ngspice's Boltzmann
    constant, 1.38064852e-23, against 1.380649e-23); the fit's residual was 1.9e-6 against
    7.7e-11 with capacitors only, and 4.0e-5 on the amplifier at tt (sp_noise at tt,
    `signoff sim` of the bench, fit_resid_max). Cause: ngspice's .noise reads a circuit with an
    inductor 1e-6 to 1e-5 off at random; the amplifier's own coil leaves 1.4e-5. Fix: only
    resistors and capacitors in the terminations (25 ohm + 1.5 pF and 50 ohm + 3 pF for the
    reactive pair), and the residual's bound (measure.noiseparams.RESID_MAX) at 1e-3, far
    above the coil's scatter and far below what another circuit or operating point gives.

## The IP's modes: power-down, wake, the test path asleep (issue 13)

83. **With the biases at vss, lna_cancel's level shifter still drew 19.4 uA** (a scratch deck
    of lna with the present cells, the reference off and vbn, vbc held at vss by ideal
    switches, operating point at tt, 2026-12-25): pg = 0.83 V over Rls's 40 kohm. Cause: with
    M2r and M2rc off, nothing pulls the bleed loop's node n down; it rises to vdd and Mls, a
    follower from n, drives Rls. Fix: Msl, an nfet in series with Rls at its vss end, gated by
    vbc, so the level shifter opens with the bias (lna_cancel redrawn).
84. **The first wake took more than 6 us** (the same deck, a transient with a -40 dBm 1 GHz
    tone, the reference switched on at 0.2 us, tt): the 1 GHz gain was still 3 dB low 6 us
    after, x at 0.67 V of its 0.81 V. Cause: x is biased only through Rgb (20 kohm) from vbn,
    and vbn through Rbn (40 kohm) from the reference; x carries Cin (28 pF) and Cf (15 pF),
    and Cf is multiplied by M1's gain (about 9) while M1 turns on. Fix: wake switches that tie
    vbn to the reference node a and x to vbn for a pulse after en rises (design below).
85. **Smaller bias resistors alone did not wake in time** (the same deck with Rbn 1.6 kohm and
    Rgb 3 kohm, no switches, tt and ss_cold): 1.8 and 1.9 us to within 0.5 dB of the gain at
    4 us, which was itself still 0.1-0.2 dB short of the final gain. Cause: Cf's Miller
    multiplication makes the input bias node about 160 pF; only a low-impedance drive during
    the wake settles it. Not used: it also cost noise at the input.
86. **A wake pulse of 0.6 us, or of 1.0 us, ended before the bias network had charged** (the
    same deck with ideal switches of 500 ohm, tt): after the pulse, vbn sat 13-30 mV low and
    recovered through Rbn and Rgb over microseconds; the gain was 0.9 dB low 3.4 us later.
    Cause: the 100 uA reference charges about 52 pC (Cin, Cf, Cbn) before a settles, 0.5 us
    at tt, and a settles over another microsecond. Fix: the pulse ends only after the
    reference has settled: lna_bias's Cw is discharged by MNw, a 1/200 copy of the reference,
    so the pulse lasts a fixed time after a reaches its value.
87. **A strong wake switch on x loaded the input** (ideal switches of 100 ohm, pulse 3 us, tt):
    during the pulse x was tied through 100 ohm to vbn, whose 5 pF is an AC ground, and the
    1 GHz gain sat 1.8 dB low until the pulse ended. Fix: 1 kohm in series with the x switch:
    the gain is then 0.2 dB low during the pulse, and within 0.5 dB of the final gain 1.16 us
    after en rises (tt), 1.33 us at ss_cold and 1.34 us at ff_hot_rh (ideal switches).
88. **Thin-oxide switches do not conduct at the bias nodes at ss_cold** (a DC run of one W4
    switch with its gate at vdd and its channel at 0.874 V, vbn at ss_cold 1.62 V -40 C):
    318 kohm for nfet_01v8, 18 kohm for nfet_01v8_lvt, 1.1 Mohm for pfet_01v8 with its gate at
    0 V. Cause: vbn is 0.75-0.87 V, and the gate drive above it is under the threshold with
    its body effect. Fix: the native nfet_03v3_nvt (threshold near 0 V): 544 ohm there (W4,
    L0.5); off with its gate at 0 (VGS -0.8 V), and no DC across it in operation.
89. **Putting the test path to sleep moved out's load** (the ac bench at tt with vbt, or vbt
    and vbd, forced to 0 V): the 2.4 GHz gain rose 0.17 and 0.12 dB. Cause: the detector
    follower's gate capacitance, which out sees through its coupling cap, falls by about
    30 fF when it carries no current (92 to 60 fF at tt). Fix: Cx, a small MIM from the gate
    to vss through M13, switched in while the test path sleeps. The first Cx (4.4 um, M13 W8)
    made out's load in mission larger than in test mode at ff_hot_rh (cap high): the stretch
    row gain_ripple read 2.044 dB there (at most 2). On the redrawn lna_cancel, Cx 3.4 um
    with M13 W4 read 1.991 dB and a shift between modes of at most 0.044 dB (ff_cold); once
    lna_bias's native wake path joined x (note 97, about 5 fF more on x) it read 1.997 dB,
    and Cx became 3.3 um: 1.991 dB at ff_hot_rh and 0.047 dB at ff_cold against the 0.05 dB
    row (the ac and ac_modes benches, 2026-12-25). The two rows leave little to each other.

## The modes benches (issue 13, sections 1 and 2)

90. **The step pacer left the step at 1 ns** (a pacer alone in plain ngspice, tmax 1 ns,
    2026-12-25). A 2-3 GHz sine gated on by a B-source's condition, or a sine and cosine pair
    at 2.5 and 3 GHz, gave steps of 0.6-1 ns in the window where they ran, not 40-50 ps.
    Cause: at 1 ns steps the pacer was sampled at whole or half periods, its samples looked
    constant, and the truncation-error control never saw it. Fix: each pacer window of
    benches/modes.sp opens on a breakpoint (the PWL source Vpace), where ngspice restarts
    with a small step, and from there the pair (one of them always curving) holds the step to
    44.4-50.6 ps at 2.75 GHz; measure.modes fails a run whose step exceeds 55 ps where it reads.
91. **measure.ac_modes refused the first ac_modes run** (`signoff sim signoff/libnac.toml
    ac_modes --corner tt --samples 0`, 2026-12-25): "op_low.raw: plot 'Operating Point' lists a
    vector twice". Cause: ngspice's `write FILE v(vdd) v(test_en)` on an operating-point plot
    writes the plot's scale first, and that scale is v(vdd). Fix: the deck prints vdd and
    test_en at each run's operating point into test_en.txt (`print ... > file`), which
    measure.ac_modes reads as measure.selftest reads its file. The run then gave 0 dB for every
    shift (test_en is not used inside yet) and measure.ac's figures of both runs equal the ac
    bench's (gain_min_db 17.185, nf_max_db 3.5399, s11_max_db -12.0328).
92. **The modes bench read a wake of 0.661 us for an IP still waking** (the first modes run,
    on the present circuits with a scratch copy of spice/libnac.spice that adds the 0 V
    source Vtp, tt, 2026-12-25). The final window's halves agreed within 0.05 dB, but the
    final gain, 16.597 dB, was 1.73 dB under the mission gain, 18.326 dB. Cause: with the
    reference off (it follows en) the bias of the present circuits runs down, and it comes
    back over more than 10 us: vbn and x recharge the input's coupling capacitors through the
    bias filter's resistors (x at 0.38 V 2 us after the reference starts, 0.71 V at 8 us,
    0.75 V at 12 us), so the gain crept up by only 0.04 dB over the final 500 ns. Fix:
    measure.modes also requires the final gain within 0.1 dB of the mission gain (the same
    mode and tone); the run now fails, "the IP is still waking at the run's end", and its
    message names the figures told before the wake (idd_off_ua 719.98 uA: the bias is still
    running down 5 us after en falls). The wake itself is left to the circuits (issue 13,
    section 1: the power-down switches and the wake circuit).
93. **The self-test from power-down read code 0** (`signoff sim signoff/libnac.toml
    selftest_wake --corner tt --samples 0`, 2026-12-25, present circuits): zero_mv -0.0247 mV
    against zero_ac_mv 0.0554 mV, so measure.selftest stopped; i3_mod 1810 (M3 carried no
    current), code 0 against the selftest bench's 12. Cause: the one of note 92; 1.9 us
    after en and the reference rise the IP is not awake (the supply current 0.22 mA at
    2 us, 5.8 mA at 12 us, against 10.85 mA on). Not fixed here: the bench shows it, as it
    should, until the wake circuit lands.
94. **The test path did not wake within the sequencer's 400 ns** (the selftest bench at tt,
    `signoff sim signoff/libnac.toml selftest --corner tt --samples 0`, test_en from gain_seq,
    2026-12-25): code 12, but at the last decision vrep was 0.127 V and the ladder's taps
    were below it (no current), so the reading failed; with the vvp of the old sequencer the
    same run had read code 0. Cause: asleep, every bias of the test path is at vss; vbt and
    vbd came up at 5 uA into 4-5 pF (0.5-0.8 us), and the ladder's loop restarted from its
    sleep state with w (6.5 pF of mirror gates) slewed by a 5 uA sink and y lifted by
    J = 0.75 uA: 1.2-2.9 us to 0.2 % in a run of the ladder alone. Fix: the test-path bias at
    20 uA a diode (60 uA while on), the ladder's follower sink at 40 uA and J at 3 uA (MA
    four times wider, the same density), y held at vdd while asleep: the ladder alone settles
    in 0.33-0.70 us (0.70 at ss_cold); gain_seq's SETTLE from 8 to 16 cycles (800 ns). The
    selftest transient grew from 940 to 1340 ns.

## Power-down and wake switches in lna_cancel (issue 13, section 1)

95. **The first wake transient showed no effect of the wake switch** (a scratch deck:
    lna_stages on the extraction, the reference of benches/stages.sp stepped on at t = 0, wk
    high for 1 us, 1 mV at 1 GHz; tt, 2026-12-25): x rose as slowly as with wk held at 0
    (0.53 V against 0.52 V at 1 us), and ngspice warned 'voltage source vwk has
    non-increasing PWL time points'. Cause: the pulse's end was written `1u+10n`, which a
    pwl does not evaluate, so wk never rose. Fix: the deck writes its times as numbers
    (1010n); with them x was within 12 mV of vbn at 0.5 us.
96. **The NMOS wake switch alone did not wake x at ss_cold** (the same deck at ss_cold with
    the first cut, Mwk W 2 L 0.15 alone, 2026-12-25): x was 91 mV below vbn at the end of the
    1 us pulse and 61 mV below at 2 us, and the 1 GHz gain was 4 dB off its final value at
    2 us. Cause: near vbn (0.85 V) Mwk's VGS is vdd - vbn = 0.77 V, under its Vth of 0.95 V
    with the body effect: at x = vbn it read 0.39 Mohm at ss_cold, against 1.6 kohm at tt.
    And x's capacitance is not Cin + Cf (43 pF) once M1 conducts but about Cin + Cf (1 +
    gm1 RL), some 150 pF: through Rgb alone x settles with a time constant near 3 us, not
    0.9 us. Fix: Mwkp, a pfet_01v8_lvt (two fingers of 4 um, L 0.35), in parallel as a
    transmission gate, its gate on wkb from an inverter (Min, Mip) inside lna_cancel, so the
    port list stays x y out vbn vbc vdd vss d3 wk: 4.8 kohm at x = vbn at ss_cold. With it
    the gain stayed within 0.5 dB of its final value from 0.83 us on at ss_cold; with 4 um
    of PMOS (a trial, the devices added beside the extraction) it was 2.6 dB high at 2 us.
97. **lna_cancel's transmission gate did not wake x at ss_cold** (the modes bench, `signoff sim
    signoff/libnac.toml modes --corner ss_cold --samples 0`, 2026-12-25): 3 us after en rose
    the 1 GHz gain was still 0.95 dB below the mission gain and creeping up; at tt it sat
    0.14 dB low until the wake pulse ended. Cause: at x = vbn (0.87 V at ss_cold, vdd 1.62 V)
    the gate's NMOS is off and its lvt PMOS conducts only 4.8 kohm, and x, Miller-multiplied
    to about 150 pF, settles slowly behind it; the first wake pulse (Cw 1.5 pF) also lasted
    3.3 us, past the 2 us wake. Fix: a native path in lna_bias, MS2 (nfet_03v3_nvt W4 L0.5,
    about 0.5 kohm there) with Rwk (1 kohm) from vbn to x through lna_bias's new port xw, in
    parallel with the gate.
98. **A shorter wake pulse left x low** (the modes bench at tt, ss_cold and ff_cold with
    Cw 0.75 pF, 2026-12-25): 3 us after en rose the gain was 0.37, 0.74 and 0.24 dB under the
    mission gain. Cause: the reference node a settles over about 2.5 us, since Cf (Miller-
    multiplied as M1 turns on) keeps drawing charge; a pulse of 1.8 us left x about 5 mV low,
    to creep back through Rgb. Fix: Cw 1.5 pF again (about 3.3 us), and the modes bench's
    awake window 5 us, so that its final value comes after the pulse.
99. **The wake pulse, however long, left x several millivolts off** (the modes bench in CI on a
    clean clone of ae28f5f, 2026-12-25: at ss_cold the final gain of the 5 us awake window was
    0.20 dB under the mission gain, and selftest_wake's witness read node a 0.23 mV from the .ac's;
    a scratch transient of lna with the extracted stages, en stepped at 100 ns, no tone, at the
    five corners): at the pulse's end (1.65 us) x was 5.8 mV low at tt and 15.9 mV low at ss_cold,
    and crept back through Rgb over microseconds; a, pulled by vbn through Rbn, sat 0.2 mV low.
    Cause: with a, vbn and x tied, the 100 uA reference charged some 190 pF (Cin, Cbn, and Cf
    Miller-multiplied as M1 turns on): a slewed for about 1 us and then settled with a time
    constant near 0.3 us (C over MNR's gm), and the charging current through the switches left
    vbn and x behind a by 3-13 mV. Fix: a wake buffer in lna_bias, a cascoded 5T OTA (400 uA
    tail, a copy of MNR) that follows a onto x through the native MS2 while wk is high; MS1 and
    Rwk go, and a carries only gates. A first cut without cascodes and with L 1 loads had a
    systematic offset of 2-8 mV (the input devices' VDS differed by up to 0.6 V at ff); with the
    cascodes at vbc and L 2 loads x ends within 1.3 mV of its final value at every corner, the
    pulse lasts 0.86-1.16 us and a is within 0.1 mV from 1.5 us on (the same scratch deck).
100. **The ladder drew 0.74 uA asleep after a test run** (row idd_off_tt in CI on a clean clone
    of ae28f5f: 1.18 uA against 1 uA; an earlier modes run at tt had read 1.085 uA, 0.75 uA of
    it on the test path's supply; a scratch transient with a 0 V source on each test-path
    cell's supply, 2026-12-25): tap_ladder drew 0.74 uA 5 us after en
    fell, and 1.75 uA in mission mode after test mode, but nothing when the run started in
    mission mode. Cause: asleep, MPI is off and vg was left at two Vgs by the test run; it
    decayed only through MD1-MD2's subthreshold current, so MA passed current from y (held at
    vdd by MQ4) into Rref for microseconds. Fix: MQ5 holds vg at vss while asleep (tap_ladder
    gets the port tenb).
101. **The supply still drew 1.19 uA 5 us after en fell at ss_cold** (the modes bench at
    ss_cold with the wake buffer, `signoff sim signoff/libnac.toml modes --corner ss_cold
    --samples 0`, 2026-12-25; a scratch transient with 0 V sources on the stages' and the bias's
    supplies): all of it came through Lpk, 1.30 uA 3 us after en fell and 0.22 uA 5 us after.
    Cause: x, held only through Rgb to vbn, fell with a time constant near 1 us, and Cf's charge
    (its y plate at vdd through Lpk) followed it from vdd. Fix: MDx in lna_bias holds x (port xw)
    at vss while off: the same scratch transient read 2.8 nA at ss_cold and 11 nA at tt 5 us
    after en fell.
102. **The off current read negative** (the modes bench at the five corners, `signoff sim
    signoff/libnac.toml modes --corner C --samples 0`, 2026-12-25): idd_off_ua -0.08 uA at tt
    and -0.37 uA at ff_cold over the 10 cycles that end 5 us after en fell, and at ff_hot_rh
    0.0036 uA, which signoff refused as a figure that seems to lack its unit's prefix. Over
    200 cycles it still read -0.16 uA at tt, and the mean in 20 ns pieces ran +1.67, -0.56,
    -0.41 ... -0.02 uA from the pacer's return: a transient with a time constant near 50 ns,
    while the 1 ns steps before it gave 0.012 uA. Cause: through power-down's 1 ns steps the
    1 GHz tone was sampled at one phase, a false DC level at rfin for 5 us, which vanished when
    the fine steps returned and moved charge through the supply. Fix: the tone is on only
    while the pacer is (a B source, 6.3246 mV times the pacer's level), and restarts at zero
    at 5780 ns, 20 ns before the off window of 200 cycles; idd_off_ua is listed as printed in
    uA in the bench's as_printed, since a few nA at the cold corners lie some thousand times
    under the 10 uA row.
