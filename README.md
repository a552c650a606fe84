# Olesig

Olesig is a second-order, 1-bit delta-sigma modulator for the current-sense path of an automotive motor-drive
chip, in SKY130. It runs from a 40 MHz bench clock, converts a 625 kHz band (OSR 32) and works from 1.62 to
1.98 V and -40 to 125 C. Full scale is ±1 V differential around VCM = 0.9 V, set by a bench reference.

The first integrator is active-RC, so the input is a resistor and the sampling happens inside the loop, where its
errors are shaped. The second integrator is switched-capacitor, so its gain is a capacitor ratio. The loop comes
from a DT prototype (CIFB with a resonator, a1 = 2/15, c1 = 0.45, a2 = 0.15, g = 0.0071) whose first integrator is
converted by the step-invariant transform under NRZ feedback, with the loop delay that the SC stage sees
(4.19 to 4.66 ns over the corners, measured on closed-loop runs) included.
The bit reaches both DACs through a dual-rail driver, so a 0-to-1 and a 1-to-0 change take the same path and
deliver the same charge. The CT integrator is the drawn core, and every bench simulates its extracted layout.

```
            R_in + dummy switch        y1            Cs (samples y1 at CLK fall)      x2
 INP/INN ---/\/\--o/o---+---[ CT OTA ]---+------||---[ SC integrator, Cf2 ]---+---[ StrongARM + SR latch ]--+
                        |  C_int         |               ^ C-DAC a2' (3-bit trim)   |  (fires at CLK rise)   |
                        +--||------------+               |                          |                        |
                        +--||-- C_g (resonator, charge from x2 once a cycle) <------+                        |
                        +---/\/\--- R-DAC, NRZ <--------------------+--- dual-rail driver (CLKR = CLK + 3 ns) <-- mux <--+
                                                                                    ^ forced bit, test states (sequencer)
DOUT = driver output
```

## Results

Every figure below comes from the whole `signoff run` of `.ci/run` on commit f140101 in a fresh clone. The CT
integrator is its extracted layout (Magic, capacitance only) in every bench, and the other cells are schematics
with estimated wire loads (kit transistors, resistors and capacitors with junction areas, the sequencer in
d_cosim). Nothing here comes from a model. The skew samples at ss_cold and ff_hot come from `signoff sim` runs of
the same circuits, because that CI run sampled the skew at tt only. The margin is the distance from the worst figure
to its limit.

| Row | Limit | tt | ss_cold | ff_hot | Under mismatch (tt) | Margin |
|---|---|---|---|---|---|---|
| conversion_typical, conversion (% FS, at -0.5, 0, +0.5) | -2 to 2 | +1, 0, -1 | +1, 0, -1 | 0, 0, 0 |  | 1 |
| conversion_mismatch (% FS, at 0, 3 samples) | -2 to 2 |  |  |  | 0, 0, 0 | 2 |
| DT loop's own conversion figure (% FS, same window, RC and trim) |  | 0, +1, -1 | 0, +1, 0 | +1, +1, -1 |  |  |
| power (mW) | at most 7 | 2.29 to 2.31 |  |  |  | 4.69 |
| impulse (% of V_RT) | at most 5 | 2.84 |  |  |  | 2.16 |
| startup (us) | at most 5 | 1.25 | 1.30 | 1.10 |  | 3.70 |
| ct_pm_dm (deg) | at least 55 | 71.2 | 70.6 | 73.6 |  | 15.6 |
| ct_pm_cm (deg) | at least 55 | 59.6 | 56.2 | 62.3 |  | 1.2 |
| sc_pm (deg) | at least 55 | 78.3 | 81.3 | 80.3 |  | 23.3 |
| sc_settle (ns, to 1 %) | at most 11 |  | 3.79 |  |  | 7.21 |
| sc_settle_target (ns, to 1 %, block target) | at most 9 |  | 3.79 |  |  | 5.21 |
| sc_settle_fine (ns, to 0.1 %, stretch) | at most 11 |  | 7.46 |  |  | 3.54 |
| testmode (codes) | -2 to 2 | +2 | +2 | +3 | +2, +2, +2 | missed by 1 (pending) |
| rdac_skew (ps, project row, 3 samples at each corner) | -40 to 40 | 27.4, 30.2, 34.3 | 11.7, 13.7, 19.8 (signoff sim) | 51.5, 55.9, 59.2 (signoff sim) | | pending |
| rdac_wander (ps rms, project row, 3 samples at each corner) | at most 20 | 0.4, 0.6, 1.3 | 0.1, 0.1, 0.1 (signoff sim) | 0.5, 0.3, 0.3 (signoff sim) | | 18.7 |
| ct_ota_gain (dB, project row) | at least 70 | 76.1 | 76.6 | 73.8 |  | 3.8 |
| ct_ota_ugf (MHz, project row) | at least 100 | 98 | 123 | 77 |  | pending |
| sc_ota_gain (dB, project row) | at least 70 | 74.8 | 74.3 | 72.0 |  | 2.0 |
| comparator_decision (ns at 1 mV, project row) | at most 2 | 0.65 | 1.01 | 0.51 |  | 0.99 |
| comparator_kickback (mV, project row) | at most 2 | 0.03 | 0.17 | 0.03 |  | 1.83 |
| clock_nonoverlap (ns, project rows) | 0.3 to 0.8 | 0.48 to 0.50 | 0.71 to 0.73 | 0.38 to 0.39 |  | 0.07 |
| clock_phi2_width (ns, project row) | at least 11.2 | 11.93 | 11.61 | 12.06 |  | 0.41 |
| clock_retiming_delay t_d (ns, project row) | 2 to 5 | 3.02 | 3.88 | 2.56 |  | 0.56 |
| ct_offset (mV, 30 samples, project rows) | sigma at most 1.5, every sample within 4.5 | | | | sigma 1.09, -3.26 to 1.71 | 0.41 |
| comparator_offset (mV, 30 samples, project rows) | sigma at most 10, every sample within 30 | | | | sigma 7.53, -15.53 to 15.92 | 2.47 |

