// ---------------------------------------------------------------------------
// vga.va : Echela VGA behavioural model
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module vga(inp, inn, outp, outn, vcont, vdd, vss);

inout inp, inn, outp, outn, vcont, vdd, vss;
electrical inp, inn, outp, outn, vcont, vdd, vss;
electrical pole;

// ---- table, one column per vcont point, vc0 < vc1 < ... < vc11 -------------
// vcont of each point (V)
(* type="instance" *) parameter real vc0  = 0.00, vc1  = 0.15, vc2  = 0.30, vc3  = 0.45;
(* type="instance" *) parameter real vc4  = 0.60, vc5  = 0.75, vc6  = 0.90, vc7  = 1.05;
(* type="instance" *) parameter real vc8  = 1.20, vc9  = 1.35, vc10 = 1.50, vc11 = 1.65;

// ln of the low-frequency gain
(* type="instance" *) parameter real lg0  = 0.0, lg1  = 0.0, lg2  = 0.0, lg3  = 0.0;
(* type="instance" *) parameter real lg4  = 0.0, lg5  = 0.0, lg6  = 0.0, lg7  = 0.0;
(* type="instance" *) parameter real lg8  = 0.0, lg9  = 0.0, lg10 = 0.0, lg11 = 0.0;

// pole time constant (s)
(* type="instance" *) parameter real tau0  = 1e-12, tau1  = 1e-12, tau2  = 1e-12, tau3  = 1e-12;
(* type="instance" *) parameter real tau4  = 1e-12, tau5  = 1e-12, tau6  = 1e-12, tau7  = 1e-12;
(* type="instance" *) parameter real tau8  = 1e-12, tau9  = 1e-12, tau10 = 1e-12, tau11 = 1e-12;

// lower IM3 coefficient relative to the gain, in phase and in quadrature (1/V^2)
(* type="instance" *) parameter real il0  = 0.0, il1  = 0.0, il2  = 0.0, il3  = 0.0;
(* type="instance" *) parameter real il4  = 0.0, il5  = 0.0, il6  = 0.0, il7  = 0.0;
(* type="instance" *) parameter real il8  = 0.0, il9  = 0.0, il10 = 0.0, il11 = 0.0;
(* type="instance" *) parameter real ql0  = 0.0, ql1  = 0.0, ql2  = 0.0, ql3  = 0.0;
(* type="instance" *) parameter real ql4  = 0.0, ql5  = 0.0, ql6  = 0.0, ql7  = 0.0;
(* type="instance" *) parameter real ql8  = 0.0, ql9  = 0.0, ql10 = 0.0, ql11 = 0.0;

// upper IM3 coefficient relative to the gain, in phase and in quadrature (1/V^2)
(* type="instance" *) parameter real iu0  = 0.0, iu1  = 0.0, iu2  = 0.0, iu3  = 0.0;
(* type="instance" *) parameter real iu4  = 0.0, iu5  = 0.0, iu6  = 0.0, iu7  = 0.0;
(* type="instance" *) parameter real iu8  = 0.0, iu9  = 0.0, iu10 = 0.0, iu11 = 0.0;
(* type="instance" *) parameter real qu0  = 0.0, qu1  = 0.0, qu2  = 0.0, qu3  = 0.0;
(* type="instance" *) parameter real qu4  = 0.0, qu5  = 0.0, qu6  = 0.0, qu7  = 0.0;
(* type="instance" *) parameter real qu8  = 0.0, qu9  = 0.0, qu10 = 0.0, qu11 = 0.0;

// output common mode (V above vss)
(* type="instance" *) parameter real cm0  = 0.9, cm1  = 0.9, cm2  = 0.9, cm3  = 0.9;
(* type="instance" *) parameter real cm4  = 0.9, cm5  = 0.9, cm6  = 0.9, cm7  = 0.9;
(* type="instance" *) parameter real cm8  = 0.9, cm9  = 0.9, cm10 = 0.9, cm11 = 0.9;

// +1 or -1, the sign of the low-frequency gain
(* type="instance" *) parameter real polarity = 1.0 from [-1.0:1.0];

// ---- interpolation ---------------------------------------------------------
analog function real ramp;
  input x, low, high;
  real x, low, high;
  begin
    ramp = min(max((x - low) / (high - low), 0.0), 1.0);
  end
endfunction

real v, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11;
real gain, tau, lower_i, lower_q, upper_i, upper_q, cubic, common, vid;

