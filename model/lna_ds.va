// lna_ds behavioural model of the tinsel-front amplifier

`include "constants.vams"
`include "disciplines.vams"

// Every device is a Taylor series about its bias: a coefficient g_pq is the derivative
// d^(p+q) i / dx^p dy^q there, so the current is the sum of g_pq x^p y^q / (p! q!).

module lna_ds(gmp, gmn, gap, gan, dp, dn, outp, outn, vbm, vba, en, vss);
    inout gmp, gmn, gap, gan, dp, dn, outp, outn, vbm, vba, en, vss;
    electrical gmp, gmn, gap, gan, dp, dn, outp, outn, vbm, vba, en, vss;
    electrical state;

    // bias point of one half
    parameter real vbm0 = 0.76 from (0:inf);
    parameter real vba0 = 0.28 from [0:inf);
    parameter real vdp0 = 0.53 from (0:inf);
    parameter real vout0 = 1.17 from (0:inf);

    // main device, gate x and drain y
    parameter real m_g00 = 4.8e-3;
    parameter real m_g10 = 30e-3;
    parameter real m_g20 = 0;
    parameter real m_g30 = 0;
    parameter real m_g40 = 0;
    parameter real m_g50 = 0;
    parameter real m_g01 = 0;
    parameter real m_g02 = 0;
    parameter real m_g03 = 0;
    parameter real m_g11 = 0;
    parameter real m_g21 = 0;
    parameter real m_g12 = 0;

    // auxiliary device, gate x and drain y
    parameter real a_g00 = 0.07e-3;
    parameter real a_g10 = 1.8e-3;
    parameter real a_g20 = 0;
    parameter real a_g30 = 0;
    parameter real a_g40 = 0;
    parameter real a_g50 = 0;
    parameter real a_g01 = 0;
    parameter real a_g02 = 0;
    parameter real a_g03 = 0;
    parameter real a_g11 = 0;
    parameter real a_g21 = 0;
    parameter real a_g12 = 0;

    // cascode, source x and drain y, gate held at VCAS
    parameter real c_g00 = 4.9e-3;
    parameter real c_g10 = -40e-3;
    parameter real c_g20 = 0;
    parameter real c_g30 = 0;
    parameter real c_g01 = 0;
    parameter real c_g02 = 0;
    parameter real c_g03 = 0;
    parameter real c_g04 = 0;
    parameter real c_g05 = 0;
    parameter real c_g11 = 0;
    parameter real c_g21 = 0;
    parameter real c_g12 = 0;

    // gate capacitance and its derivatives against the gate voltage
    parameter real m_c0 = 65e-15 from [0:inf);
    parameter real m_c1 = 0;
    parameter real m_c2 = 0;
    parameter real m_c3 = 0;
    parameter real a_c0 = 140e-15 from [0:inf);
    parameter real a_c1 = 0;
    parameter real a_c2 = 0;
    parameter real a_c3 = 0;

    // capacitance on the cascode node and the output
    parameter real cdp = 400e-15 from [0:inf);
    parameter real cout = 240e-15 from [0:inf);

    // bias generators, Thevenin source and decoupling
    parameter real rbm = 300 from (0:inf);
    parameter real cbm = 2e-12 from [0:inf);
    parameter real rba = 3e3 from (0:inf);
    parameter real cba = 0.5e-12 from [0:inf);

    // start-up after EN
    parameter real tau = 100e-9 from (0:inf);
    parameter real ven = 0.6 from (0:inf);
    parameter real ven_width = 20e-3 from (0:inf);

    // range over which each series holds, and a leak that keeps the cascode node defined while asleep
    parameter real vfit_gate = 0.05 from (0:inf);
    parameter real vfit_drain = 0.05 from (0:inf);
    parameter real vfit_out = 0.25 from (0:inf);
    parameter real gleak = 1e-9 from (0:inf);

    real awake;
    real xm_p, xm_n, xa_p, xa_n, y_p, y_n, z_p, z_n;

    // Hold a drive to the series' range with a soft knee, so that an overdriven gate cannot
    // run a fifth-order term away. Inside the range the drive passes unchanged.
    analog function real held;
        input drive, limit;
        real drive, limit;
        begin
            if (drive > limit)
                held = limit + 0.25 * limit * tanh((drive - limit) / (0.25 * limit));
            else if (drive < -limit)
                held = -limit + 0.25 * limit * tanh((drive + limit) / (0.25 * limit));
            else
                held = drive;
        end
    endfunction

    // terms up to third order in two drives
    analog function real taylor;
        input x, y, g00, g10, g20, g30, g01, g02, g03, g11, g21, g12;
        real x, y, g00, g10, g20, g30, g01, g02, g03, g11, g21, g12;
        begin
            taylor = g00 + g10 * x + g20 * x * x / 2 + g30 * x * x * x / 6
                + g01 * y + g02 * y * y / 2 + g03 * y * y * y / 6
                + g11 * x * y + g21 * x * x * y / 2 + g12 * x * y * y / 2;
        end
    endfunction

    // gate charge from a capacitance with three derivatives
    analog function real charge;
        input x, c0, c1, c2, c3;
        real x, c0, c1, c2, c3;
        begin
            charge = c0 * x + c1 * x * x / 2 + c2 * x * x * x / 6 + c3 * x * x * x * x / 24;
        end
    endfunction

    analog begin
        // first-order start-up
        I(state) <+ V(state) - 0.5 * (1 + tanh((V(en, vss) - ven) / ven_width));
        I(state) <+ ddt(tau * V(state));
        awake = V(state);

        // Bias generators. The gate feeds stay at their bias and the start-up scales the device
        // currents instead, so that no drive leaves the fitted range while the macro wakes.
        I(vbm, vss) <+ (V(vbm, vss) - vbm0) / rbm + ddt(cbm * V(vbm, vss));
        I(vba, vss) <+ (V(vba, vss) - vba0) / rba + ddt(cba * V(vba, vss));

        // drives about the bias
        xm_p = held(V(gmp, vss) - vbm0, vfit_gate);
        xm_n = held(V(gmn, vss) - vbm0, vfit_gate);
        xa_p = held(V(gap, vss) - vba0, vfit_gate);
        xa_n = held(V(gan, vss) - vba0, vfit_gate);
        y_p = held(V(dp, vss) - vdp0, vfit_drain);
        y_n = held(V(dn, vss) - vdp0, vfit_drain);
        z_p = held(V(outp, vss) - vout0, vfit_out);
        z_n = held(V(outn, vss) - vout0, vfit_out);

        // main and auxiliary devices into the cascode node
        I(dp, vss) <+ awake * (taylor(xm_p, y_p, m_g00, m_g10, m_g20, m_g30, m_g01, m_g02, m_g03, m_g11, m_g21, m_g12)
            + m_g40 * pow(xm_p, 4) / 24 + m_g50 * pow(xm_p, 5) / 120);
        I(dp, vss) <+ awake * (taylor(xa_p, y_p, a_g00, a_g10, a_g20, a_g30, a_g01, a_g02, a_g03, a_g11, a_g21, a_g12)
            + a_g40 * pow(xa_p, 4) / 24 + a_g50 * pow(xa_p, 5) / 120);
        I(dn, vss) <+ awake * (taylor(xm_n, y_n, m_g00, m_g10, m_g20, m_g30, m_g01, m_g02, m_g03, m_g11, m_g21, m_g12)
            + m_g40 * pow(xm_n, 4) / 24 + m_g50 * pow(xm_n, 5) / 120);
        I(dn, vss) <+ awake * (taylor(xa_n, y_n, a_g00, a_g10, a_g20, a_g30, a_g01, a_g02, a_g03, a_g11, a_g21, a_g12)
            + a_g40 * pow(xa_n, 4) / 24 + a_g50 * pow(xa_n, 5) / 120);

        // cascodes from the outputs into the cascode nodes
        I(outp, dp) <+ awake * (taylor(y_p, z_p, c_g00, c_g10, c_g20, c_g30, c_g01, c_g02, c_g03, c_g11, c_g21, c_g12)
            + c_g04 * pow(z_p, 4) / 24 + c_g05 * pow(z_p, 5) / 120);
        I(outn, dn) <+ awake * (taylor(y_n, z_n, c_g00, c_g10, c_g20, c_g30, c_g01, c_g02, c_g03, c_g11, c_g21, c_g12)
            + c_g04 * pow(z_n, 4) / 24 + c_g05 * pow(z_n, 5) / 120);
        I(dp, vss) <+ gleak * V(dp, vss);
        I(dn, vss) <+ gleak * V(dn, vss);

        // gate charges, linear outside the fitted range
        I(gmp, vss) <+ ddt(charge(xm_p, m_c0, m_c1, m_c2, m_c3) + m_c0 * (V(gmp, vss) - vbm0 - xm_p));
        I(gmn, vss) <+ ddt(charge(xm_n, m_c0, m_c1, m_c2, m_c3) + m_c0 * (V(gmn, vss) - vbm0 - xm_n));
        I(gap, vss) <+ ddt(charge(xa_p, a_c0, a_c1, a_c2, a_c3) + a_c0 * (V(gap, vss) - vba0 - xa_p));
        I(gan, vss) <+ ddt(charge(xa_n, a_c0, a_c1, a_c2, a_c3) + a_c0 * (V(gan, vss) - vba0 - xa_n));

        // cascode node and output capacitance
        I(dp, vss) <+ ddt(cdp * V(dp, vss));
        I(dn, vss) <+ ddt(cdp * V(dn, vss));
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ ddt(cout * V(outn, vss));
    end
endmodule
