# stoat-sar

stoat-sar is a 10-bit, 100 kS/s single-ended successive-approximation ADC hard macro on SKY130,
for wearable biopotential and patch-sensor chips where converter power sets battery life. Its
analog blocks draw 5 uW or less from a 1.62 to 1.98 V supply, over -20 to 85 C. Every device is
a 1.8 V kit device.

The converter samples on the bottom plates of a split-segmented capacitor DAC. Thirty-one unary
MSB units and one sample-only unit take the input through bootstrapped switches while the top
plate and the comparator's reference input are held at a mid-rail node. A bridge capacitor joins
the top plate to a five-bit binary LSB segment with its dummy unit, and a four-bit trim array on
the bridge's LSB-side node sets the gain of that segment. The comparator is a weak-inversion
preamplifier with triode loads, a regenerative latch and an output latch.

```
  vin ──► sar_boot ──(vin_s, vg)──► sar_drv x37 ──(plates)──► sar_dac ──► dac_top ──► sar_cmp (inp)
                      (from sar_ctrl) ──┤                        │                     ▲      │
                                        │ bm, bl, smp            └── dac_lsb           │      │ cmp
  trim3..0 ──► sar_trimsw x4 ──► trim plates of sar_dac              ▲                 │      ▼
                                                                     │              cmp_ref  sar_ctrl
  ibias ──► sar_bias ──► nb_vmid ──► sar_vmid ──► vmid ──► sar_topsw (rst) ────────────┘   (d_cosim)
               └──────► nb_cmp ──► sar_cmp                                                   │
  clk, rst_n ──────────────────────────────────────────────────────────────────────────────► ├──► code9..0
                                                                                             └──► valid
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vin` | in | analog input, 0 to VREF |
| `vref` | in | reference, equal to VDDA |
| `vdda`, `vddd`, `vss` | supply | analog and logic supplies at one voltage, one ground |
| `ibias` | in | 100 nA bias current |
| `clk`, `rst_n` | in | 1.2 MHz clock, active-low reset (held low across at least one rising clock edge) |
| `trim3..trim0` | in | trim code, static |
| `code9..code0`, `valid` | out | result, and a one-period strobe when it updates |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone on 2026-12-24
(`signoff run signoff/stoat_sar.toml`, which ended SIGNOFF OPEN), and matches that run's
`spec/table.md`. All of them are from the schematics with junction areas and estimated wire
loads. No block is drawn yet, and the model does not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| `convert_typ`, `convert_corners`: worst code error of the eight levels | 2 LSB | 0 | 0 | 0 | whole macro, transistors |
| `sampling_error` after a full-scale step | 0.5 LSB at ss_cold | 0.045 | 0.015 | 0.033 | transistors |
| `comparator_noise` (estimate from .noise) | 0.6 mV rms | 0.231 | 0.147 | 0.335 | schematic |
| `power`, analog blocks at 100 kS/s | 5 uW at tt | 1.96 | | | whole macro, transistors |
| `power_stretch` | 3.5 uW at tt | 1.96 (met) | | | whole macro, transistors |
| `boundary_untrimmed`, trim code 8 (printed) | none | 0.074 | 0.043 | 0.207 | DAC with drivers, schematic |
| `convert_top_rails`: `dac_top` past a rail | 0.2 V | 0.086 | 0.109 | 0.195 | whole macro, transistors |
| `convert_lsb_rails`: `dac_lsb` past a rail | 0.2 V | 0.076 | 0.078 | 0.093 | whole macro, transistors |
| `convert_hold`: codes at 0 V and VREF with full-scale steps after sampling | 2 LSB | 0 | 0 | 0 | whole macro, transistors |
| `convert_smp_lag`: least delay of `smp` behind `rst` | at least 5 ns | 7.08 | 11.25 | 5.59 | whole macro, transistors |
| `sampling_error_corners` | 0.5 LSB | 0.045 | 0.015 | 0.033 | transistors |
| `track_top_rails`: `dac_top` past a rail at the start of tracking | 0.2 V | 0.054 | 0.127 | 0.170 | transistors |
| `track_vmid`: `vmid` off VDDA/2 at the sampling instant | 0.05 V | 0.019 | 0.028 | 0.022 | transistors |

The rows below the specification's own (from `convert_top_rails` on) are the project's, and
cover cases found in the design review. Not measured yet, and listed in `signoff/pending`:
`boundary_step` (trim procedure and drawn array), `model_agreement` and `sndr` (model), the logic
bench, the reset test and the flow. The controller's OpenSTA power (`logic_power`) waits for the
flow. The same `power` run gave 0.29 uW from the reference and 0.32 uW in the kit buffers and
delay cells of the controller interface, both outside the analog figure.

The eight levels at tt, trim code 8, from the same run (`convert`, tt). The first two
conversions sample 0 V and VREF, and the input steps by full scale 5 ns after each of their
sampling instants.

| Level | Vin (V) | Ideal | Code |
|---|---|---|---|
| 0 V | 0.00000 | 0 | 0 |
| VREF | 1.80000 | 1023 | 1023 |
| 8 | 0.01494 | 8 | 8 |
| 223 | 0.39287 | 223 | 223 |
| 479 | 0.84287 | 479 | 479 |
| 511 | 0.89912 | 511 | 511 |
| 512 | 0.90088 | 512 | 512 |
| 544 | 0.95713 | 544 | 544 |
| 735 | 1.29287 | 735 | 735 |
| 1015 | 1.78506 | 1015 | 1015 |

Run time of each bench in that run, one thread each, on 8 cores. The whole `.ci/run` took
20 minutes, of which the planted fault took 4.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| `convert` (ten conversions) | 15.3 min | 15.1 min | 16.4 min |
| `power` (51 periods) | 14.0 min | | |
| `track` | 4.3 min | 4.5 min | 4.0 min |
| `boundary` | 2.2 min | 2.2 min | 2.1 min |
| `cmp_noise` | under 0.1 min | under 0.1 min | under 0.1 min |

A whole-macro run takes about three times the 5-minute budget of the plan, which stays open.

## Building and testing

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on the items of `signoff/pending`, which it prints.

On a fresh machine two commands do all the set-up:

- `make` netlists the schematics with xschem, builds the controller for ngspice with Verilator,
  converts the eight DC levels at typical on transistors and prints each code beside the ideal one.
- `make test` runs the measurement unit tests and then `signoff run` on every configuration in
  `signoff/`. `.ci/run` calls it.

The tools are those of this machine's image: xschem, ngspice 45 with Verilator for d_cosim, and
the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells (`sar_dac.sch` is written by `sar_dac.py`) |
| `spice/` | hand-written upper levels, `sar_analog.spice` and `stoat_sar.spice` |
| `rtl/` | controller, thermometer decoder and the d_cosim wrapper |
| `benches/` | ngspice decks and the command benches `convert` and `boundary` |
| `measure/` | code error, boundary step and power measurements, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes |
