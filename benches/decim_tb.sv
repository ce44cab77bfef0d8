`timescale 1ns/1ps
// Self-checking bench of the sinc3 decimator, driven by the modulator's real-number model.
module decim_tb;

  localparam real PERIOD = 390.625;
  localparam real FULL_SCALE = 0.8;
  localparam int RATIO = 128;
  localparam int WINDOW = 3 * (RATIO - 1) + 1;
  localparam int MAX_BITS = 1 << 16;

  // A strobe seen at a rising edge belongs to a word whose last bit was sampled five edges earlier: one
  // edge each for the three integrators and the word register, and the edge that sees the strobe.
  localparam int LATENCY = 5;

  // model's bench conditions
  real inp, inn;
  real vrefp = 1.0, vrefn = 0.2, vcm = 0.6, ibias = 10e-6, vdd = 1.2, vss = 0.0;
  real din = 0.0;
  logic ck = 1'b0;
  logic rst = 1'b0;
  logic model_bs;

  // decimator's own reset and a forced bitstream, for the cases that the model does not reach
  logic decim_only_reset = 1'b0;
  logic forcing = 1'b0;
  logic forced_bit = 1'b0;
  logic bs, rst_n;
  logic [21:0] word;
  logic valid, strobe;

  assign bs = forcing ? forced_bit : model_bs;
  assign rst_n = ~(rst | decim_only_reset);

  filterforward_rnm modulator (.inp(inp), .inn(inn), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm), .ibias(ibias),
                               .ck(ck), .rst(rst), .bs(model_bs), .vdd(vdd), .vss(vss));

  sinc3 dut (.clk(ck), .rst_n(rst_n), .bs(bs), .word(word), .valid(valid), .strobe(strobe));

  always #(PERIOD / 2) ck = ~ck;

  always @(din) begin
    inp = vcm + 0.5 * FULL_SCALE * din;
    inn = vcm - 0.5 * FULL_SCALE * din;
  end

  // sinc3 impulse response: three boxcars of RATIO convolved
  int weight [WINDOW];
  initial begin
    int sum;
    sum = 0;
    for (int j = 0; j < WINDOW; j++) begin
      weight[j] = 0;
      for (int a = 0; a < RATIO; a++)
        for (int b = 0; b < RATIO; b++)
          if (j - a - b >= 0 && j - a - b < RATIO) weight[j]++;
      sum += weight[j];
    end
    if (sum != 1 << 21) $fatal(1, "sinc3 weights sum to %0d, not 2^21", sum);
  end

  // bits since the last reset, as the decimator samples them
  bit history [MAX_BITS];
  bit forced_history [MAX_BITS];
  int count = 0;
  int failures = 0;
  int words = 0;
  int valid_words = 0;
  int full_words = 0;
  int ones_words = 0;
  int zeros_words = 0;
  int first_valid = 0;
  int dc_word = -1;
  int words_since_reset = 0;
  logic expected_valid = 1'b0;
  logic [23:0] unknown = '0;
  logic checking = 1'b0;

  function automatic int reference(int last);
    int total = 0;
    for (int j = 0; j < WINDOW; j++)
      if (last - j >= 0) total += weight[j] * history[last - j];
    return total;
  endfunction

  function automatic bit window_all(int last, bit level);
    for (int j = 0; j < WINDOW; j++)
      if (history[last - j] != level) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit window_from_model(int last);
    for (int j = 0; j < WINDOW; j++)
      if (forced_history[last - j]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns (bit %0d): %s", $realtime, count, what);
  endtask

  // reset test: every output known at both clock edges once reset has been applied
  always @(ck) begin
    if (checking) begin
      for (int i = 0; i < 22; i++) if ($isunknown(word[i])) unknown[i] = 1'b1;
      if ($isunknown(valid)) unknown[22] = 1'b1;
      if ($isunknown(strobe)) unknown[23] = 1'b1;
    end
  end

  always @(posedge ck) begin
    if (!rst_n) begin
      if (checking && (word !== '0 || valid !== 1'b0 || strobe !== 1'b0)) fail("outputs not cleared in reset");
      count = 0;
      expected_valid = 1'b0;
      words_since_reset = 0;
    end else begin
      int last;
      bit want_strobe, full;
      last = count - LATENCY;
      want_strobe = last >= RATIO - 1 && (last - (RATIO - 1)) % RATIO == 0;
      if (strobe !== want_strobe) fail($sformatf("strobe %b where %b was due", strobe, want_strobe));
      if (want_strobe) begin
        int expected;
        full = last - (WINDOW - 1) >= 0;
        expected = reference(last);
        words++;
        words_since_reset++;
        if (full) full_words++;
        if (valid === 1'b1) valid_words++;
        if (word !== 22'(expected)) fail($sformatf("word %0d where the window gives %0d", word, expected));
        if (full && !expected_valid && first_valid == 0) first_valid = words_since_reset;
        if (full) expected_valid = 1'b1;
        if (full && window_from_model(last) && (window_all(last, 1'b1) || window_all(last, 1'b0)))
          fail("the model's bitstream is stuck for a whole window");
        if (full && din == 0.5) dc_word = word;
        if (full && window_all(last, 1'b1)) begin
          ones_words++;
          if (word !== 22'h200000) fail($sformatf("all-ones window gives %0d, not 2^21", word));
        end
        if (full && window_all(last, 1'b0)) begin
          zeros_words++;
          if (word !== 22'd0) fail($sformatf("all-zeros window gives %0d, not 0", word));
        end
      end
      if (valid !== expected_valid) fail($sformatf("valid %b where %b was due", valid, expected_valid));
      if (count >= MAX_BITS) $fatal(1, "bench ran past its bit history");
      history[count] = bs;
      forced_history[count] = forcing;
      count++;
    end
  end

  task automatic cycles(int n);
    repeat (n) @(posedge ck);
  endtask

  // Releases rst a quarter period after a rising edge, in ck's high phase, as the modulator expects.
  task automatic release_in_phase1();
    @(posedge ck);
    #(PERIOD / 4);
  endtask

  initial begin
    real t0;
    // reset asserted by an edge, after which no output may be unknown
    #1 rst = 1'b1;
    #1 checking = 1'b1;

    // start from reset at a DC level
    din = 0.5;
    cycles(4);
    release_in_phase1();
    rst = 1'b0;
    cycles(20 * RATIO);

    // slow tone, -6 dBFS at 1.1 kHz, stepped between the model's sampling edges
    #(PERIOD / 16);
    t0 = $realtime;
    while ($realtime - t0 < 40 * RATIO * PERIOD) begin
      din = 0.5 * $sin(2.0 * 3.14159265358979 * 1.1e3 * ($realtime - t0) * 1e-9);
      #(PERIOD / 8);
    end

    // reset of modulator and decimator mid-word, released mid-stream while the tone runs
    #(PERIOD * 0.37);
    rst = 1'b1;
    cycles(3);
    release_in_phase1();
    rst = 1'b0;
    while ($realtime - t0 < 80 * RATIO * PERIOD) begin
      din = 0.5 * $sin(2.0 * 3.14159265358979 * 1.1e3 * ($realtime - t0) * 1e-9);
      #(PERIOD / 8);
    end

    // decimator alone reset while the modulator runs on at a negative DC level
    din = -0.3;
    cycles(77);
    #(PERIOD * 0.61);
    decim_only_reset = 1'b1;
    cycles(2);
    release_in_phase1();
    decim_only_reset = 1'b0;
    cycles(12 * RATIO);

    // known answers: all ones, then all zeros, switched on falling edges, away from the sampling edge
    @(negedge ck);
    forcing = 1'b1;
    forced_bit = 1'b1;
    cycles(8 * RATIO);
    @(negedge ck);
    forced_bit = 1'b0;
    cycles(8 * RATIO);
    @(negedge ck);
    forcing = 1'b0;
    cycles(2 * RATIO);

    if (dc_word < 0) $fatal(1, "no full-window word at the DC level");
    if (words < 120 || ones_words < 3 || zeros_words < 3) $fatal(1, "bench saw too few words (%0d)", words);
    $display("words = %0d", words);
    $display("valid_words = %0d", valid_words);
    $display("full_window_words = %0d", full_words);
    $display("first_valid_word = %0d", first_valid);
    $display("dc_level = %.5f", 2.0 * dc_word / 2.0 ** 21 - 1.0);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
