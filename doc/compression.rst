Compression and reverse isolation
=================================

This record was written by ``python -m ellna.records compression`` on commit 25cdf14, from
``signoff sim runs/datasheet.toml compression --corner CORNER`` at each corner, with ellna_lna1 from its extraction and the other blocks
from their schematics. After the production trim, one tone at 1.5 GHz is stepped from the
started bias through -40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10 dBm until the gain has fallen 1 dB, and the gain
at each power is fitted over 20 periods after a 25 ns lead, with the harmonics
up to the 7th. The input 1 dB compression point is where the gain has fallen 1 dB
below its value at -40 dBm, interpolated between the two powers around it. The transient
is too short for the bias loops, which settle in microseconds, to follow a strong tone, so
the figure is that of the signal path at its quiescent bias. S12 comes from the band run
at the same code, with the 150 fF pads at both ports.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Small-signal gain (dB)
     - Input P1dB (dBm)
     - Output P1dB (dBm)
     - S12 at 1.5 GHz (dB)
     - Largest S12, 0.4 to 2.5 GHz (dB)
   * - ff_1v98_85
     - 13
     - 12.99
     - -20.4
     - -8.5
     - -47.9
     - -40.1
   * - ff_1v98_m40
     - 11
     - 12.97
     - -19.4
     - -7.4
     - -47.5
     - -39.5
   * - ss_1v62_85
     - 4
     - 13.13
     - -21.5
     - -9.4
     - -49.3
     - -42.8
   * - ss_1v62_m40
     - 5
     - 13.13
     - -20.4
     - -8.2
     - -48.7
     - -42.0
   * - tt_1v80_27
     - 5
     - 12.95
     - -20.5
     - -8.6
     - -48.3
     - -41.2
