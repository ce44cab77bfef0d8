`timescale 1ns/1ps
// Drives the model from reset as the dc deck drives the circuit, and writes the bit read at each rising
// edge of ck. The input is din of full scale plus a tone of amplitude tone_fs at tone_hz; from cycle
// step_cycle on, the tone's amplitude is step_fs instead (overload recovery).
module model_tb;
  parameter real fclk = 2.56e6;
  parameter real vcm = 0.6;
  parameter real vrefp = 1.0;
  parameter real vrefn = 0.2;
  parameter real ibias = 10.0e-6;
  parameter real vdd = 1.2;
  parameter real din = 0.0;
  parameter real tone_fs = 0.0;
  parameter real tone_hz = 1.1e3;
  parameter real step_fs = 0.0;
  parameter integer step_cycle = -1;
  parameter integer cycles = 211;
  parameter integer reset_cycle = 2;

  localparam real PERIOD_NS = 1.0e9 / fclk;
  localparam real PI = 3.14159265358979;

  real inp = vcm, inn = vcm, u = 0.0, amplitude = 0.0;
  logic ck = 1'b1, rst = 1'b1;
  logic bs;
  integer k, out, states;
  string path;

  filterforward_rnm dut (.inp(inp), .inn(inn), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm), .ibias(ibias),
                         .ck(ck), .rst(rst), .bs(bs), .vdd(vdd), .vss(0.0));

  // ck high first, rst released a quarter period into phase 1 of cycle reset_cycle
  always #(PERIOD_NS / 2.0) ck = ~ck;
  initial #((reset_cycle + 0.25) * PERIOD_NS) rst = 1'b0;

  // input held from each rising edge, at its value for the sample taken when ck falls
  always @(posedge ck) begin
    amplitude = (step_cycle >= 0 && $realtime >= step_cycle * PERIOD_NS) ? step_fs : tone_fs;
    u = (vrefp - vrefn) * (din + amplitude * $sin(2.0 * PI * tone_hz * ($realtime + PERIOD_NS / 2.0) * 1.0e-9));
    inp = vcm + u / 2.0;
    inn = vcm - u / 2.0;
  end

  initial begin
    if (!$value$plusargs("out=%s", path)) path = "bits.txt";
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", path);
    for (k = 1; k <= cycles; k = k + 1) begin
      @(posedge ck);
      #0.001 $fwrite(out, "%0d\n", bs);
    end
    $fwrite(out, "clips1 = %0d\nclips2 = %0d\nx1_peak = %.6f\nx2_peak = %.6f\n", dut.clips1, dut.clips2,
            dut.x1_peak, dut.x2_peak);
    $fclose(out);
    $finish;
  end
endmodule
