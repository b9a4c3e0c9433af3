Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults that they could show. A second reading of the plan
against the specification added two cases (S1 and S2). This table keeps each finding with its fix and
the run that covers it. "Closed loop" means the ``closedloop`` bench of ``signoff/cicada_lift.toml``,
run on the schematic (transistors with estimated wire loads) at the corner named. The figures are from
the ``signoff run`` of this version, whose table is in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Output resistance taken as half of the truth. With 4 pF a stage at ss_cold, start-up takes 7 to
       13 us and electrode recovery 2 to 4 us.
     - blocks startup, electrode
     - Stage capacitance from the charge multipliers of every stage, about 9 pF a stage over all
       slices (1.3 pF a unit slice, seven unit slices).
     - closed loop ``settle_us`` and ``recover_us`` at ss_cold: 5.03 us and 0.68 us, met
   * - R2
     - A reverse-biased macro-diode sees 2S - Vd - x from gate to source, 5.3 to 5.8 V at 3.6 V with
       the drivers on VDD.
     - blocks stress_gate
     - Drivers run from VDRV = min(VDD, 2.6 x VREF), made by ``drvreg``.
     - closed loop ``mos_gate_v`` at ff_hot: 4.54 V, met; ``drvreg`` phase margin 55.1 degrees at worst (ff_cold, CI of d4e8c89), met
   * - R3
     - With C_D clocked, Ce is starved or D_S2 sees 6.2 to 6.6 V, and no Dickson node can gate T2
       within 5.5 V.
     - blocks stack_add or stress_gate
     - C_D unclocked and returned to VDD, Vref tap and Ce chosen at ss_cold (``doc/stage_count.md``).
     - closed loop ``mos_gate_v`` at every corner, met; ``openloop`` ``stack_add_v`` at ss_cold: 2.79 V on the schematic with the new stage (case C1), met
   * - R4
     - Taking the added voltage against the low level of a clocked C_D prints about 3.3 V for a real
       1.8 V.
     - false pass
     - The Dickson output is measured with the same 5 uA on VD and VOUT unloaded, on the weight-4
       slice alone.
     - ``benches/openloop.sp``, read at review
   * - R5
     - Two-cycle loop delay: two 0.3 V packets at the first trip at ff_hot, a skip run of 24 to 34
       cycles, and a plain 3-bit gear that walks to 0 or wraps to 7.
     - risk to ripple, stuck state
     - Gear saturates at 1 and 7, steps down after 6 skipped cycles and up after 3 "low" decisions.
     - ``make ctrl-test`` gear sequences, passed; the law was replaced (case C2)
   * - R6
     - Asynchronous EN and a cold preamplifier: first decisions follow the latch offset, and a
       re-enabled charged output receives full packets.
     - risk to startup, ripple
     - Two-flip-flop synchroniser, four parked cycles, gear 7 only from the first "low" decision.
     - ``make ctrl-test`` enable sequences, passed; closed loop re-enable segment, printed as ``reenable_rise_mv`` and not bound
   * - R7
     - A comparator clocked at the end of phase 2 decides while each slice's stack node falls by
       about 6 V.
     - costs accuracy, ripple
     - CMPCLK rises about 10 ns into phase 1 (``clkgen``).
     - ``accuracy`` samples: 9.98 to 10.11 V over 24 samples, met; closed loop ``ripple_mv``, missed
   * - R8
     - A controller of 5 V gates makes the whole circuit about 850 devices and CI about 290
       CPU-minutes.
     - blocks CI
     - The benches run the controller's RTL through ``d_cosim``; electrode and stress fold into the
       closed loop.
     - CI time, recorded in ``doc/runs.md``
   * - R9
     - At ff_hot V_D is near 9.5 V in regulation, so a C_D pair to VSS holds 4.75 V each.
     - costs margin
     - C_D and Cr return to VDD, pairs wherever a capacitor can see more than 4.5 V.
     - closed loop ``mim_v`` at ff_hot: 5.04 V with the first stacking stage; 4.54 to 4.64 V in every run of the new one, which lowers V_D (schematic, ff_hot); on the extracted pump 5.43 V on slice 1's upper top capacitor, missed and pending
   * - R10
     - A speed-up pair across the divider holds 4.67 V each at the first-trip overshoot.
     - costs margin
     - The divider's upper speed-up pair has its midpoint on the three-quarter tap and its lower end
       on the half-output tap, so the worst capacitor holds 4.0 V at 10.6 V.
     - closed loop, the divider's capacitors read from the same records: 3.93 V at worst (C3, ff_hot)
   * - R11
     - The 25% efficiency stretch needs all overhead under 0.044 mW.
     - stretch only
     - None in this architecture; the row is printed as unmet.
     - closed loop ``efficiency_pct`` at 10 uA, tt: 7.4%, printed as unmet
   * - S1
     - In long regulation at gear 3 or below the weight-4 slice is parked. Leakage takes its nodes
       towards VDD, so D_S3 sees 6.4 to 7 V from gate to anode, and a later electrode step starts on an
       empty slice. A 21 us bench never shows it.
     - blocks stress_gate over seconds
     - Parked groups are refreshed every 128 cycles (case D4). The run that starts from parked
       slices is not built, and the row ``refresh`` of ``signoff/pending`` keeps it.
     - not covered yet; the pump alone showed 6.6 V on D_S3 of a slice left idle from cold
   * - S2
     - No configuration judges the added voltage and the start-up on the extracted pump, though the
       specification sets them there.
     - false pass of stack_add
     - A configuration of kind analog for the drawn pump with ``stack_add`` and ``startup`` on its
       extraction, the comparator and divider as schematic. The pump is now drawn (``layout/pump.tcl``) and
       ``signoff/pump.toml`` judges it.
     - ``signoff run signoff/pump.toml`` in CI: DRC, LVS and ``stack_add`` on the extraction

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed on its schematic runs. Each finding is kept here with its fix
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The stacking stage adds 0.39 V at ss_cold against 2.2 V, and the open-loop bench printed a
       figure that was still drifting. T3, a macro-diode into N4, held Vref 1.3 V above the tap, and
       T2 kept about 1 V of gate drive in the stacking phase and fought T1.
     - blocks stack_add
     - T3 an NMOS switch into N3 gated from N2, T2 split with its lower half gated from N2
       (``doc/stage_count.md``). The open-loop bench runs to 30 us and prints no figure while the
       added voltage drifts by more than 20 mV/us.
     - ``openloop`` at ss_cold on the schematic: 2.79 V settled to 10 mV/us on the schematic, met; on the extraction see the README
   * - C2
     - The gear climbs inside each burst, so packets grow from 15 to 55 mV and the ripple is 164 to
       186 mV.
     - blocks ripple
     - A gear law that steps down after 8 highs and then every 4 of the same skip run, and boosts to gear 7 only on the 16th low in a row, longer than any burst of a gear that carries the load (``doc/control.md``). Parked groups are refreshed every 128 cycles.
     - ``make ctrl-test`` gear and plant cases, passed; closed loop ``ripple_mv``: 122, 141 and 159 mV at tt, ss_cold and ff_hot on the schematic, and 103, 147 and 132 mV on the extracted pump, which CI judges (README)
   * - C3
     - A Python schematic writer produced the ``.sch`` files, which the project's style does not
       allow.
     - style
     - The committed xschem files are the sources, with each size's reason beside its device. The
       writer, its Makefile target and the notes that pointed to it are gone.
     - ``make netlists`` from the committed schematics, in CI
   * - C4
     - CI took 25.4 minutes and 159 CPU-minutes, most of it 24 cold-start accuracy runs, too slow
       for a 2-core machine.
     - blocks CI
     - ``accuracy`` is now a plain deck, ``benches/accuracy.sp``, whose samples start near regulation from ``.ic`` levels worked from the stage equations and average 3 to 5 us, about half the CPU time of a cold start. The two configurations run side by side in CI. With the pump extracted every closed-loop run takes about twice as long, and the open-loop decks of both configurations run 30 us on the extracted pump, so CI is still above its aim (``doc/runs.md``).
     - ``doc/runs.md``: accuracy 88 to 101 s a sample on the schematic against 187 to 191 s for the old cold start, within 5 mV of its figures at tt; the CI time of this version is recorded there
   * - C5
     - drvreg rises in 325 to 378 ns, against four parked cycles (200 ns), so the first packets run
       on a low VDRV.
     - risk to startup
     - No change. The closed loop starts pumping at 0.5 us with VDRV at 1.12 V (tt), 2.12 V
       (ss_cold) and 0.73 V (ff_hot), and VDRV is above 2.97 V by 1 us. Start-up and every stress
       row still hold, so the low first packets cost no row.
     - closed loop at tt, ss_cold and ff_hot: ``settle_us`` 3.57, 4.63 and 2.38 us (schematic, before the gear law changed), met
   * - C6
     - The comparator's 55 fF latch-output capacitors were added for the simulator, not the
       circuit.
     - costs power, speed
     - Kept. With the capacitors removed the comparator bench decided wrongly in 3 to 8 of 8 cases at ±2 mV, and in 5 of 8 at ss_cold with gear integration. A 0.1 ns step everywhere was sound but far too slow for the closed loop, and a step tightened only around the decision was not tried.
     - ``benches/comparator.sp`` at tt, ss_cold and ff_hot, schematic: no wrong decision, 5.59, 8.25 and 5.35 ns at 2 mV with the capacitors (``doc/failures.md``)

