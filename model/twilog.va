// Twilog behavioural model

`include "constants.vams"
`include "disciplines.vams"

module twilog(iin, vout, vcm);
    inout iin, vout, vcm;
    electrical iin, vout, vcm;

    // Q1's junction voltage, Q2's junction voltage, vlog - vcm, buffer state
    electrical j1, j2, lg, ob;

    // temperature at which the parameters were taken
    parameter real tfit = 27.0;

    // Iref at each trim code, at tfit
    parameter integer trim = 0 from [-4:3];
    parameter real iref_m4 = 0.561e-6 from (0:inf);
    parameter real iref_m3 = 0.648e-6 from (0:inf);
    parameter real iref_m2 = 0.749e-6 from (0:inf);
    parameter real iref_m1 = 0.865e-6 from (0:inf);
    parameter real iref_0 = 1.0e-6 from (0:inf);
    parameter real iref_p1 = 1.155e-6 from (0:inf);
    parameter real iref_p2 = 1.334e-6 from (0:inf);
    parameter real iref_p3 = 1.541e-6 from (0:inf);

    // transdiodes, Q1 and Q2 matched
    parameter real is1 = 4.81e-17 from (0:inf);
    parameter real isratio = 1.0 from (0:inf);
    parameter real nf = 1.018 from (0:inf);
    parameter real ver = 5.3 from (0:inf);
    parameter real vef = 189.0 from (0:inf);
    parameter real pe = 0.92 from (0:inf);
    parameter real me = 0.12 from (0:1);
    parameter real fc = 0.8 from (0:1);
    parameter real re = 9.3 from [0:inf);

    // temperature laws of the kit's npn13G2 and rppd
    parameter real tnf = 1.5e-4;
    parameter real xis = 2.3;
    parameter real ea = 1.056;
    parameter real tcr1 = 170e-6;
    parameter real tcr2 = 0.4e-6;
    parameter real tnom = 27.0;

    // leakage into sum from the other blocks, at tfit, and its activation energy
    parameter real ileak = 0.0;
    parameter real ealeak = 1.12;

    // log loop: feedback capacitor, emitter resistor, A1's gain
    parameter real cf = 12e-12 from (0:inf);
    parameter real rem = 25e3 from [0:inf);
    parameter real a0 = 1e6 from (0:inf);

    // output buffer
    parameter real gain = 3.9987;
    parameter real vos = -1.17e-3;
    parameter real fbuf = 600e3 from (0:inf);

    // flat mode: Rf'/Rg' at tfit and strim 0, one code's share of it, the output offset there
    parameter integer flat = 0 from [0:1];
    parameter integer strim = 0 from [-16:15];
    parameter real ratio0 = 2.909 from (0:inf);
    parameter real step = 0.0162;
    parameter real vosflat = -1.0e-3;

    // Rf' is rhigh and rppd in series, xhigh of it rhigh at tnom, and Rg' is rsil
    parameter real xhigh = 0.72 from [0:1];
    parameter real tch1 = -2.3e-3;
    parameter real tch2 = 2.1e-6;
    parameter real tcp1 = 170e-6;
    parameter real tcp2 = 0.4e-6;
    parameter real tcs1 = 3.1e-3;
    parameter real tcs2 = 0.3e-6;

    real tk, tkfit, ratio, vt, nft, is1t, is2t, ireffit, ireft, rnow, rfit;
    real ileakt, vj1, vj2, i1, i2, vbe1, vbe2;
    real gainnow, vosnow, gainflat, gainflatfit;

    // base-emitter depletion charge over Cje, straight above fc*pe
    analog function real qje;
        input v, pe, me, fc;
        real v, pe, me, fc, knee;
        begin
            knee = fc * pe;
            if (v < knee)
                qje = pe / (1.0 - me) * (1.0 - pow(1.0 - v / pe, 1.0 - me));
            else
                qje = pe / (1.0 - me) * (1.0 - pow(1.0 - fc, 1.0 - me)) + pow(1.0 - fc, -me) * (v - knee);
        end
    endfunction

    // Rf'/Rg' at a temperature in C, from each kind's law about tnom
    analog function real flatratio;
        input tc, tfit, tnom, code, ratio0, step, xhigh, tch1, tch2, tcp1, tcp2, tcs1, tcs2;
        real tc, tfit, tnom, code, ratio0, step, xhigh, tch1, tch2, tcp1, tcp2, tcs1, tcs2;
        real d, dfit, rfnow, rffit, rgnow, rgfit;
        begin
            d = tc - tnom;
            dfit = tfit - tnom;
            rfnow = xhigh * (1.0 + tch1 * d + tch2 * d * d) + (1.0 - xhigh) * (1.0 + tcp1 * d + tcp2 * d * d);
            rffit = xhigh * (1.0 + tch1 * dfit + tch2 * dfit * dfit)
                + (1.0 - xhigh) * (1.0 + tcp1 * dfit + tcp2 * dfit * dfit);
            rgnow = 1.0 + tcs1 * d + tcs2 * d * d;
            rgfit = 1.0 + tcs1 * dfit + tcs2 * dfit * dfit;
            flatratio = ratio0 * (1.0 + step * code) * (rfnow / rffit) * (rgfit / rgnow);
        end
    endfunction

    analog begin
        // move the parameters from tfit to the simulation temperature
        tk = $temperature;
        tkfit = tfit + `P_CELSIUS0;
        ratio = tk / tkfit;
        vt = $vt;
        nft = nf * (1.0 + tnf * (tk - tkfit));
        is1t = is1 * exp((xis * ln(ratio) - ea * (1.0 - ratio) / vt) / nft);
        is2t = is1t / isratio;

        // Iref follows the core's Vt ln 8 over the trimmed rppd
        case (trim)
            -4: ireffit = iref_m4;
            -3: ireffit = iref_m3;
            -2: ireffit = iref_m2;
            -1: ireffit = iref_m1;
             1: ireffit = iref_p1;
             2: ireffit = iref_p2;
             3: ireffit = iref_p3;
            default: ireffit = iref_0;
        endcase
        rnow = 1.0 + tcr1 * (tk - tnom - `P_CELSIUS0) + tcr2 * pow(tk - tnom - `P_CELSIUS0, 2);
        rfit = 1.0 + tcr1 * (tfit - tnom) + tcr2 * pow(tfit - tnom, 2);
        ireft = ireffit * ratio * (nft / nf) * rfit / rnow;
        ileakt = ileak * pow(ratio, 3) * exp(ealeak / `P_K * `P_Q * (1.0 / tkfit - 1.0 / tk));

        // Q1 at the input current, reverse Early effect on its junction voltage
        vj1 = $limit(V(j1), "pnjlim", nft * vt, 0.6);
        i1 = is1t * limexp(vj1 / (nft * vt)) / (1.0 + qje(vj1, pe, me, fc) / ver);
        vbe1 = vj1 + re * i1;

        // Q2 at Iref, its collector at vcm and its base at vlog
        vj2 = $limit(V(j2), "pnjlim", nft * vt, 0.6);
        i2 = is2t * limexp(vj2 / (nft * vt)) / (1.0 + qje(vj2, pe, me, fc) / ver + V(lg) / vef);
        vbe2 = vj2 + re * ireft;

        // sum: Q1, the leakage and Cf to A1's output, which sits RE below ve
        I(iin) <+ i1 - ileakt;
        I(iin) <+ cf * ddt(V(iin, vcm) + vbe1 + rem * (i1 + ireft));

        // A1 holds sum at vcm by moving Q1's junction
        I(j1) <+ 1e-3 * (V(j1) / a0 - V(iin, vcm));

        // A2 holds Q2 at Iref
        I(j2) <+ i2 - ireft;

        // vlog - vcm
        V(lg) <+ vbe2 - vbe1;

        // A3's gain, 1 + Rf'/Rg' in the flat mode, with its input offset held
        if (flat) begin
            gainflat = 1.0 + flatratio(tk - `P_CELSIUS0, tfit, tnom, strim, ratio0, step, xhigh,
                tch1, tch2, tcp1, tcp2, tcs1, tcs2);
            gainflatfit = 1.0 + ratio0;
            gainnow = gainflat;
            vosnow = vosflat * gainflat / gainflatfit;
        end else begin
            gainnow = gain;
            vosnow = vos;
        end

        // A3 with its pole, referred to vcm
        I(ob) <+ V(ob) - gainnow * V(lg) - vosnow;
        I(ob) <+ ddt(V(ob)) / (`M_TWO_PI * fbuf);
        V(vout, vcm) <+ V(ob);
    end
endmodule
