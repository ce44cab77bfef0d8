// Sinc3 decimator for the modulator's bitstream: 128 input bits to one 22-bit word (20 kS/s at 2.56 MHz).
// Three integrators run at the bit rate and three combs at the word rate, all in 22-bit wrapping arithmetic,
// which is exact because every word lies between 0 and 2^21. valid goes high with the first word whose whole
// 382-bit window was sampled after reset, found by counting input bits, and stays high; strobe marks each word.
module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [21:0] word,
    output logic        valid,
    output logic        strobe
);

  localparam int RATIO = 128;
  localparam int WINDOW = 3 * (RATIO - 1) + 1;
  localparam int WIDTH = 22;

  // The combs read the third integrator three bits behind the capture (bit, i1 and i2 stages), so the first
  // word is taken at bit RATIO + LAG and a word's window is full once LAG + WINDOW bits have been captured.
  localparam int LAG = 3;
  localparam int FULL = WINDOW + LAG;

  logic             bit_in;
  logic [WIDTH-1:0] integ1, integ2, integ3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [7:0]       left;
  logic [8:0]       count;
  logic             take;

  // integrators at fs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_in <= 1'b0;
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      bit_in <= bs;
      integ1 <= integ1 + WIDTH'(bit_in);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // word phase and captured bits since reset
  assign take = (left == 8'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      left  <= 8'(RATIO + LAG);
      count <= '0;
    end else begin
      left  <= take ? 8'(RATIO - 1) : left - 8'd1;
      if (count != 9'(FULL)) count <= count + 9'd1;
    end
  end

  // combs at fs/128
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
      strobe <= 1'b0;
    end else begin
      strobe <= take;
      if (take) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
        if (count == 9'(FULL)) valid <= 1'b1;
      end
    end
  end

endmodule
