// Self-checking bench of the controller inside the nominal model.
`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 1000.0 / 1.2;  // ns, 1.2 MHz
  localparam real VREF = 1.8;
  localparam int CODES = 1024;
  localparam int CONVERSION = 12;         // periods
  localparam int RANDOM_INPUTS = 256;
  localparam int REPORTED = 20;           // failures printed in full

  real         vin;
  logic        clk, rst_n;
  logic [9:0]  code;
  logic        valid;

  int failures = 0;
  int checks = 0;
  int made [string];      // checks by name
  int failed [string];
  bit running = 0;

  stoat_sar_model dut (
    .vin   (vin),
    .vref  (VREF),
    .clk   (clk),
    .rst_n (rst_n),
    .trim  (4'd8),
    .code  (code),
    .valid (valid)
  );

  initial clk = 1'b0;
  always #(PERIOD / 2.0) clk = ~clk;

  task automatic check(input bit pass, input string name, input string what);
    checks++;
    if (!made.exists(name)) begin
      made[name] = 0;
      failed[name] = 0;
    end
    made[name]++;
    if (!pass) begin
      failures++;
      failed[name]++;
      if (failures <= REPORTED) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic real centre(input int level);
    return VREF * (level + 0.5) / CODES;
  endfunction

  // EVERY PERIOD
  // Sampled at the falling edge, half a period after the controller's registers move.
  logic [9:0] held_code;
  bit first = 1;
  int since_valid = -1;
  int valid_width = 0;
  int edges_after_reset = 0;

  always @(posedge clk) if (rst_n === 1'b1) edges_after_reset++;

  always @(negedge clk) if (running) begin
    logic [3:0]  count;
    logic [9:0]  trial;
    logic [30:0] bm, unary;
    logic [4:0]  bl;
    logic        rst, smp;
    count = dut.ctrl.count;
    trial = dut.ctrl.trial;
    bm = dut.ctrl.bm;
    bl = dut.ctrl.bl;
    rst = dut.ctrl.rst;
    smp = dut.ctrl.smp;

    check(rst == (count <= 4'd1), "rst_counts", $sformatf("rst %b in count %0d", rst, count));

    // smp window
    // Low until the first edge after reset, then high from count 0 (or 1 after reset) through count 2.
    if (edges_after_reset == 0)
      check(!smp, "smp_window", $sformatf("smp %b in count %0d before the first edge after reset", smp, count));
    else
      check(smp == (count <= 4'd2), "smp_window", $sformatf("smp %b in count %0d", smp, count));

    if (rst)
      check(bm == 31'h0000ffff && bl == 5'd0, "tracking_trial",
            $sformatf("tracking with bm %h bl %0d, not the mid-scale trial", bm, bl));

    unary = 31'((32'd1 << trial[9:5]) - 32'd1);
    check(bm == unary && bl == trial[4:0], "thermometer",
          $sformatf("count %0d: trial %0d drives bm %h bl %0d", count, trial, bm, bl));

    // valid strobe
    if (valid) begin
      if (valid_width == 0 && since_valid >= 0)
        check(since_valid == CONVERSION, "valid_interval", $sformatf("valid %0d periods after the one before", since_valid));
      if (valid_width == 0) since_valid = 0;
      valid_width++;
    end else if (valid_width > 0) begin
      check(valid_width == 1, "valid_width", $sformatf("valid high for %0d periods", valid_width));
      valid_width = 0;
    end
    if (since_valid >= 0) since_valid++;

    // code held
    if (!valid && !first) check(code == held_code, "code_held", $sformatf("code moved from %0d to %0d without valid", held_code, code));
    held_code = code;
    first = 0;
  end

  // PLATES BEFORE TRACKING
  // The drivers must not leave the last code of a conversion before rst has closed the top-plate switches,
  // so the rise of rst is timed against the first change of bm or bl after count 11.
  realtime rise_time = -1.0, leave_time = -1.0;
  bit in_last = 0, after_last = 0;

  always @(posedge dut.ctrl.rst) rise_time = $realtime;

  always @(dut.ctrl.bm or dut.ctrl.bl)
    if (in_last) begin
      leave_time = $realtime;
      in_last = 0;
    end

  always @(negedge clk) if (running) begin
    if (after_last) begin
      check(leave_time >= 0.0 && rise_time <= leave_time && leave_time - rise_time < PERIOD, "rst_before_drivers",
            $sformatf("rst rose at %0.3f ns, drivers left the last code at %0.3f ns", rise_time, leave_time));
      leave_time = -1.0;
    end
    in_last = (dut.ctrl.count == 4'd11);
    after_last = in_last;
  end

  // DC INPUTS
  // Each input is applied while valid is high, so it is sampled in the conversion that has just begun and
  // its code comes with the next valid.
  task automatic next_valid(output bit seen);
    seen = 0;
    for (int n = 0; n < 2 * CONVERSION && !seen; n++) begin
      @(negedge clk);
      seen = valid;
    end
  endtask

  task automatic convert(input real inputs[$]);
    bit seen;
    int ideal;
    next_valid(seen);
    vin = inputs[0];
    foreach (inputs[n]) begin
      if (seen) next_valid(seen);
      if (!seen) begin
        check(0, "codes", $sformatf("no valid for vin %0.6f V", inputs[n]));
        continue;
      end
      ideal = int'($floor(inputs[n] * CODES / VREF));
      check(code == 10'(ideal), "codes", $sformatf("vin %0.6f V gave code %0d, ideal %0d", inputs[n], code, ideal));
      if (n + 1 < inputs.size()) vin = inputs[n + 1];
    end
  endtask

  initial begin
    real inputs[$];
    int unsigned state;

    // ends of the range
    inputs.push_back(0.0);
    inputs.push_back(centre(0));
    inputs.push_back(centre(1));
    inputs.push_back(centre(CODES - 2));
    inputs.push_back(centre(CODES - 1));
    inputs.push_back(VREF * (1.0 - 1e-6));

    // both sides of every segment boundary
    for (int segment = 1; segment < 32; segment++) begin
      inputs.push_back(centre(32 * segment - 1));
      inputs.push_back(centre(32 * segment));
    end

    // every thermometer level, each with other LSBs
    for (int level = 0; level < 32; level++)
      inputs.push_back(centre(32 * level + (7 * level + 3) % 32));

    // pseudo-random codes
    state = 32'd7919;
    for (int n = 0; n < RANDOM_INPUTS; n++) begin
      state = state * 32'd1664525 + 32'd1013904223;
      inputs.push_back(centre(int'(state >> 22)));
    end

    vin = VREF / 2.0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    running = 1;

    convert(inputs);
    running = 0;

    $display("inputs = %0d", inputs.size());
    foreach (made[name]) $display("%s: %0d of %0d failed", name, failed[name], made[name]);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
