* modes bench: Libnac's modes (power-down, mission, test; issue 13, sections 1 and 2) in one
* transient, whose operating point is the test-mode state at t = 0 (a transient, not an
* operating point, which can fall into a false state: tool notes).
* A 50-ohm port carries a -40 dBm 1 GHz tone (6.3246 mV peak EMF, 3.1623 mV available)
* wherever a window is read; the load is the ac bench's 300 fF on out; en and test_en come
* from PWL sources with 100 ps edges, the 100 uA reference at ibias is switched with en
* (benches/ref_en.inc).
*   0-200 ns      test mode (en, test_en high)     idd_test_ma, test_on_ua over 90-190 ns
*   200 ns        test_en falls: mission mode       idd_mission_ma, test_off_ua and the
*                                                   mission gain over 690-990 ns
*   1000 ns       en falls: power-down              idd_off_ua over the 200 ns that end 5 us
*                                                   after en falls (5800-6000 ns)
*   6020 ns       en rises                          wake_us: the 1 GHz gain, cycle by cycle,
*   6020-9020 ns  3 us awake                        until it last leaves 0.5 dB of its final
*                                                   value (the mean over the last 500 ns)
* measure.modes (the post) finds the edges in v(en) and v(test_en) and sets its windows from
* them; the awake window outlasts lna_bias's wake pulse (0.86-1.16 us over the corners, while
* which lna_bias's wake buffer and lna_cancel's transmission gate hold x), so the final value
* is the IP's own; a wake of up to 2.5 us can be told from it. Figures: idd_test_ma,
* idd_mission_ma, idd_off_ua (rows idd_off_tt, idd_off), test_off_ua (row test_off), wake_us
* (row wake), test_on_ua, test_pd_ua, mission_gain_db, test_gain_db, final_gain_db and
* gain_step_db (final minus mission).
* The test path's supply current is i(v.xdut.vtp), the 0 V source Vtp from vdd to the test
* path's supply net inside libnac (positive from vdd into the test path).
* Step: ngspice's tran has one tmax for a whole run, so tmax is 1 ns and the step pacer below
* holds the step to 41-51 ps wherever the tone is measured: two 1 V quadrature sinusoids at
* 2.75 GHz on 10 pF each, nets of their own that touch nothing of the IP, whose truncation
* error ngspice's step control keeps below its tolerance (a pacer alone, plain ngspice: 44.4-50.6
* ps at 2.75 GHz; 47.7-55.8 ps at 2.5 GHz, 40.3-46.6 ps at 3 GHz). Each window opens on a
* breakpoint of Vpace, where the step restarts small: without one, a step that sampled the
* pacer at whole periods never saw it (failure note 90). A grid of breakpoints would not do:
* ngspice cuts the integration order to 1 and the next step to a tenth at each. The pacer is
* off through power-down (1000.2-5780 ns), where nothing is read, and the step grows to 1 ns
* there; it restarts 20 ns before the off window, whose 200 cycles let the tone's displacement
* current through the supply average out (over 10 cycles its residue was +-0.4 uA). measure.modes fails a run whose step exceeds 55 ps
* in any window it reads. The first run at tt (the circuits of 632596d, with the 0 V source
* Vtp added to a scratch copy of spice/libnac.spice; 2026-12-25): 93,923 points, 45.4 ps on
* average and 50.7 ps at most where the tone is read, 1 ns while off; 15.4 minutes on one core.
.include spice/lna.spice
.include spice/libnac.spice
VDD vdd 0 {vdd}
Ven en 0 PWL(0 {vdd} 1000n {vdd} 1000.1n 0 6020n 0 6020.1n {vdd})
Vten test_en 0 PWL(0 {vdd} 200n {vdd} 200.1n 0)
* -40 dBm available from the 50-ohm port: sqrt(8 * 50 ohm * 1e-7 W) = 6.3246 mV peak EMF,
* on while the step pacer is (below): through power-down's 1 ns steps a tone would be
* sampled at one phase, a false DC level at rfin, and its end when the fine steps returned
* drew a transient from the supply of -0.16 uA in the off window's mean (failure note 102).
* The pacer returns at 5780 ns, a whole number of tone periods: the tone restarts at zero.
Bsrc src 0 V = 6.3246m*v(pace)*sin(2*pi*1g*time)
Rs src rfin 50
Xdut rfin out ibias en test_en clk0 cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
.include benches/ref_en.inc
* The test path's controls at rest, as gain_seq leaves them: no strobe, one tap selected
* (sel0, the reset tap), so that vtap never floats.
Vclk clk0 0 0
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
* the comparator's SR latch starts from a defined state
.ic v(cmp)=0
* Step pacer (see above): on (1) from 0 to 1000.2 ns and from 5780 ns to the end; each
* switching corner is a breakpoint, after which the step starts small and the pacer holds it.
Vpace pace 0 PWL(0 1 1000.2n 1 1000.201n 0 5780n 0 5780.001n 1)
Bpace_s pace_s 0 V = v(pace)*sin(2*pi*2.75g*time)
Cpace_s pace_s 0 10p
Bpace_c pace_c 0 V = v(pace)*cos(2*pi*2.75g*time)
Cpace_c pace_c 0 10p
.control
set num_threads=1
* only what measure.modes reads
save v(vdd) v(en) v(test_en) v(src) v(out) v(ibias) i(VDD) i(v.xdut.vtp)
tran 50p 9020n 0 1n
write modes.raw v(vdd) v(en) v(test_en) v(src) v(out) v(ibias) i(VDD) i(v.xdut.vtp)
.endc
.end
