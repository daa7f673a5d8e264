`timescale 1ns / 1ps

module decim_reset;

  localparam real HALF_PERIOD = 97.65625;
  localparam int  CLOCKS      = 2048;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               d;
  logic signed [15:0] word;
  logic               word_valid;
  integer             unknown_outputs = 0;
  integer             strobes = 0;
  integer             random_state = 11;

  decim dut (.clk(clk), .rst_n(rst_n), .d(d), .word(word), .word_valid(word_valid));

  // Each output bit is counted at every falling clock edge, where the logic has settled.
  task automatic count_unknown(input string when);
    logic [16:0] outputs = {word_valid, word};
    for (int k = 0; k < 17; k++)
      if ($isunknown(outputs[k])) begin
        unknown_outputs++;
        $display("unknown %s bit %0d of {word_valid, word} = %b at %0.1f ns", when, k, outputs, $realtime);
      end
  endtask

  initial begin
    d = 1'bx;
    rst_n = 1'bx;
    #5 rst_n = 1'b0;
    #1 count_unknown("in reset");

    // RESET WITH THE CLOCK RUNNING, D UNKNOWN
    repeat (4) begin
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
      count_unknown("in reset");
    end

    // RELEASE WITH RANDOM BITS
    // D is known from the first active edge on, because the CIC integrators keep any unknown bit.
    d = $random(random_state);
    rst_n = 1'b1;
    for (int n = 1; n <= CLOCKS; n++) begin
      #(HALF_PERIOD) clk = 1'b1;
      #1 d = $random(random_state);
      #(HALF_PERIOD - 1) clk = 1'b0;
      count_unknown("after release");
      if (word_valid === 1'b1) strobes++;
    end

    $display("strobes = %0d", strobes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
