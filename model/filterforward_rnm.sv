`timescale 1ns/1ps
// Real-number model of the filterforward modulator, written as its loop filter. Each integrator is
// H(z) = g z^-1 / (1 - p z^-1), with the pole p set by the OTA's gain A at its present output and the gain
// g by the capacitor ratio k, the gain error and the settling of one phase; outputs clip where the OTA's
// gain has fallen to 20 dB. The comparator takes the sign of the passive sum u Cu + x1 C1 + x2 C2, and the input-referred
// noise is drawn once a sample, white at fs.
module filterforward_rnm #(
  // OTA1: gain, its fall with output swing, speed (defaults: the model bench's figures at tt)
  parameter real ota1_gain_db = 67.3,
  parameter real ota1_swing_v = 0.241,        // per side, where the incremental gain falls to half
  parameter real ota1_fall_exponent = 7.9,    // A = A0 / (1 + (|x| / (2 swing))^n)
  parameter real ota1_clip_v = 0.396,         // per side, where the incremental gain falls to 20 dB
  parameter real ota1_ugf_hz = 28.9e6,
  // OTA2
  parameter real ota2_gain_db = 48.5,
  parameter real ota2_swing_v = 0.280,
  parameter real ota2_fall_exponent = 8.8,
  parameter real ota2_clip_v = 0.402,
  parameter real ota2_ugf_hz = 45.3e6,
  // capacitors per side, farad
  parameter real cs1 = 1.0e-12,
  parameter real ci1 = 4.0e-12,
  parameter real cs2 = 0.25e-12,
  parameter real ci2 = 1.0e-12,
  parameter real cu = 25.0e-15,
  parameter real c1 = 200.0e-15,
  parameter real c2 = 400.0e-15,
  parameter real csum_parasitic = 10.0e-15,
  // feedback factors in the integration phase, and the time each phase has to settle
  parameter real beta1 = 0.76,
  parameter real beta2 = 0.77,
  parameter real settle_s = 185.0e-9,
  // input-referred in-band noise, 10 kHz band, volt rms
  parameter real noise_thermal_v = 13.2e-6,
  parameter real noise_flicker_v = 2.0e-6,
  parameter real osr = 128.0,
  parameter integer seed = 1,
  // comparator decision after ck falls
  parameter real decision_ns = 10.0
) (input real inp, input real inn, input real vrefp, input real vrefn,
   input real vcm, input real ibias, input logic ck, input logic rst,
   output logic bs, input real vdd, input real vss);

  localparam real PI = 3.14159265358979;

  // coefficients
  localparam real K1 = cs1 / ci1;
  localparam real K2 = cs2 / ci2;
  localparam real SETTLED1 = 1.0 - $exp(-beta1 * 2.0 * PI * ota1_ugf_hz * settle_s);
  localparam real SETTLED2 = 1.0 - $exp(-beta2 * 2.0 * PI * ota2_ugf_hz * settle_s);
  localparam real A1 = 10.0 ** (ota1_gain_db / 20.0);
  localparam real A2 = 10.0 ** (ota2_gain_db / 20.0);
  localparam real X1_HALF = 2.0 * ota1_swing_v;
  localparam real X2_HALF = 2.0 * ota2_swing_v;
  // The states clip where the OTA's gain is down to 20 dB, not at its half-gain swing: between the two
  // the integrator only leaks more, as gain_at gives, and the transistors' loop runs there at ss_hot.
  localparam real X1_MAX = 2.0 * ota1_clip_v;
  localparam real X2_MAX = 2.0 * ota2_clip_v;
  localparam real CSUM = cu + c1 + c2 + csum_parasitic;
  localparam real SIGMA = $sqrt(noise_thermal_v ** 2 + noise_flicker_v ** 2) * $sqrt(osr);

  // loop states, differential volts; clip counts for the benches
  real x1 = 0.0, x2 = 0.0, u = 0.0, y = 0.0, v = 0.0;
  real x1_peak = 0.0, x2_peak = 0.0;
  integer clips1 = 0, clips2 = 0;
  integer draw = seed;
  logic decision = 1'b0;

  initial bs = 1'b0;

  function automatic real gain_at(input real a0, input real x, input real x_half, input real n);
    gain_at = a0 / (1.0 + ($abs(x) / x_half) ** n);
  endfunction

  function automatic real pole(input real a, input real k);
    pole = (1.0 + 1.0 / a) / (1.0 + (1.0 + k) / a);
  endfunction

  function automatic real step_gain(input real a, input real k, input real settled);
    step_gain = k * settled / (1.0 + (1.0 + k) / a);
  endfunction

  function automatic real clip(input real x, input real limit);
    clip = x > limit ? limit : (x < -limit ? -limit : x);
  endfunction

  // decision at the end of phase 1, then the phase-2 integration
  always @(negedge ck) begin : cycle
    real a1_now, a2_now, x1_next, x2_next;
    if (rst) begin
      x1 = 0.0;
      x2 = 0.0;
      decision = 1'b0;
    end else begin
      u = inp - inn + SIGMA * $dist_normal(draw, 0, 1000000) / 1.0e6;
      y = (cu * u + c1 * x1 + c2 * x2) / CSUM;
      decision = y > 0.0;
      v = decision ? vrefp - vrefn : vrefn - vrefp;

      a1_now = gain_at(A1, x1, X1_HALF, ota1_fall_exponent);
      a2_now = gain_at(A2, x2, X2_HALF, ota2_fall_exponent);
      x1_next = pole(a1_now, K1) * x1 + step_gain(a1_now, K1, SETTLED1) * (u - v);
      x2_next = pole(a2_now, K2) * x2 + step_gain(a2_now, K2, SETTLED2) * x1;

      if ($abs(x1_next) > X1_MAX) clips1 = clips1 + 1;
      if ($abs(x2_next) > X2_MAX) clips2 = clips2 + 1;
      x1 = clip(x1_next, X1_MAX);
      x2 = clip(x2_next, X2_MAX);
      if ($abs(x1) > x1_peak) x1_peak = $abs(x1);
      if ($abs(x2) > x2_peak) x2_peak = $abs(x2);
    end
    bs <= #(decision_ns) decision;
  end

endmodule
