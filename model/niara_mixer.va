// NIARA-MIXER signal path

`include "disciplines.vams"
`include "constants.vams"

// Ports: the RF and LO pins, the RF gates behind the couplers (for probing, as RFG_P and
// RFG_N inside the macro), the IF pins, the supply and the ground. Default values are those of tt.
module niara_mixer_va(rf_p, rf_n, rfg_p, rfg_n, lo_p, lo_n, if_p, if_n, vdd, vss);
    inout rf_p, rf_n, rfg_p, rfg_n, lo_p, lo_n, if_p, if_n, vdd, vss;
    electrical rf_p, rf_n, rfg_p, rfg_n, lo_p, lo_n, if_p, if_n, vdd, vss;
    electrical log_p, log_n, rf_pole, ifc, swing, supply;

    // couplers and terminations
    parameter real ccouple = 3.75e-12 from (0:inf);
    parameter real rterm_rf = 49.76 from (0:inf);
    parameter real cin_rf = 1.381e-13 from [0:inf);
    parameter real rterm_lo = 49.84 from (0:inf);
    parameter real cin_lo = 1.792e-13 from [0:inf);

    // RF pair
    parameter real fp_rf = 1.55e+10 from (0:inf);
    parameter real rf_cubic = -0.02117;

    // switching quad, over the instantaneous LO level
    parameter real gsw = -0.007957;
    parameter real vk = 0.2598 from (0:inf);
    parameter real sharpness = 6.5 from [1:inf);
    parameter real gsw_slope = 0.1552;

    // IF load at IFC, over the LO level and the IF swing
    parameter real yload = 0.0008358 from (0:inf);
    parameter real yload_slope = 9.554e-05;
    parameter real ycross = 0.0006866 from [0:inf);
    parameter real cross_power = 1.1 from (0:inf);
    parameter real cif = 1.253e-12 from (0:inf);
    parameter real load_cubic = -3.306e-05;
    parameter real load_fifth = 0.0006309 from [0:inf);
    parameter real cmfb_cubic = 0.000869 from [0:inf);
    parameter real cmfb_extra = 0.004006 from [0:inf);
    parameter real cmfb_knee = 0.39 from (0:inf);
    parameter real cmfb_power = 2.05 from (0:inf);
    parameter real fp_cmfb = 7.39e+06 from (0:inf);

    // IF buffer
    parameter real gbuf = 0.8392;
    parameter real rout = 188.5 from (0:inf);
    parameter real voff = 0;
    parameter real vcm = 0.3789;

    // supply current over the LO level
    parameter real idd0 = 0.004693 from [0:inf);
    parameter real idd1 = 0.0006679;
    parameter real idd2 = 0.0001339;
    parameter real tsupply = 2e-9 from (0:inf);

    real square, drive, level, shape, excess, transconductance, conductance, knee, cmfb, vif;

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

        // RF pair, a cubic held to a bounded swing: a saturation when it compresses, at most a
        // doubling when it expands
        square = rf_cubic * V(rf_pole, vss) * V(rf_pole, vss);
        if (rf_cubic >= 0)
            drive = V(rf_pole, vss) / sqrt(1 + 2 * square);
        else
            drive = V(rf_pole, vss) * (1 - 2 * square) / (1 - square);

        // commutation and IF load at the instantaneous LO level
        level = V(log_p, log_n) / vk;
        shape = level / pow(1 + pow(abs(level), sharpness), 1 / sharpness);
        excess = V(log_p, log_n) * shape;
        transconductance = gsw * shape * (1 + gsw_slope * excess);
        conductance = yload + yload_slope * excess + ycross * pow(max(1 - shape * shape, 0), cross_power);

        // IF swing that the CMFB loop answers. A held IFC common mode compresses the IF, and the
        // loop holds it only against swings slower than its bandwidth, so the square of the IFC
        // voltage is low-passed at that bandwidth before it adds to the load.
        I(swing, vss) <+ V(swing, vss) - V(ifc, vss) * V(ifc, vss);
        I(swing, vss) <+ ddt(V(swing, vss)) / (2 * `M_PI * fp_cmfb);
        knee = pow(max(V(swing, vss), 0) / (cmfb_knee * cmfb_knee), cmfb_power);
        cmfb = V(swing, vss) * (cmfb_cubic + cmfb_extra * knee / (1 + knee));

        // IFC, the differential current into the load that the IF capacitor holds
        vif = V(ifc, vss);
        I(ifc, vss) <+ conductance * vif + (load_cubic + load_fifth * vif * vif) * vif * vif * vif + cmfb * vif;
        I(ifc, vss) <+ -transconductance * drive + cif * ddt(vif);

        // IF pins about their common mode behind the buffer
        I(if_p, vss) <+ (V(if_p, vss) - vcm - (gbuf * vif + voff) / 2) / rout;
        I(if_n, vss) <+ (V(if_n, vss) - vcm + (gbuf * vif + voff) / 2) / rout;

        // Supply current from the LO level, held over a few LO cycles. The node carries the
        // current in mA, so that its voltage lies well above ngspice's voltage tolerance.
        I(supply, vss) <+ V(supply, vss) - 1e3 * (idd0 + idd1 * excess + idd2 * excess * excess);
        I(supply, vss) <+ tsupply * ddt(V(supply, vss));
        I(vdd, vss) <+ 1e-3 * V(supply, vss);
    end
endmodule
