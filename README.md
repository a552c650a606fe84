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

Every figure below comes from the whole `signoff run` of `.ci/run` on commit 5a0ff8e in a fresh clone with an
empty HOME and nothing else on the machine. The CT integrator is its extracted layout (Magic, capacitance only) in
every bench, and the other cells are schematics with estimated wire loads (kit transistors, resistors and capacitors
with junction areas, the sequencer in d_cosim). signoff labels these rows "schematic", because the other cells are.
Nothing here comes from a model. The margin is the distance from the worst figure to its limit.

| Row | Limit | tt | ss_cold | ff_hot | Under mismatch (tt) | Margin |
|---|---|---|---|---|---|---|
| conversion_typical, conversion (% FS, at -0.5, 0, +0.5) | -2 to 2 | 0, 0, -1 | +1, 0, -1 | 0, 0, 0 |  | 1 |
| conversion_mismatch (% FS, at 0, 3 samples) | -2 to 2 |  |  |  | 0, 0, 0 | 2 |
| DT loop's own conversion figure (% FS, same window, RC and trim) |  | 0, +1, 0 | +1, +1, 0 | +1, +1, -1 |  |  |
| power (mW) | at most 7 | 2.31 |  |  |  | 4.69 |
| impulse (% of V_RT) | at most 5 | 2.06 |  |  |  | 2.94 |
| startup (us) | at most 5 | 1.25 | 1.30 | 1.17 |  | 3.70 |
| ct_pm_dm (deg) | at least 55 | 69.3 | 69.9 | 73.1 |  | 14.3 |
| ct_pm_cm (deg) | at least 55 | 70.7 | 66.0 | 75.4 |  | 11.0 |
| sc_pm (deg) | at least 55 | 67.7 | 67.8 | 71.6 |  | 12.7 |
| sc_settle (ns, to 1 %) | at most 11 |  | 4.22 |  |  | 6.78 |
| sc_settle_fine (ns, to 0.1 %, stretch) | at most 11 |  | 5.74 |  |  | 5.26 |
| testmode (codes) | -2 to 2 | 0 | 0 | +1 | 0, 0, 0 | 1 |
| rdac_skew (ps, project row, 3 samples at each corner) | -40 to 40 | -5.1 to -1.4 | -8.3 to -0.6 | -9.9 to -5.0 |  | 30.1 |
| rdac_wander (ps rms, project row, 3 samples at each corner) | at most 20 | 0.12 to 0.89 | 0.12 to 0.13 | 0.33 to 1.10 |  | 18.9 |
| ct_ota_gain (dB, project row) | at least 70 | 76.1 | 76.6 | 73.8 |  | 3.8 |
| ct_ota_ugf (MHz, project row) | at least 100 | 133.7 | 170.1 | 107.2 |  | 7.2 |
| ct_swing (V, project row) | at least 0.65 | 1.42 | 1.21 | 1.40 |  | 0.56 |
| ct_switch_resistance (% of R, project row) | at most 0.2 | 0.218 | 1.119 | 0.131 |  | missed (pending) |
| ct_offset (mV, 30 samples, project rows) | sigma at most 1.5, every sample within 4.5 |  |  |  | sigma 1.13, -3.41 to 1.87 | 0.37 |
| sc_ota_gain (dB, project row) | at least 70 | 77.6 | 77.2 | 74.3 |  | 4.3 |
| sc_ota_gain_hot (dB at ss, 1.62 V, 125 C, project row) | at least 70 |  | 71.0 |  |  | 1.0 |
| sc_settle_target (ns, to 1 %, project row) | at most 9 |  | 4.22 |  |  | 4.78 |
| sc_swing (V, project row) | at least 0.6 | 0.893 | 0.879 | 0.830 |  | 0.230 |
| sc_feedback_factor (project row) | at least 0.54 | 0.509 | 0.512 | 0.522 |  | missed (pending) |
| comparator_decision (ns at 1 mV, project row) | at most 2 | 0.65 | 1.01 | 0.51 |  | 0.99 |
| comparator_kickback (mV, project row) | at most 2 | 0.03 | 0.17 | 0.03 |  | 1.83 |
| comparator_offset (mV, 30 samples, project rows) | sigma at most 10, every sample within 30 |  |  |  | sigma 7.53, -15.53 to 15.92 | 2.47 |
| clock_nonoverlap (ns, project rows) | 0.3 to 0.8 | 0.48 to 0.50 | 0.71 to 0.73 | 0.38 to 0.39 |  | 0.07 |
| clock_phi2_width (ns, project row) | at least 11.2 | 11.93 | 11.62 | 12.06 |  | 0.42 |
| clock_retiming_delay t_d (ns, project rows) | 2 to 5 | 2.93 | 3.12 | 3.48, and 3.55 at -40 C |  | 0.93 |

The drawn core's own configuration passed in the same run (SIGNOFF PASS): DRC, LVS, extraction, the planted
layout fault, and ct_pm_cm on the extracted core with the figures above. The modulator's configuration ended
SIGNOFF OPEN with 32 of its 44 rows met, because the model and the sequencer's checks and flow were not built then.

