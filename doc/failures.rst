Design failures
===============

Each entry is a failure met while building the modulator, with its cause and the fix that was kept.

The figures below come from the schematic, in the block benches (ct_ac, sc_settle, comparator and clock_gen)
and first whole-modulator runs made while each block was designed. Those runs were not kept, so the figures
name no run, and the README's results replace them where the two differ.

Sequencer outputs on the wrong nodes
   In the first co-simulation of a small counter the outputs appeared shifted by two places and the count never
   moved. The d_cosim shim for Verilator maps the first node of an instance's list to the most significant bit of
   the wrapped module's vector, for inputs and outputs alike. The wrapper ``olesig_cosim`` now documents that
   order and the top level lists both vectors MSB first.

Sequencer rejected by Icarus
   The first sequencer set its control structure with named assignment patterns, which Verilator and Yosys read
   and Icarus 13 rejects. The decode function now assigns each field, so all three tools take the same source.

Cf2 reset against the comparator
   Resetting Cf2 for the whole of phi1 in pass-through mode would clear x2 just as the comparator samples it at
   the clock's rising edge. The reset is gated by PHI1 and CLKR, so it starts after the decision.

Impulse one cycle late
   The first whole-circuit impulse run forced its DAC pulse in cycle 65, not 64. The sequencer reset its copy of
   MODE to 00, so any other mode looked like a change at the first edge and restarted the hold. The first edge after
   reset now only takes MODE, and every mode leaves the hold at the 64th edge.

CT OTA headroom at ss_cold
   With standard-Vt PMOS devices (threshold 1.0 to 1.17 V in magnitude, cold) the input pair kept about 0.27 V of headroom at 1.62 V.
   The second stage became NMOS common source, and LVT or standard devices are used where headroom decides.

CT OTA gain of 55 dB
   A PMOS common-source second stage with L = 0.35 um gave 55 dB. An NMOS L = 0.5 um stage with an L = 1 um PMOS
   source and L = 4 um first-stage loads gives 74 to 77 dB over the corners.

CT output common mode 13 to 26 mV off
   The CMFB drove half of the first-stage loads, and the two kinds of mirror disagreed. It now drives the whole
   tail, so the currents track by construction.

CT common-mode phase margin 47 to 57 deg
   The CMFB sense resistors (W = 1 um, 768 um long) carried enough poly capacitance to make a lagging divider.
   They are now W = 0.35 um with 90 fF across each, and the tail and CMO diode use short channels.

CT offset sigma 1.8 mV
   LVT PMOS loads of small area set the offset. Standard PMOS loads with L = 4 um on their own bias diode and a
   W = 64 um input pair bring it to 1.1 mV.

CT OTA latched low
   A second DC state with both outputs near 0 V exists wherever the output common mode feeds the input common
   mode (precharge or any resistive feedback). Two standard-Vt devices with their gates on VCM now take the tail
   when the input common mode collapses, and a forced start recovers.

Switch resistance at mid-rail
   Standard-Vt transmission gates measured 14 kOhm at 0.9 V at ss_cold. The switches are LVT and sit at the
   virtual grounds, where the voltage is fixed.

R-DAC shoot-through
   The leg switches overlapped by about 8 ps at each edge. The NAND and NOR gates that select the legs were sized
   so that each switch opens before its partner closes.

PHI2 too narrow at ss_cold
   PHI2 measured 11.0 ns because the delay that makes the early phase lead also held back the main phase's rise.
   The main phase is now a NAND of the start signal and its delayed copy, so it rises with the early phase.

Early phase behind the main phase
   The main phase rose 30 to 60 ps before the early phase, whose NAND pull-up drives the heavier load. The main
   phase's PMOS was halved.

Delay spread over corners
   The early lead, the non-overlap gap and t_d spread widely with inverter delays. They are now made with weak
   long-channel NMOS pull-downs, whose delay changes least between ss_cold and ff_hot (t_d: four inverters with
   L = 3.5 um NMOS, 2.6 to 3.9 ns).

Comparator kickback 3 mV at ss_cold
   The losing input device was barely on, so its drain still slewed 1 ns after the clock. An LVT pair helped but
   left 3.5 mV at a 0.6 V input. Small clamps now pull both pair drains down once one side has decided, which
   leaves 0.17 mV.

Comparator frozen by its clamps
   The first clamps returned to VSS and held a drain low against the reset, so COMP stopped toggling at ss_cold.
   They now return through the tail, which is off during reset.

