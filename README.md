# stoat-sar

stoat-sar is a 10-bit, 100 kS/s single-ended successive-approximation ADC hard macro on SKY130,
for wearable biopotential and patch-sensor chips where converter power sets battery life. Its
analog blocks draw 2.38 uW at typical, 1.8 V and 25 C, within the specification's 5 uW there.
Leakage in fast silicon at 85 C takes them above 5 uW (the `power` bench, run at ff_hot outside
CI). Every device is a 1.8 V kit device.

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

Every figure below comes from one run of `.ci/run` on a clean clone, started at 22:10 UTC on
2026-12-25 beside ngspice runs of a whole-macro deck that kept the 8 cores busy (`signoff run` on
both configurations: SIGNOFF PASS for `sar_dac`, and SIGNOFF OPEN for `stoat_sar` on the two rows
of `signoff/pending`), and matches that run's `spec/table.md`. Every bench that holds the DAC array
simulates its extraction. The other blocks are schematics with junction areas, the kit's well
diodes and estimated wire loads. The model's figures come from the model, fed by block runs at the
same corner and sample. The datasheet (`doc/datasheet.rst`) gives the same run as min, typ and max.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| `convert_typ`: worst code error of the eight levels, after trim | 2 LSB | 0 |  |  | whole macro, transistors, drawn array |
| `convert_corners`: the same at every corner | 2 LSB | 0 | 0 | 0 | whole macro, transistors, drawn array |
| `model_agreement`: model code against the transistors, eight levels | 1 LSB | 0 | 0 | 0 | model and whole macro |
| `sampling_error`: after a full-scale step | 0.5 LSB at ss_cold |  | 0.0834 |  | transistors, drawn array |
| `comparator_noise`: (mV rms) | 0.6 mV rms | 0.231 | 0.147 | 0.335 | schematic, estimate from .noise |
| `power`: analog blocks at 100 kS/s (uW) | 5 uW at tt | 2.38 |  |  | whole macro, transistors, drawn array |
| `power_stretch`: (uW) | 3.5 uW at tt (stretch) | 2.38 |  |  | whole macro, transistors, drawn array |
| `logic_power`: controller from OpenSTA (uW) | none (printed) | 1.48 |  |  | synthesised controller, the `power` run's activity |
| `boundary_step`: trim code from the procedure (LSB) | 0.3 LSB | 0.0843 | 0.0918 | 0.101 | drawn array with drivers, transistors |
| `boundary_untrimmed`: trim code 8 (LSB) | none (printed) | 0.0843 | 0.204 | 0.21 | drawn array with drivers, transistors |
| `model_dnl`: DNL at the procedure's code (LSB) | 0.5 LSB | 0.172 | 0.141 | 0.203 | model |
| `convert_top_rails`: `dac_top` past a rail (V) | 0.2 V | 0 | 0.002 | 0 | whole macro |
| `convert_top_below_vss`: `dac_top` below ground (V) | 0.05 V | 0 | 0.002 | 0 | whole macro |
| `convert_lsb_rails`: `dac_lsb` past a rail (V) | 0.2 V | 0.123 | 0.11 | 0.127 | whole macro |
| `convert_hold`: codes at 0 V and VREF, full-scale steps 5 ns after the instant | 2 LSB | 0 | 0 | 0 | whole macro |
| `convert_cut_lag`: `rst` falling to the plates cut (ns) | 2.5 ns | 1.44 | 2.09 | 1.13 | whole macro |
| `convert_min_vgs`: smallest Vgs of the sampling switch at a sampling instant, over the supply | 0.9 | 0.944 | 0.947 | 0.926 | whole macro |
| `offset_error`: offset of the held charge, first trial near mid-scale (LSB, positive reads low) | -0.45 to 0.45 LSB | 0.138 | 0.172 | 0.0335 | front end and comparator, transistors, drawn array |
| `hold_window`: steps with 2 ns edges 1 ns and 5 ns after the instant | 2 LSB | 0 | 0 | 0 | whole macro |
| `boot_step_order`: vg at VDDA to the cut's second step (ns) | at least 0 ns | 0.0869 | 0.234 | 0.0279 | sar_boot with its drivers, transistors |
| `sampling_error_corners`: (LSB) | 0.5 LSB | 0.0185 | 0.0834 | 0.14 | transistors, drawn array |
| `sampling_distortion`: THD of the sampled charge, 46.875 kHz sine at -0.5 dBFS (dB) | -80 dB | -99.1 | -81.5 | -99.6 | front end, transistors, drawn array |
| `track_top_rails`: (V) | 0.2 V | 0 | 0.00268 | 0 | transistors, drawn array |
| `track_top_below_vss`: (V) | 0.05 V | 0 | 0.00268 | 0 | transistors, drawn array |
| `track_vmid`: `vmid` off VDDA/2 at the instant (V) | 0.05 V | 0.0171 | 0.0185 | 0.0188 | transistors |
| `topsw_leak`: charge lost through the open switch in one period (LSB) | 0.1 LSB | 0.000208 | 4.65e-06 | 0.00655 | sar_topsw |
| `topsw_float_ron`: switch resistance after 16.7 us of tracking, over that after 1.67 us | 1.1 | 1.01 | 1 | 1.03 | sar_topsw |
| `power_up_first_code`: first code after power-up, three levels (LSB) | 1 LSB | 0 | 0 | 0 | whole macro |
| `power_up_vmid`: `vmid` off VDDA/2 at the release of reset (V) | 0.05 V | 0.0153 | 0.0131 | 0.0226 | whole macro |
| `device_voltage`: largest transistor voltage over the supply (V) | 0.1 V over the supply | 0.233 | 0.236 | 0.233 | whole macro |
| `junction_forward`: largest forward bias of a junction (V) | 0.3 V | 0.259 | 0.377 | 0.304 | whole macro |