The conversion figure is the mean of 200 output bits (cycles 48 to 247, 16 cycles after the loop closes at the 32nd
clock edge) minus the input, so one bit is 1 % of full scale. Every figure lies within 1 % of full scale of the DT
loop's own figure for the same window, RC and trim code (`python3 -m olesig.loop`), which the row below the
conversion gives. At ss_cold the first circuit gave +2 % at -0.5 and 0 with its single-rail retiming flop, and the
dual-rail driver brings that to +1 and 0. No conversion run had a wrong decision (a bit against the sign of x2,
where x2 is more than 10 mV from zero). |y1| stays under 0.44 V and |x2| under 0.34 V at ss_cold. The R-DAC edge
came 3.50 to 3.69 ns after the clock in closed loop at tt, 4.64 to 4.92 ns at ss_cold and 2.94 to 3.09 ns at ff_hot.

The impulse error is referred to the reduced reference (V_RT = 117 mV), which is the prototype's full scale in
that test. On the legs the forced pulse rose 4.10 ns and fell 4.24 ns after the clock, so it is 140 ps longer than
a period. The sc_settle figures are the slower of the low and high MIM densities at ss, 1.62 V, -40 C.

Four figures missed on the extracted core in that run: the RC test (+2 at tt and ss_cold, +3 at ff_hot, each ramp
about a cycle late), the R-DAC skew read as charge (up to 59 ps at ff_hot), the CT OTA's unity-gain frequency
(77 MHz at ff_hot) and, at one crossed corner, the CT common-mode margin.

### After that run

The blocks below were changed after the CI run of f140101 to mend those misses and the misses at the crossed
corners, and three block benches were added. The "After" column comes from the whole `signoff run` of `.ci/run` on
commit 22e4349 in a fresh clone, on the extracted CT integrator. The comparator, clock phase and comparator offset rows gave
the figures of the table above. Both configurations ended SIGNOFF OPEN, with only pending rows open.

