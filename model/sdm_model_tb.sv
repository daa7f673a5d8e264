// Drives the model from a file of input samples and writes its bits.
`timescale 1ns / 1ps

module sdm_model_tb;

  logic clk = 1'b0;
  logic cal;
  logic [5:0] trim;
  logic d;
  real vin;

  string input_path, output_path;
  int clocks, cal_level, trim_code, fd_in, fd_out, code;
  real value;

  sdm_model dut (.clk(clk), .vin(vin), .cal(cal), .trim(trim), .d(d));

  initial begin
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "no +input=PATH");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=PATH");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks=N");
    if (!$value$plusargs("cal=%d", cal_level)) $fatal(1, "no +cal=0|1");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "no +trim=CODE");
    if (trim_code < 0 || trim_code > 63) $fatal(1, "trim code %0d is outside 0 to 63", trim_code);
    cal = cal_level[0];
    trim = trim_code[5:0];
    fd_in = $fopen(input_path, "r");
    if (fd_in == 0) $fatal(1, "cannot open %s", input_path);
    fd_out = $fopen(output_path, "w");
    if (fd_out == 0) $fatal(1, "cannot open %s", output_path);

    // One input sample before each rising edge, and the bit after it.
    for (int n = 0; n < clocks; n++) begin
      code = $fscanf(fd_in, "%f\n", value);
      if (code != 1) $fatal(1, "input sample %0d is missing from %s", n, input_path);
      vin = value;
      #97.65625 clk = 1'b1;
      #1 $fwrite(fd_out, "%0d", d);
      #96.65625 clk = 1'b0;
    end

    $fwrite(fd_out, "\n");
    $fwrite(fd_out, "y1_peak = %.6e\n", dut.y1_peak);
    $fwrite(fd_out, "y2_peak = %.6e\n", dut.y2_peak);
    $fwrite(fd_out, "y1_clips = %0d\n", dut.y1_clips);
    $fwrite(fd_out, "y2_clips = %0d\n", dut.y2_clips);
    $fwrite(fd_out, "clocks = %0d\n", dut.clocks);
    $fclose(fd_out);
    $fclose(fd_in);
    $finish;
  end

endmodule
