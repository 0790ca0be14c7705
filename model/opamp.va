// ----------------------------------------------------------------------------
// opamp.va    Macromodel of the Turvel op-amp core
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Sleep is taken so that the model keeps the core's place in the driver. The
// model has no power-down and ignores it.
module opamp_va(vdd, vss, inp, inn, amp, vbp, vbpc, vbnc, vbn, sleep);
    inout vdd, vss, inp, inn, amp, vbp, vbpc, vbnc, vbn, sleep;
    electrical vdd, vss, inp, inn, amp, vbp, vbpc, vbnc, vbn, sleep;
    electrical x;

    // ---- fitted at each corner ----------------------------------------------
    parameter real a0      = 3e5    from (1:inf);    // open-loop gain, V/V
    parameter real gbw     = 12e6   from (0:inf);    // gain-bandwidth product, Hz
    parameter real srise   = 5e6    from (0:inf);    // rising slew rate, V/s
    parameter real sfall   = 5e6    from (0:inf);    // falling slew rate, V/s
    parameter real vos     = 0.0;                    // input offset, V
    parameter real k2      = 0.0;                    // quadratic term, 1/V
    parameter real k3      = 0.0;                    // cubic term, 1/V^2
    parameter real vlow    = 0.1;                    // lowest output, V
    parameter real vhigh   = 3.0;                    // highest output, V
    parameter real rout    = 500    from (0:inf);    // output resistance, ohm

    // ---- fixed --------------------------------------------------------------
    parameter real vcentre = 1.2;                    // output at which u = 0, V
    parameter real bend    = 0.02   from (0:inf);    // width of the swing bend, V
    parameter real cint    = 1e-12  from (0:inf);    // integrating capacitance, F

    real gm, irise, ifall, vid, gint, u, drive, hold, level, ulow, uhigh;

    // ln(1 + exp(z)), written so that neither branch overflows
    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 0)
                softplus = z + ln(1 + exp(-z));
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    analog begin
        gm    = `M_TWO_PI * gbw * cint;
        irise = srise * cint;
        ifall = sfall * cint;
        gint  = gm / a0;
        vid   = V(inp, inn) - vos;
        u     = V(x, vss);

        // ---- input stage into the integrating node --------------------------
        // Each side of the tanh has its own limit and the same slope at zero,
        // so the two slew rates differ while gm stays smooth. The load on x
        // carries the static nonlinearity, so that above the dominant pole
        // the integrator, not the polynomial, sets amp.
        if (vid > 0)
            drive = irise * tanh(gm * vid / irise);
        else
            drive = ifall * tanh(gm * vid / ifall);
        hold  = gint * (u + k2 * u * u + k3 * u * u * u);
        I(x, vss) <+ -drive + hold + ddt(cint * u);

        // The integrating node is held a little beyond the swing, so that the
        // model leaves saturation as quickly as the transistors do.
        ulow  = vlow - vcentre - 0.1;
        uhigh = vhigh - vcentre + 0.1;
        I(x, vss) <+ 100 * gm * bend * (softplus((u - uhigh) / bend)
                                      - softplus((ulow - u) / bend));

        // ---- output swing ----------------------------------------------------
        level = vcentre + u - bend * softplus((vcentre + u - vhigh) / bend)
                            + bend * softplus((vlow - vcentre - u) / bend);
        I(amp, vss) <+ (V(amp, vss) - level) / rout;
    end
endmodule