| Change | Row | Before (tt / ss_cold / ff_hot) | After (tt / ss_cold / ff_hot) |
|---|---|---|---|
| Leg and R-DAC wiring kept 8 um from the signal nets | rdac_skew (ps, 3 samples a corner) | 27 to 34 / 12 to 20 / 51 to 59 | -4.1 to -0.9 / -15.2 to +1.5 / +18.4 to +18.7 |
| same | rdac_wander (ps rms) | at most 1.3 | at most 0.92 |
| 24 fF across each R_pre (C27, C28) | testmode (codes) | +2 / +2 / +3, samples +2, +2, +2 | 0 / 0 / +1, samples 0, 0, 0 |
| CT OTA: 0.55 pF Miller capacitors, 1.3 kOhm zero resistor, split CMFB tail with a lead capacitor | ct_ota_ugf (MHz) | 98 / 123 / 77 | 133.7 / 170.1 / 107.2 |
| same | ct_pm_dm (deg) | 71.2 / 70.6 / 73.6 | 69.3 / 69.9 / 73.1 |
| same | ct_pm_cm (deg) | 59.6 / 56.2 / 62.3 | 70.7 / 66.0 / 75.4 |
| same | impulse (% of V_RT, tt) | 2.84 | 1.53 |
| t_d from two poly-R and MIM RC stages | clock_retiming_delay (ns) | 3.02 / 3.88 / 2.56 | 2.93 / 3.12 / 3.48, and 3.55 at ff, 1.98 V, -40 C |
| SC OTA cascodes at L = 0.75 um | sc_ota_gain (dB) | 74.8 / 74.3 / 72.0 | 77.6 / 77.2 / 74.3, and 71.0 at ss, 1.62 V, 125 C |
| same | sc_pm (deg) | 78.3 / 81.3 / 80.3 | 67.7 / 67.8 / 71.6 |
| same | sc_settle, sc_settle_fine (ns, ss_cold) | 3.79, 7.46 | 4.21, 5.72 |
| all of the above | conversion (% FS at -0.5, 0, +0.5) | +1, 0, -1 / +1, 0, -1 / 0, 0, 0 | 0, 0, -1 / +1, 0, 0 / 0, 0, 0 |
| ct_offset starts from a power-up transient, not an operating point | ct_offset (mV, 30 samples at tt) | sigma 1.09, -3.26 to 1.71 | sigma 1.09, -1.93 to 1.52 |
| new bench | ct_swing (V, at least 0.65) | | 1.422 / 1.214 / 1.399 |
| new bench | sc_swing (V, at least 0.6) | | 0.900 / 0.877 / 0.841 |
| new bench | ct_switch_resistance (% of R, at most 0.2) | | 0.218 / 1.119 / 0.131 (pending) |

Power is 2.31 mW and start-up takes 1.25 / 1.30 / 1.17 us, and no conversion run had a wrong decision. The R-DAC
edge now comes 3.46 to 3.60 ns after the clock in closed loop at tt, 3.87 to 4.06 ns at ss_cold and 3.86 to 4.02 ns
at ff_hot. The RC test's counts stay within one code. Its two ramps cross zero 0.40 cycle early and 0.06 cycle
late at tt, 0.36 and 0.21 cycle late at ss_cold, and 0.15 cycle late and 1.30 cycles early at ff_hot (read from the
records of the same run). An offset in the CT integrator speeds one ramp and slows the other by the same amount,
which cancels in the summed count, so the mean of the two (-0.17, +0.28 and -0.57 cycle) is what the count sees. At
ff_hot the first ramp crossed zero 0.03 cycle after a sample, inside the offset of the comparator's path, so that
ramp counted one code late and the sum reads +1 while the mean is early. The bench prints both ramps and their mean
(ramp_error_first_cycles, ramp_error_second_cycles, ramp_error_mean_cycles) beside the worst (ramp_error_cycles).

The edge times above are those of the driver's output (BIT). The legs cross 0.25 to 0.4 ns later, and the loop
sees a later edge still (next section).

### After the run of 22e4349

Four block targets were worked after that run, and three of the changes are in this tree. The figures below come from `signoff sim` runs of single benches on
the tree named in each row, on the extracted CT integrator with the schematics of the other cells, unless the row
says schematic.

| Change | Row | Before (CI run of 22e4349) | After (`signoff sim`) |
|---|---|---|---|
| a2' designed for the measured loop delay, C-DAC 75.2 fF with 9.99 fF steps | conversion (% FS at -0.5, 0, +0.5, tt) | 0, 0, -1 | 0, 0, -1 |
| same | impulse (% of V_RT, tt) | 1.53 | 2.06 |
| C_g drawn at 9.77 fF for its wiring | g on the extracted core | 0.00772 | 0.00711 (design 0.0071) |
| New bench, schematic | sc_feedback_factor (tt / ss_cold / ff_hot) | | 0.510 / 0.513 / 0.524 (pending) |
| Skew windows on held bits | rdac_skew (ps, nominal, tt / ss_cold / ff_hot) | -5.45 / -11.92 / +14.50 with the old windows | -3.72 / -5.03 / -7.95 |

