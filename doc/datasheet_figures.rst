.. Written by doc/datasheet_table.py from the clean-clone run of .ci/run started at 22:10 UTC on 2026-12-25. Edit the script, not this file.

.. list-table::
   :header-rows: 1
   :widths: 40 8 8 8 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Worst code error of the eight DC levels, after trim
     - 0
     - 0
     - 0
     - LSB
     - whole macro on transistors, extracted array (ff_hot, ss_cold, tt)
   * - Model code against the transistors, eight DC levels
     - 0
     - 0
     - 0
     - LSB
     - model and transistors (ff_hot, ss_cold, tt)
   * - SNDR, near-Nyquist sine at -0.5 dBFS, after trim, with mismatch
     - 59.2
     - 60.1
     - 60.7
     - dB
     - model (ff_hot, ss_cold, tt)
   * - SFDR of the same sine
     - 73.2
     - 78.3
     - 79.8
     - dB
     - model (ff_hot, ss_cold, tt)
   * - DNL at the trim procedure's code
     - 0.141
     - 0.172
     - 0.203
     - LSB
     - model, nominal devices (ff_hot, ss_cold, tt)
   * - 32-code boundary step error, trimmed
     - 0.0843
     - 0.0843
     - 0.101
     - LSB
     - extracted array with drivers (ff_hot, ss_cold, tt)
   * - 32-code boundary step error, trim code 8
     - 0.0843
     - 0.0843
     - 0.21
     - LSB
     - extracted array with drivers (ff_hot, ss_cold, tt)
   * - MSB-level INL with mismatch
     - 0.0954
     - 0.159
     - 0.285
     - LSB
     - transistors, extracted array (ff_hot, ss_cold, tt)
   * - Sampling error after a full-scale step through 1 kOhm
     - 0.0185
     - 0.0185
     - 0.14
     - LSB
     - transistors, extracted array (ff_hot, ss_cold, tt)
   * - Comparator input-referred noise (estimate from .noise)
     - 0.147
     - 0.231
     - 0.335
     - mV rms
     - schematic (ff_hot, ss_cold, tt)
   * - Comparator offset, sigma of 8 samples
     - 1.71
     - 6.48
     - 13.6
     - mV
     - schematic (ff_hot, ss_cold, tt)
   * - Delay from the sampling instant to the plates cut
     - 1.13
     - 1.44
     - 2.09
     - ns
     - whole macro (ff_hot, ss_cold, tt)
   * - Smallest Vgs of the sampling switch at a sampling instant, over the supply
     - 0.926
     - 0.944
     - 0.947
     - 
     - whole macro (ff_hot, ss_cold, tt)
   * - First code after power-up and a 100 us reset, error
     - 0
     - 0
     - 0
     - LSB
     - whole macro (ff_hot, ss_cold, tt)
   * - THD of the sampled charge, 46.875 kHz sine
     - -99.6
     - -99.1
     - -81.5
     - dB
     - front end on transistors, extracted array (ff_hot, ss_cold, tt)
   * - Offset error of the held charge (positive reads low), first trial near mid-scale
     - 0.0335
     - 0.138
     - 0.172
     - LSB
     - sar_analog on transistors, extracted array (ff_hot, ss_cold, tt)
   * - Code error for full-scale steps 1 ns and 5 ns after the sampling instant
     - 0
     - 0
     - 0
     - LSB
     - whole macro (ff_hot, ss_cold, tt)
   * - Analog power at 100 kS/s, reference excluded
     - 
     - 2.38
     - 
     - uW
     - whole macro (tt)
   * - Controller power from OpenSTA at the same run's activity
     - 
     - 1.48
     - 
     - uW
     - synthesised controller (tt)
   * - Largest device voltage over the supply (not met, limit 0.1 V)
     - 0.233
     - 0.233
     - 0.236
     - V
     - whole macro (ff_hot, ss_cold, tt)
   * - Largest forward bias of a junction (not met at ss_cold and ff_hot, limit 0.3 V)
     - 0.259
     - 0.259
     - 0.377
     - V
     - whole macro (ff_hot, ss_cold, tt)
