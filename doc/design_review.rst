Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below names its failing case, the fix taken into the plan and the bench or run
that shows it. The second group came from a later reading of the plan and the
specification. Where a finding needs a part that is not built yet, it is listed in
the pending list under the same name.

.. list-table::
   :header-rows: 1
   :widths: 8 28 10 27 27

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR1 headroom corner
     - The drops across RL1 and RL2 scale as 1/(mu R), so a stage sized at ss_1v62_m40
       has its cascode in triode at ss_1v62_85.
     - Risks S21, S11 and function
     - IR-drop nodes sized at the hot low-supply corners, stacks at ss_1v62_m40.
     - Headroom bench at all five corners, codes 8 and 15, held to the project row
       ``headroom_margin`` (0.1 V). Runs in CI.
   * - DR2 trim range lopsided
     - With a base leg of 7 units the trim reaches further down than up, and the hot
       corners need the upward side.
     - Blocks S21 at 1.5 GHz at the hot corners
     - Stage 2 at L=0.18 so the gain keeps rising with current, typical placed near
       code 4 to 5, core pair from the 0.15 um unit finger.
     - The trim bench prints the picked code, held from 1 to 14 by the project row
       ``trim_reach`` with the 8 mismatch samples. Runs in CI. One sample at
       ss_1v62_m40 needs code 15 (see the pending list).
   * - DR3 buffer gain and gate bias
     - Body effect gives a 50 ohm follower -7.6 to -8.1 dB, and a PMOS-fed replica for
       G3 leaves the mirror no headroom at 1.62 V.
     - Risks S21 and S22
     - Buffer budgeted at -7.5 to -8.5 dB, sink from an NMOS mirror, G3 biased from VDD
       through Rg3.
     - Buffer gain into 50 ohm at every corner recorded in Results, section Stage
       gains (run once, outside CI). Mirror margins in the headroom bench, which runs
       in CI. The buffer leaves its budget at ss_1v62_85 and ff_1v98_m40.
   * - DR4 noise figure definition
     - The instance parameter temp on the source resistor does not give 290 K, and the
       50 ohm load adds noise of its own.
     - False fail or pass of NF
     - Source held at 290 K with dtemp, load with noisy=0.
     - ``tests/test_noise.py``: a matched 6 dB pad at -40 C, 16.85 C and 85 C reads
       1 + (L - 1) T / 290 within 0.05 dB. Runs in CI.
   * - DR5 noise budget
     - With stage 1 at 10 to 12 dB the noise of Rf alone puts NF near 5 dB at
       ss_1v62_85.
     - Risks NF
     - Stage 1 at 15.4 to 16.2 dB to D1, stage 2 widened for gm.
     - The trim bench prints the noise shares of M1, Rf, RL1, stage 2 and the buffer at
       every corner. Recorded in Results. NF is still missed at
       ss_1v62_85 and ff_1v98_85.
   * - DR6 linearity corner
     - Currents at ss_1v62_m40 are 0.6 times typical, costing about 2 dB of IIP3.
     - Risks IIP3
     - IIP3 budget held at ss_1v62_m40.
     - Model IIP3 at every corner and transistor two-tone at typical. Not built yet.
   * - DR7 coupling capacitors
     - 15 pF couplings put the corner at 106 MHz and S11 near -9 dB at 0.4 GHz.
     - Costs margin on S11 and flatness
     - Cin and Cout at 40 pF, bottom plates in the wire loads.
     - The trim bench prints S11 and the S21 droop at 0.4 GHz at every corner,
       ff_1v98_m40 included. Runs in CI.
   * - DR8 extracted rows
     - Without its layout key the rows that the specification judges on the extracted
       core run on the schematic.
     - Blocks S21, flatness and S11 as specified
     - Layout key once ellna_lna1 is drawn, pending row until then.
     - Not built yet. The four rows are listed as judged on the schematic.
   * - DR9 oscillation unseen
     - An AC sweep cannot show a circuit that rings, and a 1.5 GHz sine fit can pass on
       one that does.
     - Risks stability and function
     - Stability bench adds a 1 mA, 1 ns kick into D1, D2 and G3 at codes 0, 8 and 15,
       and the function bench gives no gain on a poor fit.
     - Runs in CI. A trial that makes the amplifier ring, and what both benches
       printed, is recorded in Results, section Trial of the ringing checks.
   * - R1 power-down unchecked
     - If the starter fought the PD switch, the mirrors would stay partly on while idd
       (measured with PD low) and startup both passed.
     - Required pin does not work
     - The starter is cut by PD and held low. A project row limits the PD-high current.
     - Project row ``power_down_current`` (10 uA) on the current bench at every corner.
       The startup bench gives no settling time unless the current fell below that
       limit during its PD pulse. Runs in CI.
   * - R2 IR drop at fast and hot
     - Fast silicon at 85 C and 1.62 V draws about 1.45 times the typical current with
       low resistors, and no locked corner covers it.
     - Risks the cascode and M3 headroom
     - RL1 sized with the headroom bench at that crossing.
     - Project row ``headroom_fast_low_supply``: headroom bench at ff, 85 C and 1.62 V.
       Runs in CI.
