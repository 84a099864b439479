// NIARA-MIXER signal path

`include "disciplines.vams"
`include "constants.vams"

// Ports: the RF and LO pins, the RF gates behind the couplers (for probing, as RFG_P and
// RFG_N inside the macro), the IF pins and the ground. Default values are those of tt.
module niara_mixer_va(rf_p, rf_n, rfg_p, rfg_n, lo_p, lo_n, if_p, if_n, vss);
    inout rf_p, rf_n, rfg_p, rfg_n, lo_p, lo_n, if_p, if_n, vss;
    electrical rf_p, rf_n, rfg_p, rfg_n, lo_p, lo_n, if_p, if_n, vss;
    electrical log_p, log_n, rf_pole, if_pole;

    // couplers and terminations
    parameter real ccouple = 3.75e-12 from (0:inf);
    parameter real rterm_rf = 49.7 from (0:inf);
    parameter real cin_rf = 170e-15 from [0:inf);
    parameter real rterm_lo = 49.8 from (0:inf);
    parameter real cin_lo = 226e-15 from [0:inf);

    // RF pair and switching quad
    parameter real fp_rf = 17.4e9 from (0:inf);
    parameter real gpeak = -7.28;
    parameter real vk = 0.250 from (0:inf);

    // IF side
    parameter real vsat = 0.403 from (0:inf);
    parameter real fp_if = 105e6 from (0:inf);
    parameter real voff = 0;
    parameter real vcm = 0.379;
    parameter real rout = 10 from (0:inf);

    real commutation, vif;

    analog begin
        // couplers and 50 ohm terminations to AC ground
        I(rf_p, rfg_p) <+ ccouple * ddt(V(rf_p, rfg_p));
        I(rf_n, rfg_n) <+ ccouple * ddt(V(rf_n, rfg_n));
        I(rfg_p, vss) <+ V(rfg_p, vss) / rterm_rf + cin_rf * ddt(V(rfg_p, vss));
        I(rfg_n, vss) <+ V(rfg_n, vss) / rterm_rf + cin_rf * ddt(V(rfg_n, vss));
        I(lo_p, log_p) <+ ccouple * ddt(V(lo_p, log_p));
        I(lo_n, log_n) <+ ccouple * ddt(V(lo_n, log_n));
        I(log_p, vss) <+ V(log_p, vss) / rterm_lo + cin_lo * ddt(V(log_p, vss));
        I(log_n, vss) <+ V(log_n, vss) / rterm_lo + cin_lo * ddt(V(log_n, vss));

        // RF pole between the gates and the switch sources
        I(rf_pole, vss) <+ V(rf_pole, vss) - V(rfg_p, rfg_n);
        I(rf_pole, vss) <+ ddt(V(rf_pole, vss)) / (2 * `M_PI * fp_rf);

        // commutation by the LO
        commutation = tanh(V(log_p, log_n) / vk);
        I(if_pole, vss) <+ V(if_pole, vss) - gpeak * commutation * V(rf_pole, vss) - voff;

        // IF pole, which leaves only the IF swing to compress
        I(if_pole, vss) <+ ddt(V(if_pole, vss)) / (2 * `M_PI * fp_if);
        vif = vsat * tanh(V(if_pole, vss) / vsat);

        // IF pins about their common mode
        I(if_p, vss) <+ (V(if_p, vss) - vcm - vif / 2) / rout;
        I(if_n, vss) <+ (V(if_n, vss) - vcm + vif / 2) / rout;
    end
endmodule