Reading review of the new stacking stage
----------------------------------------

Before the new stacking stage was run at every corner, a reviewer who had no part in it read the
specification, the worked levels and the schematic, ran nothing, and reported four faults. The
scratch runs at ss_cold and ff_hot that chose the stage came before this review.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - T2B takes its gate from N2, whose high level is only a diode drop above N3's low level. If
       Vref sits above N3 by its ripple, T2B turns itself off when VP must come down, as the split
       did once at ff_hot with the tap at N4.
     - risk to stack_add
     - No change. With the tap at N3 the closed loop measures N2's high level 1.21 to 1.44 V above
       Vref while T2B conducts, at every corner.
     - closed loop at tt, ss_cold and ff_hot, and ``openloop`` at ss_cold: 2.79 V settled to 10 mV/us on the schematic, met; on the extraction see the README
   * - D2
     - T3 shared the p-well on Vref, so its junction on N3 was forward-biased in each non-overlap
       gap (0.93 V at ff_hot, 1.01 V at ss_cold), the emitter of a vertical NPN into the deep
       n-well on V_D.
     - silicon hazard
     - T3 in its own p-well, held at the lower of N3 and Vref by two cross-gated NMOS. T3's worst
       forward bias is now 0.69 V at ss_cold for about 0.25 ns a cycle, and none above 0.5 V at
       ff_hot. The node VM between T2A and T2B is still kicked 0.58 V (ff_hot) to 0.71 V (ss_cold)
       below Vref when both gates fall. A 0.2 pF capacitor to Vref cost 0.55 V of added voltage and
       a 20 kOhm resistor 0.34 V, so neither was kept, and the row ``stack_vm_junction`` of
       ``signoff/pending`` keeps it.
     - closed loop at ss_cold and ff_hot and ``openloop`` at ss_cold, schematic, forward bias read
       from the records
   * - D3
     - The open-loop bench's second pump (5 uA on VD, VOUT unloaded) may hold Ce near 5.5 V and T2A
       near 5 V from gate to drain.
     - bench state
     - No change. The half with VOUT unloaded is a measuring state, not a product state, and the
       stress rows are judged on the closed loop. Ce's voltage in that half was not recorded.
     - not measured
   * - D4
     - Parked slices hold VS, VD and Ce only by leakage while VOUT sits at 10 V (the case S1).
     - blocks stress_gate over seconds
     - Parked groups are refreshed every 128 cycles, one group alone at the start of a burst (``doc/control.md``). A parked weight-4 slice's VS falls by 44 mV/us at ff_hot, so each group is refreshed before it falls by 0.9 V. The run that starts from parked groups at their lowest level after 19.6 us (``benches/parked.sp``, ``signoff/parked.toml``) recovers from the electrode in 1.85, 1.69 and 1.91 us at tt, ss_cold and ff_hot, with at most 4.57 V on a MIM and 4.57 V on a gate.
     - ``make ctrl-test`` refresh cases, passed; ``signoff run signoff/parked.toml`` in CI, schematic pump, passed