The model, the agreement bench and the sequencer's checks came later. Their rows below come from `signoff sim` of
each bench on commit 8ba3ccd (model and agreement at the three corners, sequencer and flow once), with other runs on
the machine. The model rows are the real-number model's figures (level "model") with parameters from short
characterisations of the same netlists at each corner, the agreement rows set a transistor conversion beside the
model, and the sequencer and flow rows are logic. signoff labels the model and agreement rows "schematic" for the
same reason as above.

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| sndr (dB, model, worst of 61, 125 and 185 kHz after trim) | at least 55 | 59.05 | 58.47 | 58.11 | 3.11 |
| sndr_high (dB, model, stretch) | at least 60 | 59.05 | 58.47 | 58.11 | missed (pending) |
| alias (dB, model, fs - 300 kHz at -6 dBFS) | at least 30 | 42.93 | 42.83 | 43.10 | 12.83 |
| alias_step (dB, model, sub-step halved, project row) | at most 0.5 | 0.09 | 0.03 | 0.11 | 0.39 |
| ct_noise_active (nV/rtHz, .noise estimate, project row) | at most 50 | 22.2 | 17.7 | 29.5 | 20.5 |
| model_agreement (% FS, model minus transistors at +0.5) | -1.5 to 1.5 | +1 | +1 | 0 | 0.5 |
| model_x2 (% FS, transistor bits replayed, project row) | at most 2 | 0.82 | 1.70 | 0.80 | 0.30 |
| sequencer_reset (unknown output bits after reset) | 0 | 0 |  |  | 0 |
| sequencer_bench (failures) | 0 | 0 |  |  | 0 |
| flow_violations | 0 | 0 |  |  | 0 |
| flow setup / hold slack, slow corner (ns) | at least 0 | 0.0566 / 0.9296 |  |  | 0.0566 |
| flow setup / hold slack, fast corner (ns) | at least 0 | 1.6975 / 0.2586 |  |  | 0.2586 |
| sequencer_size (routed cells, project row) | at most 200 | 183 |  |  | 17 |

The open rows at this point are sndr_high, sc_feedback_factor and ct_switch_resistance (`signoff/pending`).

The conversion figure is the mean of 200 output bits (cycles 48 to 247, 16 cycles after the loop closes at the
32nd clock edge) minus the input, so one bit is 1 % of full scale. Every figure lies within 1 % of full scale of
the DT loop's own figure for the same window, RC and trim code (`python3 -m olesig.loop`), given in the row below
it. No conversion run had a wrong decision (a bit against the sign of x2, where x2 is more than 10 mV from zero).
The driver's output edge came 3.46 to 3.60 ns after the clock in closed loop at tt, 3.86 to 4.05 ns at ss_cold and
3.84 to 4.03 ns at ff_hot, and the legs follow 0.25 to 0.4 ns later.

The impulse error is referred to the reduced reference (V_RT = 117 mV), which is the prototype's full scale in that
test. On the legs the forced pulse rose 4.02 ns and fell 4.16 ns after the clock, so it is 139 ps longer than a
period. The RC test's counts were 70, 52 and 95 against predictions of 70, 52 and 94, from R_pre,path and C_int
measured at each corner (125.1 kOhm and 1.58 pF at tt). An offset of the CT integrator speeds one ramp and slows the
other by the same amount, which cancels in the summed count, so the bench prints both ramps and their mean
(-0.18, +0.28 and -0.58 cycle at the three corners). At ff_hot the first ramp crosses zero just after a sample, so
that ramp counts one code late while the mean is early. Start-up takes 1.25, 1.30 and 1.17 us, with both output
common modes 5 to 28 mV under VCM once settled.

The loop delay that the SC stage sees is measured on the conversion records by splitting each cycle's step of y1
between the old and the new bit (`python3 -m olesig.loopdelay RECORD VDD --sample-lag NS`, with the lag of PHI1E
behind the falling clock from the clock_gen bench). On the conversion runs of the CI run of 22e4349 it read 4.19,
4.50 and 4.66 ns at tt, ss_cold and ff_hot. a2' is designed for the middle of that spread (4.425 ns, so
a2' = 0.1306), because TRIM corrects RC and not the delay, and over the RC range b after trim then stays within
6.55, 6.07 and 5.84 % of its target at the three delays.

The two block targets that miss have three recorded attempts each. The switch row misses at ss_cold because the
leg switch sits near mid-rail at 1.62 V and -40 C. Switches six times wider met it, but their load on DACON made the
impulse bench's forced pulse end 0.35 ns late on the legs, so they were taken out (design failures, "Wide switches
and the DACON edge"). The feedback factor reads 0.51 to 0.52 against the planned 0.6, because the gate of the closed
top-plate switch S4 and the whole C-DAC load each summing node, and smaller S4 switches slowed the 0.1 % settling at
ss_cold (design failures, "SC feedback factor under its target").

