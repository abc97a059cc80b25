// Betrim behavioural model, the four-state mean of the macro's output.
`include "disciplines.vams"
`include "constants.vams"

module betrim(VDD, VSS, DVDD, VREF, EN, CHOP0, CHOP1, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VOUTP, VOUTN);
    inout VDD, VSS, DVDD, VREF, EN, CHOP0, CHOP1, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VOUTP, VOUTN;
    electrical VDD, VSS, DVDD, VREF, EN, CHOP0, CHOP1, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VOUTP, VOUTN;

    // CORE
    parameter real nf = 1.018 from (0.5:2.0);               // emission coefficient at tnom
    parameter real tnf = 1.5e-4 from (-0.01:0.01);          // 1/K
    parameter real area_ratio = 8 from (1:inf);
    parameter real copies = 2 from (0:inf);
    parameter real tnom = 27;                               // degC

    // RHIGH UNIT
    parameter real ru = 12.0e3 from (0:inf);                // ohm at tnom
    parameter real tc1 = -2.3e-3;                           // 1/K
    parameter real tc2 = 2.1e-6;                            // 1/K^2
    parameter real rptat_units = 1.0 from (0:inf);
    parameter real rout_units = 20.75 from (0:inf);
    parameter real r0_units = 20.0 from (0:inf);

    // BLEED AND TRIM
    parameter real divider_ratio = 0.25 from (0:1);         // RA / (RA + RB)
    parameter real bleed_gain = 2.1016 from (0:inf);        // fold and sink mirror, with the half LSB
    parameter real bleed_tc = 0.0;                          // 1/K
    parameter real lsb = 1.487e-3 from (0:0.1);             // share of Ibleed a code
    parameter real code_centre = 32;

    // REGULATOR
    parameter real vreg_gain = 2.0 from (0:inf);            // VREG / VREF at vdd_nom and tnom
    parameter real vreg_line = 0.5e-3;                      // V/V
    parameter real vreg_tc = 0.0;                           // 1/K
    parameter real vdd_nom = 3.0;

    // OUTPUTS
    parameter real voutn_ratio = 20.0 / 93.0 from (0:1);
    parameter real voutn_units = 73.0 * 20.0 / 93.0 from (0:inf);   // Thevenin resistance in RU
    parameter real cout = 20e-15 from [0:inf);              // wire load at each output

    real degc, dt, rscale, rptat, rout, r0, rth, vt, nft, iptat;
    real on, vreg, code, ibleed;

    analog begin
        degc = $temperature - `P_CELSIUS0;
        dt = degc - tnom;
        rscale = 1 + tc1 * dt + tc2 * dt * dt;
        rptat = rptat_units * ru * rscale;
        rout = rout_units * ru * rscale;
        r0 = r0_units * ru * rscale;
        rth = voutn_units * ru * rscale;

        // ENABLE
        // The input NMOS switches near 0.6 V whatever DVDD is, so a pin that falls with DVDD turns the macro off.
        on = 0.5 * (1 + tanh((V(EN, VSS) - 0.6) / 0.02));

        // PTAT CURRENT
        // CODATA 2018 k/q, as in the fit: the constants file's older values are 1 ppm off.
        vt = 1.380649e-23 / 1.602176634e-19 * $temperature;
        nft = nf * (1 + tnf * dt);
        iptat = on * nft * vt * ln(area_ratio) / rptat;

        // REGULATED RAIL
        vreg = on * (vreg_gain * V(VREF, VSS) + vreg_line * (V(VDD, VSS) - vdd_nom)) * (1 + vreg_tc * dt);

        // TRIM CODE
        // Each bit is a steep but smooth threshold at DVDD/2, flat at the logic levels.
        code = 0.5 * (1 + tanh((V(TRIM0, VSS) - V(DVDD, VSS) / 2) / 0.01))
             + 1.0 * (1 + tanh((V(TRIM1, VSS) - V(DVDD, VSS) / 2) / 0.01))
             + 2.0 * (1 + tanh((V(TRIM2, VSS) - V(DVDD, VSS) / 2) / 0.01))
             + 4.0 * (1 + tanh((V(TRIM3, VSS) - V(DVDD, VSS) / 2) / 0.01))
             + 8.0 * (1 + tanh((V(TRIM4, VSS) - V(DVDD, VSS) / 2) / 0.01))
             + 16.0 * (1 + tanh((V(TRIM5, VSS) - V(DVDD, VSS) / 2) / 0.01));

        // BLEED
        ibleed = bleed_gain * (1 + bleed_tc * dt) * divider_ratio * vreg / r0 * (1 + (code - code_centre) * lsb);

        // OUTPUTS
        // VOUTP is a Norton source on Rout, VOUTN the divider tap on its Thevenin resistance.
        I(VOUTP, VSS) <+ V(VOUTP, VSS) / rout - (copies * iptat - ibleed) + cout * ddt(V(VOUTP, VSS));
        I(VOUTN, VSS) <+ (V(VOUTN, VSS) - voutn_ratio * vreg) / rth + cout * ddt(V(VOUTN, VSS));

        // The chop inputs only load their drivers: the model is the mean of the four states.
        I(EN, VSS) <+ 0;
        I(CHOP0, VSS) <+ 0;
        I(CHOP1, VSS) <+ 0;
    end
endmodule
