// ---------------------------------------------------------------------------
// hp_osc_model.va  behavioural ring with injection and pulse-sampled detectors
// ---------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module hp_osc_model(vdd, start, inj, bd4, bd3, bd2, bd1, bd0,
                    fn8, fn7, fn6, fn5, fn4, fn3, fn2, fn1, fn0,
                    ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, phi, tau,
                    smp, rst, seg, slip, psi, early_hold, pol_hold,
                    cal, te5, te4, te3, te2, te1, te0, tp5, tp4, tp3, tp2, tp1, tp0);
    inout vdd, start, inj, bd4, bd3, bd2, bd1, bd0;
    inout fn8, fn7, fn6, fn5, fn4, fn3, fn2, fn1, fn0;
    inout ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, phi, tau;
    inout smp, rst, seg, slip, psi, early_hold, pol_hold;
    inout cal, te5, te4, te3, te2, te1, te0, tp5, tp4, tp3, tp2, tp1, tp0;
    electrical vdd, start, inj, bd4, bd3, bd2, bd1, bd0;
    electrical fn8, fn7, fn6, fn5, fn4, fn3, fn2, fn1, fn0;
    electrical ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, phi, tau;
    electrical smp, rst, seg, slip, psi, early_hold, pol_hold;
    electrical cal, te5, te4, te3, te2, te1, te0, tp5, tp4, tp3, tp2, tp1, tp0;

    // tuning fit
    parameter real f_zero   = 1.0e9     from (0:inf);
    parameter real f_lsb    = 5.0e5     from [0:inf);
    parameter real c_b0     = 0.16      from [0:inf);
    parameter real c_b1     = 0.32      from [0:inf);
    parameter real c_b2     = 0.64      from [0:inf);
    parameter real c_b3     = 1.28      from [0:inf);
    parameter real c_b4     = 2.56      from [0:inf);
    parameter real q_band   = 0.0;
    parameter real offset   = 0.0       from (-0.5:0.5);

    // injection and detector zero, SEG low and SEG high
    parameter real beta     = 0.5       from (0:1);
    parameter real null     = 0.0;
    parameter real zero     = 0.0;
    parameter real beta_seg = 0.5       from (0:1);
    parameter real null_seg = 0.0;
    parameter real zero_seg = 0.0;
    parameter real width    = 120e-12   from (0:inf);

    // detector offsets and the trim step, as phase-0 offsets in s
    parameter real early_offset = 0.0;
    parameter real pol_offset   = 0.0;
    parameter real trim_lsb     = 6e-12 from (0:inf);

    // outputs
    parameter real sharp    = 3.0       from (0:inf);
    parameter real start0   = 0.0;

    // time scales of the state nodes: phi and psi in cycles, tau in ps
    parameter real scale    = 1e-9;
    parameter real hold     = 10e-12    from (0:inf);
    parameter real clear    = 5e-12     from (0:inf);
    parameter real relax    = 50e-12    from (0:inf);

    real half, load, fine, f, run, gate, sample, reset, strong;
    real strength, centre_null, centre_zero, target, pull, x_free, x_ring, k;
    real trim_early, trim_pol, shift_early, shift_pol, calibrate, side_early, side_pol;

    analog begin
        half = V(vdd) / 2;

        // codes
        load = c_b0 * (V(bd0) > half) + c_b1 * (V(bd1) > half) + c_b2 * (V(bd2) > half)
             + c_b3 * (V(bd3) > half) + c_b4 * (V(bd4) > half);
        fine = (V(fn0) > half) + 2 * (V(fn1) > half) + 4 * (V(fn2) > half)
             + 8 * (V(fn3) > half) + 16 * (V(fn4) > half) + 32 * (V(fn5) > half)
             + 64 * (V(fn6) > half) + 128 * (V(fn7) > half) + 256 * (V(fn8) > half);
        f = (f_zero + f_lsb * fine) / (1 + load + q_band * load * load) * (1 + offset);

        // control gates
        run    = 0.5 * (1 - tanh((V(start) - half) / 0.05));
        gate   = 0.5 * (1 + tanh((V(inj) - half) / 0.05));
        sample = 0.5 * (1 + tanh((V(smp) - half) / 0.05));
        reset  = 0.5 * (1 + tanh((V(rst) - half) / 0.05));
        strong = 0.5 * (1 + tanh((V(seg) - half) / 0.05));
        calibrate = 0.5 * (1 + tanh((V(cal) - half) / 0.05));

        // detector offsets less the trims, taken against the mid code
        trim_early = (V(te0) > half) + 2 * (V(te1) > half) + 4 * (V(te2) > half)
                   + 8 * (V(te3) > half) + 16 * (V(te4) > half) + 32 * (V(te5) > half);
        trim_pol   = (V(tp0) > half) + 2 * (V(tp1) > half) + 4 * (V(tp2) > half)
                   + 8 * (V(tp3) > half) + 16 * (V(tp4) > half) + 32 * (V(tp5) > half);
        shift_early = early_offset - (trim_early - 32) * trim_lsb;
        shift_pol   = pol_offset - (trim_pol - 32) * trim_lsb;

        // With CAL high the holds are equal and each latch decides on the
        // offset left after its trim. Exactly zero reads high, so that a
        // detector without offset calibrates to the mid code.
        if (shift_early >= 0) side_early = 1; else side_early = -1;
        if (shift_pol >= 0) side_pol = 1; else side_pol = -1;

        // The pull drives the phase towards a target that advances with the
        // pulse, so an offset e from the null shrinks to (1 - beta) e over one
        // pulse of the given width. sin(4 pi x) holds either crossing.
        strength    = -(strong * ln(1 - beta_seg) + (1 - strong) * ln(1 - beta)) / width;
        centre_null = V(tau) * 1e-12 - width / 2 - (strong * null_seg + (1 - strong) * null);
        centre_zero = V(tau) * 1e-12 - width / 2 - (strong * zero_seg + (1 - strong) * zero);
        target      = f * centre_null;
        pull        = strength * gate * sin(4 * `M_PI * (V(phi) - target)) / (4 * `M_PI);

        // A step of V(slip) moves the phase by as many cycles at once.
        I(phi) <+ scale * ddt(V(phi));
        I(phi) <+ -scale * run * (f - pull);
        I(phi) <+ (1 - run) * scale / hold * (V(phi) - start0);
        I(phi) <+ -scale * ddt(V(slip));

        // psi is the phase without this pulse's pull. It runs free while SMP
        // is high and follows phi between pulses.
        I(psi) <+ scale * ddt(V(psi));
        I(psi) <+ -scale * run * f;
        I(psi) <+ -scale * (1 - sample) * (V(phi) - V(psi)) / relax;

        // time since the sampling pulse began, cleared between pulses
        I(tau) <+ 1e-12 * ddt(V(tau));
        I(tau) <+ -sample + (1 - sample) * V(tau) * 1e-12 / clear;

        // Detector holds, integrated over SMP and cleared while RST is high.
        // x is the phase-0 offset from the detector zero in cycles, moved by
        // each detector's offset less its trim, so EARLY reads sin(2 pi x)
        // of the undisturbed ring, and POL reads b2 - a2 of the ring as the
        // pulse moves it.
        x_free = V(psi) - f * (centre_zero - shift_early);
        x_ring = V(phi) - f * (centre_zero - shift_pol);
        I(early_hold) <+ 1e-12 * ddt(V(early_hold));
        I(early_hold) <+ -1e-12 * sample * ((1 - calibrate) * sin(2 * `M_PI * x_free) + calibrate * side_early) / width;
        I(early_hold) <+ 1e-12 * reset * V(early_hold) / clear;
        I(pol_hold) <+ 1e-12 * ddt(V(pol_hold));
        I(pol_hold) <+ -1e-12 * sample * ((1 - calibrate) * cos(2 * `M_PI * x_ring) + calibrate * side_pol) / width;
        I(pol_hold) <+ 1e-12 * reset * V(pol_hold) / clear;

        // smooth phases, PH0..PH7 at k/8 of a cycle
        k = sharp;
        V(ph0) <+ half * (1 + tanh(k * sin(2 * `M_PI * V(phi))));
        V(ph1) <+ half * (1 + tanh(k * sin(2 * `M_PI * (V(phi) - 0.125))));
        V(ph2) <+ half * (1 + tanh(k * sin(2 * `M_PI * (V(phi) - 0.25))));
        V(ph3) <+ half * (1 + tanh(k * sin(2 * `M_PI * (V(phi) - 0.375))));
        V(ph4) <+ half * (1 + tanh(k * sin(2 * `M_PI * (V(phi) - 0.5))));
        V(ph5) <+ half * (1 + tanh(k * sin(2 * `M_PI * (V(phi) - 0.625))));
        V(ph6) <+ half * (1 + tanh(k * sin(2 * `M_PI * (V(phi) - 0.75))));
        V(ph7) <+ half * (1 + tanh(k * sin(2 * `M_PI * (V(phi) - 0.875))));
    end
endmodule
