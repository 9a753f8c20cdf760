// Behavioural model of the sub-hertz high-pass furl_hpf, for OpenVAF
`include "constants.vams"
`include "disciplines.vams"

module furl_hpf(in, out, ref, vcm, ibias, vdd, vss);
    inout in, out, ref, vcm, ibias, vdd, vss;
    electrical in, out, ref, vcm, ibias, vdd, vss;

    // capacitors, from furl size and the calibration at tt 27 C
    parameter real cc = 8.181e-11 from (0:inf);        // F, Cc array
    parameter real cp = 1.401e-14 from [0:inf);        // F, the devices on out
    parameter real cref = 2.500e-11 from (0:inf);      // F, ref array

    // follower and tap, from data/calibration.toml at tt 1.8 V
    parameter real kappa = 1.125 from (0:inf);         // I/(phi_t gms) at tnom
    parameter real division = 798.4 from (0:inf);      // bias over the tap's share of it at tnom
    parameter real division_tc = -9.683e-4;            // 1/K
    parameter real leak = 3.740e-14 from [0:inf);      // A onto out at tnom
    parameter real leak_doubling = 8.091 from (0:inf); // K
    parameter real vgs = 0.3432;                       // V, vcm less the follower's source
    parameter real vdump = 0.4918;                     // V, ibias of the extracted cell at 10 nA
    parameter real tnom = 27;                          // C

    branch (ibias, vss) bias;
    real rise, tap, gms, level;

    analog begin
        // the tap follows the current into ibias, and leakage grows with temperature
        rise = $temperature - (tnom + `P_CELSIUS0);
        tap = I(bias) / (division * (1 + division_tc * rise)) + leak * pow(2, rise / leak_doubling);
        gms = tap / (kappa * $vt);
        level = V(vcm, vss) - vgs;

        // bias pin and followers' supply
        V(bias) <+ vdump;
        I(vdd, vss) <+ 2 * tap;

        // out and its replica
        I(in, out) <+ cc * ddt(V(in, out));
        I(out, vss) <+ gms * (V(out, vss) - level) + cp * ddt(V(out, vss));
        I(ref, vss) <+ gms * (V(ref, vss) - level) + cref * ddt(V(ref, vss));
    end
endmodule