How each of these figures got here (the dual-rail driver, the resized CT OTA, the R_pre capacitors, the loop delay
and a2', the drawn C_g) is in the design review and the design failures under `doc/`.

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
still has rows on the pending list, `signoff/pending`, which CI prints. There are two configurations:
`signoff/ct_integrator.toml` judges the drawn core alone (DRC, LVS, extraction, its layout fault and the CT
phase margin row on the extracted netlist), and `signoff/olesig.toml` judges the whole modulator and its blocks,
with the drawn core extracted in every bench.

## Running it

`make main` and `make check` each do all the set-up on a fresh machine with the PDK and the EDA tools installed:

| Command | What it does |
|---|---|
| `make main` | Builds the netlists, the layout and the sequencer library, runs the whole modulator at tt for -0.5, 0 and +0.5 of full scale, and writes the mean bit densities and a plot to `build/main` |
| `make check` | Builds everything from source, runs the tests and then `signoff run` whole on each configuration in `signoff/`. CI runs this through `.ci/run`, which also prints the sum of the sign-off's run times |
| `make layout` | Draws `build/layout/ct_integrator.gds` with Magic in about 4 s (also part of `make all`); `make layout-picture` renews `doc/ct_integrator_layout.png` |
| `make timing` | Runs the conversion deck cut to 100 clock cycles at tt and prints its CPU seconds a cycle |
| `make datasheet` | Writes `doc/datasheet.rst` and its plots from a sign-off's `report.json` and the `spec/values.csv` beside it (`DATASHEET_REPORT`, named by `DATASHEET_RUN`), with later `signoff sim` runs and the model bench's run folder at the worst corner given in `DATASHEET_MORE` (`python3 -m olesig.datasheet --help`) |
| `make model` | Builds the real-number model and its testbench with Verilator into `build/model/olesig_model` (also part of `make all`); `make model-icarus` builds the same with Icarus Verilog |
| `make -j3 spectra` | Runs the two 2,048-bit transistor spectra of `records/spectra.toml` at tt (outside CI, about 2.5 hours each, never beside a timed run of `.ci/run`) and the model bench at tt, then sets each record beside the model's spread over 16 start phases in `build/spectra/summary.md` |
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

## The real-number model

`model/olesig_model.sv` is a SystemVerilog model of the analog path, written as the loop's difference equations.
The CT integrator is advanced in closed form between events: sub-steps of T/16, the sampling instant at CLK fall and
each R-DAC edge. Over each piece it integrates the input (DC plus one tone) exactly, with the leak that the OTA's
finite gain gives through the resistors on the summing node, and the OTA's bandwidth acts as a first-order lag at the
loop's crossover. So a tone near fs is filtered as the RC integrator filters it, not aliased. The R-DAC is NRZ from
the loop delay after CLK rise, its 0-to-1 and 1-to-0 edges differ by the skew, and each edge wanders by a seeded
Gaussian draw. The SC integrator takes c1 y1 and the C-DAC step (TRIM[2:0] on the ladder of `olesig/loop.py`) with
the leak and gain error of its finite OTA gain and the incomplete settling of phi2, the comparator adds its offset,
and the resonator moves g x2 into the CT summing node once a cycle. Noise is a seeded sequence: the CT integrator's
input-referred density from `.noise` over the band, and kT/C of Cs and C_g. ngspice has no periodic noise analysis, so
these noise figures are estimates. The model obeys the sequencer's controls (hold with S_pre, RC test with T_SWAP,
impulse test, pass-through), so the sequencer's own bench runs around it.

Every circuit figure is a parameter with the nominal design value as its default, and each can be set at run time by
a plusarg of the same name (`+r_in=125.1e3`). `model/olesig_model_bench.sv` runs the model with the sequencer, timed
like the transistor benches, and writes one line per comparator instant. `make model` builds it with Verilator into
`build/model/olesig_model` (part of `make all`), and `make model-icarus` builds the same testbench with Icarus
Verilog, which gives the same record to the last printed digit.

### Model bench

The command bench `model` (`python3 -m olesig.model`) first characterises the blocks at the run's corner, through
the same header and netlists as every other bench, and then runs the model with what it measured:

| Model parameter | Characterisation in the model bench | Full bench that measures the same figure |
|---|---|---|
| ct_gain_db, ct_loop_hz | CT integrator in run mode, bit at 1, phi1 state, SC load, balanced by bisection, DM loop broken at the cell's pins (OTA gain at 10 Hz, loop crossover) | ct_ac (two leg states, both phases, CM loop too) |
| ct_noise | `.noise` of the same circuit without KLU, 1.22 to 625 kHz, input-referred to the input, devices of ct_integrator only | none |
| r_in, r_dac, r_pre, c_int | R_pre,path from the settled precharge current and C_int from its time constant | testmode (the same deck) |
| cs, cf2, c_g, cdac_base, cdac_step | design ratios of `olesig/loop.py`, scaled by the measured C_int for kT/C | none |
| sc_gain_db, sc_tau | sc_ac unchanged (DC gain, and 1 / (2 pi f) at the loop crossover) | sc_ac |
| comp_offset | comparator_offset unchanged, nominal netlist | comparator_offset (30 samples) |
| loop_delay, skew, wander, sc_time | the skew bench cut to 20 cycles (1100 twice, 1010 three times, 8-cycle windows), leg crossing after CLK rise less the lag of PHI1E after CLK fall, PHI2 width | rdac_skew (36 cycles, 3 mismatch samples), clock_gen |

The trim code is the one that the RC-test table gives for the count predicted from the measured R_pre,path, C_int
and DAC edge. The spectrum is 32,768 bits after 512 settling cycles, Hann-squared, at 61, 125 and 185 kHz from -12 to
-1 dBFS in 1 dB steps, and the peak SNDR is the worst tone's best level. The alias tone is at fs - 300 kHz, -6 dBFS,
and its run is repeated with the sub-step halved. The bench writes `sndr_levels.csv`, `spectrum_worst.csv` and
`alias_spectrum.csv` in its run folder for the datasheet.

