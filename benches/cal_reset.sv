`timescale 1ns / 1ps

module cal_reset;

  localparam real HALF_PERIOD = 97.65625;
  localparam int  UNKNOWN_D   = 100;    // clocks after release with D unknown
  localparam int  CLOCKS      = 29184 + 300;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       d;
  logic       cal;
  logic [5:0] trim;
  integer     unknown_outputs = 0;
  integer     random_state = 7;

  cal_ctrl dut (.clk(clk), .rst_n(rst_n), .d(d), .cal(cal), .trim(trim));

  // Each output bit is counted at every falling clock edge, where the logic has settled.
  task automatic count_unknown(input string when);
    logic [6:0] outputs = {cal, trim};
    for (int k = 0; k < 7; k++)
      if ($isunknown(outputs[k])) begin
        unknown_outputs++;
        $display("unknown %s bit %0d of {cal, trim} = %b at %0.1f ns", when, k, outputs, $realtime);
      end
  endtask

  initial begin
    d = 1'bx;
    rst_n = 1'bx;
    #5 rst_n = 1'b0;
    #1 count_unknown("in reset");

    // RESET WITH THE CLOCK RUNNING
    repeat (4) begin
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
      count_unknown("in reset");
    end
    rst_n = 1'b1;

    // RELEASE, D UNKNOWN, THEN RANDOM
    for (int n = 1; n <= CLOCKS; n++) begin
      #(HALF_PERIOD) clk = 1'b1;
      #1 if (n >= UNKNOWN_D) d = $random(random_state);
      #(HALF_PERIOD - 1) clk = 1'b0;
      count_unknown("after release");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