The a2', impulse and g rows come from the tree of commit 72112bb, and the feedback factor and skew window rows
from 3be4cce, where both windows were read on the same records.

The fourth change widened the input, leg and S_pre switches about six times, with a gate resistor per dummy switch
side. It met the switch row at every corner (0.062, 0.172 and 0.038 % of R at tt, ss_cold and ff_hot, and at most
0.129 % at the crossings) and kept the CT OTA at 102.3 MHz at ff_hot, but in the CI run of commit 233eeaa the
impulse bench found that DACON, which now drives six times more gate, leaves 0.35 ns after the bit at the end of the
forced pulse, so the legs carry a full-size pulse of the wrong sign for that time. The change was taken out again
(it is kept on the branch switch-wide), and the switch row is back on the pending list (design failures,
"Wide switches and the DACON edge").

The loop delay that the SC stage sees is measured on the conversion records by splitting each cycle's step of y1
between the old and the new bit (`python3 -m olesig.loopdelay RECORD VDD --sample-lag NS`, with the lag of PHI1E
behind the falling clock from the clock_gen bench). On the conversion runs of the CI run of 22e4349 it reads 4.19,
4.50 and 4.66 ns at tt, ss_cold and ff_hot, with 0.16 to 0.19 mV of residual. a2' is designed for the middle of
that spread (4.425 ns, so tau = 0.677 and a2' = 0.1306), because TRIM corrects RC and not the delay. Over the RC
range, b after trim now stays within 6.55, 6.07 and 5.84 % of its target at the three delays, where the 3 ns design
would have left 6.87, 7.44 and 7.74 %.

The feedback factor of the SC integrator is read from the summing nodes against x2 for an AC test current into
its outputs in the integrating phase (sc_feedback). It is 0.51 to 0.52 against the planned 0.6, because the gate of
the closed top-plate switch S4 (about 120 fF) and the whole C-DAC at every TRIM code load each summing node. Three
smaller S4 switches reached 0.539 to 0.552 but slowed the 0.1 % settling at ss_cold to 9 to 11.2 ns or beyond, so
S4 is unchanged and the row is on the pending list (design failures, "SC feedback factor under its target").

## Crossed corners

Each block's shortest bench is run once outside CI (`make -j7 crossed`) at the crossings that the specification's
ranges allow, on the extracted CT integrator and the schematics of the other cells. The locked corners stay as they
are. The table comes from that target on the tree of commit d5d7211, whose cells are those of this tree, and the
sc_feedback column from commit addc92e, where that bench's load became the CT integrator cell (design review R41). Every figure is
nominal, with no mismatch sample.

| Corner | ct_ac PM DM / CM (deg) | CT OTA gain (dB) / UGF (MHz) | sc_ac gain (dB) / PM (deg) | Comparator at 1 mV (ns) | Non-overlap / phi2 / t_d (ns) | rdac_skew / wander (ps) | ct_switch (% of R) | sc_feedback |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 69.0 / 75.0 | 73.9 / 106.8 | 71.0 / 76.3 | 0.93 | 0.66 to 0.68 / 11.72 / 3.07 | -4.8 / 0.18 | 0.372 | 0.516 |
| ff, 1.98 V, -40 C | 70.0 / 68.0 | 77.0 / 163.9 | 79.6 / 63.0 | 0.48 | 0.36 to 0.37 / 12.05 / 2.81 | -1.7 / 0.20 | 0.124 | 0.510 |
| sf, 1.8 V, -40 C | 71.0 / 70.8 | 76.7 / 164.1 | 78.8 / 64.0 | 0.68 | 0.51 to 0.52 / 11.86 / 3.46 | -3.7 / 0.63 | 0.283 | 0.534 |
| sf, 1.8 V, 125 C | 68.2 / 74.4 | 72.9 / 109.2 | 73.0 / 71.0 | 0.65 | 0.48 to 0.49 / 11.93 / 3.18 | -2.9 / 0.16 | 0.235 | 0.525 |
| fs, 1.8 V, -40 C | 70.5 / 67.1 | 77.1 / 157.6 | 80.2 / 65.6 | 0.67 | 0.47 to 0.48 / 11.95 / 2.78 | -2.0 / 2.36 | 0.222 | 0.507 |
| fs, 1.8 V, 125 C | 67.9 / 71.3 | 74.6 / 107.8 | 74.0 / 71.2 | 0.69 | 0.49 to 0.50 / 11.94 / 2.53 | -7.9 / 0.12 | 0.201 | 0.507 |
| ss, 1.62 V, -40 C, high R and C | 81.0 / 75.2 | 76.9 / 177.0 | 77.2 / 72.1 | 1.01 | 0.71 to 0.73 / 11.62 / 4.83 | -4.5 / 0.11 | 0.839 | 0.534 |
| ff, 1.98 V, 125 C, low R and C | 63.1 / 66.4 | 73.5 / 116.9 | 74.3 / 67.3 | 0.51 | 0.38 to 0.39 / 12.06 / 2.15 | -0.1 / 0.22 | 0.175 | 0.497 |

Every row that these benches judge and that is met at the locked corners holds at every crossing.
The lowest margins are the CT differential margin of 63.1 deg at ff, 1.98 V, 125 C with low R and C, the SC phase
margin of 63.0 deg at ff, 1.98 V, -40 C, and the retiming delay of 2.15 ns at the same fast, hot crossing. The
skew stays within 8 ps of zero. Two block targets that already miss at the locked corners miss here too, and both
stay on the pending list: the switch resistance (0.84 % of R at ss, 1.62 V, -40 C with high R and C, where the leg
switch sits at mid-rail) and the feedback factor (0.497 to 0.534 against 0.54).

The first pass, on the circuits of commit f140101, missed four ways: the CT common-mode margin fell to 54.4 deg at
ff, 1.98 V, 125 C with low R and C, the retiming delay to 1.86 ns at ff, 1.98 V, -40 C, the SC OTA's gain to
68.2 dB at ss, 1.62 V, 125 C, and the skew read 100 ps at ss, 1.62 V, 125 C, with the CT OTA's unity-gain frequency
under 100 MHz at every hot crossing. Each block was mended (design failures, "Retiming delay over the crossed
corners", "SC OTA gain at the hot, slow crossing", "CT OTA unity-gain frequency at the hot corners" and "Skew as
charge on the extracted core"). The two crossings that missed and that the kit's corners can express are rows of
the sign-off: clock_retiming_delay_cold (ff, 1.98 V, -40 C, through ff_hot with `at = {temp = -40}`) and
sc_ota_gain_hot (ss, 1.62 V, 125 C, through ss_cold with `at = {temp = 125}`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It judges
every row of the specification on the benches of this repository, at the typical, slow-cold and fast-hot corners and
under mismatch. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
still has rows on the pending list, `signoff/pending`, which CI prints.

## Running it

`make main` and `make check` each do all the set-up on a fresh machine with the PDK and the EDA tools installed:

| Command | What it does |
|---|---|
| `make main` | Builds the netlists, the layout and the sequencer library, runs the whole modulator at tt for -0.5, 0 and +0.5 of full scale, and writes the mean bit densities and a plot to `build/main` |
| `make check` | Builds everything from source, runs the tests and then `signoff run` whole on each configuration in `signoff/`. CI runs this through `.ci/run`, which also prints the sum of the sign-off's run times |
| `make layout` | Draws `build/layout/ct_integrator.gds` with Magic in about 4 s (also part of `make all`); `make layout-picture` renews `doc/ct_integrator_layout.png` |
| `make timing` | Runs the conversion deck cut to 100 clock cycles at tt and prints its CPU seconds a cycle |
| `make -j7 crossed` | Runs each block's shortest bench once at the crossed corners of `records/crossed.toml` (outside CI), each run in its own folder, with the logs and `summary.txt` in `build/crossed` |

`make main` and `make check` start with `make setup`, which installs NumPy, Matplotlib and pytest from PyPI. The
tools themselves are ngspice 45 (with its Verilator shim for d_cosim), xschem, Magic, Netgen, KLayout, Verilator,
Icarus Verilog, Yosys and `signoff`, with the SKY130 PDK under `$PDK_ROOT`.

## The drawn core

The CT integrator (OTA, resistors, capacitors and DAC switches) is drawn by `layout/ct_integrator.tcl`, a Magic
script that places the kit's devices and routes them on metal2 stubs, metal3 tracks and metal4 columns. The input
pair is a common-centroid quad with dummies at both ends of its two rows, the first-stage pairs are interleaved
ABBA, the 12.5 kOhm units of R_in, R_dac and R_pre are interleaved unit by unit with a dummy at each end, and C_int
is 2 + 2 MIM units in ABBA order inside a ring of tied dummies. The dummy input switches sit beside the leg switches
that they match. The OTA outputs, the network side of the outputs and the CMFB loop are separate labelled pins that
the top level joins, so that ct_ac breaks the loops of the drawn cell itself.

![CT integrator layout](doc/ct_integrator_layout.png)

The leg columns and the R-DAC chains' joints keep 8 um from the OTA's inner nets, the virtual grounds and the CMFB
sense, because closer wiring read as R-DAC skew (design failures, "Skew as charge on the extracted core"). A 24 fF
MIM across each R_pre (C27, C28) supplies the charge of the drawn R_pre line during the precharge of the RC test.

The cell is 271.7 um by 497.8 um. Magic's full rules and the kit's KLayout deck find no error, and LVS matches 197
devices and 30 ports. The drawn core has a sign-off of its own, `signoff/ct_integrator.toml`, which lists only the
core and the OTA that its LVS takes from the schematic. Its stability bench, ct_ac, loads the core with the SC
integrator as bench material (the deck includes the SC netlists itself), so the CT phase margin row is judged on the
extracted core. `signoff run signoff/ct_integrator.toml` on the tree of commit d5d7211 ended SIGNOFF PASS, with DRC,
LVS, extraction, the planted layout fault and the row all passing: the common-mode margin read 70.7, 66.0 and
75.4 deg at tt, ss_cold and ff_hot, the same figures to the last digit as ct_ac in the modulator's configuration,
where signoff supplies the SC cells in place of the included netlists. The
picture comes from `make layout-picture`. Extraction is capacitance only. Each C_g carries about 2 fF of wiring, of
which 1.35 fF remains in differential mode, so the MIM is drawn at 9.77 fF, and C_int reads 1565 fF differential
with 67 fF of wiring. On the first drawing (CI run of commit f140101) the extracted wiring added about 230 fF to each
virtual ground, 125 to 132 fF to each leg node, about 3 % to C_int and 2.1 fF across each 10.7 fF C_g.

## Benches

Each bench is an ngspice deck (or, for testmode, a script that writes its decks) with the sequencer acting through
d_cosim wherever the whole modulator runs. Every run takes one thread, and every bench simulates the extracted CT
integrator with the schematics of the other cells.

| Bench | What it simulates | Rows | Clock cycles | Time of one run in CI |
|---|---|---|---|---|
| ct_ac | The ct_integrator cell, AC with the DM and CM loops broken at its pins, legs on the references and on VTP/VTN, each in both clock phases, loaded by the SC integrator, whose netlists the deck includes as its own | ct_pm_dm, ct_pm_cm, ct_ota_gain, ct_ota_ugf | | 182 to 404 s |
| ct_offset | CT OTA input offset in the integrator cell, 30 samples | ct_offset, ct_offset_sigma | | 14 to 36 s |
| ct_swing | The ct_integrator cell loaded as in ct_ac, y1 ramped into both limits by 0.2 V differential at the input | ct_swing | | 170 to 179 s |
| ct_switch | The input, leg and S_pre switches of the cell at every voltage they pass, from their DC drop or a 1 Hz AC run | ct_switch_resistance | | 129 to 221 s |
| sc_ac | SC integrator in the integrating phase | sc_pm, sc_ota_gain, sc_ota_gain_hot | | 1 to 2 s |
| sc_feedback | SC integrator held in the integrating phase by clock_gen, with the comparator and the CT integrator's C_g on x2, AC current into the outputs at TRIM 0 and 7 | sc_feedback_factor | | about 35 s (`signoff sim`) |
| sc_settle | SC integrator driven by clock_gen and loaded by the comparator and the CT integrator's C_g, with low and high MIM density | sc_settle, sc_settle_fine, sc_settle_target | 2 x 28 | 327 s |
| sc_swing | SC integrator with clock_gen, comparator and the CT integrator's C_g, x2 stepped about 100 mV a cycle into both limits | sc_swing | | 449 to 564 s |
| comparator | Comparator at 1 mV, 300 mV and 600 mV, decision time, kickback and retiming | comparator_decision, comparator_kickback | 11 | 126 to 194 s |
| comparator_offset | Comparator offset by 12 bisection steps, 30 samples | comparator_offset, comparator_offset_sigma | | 8 to 30 s |
| clock_gen | Phases, non-overlap, early lead and t_d | clock_nonoverlap_min, clock_nonoverlap_max, clock_phi2_width, clock_retiming_delay, clock_retiming_delay_cold | 8 | 73 to 82 s |
| rdac_skew | Clock generator, comparator with its driver, both integrators: 1100 and 1010 forced at full reference, y1 compared | rdac_skew, rdac_wander | 36 | 516 to 743 s |
| impulse | Whole modulator in the impulse test at 0.3 of full scale | impulse | 74 | 875 s |
| conversion | Whole modulator in run mode | conversion_typical, conversion, conversion_mismatch, power | 248 | 1444 to 1676 s |
| startup | Whole modulator from a 1 us supply ramp | startup | 76 | 533 to 570 s |
| testmode | R_pre,path and C_int from the precharge, then the whole modulator in the RC test with 50 mV at the input | testmode, testmode_mismatch | 180 to 222 | 1090 to 1605 s |

The times are the wall time of one run in the CI run of commit 22e4349, on the 8-core design machine with seven
other runs beside it, which is how `signoff run` loads the machine. That run held 127 runs and 11.75 hours of run
time (`python3 -m olesig.runtimes`, which `.ci/run` prints), its longest run was a conversion mismatch sample
(1676 s), and `.ci/run` took 5706 s. Nine conversion runs and three RC-test runs took longer than the 25 minutes that a
run may take, so the sign-off is about twice its 6-hour budget and the pending row ci_time stands. The CI run of
commit f140101 had held 110 runs and 10.9 hours, with its RC-test runs at 2099 to 2327 s.

Since then every deck that lacked it runs on KLU, which gives the same figures as ngspice's default solver and
halves the runs with short steps (the skew bench took 590 s against 1133 s and ct_ac 568 s against 1050 s side by
side), the RC test also takes the conversion deck's relative tolerance of 2e-3, and the two configurations run one
after the other instead of putting eleven runs on eight cores. A truncation tolerance of 2 cut a conversion run by
11 % but moved the DAC edge by up to 0.12 ns, so it was not kept (design failures, "Run time of the sign-off").
The RC-test runs fell to 1090 to 1605 s, while the sum grew by the 17 runs of the new block benches and the skew's
mismatch samples at ss_cold and ff_hot.

The extracted netlist adds about 3,500 fF of wiring in 1,600 capacitors and splits each multi-finger device into its
fingers (238 transistors against 118). On the first 40 cycles of the conversion deck at tt it took 159 s of
analysis against 141 s with the schematic core, of which about three quarters is device evaluation, with 150
accepted and 50 rejected time points a cycle, most of them within 5 ns after each clock edge. The cuts made on the schematic were a
relative tolerance of 2e-3 in the conversion deck (its count of wrong decisions stayed 0), the start-up run cut from
6 to 3 us, the run-mode hold cut from 64 to 32 cycles, and the skew bench's patterns cut from 32 to 16 cycles.
Device bypass and a truncation tolerance of 3 or 7 were tried and rejected, because they moved the RC test's ramp
or made the retiming flop lose decisions (design failures, "Truncation tolerance held at 1" and "Device bypass and
the RC test"). `make timing` gave 2.53 CPU seconds a cycle for 100 cycles of the conversion deck on the schematic
core, alone, on commit 0fc8573 before the core was drawn. It was not rerun on the extracted core.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: ct_ota, ct_integrator, sc_ota, sc_integrator, comparator, clock_gen |
| `spice/olesig.spice` | Top level, hand-written, with the sequencer through d_cosim |
| `rtl/` | The sequencer (SystemVerilog) and its d_cosim wrapper |
| `olesig/` | Loop design script and the benches' measurements (Python) |
| `benches/` | ngspice decks |
| `layout/` | The Magic script of the drawn core and its picture script |
| `signoff/` | The sign-off configurations (the modulator and the drawn core), the specification's limits and the pending list |
| `records/` | The configuration of the crossed corners, run outside CI by `make crossed` |
| `tests/` | Tests of the scripts, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| `doc/` | Design review and design failures |
