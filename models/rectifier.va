// rectifier_va — behavioural large-signal model of the differential-drive cross-coupled CMOS rectifier
// (cells/rectifier.spice).  Pins as the cell: RFP RFN (differential RF input), VOUT, VSS.
//
// Structure (the cell's topology, with each transistor replaced by one smooth switch conductance):
//   coupling capacitors  cc      RFP-X, RFN-Y
//   output capacitor     cl      VOUT-VSS
//   parasitic capacitor  cx      X-VSS, Y-VSS (bottom plate, junction and gate load of the switch nodes)
//   NMOS-like switches   X-VSS gated by Y, Y-VSS gated by X
//   PMOS-like switches   X-VOUT gated by Y, Y-VOUT gated by X
// Each switch is a symmetric charge-sheet (EKV-style) conductance:
//   I = beta*2*n*Ut^2 * [ F((Vp - Vs)/Ut) - F((Vp - Vd)/Ut) ],  Vp = (Vg - vth)/n,  F(x) = ln^2(1 + e^(x/2))
// which is exponential below the threshold-like parameter vth, ~beta*(Vgs-vth)^2/2n above it, has an
// on-resistance 1/(beta*(Vgs-vth)) at small Vds, and conducts in reverse (drain and source swap) whenever the
// cross-coupled gate still overdrives a switch after the input peak: the rectifier's reverse-conduction loss.
// Temperature: vth(T) = vth - tcv*(T - tnom), beta(T) = beta*(T/tnom)^(-bex), Ut = kT/q.
// Every parameter is fitted by aver_rect/model.py from the kit's transistor-level tables.
`include "constants.vams"
`include "disciplines.vams"

module rectifier_va(RFP, RFN, VOUT, VSS);
    inout RFP, RFN, VOUT, VSS;
    electrical RFP, RFN, VOUT, VSS;
    electrical X, Y;

    parameter real vthn  = 0.5      from (-1.0:2.0);     // NMOS switch threshold-like voltage (V)
    parameter real vthp  = 0.5      from (-1.0:2.0);     // PMOS switch threshold-like voltage, magnitude (V)
    parameter real betan = 2.0e-3   from (0:inf);        // NMOS switch transconductance factor (A/V^2)
    parameter real betap = 1.0e-3   from (0:inf);        // PMOS switch transconductance factor (A/V^2)
    parameter real nfac  = 1.3      from [1.0:3.0];      // subthreshold slope factor
    parameter real cc    = 40e-12   from (0:inf);        // coupling capacitors (F)
    parameter real cl    = 40e-12   from (0:inf);        // output capacitor (F)
    parameter real cx    = 0.0      from [0:inf);        // parasitic capacitance of each switch node (F)
    parameter real tcv   = 0.0;                          // threshold temperature coefficient (V/K)
    parameter real bex   = 1.5;                          // mobility temperature exponent
    parameter real tnom  = 27.0;                         // parameter temperature (C)

    real ut, tk, t0, vtn, vtp, bn, bp;
    real vx, vy, vo, ixn, iyn, ixp, iyp;

    // softplus ln(1 + e^x), overflow-safe
    analog function real sp;
        input x; real x;
        begin
            if (x > 40.0) sp = x;
            else if (x < -40.0) sp = exp(x);
            else sp = ln(1.0 + exp(x));
        end
    endfunction

    // EKV-style drain current from d to s, all voltages referred to the bulk
    analog function real isw;
        input vg, vd, vs, vt, beta, n, u; real vg, vd, vs, vt, beta, n, u;
        real vp, ff, fr;
        begin
            vp = (vg - vt) / n;
            ff = sp((vp - vs) / (2.0 * u));
            fr = sp((vp - vd) / (2.0 * u));
            isw = 2.0 * n * beta * u * u * (ff * ff - fr * fr);
        end
    endfunction

    analog begin
        tk  = $temperature;
        t0  = tnom + `P_CELSIUS0;
        ut  = `P_K * tk / `P_Q;
        vtn = vthn - tcv * (tk - t0);
        vtp = vthp - tcv * (tk - t0);
        bn  = betan * pow(tk / t0, -bex);
        bp  = betap * pow(tk / t0, -bex);

        vx = V(X, VSS);
        vy = V(Y, VSS);
        vo = V(VOUT, VSS);
        // NMOS: bulk and source side at VSS
        ixn = isw(vy, vx, 0.0, vtn, bn, nfac, ut);       // X -> VSS, gate Y
        iyn = isw(vx, vy, 0.0, vtn, bn, nfac, ut);       // Y -> VSS, gate X
        // PMOS: bulk at VOUT, voltages mirrored; isw gives the current VOUT -> X
        ixp = isw(vo - vy, vo - vx, 0.0, vtp, bp, nfac, ut);
        iyp = isw(vo - vx, vo - vy, 0.0, vtp, bp, nfac, ut);

        I(X, VSS)  <+ ixn;
        I(Y, VSS)  <+ iyn;
        I(VOUT, X) <+ ixp;
        I(VOUT, Y) <+ iyp;

        I(RFP, X)    <+ cc * ddt(V(RFP, X));
        I(RFN, Y)    <+ cc * ddt(V(RFN, Y));
        I(X, VSS)    <+ cx * ddt(V(X, VSS));
        I(Y, VSS)    <+ cx * ddt(V(Y, VSS));
        I(VOUT, VSS) <+ cl * ddt(V(VOUT, VSS));
    end
endmodule
