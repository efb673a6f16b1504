# Ellna

Ellna is a wideband low-noise amplifier hard macro for SKY130. It covers 0.4 to 2.5 GHz with 13 dB of gain at 1.5 GHz after a 4-bit production trim, from a 1.62 to 1.98 V supply over -40 to 85 C. It is the first stage of a multi-band IoT receiver.

```
               VDD            VDD                   VDD    VDD
                |              |                     |      |
               RL1          coil (Q 8)              Rg3    M5 follower
                |             RL2                    |      |
RFIN --Cin--+--M2/M1--D1--Cc12--M3--D2--Cc23---------G3     S3--Cout-- RFOUT
            |  cascode  |        CS                         |
            +--Cf--Rf---+                                   M6 sink <- M6R <- IB3
            |
           Rg1 <- M1R <- IB1     Rg2 <- M3R <- IB2 (trimmed)

ellna_bias: cascoded beta multiplier, start-up, PD, TRIM3..TRIM0 -> IB1, IB2, IB3, IBL, VCAS
ellna_core: the five blocks, the macro; the coil goes from its COIL pin (stage-2 node PK) to VDD
MB, a pmos source over Rdeg from VDD, bleeds part of M1's current into S2 past RL1;
a slow loop fed from IBL sets its gate so that S2 sits at the replica node R1
```

The input stage is a cascode matched to 50 ohm by Rf and Cf in shunt feedback, stage 2 is a common-source stage with a shunt-peaked load, and a source follower drives 50 ohm. Every stage current is a multiple of one constant-gm current whose resistor is res_high_po like the loads and Rf, so each stage gain is a ratio of like resistors and holds over process and temperature. The trim scales the stage-2 current alone.

Ellna holds no logic. PD and the trim code are static pins into transistor switches, and the code is picked on the tester in Python, so the project has no SystemVerilog, no OpenROAD flow and no logic fault.

The datasheet, `doc/datasheet.rst`, is the document to read first when you integrate the macro.

## Results

These figures come from `make datasheet` on commit 3950972, which runs every bench at every corner with `signoff sim`, with the 8 mismatch samples where a row has them. That run stopped at its current sweep, where the code-8 row idd was judged at code 15 too; its last steps (the loopgain bench, the parts trimmed once and the tables) were run by hand with the target's commands on the same netlists, and the target now goes on past that sweep and runs the loopgain bench. Transistor figures simulate the input stage ellna_lna1 from its extracted layout and the other blocks from their schematics with estimated wire loads. The two rows marked model come from the Verilog-A model, fitted at each corner to block runs on transistors. The phase margin of the bleed loop comes from `signoff sim signoff/ellna.toml loopgain` on commit 967051f, whose netlists are the same. The datasheet gives every row at every corner, and the Results document in `doc/` gives the nine crossings from `make crossings`.