The characterisations beside the full benches (schematic cells with the extracted CT integrator; model bench runs
`build/run/model_CORNER` on the tree of commit b504e16, full benches from the CI run of commit 5c5a71d):

| Figure | tt short / full | ss_cold short / full | ff_hot short / full |
|---|---|---|---|
| CT OTA gain (dB) | 76.11 / 76.11 | 76.59 / 76.59 | 73.75 / 73.75 |
| CT OTA unity-gain frequency (MHz) | 133.73 / 133.73 | 170.06 / 170.06 | 107.22 / 107.22 |
| CT loop crossover, legs on the references, phi1 (MHz) | 135.81 / 135.81 | 155.19 / 155.19 | 111.20 / 111.20 |
| R_pre,path (kOhm) / C_int (pF) | 125.098 / 1.5806, same | 103.368 / 1.3982, same | 152.712 / 1.7705, same |
| SC OTA gain (dB) / loop crossover (MHz) | 77.60 / 231.3, same | 77.16 / 408.4, same | 74.28 / 173.7, same |
| R-DAC edge after CLK rise (ns) | 3.81 / 3.80 to 3.85 | 4.32 / 4.28 to 4.37 | 4.22 / 4.23 to 4.27 |
| R-DAC skew as charge (ps) | -5.3 / -5.1 to -1.4 | -0.2 / -8.3 to -0.6 | -14.8 / -9.9 to -5.0 |
| R-DAC wander (ps rms) | 0.61 / 0.12 to 0.89 | 0.13 / 0.12 to 0.13 | 0.39 / 0.33 to 1.10 |
| PHI2 width (ns) | 11.91 / 11.93 | 11.62 / 11.62 | 12.03 / 12.06 |

The full skew bench runs only mismatch samples, so its range is set beside the short bench's nominal figure. The
short bench has one pair of bit changes between its windows where the full bench has three, so its skew reads
coarser. The model bench took 308, 297 and 263 s at tt, ss_cold and ff_hot with other runs on the machine, of which
the `.noise` run took about 115 s and the driver about 165 s.

### Results of the model

These figures come from the model (level "model"), with parameters from the characterisations above at each corner,
in the model bench runs `build/run/model_CORNER` on the tree of commit b504e16 (one seed, one start phase). `signoff
sim` of the model bench on commit 8ba3ccd gave every figure of this table again to the printed digit.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| RC-test count predicted / trim code | | 70 / 2 | 52 / 6 | 94 / 0 |
| Peak SNDR at 61 kHz (dB, at dBFS) | | 59.82 at -3 | 59.23 at -4 | 59.58 at -3 |
| Peak SNDR at 125 kHz (dB, at dBFS) | | 60.73 at -3 | 60.33 at -3 | 59.37 at -3 |
| Peak SNDR at 185 kHz (dB, at dBFS) | | 59.05 at -5 | 58.47 at -4 | 58.11 at -5 |
| sndr: peak SNDR, worst tone (dB) | at least 55 | 59.05 | 58.47 | 58.11 |
| sndr_high (stretch) | at least 60 | 59.05 | 58.47 | 58.11 |
| Worst tone: noise in band (dBFS) / H2 / H3 (dBc) | | -64.7 / -84.7 / -67.1 | -64.0 / -89.2 / -63.5 | -63.3 / -75.6 / -70.0 |
| alias: rejection of fs - 300 kHz (dB) | at least 30 | 42.93 | 42.83 | 43.10 |
| alias_step: change with the sub-step halved (dB, project row) | at most 0.5 | 0.09 | 0.03 | 0.11 |
| CT integrator noise, all devices (nV/rtHz) | | 98.1 | 77.6 | 125.0 |
| of which the kit resistors (nV/rtHz) | | 95.6 | 75.5 | 121.5 |
| ct_noise_active: transistors and switches (nV/rtHz, project row) | at most 50 | 22.2 | 17.7 | 29.5 |

The worst tone is 185 kHz at every corner, as in the architecture's DT prototype. The stretch row is missed by 0.95
to 1.9 dB. One record of 32,768 bits spreads by about 1 dB with its trajectory: a run at ss_cold whose skew did not
reach the model (0 against -0.16 ps) read 59.42 dB at the worst tone, against 58.47 dB here.

The block target of 50 nV/rtHz for the CT integrator is read as the share of its transistors and switches, because the thermal noise of the four
125 kOhm resistors (91 nV/rtHz at 27 C from 4kTR alone) is a budget item of its own in the architecture's noise
budget. The `.noise` run checks that the resistors make noise: it fails when their share is under a third of that
figure.

### Agreement bench

