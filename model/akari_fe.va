// Behavioural model of one akari channel, parameters from block runs at one corner.
`include "constants.vams"
`include "disciplines.vams"

module akari_fe(in, outp, outn, vss);
    inout in, outp, outn, vss;
    electrical in, outp, outn, vss;
    electrical col, pole, cmerr, cref_noise, diff_noise, cm_noise;

    // OPERATING POINT
    parameter real vin0 = 0.85;           // DC level of the bases
    parameter real voutp0 = 1.15;
    parameter real voutn0 = 1.15;
    parameter real ibase = 1.5e-6 from [0:inf);   // base current drawn from in

    // INPUT ARRAY INTO R_P
    parameter real g1 = 88 from (0:inf);          // col over in at low frequency
    parameter real rcol = 2.2e3 from (0:inf);     // R_P with the array's output resistance and the clamps
    parameter real ccol = 3e-12 from (0:inf);     // array, R_P, clamps and the OTA's input pair
    parameter real cin = 10e-12 from [0:inf);     // array input capacitance
    parameter real en_white = 0.5e-9 from [0:inf);    // V/rtHz at the bases, R_P included
    parameter real en_flicker = 0 from [0:inf);       // V^2 at 1 Hz
    parameter real cref_white = 0 from [0:inf);       // V/rtHz on the OTA's inn
    parameter real cref_flicker = 0 from [0:inf);     // V^2 at 1 Hz

    // OTA
    parameter real gmd = 17e-3 from (0:inf);      // short-circuit current into outp per volt of col - cref
    parameter real fpole = 100e6 from (0:inf);    // non-dominant pole of gmd
    parameter real imax = 1.5e-3 from (0:inf);    // largest output current, tail limited
    parameter real gop = 1e-6 from [0:inf);       // OTA's own conductance on outp
    parameter real cop = 1e-12 from [0:inf);
    parameter real gon = 1e-6 from [0:inf);
    parameter real con = 39e-12 from [0:inf);     // balance capacitor included
    parameter real vlow = 0.3;                    // output range, where the conductance has risen tenfold
    parameter real vhigh = 2.8;
    parameter real glimit = 1e-2 from (0:inf);
    parameter real gcm = 1e-3 from [0:inf);       // common-mode loop: current into each output per volt of cm error
    parameter real fcm = 5e6 from (0:inf);
    parameter real idiff_white = 0 from [0:inf);  // A/rtHz, into outp and out of outn
    parameter real idiff_flicker = 0 from [0:inf);    // A^2 at 1 Hz
    parameter real icm_white = 0 from [0:inf);    // A/rtHz, into both outputs
    parameter real icm_flicker = 0 from [0:inf);

    // FEEDBACK BANK AT THE CHOSEN CODE
    parameter real cf = 38e-12 from (0:inf);
    parameter real cpark = 0 from [0:inf);        // parked units, outp to vpark
    parameter real rf = 200e3 from (0:inf);

    real vt, gm, icol0, vid, iout, vcm0, vslope;

    analog begin
        vt = $vt;
        gm = g1/rcol;
        icol0 = gm*vt;
        vcm0 = 0.5*(voutp0 + voutn0);
        vslope = 0.02;

        // INPUT
        I(in, vss) <+ ibase + cin*ddt(V(in, vss));

        // ARRAY
        // col is the collector's excursion from its operating point.
        I(col, vss) <+ icol0*(limexp((V(in, vss) - vin0)/vt) - 1.0)
            + V(col, vss)/rcol + ccol*ddt(V(col, vss));
        I(col, vss) <+ white_noise(gm*gm*en_white*en_white, "array")
            + flicker_noise(gm*gm*en_flicker, 1.0, "array_flicker");

        // CREF
        I(cref_noise, vss) <+ V(cref_noise, vss);
        I(cref_noise, vss) <+ white_noise(cref_white*cref_white, "cref")
            + flicker_noise(cref_flicker, 1.0, "cref_flicker");

        // OTA TRANSCONDUCTANCE
        // One node carries the non-dominant pole, and the output current
        // saturates at the tail's share.
        I(pole, vss) <+ V(pole, vss) - (V(col, vss) - V(cref_noise, vss))
            + ddt(V(pole, vss))/(2*`M_PI*fpole);
        iout = imax*tanh(gmd*V(pole, vss)/imax);
        I(outp, vss) <+ -iout;
        I(outn, vss) <+ iout;

        // OUTPUT LOADS AND RANGE
        I(outp, vss) <+ gop*(V(outp, vss) - voutp0) + cop*ddt(V(outp, vss));
        I(outn, vss) <+ gon*(V(outn, vss) - voutn0) + con*ddt(V(outn, vss));
        I(outp, vss) <+ glimit*vslope*(ln(1 + limexp((V(outp, vss) - vhigh)/vslope))
            - ln(1 + limexp((vlow - V(outp, vss))/vslope)));
        I(outn, vss) <+ glimit*vslope*(ln(1 + limexp((V(outn, vss) - vhigh)/vslope))
            - ln(1 + limexp((vlow - V(outn, vss))/vslope)));

        // COMMON-MODE LOOP
        I(cmerr, vss) <+ V(cmerr, vss) - (0.5*(V(outp, vss) + V(outn, vss)) - vcm0)
            + ddt(V(cmerr, vss))/(2*`M_PI*fcm);
        I(outp, vss) <+ gcm*V(cmerr, vss);
        I(outn, vss) <+ gcm*V(cmerr, vss);

        // OTA NOISE
        I(diff_noise, vss) <+ V(diff_noise, vss);
        I(diff_noise, vss) <+ white_noise(idiff_white*idiff_white, "ota_diff")
            + flicker_noise(idiff_flicker, 1.0, "ota_diff_flicker");
        I(cm_noise, vss) <+ V(cm_noise, vss);
        I(cm_noise, vss) <+ white_noise(icm_white*icm_white, "ota_cm")
            + flicker_noise(icm_flicker, 1.0, "ota_cm_flicker");
        I(outp, vss) <+ -V(diff_noise, vss) - V(cm_noise, vss);
        I(outn, vss) <+ V(diff_noise, vss) - V(cm_noise, vss);

        // FEEDBACK BANK
        I(outp, in) <+ V(outp, in)/rf + cf*ddt(V(outp, in));
        I(outp, in) <+ white_noise(4*`P_K*$temperature/rf, "rf");
        I(outp, vss) <+ cpark*ddt(V(outp, vss));
    end
endmodule
