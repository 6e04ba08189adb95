// Production tester of the stoat-sar model: DC levels, trim histograms, the trim search and sine records.
`timescale 1ns / 1ps

module sar_tester;

  localparam real PERIOD = 1000.0 / 1.2;  // ns, 1.2 MHz
  localparam real PI = 3.14159265358979;

  real         vin, vref;
  logic        clk, rst_n;
  logic [3:0]  trim;
  logic [9:0]  code;
  logic        valid;

  stoat_sar_model dut (
    .vin   (vin),
    .vref  (vref),
    .clk   (clk),
    .rst_n (rst_n),
    .trim  (trim),
    .code  (code),
    .valid (valid)
  );

  initial clk = 1'b0;
  always #(PERIOD / 2.0) clk = ~clk;

  // CONVERSIONS
  // Each input is applied while the conversion before it holds valid, so it is tracked and sampled in the
  // next conversion, and its code comes with the valid after that.
  task automatic convert(input real inputs[$], output int codes[$]);
    codes = {};
    do @(negedge clk); while (!valid);
    vin = inputs[0];
    for (int n = 0; n < inputs.size(); n++) begin
      do @(negedge clk); while (!valid);
      codes.push_back(int'(code));
      if (n + 1 < inputs.size()) vin = inputs[n + 1];
    end
  endtask

  // RAMP HISTOGRAM
  // The ramp runs a segment past either end of the range, so that an offset of up to a segment leaves every
  // code from 1 to 1022 whole.
  task automatic histogram(input int trim_code, input int hits_per_lsb, input string path);
    real inputs[$];
    int codes[$];
    int counts [sar_trim::CODES];
    integer fd;
    trim = 4'(trim_code);
    for (int n = -sar_trim::SEGMENT * hits_per_lsb; n < (sar_trim::CODES + sar_trim::SEGMENT) * hits_per_lsb; n++)
      inputs.push_back(vref * (n + 0.5) / (sar_trim::CODES * hits_per_lsb));
    convert(inputs, codes);
    foreach (counts[c]) counts[c] = 0;
    foreach (codes[n]) counts[codes[n]]++;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "tester: cannot write %s", path);
    $fdisplay(fd, "histogram trim %0d hits_per_lsb %0d", trim_code, hits_per_lsb);
    foreach (counts[c]) $fdisplay(fd, "%0d %0d", c, counts[c]);
    $fclose(fd);
  endtask

  // DC LEVELS
  task automatic levels(input string path);
    real inputs[$];
    real value;
    int codes[$];
    integer fd, found;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tester: cannot open %s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%f\n", value);
      if (found != 1) $fatal(1, "tester: unreadable level in %s", path);
      inputs.push_back(value);
    end
    $fclose(fd);
    if (inputs.size() == 0) $fatal(1, "tester: no levels in %s", path);
    convert(inputs, codes);
    foreach (codes[n]) $display("level %.6f code %0d", inputs[n], codes[n]);
  endtask

  // SINE RECORD
  // A coherent sine of CYCLES periods in POINTS conversions, its amplitude in dB below full scale.
  task automatic sine(input int points, input int cycles, input real level_db, input string path);
    real inputs[$];
    real amplitude;
    int codes[$];
    integer fd;
    amplitude = vref / 2.0 * 10.0 ** (level_db / 20.0);
    for (int n = 0; n < points; n++)
      inputs.push_back(vref / 2.0 + amplitude * $sin(2.0 * PI * cycles * n / points + 0.3));
    convert(inputs, codes);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "tester: cannot write %s", path);
    $fdisplay(fd, "record points %0d cycles %0d bits 10", points, cycles);
    foreach (codes[n]) $fdisplay(fd, "code %0d", codes[n]);
    $fclose(fd);
  endtask

  // TEST PROGRAM
  // Plusargs: +vref, +params, +noise and +seed set up the part. +histograms=FOLDER writes a ramp histogram
  // for every trim code, +pick=FOLDER runs the trim search on them, +trim=N sets a code instead, and
  // +levels=FILE and +sine=FILE then convert at the chosen code.
  initial begin
    string path, folder;
    int seed, hits, chosen, points, cycles;
    real error, level_db;

    if (!$value$plusargs("vref=%f", vref)) vref = 1.8;
    if ($value$plusargs("params=%s", path)) dut.load(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    dut.set_noise($test$plusargs("noise"), seed);
    if (!$value$plusargs("hits=%d", hits)) hits = 32;
    if (!$value$plusargs("points=%d", points)) points = 1024;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 509;
    if (!$value$plusargs("level_db=%f", level_db)) level_db = -0.5;

    vin = vref / 2.0;
    trim = 4'd8;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    if ($value$plusargs("histograms=%s", folder))
      for (int trim_code = 0; trim_code < sar_trim::TRIM_CODES; trim_code++)
        histogram(trim_code, hits, $sformatf("%s/trim%0d.txt", folder, trim_code));

    chosen = 8;
    if ($value$plusargs("pick=%s", folder)) begin
      sar_trim::find_code(folder, chosen, error);
      $display("trim_code = %0d", chosen);
      $display("trim_step_err_lsb = %.4f", error);
    end else if ($value$plusargs("trim=%d", chosen)) begin
      if (chosen < 0 || chosen >= sar_trim::TRIM_CODES) $fatal(1, "tester: trim code %0d", chosen);
      $display("trim_code = %0d", chosen);
    end
    trim = 4'(chosen);

    if ($value$plusargs("levels=%s", path)) levels(path);
    if ($value$plusargs("sine=%s", path)) sine(points, cycles, level_db, path);
    $finish;
  end

endmodule