The command bench `agreement` (`python3 -m olesig.agreement`) runs the same characterisations, the conversion deck
at +0.5 of full scale (248 cycles, window from cycle 48, trim code 3), and the model twice without noise, because a
transient has none: on its own for the bit density of the same window, and with the transistor run's bits forced
through its mux, so that its x2 at every comparator instant is compared with the transistor's x2, read 1 ns before
CLK rise. With the loop open a difference in the state at the start of the window stays in x2. At tt the transistor
y1 steps by about 18 mV at the clock edge that closes the loop, which the model does not do, so the fit puts the
model's y1 17 mV under the transistor's at the window's start, and x2 integrates that to 33 % of full scale over the
window. The comparison therefore fits out the loop filter's free response (y1 and x2 at the window's start and a
constant charge a cycle) and reports the largest remaining difference. The tests run
the model against itself with a1, c1 or a2' halved or doubled, without the resonator, with g halved and with the
R-DAC edge half a period late, which leave 6 to 250 % of full scale, against the 2 % limit of the project row
model_x2.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bit density, transistors / model (% FS) | | 49 / 50 | 49 / 50 | 50 / 50 |
| model_agreement: model minus transistors (% FS) | -1.5 to 1.5 | +1 | +1 | 0 |
| model_x2: x2 after the free response (% FS, project row) | at most 2 | 0.82 | 1.70 | 0.80 |
| x2 before the fit (% FS) | | 33.3 | 59.0 | 28.6 |
| Fitted y1 and x2 at the window's start (mV), charge a cycle (mV of y1) | | -17.3, -194, 0.08 | -18.2, -271, 0.60 | -17.6, -180, -0.04 |

These come from the agreement runs `build/run/agreement_CORNER` on the trees of commits 73bd1c7 (ss_cold, ff_hot)
and b5769cf (tt), whose code is the same, and `signoff sim` on commit 8ba3ccd gave the same rows again, transistors and model side by side (the transistor run on the schematic cells with the extracted CT integrator). Each run took about
1,160 to 1,165 s with another beside it, of which the conversion took 834 to 921 s. The densities agree within one bit at
every corner. ss_cold needs the largest constant charge a cycle and leaves the largest x2 difference, 1.70 % of full
scale against the 2 % limit, so that row has little margin there.

### Transistor spectra against the model

`make spectra` runs the whole modulator on transistors (extracted CT integrator, schematics of the other cells, the
sequencer in d_cosim) for 2,048 bits from cycle 48 at tt, once with a tone near the SNDR peak (136.72 kHz, bin 7,
-4 dBFS, where the DT prototype peaks) and once with a tone at fs - 300 kHz (39.707 MHz, aliased to bin 15,
-4 dBFS), both at trim code 3. The decks keep the conversion deck's tolerances and add breakpoint sources every 50 ps
from 3.0 to 4.15 ns after each clock rise, so that the driver's and the R-DAC legs' edges take the skew bench's step
(design review R40). The model runs at the same input, trim, window and length with the parameters of the model
bench at tt, over 16 start phases of the tone, and without its noise, because ngspice's devices are silent in a
transient. The records are analysed with a lobe of 2 bins, since both tones are coherent, and only the second and
third harmonics are taken out of the noise, because a 2,048-bit record has only 32 bins in the band.

These come from the records of `make spectra` on the tree of commit 233bbcb (its circuits and run-mode logic are
those of every later commit here; each record took about 2 h 40 min beside other runs) and the model bench run at tt on commit 8ba3ccd:

| Record | Figure | Transistors | Model, 16 start phases |
|---|---|---|---|
| 136.72 kHz, -4 dBFS | SNDR (dB) | 63.48 | 57.25 to 64.39 |
| | SNR (dB) | 62.97 | 55.62 to 63.95 |
| | noise floor (dBFS a bin) | -81.02 | -81.99 to -73.66 |
| | second harmonic (dBc) | -81.56 | -79.49 to -69.89 |
| | third harmonic (dBc) | -68.58 | -81.24 to -68.02 |
| 39.707 MHz, -4 dBFS | alias rejection (dB) | 44.08 | 43.08 to 43.21 |
| | noise floor (dBFS a bin) | -84.79 | -87.10 to -78.65 |

Two transistor figures lie outside the model's spread. The second harmonic reads 2.1 dB under the model's lowest,
and it sits at the record's noise floor, so neither record resolves a second harmonic. With the model's own noise
on, its spread reaches -81.75 dBc. The alias rejection reads 0.9 dB better on transistors than in the model. The kit's
res_high_po string alone accounts for 0.33 dB of this: an AC run at tt of the input's ten 12.5 kOhm units into a
virtual ground passes 0.33 dB less current at 39.707 MHz than at 1 kHz, through the resistors' distributed
capacitance, which the model leaves out. The rest was not traced. The model therefore quotes the alias rejection
about 1 dB low, on the safe side of the alias row. The alias figure of the model bench (-6 dBFS, 32,768 bits,
42.93 dB at tt) differs from the 43.1 dB here because of its input level and record.

### Planted circuit fault

`tests/faults/rdac_driver_pulldown.patch` draws the pull-down of the BIT rail in the R-DAC driver at 0.42 um instead
of 4 um. BIT then falls in 1.26 ns (90 to 10 %) against 0.14 ns, and at tt the legs cross 271 ps later for a 1-to-0
change than for a 0-to-1 change. In `signoff sim` of the model bench on a patched copy, the driver deck read -375,
-616 and -267 ps of skew as charge at tt, ss_cold and ff_hot, and the model's peak SNDR fell to 47.01, 43.08 and
49.63 dB, under the sndr row at every corner (`[[fault]]` with fails = "spec:sndr").

