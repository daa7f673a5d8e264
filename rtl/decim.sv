// Decimation filter from the modulator bit at 5.12 MHz to 16-bit words at 40 kS/s.
module decim
  import decim_coefficients::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               d,
  output logic signed [15:0] word,
  output logic               word_valid
);

  localparam int CIC_WIDTH = 5 * CIC_ORDER + 1;  // holds 0 to 2**30
  localparam int WIDTH     = 20;                 // full scale is +-2**18

  // CIC INTEGRATORS
  // The integrators wrap, which the combs undo, because the result always fits.
  logic [CIC_WIDTH-1:0] integrator [CIC_ORDER];
  logic [4:0]           phase;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < CIC_ORDER; k++) integrator[k] <= '0;
      phase <= '0;
    end else begin
      integrator[0] <= integrator[0] + {{(CIC_WIDTH-1){1'b0}}, d};
      for (int k = 1; k < CIC_ORDER; k++) integrator[k] <= integrator[k] + integrator[k-1];
      phase <= phase + 5'd1;
    end
  end

  // CIC COMBS AT 160 KS/S
  logic [CIC_WIDTH-1:0] comb_delay [CIC_ORDER];
  logic [CIC_WIDTH-1:0] comb       [CIC_ORDER+1];
  logic [CIC_WIDTH-1:0] rounded;
  logic signed [WIDTH-1:0] cic_sample;
  logic                    cic_valid;

  always_comb begin
    comb[0] = integrator[CIC_ORDER-1];
    for (int k = 0; k < CIC_ORDER; k++) comb[k+1] = comb[k] - comb_delay[k];
  end

  // Bipolar sample 2 * S - 2**30 scaled to 2**18, rounded
  assign rounded = (comb[CIC_ORDER] + (CIC_WIDTH)'(1024)) >> 11;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < CIC_ORDER; k++) comb_delay[k] <= '0;
      cic_sample <= '0;
      cic_valid  <= 1'b0;
    end else begin
      cic_valid <= phase == 5'd31;
      if (phase == 5'd31) begin
        for (int k = 0; k < CIC_ORDER; k++) comb_delay[k] <= comb[k];
        cic_sample <= WIDTH'(rounded) - WIDTH'(262144);
      end
    end
  end

  // FILTER STAGES
  logic signed [WIDTH-1:0] equalized, first_half;
  logic                    equalized_valid, first_half_valid;

  decim_equalizer #(.WIDTH(WIDTH)) equalizer (
    .clk(clk), .rst_n(rst_n),
    .in_sample(cic_sample), .in_valid(cic_valid),
    .out_sample(equalized), .out_valid(equalized_valid)
  );

  decim_halfband #(.STAGE(1), .PAIRS(HALFBAND1_PAIRS), .WIDTH(WIDTH), .OUT_WIDTH(WIDTH),
                   .OUT_SHIFT(SHIFT)) halfband1 (
    .clk(clk), .rst_n(rst_n),
    .in_sample(equalized), .in_valid(equalized_valid),
    .out_sample(first_half), .out_valid(first_half_valid)
  );

  // The last stage also drops three bits to put full scale at 2**15.
  decim_halfband #(.STAGE(2), .PAIRS(HALFBAND2_PAIRS), .WIDTH(WIDTH), .OUT_WIDTH(16),
                   .OUT_SHIFT(SHIFT + 3)) halfband2 (
    .clk(clk), .rst_n(rst_n),
    .in_sample(first_half), .in_valid(first_half_valid),
    .out_sample(word), .out_valid(word_valid)
  );

endmodule


// Symmetric droop equalizer, one multiply-accumulate a clock.
module decim_equalizer
  import decim_coefficients::*;
#(
  parameter int WIDTH = 20
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic signed [WIDTH-1:0] in_sample,
  input  logic                    in_valid,
  output logic signed [WIDTH-1:0] out_sample,
  output logic                    out_valid
);

  localparam int SIDE      = EQUALIZER_SIDE;
  localparam int ACC_WIDTH = WIDTH + COEFFICIENT_WIDTH + 6;

  logic signed [WIDTH-1:0]             line [2*SIDE+1];
  logic                                busy;
  logic [$clog2(SIDE+1)-1:0]           step;
  logic signed [ACC_WIDTH-1:0]         accumulator;
  logic signed [WIDTH:0]               operand;
  logic signed [COEFFICIENT_WIDTH-1:0] coefficient;
  logic signed [WIDTH+COEFFICIENT_WIDTH:0] product;
  logic signed [ACC_WIDTH-1:0]         total;

  // OPERAND AND COEFFICIENT
  always_comb begin
    operand = WIDTH'(0);
    for (int k = 0; k < SIDE; k++)
      if (step == k) operand = (WIDTH+1)'(line[k]) + (WIDTH+1)'(line[2*SIDE-k]);
    if (step == SIDE) operand = (WIDTH+1)'(line[SIDE]);
    coefficient = equalizer_tap(int'(step));
  end

  assign product = operand * coefficient;
  assign total   = accumulator + ACC_WIDTH'(product);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k <= 2 * SIDE; k++) line[k] <= '0;
      busy        <= 1'b0;
      step        <= '0;
      accumulator <= '0;
      out_sample  <= '0;
      out_valid   <= 1'b0;
    end else begin
      out_valid <= 1'b0;
      if (in_valid) begin
        line[0] <= in_sample;
        for (int k = 1; k <= 2 * SIDE; k++) line[k] <= line[k-1];
        busy        <= 1'b1;
        step        <= '0;
        accumulator <= '0;
      end else if (busy) begin
        accumulator <= total;
        step        <= step + 1'b1;
        if (step == SIDE) begin
          busy       <= 1'b0;
          out_sample <= round_saturate(total);
          out_valid  <= 1'b1;
        end
      end
    end
  end

  function automatic logic signed [WIDTH-1:0] round_saturate(input logic signed [ACC_WIDTH-1:0] value);
    logic signed [ACC_WIDTH-1:0] shifted;
    shifted = (value + (ACC_WIDTH'(1) <<< (SHIFT - 1))) >>> SHIFT;
    if (shifted > ACC_WIDTH'((1 <<< (WIDTH - 1)) - 1)) return {1'b0, {(WIDTH-1){1'b1}}};
    if (shifted < -ACC_WIDTH'(1 <<< (WIDTH - 1)))     return {1'b1, {(WIDTH-1){1'b0}}};
    return WIDTH'(shifted);
  endfunction

endmodule


// Half-band decimator by two, one multiply-accumulate a clock.
module decim_halfband
  import decim_coefficients::*;
#(
  parameter int STAGE     = 1,
  parameter int PAIRS     = 6,
  parameter int WIDTH     = 20,
  parameter int OUT_WIDTH = 20,
  parameter int OUT_SHIFT = 20
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic signed [WIDTH-1:0]     in_sample,
  input  logic                        in_valid,
  output logic signed [OUT_WIDTH-1:0] out_sample,
  output logic                        out_valid
);

  localparam int ACC_WIDTH = WIDTH + COEFFICIENT_WIDTH + 6;

  // DELAY LINES
  // The second sample of each pair feeds the taps of even index, split into the newer and the
  // older half so that each read is a PAIRS to 1 multiplexer. The first sample of each pair only
  // reaches the centre tap, PAIRS - 1 pairs later.
  logic signed [WIDTH-1:0] newer  [PAIRS];
  logic signed [WIDTH-1:0] older  [PAIRS];
  logic signed [WIDTH-1:0] center [PAIRS];
  logic signed [WIDTH-1:0] held;              // first sample of the pair
  logic                    second;            // the next input completes a pair

  logic                                busy;
  logic [$clog2(PAIRS+1)-1:0]          step;
  logic signed [ACC_WIDTH-1:0]         accumulator;
  logic signed [WIDTH:0]               operand;
  logic signed [COEFFICIENT_WIDTH-1:0] coefficient;
  logic signed [WIDTH+COEFFICIENT_WIDTH:0] product;
  logic signed [ACC_WIDTH-1:0]         total;

  // OPERAND AND COEFFICIENT
  always_comb begin
    if (step == PAIRS) begin
      operand     = (WIDTH+1)'(center[PAIRS-1]);
      coefficient = COEFFICIENT_WIDTH'(HALFBAND_CENTER);
    end else begin
      operand     = (WIDTH+1)'(newer[step]) + (WIDTH+1)'(older[PAIRS-1-step]);
      coefficient = STAGE == 1 ? halfband1_tap(int'(step)) : halfband2_tap(int'(step));
    end
  end

  assign product = operand * coefficient;
  assign total   = accumulator + ACC_WIDTH'(product);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < PAIRS; k++) begin
        newer[k]  <= '0;
        older[k]  <= '0;
        center[k] <= '0;
      end
      held        <= '0;
      second      <= 1'b0;
      busy        <= 1'b0;
      step        <= '0;
      accumulator <= '0;
      out_sample  <= '0;
      out_valid   <= 1'b0;
    end else begin
      out_valid <= 1'b0;

      // PAIR IN
      // A pair never completes while busy, because the stage needs PAIRS + 1 clocks and a
      // pair takes 64 clocks at the first stage and 128 at the second.
      if (in_valid) begin
        second <= !second;
        if (!second) begin
          held <= in_sample;
        end else begin
          newer[0]  <= in_sample;
          older[0]  <= newer[PAIRS-1];
          center[0] <= held;
          for (int k = 1; k < PAIRS; k++) begin
            newer[k]  <= newer[k-1];
            older[k]  <= older[k-1];
            center[k] <= center[k-1];
          end
          busy        <= 1'b1;
          step        <= '0;
          accumulator <= '0;
        end
      end

      // MULTIPLY-ACCUMULATE
      if (busy) begin
        accumulator <= total;
        step        <= step + 1'b1;
        if (step == PAIRS) begin
          busy       <= 1'b0;
          out_sample <= round_saturate(total);
          out_valid  <= 1'b1;
        end
      end
    end
  end

  function automatic logic signed [OUT_WIDTH-1:0] round_saturate(input logic signed [ACC_WIDTH-1:0] value);
    logic signed [ACC_WIDTH-1:0] shifted;
    shifted = (value + (ACC_WIDTH'(1) <<< (OUT_SHIFT - 1))) >>> OUT_SHIFT;
    if (shifted > ACC_WIDTH'((1 <<< (OUT_WIDTH - 1)) - 1)) return {1'b0, {(OUT_WIDTH-1){1'b1}}};
    if (shifted < -ACC_WIDTH'(1 <<< (OUT_WIDTH - 1)))     return {1'b1, {(OUT_WIDTH-1){1'b0}}};
    return OUT_WIDTH'(shifted);
  endfunction

endmodule