The rows from `convert_top_rails` on, and `model_dnl`, are the project's and cover the cases of the
design review. Rows with 8 mismatch samples give the worst sample, or the sigma where so marked.

| Mismatch row (8 samples a corner) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| `sndr`: near-Nyquist sine at -0.5 dBFS, after trim (dB) | at least 55 dB | 59.89 | 60.2 | 59.24 | model |
| `sfdr`: the same sine (dB) | at least 70 dB (stretch) | 73.56 | 73.21 | 73.44 | model |
| `weights_msb_inl`: worst MSB-level INL (LSB) | 0.5 LSB | 0.268 | 0.251 | 0.285 | transistors, drawn array |
| `vmid_mismatch`: `vmid` off VDDA/2 (V) | 0.05 V | 0.00732 | 0.0124 | 0.0127 | transistors |
| `cmp_offset_sigma`: comparator offset, sigma (mV) | none (stretch) | 6.48 | 1.71 | 13.6 | schematic |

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
model, and 9 at ss_cold and 6 at ff_hot. The first two conversions sample 0 V and VREF, and the
input steps by full scale 5 ns after each of their sampling instants.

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

Power at tt in the `power` run: 2.38 uW in the analog blocks, 0.57 uW from the reference and 0.22 uW
in the kit buffers of the controller interface (the driver bits now pass through delay buffers), at
a mid-scale input with the outputs unloaded. Both depend on the codes converted. The controller draws
1.48 uW, from OpenSTA at the run's switching activity (a synthesised netlist without clock tree or
wiring). With the worst SNDR of 59.24 dB (ENOB 9.55), the Walden figure of merit is
32 fJ per conversion step from the analog power, and 59 fJ with the reference and the controller
added.

Reset: hold `rst_n` low for 100 us after the supplies are up, so that `vmid` has settled. The
`power_up` bench ramps the supplies from 0 V in 10 us and releases reset 100 us later, and the
first code reads exactly at every corner for inputs near VSS, at mid-scale and near VREF.

Not met, and listed in `signoff/pending` with their figures:

- `device_voltage`, 0.23 V over the supply at every corner, all in the plate drivers: a plate held
  at a rail is pushed past it through the floating top plate when a group of plates switches. The
  two-step cut took the bootstrap's own largest pair from 1.04 V to 0.14 to 0.16 V over the supply,
  which now comes only from inputs 0.1 V beyond the rails (`stress` prints each cell's largest).
  Six attempts are recorded in the design notes.
- `junction_forward`, 0.38 V at ss_cold and 0.30 V at ff_hot against 0.3 V (0.26 V at tt): the
  drain of the input switch when an input falls from 0.1 V over VREF just after the sampling
  instant, and the unit plates below their well as tracking starts.

The pending list also holds the uneven trim steps, an item of the project (the trim code moves the
LSB segment non-monotonically, see the design notes and `doc/trim_sweep.rst`). The mismatch rows
drew new samples in this run: `cmp_offset_sigma` at ff_hot moved from 9.96 to 13.6 mV and
`weights_msb_inl` from 0.385 to 0.285 LSB with neither block changed. The only change that reaches
those benches is the included well-diode model and its parameters, so a shifted random stream is the
likely cause. That was not checked.

Run time of each bench in that run, one thread a run. Four single-thread ngspice runs of the
`stress` deck ran beside it throughout, and four more in its first 16 minutes, so the machine was
oversubscribed. The whole `.ci/run` took 44.3 minutes of wall time and 178 core-minutes of CPU
(user and system time of every process it started, from `/usr/bin/time`), the four planted faults
included. The sums below are wall times of runs that shared the cores, so they add up to more. The
run before it, on the commit before the last change to `sndr`, `model` and `boundary`, with four
runs beside it, took 35.5 minutes of wall time. Every bench's time-out is about three times its
longest run below. A clean-clone run started at 23:11 UTC with exactly four single-thread ngspice
runs beside it throughout gave the same figures row for row in 39.1 minutes of wall time and 178
core-minutes of CPU. A last one, of the commit that ranks the stress figures once instead of twice,
started at 23:57 UTC in the same way, gave the same figures again in 36.9 minutes of wall time and
162 core-minutes of CPU, with `convert` at 9.5 minutes a corner at most.

| Bench | Runs | Longest run | Sum (wall minutes) |
|---|---|---|---|
| `boot` | 3 | 1.2 min | 2.9 |
| `boundary` | 3 | 7.9 min | 21.0 |
| `cmp_noise` | 3 | 0.0 min | 0.0 |
| `cmp_offset` | 24 | 0.3 min | 5.3 |
| `convert` | 3 | 14.6 min | 42.9 |
| `flow` | 1 | 2.3 min | 2.3 |
| `hold` | 3 | 3.7 min | 10.6 |
| `logic` | 1 | 0.3 min | 0.3 |
| `model` | 3 | 2.0 min | 5.4 |
| `power` | 1 | 6.1 min | 6.1 |
| `power_up` | 3 | 11.4 min | 33.7 |
| `sampling_distortion` | 3 | 5.7 min | 16.5 |
| `sndr` | 24 | 3.3 min | 62.1 |
| `stress` | 3 | 4.7 min | 13.4 |
| `topsw_float` | 3 | 0.0 min | 0.0 |
| `topsw_leak` | 3 | 0.0 min | 0.0 |
| `track` | 3 | 3.7 min | 7.9 |
| `vmid` | 24 | 0.0 min | 0.3 |
| `weights` | 24 | 2.1 min | 41.2 |

A whole-macro `convert` run (block runs, trim procedure, transistors and the model) took 14.6
minutes a corner on this oversubscribed machine, and 9.4 minutes in the run before with four runs
beside it, against the plan's 5 minutes. Each power-up of `power_up` simulates 110 us of reset with
the clock running.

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

The crossings and the trim sweep in `doc/` were run on the cells before the two-step cut of the
bootstrap and the delay buffers on the driver bits, and were not run again.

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
| `spice/` | hand-written upper levels, `sar_analog.spice` and `stoat_sar.spice`, and `wells.spice`, which wraps the kit's well diode |
| `layout/` | the array's Magic script, its picture script and a wiring report |
| `rtl/` | controller, thermometer decoder and the d_cosim wrapper |
| `model/` | real-number model, trim procedure, tester and the controller's testbenches |
| `flow/` | the stock OpenROAD flow's configuration for the controller |
| `benches/` | ngspice decks, command benches, and the crossing and trim sweep runners |
| `measure/` | code error, boundary, power, activity, stress, weight, coupling, trim, histogram, spectrum and model parameter measurements, tested in `tests/` |
| `signoff/` | the two configurations, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes, crossings, trim sweep, plots and the scripts that draw them |