## Benches

Each bench is an ngspice deck (or, for testmode, a script that writes its decks) with the sequencer acting through
d_cosim wherever the whole modulator runs. Every run takes one thread, and every bench simulates the extracted CT
integrator with the schematics of the other cells.

| Bench | What it simulates | Rows | Clock cycles | Time of one run in CI |
|---|---|---|---|---|
| ct_ac | The ct_integrator cell, AC with the DM and CM loops broken at its pins, legs on the references and on VTP/VTN, each in both clock phases, loaded by the SC integrator, whose netlists the deck includes as its own | ct_pm_dm, ct_pm_cm, ct_ota_gain, ct_ota_ugf | | 73 to 157 s |
| ct_offset | CT OTA input offset in the integrator cell, 30 samples | ct_offset, ct_offset_sigma | | 5 to 8 s |
| ct_swing | The ct_integrator cell loaded as in ct_ac, y1 ramped into both limits by 0.2 V differential at the input | ct_swing | | 42 to 56 s |
| ct_switch | The input, leg and S_pre switches of the cell at every voltage they pass, from their DC drop or a 1 Hz AC run | ct_switch_resistance | | 36 to 87 s |
| sc_ac | SC integrator in the integrating phase | sc_pm, sc_ota_gain, sc_ota_gain_hot | | 1 s |
| sc_feedback | SC integrator held in the integrating phase by clock_gen, with the comparator and the CT integrator's C_g on x2, AC current into the outputs at TRIM 0 and 7 | sc_feedback_factor | | 31 to 114 s |
| sc_settle | SC integrator driven by clock_gen and loaded by the comparator and the CT integrator's C_g, with low and high MIM density | sc_settle, sc_settle_fine, sc_settle_target | 2 x 28 | 406 s |
| sc_swing | SC integrator with clock_gen, comparator and the CT integrator's C_g, x2 stepped about 100 mV a cycle into both limits | sc_swing | | 368 to 402 s |
| comparator | Comparator at 1 mV, 300 mV and 600 mV, decision time, kickback and retiming | comparator_decision, comparator_kickback | 11 | 85 to 91 s |
| comparator_offset | Comparator offset by 12 bisection steps, 30 samples | comparator_offset, comparator_offset_sigma | | 5 to 8 s |
| clock_gen | Phases, non-overlap, early lead and t_d | clock_nonoverlap_min, clock_nonoverlap_max, clock_phi2_width, clock_retiming_delay, clock_retiming_delay_cold | 8 | 48 to 56 s |
| rdac_skew | Clock generator, comparator with its driver, both integrators: 1100 and 1010 forced at full reference, y1 compared | rdac_skew, rdac_wander | 36 | 285 to 340 s |
| impulse | Whole modulator in the impulse test at 0.3 of full scale | impulse | 74 | 577 s |
| conversion | Whole modulator in run mode | conversion_typical, conversion, conversion_mismatch, power | 248 | 941 to 1153 s |
| startup | Whole modulator from a 1 us supply ramp | startup | 36 | 181 to 195 s (outside CI, see below) |
| testmode | R_pre,path and C_int from the precharge, then the whole modulator in the RC test with 50 mV at the input | testmode, testmode_mismatch | 180 to 222 | 770 to 1085 s |
| model | Short characterisations (CT loop gain, .noise, R and C, sc_ac, comparator_offset, the driver over 20 cycles), then the real-number model's spectra | sndr, sndr_high, alias, alias_step, ct_noise_active | 20 | 222 to 373 s (not in that CI run) |
| agreement | The model bench's characterisations, the conversion deck at +0.5 of full scale, and the model beside it | model_agreement, model_x2 | 248 | about 1,160 s (not in that CI run) |

The times are the wall time of one run in the CI run of commit 5a0ff8e, on the 8-core design machine with seven
other runs beside it, which is how `signoff run` loads the machine, and nothing else on it. That run held 130 runs
and 7.31 hours of run time (`python3 -m olesig.runtimes`, which `.ci/run` prints), its longest run was a conversion
mismatch sample (1153 s), and `.ci/run` took 3575 s. No run took longer than the 25 minutes that a run may take, but
the sum is still over its 6-hour budget, so the pending row ci_time stands. Conversion holds 48 % of the run time,
the RC test 21 % and the skew bench 11 %. Every run was about half as long as in the CI run of commit 22e4349 on an
earlier design machine (127 runs, 11.75 hours, longest run 1676 s, 5706 s for `.ci/run`), where the benches were the
same but for the three SC benches that now carry the CT integrator as their C_g load.

Since that run the start-up deck stops at 2 us instead of 3 us, 0.7 us after the slowest corner settles, so it
simulates 36 clock cycles instead of 76. Its last 20 cycles set the final value, so a start-up slower than 1.5 us
now reads as still moving and fails. `signoff sim` runs of the new deck at tt, ss_cold and ff_hot (three runs side
by side, with two to five runs of other work on the machine) gave the same figures as the CI run of commit 5c5a71d,
1.249, 1.299 and 1.174 us, with 7,828 to 8,043 time points against 14,998 to 15,687, in 181 to 195 s. The other
whole-modulator runs keep their cycles. The RC test already stops when DONE rises, and its two 64-cycle precharges
belong to the sequencer. The conversion window starts at a fixed cycle after the loop closes, 16 cycles after the
sequencer's 32-cycle hold, so a shorter run would move the window and change the bits that it reads. The skew bench
keeps its 50 ps step over the whole run, because steps that were fine only around the DAC edges moved its skew by
up to 8.6 ps (design failures, "Skew bench with fine steps only around the DAC edges"). The sum of run times is
left for a CI run with nothing else on the machine to measure.