Review of the runs on the extracted pump
----------------------------------------

The CI runs of the drawn pump showed the faults below. Each figure names its run in ``doc/runs.md``.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Risk
     - Fix
     - Run
   * - E1
     - Gear 1 is short at tt on the extraction, so a start-up run reached 16 lows and the boost to
       gear 7 overshot out of the 2% band (6.50 us), and at ff_hot the electrode took 2.31 us.
     - startup, electrode
     - Every 16th low of a run raises the gear by two (``doc/control.md``).
     - CI closed loop, extracted: start-up 3.71, 4.68, 2.82 us and recovery 0.98, 1.73, 1.50 us at
       tt, ss_cold, ff_hot, met; ripple 106, 142, 128 mV, met
   * - E2
     - The open-loop added voltage on the extraction is 1.49 V at ss_cold and still falling, against
       3.94 V on the schematic. The extracted chain gains less a stage and VP and VS swing less.
     - stack_add
     - Not found yet. Pending (``stack_add`` in both configurations).
     - CI open loop, extracted, and a 6 us comparison run in ``doc/runs.md``
   * - E3
     - The top Dickson pair's floating midpoint gathers charge in the closed loop at ff_hot, and
       one half reaches 5.10 V.
     - stress_mim
     - A third series capacitor on the top node is planned, not drawn. Pending.
     - CI closed loop, extracted, and hand runs in ``doc/stage_count.md``
   * - E4
     - The symmetric slices' inner nets had no schematic names on the extraction, so no deck could
       start them near their levels, and the accuracy bench ran from a cold start.
     - CI time
     - Probe labels on 28 inner nets of every slice in the pump's top cell. The accuracy deck runs
       on the extraction.
     - CI accuracy, 23 of 24 samples met; one sample stopped under KLU, pending
   * - E5
     - The bench runner stopped ngspice after 30 minutes of wall time, which failed sound runs on a
       loaded machine.
     - false failures
     - The limit is gone; the sign-off's minutes bound each bench.
     - CI closed loop, 31 to 35 minutes a corner, finished
   * - E6
     - CI takes about 400 CPU-minutes and an hour on 8 cores.
     - CI over its limit on a smaller machine
     - KLU (1.5 times faster), shorter open-loop decks and the accuracy deck on the extraction.
       Still over, pending (``ci_time``).
     - this CI run, ``doc/runs.md``

