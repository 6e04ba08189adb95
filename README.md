# stoat-sar

stoat-sar is a 10-bit, 100 kS/s single-ended successive-approximation ADC hard macro on SKY130,
for wearable biopotential and patch-sensor chips where converter power sets battery life. Its
analog blocks draw 5 uW or less from a 1.62 to 1.98 V supply, over -20 to 85 C. Every device is
a 1.8 V kit device.

The converter samples on the bottom plates of a split-segmented capacitor DAC. Thirty-one unary
MSB units and one sample-only unit take the input through bootstrapped switches while the top
plate and the comparator's reference input are held at a mid-rail node. The sampling instant is
the opening of the top-plate switches, and `sar_boot` cuts the plates from the input 1 to 2 ns
later from the same `rst` edge. The bootstrap is set by levels alone: its 4.1 pF capacitor is
charged to VDDA while the switches are open and placed between the input and their gates while
they track, so it reaches the same gate drive from any state. Its cut takes two steps, each timed
by a level: the capacitor first carries the gate down to VDDA, and only then does a cascoded reset
take it to ground, so no device of the bootstrap sees the boosted gate against ground. The
isolated p-wells of the switches sit in a deep n-well, and the kit's well diodes are in the
netlist. The top-plate switches' gate floats
while they track, coupled to the mid-rail node, so their resistance does not follow the charge that
each new sample throws into that node. A bridge capacitor joins the top plate to a five-bit binary LSB
segment with its dummy unit, and a four-bit trim array on the bridge's LSB-side node sets the gain
of that segment. The comparator is a weak-inversion preamplifier with triode loads, a regenerative
latch and an output latch.

```
           smp, rst
               │
  vin ──► sar_boot ──(vin_s, vg, hold)──► sar_drv x37 ──(plates)──► sar_dac ──► dac_top ──► sar_cmp (inp)
                            (from sar_ctrl) ──┤                        │                     ▲      │
                                              │ bm, bl                 └── dac_lsb           │      │ cmp
  trim3..0 ──► sar_trimsw x4 ──► trim plates of sar_dac                    ▲                 │      ▼
                                                                           │              cmp_ref  sar_ctrl
  ibias ──► sar_bias ──► nb_vmid ──► sar_vmid ──► vmid ──► sar_topsw (rst) ──────────────────┘   (d_cosim)
               └──────► nb_cmp ──► sar_cmp                                                         │
  clk, rst_n ────────────────────────────────────────────────────────────────────────────────────► ├──► code9..0
                                                                                                   └──► valid
```