BIT and BITB skew of 94 ps at ss_cold
   The output PMOS was slow and the pass-gate half of the complementary pair lagged. A 2.75:1 output stage, a
   weaker middle stage and a wider pass gate give 25 ps. The same change took the clock phases' skew from 80 to
   33 ps.

Whole-circuit runs twice as slow as needed
   The first whole-modulator decks gave .tran a print step of 50 ps, which ngspice also takes as the largest
   internal step, so every cycle cost at least 500 time points. The step is now 1 ns and the truncation-error
   control places the points at the clock edges.

Sign-off run over two hours
   The first whole ``signoff run`` took 8518 s on 8 cores, over the two hours that a CI run may take. The ngspice
   counters of a 10-cycle conversion run at tt showed the cause: at the default charge tolerance (0.01 pC) the
   step control followed femtocoulomb gate charges, and every clock cycle took about 310 accepted and 125
   rejected time points. A tolerance of 0.1 pC halved them, but a conversion run at ss_cold then lost decisions.
   With x2 at -0.22 V the comparator decided correctly, and a single 0.37 ns step across the CLKR edge threw the
   retiming flop's master node back to the old bit. The zero-input run at ss_cold had 2 such errors in its window
   at 0.1 pC and 8 at 0.3 pC, and a run at the default tolerance (ss_cold, -0.5 of full scale) had none. The
   whole-modulator decks now set 0.05 pC, with KLU as well except in the RC test, where KLU failed to converge at
   ss_cold. The conversion run prints its count of wrong decisions, and it was 0 in all twelve conversion runs of
   the sign-off, which now takes 5266 s. The impulse bench keeps the default tolerance, because 0.1 pC moved its
   error from 1.2 to 1.9 % of V_RT.

RC-test ramps 0.7 cycle late
   The summed count ran two codes above its prediction at tt and ff_hot. Each R_dac line carries 83 fF to the
   substrate (measured in ngspice, twice the first estimate), and at the start of a ramp its leg steps by 0.31 V
   while the line still carries the precharge current. The charge C V / 6 then reaches the virtual ground late, and
   y1 started 8.9 to 15.9 ns after the enable edge (ct_integrator alone, at the three corners). A 14 fF MIM from each
   leg node to its virtual ground feeds that charge in at the edge, and the ramp now starts 2.4 to 2.6 ns after it,
   the OTA's own lag. The count error was 0 at tt and ff_hot on the schematic afterwards.

R-DAC edges that differ by direction
   The single-rail retiming flop rose 0.7 ns later than it fell at ss_cold. BIT, DACON and PRER now each come from
   a dual-rail driver. On the rising CLKR a NAND rail pulls exactly one of set and reset low, which flips a NAND
   latch, and BIT and BITB leave it through twin buffers. The masters open only after the rails are released, so a
   bit that changes while CLKR is high cannot reach the latch. The skew bench reads -1.5, -1.7 and -4.2 ps at tt,
   ss_cold and ff_hot on the schematic.

Skew bench started from the wrong latch state
   The first skew run began with DACON at 1 and PRER at 0, because the driver's latches hold no state before the
   first clock, so y1 started near 1 V and the skew read -46 ps. The deck now starts the latches in the sequencer's
   reset state.

DAC edge moved by the time step
   At a 0.05 pC charge tolerance the skew bench placed the DAC edge at 3.12 ns instead of 3.77 ns and moved it by
   about 0.3 ns from cycle to cycle, which read as -153 ps of skew and 85 ps of wander. The default 0.01 pC was not
   right either (3.26 to 3.84 ns). The skew deck limits its steps to 50 ps, which holds the edge within about 2 ps.
   The whole-modulator decks keep 0.05 pC for their run time, so their DAC edge times carry an error of this size.
   Their bit densities are not sensitive to it, and their edge figures are quoted as read.

Truncation tolerance held at 1
   ngspice reduces trtol to 1 for the whole circuit when XSPICE devices are present, which roughly triples the
   whole-modulator run time. Raising it again with the control variable xtrtol (3 or 7) halved the conversion run,
   but gave 8 to 28 wrong decisions a run, so it stays at 1.

Device bypass and the RC test
   Device bypass with a relative tolerance of 2e-3 cut the RC-test run by a quarter, and the conversion figures stayed
   clean, but the ramp's zero crossing moved by 0.8 cycle and the count error went from +2 to +4. A check that only
   counts decisions can miss an integration error, so the RC test now prints ramp_error_cycles, its ramp's zero
   crossing against R_pre,path C_int. The conversion deck uses the relative tolerance without bypass.

