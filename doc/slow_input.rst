Slow input and over-range
=========================

The whole macro converts a slowly moving input and two over-range inputs on transistors, with the
drawn array extracted and the other blocks as schematics. The run is ``make slow-input``
(``benches/slow_input.py`` over ``benches/slow_input.toml``, which includes the project's
configuration and keeps the bench out of CI). It runs tt, ss_cold and ff_hot at once, one thread
each, and writes ``build/slow_input/table.md``. Each corner first runs the block benches and the
trim procedure on the model as ``convert`` does, and converts with the code it picks.

Stimulus
--------

The input comes through 1 kOhm, and 30 conversions follow one another without a gap:

- 12 samples around 259.5 LSB and then 12 around 511.5 LSB. Each walk starts 1.35 LSB below its
  centre, steps up by 0.3, 0.5, 0.7, 1.0, 0.8 and 0.4 LSB and down by 0.6, 1.0, 0.3, 0.9 and
  0.5 LSB, so it crosses the boundaries near its centre several times in both directions and no
  sample lands on a boundary. Within a walk the input ramps linearly from one sampling instant to
  the next, so it is moving at every instant.
- One input 0.1 V below VSS and one 0.1 V above VREF.
- Four samples at the centre of code 223.

The jumps (into each walk, to the over-range inputs and back) start 5 ns after the sampling instant
before them, as in ``convert``. The ideal code is taken from the source's value at the instant
``rst`` falls through half the supply.

Checks
------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``slow_input_walk``
     - worst code error of the 24 walk samples
     - 1 LSB
   * - ``slow_input_below_vss``
     - code at 0.1 V below VSS
     - 0
   * - ``slow_input_above_vref``
     - code at 0.1 V above VREF
     - 1023
   * - ``slow_input_recovery``
     - worst code error of the four samples after the over-range inputs
     - 0 LSB

The bench also prints the gate drive of the sampling switch for every conversion. This is
``xana.vg`` minus the macro's ``vin`` pin (the switch in ``sar_boot`` passes ``vin`` to ``vin_s``
with ``vg`` on its gate) at the instant ``rst`` falls through half the supply, just before
``vg`` is pulled down. The smallest over the run is printed as ``vgs_min_v``, with no limit.

Result at tt
------------

We ran ``python3 benches/slow_input.py --corners tt`` (the same run as ``make slow-input``, at tt
alone) on 2026-12-25. It took 10.4 minutes of wall time with one ngspice thread. The tree was
commit 8fcdf8e with this bench added, so the bootstrap is the one of that commit, and the figures
will change when it is replaced. ss_cold and ff_hot were not run.

Every row was met. The trim procedure picked code 8. The walks read within 1 LSB of the ideal code,
the over-range inputs read 0 and 1023, and the four samples after them read 223 exactly. The one
walk error is sample 10, where 259.05 LSB read 258, so the 258 to 259 boundary at tt lies between
259.05 and 259.65 LSB. The gate drive stayed between 1.71 and 1.73 V for the in-range inputs and reached 1.74 V below VSS.
The smallest, 1.688 V, came at the input above VREF. The samples were:

======  ==========  ========  =========  =====  ====  =====  =======
Sample  Phase       Vin (V)   Vin (LSB)  Ideal  Code  Error  Vgs (V)
======  ==========  ========  =========  =====  ====  =====  =======
0       walk 259.5  0.45378   258.15     258    258   0      1.7220
1       walk 259.5  0.45431   258.45     258    258   0      1.7251
2       walk 259.5  0.45519   258.95     258    258   0      1.7207
3       walk 259.5  0.45642   259.65     259    259   0      1.7217
4       walk 259.5  0.45817   260.65     260    260   0      1.7204
5       walk 259.5  0.45958   261.45     261    261   0      1.7218
6       walk 259.5  0.46028   261.85     261    261   0      1.7219
7       walk 259.5  0.45923   261.25     261    261   0      1.7218
8       walk 259.5  0.45747   260.25     260    260   0      1.7218
9       walk 259.5  0.45694   259.95     259    259   0      1.7219
10      walk 259.5  0.45536   259.05     259    258   -1     1.7215
11      walk 259.5  0.45448   258.55     258    258   0      1.7216
12      walk 511.5  0.89675   510.15     510    510   0      1.7115
13      walk 511.5  0.89728   510.45     510    510   0      1.7115
14      walk 511.5  0.89815   510.95     510    510   0      1.7115
15      walk 511.5  0.89939   511.65     511    511   0      1.7139
16      walk 511.5  0.90114   512.65     512    512   0      1.7118
17      walk 511.5  0.90255   513.45     513    513   0      1.7111
18      walk 511.5  0.90325   513.85     513    513   0      1.7109
19      walk 511.5  0.90220   513.25     513    513   0      1.7103
20      walk 511.5  0.90044   512.25     512    512   0      1.7113
21      walk 511.5  0.89991   511.95     511    511   0      1.7124
22      walk 511.5  0.89833   511.05     511    511   0      1.7113
23      walk 511.5  0.89745   510.55     510    510   0      1.7117
24      below VSS   -0.10000  -56.89     0      0     0      1.7374
25      above VREF  1.90000   1080.89    1023   1023  0      1.6879
26      recovery    0.39287   223.50     223    223   0      1.7238
27      recovery    0.39287   223.50     223    223   0      1.7236
28      recovery    0.39287   223.50     223    223   0      1.7237
29      recovery    0.39287   223.50     223    223   0      1.7234
======  ==========  ========  =========  =====  ====  =====  =======
