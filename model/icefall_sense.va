// icefall_sense behavioural model

`include "disciplines.vams"
`include "constants.vams"

module icefall_sense_va(VIN, VTH, OUT, VDDH, VDDL, VSS);
    inout VIN, VTH, OUT, VDDH, VDDL, VSS;
    electrical VIN, VTH, OUT, VDDH, VDDL, VSS;
    electrical st;                                   // output state s (0..1 V)

    parameter real vos1 = 0.0;                       // offset at VTH = 1.0 V (V)
    parameter real vos2 = 0.0;                       // offset at VTH = 1.75 V (V)
    parameter real vos3 = 0.0;                       // offset at VTH = 2.5 V (V)
    parameter real hys1 = 28e-3 from (0:inf);        // hysteresis at VTH = 1.0 V (V)
    parameter real hys2 = 28e-3 from (0:inf);        // hysteresis at VTH = 1.75 V (V)
    parameter real hys3 = 28e-3 from (0:inf);        // hysteresis at VTH = 2.5 V (V)
    parameter real tau_r = 2e-6 from (0:inf);        // pole while OUT rises (s)
    parameter real tau_f = 2e-6 from (0:inf);        // pole while OUT falls (s)
    parameter real ih0 = 0.2e-6;                     // VDDH current with OUT low (A)
    parameter real ih1 = 0.2e-6;                     // VDDH current with OUT high (A)
    parameter real il0 = 0.05e-6;                    // VDDL current with OUT low (A)
    parameter real il1 = 0.05e-6;                    // VDDL current with OUT high (A)
    parameter real rout = 10e3 from (0:inf);         // output resistance (ohm)
    parameter real vsm = 0.1e-3 from (0:inf);        // width of the decision's tanh (V)
    parameter real vrb = 1.62;                       // release level's floor, from the bias (V)
    parameter real vrh = 0.39;                       // release level above VTH, the pair's headroom (V)
    parameter real vrw = 2e-3 from (0:inf);          // width of the release's tanh (V)
    parameter real vrk = 0.05 from (0:inf);          // knee width of the release level (V)

    // scale the state's node so that its currents sit far above ngspice's abstol
    localparam real cs = 1e-9;                       // state capacitance (F)
    localparam real x1 = 1.0, x2 = 1.75, x3 = 2.5;   // the thresholds of the fit (V)

    real x, l1, l2, l3, vos, hys, vh, vr, vrel, r, s, d, f, w, g, vl;

    analog begin
        // offset and hysteresis, quadratic in VTH through the three fitted points
        x = V(VTH, VSS);
        l1 = (x - x2)*(x - x3)/((x1 - x2)*(x1 - x3));
        l2 = (x - x1)*(x - x3)/((x2 - x1)*(x2 - x3));
        l3 = (x - x1)*(x - x2)/((x3 - x1)*(x3 - x2));
        vos = vos1*l1 + vos2*l2 + vos3*l3;
        hys = hys1*l1 + hys2*l2 + hys3*l3;

        // release level, a smooth maximum of the bias floor and VTH plus the headroom
        vh = V(VDDH, VSS);
        vr = x + vrh;
        vrel = 0.5*(vrb + vr + sqrt((vrb - vr)*(vrb - vr) + vrk*vrk));

        // ready factor, 0 while VDDH is below the release level
        r = 0.5*(1.0 + tanh((vh - vrel)/vrw));

        // decision, fed back from the state with the sign + (the hysteresis), held low until ready
        s = V(st);
        d = V(VIN, VSS) - x - vos + hys*(s - 0.5);
        f = r*0.5*(1.0 + tanh(d/vsm));

        // one pole per edge, tau_r while s rises and tau_f while it falls
        w = 0.5*(1.0 + tanh((f - s)/0.01));
        g = cs*(w/tau_r + (1.0 - w)/tau_f);
        I(st) <+ cs*ddt(V(st));
        I(st) <+ g*(s - f);

        // output VDDL*s through rout
        I(VDDL, OUT) <+ s*V(VDDL, OUT)/rout;
        I(OUT, VSS)  <+ (1.0 - s)*V(OUT, VSS)/rout;

        // supply currents by state, none from a rail at 0 V
        vl = V(VDDL, VSS);
        I(VDDH, VSS) <+ (ih0 + (ih1 - ih0)*s)*tanh(vh/0.1);
        I(VDDL, VSS) <+ (il0 + (il1 - il0)*s)*tanh(vl/0.1);
    end
endmodule
