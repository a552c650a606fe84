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
   With standard-Vt PMOS devices (|Vt| 1.0 to 1.17 V cold) the input pair kept about 0.27 V of headroom at 1.62 V.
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