Before that, every deck that lacked it was moved to KLU, which gives the same figures as ngspice's default solver
and halves the runs with short steps (the skew bench took 590 s against 1133 s and ct_ac 568 s against 1050 s side
by side), the RC test took the conversion deck's relative tolerance of 2e-3, and the two configurations were made
to run one after the other instead of putting eleven runs on eight cores. A truncation tolerance of 2 cut a
conversion run by 11 % but moved the DAC edge by up to 0.12 ns, so it was not kept (design failures, "Run time of
the sign-off").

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

## The sequencer

The sequencer (`rtl/olesig_sequencer.sv`) is logic, so its checks run once with no process corner and signoff
labels their rows "logic". Two command benches in `signoff/olesig.toml` carry them, and both can be run alone:

| Command | What it does | Time |
|---|---|---|
| `signoff sim signoff/olesig.toml sequencer --out build/run/sequencer` | The reset test and the testbench around the real-number model, in Icarus Verilog | 2 s |
| `signoff sim signoff/olesig.toml flow --out build/run/flow` | The stock OpenROAD flow for sky130hd on one thread, then the routed timing at both corners | about 4 min |
| `make sequencer`, `make flow` | The same two scripts outside signoff, into `build/sequencer` and `build/flow` | |

### Reset test and model testbench

`python3 -m olesig.sequencer` compiles both testbenches with `iverilog -g2012` and runs them with `vvp`. The reset
test (`tb/olesig_sequencer_reset_tb.sv`) asserts RST_N before the first clock edge, while every register is still
unknown, and again in each of the four modes with COMP unknown. It releases reset between clock edges, runs
700 cycles in each mode with COMP changing now and then, and samples all 18 outputs just before every clock edge.
It prints `reset_unknown_outputs`, the number of output bits that were ever unknown from the first assertion on.

The model testbench (`tb/olesig_sequencer_tb.sv`) drives the real-number model (`model/olesig_model.sv`) with the
sequencer, as the transistor benches drive the circuit. 2 ns after every rising edge it compares the nine controls,
DONE and COUNT with the levels that the architecture's Modes gives for the phase that the scenario expects, and it
reads DOUT on the falling edges. It prints each failure and `failures`. The scenarios are:

| Scenario | Expected |
|---|---|
| Run mode at +0.25 and -0.5 of full scale | hold levels up to the 32nd edge after reset or after a MODE change, then run levels, and a DOUT density within 0.01 of 0.625 and 0.25 over 512 bits |
| RC test at nominal RC, and at 0.73 and 1.35 times it with a comparator offset of +5 and -8 mV | a hold of 64 edges before each ramp with the legs swapped for the second, each ramp lasting its count plus one edge, then DONE and the summed count (34 + 34, 25 + 24 and 43 + 46) |
| RC test with 120-cycle ramps, with a sum over 255, with one ramp and with both ramps timed out | a COUNT of 244 (122 + 122), then 255 in the other three, with DONE on the edge where the count would pass 255 (the second ramp of the 152 + 152 case lasts 104 edges instead of 153, and a first ramp that times out lasts 256 edges and ends the test) |
| Impulse test | one forced cycle with DOUT at 1, then the observe levels, and DOUT at 0 for the next 8 cycles |
| MODE changes | mid-ramp, mid-hold, on the edge where a hold would end, for one cycle only, into 11 from the second ramp and out of it, and on the edge where the second ramp trips (which wins over DONE) |
| Reset | mid-ramp and with DONE set, where every output takes the hold levels and COUNT and DONE clear at once |

Each expected count comes from the model's values, not from the RTL. y1 starts at V_TEST R_pre / R_dac and moves at
V_RT / (R_dac C_int) from the R-DAC edge, which comes the model's loop delay t_loop after the ramp's first edge,
towards the level where the comparator flips (its offset referred back through Cs / Cf2). If it gets there t_x
later, the ramp counts floor((t_x + t_loop - T/2) / T) + 2. The sequencer counts on through the second ramp with the
same counter, and a ramp that has not tripped when the count is at 255 ends the test there. COUNT reads 0 until
DONE. At nominal RC (1.53 pF) each ramp counts 34. The testbench sets R and C so that every crossing lies at least
0.2 cycle from a sample, and fails otherwise. The model runs without kT/C and with a CT OTA gain of 120 dB, because
at 70 dB the OTA's leak moves a 150-cycle ramp by half a cycle.

### Flow

`python3 -m olesig.flow` runs the stock OpenROAD flow for sky130hd from `$FLOW_HOME` with `flow/config.mk`, so
Yosys reads the SystemVerilog through read_slang. The flow repairs at both Liberty corners at once (CORNERS =
slow fast, with a hold margin of 0.1 ns). The script then loads the routed database once for each corner in its own
OpenROAD run (`flow/timing.tcl`), with the SDC and the SPEF that OpenRCX extracted at the end of the flow, and
fails if check_setup finds an unconstrained endpoint. `violations` sums the detailed router's DRC markers, the
antenna violations after repair, the signal nets that have no wire and the markers of the kit's own KLayout deck
(front end, back end and grid, on one thread) on the streamed GDS.

The slow corner is ss_n40C_1v60, because in this library the cold slow corner is the slower one. On the first
routed design the worst setup slack read -0.010 ns with it against +0.280 ns with ss_100C_1v60, and the flow was then
set to repair at the cold corner. The fast corner is ff_n40C_1v95. There is no Liberty at 125 C, 1.62 V or 1.98 V,
so these are the nearest. OpenRCX has one rule set for sky130hd, so both corners carry the same nominal wire
parasitics.

The constraints (`flow/olesig_sequencer.sdc`) time the block against the CLK pin, which also clocks clock_gen, and
carry a 5 % early and late derate. Inputs are driven by a buf_2 and outputs loaded with 20 fF.

| Port | Constraint | Where it comes from |
|---|---|---|
| CLK | 25 ns, 150 ps edges, uncertainty 0.1 ns for setup and 0.05 ns for hold | 40 MHz bench clock |
| COMP | 1.38 to 2.73 ns after CLK rise, captured on CLK fall | CLK to CLKC plus the decision, 1.72 + 1.01 ns at ss_cold with 1 mV and 0.99 + 0.39 ns at ff_hot with 600 mV (clock_gen and comparator benches, CI run of commit 5c5a71d) |
| MODE, RST_N | 0 to 5 ns after CLK rise | registers of the chip on the same clock |
| in_en, pre, rdac_en, t_swap, cdac_en, res_en, pass, force_en, force_bit | settled 2.5 ns after CLK rise | the comparator cell retimes force_en, force_bit, rdac_en and pre at CLKR, 2.93 ns after CLK at the earliest (same run) |
| COUNT, DONE | settled 20 ns after CLK rise | read by the chip |

### Results

These figures come from `signoff sim` of both benches on the tree of commit c9bb195, at level logic: the RTL in
Icarus against the real-number model, and the routed netlist in OpenSTA with OpenRCX parasitics.

| Row | Limit | Figure |
|---|---|---|
| sequencer_reset (output bits unknown after reset) | 0 | 0, over 5,783 samples |
| sequencer_bench (failures) | 0 | 0 |
| flow_violations | 0 | 0 |
| flow_setup_slow, flow_hold_slow (ns) | at least 0 | 0.0566, 0.9296 |
| flow_setup_fast, flow_hold_fast (ns) | at least 0 | 1.6975, 0.2586 |
| sequencer_size (cells, taps, fillers, decaps and diodes aside, project row) | at most 200 | 183 |

Synthesis gives 150 cells (35 flip-flops and a tie cell among them). The routed block holds 144 of them after
repair, with 18 output and 4 input buffers, 8 clock buffers, 5 hold buffers and 4 buffers added in placement. Most
of the saving over the first design (216 cells from synthesis, 250 routed) comes from the RC test's count. One
8-bit counter runs on through both ramps and stops at 255, where the first design kept a ramp counter, the first
ramp's count and a clamped adder for the sum. COUNT is the counter gated with DONE, so that its pins stay still
during the ramps. Every output is then the same edge for edge as in the first design while the count stays under
255. Only a time-out differs, since the test now ends on the edge where the count would pass 255. The transistor RC
test at tt (`signoff sim` of the testmode bench on the tree of commit c9bb195, extracted CT integrator and the other
blocks as schematics) prints the same figures as in the CI run of commit 5c5a71d, a summed count of 70 against a
prediction of 70, and writes the same waveform file.

The binding path runs from the pre register, a set flip-flop, to its port: 0.74 ns of clock tree and 1.32 ns from
clock to Q at the slow corner use most of the 2.5 ns.

The planted logic fault, `tests/faults/count_wraps.patch`, drops the counter's stop at 255. The sequencer bench
catches it with 90 failures, 30 in each of the three scenarios whose count passes 255. It was checked with `signoff
run --only faults` on a configuration that held this fault and the sequencer bench alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: ct_ota, ct_integrator, sc_ota, sc_integrator, comparator, clock_gen |
| `spice/olesig.spice` | Top level, hand-written, with the sequencer through d_cosim |
| `rtl/` | The sequencer (SystemVerilog) and its d_cosim wrapper |
| `tb/` | The sequencer's reset test and its testbench around the model (Icarus) |
| `flow/` | The sequencer's OpenROAD flow configuration, its constraints and its timing script |
| `model/` | The real-number model of the analog path and its testbench (SystemVerilog) |
| `olesig/` | Loop design script and the benches' measurements (Python) |
| `benches/` | ngspice decks |
| `layout/` | The Magic script of the drawn core and its picture script |
| `signoff/` | The sign-off configurations (the modulator and the drawn core), the specification's limits and the pending list |
| `records/` | The configurations of the crossed corners and of the long transistor spectra, run outside CI by `make crossed` and `make spectra` |
| `tests/` | Tests of the scripts, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| `doc/` | Design review, design failures and the datasheet (generated by `make datasheet`) |
