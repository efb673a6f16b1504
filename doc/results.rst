Results
=======

Figures here come from ``signoff sim`` runs named in each section, with ellna_lna1
simulated from its extracted layout (Magic, capacitance only) and the other blocks from
their schematics with estimated wire loads. signoff's tables call every row "met on the
schematic" and name the netlist "schematic"; the run logs name the blocks that came
from schematics, and ellna_lna1 is not among them. No figure here comes from the
Verilog-A model. The trim bench picks its code with the production procedure.

Corners
-------

Every row at the five corners, with the 8 mismatch samples where a row has them, is in
the datasheet, section Performance, from ``make datasheet`` on commit 3950972 (the
regulated bleed, the low-threshold follower and the IB2 base leg at 14 units). The
corner table that stood here came from commit 2a99370, before those changes, and was
removed rather than kept beside newer figures. In that run the supply drift is met at
typical only (0.34 dB, limit 0.4 dB), the trim's code to spare is missed by one sample
at ss_1v62_m40 and ss_1v62_85 that picks code 0, S22 misses its stretch goal at
three corners, and the noise figure at typical its stretch goal of 3.5 dB (3.78 dB);
every other row is met. The supply current at tt_1v80_27 and code 8 is
22.4 mA (limit 23 mA).

Noise shares
------------

Shares of the output noise power at 1.5 GHz, as printed by the trim bench at the
picked code in the trim runs of ``make datasheet`` on commit 3950972, on the extracted
input stage.

.. list-table::
   :header-rows: 1

   * - Source
     - tt_1v80_27 (%)
     - ss_1v62_85 (%)
   * - 50 ohm source at 290 K
     - 45.0
     - 40.0
   * - M1
     - 23.2
     - 27.7
   * - Rf
     - 9.4
     - 8.7
   * - RL1
     - 1.3
     - 1.4
   * - Bleed pfet and Rdeg
     - 2.5
     - 2.9
   * - rest of stage 1
     - 1.6
     - 1.8
   * - Stage 2 and coil
     - 11.2
     - 11.3
   * - Buffer
     - 5.8
     - 6.1
   * - Bias and decoupling
     - 0.1
     - 0.0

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

