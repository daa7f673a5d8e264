`timescale 1ns / 1ps

module cal_tb;

  // CLOCK AND PINS
  localparam real HALF_PERIOD = 97.65625;  // 5.12 MHz
  localparam int  SEQUENCE    = 29184;     // clocks from reset release to the held code
  localparam real COUNT_ERROR = 1.33 / 4096.0;  // V, largest count error of the ideal loop

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       d;
  logic       cal;
  logic [5:0] trim;
  real        vin = 0.0;

  always #(HALF_PERIOD) clk = ~clk;

  sdm_model model (.clk(clk), .vin(vin), .cal(cal), .trim(trim), .d(d));
  cal_ctrl  dut   (.clk(clk), .rst_n(rst_n), .d(d), .cal(cal), .trim(trim));

  // PARAMETERS OF THE RUN
  string  mode;
  string  path;
  real    vos;
  real    weight [0:5];
  integer failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s (t = %0.1f ns, trim %0d, cal %b)", mode, message, $realtime, trim, cal);
  endtask

  task automatic read_params;
    integer fd, count;
    string  name;
    real    value;
    vos = 0.0;
    for (int k = 0; k < 6; k++) weight[k] = 0.0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) begin
        if (name == "vos") vos = value;
        for (int k = 0; k < 6; k++)
          if (name == $sformatf("trim_w%0d", k)) weight[k] = value;
      end
    end
    $fclose(fd);
    for (int k = 0; k < 6; k++)
      if (weight[k] == 0.0) $fatal(1, "trim_w%0d missing from %s", k, path);
  endtask

  function automatic real residual(input logic [5:0] code);
    real sum = vos;
    for (int k = 0; k < 6; k++) sum += (code[k] ? weight[k] : 0.0) - weight[k] / 2.0;
    return sum;
  endfunction

  function automatic bit known(input logic [6:0] value);
    return !$isunknown(value);
  endfunction

  // COUNT WINDOW OF EACH STEP
  // The logic's count at a step's last clock must equal the ones of D over the 4096 clocks
  // after the step's 64 settling clocks. A window one clock short or long moves the residual
  // by less than the code check can see, so the count is compared directly.
  localparam int WAIT_CLOCKS = 64;
  localparam int SETTLE      = 64;
  localparam int STEP        = SETTLE + 4096;
  integer since_release = 0;
  integer step_clock;
  integer window_ones = 0;

  always @(posedge clk) begin
    if (!rst_n) begin
      since_release = 0;
      window_ones = 0;
    end else begin
      since_release++;
      if (since_release > WAIT_CLOCKS && since_release <= SEQUENCE) begin
        step_clock = (since_release - WAIT_CLOCKS - 1) % STEP;
        if (step_clock >= SETTLE) window_ones += d;
        if (step_clock == STEP - 1) begin
          if (dut.total !== window_ones)
            fail($sformatf("count %0d at the end of step %0d, not %0d", dut.total,
                           (since_release - WAIT_CLOCKS) / STEP, window_ones));
          window_ones = 0;
        end
      end
    end
  end

  // ONE CALIBRATION FROM RESET RELEASE
  // Runs clock by clock and checks CAL against the sequence. With abort_at > 0 the reset is
  // asserted again after that many clocks and the task returns early.
  task automatic calibrate(input integer abort_at, output integer held_at);
    held_at = -1;
    @(negedge clk) rst_n = 1'b1;
    for (int n = 1; n <= SEQUENCE + 8; n++) begin
      @(posedge clk);
      #1;
      if (!known({cal, trim})) fail($sformatf("unknown output at clock %0d", n));
      if (n < SEQUENCE && cal !== 1'b1) fail($sformatf("CAL low at clock %0d of the search", n));
      if (n >= SEQUENCE && cal !== 1'b0) fail($sformatf("CAL high at clock %0d, after the search", n));
      if (held_at < 0 && cal === 1'b0 && n > 1) held_at = n;
      if (abort_at > 0 && n == abort_at) begin
        @(negedge clk) rst_n = 1'b0;
        #1;
        if (cal !== 1'b0 || trim !== 6'd32) fail("outputs not at their reset values");
        repeat (3) @(negedge clk);
        return;
      end
    end
    if (held_at != SEQUENCE) fail($sformatf("code held after %0d clocks, not %0d", held_at, SEQUENCE));
  endtask

  // CHECKS OF THE HELD CODE
  task automatic check_code;
    real limit = weight[0] / 2.0 + COUNT_ERROR;
    real left  = residual(trim);
    real lowest = residual(6'd0);
    real highest = residual(6'd63);
    if (lowest > 0.0) begin
      if (trim !== 6'd0) fail($sformatf("offset %0.2f mV beyond the range, code %0d, not 0", vos * 1e3, trim));
    end else if (highest < 0.0) begin
      if (trim !== 6'd63) fail($sformatf("offset %0.2f mV beyond the range, code %0d, not 63", vos * 1e3, trim));
    end else if (left > limit || left < -limit) begin
      fail($sformatf("offset %0.3f mV left at code %0d, limit %0.3f mV", left * 1e3, trim, limit * 1e3));
    end
  endtask

  // D is moved through the input once CAL is low, and must move neither the code nor CAL.
  task automatic check_hold(input integer clocks);
    logic [5:0] held = trim;
    integer     ones = 0;
    for (int n = 0; n < clocks; n++) begin
      vin = (n / 200) % 2 ? -0.4 : 0.4;
      @(posedge clk);
      #1;
      ones += d;
      if (trim !== held) fail($sformatf("code moved from %0d after the hold", held));
      if (cal !== 1'b0) fail("CAL raised after the hold");
    end
    vin = 0.0;
    if (ones < clocks / 4 || ones > 3 * clocks / 4) fail($sformatf("D did not follow the input after the hold (%0d ones)", ones));
  endtask

  // CASES
  integer held_at;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "plain";
    read_params();
    repeat (4) @(posedge clk);
    #1;
    if (cal !== 1'b0 || trim !== 6'd32) fail("outputs not at their reset values");

    if (mode == "plain" || mode == "range") begin
      calibrate(0, held_at);
      check_code();
    end else if (mode == "restart") begin
      calibrate(3 * 4160 + 2000, held_at);
      calibrate(0, held_at);
      check_code();
    end else if (mode == "hold") begin
      calibrate(0, held_at);
      check_code();
      check_hold(2000);
    end else if (mode == "once") begin
      calibrate(0, held_at);
      $display("trim_code = %0d", trim);
      $display("cal_clocks = %0d", held_at);
    end else begin
      fail("unknown mode");
    end

    $display("%s vos %0.3f mV code %0d left %0.3f mV", mode, vos * 1e3, trim, residual(trim) * 1e3);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