Review of the redrawn Dickson chain
-----------------------------------

The runs below were made while the stacking stage, the top Dickson node and the CI time were worked
on. Each figure names its run in ``doc/runs.md``, ``doc/stage_count.md`` or ``doc/failures.md``.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Risk
     - Fix
     - Run
   * - F1
     - The extracted stacking stage adds less because of the parasitic capacitance to the substrate
       of the pumped nodes, VP and VS (removing it restores the schematic's level within 0.1 V), and
       because T2B's gate drive is one leftover diode drop, which leaves VP 0.4 V above Vref.
     - stack_add
     - The lower Dickson members of nodes 2 to 5 are turned over (1.49 to 1.61 V). Edits of the
       extracted netlist rank the other drawable changes at 0.05 to 0.2 V each. A stage with less
       charge on VP and a T2B drive that does not rest on a diode drop is not drawn. Pending.
     - bisection runs, ``doc/stage_count.md``
   * - F2
     - The top Dickson pair needs a third member: node 6 holds about 9.7 V at ff_hot, and a
       floating midpoint drifts by up to 0.5 V.
     - stress_mim
     - C6A and C6B at 44 x 40 um and C6C at 50 x 50 um, 1.31 pF in series as before. The helper's
       runs, made with a truncation tolerance that was then dropped, gave 4.66 V at most, and the
       CI run of this version judges it.
     - helper runs, ``doc/stage_count.md``; CI run
   * - F3
     - trtol above 7 makes the comparator latch resolve 2 mV wrongly.
     - false regulation figures
     - trtol stays at 7, abstol 1e-10 and vntol 1e-5 are kept.
     - comparator bench by hand, ``doc/failures.md``
   * - F4
     - The open-loop deck printed stack_add_v = 0 from a run that stopped at 61 ns.
     - a crash read as a figure
     - The deck fails a run that ends early, and both decks catch a run with no time points.
     - crossings, ``doc/failures.md``
   * - F5
     - Every mismatch sample of the open-loop deck stopped under KLU at a pd2nw clamp diode within
       0.6 us, and two accuracy samples at ff_hot stopped the same way in an earlier CI run.
     - no figure for a sample
     - Sparse is now the solver of every bench but the open-loop deck. All 24 accuracy samples
       then ran to the end (``signoff sim`` after the CI run). The open-loop mismatch samples of
       the crossings were not run again.
     - crossings, ``doc/runs.md``

Review of the gear law, the finger count and the parked levels
--------------------------------------------------------------

The next stop reread the benches and worked on the ripple at ss_cold, the stacking stage and the CI
time. Each figure names its run in ``doc/control.md``, ``doc/runs.md``, ``doc/stage_count.md`` or
``doc/failures.md``.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Risk
     - Fix
     - Run
   * - G1
     - At ss_cold gear 3 only just carries 5 uA on the redrawn chain, so its bursts reach the boost
       on the 16th low, and the one gear-5 packet that follows sets the peak (166.7 mV).
     - ripple
     - First boost on the 18th low, later boosts every 32 lows, and no first step down after an
       unboosted burst of 12 lows or more: 104.0, 148.9 and 127.4 mV at tt, ss_cold and ff_hot on the
       extracted pump, in the helper's runs and again in the CI run of commit 24c1b3d.
       At ss_cold 1.1 mV of margin is left, and bursts at tt reach 17 lows.
     - closed-loop runs, ``doc/control.md``
   * - G2
     - 10 um fingers in the drivers and macro-diodes cut the CPU time by a third to a half, but the
       slightly weaker pump then reaches the boost at tt and ss_cold.
     - ripple, start-up
     - Not kept. The closed loop on the extraction with the wider fingers missed ripple (188 to
       204 mV) and start-up at ss_cold (6.15 us) under either gear law.
     - closed-loop runs, ``doc/runs.md``
   * - G3
     - The parked bench started from levels of scratch runs that were not kept.
     - stale start levels
     - A parked drift bench and ``make park-levels`` now write them. On the extraction the parked
       bench gave no figure (phase nets without names, and no regulation before the electrode at
       ss_cold), so it stays on the schematic. Pending.
     - drift and parked runs, ``doc/runs.md``, ``doc/failures.md``
   * - G4
     - The start levels put node 6's midpoints at two thirds and one third, as if its three
       members were equal.
     - start levels off by 0.3 V
     - 0.63 and 0.26 of N6, from the member sizes. The drift bench reads 0.64 and 0.27 at tt on the
       schematic.
     - drift run, ``doc/control.md``
   * - G5
     - The configurations set KLU and three decks overrode it with Sparse.
     - solver set in two places
     - Sparse in every configuration, ``.option klu`` in the open-loop deck alone. The open-loop and
       drvreg figures did not move (2.051 V on the extracted pump, 55.9 deg on the schematic).
     - ``signoff sim`` reruns, ``doc/runs.md``
   * - G6
     - On this extraction VP reaches Vref, and the stacking stage loses its voltage in the Dickson
       chain above N3 and in T1A's 1.6 V of gate drive.
     - stack_add
     - A bootstrapped T1A gate passed DRC, LVS and pex but slowed the deck fourfold and gave no
       figure. Not kept. Pending.
     - what-if runs, ``doc/stage_count.md``
   * - P1
     - The sign-off took about 420 CPU-minutes, over three hours on a 2-core machine. The
       sign-off's extraction has one device a finger (1071 MOS instances in the whole circuit),
       and a merged extraction of our own had been dropped for 7 times more Newton iterations.
     - CI cannot finish on 2 cores
     - Magic's diode areas and perimeters were a million times too large in that extraction. Ours
       now converts them, merges parallel fingers (581 instances) and is written in a fixed order.
       A 3 us run costs 36.9 CPU-seconds a simulated microsecond against 86.4, with the same steps
       and iterations, and the figures agree with the sign-off's extraction. Efficiency and trim
       start near regulation. Solver options were tried and not kept (a looser charge tolerance
       cut 37 % and moved the output by 16 mV). On the present machine the same sign-off takes
       about 134 CPU-minutes against 120, and the whole of CI 182 against 150 with the model, gate
       and flow benches (CI of commit cd861cf, 26.1 minutes on eight cores). Pending.
     - profile and side-by-side runs, ``doc/runs.md``, "Where the time goes"
   * - P2
     - The accuracy window (3 to 5 us) holds the recovery from the hold at ss_cold.
     - accuracy figure not the regulated output
     - Confirmed on records of two samples a corner: the recovery cycle at ss_cold averages about
       50 mV below the settled cycles, which read 9.91 to 9.93 V, and at tt the window holds a
       boost's overshoot. A deck on two settled cycles with a guard needs up to 12.5 us a sample,
       which the budget cannot hold, so the 5 us deck stays and reads low at ss_cold. Pending.
     - accuracy records, ``doc/runs.md``, "Windows of the near-regulation runs"

Records of the model, logic and flow benches
--------------------------------------------

These rows come with the benches of the controller and the model. Each figure is from the CI run of
commit cd861cf unless the row names another run.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Risk
     - Fix
     - Run
   * - M1
     - The model's start-up lands 22.3 % after the transistors' at tt and 15.7 to 16.0 % at ff_hot
       and ff_cold, and 10.4 % before at ss_cold. The time is where VOUT last enters the 2% band,
       so whether the overshoot or the first gear burst after it still pokes out decides it.
     - model_startup
     - Not met then. Met since the model's mend of row L1 (``doc/model.md``).
     - CI ``model`` bench at four corners
   * - M2
     - After EN has been low for 1 us the controller restarts at gear 7 with VOUT near 9.6 V, and
       the model overshoots to 10.34 V.
     - logic_bench, and a restart overshoot in silicon if the model is right
     - Not fixed: the restart gear belongs to the loop's law over the whole range. Pending, with
       the planted gear fault, which cannot be judged while this row misses.
     - CI ``logic`` bench, ``doc/logic.md``
   * - M3
     - The controller's core on sky130hd meets timing at both corners with a 5% derate, with
       0.088 ns of hold margin at the fast corner on the reset tree.
     - flow rows
     - Met; the bench fails on any unread report (``doc/flow.md``).
     - CI ``flow`` bench
   * - M4
     - The controller on our 5 V gates (2004 MOS) matches its RTL in 59 cycles at tt, which end
       before the first refresh of a parked group.
     - ctrl_gates
     - Met; the refresh is checked on the RTL by ``make ctrl-test``. The cycle count is set by
       about 2 CPU-seconds a cycle.
     - CI ``ctrl_gates`` bench, ``doc/logic.md``

Driver regulator
----------------

Figures are on the schematic: before the fix from ``signoff sim`` of commit 7900d0b, after it from the CI
run of commit d4e8c89.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Risk
     - Fix
     - Run
   * - D1
     - Under load drvreg had 16 to 33 deg of margin, hidden by the old deck's replica break.
     - drvreg_stability
     - 31 kOhm and 0.8 pF in series from the OTA output to VDRV.
     - ``drvreg`` bench, 55.1 deg at worst

Pump layout
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Risk
     - Fix
     - Run
   * - L1
     - T3's deep n-well and ring floated in every slice: a met3 strap stopped 0.9 um short.
     - a floating-base PNP under the stacking switch
     - Strap extended; model start-up mended to hold its row.
     - ``tests/test_layout.py``, CI of 162e616

Statements in the documents
---------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Risk
     - Fix
     - Run
   * - P1
     - Ripple figures came from one 2 us window that need not hold a boost, and EN's power-up
       rule was unstated.
     - ripple missed at tt; a pump that never starts
     - Both stated in the pin tables, results notes and pending.
     - documents only
