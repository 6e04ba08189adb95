stoat-sar datasheet
===================

stoat-sar is a 10-bit, 100 kS/s successive-approximation ADC hard macro for SKY130, built for
wearable biopotential and patch-sensor chips. It converts one single-ended input between 0 V and
VREF, with VREF tied to the analog supply, and its analog blocks draw about 2.4 uW at 1.8 V and
25 C on typical devices. A split-segmented capacitor DAC samples on its MSB bottom plates through a
bootstrapped switch, and a four-bit trim array on the bridge's LSB side is set once in production
by the trim procedure.

Every figure below comes from the clean-clone run of ``.ci/run`` started at 22:10 UTC on 2026-12-25, unless
a line names another run. The curves come from the same run, drawn by ``doc/plots.py``. Its source is given as in
the sign-off: transistors (whole macro or a block, with the drawn DAC array extracted), schematic,
or the real-number model fed by block runs at the same corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - ``vin``
     - in
     - analog input, 0 to VREF, to be driven through at most 1 kOhm
   * - ``vref``
     - in
     - reference, equal to VDDA
   * - ``vdda``, ``vddd``, ``vss``
     - supply
     - analog and logic supplies at one voltage, one ground
   * - ``ibias``
     - in
     - 100 nA bias current into the macro
   * - ``clk``
     - in
     - 1.2 MHz conversion clock
   * - ``rst_n``
     - in
     - active-low reset, held low for 100 us after the supplies are up (``vmid`` settles), and across at least one rising edge of ``clk``
   * - ``trim3`` to ``trim0``
     - in
     - trim code from the production procedure, static
   * - ``code9`` to ``code0``
     - out
     - result, held for one conversion
   * - ``valid``
     - out
     - high for one clock period when ``code`` updates

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - Supply (VDDA = VDDD = VREF)
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -20 C
     - 25 C
     - 85 C
   * - Clock
     -
     - 1.2 MHz
     -
   * - Sample rate (12 clock periods)
     -
     - 100 kS/s
     -
   * - Bias current
     -
     - 100 nA
     -

Timing
------

After ``rst_n`` rises the macro converts continuously, one conversion every 12 clock periods. The
top-plate switches close at the rising edge that starts a conversion, and the input is tracked for
two periods. The sampling instant is the rising edge two periods later, when ``rst`` opens the
top-plate switches, and ``sar_boot`` cuts the plates from the input 1.1 to 2.1 ns after it (row ``convert_cut_lag``). The input may
change from 1 ns after the sampling instant (row ``hold_window``: full-scale steps with 2 ns edges
starting 1 ns and 5 ns after the instant move no code at any corner). Bits 9 to 0 are decided in
the next ten periods, and ``code`` with ``valid`` updates at the rising edge that ends the
conversion, ten periods after its sampling instant. The gate of the top-plate switches floats
while the input is tracked. Held for 16.7 us, ten times the tracking at 1.2 MHz, their resistance
stays within 10 % of its value after two periods (row ``topsw_float_ron``).

Trim
----

The trim code is found once per part by the procedure of ``model/sar_trim.sv``: a slow ramp with
64 conversions per LSB is converted at every trim code, and the code whose worst 32-code boundary
step (the width of codes 32k - 1) lies nearest to 1 LSB is chosen. On nominal devices the procedure
picks code 8 at tt, 9 at ss_cold and 6 at ff_hot, and the
same codes are best in a sweep of every code on the transistors (``doc/trim_sweep.rst``). Code 8 is the untrimmed code. The trim steps are uneven because the trim
tracks couple to each other, so a tester must try every code rather than search.

Key parameters
--------------

Min, typ and max are taken over the three corners (tt, ss_cold at 1.62 V and -20 C, ff_hot at
1.98 V and 85 C) and, for rows with mismatch, over 8 fixed-seed samples at each. Typ is the tt
value, or the median of the tt samples. A row measured at tt alone gives only its typ.

.. include:: datasheet_figures.rst

The analog blocks draw 2.38 uW at tt. At the fast corner and 85 C, leakage takes the analog blocks
above 5 uW (the ``power`` bench, run at ff_hot outside CI). Beside them, the reference draws
0.57 uW and the interface buffers 0.22 uW, at a mid-scale input with the outputs unloaded. Both
depend on the codes converted. The controller draws 1.48 uW (OpenSTA on the synthesised netlist at
the ``power`` run's switching activity). With the worst SNDR of 59.24 dB (ENOB 9.55, at ff_hot),
the Walden figure of merit P / (2^ENOB fs) is 32 fJ per conversion step from the analog power, and
59 fJ with the reference and the controller added. The controller's layout passes the stock flow
with no violation, with 0.738 ns of slack at the slow corner and 0.105 ns at the fast one, both
with a 5 % derate.

Two rows are not met. The device-voltage row: a plate held at a rail is pushed about 0.23 V past it
through the floating top plate when a group of plates switches, so the drivers' devices see up to
the supply plus 0.23 V for a few nanoseconds. The bootstrap's own devices stay within the supply plus
0.14 to 0.16 V, and that only for inputs 0.1 V beyond the rails. The junction row at ss_cold and ff_hot:
an input that falls from 0.1 V over VREF just after the sampling instant forward-biases the drain of
the input switch by up to 0.38 V for under a nanosecond at ss_cold, and the plates sit up to 0.30 V
below their well as tracking starts at ff_hot. Both are recorded in the design notes.

The held charge carries an offset from the injection of the top-plate switches (row
``offset_error``): 0.14 LSB at tt, 0.17 LSB at ss_cold and 0.03 LSB at ff_hot near
mid-scale, about 0.1 LSB larger near zero and smaller near VREF. Positive reads low. The model
carries it from a block run at the same corner.

Hold ``rst_n`` low for 100 us after the supplies are up. ``vmid`` takes about 36 us after a 10 us
ramp to come within 50 mV of VDDA/2 at ss_cold, and the first code after the release is exact at
every corner.

At the start of each tracking phase the input pin charges the sampling plates (about 1.1 pF) from
the mid-scale trial code, and about 1.5 ns later the bottom plate of the 4.1 pF boost capacitor from
ground. Through a 1 kOhm
source this settles within a few tens of nanoseconds of the two-period tracking phase, but a
source that cannot take that charge should be buffered.

Curves
------

.. figure:: model_transfer.png

   Transfer of the model at tt, trim code from the procedure, from the procedure's own ramp
   histogram (``doc/plots.py``).

.. figure:: model_linearity.png

   DNL and INL of the model at tt, from the same histogram, with the model's noise on.

.. figure:: sndr_spectrum.png

   Output spectrum of the model's near-Nyquist sine at -0.5 dBFS, tt, first mismatch sample, with
   noise on.

.. figure:: track_settling.png

   Tracking of a full-scale step through 1 kOhm at ss_cold, transistors with the extracted array
   (``track``). The sampling error is read just after ``rst`` falls.

.. figure:: sar_dac_layout.png

   The DAC array (105.2 by 121.0 um), drawn in Magic from ``layout/sar_dac.tcl``.

.. figure:: sar_ctrl_layout.png

   The controller after the stock OpenROAD flow on sky130hd (61.5 um square).
