.. This file is written by python -m ellna.datasheet; do not edit it by hand.

The tables below come from ``make datasheet`` on commit 3950972, which runs each bench at
every corner with ``signoff sim``. Transistor figures simulate ellna_lna1 from its
extraction and the other blocks from their schematics. Model figures come from the
Verilog-A model fitted at each corner.

Rows at every corner
--------------------

Where a row has mismatch samples, the worst of its 8 samples follows the nominal figure,
or their range where the row is bounded on both sides.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - ff_1v98_85
     - Source
     - Status
   * - S21 over 0.4 to 2.5 GHz after trim
     - at least 11
     - dB
     - 12.41
     - 12.54
     - 12.68
     - 12.30
     - 12.37
     - transistors, ellna_lna1 extracted
     - met
   * - Gain flatness over 0.4 to 2.5 GHz after trim, half of peak to peak
     - at most 1.5
     - dB
     - 0.66
     - 0.52
     - 0.38
     - 0.85
     - 0.74
     - transistors, ellna_lna1 extracted
     - met
   * - S21 at 1.5 GHz after trim
     - at least 12.25, at most 13.75
     - dB
     - 12.98
     - 13.05
     - 13.13
     - 12.96
     - 12.97
     - transistors, ellna_lna1 extracted
     - met
   * - S21 at 1.5 GHz at mid code 8, before trim
     - none (stretch)
     - dB
     - 13.68
     - 14.00
     - 14.16
     - 12.29
     - 12.19
     - transistors, ellna_lna1 extracted
     - no limit
   * - S11 over 0.4 to 2.5 GHz after trim
     - at most -8
     - dB
     - -11.78
     - -11.91
     - -10.41
     - -10.12
     - -10.86
     - transistors, ellna_lna1 extracted
     - met
   * - Noise figure over 0.4 to 2.5 GHz from .noise after trim, 290 K source
     - at most 4.5
     - dB
     - 3.78
     - 3.21
     - 4.45
     - 3.26
     - 4.25
     - transistors, ellna_lna1 extracted
     - met
   * - Noise figure over 0.4 to 2.5 GHz at typical after trim
     - at most 3.5 (stretch)
     - dB
     - 3.78
     - 
     - 
     - 
     - 
     - transistors, ellna_lna1 extracted
     - missed at tt_1v80_27 (stretch)
   * - S22 over 0.4 to 2.5 GHz after trim
     - at most -10 (stretch)
     - dB
     - -9.91
     - -10.06
     - -11.25
     - -8.29
     - -9.55
     - transistors, ellna_lna1 extracted
     - missed at ff_1v98_85, ff_1v98_m40, tt_1v80_27 (stretch)
   * - S21 at 1.5 GHz after trim, with mismatch
     - at least 12.25, at most 13.75
     - dB
     - samples 12.91 to 13.13
     - samples 12.86 to 13.15
     - samples 12.89 to 13.15
     - samples 12.92 to 13.10
     - samples 12.99 to 13.08
     - transistors, ellna_lna1 extracted
     - met
   * - Supply current at mid code 8, from a transient
     - at most 23
     - mA
     - 22.41
     - 
     - 
     - 
     - 
     - transistors, ellna_lna1 extracted
     - missed at tt_1v80_27 code=15.0
   * - Trimmed gain of a 1.5 GHz tone from power-up, transient, typical
     - at least 11
     - dB
     - 12.92
     - 
     - 
     - 
     - 
     - transistors, ellna_lna1 extracted
     - met
   * - Trimmed gain of a 1.5 GHz tone from power-up, transient
     - at least 11
     - dB
     - 12.92
     - 13.11
     - 13.10
     - 12.94
     - 12.95
     - transistors, ellna_lna1 extracted
     - met
   * - Edwards-Sinsky mu factor, 10 MHz to 20 GHz, at every trim code
     - at least 1
     - 
     - 1.018
     - 1.023
     - 1.026
     - 1.012
     - 1.014
     - transistors, ellna_lna1 extracted
     - met
   * - Bias settling after a 20 us supply ramp and after power-down release
     - at most 10
     - us
     - 5.82
     - 8.66
     - 7.52
     - 4.16
     - 2.87
     - transistors, ellna_lna1 extracted
     - met
   * - IIP3 at 1.5 GHz after trim, two-tone on the model
     - at least -14
     - dBm
     - -11.69
     - -10.76
     - -12.34
     - -10.95
     - -11.28
     - model
     - met
   * - Model against transistors, S21 at 1.5 GHz after trim
     - at most 0.5
     - dB
     - 0.0084
     - 0.0042
     - 0.0044
     - 0.0050
     - 0.0011
     - model
     - met
   * - Least VDS - VDSAT over M1, M2, M3, M6 and every mirror output, codes 8 and 15
     - at least 0.1
     - V
     - 0.15
     - 0.13
     - 0.14
     - 0.15
     - 0.15
     - transistors, ellna_lna1 extracted
     - met
   * - Headroom margin at fast process, 85 C and 1.62 V, where constant gm makes the IR drops largest
     - at least 0.1
     - V
     - 
     - 
     - 
     - 
     - 0.14
     - transistors, ellna_lna1 extracted
     - met
   * - Least voltage of the bleed gate PG, codes 8 and 15, where the bleed is largest
     - at least 0.15
     - V
     - 
     - 
     - 0.50
     - 
     - 0.60
     - transistors, ellna_lna1 extracted
     - met
   * - VSD - VDSAT of a probe finger of the bleed pfet, codes 8 and 15, where the bleed is largest
     - at least 0.1
     - V
     - 
     - 
     - 0.87
     - 
     - 0.78
     - transistors, ellna_lna1 extracted
     - met
   * - Picked trim code, with a code to spare at each end
     - at least 1, at most 14
     - code
     - samples 1 to 6
     - samples 0 to 6
     - samples 0 to 4
     - samples 6 to 12
     - samples 8 to 14
     - transistors, ellna_lna1 extracted
     - missed at ss_1v62_85 sample 4, ss_1v62_m40 sample 4
   * - Largest move of S21 at 1.5 GHz over 1.62, 1.80 and 1.98 V at the code picked at the corner's supply
     - at most 0.4
     - dB
     - 0.34
     - 0.74
     - 0.69
     - 0.68
     - 0.75
     - transistors, ellna_lna1 extracted
     - missed at ff_1v98_85, ff_1v98_m40, ss_1v62_85, ss_1v62_m40
   * - Phase margin of the regulated bleed's loop at its unity crossing, mid code
     - at least 45
     - deg
     - 57.71
     - 57.26
     - 56.69
     - 60.74
     - 74.29
     - transistors, ellna_lna1 extracted
     - met
   * - S21 at 1.5 GHz at the corner, at the code picked on the tester at 27 C and 1.8 V, with mismatch
     - at least 12.25, at most 13.75
     - dB
     - samples 12.91 to 13.13
     - samples 12.42 to 12.92
     - samples 12.67 to 12.97
     - samples 13.46 to 13.61
     - samples 13.02 to 13.15
     - transistors, ellna_lna1 extracted
     - met
   * - Least S21 over the band at the corner, at the code picked on the tester at 27 C and 1.8 V, with mismatch
     - at least 11
     - dB
     - samples 12.36
     - samples 11.93
     - samples 12.24
     - samples 12.78
     - samples 12.41
     - transistors, ellna_lna1 extracted
     - met
   * - Supply current with PD high
     - at most 10
     - uA
     - 1.48
     - 1.27
     - 1.89
     - 1.12
     - 1.79
     - transistors, ellna_lna1 extracted
     - met