make timing without its sequencer
   The timing runner left $ROOT unexpanded in the bench file that it includes, so d_cosim did not load and ngspice
   ran the modulator without its sequencer and without an error. It now inlines the bench file.

Offset bench step
   A 0.1 ns time step on the comparator's first decision moved its offset by 0.6 mV. The offset bench uses 50 ps.

Stability and the control lines' drive
   With DACON sharing one 1 kOhm driver node with PRER and the other low control pins, the CT common-mode margin at
   ss_cold fell to 55.4 deg, against 60.7 deg with a driver for each pin. The drive impedance of the CT cell's control
   lines is part of its stability, and ct_ac drives each pin on its own, as the top level does.

Layout: coupled signal columns
   The first routing of the core put every vertical column at the right edge in the order of the net names, so each
   P and N pair ran side by side. The OTA's first-stage drains carried 410 fF each, 100 fF of it to each other, and
   the virtual grounds 490 fF. The columns now stand near their own stubs, signal nets keep 2 um from their
   neighbours and the OTA sits beside the capacitors, which leaves 133 fF and 235 fF.

Layout: C_g under its own wiring
   C_g (10.7 fF) first carried 6.2 fF of wiring across its plates, from long parallel columns. Moving the small
   capacitors beside the C_int ring, above their switches, leaves 2.1 fF, of which 0.6 fF is the MIM's own edge.
   Those 2.1 fF still raise g by about a fifth on the extracted core.

Layout: interleaved output stage
   Interleaving the OTA's output devices in ABBA order tripled the coupling between OTA_OUTP and OTA_OUTN, so the
   output stage is drawn side by side.

Layout: impulse error of 43 % on an intermediate drawing
   One intermediate layout gave an impulse error of 43 % of V_RT at tt, with x2 flat after the pulse. The next
   layout, and the present one, give 2.67 % on the same bench. The cause was not isolated, so a start-up sensitivity
   of the extracted core is not ruled out.

Retiming delay over the crossed corners
   The retiming delay came from four inverters with 3.5 um pull-downs, and it ran from 1.86 ns at ff, 1.98 V, -40 C
   to 4.87 ns at ss, 1.62 V, 125 C, a spread of 2.6 against a 2 to 5 ns window. Two RC stages of poly resistor and
   MIM capacitor between plain inverters now set t_d. With 120 um resistors it read 4.2 to 4.5 ns, and with 82 um
   3.0 to 3.8 ns at the locked corners, but 5.14 ns at ss, 1.62 V, -40 C with high R and C and 2.34 ns at ff,
   1.98 V, 125 C with low R and C. The drivers of the RC added their own on-resistance, which follows the
   transistors, so they were made four times wider, and with 78 um resistors t_d runs 2.14 to 4.82 ns over every
   crossing (clock_gen bench, `signoff sim`, schematic).

SC OTA gain at the hot, slow crossing
   The SC OTA's gain was 68.2 dB at ss, 1.62 V, 125 C. Its p cascodes (L = 0.5 um) sat 0.13 V above saturation
   there with a gm*ro of 41, and the p side's output resistance was half the n side's. Doubling their length
   (L = 1 um, W = 96 um) gave 71.2 dB, but the extra gate capacitance at the folding node took the phase margin
   down to 52.2 deg at ss_cold. At L = 0.75 um and W = 72 um the gain was 69.8 dB, and lengthening the n cascodes to
   0.75 um as well brought it to 71.0 dB with at least 67 deg of margin at every corner (sc_ac, `signoff sim`).

CT OTA unity-gain frequency at the hot corners
   On the extracted core the OTA's unity-gain frequency with its real load was 98 MHz at tt and 77 MHz at ff_hot,
   under its 100 MHz target, because the input pair's gm falls with temperature and the Miller capacitors sit at
   their high corner there. With 0.6 pF Miller capacitors alone ff_hot reached 106 MHz on the schematic and lost it
   again on the extracted core. The Miller capacitors are now 0.55 pF with a 1.3 kOhm zero resistor (zero near
   300 MHz), which gives 108 MHz at ff_hot and 135 MHz at tt on the extracted core (ct_ac, `signoff sim`).

CT common-mode margin after the faster OTA
   The CMFB loop integrates on the same Miller capacitors, so the smaller ones raised its crossover from 46 to
   64 MHz, and the CM margin fell to 51.7 deg at ff, 1.98 V, 125 C with low R and C. The CMFB amplifier's tail is
   now split into two 20 uA sources joined by a triode device, which halves the CM loop gain. The extracted sense
   node then still held the CM margin at 55.0 deg at ss_cold, so a 0.5 pF lead capacitor across the triode device
   was added, and the CM margin is at least 65.4 deg at every corner and crossing that was run.

