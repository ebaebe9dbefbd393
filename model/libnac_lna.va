// libnac_lna: behavioural model of Libnac's amplifier (spice/lna.spice, subcircuit lna),
// from its rfin pin to its out pin, for receiver-level simulation.
//
// The equations are the architecture's (section Block diagram), one node each:
//   input network   rfin -Cin- x;  x: Cx, Rbx (the gate bias resistor) to ground,
//                   the shunt feedback Rf + Cf and M1's gate-drain capacitance Cm to y
//   matching stage  M1 (with its cascode) sinks gm1 * V(x1) from y, where x1 is x behind
//                   one lag tau1; y's load is RL, then the coil Lpk with its Q-8 resistor
//                   Rpk, to vdd; Cy is y's own capacitance
//   follower path   y -Csf- ys, Rsb to ground; M3 sources gm3 * (V(ys) - V(out)) into out,
//                   with its gate-source capacitance Cgs3 from ys to out
//   sensing path    M2 (with its cascode) sinks gm2 * V(x2) from out, x2 = x behind tau2
//   output          out's admittance into the load: gm3 + Go and Co; DC level vout_dc
//   third order     the cube of V(x) through a ladder of five lags tau3 (n1 ... n5),
//                   weighted by k0 ... k5 (A/V^3): a complex a3(f), fitted at 0.4, 1.5
//                   and 2.4 GHz, in phase and magnitude (design review R6); the cube is
//                   taken of xc tanh(V(x)/xc), which leaves a3 as it is and stops the term
//                   from outgrowing the linear one (a bare cube would turn the fundamental
//                   back 4.8 dB below the intercept), xc fitted through the transistors'
//                   compression at the top of their run
//   saturation      the two paths' current into out is limited by a smooth limiter of
//                   order 2 (Rapp), i / (1 + (i/imax)^4)^(1/4), which has no cubic term:
//                   it bends only the large-signal end, fitted through the transistors'
//                   1 dB compression point at 1.5 GHz
// Continuous time only (ddt and explicit nodes), as OpenVAF needs. Every parameter comes
// from measure.lna_model's fit of the transistors at one corner (benches/model.sh); the
// defaults are the typical corner's first fit and serve only as a start.
`include "disciplines.vams"

module libnac_lna(rfin, out, ibias, vdd, vss);
    inout rfin, out, ibias, vdd, vss;
    electrical rfin, out, ibias, vdd, vss;
    electrical x, fx, x1, y, ld, lx, ys, x2, n0, n1, n2, n3, n4, n5;

    // input network
    parameter real cin  = 30e-12  from (0:inf);  // AC-coupling capacitor (F)
    parameter real cx   = 1.3e-12 from [0:inf);  // capacitance at x: M1, M2 gates, plates (F)
    parameter real rbx  = 20e3    from (0:inf);  // x's bias resistor Rgb (ohm)
    parameter real rf   = 300     from (0:inf);  // shunt feedback resistor (ohm)
    parameter real cf   = 16e-12  from (0:inf);  // feedback AC-coupling capacitor (F)
    parameter real cm   = 50e-15  from [0:inf);  // M1 gate-drain, x to y (F)
    // matching stage
    parameter real gm1  = 36e-3   from [0:inf);  // M1 transconductance (S)
    parameter real tau1 = 10e-12  from (0:inf);  // M1's cascode and gate lag (s)
    parameter real rl   = 200     from (0:inf);  // load resistor RL (ohm)
    parameter real lpk  = 22e-9   from (0:inf);  // peaking coil (H)
    parameter real rpk  = 41.5    from (0:inf);  // coil's series resistance, Q 8 at 2.4 GHz (ohm)
    parameter real cy   = 0.4e-12 from [0:inf);  // capacitance at y (F)
    // follower path
    parameter real csf  = 3.7e-12 from (0:inf);  // follower's AC-coupling capacitor (F)
    parameter real rsb  = 20e3    from (0:inf);  // follower's gate bias resistor (ohm)
    parameter real gm3  = 11e-3   from [0:inf);  // M3 transconductance (S)
    parameter real cgs3 = 40e-15  from [0:inf);  // M3 gate-source (F)
    // sensing path
    parameter real gm2  = 80e-3   from [0:inf);  // M2 transconductance (S)
    parameter real tau2 = 19e-12  from (0:inf);  // M2's cascode and gate lag (s)
    // output
    parameter real go   = 4e-3    from [0:inf);  // out's conductance besides gm3 (S)
    parameter real cout = 0.3e-12 from [0:inf);  // out's own capacitance (F)
    parameter real vout_dc = 0.88;               // out's DC level (V)
    // third order and saturation
    parameter real tau3 = 106e-12 from (0:inf);  // lag of the third-order ladder (s)
    parameter real k0 = 0, k1 = 0, k2 = 0, k3 = 0, k4 = 0, k5 = 0;   // (A/V^3)
    parameter real xc   = 1       from (0:inf);  // the cube's argument bound (V)
    parameter real imax = 5e-3    from (0:inf);  // limiter's current (A)
    // supply and bias pin
    parameter real idd  = 10e-3   from [0:inf);  // supply current from vdd (A)
    parameter real vbias = 0.6;                  // ibias pin's voltage at ibias_nom (V)
    parameter real ibias_nom = 100e-6 from (0:inf);   // bench current into ibias (A)

    real isc, r, ilim, xb;

    analog begin
        // input network
        I(rfin, x) <+ cin * ddt(V(rfin, x));
        I(x, vss)  <+ cx * ddt(V(x, vss)) + V(x, vss) / rbx;
        I(x, fx)   <+ V(x, fx) / rf;
        I(fx, y)   <+ cf * ddt(V(fx, y));
        I(x, y)    <+ cm * ddt(V(x, y));

        // matching stage: x1 = x / (1 + s tau1), on a node of unit conductance
        I(x1, vss) <+ V(x1, vss) + tau1 * ddt(V(x1, vss)) - V(x, vss);
        I(y, vss)  <+ gm1 * V(x1, vss) + cy * ddt(V(y, vss));
        I(y, ld)   <+ V(y, ld) / rl;
        I(ld, lx)  <+ V(ld, lx) / rpk;
        V(lx, vdd) <+ lpk * ddt(I(lx, vdd));

        // follower's gate
        I(y, ys)   <+ csf * ddt(V(y, ys));
        I(ys, vss) <+ V(ys, vss) / rsb;
        I(ys, out) <+ cgs3 * ddt(V(ys, out));

        // sensing path: x2 = x / (1 + s tau2)
        I(x2, vss) <+ V(x2, vss) + tau2 * ddt(V(x2, vss)) - V(x, vss);

        // third order: n0 = (xc tanh(V(x)/xc))^3, n(k) = n(k-1) / (1 + s tau3)
        xb = xc * tanh(V(x, vss) / xc);
        I(n0, vss) <+ V(n0, vss) - xb * xb * xb;
        I(n1, vss) <+ V(n1, vss) + tau3 * ddt(V(n1, vss)) - V(n0, vss);
        I(n2, vss) <+ V(n2, vss) + tau3 * ddt(V(n2, vss)) - V(n1, vss);
        I(n3, vss) <+ V(n3, vss) + tau3 * ddt(V(n3, vss)) - V(n2, vss);
        I(n4, vss) <+ V(n4, vss) + tau3 * ddt(V(n4, vss)) - V(n3, vss);
        I(n5, vss) <+ V(n5, vss) + tau3 * ddt(V(n5, vss)) - V(n4, vss);

        // the two paths' current into out, its third-order term, and the limiter
        isc = gm3 * V(ys, vss) - gm2 * V(x2, vss)
            + k0 * V(n0, vss) + k1 * V(n1, vss) + k2 * V(n2, vss)
            + k3 * V(n3, vss) + k4 * V(n4, vss) + k5 * V(n5, vss);
        r = isc / imax;
        ilim = isc / pow(1 + r * r * r * r, 0.25);
        I(out, vss) <+ -ilim;
        I(out, vss) <+ (gm3 + go) * (V(out, vss) - vout_dc);
        I(out, vss) <+ cout * ddt(V(out, vss));

        // supply current, and the bias pin as the reference's resistance at its current
        I(vdd, vss)   <+ idd;
        I(ibias, vss) <+ V(ibias, vss) * ibias_nom / vbias;
    end
endmodule