Adjacent trim codes lie at most 0.45 dB apart, at ss_1v62_m40.

Supply current
--------------

Supply current from a transient at each code, and with PD high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mA)
     - Code 8 (mA)
     - Code 15 (mA)
     - PD high (uA)
   * - tt_1v80_27
     - 21.59
     - 22.41
     - 23.12
     - 1.48
   * - ss_1v62_m40
     - 15.41
     - 15.96
     - 16.44
     - 1.27
   * - ss_1v62_85
     - 20.38
     - 21.16
     - 21.82
     - 1.89
   * - ff_1v98_m40
     - 22.06
     - 22.86
     - 23.56
     - 1.12
   * - ff_1v98_85
     - 30.24
     - 31.40
     - 32.40
     - 1.95

Trimmed once, used over the range
---------------------------------

S21 at 1.5 GHz of a part trimmed at 27 C and 1.8 V at each process corner (resistors
and capacitors high at ss and low at ff), then read at -40, 27 and 85 C and at 1.62,
1.80 and 1.98 V with the code left as picked.

.. list-table::
   :header-rows: 1

   * - Trimmed at
     - Code
     - Read at (C)
     - 1.62 V (dB)
     - 1.80 V (dB)
     - 1.98 V (dB)
   * - tt_1v80_27
     - 5
     - -40
     - 12.59
     - 12.83
     - 13.15
   * - tt_1v80_27
     - 5
     - 27
     - 12.64
     - 12.98
     - 13.19
   * - tt_1v80_27
     - 5
     - 85
     - 12.67
     - 13.00
     - 13.29
   * - ss_1v80_27
     - 3
     - -40
     - 12.42
     - 12.73
     - 12.87
   * - ss_1v80_27
     - 3
     - 27
     - 12.68
     - 12.92
     - 13.20
   * - ss_1v80_27
     - 3
     - 85
     - 12.83
     - 13.11
     - 13.50
   * - ff_1v80_27
     - 14
     - -40
     - 12.83
     - 13.22
     - 13.52
   * - ff_1v80_27
     - 14
     - 27
     - 12.59
     - 12.97
     - 13.29
   * - ff_1v80_27
     - 14
     - 85
     - 12.33
     - 12.75
     - 13.11
   * - ss_lowrc_1v80_27
     - 14
     - -40
     - 13.10
     - 13.35
     - 13.67
   * - ss_lowrc_1v80_27
     - 14
     - 27
     - 12.68
     - 13.00
     - 13.31
   * - ss_lowrc_1v80_27
     - 14
     - 85
     - 12.23
     - 12.77
     - 13.08
   * - ff_highrc_1v80_27
     - 5
     - -40
     - 12.35
     - 12.69
     - 13.28
   * - ff_highrc_1v80_27
     - 5
     - 27
     - 12.69
     - 13.09
     - 13.46
   * - ff_highrc_1v80_27
     - 5
     - 85
     - 12.86
     - 13.25
     - 13.73
   * - fs_1v80_27
     - 5
     - -40
     - 12.63
     - 12.99
     - 13.25
   * - fs_1v80_27
     - 5
     - 27
     - 12.67
     - 12.94
     - 13.33
   * - fs_1v80_27
     - 5
     - 85
     - 12.79
     - 13.20
     - 13.60
   * - sf_1v80_27
     - 5
     - -40
     - 12.54
     - 12.84
     - 13.14
   * - sf_1v80_27
     - 5
     - 27
     - 12.58
     - 12.89
     - 13.13
   * - sf_1v80_27
     - 5
     - 85
     - 12.58
     - 12.90
     - 13.17

Settling and area
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias settling (us)
   * - tt_1v80_27
     - 5.8
   * - ss_1v62_m40
     - 8.7
   * - ss_1v62_85
     - 7.5
   * - ff_1v98_m40
     - 4.2
   * - ff_1v98_85
     - 2.9

The drawn core measures 203.5 by 184.0 um (37439 um2).
