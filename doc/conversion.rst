Conversion timing
=================

A conversion takes 12 periods of the 1.2 MHz clock, counted 0 to 11 on rising edges. The
controller changes every output on a rising edge. ``smp`` is a register of its own, which rises
on the same edge as ``rst`` and falls one edge after the sampling instant. ``sar_boot`` sets both
ends of tracking from ``rst`` itself: tracking starts once ``smp`` is high and ``rst_late`` (about
16 ns after ``rst`` rises) has risen, and it ends when a local copy of the top-plate switches'
``rst`` buffer falls, so the plates are cut from the input about 1 ns after the sampling instant.
Neither edge of ``smp`` sets a timing. The comparator settles a trial while the clock is
high and regenerates while it is low. Its output latch holds the decision through the next
rising edge, where the controller captures it.

.. list-table::
   :header-rows: 1

   * - Rising edge that starts count
     - ``rst``
     - ``smp``
     - Sampling switches (``vg``)
     - Trial code on the drivers
     - Captured at this edge
   * - 0
     - rises (top-plate switches close)
     - rises
     - on about 16 ns later, and the drivers let go of the plates
     - 512, LSB bits low
     - bit 0 of the previous conversion, so ``code`` updates and ``valid`` rises
   * - 1
     - high
     - high
     - on
     - 512
     - nothing
   * - 2
     - falls (sampling instant)
     - high
     - off 1.0 to 1.9 ns later, then ``hold`` falls and the drivers take the plates
     - 512, the MSB trial
     - nothing
   * - 3
     - low
     - falls
     - off
     - bit 8 under trial
     - bit 9
   * - 4 to 11
     - low
     - low
     - off
     - bit 11 - count under trial
     - bit 12 - count

Reset holds ``rst`` high and ``smp`` low, so the bootstrap does not track while the supplies and
``vmid`` come up. Count 0 lasts until the first rising edge after ``rst_n`` is released, and that
edge raises ``smp``. The first tracking after reset therefore lasts one period, and the first
``valid`` comes 12 rising edges after the release.

The order matters at both ends of tracking:

- At count 0 the top-plate switches close before the plates leave the last code, so ``dac_top``
  never floats while the plates jump.
- At count 2 the top-plate switches open first and fix the sampled charge. The plates are cut from
  the input within about 2 ns, and a change of the input after that reaches no plate.
- The LSB decision regenerates while the clock is low in count 11, before ``rst`` closes the
  top-plate switches at the next rising edge.

``convert`` prints the longest delay from ``rst`` falling to ``vg`` below a fifth of the supply
(``cut_lag_max_ns``, row ``convert_cut_lag``, at most 2.5 ns), which is the hold time after the
sampling instant. ``hold`` applies full-scale steps with 2 ns edges 1 ns and 5 ns after the
instant, both ways (row ``hold_window``).
