// skilo oscillator and divide-by-two at the LO rate, fitted frequency against vctrl and bank code
`include "disciplines.vams"

// cubic Hermite segment of the vctrl table, taken where vc lies in it
`define segment(va, fa, da, vb, fb, db) \
    if (vc >= va && vc <= vb) begin \
      h = vb - va; \
      t = (vc - va) / h; \
      g = (2 * t * t * t - 3 * t * t + 1) * fa + (t * t * t - 2 * t * t + t) * h * da \
          + (3 * t * t - 2 * t * t * t) * fb + (t * t * t - t * t) * h * db; \
    end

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

  // vctrl law at the preset code: offsets from vcentre in Hz (f), slopes in Hz/V (d) at
  // rising vctrl points (v), scaled by 1 + gcode x; points past the last in use lie beyond vmax
  parameter real gcode = 0.0 from (-inf:inf);
  parameter real ccentre = 0;
  parameter real vcentre = 0.85;
  parameter real vmin = 0.1;
  parameter real vmax = 1.6;
  parameter real v0 = 0.1, v1 = 1.6, v2 = 2.6, v3 = 3.6, v4 = 4.6, v5 = 5.6, v6 = 6.6, v7 = 7.6;
  parameter real v8 = 8.6, v9 = 9.6, v10 = 10.6, v11 = 11.6, v12 = 12.6, v13 = 13.6, v14 = 14.6, v15 = 15.6;
  parameter real f0 = -1.5e+07, f1 = 1.5e+07, f2 = 0, f3 = 0, f4 = 0, f5 = 0, f6 = 0, f7 = 0;
  parameter real f8 = 0, f9 = 0, f10 = 0, f11 = 0, f12 = 0, f13 = 0, f14 = 0, f15 = 0;
  parameter real d0 = 2e+07, d1 = 2e+07, d2 = 0, d3 = 0, d4 = 0, d5 = 0, d6 = 0, d7 = 0;
  parameter real d8 = 0, d9 = 0, d10 = 0, d11 = 0, d12 = 0, d13 = 0, d14 = 0, d15 = 0;

  // Phase reference and output
  parameter real fnom = 1.472e9 from (0:inf);
  parameter real phase0 = 0.0;
  parameter real vhigh = 1.0;
  parameter real vbit = 0.5;
  parameter real tedge = 0.2e-12 from (0:inf);
  parameter real steps = 2 from [1:inf);

  real segments, code, x, vc, g, h, t, f, phase, half, tnext;

  analog begin
    // Bank code
    segments = (V(t6) > vbit) + (V(t5) > vbit) + (V(t4) > vbit) + (V(t3) > vbit)
               + (V(t2) > vbit) + (V(t1) > vbit) + (V(t0) > vbit);
    code = 8 * segments + 4 * (V(b2) > vbit) + 2 * (V(b1) > vbit) + (V(b0) > vbit);

    // The table is clamped to the characterised span of vctrl, beyond which the
    // bench fails any run, so a railed vctrl pins the frequency as the varactors do.
    vc = V(vctrl);
    if (vc < vmin) vc = vmin;
    if (vc > vmax) vc = vmax;
    g = 0.0;
    `segment(v0, f0, d0, v1, f1, d1)
    `segment(v1, f1, d1, v2, f2, d2)
    `segment(v2, f2, d2, v3, f3, d3)
    `segment(v3, f3, d3, v4, f4, d4)
    `segment(v4, f4, d4, v5, f5, d5)
    `segment(v5, f5, d5, v6, f6, d6)
    `segment(v6, f6, d6, v7, f7, d7)
    `segment(v7, f7, d7, v8, f8, d8)
    `segment(v8, f8, d8, v9, f9, d9)
    `segment(v9, f9, d9, v10, f10, d10)
    `segment(v10, f10, d10, v11, f11, d11)
    `segment(v11, f11, d11, v12, f12, d12)
    `segment(v12, f12, d12, v13, f13, d13)
    `segment(v13, f13, d13, v14, f14, d14)
    `segment(v14, f14, d14, v15, f15, d15)
    x = code - ccentre;
    f = 1e9 / sqrt(r0 + r1 * x + r2 * x * x + rs * (segments - scentre)) + (1 + gcode * x) * g;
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
