Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below names its failing case, the fix taken into the plan and the bench or run
that shows it. The second group came from a later reading of the plan and the
specification. DR10 to DR16 came from a review of the first circuit, DR17 to DR21
from a review of the plan as it was changed after them, and DR22 to DR26 from a review
of the plan for the crossings and the drawn macro, with DR27 to DR29 from the reruns that
went with it and DR30 from the startup bench run with mismatch; their status below is from
``signoff sim`` runs of today's netlist, with ellna_lna1 simulated from its extraction
unless the row says otherwise. Where a finding needs a part that is not built yet, or
is still missed, it is listed in the pending list.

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
       ``trim_reach`` with the 8 mismatch samples. Runs in CI. The samples picked
       codes 3 to 13 over the five corners on 3bfe1c6; with the regulated bleed they
       pick 0 to 14 (``make datasheet`` on 3950972), one sample at code 0 at
       ss_1v62_m40 and ss_1v62_85. Missed, in the pending list.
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
     - Model bench in CI at every corner, rows ``iip3`` and ``model_agreement``: the
       model reads -11.9 dBm at ss_1v62_m40, its worst corner, and -10.6 dBm at
       typical. ``make iip3`` records the transistor two-tone at tt_1v80_27 and
       ss_1v62_m40 (-10.6 and -11.8 dBm at -35 dBm a tone) in Third-order intercept.
       Met.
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
     - ellna_lna1 carries its layout key in the sign-off configuration, so every row
       runs on its extraction. Runs in CI. Met.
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
   * - DR10 unsettled operating point
     - The headroom bench read its transient at 6 us, while G1 settles through Rg1
       against Cin plus Cf times the stage gain; M2's true margin at ss_1v62_85 was
       0.081 V, not the 0.11 V printed.
     - Hid a missed project row
     - The headroom bench reads at 15 us and prints no figure unless V(G1) and V(D1)
       moved 1 mV or less over the last microsecond. Settling in the startup bench is
       when V(G1) and V(D1) are within 2 mV of their final values and the supply
       current within 1%. Cf was halved to 7.2 pF, which cut the settling at
       ss_1v62_m40 from 11.3 to 7.3 us. M1 and M2 of the drawn core are read through
       probe fingers that copy their terminal voltages.
     - Headroom and startup benches in CI. At ss_1v62_85 the transient margin is
       0.14045 V and a plain .op gives 0.140453 V (V(D1) 0.68008 and 0.68007 V), run
       once outside CI with a copy of the deck that replaces the transient by .op.
       Least margin 0.13 V or more at every corner. Met.
   * - DR11 slow transistors with low resistors
     - At ss, low R and C, 85 C and 1.62 V the trim picked code 15 for 9.79 dB, with
       M2 and M6 in triode, and RL1 carried 0.65 V at typical.
     - Blocks S21 at a crossing
     - Bleed resistor from VDD to S2 (about 160 ohm, 9 mA at typical), so RL1 carries
       only part of M1's current. VCAS lowered so that M2 and M1 share the room at
       ff, 85 C and 1.62 V.
     - Trim bench at the crossing through ``make crossings``. Open: RL1 carries
       0.70 V at typical, not 0.5 V, because the bleed follows VDD/R while M1 follows
       the bias and a larger bleed starves M2 at ff_1v98_m40. At the crossing the
       trim still picks code 15 for 10.29 dB; in the pending list with three
       attempts in Design failures, section Low-resistor crossings at 1.62 V.
   * - DR12 supply sensitivity of the bias
     - The unit current rose 28% from 1.62 to 1.98 V, and S21 at 1.5 GHz moved 2.5 dB
       at one code.
     - Blocks the trimmed window over supply
     - Beta multiplier with nmos cascodes (VNC) and self-cascoded pmos units, two
       1x fingers and sixteen 8x fingers over Rs, VP driven through a follower. The
       project row ``supply_drift`` (0.4 dB) reads S21 at 1.5 GHz at 1.62, 1.80 and
       1.98 V at the code picked at the corner's own supply.
     - Unit current 81.85 uA at 1.62 V and 83.33 uA at 1.98 V at typical (1.8%), from
       the bias_supply bench of ``runs/diagnostics.toml``, outside CI. ``supply_drift`` in CI: 0.39 dB at typical, met; 0.51 to
       1.23 dB at the other corners, missed, in the pending list with its attempts.
   * - DR13 noise after stage 1
     - Stage 2 and the buffer gave 19.5% of the output noise, and NF missed 4.5 dB at
       ss_1v62_85 (4.78) and ff_1v98_85 (4.59).
     - Blocked the nf row
     - Stage 1 given 7/6 of the unit current with the bleed carrying the extra, so
       gm1 rises without more drop across RL1; stage 2 at 40 fingers.
     - Trim bench in CI. NF 4.41 dB at ss_1v62_85 and 4.27 dB at ff_1v98_85 on the
       extracted core; the nf row is met at every corner. The 4.3 dB aim is missed at
       ss_1v62_85 by 0.11 dB.
   * - DR14 linearity margin
     - IIP3 on transistors was -11.3 dBm at typical and -13.7 dBm at ss_1v62_m40,
       1 dB from the limit.
     - Risks iip3
     - Two-tone measurement in ``ellna/iip3.py`` with its tests; record before and
       after the rework.
     - ``runs/twotone.toml``, outside CI, recorded before and after the rework in IIP3
       on transistors, and by ``make iip3`` on today's netlist in Third-order
       intercept: -11.8 dBm at ss_1v62_m40 and -35 dBm a tone, within the -12 dBm aim.
   * - DR15 match margin before extraction
     - S11 was -8.35 dB at ss_1v62_85 on the schematic, and the extracted core adds
       wiring at G1 and D1.
     - Risked s11 once drawn
     - Stage 2 held at 40 fingers to lighten D1, Cf halved, G1 wiring kept short.
     - Trim bench in CI on the extracted core: -9.7 dB or less at every locked
       corner, met. Crossings in Results: ff, high R, 85 C, 1.62 V reads -8.7 dB on
       the extracted core, which meets the row but not the -9 dB aim.
   * - DR16 mismatch of the unit current
     - One 1x finger in the bias core, and arrays written with m= that share one
       mismatch draw, sent one sample to code 15.
     - Blocked trim_reach
     - Two 1x fingers and sixteen 8x fingers, each its own instance; M3R five and M3
       forty instances. With M3 at m=40 the samples at ff_1v98_m40 picked codes 4 to
       15, and 7 to 12 with an instance a finger. The drawn M1 and M2 are extracted
       finger by finger.
     - ``trim_reach`` in CI with 8 samples: codes 3 to 13 over the five corners on
       3bfe1c6, met then; 0 to 14 with the regulated bleed on 3950972, which is the
       spread of the untrimmed gain rather than of one draw (DR2).
   * - DR17 trim range on a flat bias
     - Once the supply term of the bias is gone, the untrimmed S21 at code 8 spreads
       2.55 dB over the locked corners and 5.4 dB over the crossings.
     - Blocks trim_reach at the crossings
     - Stage 2 at 40 fingers near moderate inversion for a steeper trim, base leg
       sized last at 13 units with M3 at 8 times IB2.
     - Trim bench: code 8 spreads 12.55 to 14.17 dB over the locked corners, and
       adjacent codes lie at most 0.49 dB apart (``make datasheet`` on 3bfe1c6);
       12.19 to 14.16 dB with the regulated bleed (``make datasheet`` on 3950972).
       Over the corners and four crossings the spread is 5.6 dB, and the low-R
       crossings at 85 C and 1.62 V miss the window; in the pending list with three
       attempts.
   * - DR18 mirrors that follow VDD
     - M3's and M6's drains move with the supply while their diodes do not.
     - Blocks supply_drift
     - M3 under the cascode M4 from VCAS; M6 budgeted in the supply_drift row.
     - ``supply_drift`` in CI, as DR12.
   * - DR19 later-stage noise against current
     - Cutting the later stages' noise by gm3 alone needs more current than idd
       allows.
     - Contradicted the current budget
     - The NF margin taken from stage 1 (7/6 of the unit current in M1), stage 2 and
       the buffer kept near their shares.
     - idd 22.2 mA at typical and code 8, met. Noise shares printed by the trim bench
       in CI.
   * - DR20 crossing list from the old gain map
     - The most gain is at slow transistors, -40 C and 1.98 V, which no corner held.
     - Left the highest-gain case unrun
     - The crossings of ``runs/crossings.toml`` include ss, high R, -40 C and 1.98 V.
     - ``make crossings``, recorded in Results, section Crossings.
   * - DR21 start-up of a cascoded core
     - A cascoded core can rest in a wrong state above the 2 mA alive floor, and the
       startup bench would still print a settling time.
     - A start-up proof that passes on a dead core
     - The starter compares the 1x branch with a copy of two pmos units, gated by a
       level sense (DR30), and keeps pulling VP down and VNC up until the branch
       carries current; PD parks VP,
       VN, VNC and VCAS. The startup bench also starts with VP and VNC each held at
       either rail until 20 us, and prints nothing unless the 1x-branch current and
       VP and VNC end within 3% of the operating point.
     - Startup bench in CI: 2.9 to 8.9 us at the five corners (``signoff sim
       signoff/ellna.toml startup`` at each corner on commit fb8eab6). Met. With
       the earlier starter, Newton's method from zero found a second, unstarted
       solution at ff, -40 C and 1.62 V (8 uA in the 1x branch), so the tester and
       stability benches take their operating point from a 20 us transient start
       (optran).
   * - DR22 bleed loop inside the Cf pole-zero pair
     - From the bleed current to D1, Rg1 and Cf put a pole near 0.3 MHz and a zero
       near 4 MHz, so a loop aimed at 2 MHz keeps little phase, and the stability and
       startup benches would not see it ring.
     - A ringing bleed loop that passes the benches
     - The loop crosses near 0.2 to 0.5 MHz, under the zero, with a 7 uA tail and
       3.6 pF on the bleed gate. The loopgain bench breaks the loop at the bleed
       gate with a Tian probe from 1 kHz to 100 MHz, held to the project row
       ``loop_phase_margin`` (45 degrees), and the startup bench also starts with
       the bleed gate held at either rail.
     - Loopgain bench with ellna_lna1 extracted: 56.7 to 74.3 degrees of phase margin at
       the five corners (``signoff sim signoff/ellna.toml loopgain`` on commit 967051f),
       and 57.5 to 65.0 degrees at the nine crossings (``make crossings`` on the same
       netlists), crossing between 0.25 and 0.49 MHz at the corners. Met. Startups with
       the bleed gate held at either rail run in the startup bench at every corner in CI.
   * - DR23 bleed range against its noise
     - A set point that tracks M1's current asks the bleed for most of it at ss, low
       R, 85 C and 1.62 V, where a large Rdeg saturates the loop.
     - Blocks NF and the low-R crossings
     - S2 held at the replica node R1, the least bleed that keeps M1 and M2 at their
       replica densities. Rdeg at 20 ohm, so the bleed gate keeps 0.37 V at the
       largest bleed (11.1 mA). Headroom bench prints the bleed gate and the bleed
       pfet's margin, held to ``bleed_gate`` and ``bleed_headroom`` at ss_1v62_85 and
       ff_1v98_85 at 1.62 V.
     - Headroom bench at ss, low R, 85 C and 1.62 V with ellna_lna1 extracted
       (``make crossings`` on commit 967051f): every device keeps 0.111 V or more over
       VDSAT, V(D1) is 0.73 V, and the bleed gate sits 0.37 V above VSS with the bleed
       pfet 0.74 V over VDSAT. Met. The bleed pfet and Rdeg carry 2.5% of the output
       noise at tt_1v80_27 (``make datasheet`` on 3950972); NF reads 4.45 dB at ss_1v62_85 on the extracted stage (trim bench,
       8 samples), under the specification's 4.5 dB but over the review's 4.3 dB aim,
       which stays in the pending list.
   * - DR24 test-trim window against the drift budgets
     - Half a step, the supply move and the temperature move from 27 C can sum past
       the 0.75 dB half window.
     - Risks the test-trim row
     - The trim bench trims each part on the tester at 27 C and 1.8 V and reads the
       band at the corner at that code, printing the three parts of the window, held
       to ``s21_1g5_test_trim`` and ``s21_min_test_trim`` with 8 samples.
     - Trim bench at ss_1v62_85 and ff_1v98_85 with 8 samples, extracted input stage:
       S21 at 1.5 GHz after the test trim 12.67 to 13.15 dB and S21 minimum 12.24 dB or
       more, met. Without mismatch the window's parts read 0.19, 0.24 and 0.18 dB at
       ss_1v62_85 and 0.07, 0.32 and 0.21 dB at ff_1v98_85 (half step, supply move,
       temperature move). At ss, low R, 85 C and 1.62 V ``make crossings`` reads
       12.23 dB after the test trim (code 14), missed, in the pending list.
   * - DR25 planted layout fault masked by the loop
     - A resized bleed resistor is corrected by the loop, so the fault goes uncaught.
     - The drawn stage's fault check
     - The planted fault is a shield well under Cf tapped to D1, which LVS does not
       compare and the loop cannot correct, caught by ``stage_gain_2g5`` on the
       extracted stage.
     - ``signoff run signoff/ellna_lna1.toml``: SIGNOFF PASS with its planted fault
       caught, in CI on the final netlists. The planted well was caught by
       ``stage_gain_2g5`` at 14.07 dB at ss_1v62_85 (also at ff_1v98_85, 14.42 dB, and
       ss_1v62_m40, 14.45 dB) in the run on commit 056ec47, the drawing in use. Met.
   * - DR26 binding rows without the wiring between blocks
     - Once every block is drawn, the straps between blocks are in no netlist.
     - Band rows on an incomplete netlist
     - A configuration of the assembled macro with the band rows at the five corners.
     - Not built: only ellna_lna1 is drawn. In the pending list.
   * - DR27 picker trims a part that no code can trim
     - A log whose best reading is 10.49 dB gave code 15 and exit 0; the header was not
       read, readings of 1e6 dB and a sweep that moved 0.0015 dB over the 16 codes passed,
       and CRLF line ends were refused.
     - Production trim
     - The picker bins a part whose nearest reading lies outside 12.25 to 13.75 dB, checks
       the header's quantity, frequency and unit, refuses readings outside -60 to 40 dB
       and a sweep that spans less than 1 dB, and reads CRLF line ends.
     - Cases in ``tests/cases/`` (binned_low, binned_high, header_s11, header_2g5,
       header_linear, no_header, reading_huge, stuck_trim, crlf_rising, crlf_falling)
       through ``python -m ellna.trim`` and the picker in ``tests/test_trim.py``, each
       refusal one line on stderr and exit 1; the trim bench prints no figure for a
       binned part (``tests/test_tester.py``). In CI. Met.
   * - DR28 intercept read below its cubic region
     - At ss_1v62_m40 the worse IM3 product rose 2.62 dB per dB from -40 to -35 dBm a
       tone, with the two products 7 dB apart at -40 dBm, and the cubic was fitted there.
     - IIP3 margin
     - The cause found, and the intercept read and the model's cubic fitted where the
       slope is 3 within 0.2.
     - ``signoff sim runs/twotone.toml tolerance --corner ss_1v62_m40`` on commit 2358aea:
       the cause is the transient's tolerance; at reltol 1e-6, vntol 1 nV and abstol 1 fA
       the worse product rises 3.00 dB per dB from -45 to -40 dBm and 3.02 to -35 dBm, half
       the step moves it by 0.003 dB, and a linear two-port shows the method's floor over
       100 dB under the products (Design failures, section Intercept read at the
       transient's tolerance). The intercept is read, and the model's cubic fitted, at
       -40 dBm: -10.65 dBm at ss_1v62_m40 and -11.82 dBm at tt_1v80_27 on transistors, and
       the model's iip3 and model_agreement rows met at the five corners (Third-order
       intercept record). The model bench runs in CI. Met.
   * - DR29 stale tool note on resistor LVS
     - Tool notes said LVS does not compare resistor bodies; an Rf drawn 3.0 um long
       against 5.2 um failed lvs with both sizes printed.
     - A planted fault aimed at a row that LVS would catch first
     - Tool notes mended; faults that LVS catches are aimed at lvs, others at what LVS
       does not compare.
     - Tool notes, section on LVS, now give the finding, and the two pending rows on tool
       notes were removed on commit 3f862f1. The input stage's planted fault is the
       shield well of DR25, aimed at ``stage_gain_2g5``; no planted fault of the project
       is a resistor drawn to a wrong size. Met.
   * - DR30 starved start with mismatch
     - Sample 5 at ff_1v98_85 rested at a 27 uA core after a 20 us ramp.
     - Amplifier dead
     - A level sense gates the starter's ratio sense.
     - Row startup_mismatch in CI: 9.70 us at worst (fb8eab6). Met.
