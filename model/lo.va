// skilo oscillator and divide-by-two at the LO rate, fitted frequency against vctrl and bank code
`include "disciplines.vams"

module lo(vctrl, out, delta, t6, t5, t4, t3, t2, t1, t0, b2, b1, b0);
  input vctrl, t6, t5, t4, t3, t2, t1, t0, b2, b1, b0;
  output out, delta;
  electrical vctrl, out, delta, t6, t5, t4, t3, t2, t1, t0, b2, b1, b0;

  // Centre frequency against code, as 1 / f0^2 = r0 + r1 x + r2 x^2 + rs (s - scentre) in 1/GHz^2,
  // x = code - ccentre and s the number of thermometer segments on
  parameter real r0 = 0.4615 from (0:inf);
  parameter real r1 = 0.0 from (-inf:inf);
  parameter real r2 = 0.0 from (-inf:inf);
  parameter real rs = 0.0 from (-inf:inf);
  parameter real scentre = 0;

  // Gain against code and vctrl, about vcentre
  parameter real k10 = 20e6 from (-inf:inf);
  parameter real k11 = 0.0 from (-inf:inf);
  parameter real k2 = 0.0 from (-inf:inf);
  parameter real k3 = 0.0 from (-inf:inf);
  parameter real ccentre = 0;
  parameter real vcentre = 0.85;
  parameter real vmin = 0.4;
  parameter real vmax = 1.3;

  // Phase reference and output
  parameter real fnom = 1.472e9 from (0:inf);
  parameter real phase0 = 0.0;
  parameter real vhigh = 1.0;
  parameter real vbit = 0.5;
  parameter real tedge = 0.2e-12 from (0:inf);
  parameter real steps = 2 from [1:inf);

  real segments, code, x, vc, dv, f, phase, half, tnext;

  analog begin
    // Bank code
    segments = (V(t6) > vbit) + (V(t5) > vbit) + (V(t4) > vbit) + (V(t3) > vbit)
               + (V(t2) > vbit) + (V(t1) > vbit) + (V(t0) > vbit);
    code = 8 * segments + 4 * (V(b2) > vbit) + 2 * (V(b1) > vbit) + (V(b0) > vbit);

    // The cubic is clamped to the fitted span of vctrl, so a railed vctrl pins
    // the frequency as the varactors do, instead of running off the polynomial.
    vc = V(vctrl);
    if (vc < vmin) vc = vmin;
    if (vc > vmax) vc = vmax;
    dv = vc - vcentre;
    x = code - ccentre;
    f = 1e9 / sqrt(r0 + r1 * x + r2 * x * x + rs * (segments - scentre))
        + (k10 + k11 * x) * dv + k2 * dv * dv + k3 * dv * dv * dv;
    if (f < 0.1 * fnom) f = 0.1 * fnom;

    // Phase integrator
    // delta is the phase in cycles less fnom times time, so it stays small in
    // lock and keeps its relative tolerance tight. At the operating point it is
    // held at phase0, because the integrator alone has no DC solution.
    if ($abstime <= 0)
      I(delta) <+ 1e-3 * (V(delta) - phase0);
    else begin
      I(delta) <+ 1e-12 * ddt(V(delta));
      I(delta) <+ -1e-12 * (f - fnom);
    end

    // Square output
    phase = fnom * $abstime + V(delta);
    V(out) <+ (phase - floor(phase) < 0.5) ? vhigh : 0.0;

    // Next edge
    // The step is bounded to end just past the next half-cycle crossing, so the
    // adc_bridge sees every edge within tedge at a few points a cycle.
    half = 2 * phase - floor(2 * phase);
    tnext = (1.0 - half) / (2 * f) + tedge;
    if (tnext > 1.0 / (f * steps)) tnext = 1.0 / (f * steps);
    $bound_step(tnext);
  end
endmodule
