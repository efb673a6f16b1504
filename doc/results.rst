Results
=======

Every figure here is from the schematic netlist with its estimated wire loads, made by
``signoff run signoff/ellna.toml`` on the sources committed with this file. No block is
drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not
built yet. The trim bench picks its code with the production procedure, so the
figures after trim are at the code given in the first row.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - ff_1v98_85
   * - Picked code
     - 1 to 14
     - 4
     - 5
     - 6
     - 3
     - 9
   * - S21 at 1.5 GHz, code 8 (dB)
     - none
     - 14.30
     - 13.95
     - 13.63
     - 14.49
     - 12.81
   * - S21 at 1.5 GHz after trim (dB)
     - 12.25 to 13.75
     - 12.99
     - 12.93
     - 13.05
     - 12.95
     - 12.98
   * - S21 minimum, 0.4 to 2.5 GHz (dB)
     - 11 or more
     - 12.74
     - 12.79
     - 12.56
     - 12.58
     - 12.72
   * - Flatness, half of peak to peak (dB)
     - 1.5 or less
     - 0.20
     - 0.07
     - 0.27
     - 0.40
     - 0.23
   * - S11 maximum (dB)
     - -8 or less
     - -12.2
     - -9.0
     - -8.3
     - -13.1
     - -12.5
   * - S11 at 0.4 GHz (dB)
     - none
     - -15.6
     - -17.2
     - -17.9
     - -13.1
     - -13.9
   * - S21 droop from 1.5 to 0.4 GHz (dB)
     - none
     - 0.25
     - 0.14
     - -0.01
     - 0.36
     - 0.26
   * - S22 maximum (dB)
     - -10 or less (stretch)
     - -13.1
     - -13.0
     - -12.6
     - -11.8
     - -13.0
   * - NF maximum (dB)
     - 4.5 or less
     - 4.12
     - 3.67
     - **4.78**
     - 3.85
     - **4.59**
   * - NF at 1.5 GHz (dB)
     - none
     - 3.74
     - 3.37
     - 4.33
     - 3.13
     - 4.10
   * - Tone gain from power-up (dB)
     - 11 or more
     - 12.96
     - 12.88
     - 13.01
     - 12.93
     - 12.96
   * - mu minimum, every code
     - 1 or more
     - 1.028
     - 1.037
     - 1.039
     - 1.017
     - 1.021
   * - Bias settling (us)
     - 10 or less
     - 2.48
     - 3.59
     - 2.84
     - 1.84
     - 1.48
   * - Least VDS - VDSAT (V)
     - 0.1 or more
     - 0.20
     - 0.18
     - 0.11
     - 0.22
     - 0.12
   * - Supply current, PD high (uA)
     - 10 or less
     - 1.7
     - 1.5
     - 2.2
     - 1.3
     - 2.1

The supply current at tt_1v80_27 and code 8 is 18.7 mA (limit 23 mA). At ff, 85 C and
1.62 V the least VDS - VDSAT is 0.14 V, set by the buffer sink M6. NF misses its limit
at the two hot corners, where every device's noise rises with temperature while the
constant-gm bias holds gm.

With the 8 mismatch samples at each corner, S21 at 1.5 GHz after trim lies between
12.84 and 13.20 dB. The picked codes run from 3 to 12, except one sample at
ss_1v62_m40 whose unit current is 20% low and which needs code 15, one past the
project's reach row.

Noise shares
------------

Shares of the output noise power at 1.5 GHz, as printed by the trim bench at the
picked code.

.. list-table::
   :header-rows: 1

   * - Source
     - tt_1v80_27 (%)
     - ss_1v62_85 (%)
   * - 50 ohm source at 290 K
     - 42.2
     - 36.9
   * - M1
     - 26.1
     - 31.7
   * - Rf
     - 9.6
     - 9.0
   * - RL1
     - 1.7
     - 1.9
   * - rest of stage 1
     - 0.9
     - 1.0
   * - Stage 2 and coil
     - 11.5
     - 12.0
   * - Buffer
     - 8.0
     - 7.4

Stage gains
-----------

Gains at 1.5 GHz and code 8, read from AC runs of the whole amplifier in the trim
bench's fixture: stage 1 from RFIN to D1, stage 2 from D1 to D2, and the buffer from
D2 to RFOUT into 50 ohm with 150 fF of pad. These runs were made once while sizing,
outside CI.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - ff_1v98_85
   * - Stage 1 (dB)
     - 16.2
     - 15.4
     - 15.7
     - 15.8
     - 15.5
   * - Stage 2 (dB)
     - 5.9
     - 5.6
     - 5.7
     - 6.4
     - 5.8
   * - Buffer (dB)
     - -7.9
     - -8.0
     - -8.8
     - -7.0
     - -8.2

The buffer leaves its -7.5 to -8.5 dB budget at ss_1v62_85 and ff_1v98_m40, because
1/(gm5 + gmb5) follows the process while the 50 ohm load does not.

Trial of the ringing checks
---------------------------

A trial copy of the project had a 1 pF capacitor added from RFOUT back to RFIN in
the top cell, which closes a loop of about 13 dB around the whole amplifier. At
tt_1v80_27 the stability bench printed no mu_min, because the kicks into D1, D2 and
G3 still rang after 20 ns. With 0.3 pF it printed mu_min of -0.90. With 1 pF the
function bench still printed 13.8 dB, because the loop did not oscillate from
power-up. With 3 pF the circuit oscillated, and the function bench's tone run did not
finish within the 15 minutes that the bench then allowed, so it gave no gain. Trials that added gate inductance and source capacitance inside the buffer
alone brought mu down to 0.24 but did not ring, so the recorded trial acts on the
top cell, not on the buffer alone.
