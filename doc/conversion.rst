Conversion timing
=================

A conversion takes 12 periods of the 1.2 MHz clock, counted 0 to 11 on rising edges. The
controller changes every output on a rising edge, and ``smp`` is ``rst`` delayed through 22 kit
delay cells, so it trails ``rst`` at both edges. The comparator settles a trial while the clock
is high and regenerates while it is low. Its output latch holds the decision through the next
rising edge, where the controller captures it.

.. list-table::
   :header-rows: 1

   * - Rising edge that starts count
     - ``rst``
     - ``smp``
     - Trial code on the drivers
     - Captured at this edge
   * - 0
     - rises (top-plate switches close)
     - rises after the delay
     - 512, LSB bits low
     - bit 0 of the previous conversion, so ``code`` updates and ``valid`` rises
   * - 1
     - high
     - high
     - 512
     - nothing
   * - 2
     - falls (sampling instant)
     - falls after the delay
     - 512, the MSB trial
     - nothing
   * - 3 to 11
     - low
     - low
     - bit 11 - count under trial
     - bit 12 - count

The order matters at both ends of tracking:

- At count 0 the top-plate switches close before the plates leave the last code, so ``dac_top``
  never floats while the plates jump.
- At count 2 the top-plate switches open first and fix the sampled charge. The plates follow the
  input for the few nanoseconds until ``smp`` falls, and then go straight to the MSB trial that
  is already on the drivers.
- The LSB decision regenerates while the clock is low in count 11, before ``rst`` closes the
  top-plate switches at the next rising edge.

``convert`` prints the least and the greatest delay of ``smp`` behind ``rst`` over every edge of
its run (``smp_lag_ns``, ``smp_lag_max_ns``), and the project's row ``convert_smp_lag`` holds the
least to 5 ns at every corner.