| Figure | Limit | tt_1v80_27 | Worst corner |
|---|---|---|---|
| S21 at 1.5 GHz after trim | 12.25 to 13.75 dB | 12.98 dB (code 5) | 13.13 dB, ss_1v62_85 |
| S21 minimum, 0.4 to 2.5 GHz | 11 dB or more | 12.42 dB | 12.30 dB, ff_1v98_m40 |
| Flatness, half of peak to peak | 1.5 dB or less | 0.66 dB | 0.85 dB, ff_1v98_m40 |
| S11 maximum | -8 dB or less | -11.8 dB | -10.1 dB, ff_1v98_m40 |
| Noise figure maximum | 4.5 dB or less | 3.78 dB | 4.45 dB, ss_1v62_85 |
| Noise figure at typical (stretch) | 3.5 dB or less | 3.78 dB (missed) | |
| Supply current, code 8 | 23 mA or less | 22.4 mA | |
| S22 maximum (stretch) | -10 dB or less | -9.9 dB (missed) | -8.3 dB, ff_1v98_m40 (missed) |
| Tone gain from power-up | 11 dB or more | 12.92 dB | 12.92 dB, tt_1v80_27 |
| mu factor minimum | 1 or more | 1.018 | 1.012, ff_1v98_m40 |
| Bias settling, 8 samples | 10 us or less | 6.1 us (6.3 us, sample 8) | 9.7 us, ss_1v62_m40 sample 8 |
| S21 drift over 1.62 to 1.98 V (project) | 0.4 dB or less | 0.34 dB | 0.75 dB, ff_1v98_85 (missed) |
| S21 at 1.5 GHz after the test trim at 27 C and 1.8 V, 8 samples (project) | 12.25 to 13.75 dB | 12.98 dB | 13.61 dB, ff_1v98_m40 |
| S21 minimum after the test trim, 8 samples (project) | 11 dB or more | 12.42 dB | 11.93 dB, ss_1v62_m40 |
| Trim code with a code to spare, 8 samples (project) | 1 to 14 | 5 (samples 1 to 6) | 0, ss_1v62_m40 and ss_1v62_85 (missed) |
| Bleed loop phase margin (project) | 45 degrees or more | 57.7 degrees | 56.7 degrees, ss_1v62_85 |
| IIP3 at 1.5 GHz, two-tone (model) | -14 dBm or more | -11.69 dBm | -12.34 dBm, ss_1v62_85 |
| S21 at 1.5 GHz, model against transistors (model) | 0.5 dB or less | 0.008 dB | 0.008 dB, tt_1v80_27 |

![S-parameters and noise figure at tt_1v80_27](doc/ellna_tt_1v80_27.png)

The plot is made by `make plots` from the typical run of `make sim` on commit b04c820, with the input stage extracted and Cin stacked.

Since that run the intercept is read, and the model's cubic fitted, at -40 dBm a tone with the transient held to tighter tolerances (Design failures, section Intercept read at the transient's tolerance). The model's IIP3 is then -11.83 dBm at tt_1v80_27 and -12.30 dBm at ss_1v62_85, the worst corner, and the model's S21 at 1.5 GHz agrees with the transistors within 0.009 dB at every corner (`signoff sim signoff/ellna.toml model --corner CORNER` at each corner on commit 2358aea; Third-order intercept record). The tester's operating points are now solved from a started state at a tighter tolerance, which moves S21 readings by up to about 0.1 dB against the table above (Design failures, section Operating points held to the default tolerance); `make sim` gives the typical figures of today's tester.

Cin is now drawn as nine stacked MIM tiles, which halves its met3 plate at G1 (Design failures, section Bottom plate of Cin at G1). On the extracted input stage the trim bench then reads a noise figure of 3.68 dB and S11 of -11.98 dB at tt_1v80_27, 4.34 dB and -11.32 dB at ss_1v62_85, and 4.49 dB and -9.48 dB at the crossing of fast transistors with high resistors and capacitors at 85 C and 1.62 V (`signoff sim ... trim --corner CORNER --samples 0` on the commit that stacked it), against 3.78, 4.45 and 4.58 dB before.

The bias settling row comes from the startup bench at each corner with its 8 mismatch samples (`signoff sim signoff/ellna.toml startup --corner CORNER` on commit fb8eab6, reproduced by the CI run of its tree), since the earlier starter let a supply ramp leave sample 5 at ff_1v98_85 with a starved core (Design failures, section Starved start with mismatch). The nominal figure is 8.9 us at ss_1v62_m40, the worst corner, and the datasheet gives every corner.

The supply drift, a project row, is met only at typical; one mismatch sample at the slow corners needed code 0, and since Cin was stacked five of the eight samples at ff_1v98_85 need code 15, so the trim's code to spare is missed; and three crossings miss a row (slow or fast transistors with low resistors at 85 C and 1.62 V need code 15, and fast transistors with high resistors there read 4.58 dB of noise figure, 4.49 dB on the trim bench since Cin was stacked, with the crossing not yet rerun in full). Every open item is listed, with its reason, in `signoff/pending`.