analog begin
  // weights of the eleven segments, held flat beyond the end points
  v   = V(vcont, vss);
  w1  = ramp(v, vc0,  vc1);
  w2  = ramp(v, vc1,  vc2);
  w3  = ramp(v, vc2,  vc3);
  w4  = ramp(v, vc3,  vc4);
  w5  = ramp(v, vc4,  vc5);
  w6  = ramp(v, vc5,  vc6);
  w7  = ramp(v, vc6,  vc7);
  w8  = ramp(v, vc7,  vc8);
  w9  = ramp(v, vc8,  vc9);
  w10 = ramp(v, vc9,  vc10);
  w11 = ramp(v, vc10, vc11);

  gain = exp(lg0 + (lg1 - lg0) * w1 + (lg2 - lg1) * w2 + (lg3 - lg2) * w3 + (lg4 - lg3) * w4
             + (lg5 - lg4) * w5 + (lg6 - lg5) * w6 + (lg7 - lg6) * w7 + (lg8 - lg7) * w8
             + (lg9 - lg8) * w9 + (lg10 - lg9) * w10 + (lg11 - lg10) * w11);

  tau = tau0 + (tau1 - tau0) * w1 + (tau2 - tau1) * w2 + (tau3 - tau2) * w3 + (tau4 - tau3) * w4
        + (tau5 - tau4) * w5 + (tau6 - tau5) * w6 + (tau7 - tau6) * w7 + (tau8 - tau7) * w8
        + (tau9 - tau8) * w9 + (tau10 - tau9) * w10 + (tau11 - tau10) * w11;

  common = cm0 + (cm1 - cm0) * w1 + (cm2 - cm1) * w2 + (cm3 - cm2) * w3 + (cm4 - cm3) * w4
           + (cm5 - cm4) * w5 + (cm6 - cm5) * w6 + (cm7 - cm6) * w7 + (cm8 - cm7) * w8
           + (cm9 - cm8) * w9 + (cm10 - cm9) * w10 + (cm11 - cm10) * w11;

  // The injection nulls the in-phase part near 12 dB while a quadrature part
  // remains, so each part is interpolated alone and the cubic is the larger
  // magnitude of the two sidebands. A signed cubic interpolated across the
  // null would read several dB too linear.
  lower_i = il0 + (il1 - il0) * w1 + (il2 - il1) * w2 + (il3 - il2) * w3 + (il4 - il3) * w4
            + (il5 - il4) * w5 + (il6 - il5) * w6 + (il7 - il6) * w7 + (il8 - il7) * w8
            + (il9 - il8) * w9 + (il10 - il9) * w10 + (il11 - il10) * w11;
  lower_q = ql0 + (ql1 - ql0) * w1 + (ql2 - ql1) * w2 + (ql3 - ql2) * w3 + (ql4 - ql3) * w4
            + (ql5 - ql4) * w5 + (ql6 - ql5) * w6 + (ql7 - ql6) * w7 + (ql8 - ql7) * w8
            + (ql9 - ql8) * w9 + (ql10 - ql9) * w10 + (ql11 - ql10) * w11;
  upper_i = iu0 + (iu1 - iu0) * w1 + (iu2 - iu1) * w2 + (iu3 - iu2) * w3 + (iu4 - iu3) * w4
            + (iu5 - iu4) * w5 + (iu6 - iu5) * w6 + (iu7 - iu6) * w7 + (iu8 - iu7) * w8
            + (iu9 - iu8) * w9 + (iu10 - iu9) * w10 + (iu11 - iu10) * w11;
  upper_q = qu0 + (qu1 - qu0) * w1 + (qu2 - qu1) * w2 + (qu3 - qu2) * w3 + (qu4 - qu3) * w4
            + (qu5 - qu4) * w5 + (qu6 - qu5) * w6 + (qu7 - qu6) * w7 + (qu8 - qu7) * w8
            + (qu9 - qu8) * w9 + (qu10 - qu9) * w10 + (qu11 - qu10) * w11;
  cubic = max(sqrt(lower_i * lower_i + lower_q * lower_q), sqrt(upper_i * upper_i + upper_q * upper_q));

  // gain and compressive cubic, then one pole
  vid = V(inp, inn);
  I(pole) <+ V(pole) - polarity * gain * (vid - cubic * vid * vid * vid);
  I(pole) <+ tau * ddt(V(pole));

  // outputs about the common mode
  V(outp, vss) <+ common + 0.5 * V(pole);
  V(outn, vss) <+ common - 0.5 * V(pole);
end

endmodule
