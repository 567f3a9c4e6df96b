// dowqcal mixer model

`include "constants.vams"
`include "disciplines.vams"

module dowqcal_mixer(rf_p, rf_n, lo_p, lo_n, out_p, out_n);
    inout rf_p, rf_n, lo_p, lo_n, out_p, out_n;
    electrical rf_p, rf_n, lo_p, lo_n, out_p, out_n;
    electrical rf_base, lo_base, core;

    // core
    parameter real i_tail = 8e-3 from (0:inf);
    parameter real r_emitter = 12.5 from [0:inf);
    parameter real r_load = 100 from (0:inf);
    parameter real f_pole = 25e9 from (0:inf);

    // buffer
    parameter real buffer_gain = 0.85 from (0:inf);
    parameter real buffer_rout = 15 from (0:inf);
    parameter real buffer_current = 7e-3 from (0:inf);

    // input attenuation, source impedance included
    parameter real rf_gain = 0.85 from (0:inf);
    parameter real rf_pole = 150e9 from (0:inf);
    parameter real lo_gain = 0.8 from (0:inf);
    parameter real lo_pole = 150e9 from (0:inf);

    real v_rf, v_lo, i_core, v_core, emf_p, emf_n, i_out_p, i_out_n;

    analog begin
        // RF base voltage
        // Each low-pass is written as a current balance on its internal node
        // at one siemens, so the node's voltage is the filtered value.
        I(rf_base) <+ V(rf_base) - rf_gain * V(rf_p, rf_n);
        I(rf_base) <+ ddt(V(rf_base)) / (2 * `M_PI * rf_pole);
        v_rf = V(rf_base);

        // LO base voltage
        I(lo_base) <+ V(lo_base) - lo_gain * V(lo_p, lo_n);
        I(lo_base) <+ ddt(V(lo_base)) / (2 * `M_PI * lo_pole);
        v_lo = V(lo_base);

        // differential core current
        i_core = i_tail * tanh(v_rf / (i_tail * r_emitter + 2 * $vt))
            * tanh(v_lo / (2 * $vt));

        // core voltage behind the IF pole
        I(core) <+ V(core) - i_core * r_load;
        I(core) <+ ddt(V(core)) / (2 * `M_PI * f_pole);
        v_core = V(core);

        // follower EMFs
        emf_p = buffer_gain * v_core / 2;
        emf_n = -emf_p;

        // follower currents, limited
        i_out_p = buffer_current * tanh((emf_p - V(out_p)) / (buffer_rout * buffer_current));
        i_out_n = buffer_current * tanh((emf_n - V(out_n)) / (buffer_rout * buffer_current));
        I(out_p) <+ -i_out_p;
        I(out_n) <+ -i_out_n;
    end
endmodule