## Drawn input stage

The input stage ellna_lna1 is drawn by `layout/ellna_lna1.py`, a klayout.db script whose size table sits at its top, from the few drawing helpers in `layout/ellna_draw.py` (finger rows, res_high_po legs, plain and stacked MIM tiles, via stacks and tap rings) that every block script will share. M1 and M2 share one diffusion in four rows of interleaved fingers, with the replica, four fingers of M1R under four of M2R, at the end of the second row and dummies at every row end, inside a substrate guard ring. Cin, nine stacked tiles each of an m3_1 under an m3_2 with G1 on the outer plates, lies to the left on the G1 side and Cf to the right on the D1 side, so both gate and drain wiring stay short. The bleed pfet XMB lies under Cf with the eight legs of Rdeg in two rows under it, and the loop amplifier lies to its left along a channel of second-metal tracks, with Cpg under Cin. The input pair XMLA and XMLB is interleaved in an n-well of its own, tied to TAIL and kept apart from the VDD well of the other pfets. `signoff/ellna_lna1.toml` signs the stage off alone (DRC in KLayout and Magic, LVS in netgen, extraction in Magic) and holds its stage-gain row, and every row of `signoff/ellna.toml` runs on the extracted stage.

![Drawn input stage](doc/ellna_lna1_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, AC-coupled on chip |
| RFOUT | output | RF output into 50 ohm, AC-coupled on chip |
| PD | input | Power-down, active high, static CMOS level |
| TRIM3 TRIM2 TRIM1 TRIM0 | input | Gain trim code, binary, static, TRIM3 is the MSB |
| COIL | analog | Stage-2 peaking node of the macro ellna_core, for the 2 nH coil to VDD (datasheet, section Peaking coil) |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | Substrate and signal ground |

## Getting started

You need ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off tool of this project. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the whole amplifier at typical, with the production trim, S-parameters, noise figure and supply current:

```
make sim
```

Run the measurement tests and the whole sign-off, as CI does:

```
make check
```

Both commands set up a Python environment from `requirements.txt` on first use. Every package that the project names is served, so none was replaced.

Every target that simulates the amplifier first draws the input stage into `build/gds/ellna_lna1.gds`, a file target that follows `layout/ellna_lna1.py` and the drawing helpers in `layout/ellna_draw.py`, so both commands work on a fresh clone. CI (`.ci/run`) installs what it uses, runs `make sim` on its clean checkout, then `make check`, and prints its wall time and its core-minutes (the user and system time of every process it waited for) at its end. The last clean CI run measured before the changes below, of commit fc682be on 8 cores of this machine, printed 27.4 minutes of wall time and 152.7 core-minutes; the same tester code had printed 220.4 on an earlier run, so the figure moves with the load on the machine. Summed from the file times of its run folders, the trim bench took 42 core-minutes over its 45 runs, the model bench 24 and its planted buffer fault 21, the stability bench 23, the startup bench 11, the headroom bench 8 and its planted fault 6, the function bench 7 and the current bench 4. Since then the stability bench starts the bias once a corner and steps the code from there, as the tester does, instead of a 20 us transient start for every code and kick (2.1 minutes at tt_1v80_27 alone, of which the nine kicks take 1.8); the headroom bench reads the started operating point instead of a 15 us transient a code (6 s for its two runs at tt_1v80_27 against about a minute a run); the trim bench reads no code twice at the same supply and temperature, so at tt_1v80_27 the tester's sweep, its band and its two moves come from the corner's own runs (28 s alone); and the two-tone runs 125 ns instead of 150 ns (Design failures, section Intercept read at the transient's tolerance). The startup bench now runs its 8 mismatch samples at every corner too, 45 runs in all, at steps of up to 50 ns rather than 10 ns, which takes about 35 s of one core a run against about 100 s. Every row, corner, sample, crossing and fault is still run. A clean CI run of commit 3cc3bcd with these changes printed 18.9 minutes of wall time and 95.1 core-minutes on 8 cores; it failed on the model bench at ss_1v62_85, whose fit had left an undamped section (Design failures, section Undamped section in the model fit), which is mended since. The CI run prints its own figure at its end.

| Target | What it does |
|---|---|
| `make sim` | Trim, S-parameters, noise and supply current at tt_1v80_27 |
| `make corners` | The same at every corner, with the mismatch samples of the rows |
| `make trim CORNER=ss_1v62_m40` | The production trim at one corner |
| `make plots` | The typical run of `make sim`, plotted into `doc/` |
| `make test` | The measurement tests (pytest) |
| `make check` | The tests, the drawing of the input stage, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | Every bench at each of the nine crossings, outside CI, tabulated into `build/crossings/tables.md` |
| `make gds` | Draws the input stage into `build/gds/ellna_lna1.gds` |
| `make layout` | Draws the input stage, signs it off alone, then reruns the trim bench at typical on its extraction |
| `make layout-plot` | Writes the picture of the drawn input stage into `doc/` |
| `make model` | Fits the Verilog-A model at typical from block runs, prints its parameters and figures, and records them in `doc/model.rst` |
| `make touchstone` | The S-parameters at the picked code at each corner, as `build/touchstone/ellna_CORNER.s2p` (50 ohm, pads included, the netlists named in the file) |
| `make iip3` | Two-tone on the model at every corner, then on transistors at tt_1v80_27 and ss_1v62_m40 at five powers from -45 to -25 dBm a tone, recorded in `doc/iip3.rst` |
| `make datasheet` | Every bench at every corner, the supply current at codes 0, 8 and 15 and a part trimmed once, written as the datasheet's tables and plots into `doc/` (after `make iip3`) |

## Production trim

The tester reads S21 at 1.5 GHz at every code in one session, and `ellna.trim` picks the code nearest 13 dB, the lower code on a tie. The readings go through a tester log (`tester.log` in the run folder) in a strict format:

```
# code s21_1g5_db
0 10.3931
...
15 15.4727
# end 16 readings
```

The log is plain ASCII, with LF or CRLF line ends. Its first line names the reading, `s21_1g5_db` (quantity, frequency with `g` for the decimal point of GHz, unit), and a log of another quantity, frequency or unit, such as `s11_1g5_db`, `s21_2g5_db` or `s21_1g5_lin`, is refused. A reading line holds a code from 0 to 15 in decimal digits, one space and a reading written as an optional minus sign, digits, a point and digits, between -60 and 40 dB. Lines that start with `#` are comments, and the log ends with its count of readings, so a log that was cut short is refused. The picker also refuses a missing or repeated code, a sweep that does not strictly rise or strictly fall with the code, and a sweep that moves less than 1 dB over all 16 codes, which is a trim that does not act.

The picked code is the one nearest 13 dB. A part is binned out when even that code reads outside the specification's window of 12.25 to 13.75 dB: `python -m ellna.trim LOG` then prints one line, for example `error: part binned out: no code reads 12.25 to 13.75 dB, the nearest is code 15 at 10.4900 dB`, and exits 1, as it does on every log that it refuses, and the trim bench gives no figure for that part. The full band and the noise figure are then measured at the picked code. At typical the picked code is 5 (`make sim`), and the 8 mismatch samples at the five corners picked codes 0 to 14 in `make datasheet` on commit 3950972.

A DC operating point of the self-biased loop is not trusted, because Newton's method from zero once found a second, unstarted solution (Design failures, section Second operating point of the bias loop). The simulated tester therefore starts the bias once at each supply and temperature that a run needs, by a 20 us transient from power-up (ngspice's optran), and keeps the started node voltages as nodesets. Every code is then solved from them by Newton's method with reltol 1e-6, and a code sweep moves only the trim pins' sources from one code to the next. A solution whose VP or VNC lies more than 3% from the started one is refused, so no reading comes from the unstarted state. The trim bench takes about 55 s of one core at a corner this way, against about 190 s when each code had a transient start of its own (Design failures, section Operating points held to the default tolerance).

A part is trimmed once, on the tester at 27 C and 1.8 V, and then used over the whole range. The trim bench therefore repeats the code sweep on the same sample at 27 C and 1.8 V (`test_sweep.sp`, logged to `test_tester.log`), picks the test code with the same picker and reads the band at that code at the corner's own temperature and supply. The rows s21_1g5_test_trim and s21_min_test_trim judge that band. Three figures split the window at the test code:

| Figure | Meaning |
|---|---|
| test_half_step_db | Half the larger of the two steps beside the test code in the tester sweep |
| test_supply_move_db | Move of S21 at 1.5 GHz from 1.8 V to the corner's supply, at 27 C |
| test_temp_move_db | Move of S21 at 1.5 GHz from 27 C to the corner's temperature, at 1.8 V |

## Bleed loop gain

The loopgain bench breaks the loop of the regulated bleed at the gate of its pfet and measures the loop gain from 1 kHz to 100 MHz at mid code with a Tian probe (a series voltage source and a shunt current source, run one after the other). ngspice cannot break a loop inside a subcircuit, so the bench writes a copy of the netlist in which every pfet of ellna_lna1 whose gate is PG and whose drain or source is S2 or BS has its gate moved onto a net of its own, and places the probe between PG and that net at the top level. This works on the schematic and on an extraction alike, as long as the drawn stage labels PG, S2 and BS. The bench prints pm_deg, the least phase margin over every place where the loop gain falls through unity, and ugf_mhz, the highest such crossing. It exits with an error and prints no figure when it finds no bleed pfet, when the bias did not start, or when the loop gain never crosses unity in the sweep, which happens when the loop amplifier rests at its output floor.

## Runs outside CI

The crossings of the specification's ranges that no locked corner holds (slow transistors with low resistors, fast with high resistors, the skewed processes) are corners of `runs/crossings.toml`, which includes the sign-off configuration. `make crossings` runs every bench of the amplifier once at each of them, one bench after another with `JOBS=1`, or up to four benches at once with `JOBS=4`, and collects each run's `spec/values.csv` into one table per bench. `CROSSINGS=NAME` limits it to one crossing. It fails when a run misses a row or gives no values, so read the tables for the figures.

The two-tone intercept on transistors runs from `runs/twotone.toml`, for example `signoff sim runs/twotone.toml twotone --corner ss_1v62_m40`, and `make iip3` runs it at two corners. Its intercept is read, and the model's cubic fitted, at -40 dBm a tone, with the transient held to reltol 1e-6, vntol 1e-9 and abstol 1e-15; `signoff sim runs/twotone.toml tolerance --corner ss_1v62_m40` repeats it at ngspice's looser tolerance and at half the step, with a linear two-port for the floor of the method (Design failures, section Intercept read at the transient's tolerance). Its records are in `doc/iip3.rst` and, for the circuit before the rework of the design review, `doc/iip3_transistors.rst`. The datasheet's extra corners and its trimmed-part run are in `runs/datasheet.toml`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file, with the reason for each size beside the device and an estimated wire-load group |
| `benches/` | ngspice decks and the shared fixture, with the script that writes the headroom deck |
| `ellna/` | Measurement code: S-parameters, mu factor, noise figure, sine fit, two-tone intercept, settling, trim picker, the tester procedures, the model fit and bench, and the records and datasheet writers |
| `model/` | The Verilog-A model of the macro, `ellna.va` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `runs/` | Configurations for runs outside CI: the crossings, the two-tone on transistors, and the stage gains and unit current against supply (`runs/diagnostics.toml`) |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, results, design failures and the records of long runs |