``make crossings JOBS=2`` ran the trim, current, function, stability, startup, headroom
and loopgain benches once at each of the nine crossings of ``runs/crossings.toml`` on
commit 967051f's netlists (the regulated bleed, the low-threshold follower and the IB2
base leg at 14 units), with ellna_lna1 from its extraction and no mismatch samples. Its
tables are in ``build/crossings/tables.md``; the figures below are copied from them, and
the three figures of the tester's code from the trim runs' logs, since rows with samples
are left out of a run without them. It exits 1, because at every crossing a row is
missed. Rows that the specification sets at typical alone (nf_typical, function_tt) are
not shown, and the supply current is shown without its typical-only limit. Figures in
bold miss a limit of the specification or of the project.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_lowrc_1v62_85
     - ss_lowrc_1v62_m40
     - ss_highrc_1v98_m40
     - ss_lowrc_1v98_m40
     - ff_highrc_1v98_m40
     - ff_highrc_1v62_85
     - ff_lowrc_1v62_85
     - fs_1v62_m40
     - sf_1v62_85
   * - S21 at 1.5 GHz after trim (dB)
     - 12.25 to 13.75
     - 12.33
     - 12.95
     - 12.87
     - 12.90
     - 12.90
     - 13.14
     - 12.45
     - 12.95
     - 13.07
   * - Picked code
     - 1 to 14
     - **15**
     - 13
     - 3
     - 10
     - 4
     - 6
     - **15**
     - 6
     - 7
   * - S21 minimum, 0.4 to 2.5 GHz (dB)
     - 11 or more
     - 11.62
     - 12.18
     - 12.34
     - 12.13
     - 12.49
     - 12.89
     - 11.87
     - 12.36
     - 12.54
   * - Flatness, half of peak to peak (dB)
     - 1.5 or less
     - 0.87
     - 1.00
     - 0.55
     - 1.00
     - 0.40
     - 0.17
     - 0.69
     - 0.69
     - 0.59
   * - S11 maximum (dB)
     - -8 or less
     - -10.54
     - -9.67
     - -12.75
     - -9.45
     - -10.87
     - -8.73
     - -11.16
     - -11.60
     - -12.23
   * - S22 maximum, stretch (dB)
     - -10 or less
     - **-9.93**
     - **-8.91**
     - -10.04
     - **-9.01**
     - **-9.29**
     - -10.62
     - **-9.53**
     - **-9.11**
     - -10.62
   * - NF maximum (dB)
     - 4.5 or less
     - 4.29
     - 3.21
     - 3.17
     - 3.23
     - 3.21
     - **4.58**
     - 4.38
     - 3.11
     - 4.30
   * - S21 drift over 1.62 to 1.98 V, project (dB)
     - 0.4 or less
     - **0.86**
     - **0.45**
     - **0.45**
     - **0.46**
     - **0.92**
     - **0.87**
     - **0.77**
     - **0.68**
     - **0.58**
   * - S21 at 1.5 GHz, code 8 (dB)
     - none
     - 11.43
     - 12.08
     - 14.42
     - 12.54
     - 14.19
     - 13.65
     - 11.43
     - 13.48
     - 13.28
   * - Code picked on the tester at 27 C and 1.8 V
     - none
     - 14
     - 14
     - 3
     - 14
     - 5
     - 5
     - 14
     - 5
     - 5
   * - S21 at 1.5 GHz at the tester's code, project (dB)
     - 12.25 to 13.75
     - **12.23**
     - 13.10
     - 12.87
     - 13.67
     - 13.28
     - 12.86
     - 12.34
     - 12.63
     - 12.58
   * - S21 minimum at the tester's code, project (dB)
     - 11 or more
     - 11.53
     - 12.32
     - 12.34
     - 12.89
     - 12.88
     - 12.61
     - 11.76
     - 12.04
     - 12.06
   * - Tone gain from power-up (dB)
     - 11 or more
     - 12.28
     - 12.92
     - 13.03
     - 12.92
     - 12.96
     - 13.11
     - 12.41
     - 12.89
     - 13.02
   * - mu factor minimum
     - 1 or more
     - 1.015
     - 1.013
     - 1.023
     - 1.013
     - 1.021
     - 1.024
     - 1.014
     - 1.017
     - 1.019
   * - Bias settling (us)
     - 10 or less
     - 4.10
     - 4.69
     - 8.29
     - 4.49
     - 7.69
     - 6.38
     - 3.95
     - 6.37
     - 5.77
   * - Least VDS - VDSAT (V)
     - 0.1 or more
     - 0.111
     - 0.115
     - 0.150
     - 0.142
     - 0.142
     - 0.140
     - 0.141
     - 0.156
     - 0.143
   * - Bleed gate above VSS, project (V)
     - 0.15 or more
     - 0.373
     - 0.325
     - 0.419
     - 0.325
     - 0.657
     - 0.732
     - 0.602
     - 0.538
     - 0.495
   * - Bleed pfet VSD - VDSAT, project (V)
     - 0.1 or more
     - 0.742
     - 0.978
     - 1.074
     - 0.978
     - 1.124
     - 0.895
     - 0.785
     - 1.033
     - 0.866
   * - Bleed loop phase margin, project (deg)
     - 45 or more
     - 58.7
     - 57.9
     - 57.8
     - 57.5
     - 65.0
     - 59.6
     - 60.3
     - 57.6
     - 57.7
   * - Supply current, code 8 (mA)
     - 23 at typical only
     - 31.6
     - 23.9
     - 16.4
     - 24.6
     - 15.7
     - 20.7
     - 30.4
     - 19.1
     - 24.4
   * - Supply current, PD high (uA)
     - 10 or less
     - 1.52
     - 1.02
     - 1.36
     - 1.10
     - 1.40
     - 2.04
     - 1.66
     - 1.14
     - 1.77


The regulated bleed holds S2 at the replica node, so at ss, low R and C, 85 C and 1.62 V
V(D1) is 0.73 V rather than 0.50 V, every device keeps 0.11 V over VDSAT, and the trim
reaches 12.33 dB at 1.5 GHz where it reached 10.29 dB, but at code 15, one past the
project's reach, and a part trimmed on the tester reads 12.23 dB there. At ff, low R
and C, 85 C and 1.62 V the trim also needs code 15. At ff, high R and C, 85 C and
1.62 V the noise figure is 4.58 dB against 4.5 dB. The supply drift misses its project
row at every crossing, and S22 its stretch goal at six. The bleed loop keeps 57.5
degrees of phase margin or more, the bleed gate 0.32 V or more above VSS and the bleed
pfet 0.74 V or more over VDSAT. Over the crossings the untrimmed S21 at code 8 spans
11.43 to 14.42 dB. The open rows are in the pending list.

The bias settling row above is from the earlier starter. With the starter's level sense,
the startup bench with its 8 mismatch samples reads 4.03 us nominal and 4.27 us at worst
at ff, low R and C, 85 C and 1.62 V, and 6.36 us and 7.05 us at ff, high R and C, 85 C
and 1.62 V, the row startup_mismatch_crossings (``signoff sim runs/crossings.toml startup
--corner CORNER`` on commit fb8eab6).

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
