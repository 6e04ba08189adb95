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
          vin ──1k── sar_boot ── vin_s ─┬─ sar_drv x32 ── 31 Cu + bsmp ──┐
                        │ vg ───────────┘                                 │ dac_top
                        │                                                 ├──────── sar_cmp ── cmp ──┐
   ibias ── sar_bias ───┼── nb_vmid ── sar_vmid ── vmid ── sar_topsw ─────┤ cmp_ref     ▲             │
                        └── nb_cmp ───────────────────────────────────────┼─────────────┘             │
                                                            Ca (bridge)   │                           │
                           sar_drv x5 ── 16,8,4,2,1 Cu + dummy ── dac_lsb ┘                           │
                           sar_trimsw x4 ── 8,4,2,1 Ct ───────────┘                                   │
                                                                                                      │
   clk, rst_n ─────────── sar_ctrl (SystemVerilog, d_cosim) ◄─────────────────────────────────────────┘
                            │ rst, smp (rst through kit delay cells), bm30..bm0, bl4..bl0
                            └ code9..code0, valid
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

RESULTS_PLACEHOLDER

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
