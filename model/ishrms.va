// ---------------------------------------------------------------------------
// ishrms.va : behavioural model of the RMS detector chain
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module ishrms_model(rfp, rfn, iref, iout, vdd, vddd, vss, t0, t1, t2, t3, t4, t5);
    inout rfp, rfn, iref, iout, vdd, vddd, vss, t0, t1, t2, t3, t4, t5;
    electrical rfp, rfn, iref, iout, vdd, vddd, vss, t0, t1, t2, t3, t4, t5;
    electrical hp, av;

    // ------------------------------------------------------------ parameters
    // floor is a Verilog-A keyword, so the keep-alive floor is declared as
    // Floor. ngspice matches the card's floor to it without regard to case.
    parameter real ib          = 100e-6   from (0:inf);
    parameter real lsb         = 133e-9   from (0:inf);
    parameter real residual    = 0;
    parameter real scale       = 1        from (0:inf);
    parameter real Floor       = 2e-6     from [0:inf);
    parameter real gain        = 1        from (0:inf);
    parameter real quartic     = 0;
    parameter real gm          = 98.6e-6  from (0:inf);
    parameter real compression = 0.18     from [0:1);
    parameter real c_av        = 60e-12   from (0:inf);
    parameter real f_hp        = 2.8e6    from (0:inf);
    parameter real c_in        = 0.3e-12  from [0:inf);
    parameter real r_ref       = 6e3      from (0:inf);
    parameter real v_trim      = 0.02     from (0:inf);
    parameter real preset      = 0        from [0:inf);

    real vt, vin, u, t, f, slope, iin, code, level, keep, isq, idiode, clamp, iroot, iouts;
    integer k;

    analog begin
        vt = $vt($temperature);

        // ------------------------------------------------------------ trim word
        // Each bit switches at half of VDDD through a tanh of 20 mV width,
        // which keeps the derivatives continuous for the solver.
        code = 0.5 * (1 + tanh((V(t0, vss) - 0.5 * V(vddd, vss)) / v_trim))
             + 1.0 * (1 + tanh((V(t1, vss) - 0.5 * V(vddd, vss)) / v_trim))
             + 2.0 * (1 + tanh((V(t2, vss) - 0.5 * V(vddd, vss)) / v_trim))
             + 4.0 * (1 + tanh((V(t3, vss) - 0.5 * V(vddd, vss)) / v_trim))
             + 8.0 * (1 + tanh((V(t4, vss) - 0.5 * V(vddd, vss)) / v_trim))
             + 16.0 * (1 + tanh((V(t5, vss) - 0.5 * V(vddd, vss)) / v_trim));

        // ------------------------------------------------------------ attenuator and input
        I(rfp, vss) <+ c_in * ddt(V(rfp, vss));
        I(rfn, vss) <+ c_in * ddt(V(rfn, vss));
        I(hp) <+ V(hp) - V(rfp, rfn) + ddt(V(hp)) / (2 * `M_PI * f_hp);
        vin = V(rfp, rfn) - V(hp);

        // ------------------------------------------------------------ degenerated pair
        // u = (1 - c) x + c atanh(x) with x = I_IN / I_B, solved in t = atanh(x).
        // Newton from t = u approaches the root from one side, so it cannot overshoot.
        u = gm * vin / ib;
        t = u;
        for (k = 0; k < 12; k = k + 1) begin
            f = (1 - compression) * tanh(t) + compression * t - u;
            slope = (1 - compression) * (1 - tanh(t) * tanh(t)) + compression;
            t = t - f / slope;
        end
        iin = ib * tanh(t);

        // ------------------------------------------------------------ squarer and pedestal
        keep = Floor * Floor / (scale * scale * ib);
        level = residual + 32 - code;
        isq = gain * iin * iin / ib + quartic * pow(iin / ib, 4) * ib + lsb * level - keep;

        // ------------------------------------------------------------ log-domain averager
        // The node holds Q6's V_BE relative to a diode current of I_B. The clamp
        // stands in for Q5 leaving saturation when the mean current is negative.
        idiode = ib * limexp(V(av) / vt);
        clamp = ib * limexp(-(V(av) + 60 * vt) / vt);
        // A positive preset holds C_AV at that diode current in the transient's
        // operating point, as the transistor benches do with .ic.
        if (preset > 0 && $abstime == 0)
            I(av) <+ idiode - preset;
        else
            I(av) <+ idiode - clamp - isq + c_av * ddt(V(av));

        // ------------------------------------------------------------ rooter and output
        iroot = idiode + keep + 1e-18;
        iouts = scale * sqrt(ib * iroot);
        I(vdd, iout) <+ iouts;
        I(iref, vss) <+ V(iref, vss) / r_ref;
    end
endmodule
