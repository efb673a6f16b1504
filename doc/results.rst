Results
=======

The corner figures here come from ``signoff run signoff/ellna.toml`` on commit 2a99370,
with ellna_lna1 simulated from its extracted layout (Magic, capacitance only) and the
other blocks from their schematics with estimated wire loads. signoff's tables call
every row "met on the schematic" and name the netlist "schematic"; the run logs name
the blocks that came from schematics, and ellna_lna1 is not among them. No figure here
comes from the Verilog-A model, whose figures at every corner are in the datasheet and
in the Third-order intercept record. The trim bench picks its code with
the production procedure, so the figures after trim are at the code in the first row.

Corners
-------

Figures in bold miss their limit.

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
     - 4
     - 8
     - 10
   * - S21 at 1.5 GHz, code 8 (dB)
     - none
     - 13.98
     - 14.08
     - 14.17
     - 13.01
     - 12.55
   * - S21 at 1.5 GHz after trim (dB)
     - 12.25 to 13.75
     - 12.88
     - 13.16
     - 13.05
     - 13.01
     - 12.93
   * - S21 minimum, 0.4 to 2.5 GHz (dB)
     - 11 or more
     - 12.40
     - 12.76
     - 12.76
     - 12.41
     - 12.43
   * - Flatness, half of peak to peak (dB)
     - 1.5 or less
     - 0.50
     - 0.33
     - 0.18
     - 0.74
     - 0.58
   * - S11 maximum (dB)
     - -8 or less
     - -11.7
     - -11.0
     - -9.9
     - -9.8
     - -10.7
   * - S11 at 0.4 GHz (dB)
     - none
     - -11.7
     - -13.2
     - -14.1
     - -9.8
     - -10.7
   * - S21 droop from 1.5 to 0.4 GHz (dB)
     - none
     - 0.47
     - 0.40
     - 0.29
     - 0.61
     - 0.51
   * - S22 maximum (dB)
     - -10 or less (stretch)
     - -11.0
     - -11.3
     - -11.9
     - **-8.6**
     - -10.2
   * - NF maximum (dB)
     - 4.5 or less
     - 3.72
     - 3.16
     - 4.41
     - 3.40
     - 4.27
   * - NF at 1.5 GHz (dB)
     - none
     - 3.43
     - 2.86
     - 3.95
     - 2.83
     - 3.91
   * - S21 drift over 1.62 to 1.98 V (dB)
     - 0.4 or less (project)
     - 0.39
     - **0.51**
     - **0.95**
     - **0.79**
     - **1.23**
   * - Tone gain from power-up (dB)
     - 11 or more
     - 12.86
     - 13.16
     - 13.03
     - 13.00
     - 12.91
   * - mu minimum, every code
     - 1 or more
     - 1.020
     - 1.026
     - 1.028
     - 1.012
     - 1.015
   * - Bias settling (us)
     - 10 or less
     - 6.21
     - 7.50
     - 8.34
     - 4.62
     - 4.70
   * - Least VDS - VDSAT (V)
     - 0.1 or more (project)
     - 0.197
     - 0.133
     - 0.140
     - 0.237
     - 0.161
   * - Supply current, PD high (uA)
     - 10 or less (project)
     - 1.4
     - 1.2
     - 1.8
     - 1.1
     - 1.7

The supply current at tt_1v80_27 and code 8 is 22.2 mA (limit 23 mA). At ff, 85 C and
1.62 V the least VDS - VDSAT is 0.125 V, set by the cascode M2. S22 misses its stretch
goal at ff_1v98_m40. The supply drift, a project row, is met only at typical; it is in
the pending list with its attempts.

With the 8 mismatch samples at each corner, S21 at 1.5 GHz after trim lies between
12.87 and 13.18 dB, and the picked codes run from 3 to 13 (tt_1v80_27 3 to 7,
ss_1v62_m40 3 to 7, ss_1v62_85 3 to 7, ff_1v98_m40 6 to 10, ff_1v98_85 9 to 13).

The unit current of the bias is 81.85 uA at 1.62 V and 83.33 uA at 1.98 V at typical
(1.8%), from 15 us transients of the whole amplifier at code 8:
``signoff sim runs/diagnostics.toml bias_supply --corner tt_1v80_27``, outside CI.

Noise shares
------------

Shares of the output noise power at 1.5 GHz, as printed by the trim bench at the
picked code in the same run, on the extracted input stage.

.. list-table::
   :header-rows: 1

   * - Source
     - tt_1v80_27 (%)
     - ss_1v62_85 (%)
   * - 50 ohm source at 290 K
     - 45.4
     - 40.3
   * - M1
     - 22.8
     - 28.0
   * - Rf
     - 9.5
     - 9.0
   * - RL1
     - 1.3
     - 1.5
   * - Bleed resistor
     - 0.5
     - 0.6
   * - rest of stage 1
     - 1.6
     - 1.8
   * - Stage 2 and coil
     - 12.1
     - 12.4
   * - Buffer
     - 6.7
     - 6.5

Stage gains
-----------