The DAC array is drawn in Magic from `layout/sar_dac.tcl` (105.2 by 121.0 um, 12,731 square um
as signoff measures it). Every capacitor is built from 15.3 fF half units, the bridge is one bar with
the half unit's perimeter-to-area ratio so that the weights track over the cap corners, and every
thermometer level, LSB bit and trim bit has its centroid at the array's centre. Dummies ring the
array, and a grounded ring shields the LSB core from the MSB rings. The trim units stand in columns
of their own, so that no LSB plate's track runs beside a trim plate's (see the design notes, "LSB
weights skewed by the trim tracks").

The controller is SystemVerilog (`rtl/`). It runs in ngspice through d_cosim and Verilator, and goes
through the kit's stock OpenROAD flow on sky130hd (`flow/`, 61.5 um square).

A real-number model (`model/stoat_sar_model.sv`) wraps the controller's RTL with the sampled charge
and its kT/C noise, the unit, LSB and bridge weights and the comparator's offset and noise. Every
bench that uses it first runs the blocks that give its parameters at the same corner and sample:
`weights` on the extracted array, `cmp_offset`, `cmp_noise` and a .noise run of the top-plate
switches (`benches/ktc.sp`). The production trim procedure (`model/sar_trim.sv`) reads the model's
ramp histograms at every trim code and returns the code whose worst 32-code boundary step lies
nearest to 1 LSB.

![DAC array](doc/sar_dac_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vin` | in | analog input, 0 to VREF |
| `vref` | in | reference, equal to VDDA |
| `vdda`, `vddd`, `vss` | supply | analog and logic supplies at one voltage, one ground |
| `ibias` | in | 100 nA bias current |
| `clk`, `rst_n` | in | 1.2 MHz clock, active-low reset (held low for 100 us after the supplies are up, and across at least one rising clock edge) |
| `trim3..trim0` | in | trim code, static |
| `code9..code0`, `valid` | out | result, and a one-period strobe when it updates |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone, started at 16:05 UTC on
2026-12-25 (`signoff run` on both configurations: SIGNOFF PASS for `sar_dac`, and SIGNOFF OPEN for
`stoat_sar` on the one row of `signoff/pending`), and matches that run's `spec/table.md`. Every
bench that holds the DAC array simulates its extraction. The other blocks are schematics with
junction areas and estimated wire loads. The model's figures come from the model, fed by block runs
at the same corner and sample. The datasheet (`doc/datasheet.rst`) gives the same run as min, typ
and max.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| `convert_typ`: worst code error of the eight levels, after trim | 2 LSB | 0 |  |  | whole macro, transistors, drawn array |
| `convert_corners`: the same at every corner | 2 LSB | 0 | 0 | 0 | whole macro, transistors, drawn array |
| `model_agreement`: model code against the transistors, eight levels | 1 LSB | 0 | 0 | 0 | model and whole macro |
| `sampling_error` after a full-scale step | 0.5 LSB at ss_cold |  | 0.156 |  | transistors, drawn array |
| `comparator_noise` (mV rms) | 0.6 mV rms | 0.231 | 0.147 | 0.335 | schematic, estimate from .noise |
| `power`, analog blocks at 100 kS/s (uW) | 5 uW at tt | 2.34 |  |  | whole macro, transistors, drawn array |
| `power_stretch` (uW) | 3.5 uW at tt (stretch) | 2.34 (met) |  |  | whole macro, transistors, drawn array |
| `logic_power`, controller from OpenSTA (uW) | none (printed) | 1.48 |  |  | synthesised controller, the `power` run's activity |
| `boundary_step`, trim code from the procedure (LSB) | 0.3 LSB | 0.084 | 0.092 | 0.101 | drawn array with drivers, transistors |
| `boundary_untrimmed`, trim code 8 (LSB) | none (printed) | 0.084 | 0.204 | 0.210 | drawn array with drivers, transistors |
| trim code picked by the procedure | | 8 | 9 | 6 | model |
| `model_dnl`: DNL at the procedure's code (LSB) | 0.5 LSB | 0.172 | 0.141 | 0.203 | model |
| `convert_top_rails`: `dac_top` past a rail (V) | 0.2 V | 0 | 0.029 | 0 | whole macro |
| `convert_top_below_vss`: `dac_top` below ground (V) | 0.05 V | 0 | 0.011 | 0 | whole macro |
| `convert_lsb_rails`: `dac_lsb` past a rail (V) | 0.2 V | 0.126 | 0.111 | 0.129 | whole macro |
| `convert_hold`: codes at 0 V and VREF, full-scale steps 5 ns after the instant | 2 LSB | 0 | 0 | 0 | whole macro |
| `convert_cut_lag`: `rst` falling to the plates cut (ns) | 2.5 ns | 1.42 | 1.95 | 1.15 | whole macro |
| `convert_min_vgs`: smallest Vgs of the sampling switch at a sampling instant, over the supply | 0.9 | 0.936 | 0.935 | 0.927 | whole macro |
| `hold_window`: steps with 2 ns edges 1 ns and 5 ns after the instant | 2 LSB | 0 | 0 | 0 | whole macro |
| `sampling_error_corners` (LSB) | 0.5 LSB | 0.036 | 0.156 | 0.184 | transistors, drawn array |
| `sampling_distortion`: THD of the sampled charge, 46.875 kHz sine at -0.5 dBFS (dB) | -80 dB | -107.5 | -82.3 | -105.3 | front end, transistors, drawn array |
| `track_top_rails` (V) | 0.2 V | 0 | 0.004 | 0 | transistors, drawn array |
| `track_top_below_vss` (V) | 0.05 V | 0 | 0.004 | 0 | transistors, drawn array |
| `track_vmid`: `vmid` off VDDA/2 at the instant (V) | 0.05 V | 0.017 | 0.019 | 0.019 | transistors |
| `topsw_leak`: charge lost through the open switch in one period (LSB) | 0.1 LSB | 0.00021 | 4.7e-06 | 0.0066 | sar_topsw |
| `power_up_first_code`: first code after power-up, three levels (LSB) | 1 LSB | 0 | 0 | 0 | whole macro |
| `power_up_vmid`: `vmid` off VDDA/2 at the release of reset (V) | 0.05 V | 0.015 | 0.013 | 0.023 | whole macro |
| `device_voltage`: largest device voltage over the supply (V) | 0.1 V over the supply | 1.04 | 0.95 | 1.02 | whole macro |

The rows from `convert_top_rails` on, and `model_dnl`, are the project's and cover the cases of the
design review. Rows with 8 mismatch samples give the worst sample, or the sigma where so marked.

| Mismatch row (8 samples a corner) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| `sndr`, near-Nyquist sine at -0.5 dBFS, after trim (dB) | at least 55 dB | 59.86 | 60.31 | 59.21 | model |
| `sfdr`, the same sine (dB) | at least 70 dB (stretch) | 71.66 | 72.38 | 71.80 | model |
| `weights_msb_inl`: worst MSB-level INL (LSB) | 0.5 LSB | 0.352 | 0.319 | 0.385 | transistors, drawn array |
| `vmid_mismatch`: `vmid` off VDDA/2 (V) | 0.05 V | 0.0072 | 0.012 | 0.012 | transistors |
| `cmp_offset_sigma`: comparator offset, sigma (mV) | none (stretch) | 6.61 | 3.91 | 9.96 | schematic |

The controller's rows run once, without corners:

| Row | Limit | Figure | Source |
|---|---|---|---|
| `logic_bench`: failed checks of the testbench around the model (18,916 checks) | 0 | 0 | Verilator |
| `logic_reset`: outputs unknown after reset (1,365 checks) | 0 | 0 | Icarus |
| `logic_reset_levels`: `rst` low or `smp` high in reset, or `smp` outside counts 0 to 2 | 0 | 0 | Icarus |
| `flow_violations`: routing, DRC, antenna, slew, capacitance and fanout | 0 | 0 | stock OpenROAD flow, sky130hd |
| `slack_slow`: worst setup or hold slack, 5 % derate (ns) | at least 0 | 0.738 | OpenSTA, ss_n40C_1v60 |
| `slack_fast`: the same at the fast corner (ns) | at least 0 | 0.105 | OpenSTA, ff_100C_1v95 |

The array alone (`signoff/sar_dac.toml`, same run) ended SIGNOFF PASS: no DRC error in KLayout
or Magic, LVS matched, and the extracted coupling from `dac_lsb` to `dac_top` beyond the bridge
is 0.101 fF at every corner (row `lsb_top_coupling`, 0.3 fF at most).

Planted faults, each a patch applied to a copy, were caught in the same run: the `dac_top` switch
drawn at a tenth of its width (`sampling_error_corners` at every corner), the array's shield ring
left out (`lsb_top_coupling`), the LSB bit list with bits 0 and 1 swapped in the array's script
(`model_dnl` at every corner) and the thermometer decoder's `<` written `<=` (`logic_bench`).

The eight levels at tt, from the same run (`convert`, tt). The trim procedure picked code 8 on the
model. The first two conversions sample 0 V and VREF, and the input steps by full scale 5 ns after
each of their sampling instants.

| Level | Vin (V) | Ideal | Code | Model |
|---|---|---|---|---|
| 0 V | 0.00000 | 0 | 0 | |
| VREF | 1.80000 | 1023 | 1023 | |
| 8 | 0.01494 | 8 | 8 | 8 |
| 223 | 0.39287 | 223 | 223 | 223 |
| 479 | 0.84287 | 479 | 479 | 479 |
| 511 | 0.89912 | 511 | 511 | 511 |
| 512 | 0.90088 | 512 | 512 | 512 |
| 544 | 0.95713 | 544 | 544 | 544 |
| 735 | 1.29287 | 735 | 735 | 735 |
| 1015 | 1.78506 | 1015 | 1015 | 1015 |

Power at tt in the `power` run: 2.34 uW in the analog blocks, 0.57 uW from the reference, 0.19 uW in
the kit buffers of the controller interface, and 1.48 uW in the controller from OpenSTA at the run's
switching activity (a synthesised netlist without clock tree or wiring). With the worst SNDR of
59.21 dB (ENOB 9.54), the Walden figure of merit is 31 fJ per conversion step from the analog power,
and 59 fJ with the reference and the controller added. The analog power rose from 2.03 uW with the
floating gate of the top-plate switches and its wider `rst` buffers (see the design notes).

Reset: hold `rst_n` low for 100 us after the supplies are up, so that `vmid` has settled. The
`power_up` bench ramps the supplies from 0 V in 10 us and releases reset 100 us later, and the
first code reads exactly at every corner for inputs near VSS, at mid-scale and near VREF.

Not met, and listed in `signoff/pending` with its figures: `device_voltage`. As `vg` starts to fall
at the cut, the gate-reset cascode of the level-driven bootstrap sees `vin` plus a threshold for a
fraction of a nanosecond (2.84 V at tt after a sample at VREF), and a plate held at a rail is
pushed about 0.2 V past it when a large group of plates switches. Five attempts are recorded in the
design notes. The pending list also holds two items of the project: the well diodes of the isolated
p-wells are in the schematics but left out of the netlist, because the kit's model stops ngspice
at zero bias, and the wells are not drawn; and the trim steps are uneven (the trim code moves the
LSB segment non-monotonically, see the design notes and `doc/trim_sweep.rst`).

Run time of each bench in that run, one thread a run, with every one of the 8 cores busy. The
whole `.ci/run` took 27.0 minutes of wall time and about 151 core-minutes of CPU, the four
planted faults included (about 4 core-minutes of simulation), so it fits the 120 minutes of a
2-core machine. Every bench's time-out is about twice its longest run. A second clean-clone run,
started at 16:57 UTC from a clone beside the lock folder (so signoff also compared the locked
limits, PASS), gave the same `spec/values.csv` to the last digit in 21.8 minutes and about 123
core-minutes.

| Bench | Runs | Longest run | Sum (core-min) |
|---|---|---|---|
| `boundary` | 3 | 3.8 min | 10.2 |
| `cmp_noise` | 3 | 0.0 min | 0.0 |
| `cmp_offset` | 24 | 0.2 min | 3.8 |
| `convert` | 3 | 5.6 min | 16.4 |
| `flow` | 1 | 2.0 min | 2.0 |
| `hold` | 3 | 1.8 min | 4.9 |
| `logic` | 1 | 0.2 min | 0.2 |
| `model` | 3 | 1.3 min | 3.7 |
| `power` | 1 | 2.5 min | 2.5 |
| `power_up` | 3 | 9.0 min | 26.5 |
| `sampling_distortion` | 3 | 3.4 min | 9.4 |
| `sndr` | 24 | 1.6 min | 31.9 |
| `stress` | 3 | 1.2 min | 3.6 |
| `topsw_leak` | 3 | 0.0 min | 0.0 |
| `track` | 3 | 1.7 min | 4.4 |
| `vmid` | 24 | 0.0 min | 0.2 |
| `weights` | 24 | 1.4 min | 24.8 |
| faults (`track`, `model`, `logic`) | 4 | 1.3 min | 3.8 |

A whole-macro `convert` run (block runs, trim procedure, transistors and the model) took 5.3 to
5.6 minutes a corner on the busy machine, near the plan's 5 minutes. Each power-up of `power_up`
simulates 110 us of reset with the clock running, about 3 minutes.

## Building and testing

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on the items of `signoff/pending`, which it prints.

On a fresh machine two commands do all the set-up:

- `make` netlists the schematics with xschem, builds the controller for ngspice and the model's
  tester with Verilator, draws the DAC array with Magic, trims the part on the model and converts
  the eight DC levels at typical on transistors. It prints one line for each product, a line for
  each conversion as the controller decides it, and last a line with the eight codes. It fails if
  any product or code is missing.
- `make test` runs the measurement unit tests and then `signoff run` on every configuration in
  `signoff/` (`stoat_sar.toml` for the converter, `sar_dac.toml` for the drawn array's DRC, LVS,
  extraction and coupling). `.ci/run` calls it.

Runs outside CI, whose results are kept in `doc/`:

- `make crossings` runs the block benches at the crossings of the supply, temperature and
  passive ranges beyond the three corners, and `convert` at fast and hot with a low supply.
- `make trim-sweep` runs `boundary` at trim codes 0 to 15 at every corner.
- `make slow-input` converts a slowly moving input around codes 259.5 and 511.5, inputs 0.1 V
  beyond each rail and a level after them, at every corner, and prints the sampling switch's gate
  drive at each sampling instant (`doc/slow_input.rst`).
- `make picture` draws `doc/sar_dac_layout.png` with KLayout, and `make ctrl-picture` runs the
  flow and draws `doc/sar_ctrl_layout.png`.
- `python3 doc/plots.py` draws the datasheet's curves from the last `signoff run` (it needs
  matplotlib), and `python3 doc/datasheet_table.py --name RUN` writes its parameter table.

The tools write their own output to logs under `build/`: `build/netlist/CELL.log` for xschem,
`build/cosim/vlnggen.log`, `build/model.log`, `build/layout/magic.log`, and `build/run/make.log`
with the `convert` run in `build/run/make/spec/convert/tt/`. A failed step prints the end of its log.
The conversion lines come from the co-simulated controller, whose wrapper (`rtl/sar_cosim.sv`)
writes "sar_cosim: result N" to ngspice's log at every `valid` and flushes it, so they appear while
the transient runs. `make clean && make` took 4.7 minutes on this machine with other runs sharing
it, about 0.5 minutes for the build and 4.2 for the `convert` run.

Only the DAC array, `sar_dac`, is drawn so far. It is the one cell with a `layout` key in
`signoff/stoat_sar.toml`, so every bench extracts it from `build/layout/sar_dac.gds`. The other
blocks, and the kit's logic cells of the controller interface, have no layout key yet, so signoff
simulates their schematic netlists with junction areas and estimated wire loads, and says so in
its lines ("met on the schematic", "Schematic of sar_boot, ..."). Such a line is not a sign-off of
those blocks' layouts.

The tools are those of this machine's image: xschem, ngspice 45 with Verilator for d_cosim and the
model, Icarus Verilog for the reset test, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts
under `$FLOW_HOME`, Magic, Netgen and KLayout, and the SKY130 kit under `$PDK_ROOT`. `.ci/run`
stops before building if any of them is missing, or if Yosys lacks the slang front end.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells (`sar_dac.sch` is written by `sar_dac.py`) |
| `spice/` | hand-written upper levels, `sar_analog.spice` and `stoat_sar.spice` |
| `layout/` | the array's Magic script, its picture script and a wiring report |
| `rtl/` | controller, thermometer decoder and the d_cosim wrapper |
| `model/` | real-number model, trim procedure, tester and the controller's testbenches |
| `flow/` | the stock OpenROAD flow's configuration for the controller |
| `benches/` | ngspice decks, command benches, and the crossing and trim sweep runners |
| `measure/` | code error, boundary, power, activity, stress, weight, coupling, trim, histogram, spectrum and model parameter measurements, tested in `tests/` |
| `signoff/` | the two configurations, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes, crossings, trim sweep, plots and the scripts that draw them |