CMFB mirror in weak inversion
   One trial shortened the CMFB's LVT PMOS mirror to L = 0.5 um. It ran in weak inversion with 0.35 V on one side
   and 1.31 V on the other, and DIBL moved the output common mode 70 mV at ff, 125 C. The mirror stays at L = 1 um.
   Halving the CMFB's DC gain leaves the output common mode 11 to 28 mV under VCM on the extracted core, from the
   mirror error between the tail source and its diode.

Skew as charge on the extracted core
   The skew read 27 to 59 ps on the first drawing, against under 5 ps on the schematic, and it had two causes in the
   wiring. The leg columns ran 2 um beside the CMFB sense column (9.3 fF to legn over about 210 um) and the OTA's
   first-stage drain (6.2 fF to legp), so each change of the bit kicked the OTA. Moving only the legn-to-sense
   coupling to ground in a short deck of the core alone took tt from 31 to 6.8 ps. Each R-DAC chain also carried
   about 50 fF of joint wiring, with the P and N joints side by side, which slowed the R-DAC line so that its current
   was still settling at the sample 8.4 ns after the edge. The 1010 window of the skew bench ends on such a sample
   and the 1100 window does not, so the tail read as skew, and the figure moved with the sample instant (851 ps down
   to 40 ps at ff_hot from 6 ns before to 1.4 ns after the falling edge), which a real charge skew would not do.
   Changing C25 and C26 by -5 or +6 fF left the ff_hot figure where it was. The leg columns and leg capacitors now
   keep 8 um from the signal nets and the chains' joints keep their neighbouring tracks empty, and the skew reads
   -5.5, -13.2 and +4.0 ps at tt, ss_cold and ff_hot (rdac_skew, `signoff sim`, extracted core). Putting the two
   R-DAC chains far apart cut their coupling from 15.6 to 1.1 fF but gave -21 ps at ff_hot and ss_cold, so it was
   taken out. About -12 ps remain at ss_cold that do not move with the sample instant, and their cause is not found.

RC test late on the extracted core
   The ramp ran about 2 % slower than its prediction because the precharge loop settles through the distributed
   R_pre line, so the time constant that the command measures is R_pre (C_int - C_line / 6). The line is 83 fF of
   resistor body and about 6 fF at each joint on the drawn core, some 25 fF of C_line / 6. In a short deck of the
   core alone the ramp was 0.44 cycle late on the schematic and 0.69 cycle on the extracted core. A 24 fF MIM across
   each R_pre (C27, C28) puts that charge in during the precharge and only hangs off the output once S_pre opens,
   which left 0.07 cycle at tt and -0.06 cycle at ff_hot, and the RC test now counts 0 at tt (testmode,
   `signoff sim`, extracted core). The capacitor is sized for the drawn line, so on the schematic alone it
   overcompensates by about 0.2 cycle.

Offset bench without an operating point
   The ct_offset bench's operating point fell back to ngspice's transient step in 11 of 30 samples, because the SC
   stage in its hold leaves the CMFB node floating and the reset open, and a .nodeset did not help. The bench now
   powers up from a 200 ns supply ramp with no operating point and fails if the offset still moves by more than
   5 uV in the last microsecond.

Switch resistance read through the AC run
   The first switch bench read the resistance from a 1 Hz AC run, which also shows the slope of the resistance with
   voltage when a switch carries DC current, and it gave 8 and -133 Ohm at 0.4 and 0.65 V at ss_cold. It now takes
   the DC drop wherever more than 0.2 uA flows.

Run time of the sign-off
   KLU gives the same figures as ngspice's default solver on every deck tried (the skew at tt to 0.001 ps, the
   stability and settling figures to the printed digit), and it halves the runs whose steps are short: the skew
   bench took 590 s against 1133 s and ct_ac 568 s against 1050 s side by side on a loaded machine. The RC test on
   KLU with the conversion deck's relative tolerance counted +2 at tt and ss_cold, as the default solver had, with the
   ramp error within 0.02 cycle at tt, and its operating point at ss_cold now comes through true gmin stepping. A truncation tolerance of 2
   (xtrtol) cut a conversion run at ss_cold by 11 % with no wrong decision, but it moved the DAC edge by up to
   0.12 ns, so the truncation tolerance stays at 1. The two sign-off configurations ran side by side and put eleven
   runs on eight cores, so they now run one after the other.

