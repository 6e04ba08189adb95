// Production trim of the stoat-sar LSB segment from code histograms of a slow ramp.
package sar_trim;

  localparam int CODES = 1024;
  localparam int SEGMENT = 32;
  localparam int BOUNDARIES = 31;
  localparam int TRIM_CODES = 16;

  // The ramp overdrives both ends of the range, so codes 1 to 1022 are whole and their mean width is the LSB.
  localparam int FIRST_FULL = 1;
  localparam int LAST_FULL = CODES - 2;

  typedef int histogram_t [CODES];
  typedef real steps_t [BOUNDARIES];

  // HISTOGRAM FILE
  // A header line "histogram trim T hits_per_lsb H", then "code count" for codes 0 to 1023 in order.
  task automatic read_histogram(input string path, input int trim_code, output histogram_t counts);
    integer fd, found, code, count, read_trim, hits;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sar_trim: no histogram for trim code %0d (%s)", trim_code, path);
    found = $fscanf(fd, "histogram trim %d hits_per_lsb %d\n", read_trim, hits);
    if (found != 2 || read_trim != trim_code)
      $fatal(1, "sar_trim: %s is no histogram of trim code %0d", path, trim_code);
    for (int expected = 0; expected < CODES; expected++) begin
      found = $fscanf(fd, "%d %d\n", code, count);
      if (found != 2 || code != expected || count < 0)
        $fatal(1, "sar_trim: %s breaks off or is garbled at code %0d", path, expected);
      counts[expected] = count;
    end
    $fclose(fd);
  endtask

  // BOUNDARY STEPS
  // The DAC step from code 32k - 1 to 32k is the width of code 32k - 1, in mean code widths.
  task automatic boundary_steps(input histogram_t counts, input int trim_code, output steps_t steps);
    real lsb;
    lsb = 0.0;
    for (int code = FIRST_FULL; code <= LAST_FULL; code++) lsb += counts[code];
    lsb /= LAST_FULL - FIRST_FULL + 1;
    if (lsb == 0.0) $fatal(1, "sar_trim: the histogram of trim code %0d is empty", trim_code);
    for (int k = 1; k <= BOUNDARIES; k++) begin
      if (counts[SEGMENT * k - 2] + counts[SEGMENT * k - 1] + counts[SEGMENT * k] == 0)
        $fatal(1, "sar_trim: the histogram of trim code %0d is empty around code %0d", trim_code, SEGMENT * k);
      steps[k - 1] = counts[SEGMENT * k - 1] / lsb;
    end
  endtask

  function automatic real worst_error(input steps_t steps);
    real worst;
    worst = 0.0;
    foreach (steps[k]) begin
      if (steps[k] - 1.0 > worst) worst = steps[k] - 1.0;
      if (1.0 - steps[k] > worst) worst = 1.0 - steps[k];
    end
    return worst;
  endfunction

  // TRIM SEARCH
  // Every trim code is tried, and the one whose worst step lies nearest to one LSB is returned. Histograms
  // are read from FOLDER/trimN.txt.
  task automatic find_code(input string folder, output int best, output real best_error);
    histogram_t counts;
    steps_t steps;
    real error;
    best = -1;
    best_error = 0.0;
    for (int trim_code = 0; trim_code < TRIM_CODES; trim_code++) begin
      read_histogram($sformatf("%s/trim%0d.txt", folder, trim_code), trim_code, counts);
      boundary_steps(counts, trim_code, steps);
      error = worst_error(steps);
      $display("trim %0d worst_step_err_lsb %.4f", trim_code, error);
      if (best < 0 || error < best_error) begin
        best = trim_code;
        best_error = error;
      end
    end
  endtask

endpackage
