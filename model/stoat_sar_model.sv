// Real-number model of the stoat-sar sampler, capacitor array and comparator around the controller.
`timescale 1ns / 1ps

module stoat_sar_model (
  input  real         vin,
  input  real         vref,     // equal to VDDA
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  trim,     // 1 puts a trim capacitor in
  output logic [9:0]  code,
  output logic        valid
);

  localparam real BOLTZMANN = 1.380649e-23;  // J/K
  localparam real FEMTO = 1e-15;
  localparam real PI = 3.14159265358979;

  // ARRAY, FF
  real c_unit [31];       // MSB units to bm0..bm30
  real c_sample;          // sample-only unit, on VSS in conversion
  real c_bit [5];         // binary LSB capacitors to bl0..bl4
  real bridge_ratio [16]; // dac_lsb step over dac_top step at each trim code
  real c_top;             // dac_top in conversion, with dac_lsb floating behind the bridge
  real c_track;           // dac_top while tracking, for its kT/C noise
  real c_hold;            // hold capacitor on cmp_ref
  real top_offset;        // V, dac_top less cmp_ref left by the switches at the sampling instant

  // COMPARATOR, V
  real offset;            // input offset: cmp rises once dac_top - cmp_ref exceeds it
  real noise_rms;         // input-referred noise of one decision

  real temp_c;            // temperature of the kT/C noise
  bit  noise_on = 1'b0;
  longint unsigned state = 64'h9e3779b97f4a7c15; // noise generator
  bit  loaded = 1'b0;

  // CONTROLLER
  logic        rst, smp;
  logic        cmp = 1'b0;
  logic [30:0] bm;
  logic [4:0]  bl;

  sar_ctrl ctrl (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .rst   (rst),
    .smp   (smp),
    .bm    (bm),
    .bl    (bl),
    .code  (code),
    .valid (valid)
  );

  // NOMINAL ARRAY
  // The drawn unit and a trim capacitor of 0.27 units. The bridge is (32 Cu + Cx) / 31 with Cx the dummy,
  // 9 fF of switch junctions and the eight trim units of code 8, so that code 8 makes every step one LSB.
  task automatic nominal();
    real cu, trim_unit, bridge, sampled;
    cu = 30.5;
    trim_unit = 0.27 * cu;
    bridge = (32.0 * cu + 9.0 + 8.0 * trim_unit) / 31.0;
    foreach (c_unit[i]) c_unit[i] = cu;
    c_sample = cu;
    foreach (c_bit[j]) c_bit[j] = cu * (1 << j);
    foreach (bridge_ratio[setting]) bridge_ratio[setting] = bridge / (bridge + 32.0 * cu + 9.0 + setting * trim_unit);
    sampled = 32.0 * cu;
    c_track = sampled + 60.0 + bridge;
    c_top = c_track - bridge * bridge_ratio[8];
    c_hold = 400.0;
    top_offset = 0.0;
    offset = 0.0;
    noise_rms = 0.0;
    temp_c = 25.0;
  endtask

  // A tester may load its parameters before or after this block runs, so it leaves them alone then.
  initial if (!loaded) nominal();

  // PARAMETER FILE
  // One "name value" pair a line, with the names above and an index for the arrays (c_unit7). Every name
  // must be known, so that a renamed parameter never falls back to its nominal value unnoticed.
  task automatic load(input string path);
    integer fd, count, index;
    string name;
    real value;
    nominal();
    loaded = 1'b1;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "model: unreadable line in %s", path);
      if (name.substr(0, 5) == "c_unit" && name.len() > 6) begin
        index = name.substr(6, name.len() - 1).atoi();
        if (index < 0 || index > 30) $fatal(1, "model: no unit %s", name);
        c_unit[index] = value;
      end else if (name.substr(0, 4) == "c_bit" && name.len() == 6) begin
        index = name.substr(5, 5).atoi();
        if (index > 4) $fatal(1, "model: no LSB bit %s", name);
        c_bit[index] = value;
      end else if (name.substr(0, 11) == "bridge_ratio" && name.len() > 12) begin
        index = name.substr(12, name.len() - 1).atoi();
        if (index < 0 || index > 15) $fatal(1, "model: no trim code %s", name);
        bridge_ratio[index] = value;
      end else if (name == "c_sample") c_sample = value;
      else if (name == "c_top") c_top = value;
      else if (name == "c_track") c_track = value;
      else if (name == "c_hold") c_hold = value;
      else if (name == "top_offset") top_offset = value;
      else if (name == "offset") offset = value;
      else if (name == "noise_rms") noise_rms = value;
      else if (name == "temp_c") temp_c = value;
      else $fatal(1, "model: unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
  endtask

  task automatic set_noise(input bit on, input int seed);
    noise_on = on;
    state = 64'h9e3779b97f4a7c15 ^ longint'(seed) * 64'hbf58476d1ce4e5b9;
    if (state == 0) state = 1;
  endtask

  // GAUSSIAN SAMPLES
  // xorshift64* and Box-Muller, so that a seed gives the same noise in every simulator
  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic real gaussian(input real sigma);
    real radius;
    if (!noise_on || sigma == 0.0) return 0.0;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return sigma * radius * $cos(2.0 * PI * uniform());
  endfunction

  function automatic real ktc(input real capacitance_ff);
    return $sqrt(BOLTZMANN * (temp_c + 273.15) / (capacitance_ff * FEMTO));
  endfunction

  // SAMPLED CHARGE
  // At the sampling instant (rst falling) the MSB units and the sample-only unit hold vin on their plates,
  // and dac_top and cmp_ref are frozen at vmid with the kT/C noise of their switches and the charge offset
  // of the switches on dac_top. Plates that did not track (smp low) keep the level of the sample before.
  real vmid, frozen, held = 0.0, cmp_ref, dac_top;

  always @(negedge rst) begin
    vmid = vref / 2.0;
    frozen = vmid + top_offset + gaussian(ktc(c_track));
    cmp_ref = vmid + gaussian(ktc(c_hold));
    if (smp) held = vin;
  end

  // TRIAL LEVEL
  // Each plate moves from its sampled level to its trial level: MSB plates from vin to VREF or VSS, the
  // sample-only plate from vin to VSS and LSB plates from VSS to VREF or VSS. An LSB plate reaches dac_top
  // through the bridge, which passes the trim code's share of it. Trim plates stay put.
  //   dac_top = frozen + (sum(Cu_i (VREF bm_i - vin)) - Cs vin + ratio sum(Cb_j VREF bl_j)) / C_top
  task automatic settle();
    real charge, lsb_charge;
    charge = -c_sample * held;
    foreach (c_unit[i]) charge += c_unit[i] * ((bm[i] ? vref : 0.0) - held);
    lsb_charge = 0.0;
    foreach (c_bit[j]) if (bl[j]) lsb_charge += c_bit[j] * vref;
    dac_top = frozen + (charge + bridge_ratio[trim] * lsb_charge) / c_top;
  endtask

  // DECISION
  // The trial settles while the clock is high, the latch decides at the falling edge and the output latch
  // holds the result for the controller's next rising edge.
  always @(negedge clk) begin
    settle();
    cmp <= (dac_top - cmp_ref + gaussian(noise_rms) > offset);
  end

endmodule
