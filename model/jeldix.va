// --------------------------------------------------------------------------------------------
// jeldix.va: behavioural model of the mixer, for budgets
// --------------------------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module jeldix(rf, lo, ifout, en, iref, vdd, vss);
    inout rf, lo, ifout, en, iref, vdd, vss;
    electrical rf, lo, ifout, en, iref, vdd, vss;
    // internal ddt-section nodes
    electrical rfi, rfc, loi, loc, ifn, ifc, ifl, bo, bxi, bxc, bst;

    // ports (defaults are placeholders, never used for a figure)
    parameter real rin_rf = 50.0 from (0:inf);      // RF input resistance, ohm
    parameter real cin_rf = 0.0 from [0:inf);       // RF input capacitance, F
    parameter real rin_lo = 50.0 from (0:inf);      // LO input resistance, ohm
    parameter real cin_lo = 0.0 from [0:inf);       // LO input capacitance, F
    parameter real c_lorf = 0.0;                    // LO-to-RF coupling, F (current into rf)
    // gate lines as second-order sections
    parameter real f_rf = 10e9 from (0:inf);        // RF section's natural frequency, Hz
    parameter real q_rf = 0.7 from (0:inf);         // RF section's Q
    parameter real f_lo = 10e9 from (0:inf);        // LO section's natural frequency, Hz
    parameter real q_lo = 0.7 from (0:inf);         // LO section's Q
    parameter real k_lo = 1.0 from (0:inf);         // LO pin-to-cell gain at low frequency
    // conversion
    parameter real gc = 10e-3 from (0:inf);         // conversion transconductance, A/V
    parameter real vl = 0.3 from (0:inf);           // LO switching voltage at the cells, V
    parameter real ic_max = 1.0 from (0:inf);       // conversion current limit, A
    parameter real g_lk = 0.0 from [0:inf);         // LO current into the IF node per V at the cells
    // IF node
    parameter real r_if = 200.0 from (0:inf);       // shunt resistance, ohm
    parameter real c_if = 1e-12 from (0:inf);       // shunt capacitance, F
    parameter real l_if = 45e-9 from (0:inf);       // choke, H
    parameter real r_ls = 1.0 from [0:inf);         // choke's series loss, ohm
    parameter real r_c = 1.0 from (0:inf);          // capacitance's series loss, ohm
    // IF buffer
    parameter real a_oc = 0.8;                      // open-circuit voltage gain ifn to ifout
    parameter real tau_b = 1e-12 from [0:inf);      // its pole, s
    parameter real r_out = 10.0 from (0:inf);       // output resistance, ohm
    parameter real l_out = 0.0 from [0:inf);        // output inductance, H
    parameter real c_out = 30e-12 from (0:inf);     // output coupling capacitance, F
    parameter real vbo_max = 10.0 from (0:inf);     // open-circuit swing limit, V
    // enable, bias and supply
    parameter real tau_w = 50e-9 from (0:inf);      // bias state's time constant, s
    parameter real ven_w = 0.02 from (0:inf);       // width of the enable threshold, V
    parameter real i_on = 10e-3 from [0:inf);       // supply current awake, no LO, A
    parameter real di_lo = 0.0;                     // extra supply current with the LO on, A
    parameter real a_lo = 0.5 from (0:inf);         // nominal LO amplitude at the cells, V
    parameter real i_sleep = 1e-6 from [0:inf);     // supply current asleep, A
    parameter real r_ref = 11e3 from (0:inf);       // reference pin, awake: v_iref / i_ref, ohm
    parameter real g_ref_off = 1e-9 from [0:inf);   // reference pin asleep, S

    real e_en, b, w_rf, w_lo, s_lo, i_c, v_lin;

    analog begin
        w_rf = 2.0 * `M_PI * f_rf;
        w_lo = 2.0 * `M_PI * f_lo;

        // enable and bias state
        e_en = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / ven_w));
        I(bst, vss) <+ tau_w * ddt(V(bst, vss)) + V(bst, vss) - e_en;
        b = V(bst, vss);

        // ports
        I(rf, vss) <+ V(rf, vss) / rin_rf + cin_rf * ddt(V(rf, vss)) + c_lorf * ddt(V(lo, vss));
        I(lo, vss) <+ V(lo, vss) / rin_lo + cin_lo * ddt(V(lo, vss));

        // RF gate line: 1/w ddt(i) = v_rf - v_rfc - i/q,  1/w ddt(v_rfc) = i   (1 ohm sections)
        I(rfi, vss) <+ ddt(V(rfi, vss)) / w_rf + V(rfi, vss) / q_rf + V(rfc, vss) - V(rf, vss);
        I(rfc, vss) <+ ddt(V(rfc, vss)) / w_rf - V(rfi, vss);
        // LO gate line, with its gain to the cells
        I(loi, vss) <+ ddt(V(loi, vss)) / w_lo + V(loi, vss) / q_lo + V(loc, vss) - k_lo * V(lo, vss);
        I(loc, vss) <+ ddt(V(loc, vss)) / w_lo - V(loi, vss);

        // conversion: RF at the cells times the LO's switching function, limited
        s_lo = tanh(V(loc, vss) / vl);
        i_c = b * ic_max * tanh(gc * V(rfc, vss) * s_lo / ic_max);

        // IF node: r_if || (r_c + c_if) || (l_if + r_ls), driven by the conversion and the LO leak
        I(ifn, vss) <+ V(ifn, vss) / r_if + V(ifl, vss) - i_c - b * g_lk * V(loc, vss);
        I(ifn, ifc) <+ V(ifn, ifc) / r_c;
        I(ifc, vss) <+ c_if * ddt(V(ifc, vss));
        I(ifl, vss) <+ l_if * ddt(V(ifl, vss)) + r_ls * V(ifl, vss) - V(ifn, vss);

        // IF buffer: one pole, swing limit, Thevenin output: the source b v_bo behind
        // r_out + l_out + c_out; bxi carries the output current (1 ohm scale), bxc c_out's voltage
        v_lin = a_oc * V(ifn, vss);
        I(bo, vss) <+ tau_b * ddt(V(bo, vss)) + V(bo, vss) - vbo_max * tanh(v_lin / vbo_max);
        I(bxi, vss) <+ l_out * ddt(V(bxi, vss)) + r_out * V(bxi, vss) + V(bxc, vss)
                       - (b * V(bo, vss) - V(ifout, vss));
        I(bxc, vss) <+ c_out * ddt(V(bxc, vss)) - V(bxi, vss);
        I(ifout, vss) <+ -V(bxi, vss);

        // supply and reference
        I(vdd, vss) <+ i_sleep + b * (i_on + 2.0 * di_lo * (V(loc, vss) / a_lo) * (V(loc, vss) / a_lo));
        I(iref, vss) <+ V(iref, vss) * (e_en / r_ref + g_ref_off);
    end
endmodule
