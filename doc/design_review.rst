Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan. Each finding
below comes with a concrete failing case, worked from the DT prototype's difference equations, the kit's model
files or the plan's budgets. A second review of the plan added cases S1 to S4, and the review of the first circuit, with its netlists and
waveforms, added R16 to R24. R25 to R28 were found while the corners were crossed and the core was drawn, and R29 to R33 when the drawn
circuit was read against its loop design and its block targets. The review of the drawn core added R34 to R40,
and R41 was found while the benches were read against the cells. The last column names the test or
run that covers the fix, and "not built yet" means that the covering part is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. RC corners were paired against the resistor's temperature coefficient (high R and C at -40 C), so the
       true extremes, RC 0.72 (low R and C, cold) and 1.39 (high R and C, hot), were never simulated.
     - serious
     - ss_cold takes low R and C, ff_hot high R and C, and every budget uses RC 0.72 to 1.39.
     - The three corners of the specification's limits, on which every transistor row runs.
   * - R2. With the NTF zeros at DC the prototype reaches only 54.8 dB at a 185 kHz tone for b = 0.4, and 53.2 dB
       at the untrimmed RC extremes.
     - serious
     - A resonator (g = 0.0071, C_g = 10.65 fF) puts the zeros at 359 kHz, and a 3-bit C-DAC trim set from the RC
       test holds b within 7 % of 0.4.
     - ``tests/test_loop.py`` (zero frequency, trim table over RC 0.72 to 1.39). The SNDR row needs the model,
       not built yet.
   * - R3. An R-DAC driven straight from the SR latch moves its edge with the comparator's decision time (2.4 %
       of a pulse), which costs 3 dB.
     - serious
     - A retiming flop clocked by CLKR (CLK rise plus t_d, 3 ns) drives both DACs and DOUT, and a2' is designed
       for t_d.
     - The impulse bench prints the DAC edge for a forced bit and for a comparator bit, the conversion bench the
       spread of edges in closed loop.
   * - R4. At RC 0.74 x2 reached 0.73 to 0.90 V differential, beyond the folded cascode's range.
     - serious
     - a1 = 2/15 with R = 125 kOhm and C_int = 1.5 pF, and a2 = 0.15, so y1 peaks near 0.63 V and x2 near 0.58 V.
     - The conversion bench prints peak_y1_v and peak_x2_v at every corner.
   * - R5. A count predicted from nominal netlist values missed by 13 to 17 codes at the corners, and the forced
       bit also drove the C-DAC (4 codes).
     - serious
     - R_pre,path and C_int are measured in ngspice at the run's corner, the C-DAC is held in its zero state during
       the test, and the prediction carries the rounding and the latency.
     - The testmode bench at every corner and under mismatch, and ``tests/test_testmode.py``.
   * - R6. The CPU time of about 7,700 simulated clock cycles was never counted.
     - serious
     - The first netlist is timed on 100 cycles and every bench has its CPU time in the README.
     - ``make timing`` (100 cycles of the conversion deck), the README's bench table and the wall time that CI prints.
   * - R15. A live resonator leaks 0.3 % of y1 a cycle into the RC test, about 5 % of a count.
     - serious
     - RES_EN holds C_g in its zero state in the RC test. It stays on in the impulse test.
     - The testmode bench.
   * - R7. The OTA noise budget did not add up (95 uV against 36 uV left).
     - minor
     - 150 uV budget at the worst corner, 50 nV/rtHz for the OTA.
     - A ``.noise`` estimate of the CT integrator, which will feed the model, not built yet.
   * - R8. A 50 dB SC OTA with feedback 0.54 leaves 0.58 % static error, so 0.1 % never settles.
     - minor
     - 70 dB.
     - sc_settle and its stretch row.
   * - R9. A 16-cycle reset left 7 to 12 % of y1, and a saturated start cost 2 % in the first 200 bits.
     - minor
     - 64 cycles of hold, and a window that starts 16 cycles after the loop closes.
     - The conversion rows.
   * - R10. Default XSPICE bridges add about 1 ns each way.
     - minor
     - Bridge delays of 1 ps on the inputs, 100 ps edges on the outputs, and the sequencer's own 300 ps output delay
       (a flop's clock to output). The forced bit passes through the same mux and flop as the comparator's.
     - The impulse bench's edge figures.
   * - R11. The ideal loop errs by up to 1.7 % over a sliding 200-bit window, and an unmatched DAC switch adds 0.5 %.
     - minor
     - A dummy switch in series with R_in matched to the leg switch, a fixed window start, offset sigma 1.5 mV.
     - The conversion rows, with and without mismatch.
   * - R12. Cs loads y1 only in phi1, and 0.3 pF more load moves a 60 deg design to about 47 deg.
     - minor
     - ct_ac reports the worse of both phase states.
     - ct_ac.
   * - R13. With no order between phi2 falling and the comparator, a new bit could reach the C-DAC.
     - minor
     - The retiming flop changes the bit inside phi1, 3 ns after CLK rises.
     - The impulse bench.
   * - R14. A 1.5 ns spread of the loop delay moves a2 by 2.9 %, and the CT OTA adds about 1.6 ns of lag.
     - minor
     - The loop script takes the loop delay measured on closed-loop runs at each corner and designs a2' for the
       middle of its spread (see R29).
     - The impulse row, and the test that holds the committed C-DAC to the loop script.
   * - S1. The impulse row's 5 % had no defined full scale. Against 1 V, a missing C-DAC (1.5 %), a reversed one
       (3 %) or half the R-DAC current (2.5 %) all passed.
     - serious
     - The error is referred to the reduced reference, which is the prototype's full scale in this test, so the
       limit is 5.9 mV at x2 and those cases err by 13 %, 25 % and 21 %.
     - The impulse bench, and ``tests/test_impulse.py`` with a missing, a reversed and a half-strength DAC.
   * - S2. sc_settle ran only with low MIM density, the fast case for a slow die, so a design that just met
       11 ns could need 13.8 ns with high capacitors.
     - serious
     - sc_settle runs ss, 1.62 V, -40 C with both low and high MIM density and reports the slower time.
     - sc_settle.
   * - S3. R_in stayed connected in reset and in the RC test. 50 mV at the input turned a sum of 66 into 83,
       and in run-mode reset y1 was held at -u instead of zero.
     - serious
     - The switch in series with R_in (IN_EN) is open in reset and in both test modes.
     - The testmode bench runs with 50 mV at the input, the impulse bench with 0.3 of full scale.
   * - S4. A rising-edge sequencer samples the comparator's SR latch while it may still be changing.
     - serious
     - The sequencer captures the comparator on the falling clock edge and uses it on the next rising edge.
       The flow must constrain that input with the comparator's slowest and fastest decision.
     - The testmode bench. The input constraint belongs to the flow, not built yet.
   * - A1. Found while building: a Cf2 reset that lasts all of phi1 would clear x2 before the comparator decides.
     - serious
     - In pass-through Cf2 is shorted only while PHI1 and CLKR are both high, after the decision.
     - The testmode bench.
   * - R16. At ss_cold the retiming flop's output rose 5.37 to 5.55 ns and fell 4.76 to 4.81 ns after CLK, so a
       0-to-1 change of the NRZ feedback carried a different charge from a 1-to-0 change. The DT prototype with that
       skew gives 39 dB peak SQNR (50 dB at the tt skew).
     - serious
     - A dual-rail driver in the comparator cell: every change of the bit is a rising edge on one rail, released by
       CLKR, into a symmetric latch that switches both legs alike. DACON and PRER take the same driver.
     - The rdac_skew bench and its rows (skew within 40 ps), with mismatch samples at every corner.
   * - R17. ct_ac simulated a copy of the integrator network, so it could never measure the drawn core.
     - serious
     - The OTA outputs and the CMFB loop are pins of ct_integrator (OTA_OUTP, OTA_OUTN, CM_OUT against OUTP, OUTN,
       CM_IN), joined at the top level. ct_ac instantiates the cell and breaks both loops there.
     - ct_ac, on the extracted core once the layout key is set, and the drawn core's own configuration.
   * - R18. The RC-test count ran +2 above its prediction at tt and ff_hot, because each ramp started about 0.7 of a
       cycle late.
     - serious
     - A 14 fF MIM from each leg node to its virtual ground feeds in, at the edge, the charge that the R_dac line's
       83 fF would otherwise deliver RC/6 late.
     - testmode at every corner and under mismatch.
   * - R19. Conversion at ss_cold gave +2 % of full scale at -0.5 and 0, at its limit.
     - minor
     - The loop script prints the DT loop's own figure for the bench's window, RC and trim, so that each transistor
       figure has a reference, and R16's fix removes the skew that the error pointed to.
     - The conversion rows, and ``tests/test_loop.py`` for the DT figure.
   * - R20. The sign-off held 10.4 hours of single-thread runs.
     - serious
     - ngspice's counters per bench, device bypass and tolerances only where an integrity figure shows nothing lost,
       and fewer cycles where a bench needs fewer.
     - The sum of run times that CI prints, and the pending row ci_time until the budget is met.
   * - R21. A model without the DAC's timing would pass a circuit that fails.
     - serious
     - The model takes the loop delay, the skew and its wander from block simulations.
     - The model bench, not built yet.
   * - R22. The model fault would rerun three whole-modulator runs.
     - serious
     - The agreement figure has a bench of its own (agreement.density_error_pct_fs).
     - The specification's limits, and the fault aimed at the model bench, not built yet.
   * - R23. A symmetric driver reads near zero skew on the nominal netlist and hides its rail mismatch from every row.
     - serious
     - The skew is measured as charge on y1 with the patterns 1100 and 1010, with mismatch samples.
     - rdac_skew.
   * - R24. The test modes' DACON and PRER stayed single-rail, so S_pre opened about 0.7 ns before the legs left VTP
       and VTN at ss_cold.
     - serious
     - DACON and PRER take the bit's dual-rail driver, and the impulse bench measures its pulse edges on the DAC.
     - impulse and testmode.
   * - R25. The retiming delay of four starved inverters ran 1.86 ns at ff, 1.98 V, -40 C and 4.87 ns at ss, 1.62 V,
       125 C, outside its 2 to 5 ns window at the fast crossing.
     - serious
     - Two poly-R and MIM RC stages behind strong drivers set t_d, and RC's low and high corners come with the slow
       and fast transistors.
     - clock_retiming_delay at the three corners, clock_retiming_delay_cold at ff, 1.98 V, -40 C, and the crossed
       corners of ``make crossed``.
   * - R26. The SC OTA's gain fell to 68.2 dB at ss, 1.62 V, 125 C, where its 0.5 um cascodes sat close to the edge
       of saturation.
     - minor
     - Both cascode pairs at L = 0.75 um, which keeps the phase margin above 67 deg.
     - sc_ota_gain at the three corners and sc_ota_gain_hot at ss, 1.62 V, 125 C.
   * - R27. The CT OTA's unity-gain frequency was 77 MHz at ff_hot on the extracted core, and the CT common-mode
       margin 54.4 deg at ff, 1.98 V, 125 C with low R and C.
     - serious
     - Smaller Miller capacitors with a longer zero resistor, and a CMFB amplifier with a split, degenerated tail and
       a lead capacitor.
     - ct_ota_ugf, ct_pm_dm and ct_pm_cm on the extracted core, and the crossed corners.
   * - R28. The drawn leg and R-DAC wiring coupled into the OTA and slowed the R-DAC line, which read as 51 to 59 ps
       of skew at ff_hot, and the drawn R_pre line made each RC-test ramp about a cycle late.
     - serious
     - The leg columns keep 8 um from the signal nets, the chains' joints keep their neighbouring tracks empty, and a
       24 fF MIM across each R_pre puts the line's charge in during the precharge.
     - rdac_skew and testmode on the extracted core.
   * - R29. a2' was designed for t_d = 3 ns, while the loop sees 4.19 ns at tt, 4.50 ns at ss_cold and 4.66 ns at
       ff_hot: the legs lag the driver by 0.25 to 0.4 ns, y1 bends about 1 ns after the legs, and the SC stage
       samples where PHI1E falls, 0.5 to 0.8 ns after CLK. With the 3 ns design, b after trim left its 7 % window at
       ss_cold and ff_hot.
     - serious
     - The delay is measured on the conversion records by splitting each step of y1 between the old and the new
       bit, and a2' is 0.1306 for the middle of the spread (C-DAC 75.2 fF and 9.99 fF steps).
     - The loop delay measurement's tests, the test that holds the C-DAC to the loop script, and conversion at
       every corner.
   * - R30. The drawn C_g carried about 2 fF of wiring on each side, and g read 8.7 % high on the extracted core,
       which moved the NTF zeros from 359.5 to 374.8 kHz.
     - minor
     - The MIM is drawn at 9.77 fF, because the cross-coupling of the two sides leaves a net 1.35 fF of wiring in
       differential mode.
     - The test that holds drawn C_g plus wiring to g C_int.
   * - R31. The RC test's worst ramp error read -1.30 cycles at ff_hot while its count read +1.
     - minor
     - An offset of the CT integrator moves the two ramps apart and cancels in the sum, so the bench prints both
       ramps and their mean. The +1 is quantization, because one ramp crossed zero 0.03 cycle after a sample.
     - testmode at every corner.
   * - R32. The CT integrator's switches read 1.12 % of R at ss_cold (leg switch 1146 Ohm at 0.84 V, input and S_pre
       switches about 930 Ohm), against 0.2 %.
     - serious
     - Not mended. Six times wider switches met the row and kept the CT OTA's bandwidth, but loaded DACON so that
       it lagged the bit by 0.35 ns at the end of a forced pulse, so they were taken out (not built yet).
     - ct_switch_resistance at the three corners (pending), and the impulse bench for any new drive of the select
       gates.
   * - R33. The skew bench's 1010 window ended 8 ns after a change of the bit and read the DAC line's settling tail
       as skew, +14.5 ps of it at ff_hot.
     - minor
     - Both windows start and end on a bit held for a whole cycle, with equal length and equal numbers of ones and
       zeros.
     - The skew measurement's tests (a settling tail that the old windows misread) and rdac_skew.
   * - R34. CI has too little room left for the model step. The CI run of commit 5c5a71d held 130 runs and
       6.97 hours of run time, of which conversion took 48 %, the RC test 21 %, the skew bench 11 % and start-up 4 %,
       and the model step adds about 9,000 s of runs.
     - serious
     - The start-up run ends at 2 us instead of 3 us, 0.7 us after the slowest corner settles, which halves its time
       points with the same figures at the three corners. The skew bench keeps its 50 ps step everywhere, because
       fine steps kept to windows around the DAC edges moved its skew by up to 8.6 ps (design failures, "Skew bench
       with fine steps only around the DAC edges"). The RC test already stops when DONE rises, and its precharges
       are the sequencer's. The conversion window starts at a fixed cycle after the loop closes (R9), so none of
       its 48 leading cycles can go without moving the window.
     - startup at the three corners, and the pending row ci_time until a CI run with nothing beside it measures
       the sum.
   * - R35. The drawn core's configuration listed the SC integrator and its OTA only because ct_ac loads the core
       with them, so its phase margin row was held to the schematic ("sc_integrator has no layout yet").
     - serious
     - The load is bench material. ct_ac includes the SC netlists itself, signoff supplies the listed cells in their
       place in the modulator's configuration, and the drawn core's configuration lists only ct_integrator and the
       OTA that its LVS needs.
     - ``signoff run signoff/ct_integrator.toml`` (SIGNOFF PASS, ct_pm_cm on the extracted core), and ct_ac in the
       modulator's configuration with the same figures.
   * - R36. A model that samples the input once a cycle aliases a tone at fs - 300 kHz with no rejection, and one
       stepped a few times a cycle gives a rejection set by its step rather than by the RC integrator.
     - serious
     - The model's CT integrator integrates the input in closed form over sub-steps of T/16 and between the R-DAC
       edges, with the OTA's gain as a leak and its loop crossover as a first-order lag. Halving the sub-step moved
       the alias rejection (42.93, 42.83 and 43.10 dB) by 0.09, 0.03 and 0.11 dB at tt, ss_cold and ff_hot.
     - ``tests/test_model.py`` (the closed-form response of an RC integrator to a tone at fs - 300 kHz), and the
       model bench's rows alias and alias_step. A transistor run with that tone is not part of the model bench.
   * - R37. The benches that measure what the model needs take minutes each (ct_ac 182 to 404 s, the skew bench
       516 to 743 s under load), so a model bench that reran them at three corners would add about an hour of runs.
     - minor
     - The model bench makes short characterisations of its own: one leg state and clock phase of ct_ac, a
       .noise run, the RC test's element deck, sc_ac and comparator_offset as they are, and the skew bench cut to
       20 cycles. It took 308, 297 and 263 s at tt, ss_cold and ff_hot with other runs on the machine.
     - The model bench's run times, and the README's table of each short characterisation beside its full bench.
   * - R38. One bit moves the mean of 200 bits by 1 % of full scale, and a model with a1 or a2' halved or doubled,
       no resonator or no loop delay lands within 1 % of the right one at zero input, so the agreement row cannot
       fail.
     - serious
     - The agreement bench runs at +0.5 of full scale with trim code 3, and also replays the transistor run's bits
       through the model and compares x2 at the comparator instants. The loop filter's free response is fitted out
       first, because the transistor y1 steps by about 18 mV when the loop closes and the open loop would carry
       that into x2 for good. The project row model_x2 holds the rest to 2 % of full scale, and the transistors
       read 0.82, 1.70 and 0.80 % at tt, ss_cold and ff_hot, with bit densities within one bit.
     - ``tests/test_agreement.py`` (a1, c1 and a2' halved and doubled, no resonator, g halved, and the R-DAC edge
       half a period late, each 6 to 250 % of full scale), and the agreement bench's rows model_agreement and
       model_x2.
   * - R39. A long run beside CI's own run misleads its time. A 2,048-cycle transistor spectrum takes 6,000 to
       8,000 s alone, and a run of .ci/run on commit 233eeaa took 7,958 s with crossed-corner runs beside it.
     - minor
     - The run-time row ci_time takes its sum only from a CI run with nothing beside it. Bench times measured
       outside CI say what ran beside them, and they never stand in for that sum.
     - The pending row ci_time, and the README's bench table and run times.
   * - R40. The modulator's decks place the DAC edges to tens of picoseconds. Under the conversion deck's step
       control (truncation tolerance 1, relative tolerance 2e-3, no maximum step) the skew bench read up to 44 ps of
       skew and 14 ps of wander that its 50 ps step does not show, and a 2,048-cycle spectrum would carry that error
       as second harmonic and noise.
     - minor
     - The long transistor spectra keep the conversion deck's tolerances and add bench-only breakpoint sources
       every 50 ps from 3.0 to 4.15 ns after each clock rise, where the driver and the R-DAC legs switch at tt, so
       those edges take the skew bench's step. Such windows do not reproduce the 50 ps step everywhere to the
       last picosecond (in the skew bench they moved single samples by up to 8.6 ps, R34), which is far below
       what a spectrum can resolve.
     - ``make spectra``, recorded in the README against the model's spread over start phases.
   * - R41. sc_settle, sc_swing and sc_feedback carried their own copy of the C_g branch and of the CT bias mirror.
       The copy had drifted from the cell: 10.7 fF instead of 9.77 fF, 1 and 2 um switches instead of 0.42 um, and
       the far plate on VCM instead of the CT virtual ground.
     - minor
     - The three benches instantiate the ct_integrator cell (its extracted layout in the sign-off), whose y1 S_pre
       holds near zero (C_g moved it by up to 73 mV in a rerun of the sc_swing deck at tt with y1 saved), with C_g switched by the clock as in run
       mode, and take the SC bias from its IB_SC.
     - sc_settle, sc_swing and sc_feedback.

