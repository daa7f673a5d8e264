`timescale 1ns / 1ps

module decim_tb;

  localparam real HALF_PERIOD = 97.65625;  // 5.12 MHz
  localparam int  SHOWN       = 20;        // failures printed in full

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               d = 1'b0;
  logic signed [15:0] word;
  logic               word_valid;

  always #(HALF_PERIOD) clk = ~clk;

  decim dut (.clk(clk), .rst_n(rst_n), .d(d), .word(word), .word_valid(word_valid));

  // EXPECTED STROBES
  string  path;
  integer stimulus_file, expected_file, count, rows, strobe_count;
  integer expected_edge [];
  integer expected_word [];
  integer next = 0;
  integer strobes = 0;
  integer failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL %s (t = %0.1f ns)", message, $realtime);
  endtask

  task automatic read_expected;
    if (!$value$plusargs("expected=%s", path)) $fatal(1, "no +expected given");
    expected_file = $fopen(path, "r");
    if (expected_file == 0) $fatal(1, "cannot read %s", path);
    if ($fscanf(expected_file, "%d\n", strobe_count) != 1) $fatal(1, "%s has no count", path);
    expected_edge = new[strobe_count];
    expected_word = new[strobe_count];
    for (int k = 0; k < strobe_count; k++) begin
      integer edge_index, value;
      if ($fscanf(expected_file, "%d %d\n", edge_index, value) != 2)
        $fatal(1, "%s ends after %0d of %0d strobes", path, k, strobe_count);
      expected_edge[k] = edge_index;
      expected_word[k] = value;
    end
    $fclose(expected_file);
  endtask

  // CHECK OF ONE EDGE
  // Outputs are read at the falling edge after the rising edge that set them.
  task automatic check(input integer edge_index);
    while (next < strobe_count && expected_edge[next] < edge_index) begin
      fail($sformatf("missing strobe at edge %0d, word %0d", expected_edge[next], expected_word[next]));
      next++;
    end
    if (word_valid === 1'b1) begin
      strobes++;
      if (next < strobe_count && expected_edge[next] == edge_index) begin
        if (word !== expected_word[next])
          fail($sformatf("word %0d at edge %0d, expected %0d", word, edge_index, expected_word[next]));
        next++;
      end else begin
        fail($sformatf("extra strobe at edge %0d, word %0d", edge_index, word));
      end
    end else if (word_valid !== 1'b0) begin
      fail($sformatf("strobe is %b at edge %0d", word_valid, edge_index));
    end
  endtask

  initial begin
    integer r, bit_in;
    read_expected();
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus given");
    stimulus_file = $fopen(path, "r");
    if (stimulus_file == 0) $fatal(1, "cannot read %s", path);
    if ($fscanf(stimulus_file, "%d\n", rows) != 1) $fatal(1, "%s has no count", path);

    // ONE ROW A RISING EDGE
    for (int n = 0; n < rows; n++) begin
      @(negedge clk);
      if (n > 0) check(n - 1);
      if ($fscanf(stimulus_file, "%d %d\n", r, bit_in) != 2) $fatal(1, "%s ends after %0d rows", path, n);
      rst_n = r[0];
      d = bit_in[0];
    end
    @(negedge clk);
    check(rows - 1);
    $fclose(stimulus_file);

    while (next < strobe_count) begin
      fail($sformatf("missing strobe at edge %0d, word %0d", expected_edge[next], expected_word[next]));
      next++;
    end
    $display("strobes = %0d", strobes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