Where the whole-modulator step goes
   A conversion run at tt, vin = 0, cut to 80 cycles, takes 149 accepted and 51 rejected time points a cycle, with
   4.8 Newton iterations a point and three quarters of the time in device evaluation. An iteration limit of 40 in
   place of 10 (itl4) gave exactly the same points and iterations, so every rejected step comes from the truncation
   test and none from Newton's limit. Gear integration took 44 % more points for the same bits. Device bypass cut the
   run by about a fifth with the same points, but it shifted the idle pattern at zero input by one cycle (34 of 80
   bits differ from the run without it), which confirms that it changes the trajectory, so it stays off.

SC feedback factor under its target
   The feedback factor bench reads 0.51 to 0.52 in the integrating phase, where the Blocks table plans about 0.6.
   Besides Cs and the C-DAC, each summing node carries about 120 fF of gate from the closed top-plate switch S4 and
   about 80 fF of OTA input, junctions and wiring, and the whole 141 fF C-DAC loads it at every TRIM code, because an
   idle unit holds its bottom plate on VCM. S4 carries the charge transfer, so making it smaller trades settling for
   feedback factor at ss_cold: a quarter-size S4 gave 0.552 but 8.76 ns to 1 % and never reached 0.1 %, a half-size
   S4 gave 0.539 with 8.99 ns to 0.1 %, and a quarter-size PMOS half gave 0.541 with 11.22 ns to 0.1 %. S4 stays as
   it was, and the feedback factor stays on the pending list. An earlier reading, the summing node's movement during
   the transient integrating phase, gave 0.26 to 0.31 because it took in the input charge from Cs as well.

Loop delay taken as the retiming clock
   a2' was designed for t_d = 3 ns, the retiming clock's delay, but the loop sees 4.19 to 4.66 ns. The legs cross
   0.25 to 0.4 ns after the driver's output, y1 bends about 1 ns after the legs, and the SC stage samples where PHI1E
   falls, 0.5 to 0.8 ns after CLK. With the old design, b after trim would have left its 7 % window at ss_cold and
   ff_hot. The delay is now measured on the conversion records (olesig.loopdelay), and a2' is 0.1306.

C_g wiring read single-ended
   About 2 fF of wiring sits across each drawn C_g, but the coupling between the two sides cancels part of it in
   differential mode and leaves 1.35 fF, so g was 8.7 % high rather than a sixth. The MIM is drawn at 9.77 fF.

Switches too weak at mid-rail
   At 1.62 V and -40 C the input dummy, R-DAC leg and S_pre switches read up to 1.12 % of R, against 0.2 %. The LVT
   NMOS fades above about 0.85 V under body effect, so the PMOS carries 0.9 V alone. Tying the NMOS body to its
   source would forward-bias an off switch, and a native NMOS leaks microamps at ff_hot when off. Both devices were
   widened about six times (NMOS 56/0.15, PMOS 154/0.35), with the select gates scaled to match, which met the row
   at every corner and crossing (at most 0.172 % of R).

Wide switches slowed the CT OTA
   The first widening cut the CT OTA's unity-gain frequency at ff_hot to 88 MHz, because each conducting dummy switch
   put about 0.5 pF of channel-to-gate capacitance on its virtual ground and the sum-node tracks grew from 240 to
   415 fF. A resistor of about 31 kOhm between each dummy switch half and its driver lets the gate follow the channel
   near the crossover (one per side, because a shared gate would sit still for a differential signal), which gave
   96 MHz. Drawing the PMOS switches as multi-finger devices with shared diffusion, and S_pre beside its dummy switch,
   gave 102.3 MHz.

Multi-finger NMOS switches in the layout
   The device generator alternates the gate contacts of an L = 0.15 NMOS between top and bottom, so a gate stub ran
   over the drain stubs, shorted the references in LVS and broke metal1 spacing. The NMOS switches stay as single
   fingers.

Skew window read the DAC line's settling tail
   The 1010 window of the skew bench ended on a cycle whose bit changed at that cycle's DAC edge, so y1 was read
   8 ns after a change, while its slope still rang. The tail went into the skew figure (+14.5 ps of the +18.4 to
   +18.7 ps at ff_hot). Both windows now start and end on a bit held for a whole cycle, and hold equal numbers of
   ones and zeros over 16 cycles each. Windows of unequal length made the unequal slopes of a 1 and a 0 read as
   about 58 ps on a synthetic record.

