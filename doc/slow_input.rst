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

Results
-------

We ran ``make slow-input`` again on 2026-12-25 on the cells of the clean-clone run of 22:10 UTC that
the README quotes (the two-step cut, the kit's well diodes in the netlist and the delay buffers on
the driver bits). The three corners ran at once, one ngspice thread each. Every row was met at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Walk samples 1 LSB low
     - Below VSS
     - Above VREF
     - Recovery
     - Vgs in range (V)
     - Vgs above VREF (V)
   * - tt
     - 8
     - 0, 7, 10, 12 and 22
     - 0
     - 1023
     - 223 four times
     - 1.729 to 1.762
     - 1.697
   * - ss_cold
     - 9
     - 0, 7, 8, 10, 12, 19, 20 and 22
     - 0
     - 1023
     - 223 four times
     - 1.560 to 1.591
     - 1.530
   * - ff_hot
     - 6
     - 0, 7, 10 and 22
     - 0
     - 1023
     - 223 four times
     - 1.892 to 1.942
     - 1.823

Every other sample read its ideal code. Each low sample is an input at most 0.25 LSB above a code
boundary, read as the code below (259.05 LSB read 258 at every corner). This is the charge offset
of the top-plate switches (``offset_error``, 0.14, 0.17 and 0.03 LSB near mid-scale at tt, ss_cold
and ff_hot, larger near zero), which the model now carries. The run prints no model codes, so the
model was not compared with these samples. The smallest gate drive of the sampling switch for an
in-range input was 95.5 % of the supply or more at every corner, and the input 0.1 V over VREF still
had 92.1 % at ff_hot. The whole table of each corner is in ``build/slow_input/table.md`` after the
run.