Gains at 1.5 GHz and code 8 from AC runs of the whole amplifier in the bench fixture,
with ellna_lna1 extracted: stage 1 from RFIN to D1, stage 2 from D1 to D2, and the
buffer from D2 to RFOUT into 50 ohm with 150 fF of pad. They come from
``signoff sim runs/diagnostics.toml stage_gains`` on commit ced68bf's netlists, at the
five corners, outside CI.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - ff_1v98_85
   * - Stage 1 (dB)
     - 18.59
     - 18.97
     - 18.85
     - 17.70
     - 17.36
   * - Stage 2 (dB)
     - 1.61
     - 1.05
     - 1.63
     - 1.29
     - 1.64
   * - Buffer (dB)
     - -5.76
     - -5.76
     - -6.35
     - -5.26
     - -5.80
   * - V(D1) (V)
     - 0.94
     - 0.94
     - 0.77
     - 1.07
     - 0.94
   * - V(S2) (V)
     - 0.28
     - 0.25
     - 0.31
     - 0.25
     - 0.31

Crossings
---------

``make crossings JOBS=3`` ran every bench once at each of the nine crossings of
``runs/crossings.toml`` on commit 3a770ea, with ellna_lna1 extracted. The IB2 base leg
had 12 units then; with 13 units each picked code is about one lower, and the code-8
figures are those of code 9 then. It exits 1,
because at every crossing at least one row is missed, if only a row that the
specification sets at typical alone (idd, nf_typical). Its startup run at ff, low R,
85 C and 1.62 V gave no figure: the supply ramp left the bias core at 23 uA with VNC
starved. The starter was mended (Design failures, section Bias loop details), and the
startup bench was rerun at all nine crossings on commit 7fa7fff with
``signoff sim runs/crossings.toml startup --corner NAME``; that row below comes from
those runs. The sense change does not move the started operating point, so the other
rows were not rerun. Figures in bold miss a limit of the specification or of the
project.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_lowrc_1v62_85
     - ss_lowrc_1v62_m40
     - ss_highrc_1v98_m40
     - ss_lowrc_1v98_m40
     - ff_highrc_1v98_m40
     - ff_highrc_1v62_85
     - ff_lowrc_1v62_85
     - fs_1v62_m40
     - sf_1v62_85
   * - Picked code
     - **15**
     - 13
     - 4
     - 10
     - 4
     - 6
     - **15**
     - 7
     - 7
   * - S21 at 1.5 GHz, code 8 (dB)
     - 9.10
     - 11.89
     - 14.22
     - 12.49
     - 14.38
     - 13.71
     - 11.10
     - 13.37
     - 13.22
   * - S21 at 1.5 GHz after trim (dB)
     - **10.18**
     - 12.96
     - 12.85
     - 12.96
     - 12.92
     - 13.12
     - 12.30
     - 13.07
     - 12.97
   * - S21 minimum (dB)
     - **9.97**
     - 12.28
     - 12.44
     - 12.28
     - 12.55
     - 12.95
     - 11.88
     - 12.57
     - 12.56
   * - Flatness (dB)
     - 0.15
     - 0.81
     - 0.31
     - 0.83
     - 0.28
     - 0.09
     - 0.46
     - 0.53
     - 0.38
   * - S11 maximum (dB)
     - -9.2
     - -9.7
     - -10.4
     - -9.5
     - -9.8
     - -8.6
     - -10.4
     - -11.6
     - -11.5
   * - NF maximum (dB)
     - **4.80**
     - 3.29
     - 3.20
     - 3.31
     - 3.26
     - **4.52**
     - 4.41
     - 3.18
     - 4.28
   * - S22 maximum (dB)
     - -9.6
     - -9.8
     - -11.5
     - -10.0
     - -9.9
     - -11.4
     - -9.9
     - -10.2
     - -11.3
   * - S21 drift over supply (dB)
     - 3.20
     - 0.60
     - 0.42
     - 0.60
     - 0.69
     - 0.98
     - 1.25
     - 0.60
     - 0.86
   * - Tone gain from power-up (dB)
     - 10.16
     - 12.92
     - 12.87
     - 12.93
     - 12.99
     - 13.11
     - 12.27
     - 13.06
     - 12.94
   * - mu minimum
     - 1.014
     - 1.014
     - 1.026
     - 1.014
     - 1.022
     - 1.025
     - 1.014
     - 1.018
     - 1.020
   * - Bias settling (us), after the starter fix
     - 4.42
     - 4.68
     - 8.06
     - 4.55
     - 8.17
     - 7.74
     - 4.58
     - 5.99
     - 6.49
   * - Least VDS - VDSAT (V)
     - **-0.007**
     - 0.115
     - 0.159
     - 0.142
     - 0.242
     - 0.152
     - 0.125
     - 0.188
     - 0.147
   * - Supply current, code 8 (mA)
     - 29.7
     - 23.4
     - 16.6
     - 24.5
     - 16.4
     - 20.0
     - 28.8
     - 18.9
     - 23.6

At ss, low R and C, 85 C and 1.62 V, M1 carries 40% more current than at typical and
RL1 takes all of the excess, since the bleed follows VDD/R; M2 runs in triode, stage 1
loses 4 dB and the trim cannot reach the window. At ff, high R, 85 C and 1.62 V the
noise figure is 0.02 dB over its limit. Both are in the pending list. Over the corners
and crossings the untrimmed S21 at code 8 spans 9.10 to 14.38 dB.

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