Latch state in an operating point
   With CLK held low, the comparator's retiming latch holds either state, and an operating point at ff_hot left it at
   0 despite a nodeset. The feedback factor bench drives the bit itself and checks every level before it reads.

Wide switches and the DACON edge
   With the switches six times wider, DACON drives six times more gate than before. In the CI run of commit 233eeaa
   the impulse bench found that at the end of the forced pulse the bit left the legs 0.35 ns before DACON did, so
   the legs swung to the opposite reduced reference (+119 mV against -117 mV) for that time before they returned to
   VTP and VTN, and the bench refused the record. DACON and the bit must reach the select gates together, as they
   did before the widening. The wide switches were taken out of the tree and kept on the branch switch-wide, and the
   switch row went back on the pending list. Any new widening needs DACON, PRER and the bit driven alike, and the
   impulse bench run with it.

Stale copies of the C_g branch in the SC benches
   sc_settle, sc_swing and sc_feedback loaded x2 with their own copy of the CT integrator's C_g branch and biased
   the SC stage with a copy of its bias mirror. The copy kept the MIM from before the 9.77 fF resize, switches two
   and five times wider than the cell's, and its far plate on VCM instead of the CT virtual ground. The benches now
   instantiate ct_integrator itself, held at zero by S_pre with C_g switched by the clock, and the figures moved by
   less than their last printed digit where they were compared (sc_feedback at the three corners).

Skew bench with fine steps only around the DAC edges
   The skew bench limits every step to 50 ps, 18,456 time points a run, although away from the clock's rising edge
   its circuit needs about one point a nanosecond. To make room in CI the limit was replaced by the breakpoints of a
   bench-only PWL source that drives nothing, 100 ps apart from 0.2 ns before each clock rise to 5.8 ns after it
   (steps of at most 53 ps there), which took the runs to about 12,000 points. The figures moved in signoff sim runs
   of the deck with each step control (extracted CT core, the other cells schematic). At tt the three
   mismatch samples read -2.44, -4.68 and -9.98 ps of skew and 1.03 to 1.71 ps of wander, against -2.88, -5.12 and
   -1.36 ps and 0.12 to 0.89 ps with the 50 ps step (CI run of commit 5c5a71d) and -2.25, -5.24 and -1.83 ps and
   0.09 to 0.10 ps with a 25 ps step. At ss_cold and ff_hot single samples moved by up to 4.7 ps, and the worst
   sample went from -9.9 to -11.7 ps. So the 50 ps step gives the skew within 0.7 ps of a finer one, and the
   windows do not.
   A 200 ps limit outside the windows did not mend it (-2.45, -0.68 and -14.82 ps, wander up to 2.45 ps), which
   points at the steps inside the windows, where ngspice restarts at first order and a tenth of the gap after every
   breakpoint, rather than at the coarse steps around them. A window that opened 2.5 ns after the rise, around
   the driver and the legs alone, raised the wander at tt from 0.44 to 1.47 ps on the nominal netlist. The bench
   keeps its 50 ps step over the whole run.

Model time truncated by Verilator
   The first Verilator build of the model gave records that differed from Icarus from the cycle where the loop
   closes. Verilator 5.046 evaluated ``$realtime * 1.0e-9`` inside an expression at whole nanoseconds, so the CT
   integrator stopped 0.5 ns short of every falling edge. The model now reads ``$realtime`` into a variable first,
   and both simulators give the same record to the last printed digit, noise, skew and wander included.

Operating point of the .noise run
   The CT integrator's ``.noise`` run has to use ngspice's default solver, because KLU breaks ``.noise``. Its own
   operating point did not converge with the default gmin steps ("Too many iterations without convergence"), and
   when it was given the balance that the KLU deck had found, or a bisection over a bracket of 0.4 mV around it,
   y1 came out railed at -1.1 to -1.4 V. The noise deck now makes its own bisection over the whole 50 mV bracket,
   with 500 iterations and 50 gmin steps allowed, and takes about 115 s.

x2 replay carried the loop closure
   The first comparison of the model's x2 with the transistor x2, with the transistor bits replayed, read 33 % of
   full scale at tt. Cycle by cycle the two agreed on each step of y1 to 0.2 mV and on the C-DAC step, but the
   transistor y1 stepped by about 18 mV at the clock edge that closes the loop, and with the loop open x2 integrates
   that offset for good. The comparison now fits out the loop filter's free response before it takes the largest
   difference, which left 0.82 % at tt.
