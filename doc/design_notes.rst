Design notes
============

Each note gives a failure met while the column was designed, its cause and the change that followed.

Latch regenerated to the wrong side in simulation
-------------------------------------------------

At ngspice's default reltol of 1e-3 the StrongARM latch resolved to the wrong side, both for a 2 mV input and for a 200 mV preamplifier output in the whole column. The step control passes over the regeneration, which takes well under a nanosecond. A 5 ps maximum step, trtol = 1 or reltol = 1e-4 each gave every decision right, so the circuit is sound. Every bench that clocks the comparator runs at reltol = 1e-4, the cheapest of the three, and gear integration was tried and still failed at ss_cold.

Output error from a 1 ns print step
-----------------------------------

With ``tran 1n`` the column output at count 8 read 0.7 mV away from runs with print steps of 0.5, 2, 5 and 20 ns, which agreed within 20 uV. The cause was not found. The column benches use a 5 ns print step.

State-dependent latch load
--------------------------

An SR latch of NAND gates drawn straight on the StrongARM outputs loaded them by its stored state and added about 10 mV of offset that followed the previous decision. Matched inverters now buffer both outputs into a NOR latch, so the latch load no longer depends on ``dec``.

Comparator noise counted twice
------------------------------

The first noise bench took the comparator's noise from the comparator loading the CSA, so its output noise held the CSA's integrating noise a second time (1.06 mV instead of 0.24 mV). A second comparator between quiet levels now gives the comparator's own share.

Open-loop gain of the first CSA
-------------------------------

The first folded cascode reached 56 to 66 dB against 80 dB, and in the column the fine step read 62.07 mV a count instead of 62.5 mV. Averaging 1/A0 over the output swing and multiplying by 1/beta of about 11.9 predicts 0.68 % of gain error against 0.69 % measured, so finite gain was nearly all of it. The output resistance was set by the PMOS side, where the lvt cascode had a gm/gds of about 19. Both output cascodes are now gain-boosted by a common-gate sense device against a replica on the other branch, fed from the existing vbn and vbp lines. The boost loops cost 9 degrees of wide-range margin, which came back by shortening the mirror sinks (their pole sat at the 30 MHz crossover) and by decoupling the boost nodes with MIM units. The gain is now 84.6 to 92 dB and the fine step 62.48 mV a count.

Pedestal on every held vector
-----------------------------

In the wide range each held vector added 8.5 mV (0.55 count) to the output whatever its count, so the wide staircases showed an integral nonlinearity of 1.07 count and the wide trip lay outside 4 mV of the fine one. The hold switch pulled its channel charge from ``bl`` as it closed, and its only dummy sat on ``fb``. A second half-size dummy on ``bl``, driven by ``hold_b``, cancels that charge, and the wide integral nonlinearity is now 0.05 to 0.19 count.

Comparator offset from the latch
--------------------------------

In a 20-sample mismatch run of the whole column the full-scale trip spread over 14 mV. The comparator's own offset had a sigma of 3.6 mV, and the StrongARM's cross-coupled NMOS pair at W = 1 um and L = 0.15 um gave 2.8 mV of it, because a preamplifier gain of 5 divided its 21 mV a device too little. The cross-coupled pairs are now 16/1 (NMOS) and 4/1 (PMOS), lvt cascodes with their gates on vdd take the Miller capacitance off the preamplifier pair so that it grew to 110/0.5, and the loads rose to about 43 kOhm for a gain near 9. The offset sigma is now 1.4 mV at tt and 1.56 mV at ff_hot, where the preamplifier pair sets the floor, and the kick-back on ``inp`` fell from about 7 mV to 0.5 mV.

Decision noise of the first CSA
-------------------------------

The first gain-boosted CSA gave 2.16 to 2.19 mV of decision noise at 85 C against 1.5 mV, with 1.87 mV from the reset sample. Per-device .noise showed the mirror sinks, the folding sources and the bias reference adding to the input pair, and a reset bandwidth set by the bitline alone, because the 2 pF reset load sat behind a switch of about 5 kOhm. The sinks moved to L = 3 um for less gm at the same current, the reset load grew to 6 pF behind a wider switch, 0.8 pF of MIM now loads ``out`` at all times, and RC filters on vbn and vbp keep the reference noise out. The estimate is now 1.26 to 1.50 mV. The floor lies near 1.25 mV, set by the input pair, the folding sources, whose current and headroom are fixed by the output range, and the reset switch's own noise on the bitline.

Settling after the noise changes
--------------------------------

With the larger reset load the fine step at ss_cold read 62.33 mV a count instead of 62.5 mV, and two cycles of the same count differed by up to 0.16 mV. The integrate phase was not the cause, since ``out`` was within 0.03 mV of its final value by 380 ns. The reset loop, loaded by the 6 pF reset load, recovered with a time constant of about 25 ns after the output jumped back from the last count, so ``bl`` was still 0.01 to 0.03 mV short when reset opened, and that residue reached the output multiplied by (Cdet + Cgs)/Cf, about 11. The boost nodes ``ga``, ``gc`` and the folding nodes decayed on the same slow tail. At ss_cold this put the fine full-scale trip about 3 mV above the wide one, and in 3 of 20 samples the wide trip fell outside the 4 mV bracket of its search. A 4 pF reset load settles the reset but raises the noise at ff_hot to 1.56 mV, and more current did not settle it. Doubling the decoupling on ``ga`` and ``gc`` (20 and 10 MIM units) slows the boost loops so that they no longer carry the reset step into the next cycle. The fine step is now 62.53 to 62.56 mV a count, the noise 1.48 mV at ff_hot, and every sample of the threshold search finds its trips at every corner. A residue of up to 0.23 mV between two cycles of the same count remains at ss_cold at full scale.

First cycle after the operating point
-------------------------------------

To save CPU time the threshold search once started its phases 10 ns after ``rst_n``, with no lead-in cycle. The operating point leaves the integrator open, and once the boost loops were slowed one reset from that state no longer settled them, so every ss_cold sample read its full-scale output too high. The search now has a lead-in cycle again, as every other column bench does.

Step on every held reset
------------------------

In the wide range each held reset added a fixed step to the output, +1.36 mV at ff_hot_lowvdd and +0.31 mV at ss_cold at zero counts (``pedestal``), so the fourth vector read about 4 mV high at ff_hot_lowvdd. A breakdown run that changed one device at a time showed the hold switch and the reset gate. As hold opens, ``fb`` takes less than half of the channel charge of the 15 um hold switch, and its half-size dummy on ``fb`` took half, so each held vector kept the difference. The hold switch is now 7.5 um (3 kOhm at ss_cold against the 5 kOhm row), and its dummies are 3.5 um on ``fb`` and 4 um on ``bl``, sized to the split that was measured. Their sum still equals the switch, so the charge taken as hold closes cancels. The step is now 0.02 to 0.18 mV at the four corners.

Comparator offset at ff_hot
---------------------------

The comparator's offset was 4.70 mV (mean and 3 sigma) at ff_hot against the project's 4.5 mV row, with 1.26 mV of its 1.56 mV sigma in the preamplifier. The lvt pair is now 220/0.5 um, and the StrongARM input pair and the PMOS cross-coupled pair are 8/1 um. The sigma is 1.23 mV at ff_hot. The pair adds about 0.15 pF to ``out``, which the noise budget needs there anyway, so the csa's own output load stays near 0.8 pF.

Memory of the previous cycle
----------------------------

Count 8 after count 8 read 0.6 to 1.6 mV below count 8 after count 0 (``history``), and count 0 after count 8 read the same amount below count 0 after count 0. The bitline was still 0.17 mV from its final value when reset opened after a full-scale cycle, and the cascode boost node ``ga`` was 3.5 mV away. Two tails pull in opposite directions. At ff_hot_lowvdd the boost loops, slowed by their 0.4 and 0.2 pF decoupling, carried the reset step into the next cycle, and at ss_cold the 6 pF reset load behind its switch settled too slowly. Half the boost decoupling alone moved ss_cold to +0.93 mV. The decoupling is now 0.2 and 0.1 pF and the reset load 5.2 pF, and 0.8 pF loads ``out`` instead of 0.65 pF to hold the noise. The difference is 0.13 to 0.24 mV at the four corners, and the decision noise 1.16 to 1.42 mV.

Reset noise does not follow the reset bandwidth
-----------------------------------------------

A wider reset-load switch (24 um instead of 8 um) and a reset gate of half the width left the reset sample at ff_hot within 1 % of its value, and a 7.5 pF reset load lowered it by only 3 %. Per-device .noise of the reset sample at ff_hot gives the input pair 33 % of its power, the folding sources 18 %, the mirror sinks 14 %, the reset gate 12 % and the tail 7 %. A lower noise needs less gm in the folding sources and sinks at the same current, which moves the bias cell's reference and the output headroom together, so it is left for a later change.

Threshold search cost
---------------------

The threshold search took 124 s a sample at ff_hot_lowvdd, against 70 s in the budget, because every bisection step ran its own transient from the operating point, lead-in included. The search now runs as one transient that stops in the reset of each cycle to set the next cycle's inputs, threshold and range, so a fine step costs two cycles and a wide step eight. A trtol of 40 halved the cost of a column run but moved trips by 0.5 mV, and ngspice's device bypass moved the output by up to 25 mV, so neither is used.

At commit 3e5e829 the search took 46 cycles a sample and the threshold bench 90 % of CI's time. The comparator sees the same levels in both ranges, so its offset, the fine trip less the fine output just before the decision, predicts each wide trip from the wide output: over 20 samples at tt the prediction lay within 0.19 mV of the trip. The wide search now reads the wide outputs in one pass and bisects within 0.75 mV of the predictions, and the fine bracket leans upward to match where the fine trips lay; a trip beyond its bracket moves the bracket outward, up to three times, and a trip still beyond it fails the run. A sample takes 36 cycles, 71 s of one core at tt on a quiet machine (``signoff sim signoff/assaycolumn.toml threshold --corner tt``, 33 CPU-minutes for 20 samples on eight cores). The trips agree with the previous search within its 0.5 mV resolution at ss_cold, tt and ff_hot_lowvdd. Three other ways were tried and not kept: a reltol of 1e-3 halved the cost, but at ss_cold one sample lost an ``act_valid`` strobe and a wide zero-count trip moved 0.3 mV; breakpoints in the threshold source to force fine steps at the decision made the run five times slower; a tmax of 20 or 40 ns moved the output by 0.07 to 0.39 mV.

Missed stop in the threshold search
-----------------------------------

In the run of the threshold bench at tt after the input pair changed, one sample of 20 failed with its search still open after 120 cycles. Its stop at 4.05 us, in the reset of the eighth cycle, was missed because the time step landed at 4.06 us, and a stop on time equal to a value waits for a point exactly there. The transient then ran to its end, the next cycles read values of the finished run, and no trip could settle. The search now stops at the first point at or after the stop time, which was 4.06 us in that cycle and exactly the stop time in the others, and a resume that meets no stop fails the search at once.

Feedback units larger after extraction
--------------------------------------

The extracted csa put 2.59 fF between ``out`` and ``fb`` and 7.82 fF between ``out`` and ``fbw``, about 0.32 fF a feedback unit. Magic extracts the metal4 strap on each unit's top plate against the metal3 bottom plate beneath it, so every drawn unit reads 1.6 % larger. The synapses are not drawn, and with the extracted csa the fine step fell by 1.6 %. A unit drawn for the bitline would have the same strap, so the synapse schematic and the bitline's load rows now carry 0.33 fF a unit beside the MIM, and the charge a count keeps its ratio to Cf. Once the bitline was drawn, its extraction carried its own straps and those capacitors were removed (see the note on the drawn bitline).

Loads of the drawn csa
----------------------

Extraction adds 0.18 pF to ``out``, 0.26 pF to the reset load, and 19 and 17 fF to the boost nodes ``ga`` and ``gc``, mostly the bottom plates of the MIM capacitors. The reset load and the boost decoupling are drawn smaller by those amounts, so that the reset and boost dynamics keep the values they were set to. The output load stays at 0.8 pF, because the decision noise on the extracted core is 1.45 mV at ff_hot with less.

Comparator loads after drawing
------------------------------

Each res_high_po load is drawn as six segments, whose five extra contact heads add 3.3 % to it. At ss_cold the conducting side of the preamplifier then sat 35 mV lower, with its cascode in triode. The loads are now 179 um long, so that the drawn resistance is the one designed.

Memory of the previous cycle on the extracted core
--------------------------------------------------

With the threshold of each cycle at its own full-scale or zero level, as the threshold search sets it, count 8 after count 8 read 1.3 mV below count 8 after count 0 at ss_cold with the extracted csa and comparator, against 0.3 mV. With the comparator's schematic in place of its extraction the same run read 0.33 mV. The bitline was still 0.2 mV from its final value when reset opened after a full-scale cycle, and the drawn comparator's cascode nodes, which carry 50 fF of wiring each, recover over hundreds of nanoseconds in the branch that turns off. With the extracted csa and the comparator's schematic (the column as signed off) the difference is 0.23 to 0.29 mV at tt, ss_cold and ff_hot and 0.44 mV at ff_hot_lowvdd, so the row stayed in ``signoff/pending`` at that point. The notes on the bias filters and on the threshold step inside the reset give the cause and the change that met it.

Extracted comparator in the column
----------------------------------

With the drawn comparator's extraction in the column, the sweep bench did not finish in 30 minutes at tt. A 1.5 us piece of it took 8.7 s with the comparator's schematic and did not finish in 300 s with its extraction, nor with trtol back at 7, gear integration, or the extraction's shorted dummy fingers and dummy resistor strips removed. Without the extraction's capacitors it took 73 s, still at about 23 Newton iterations a time point instead of 4, and its operating point needed gmin stepping. The crawl comes where the threshold lies far from ``out``, so the fine and threshold benches, whose thresholds sit near the output, ran normally. The cause is KLU's pivoting. ngspice refactors with the pivots of KLU's last full factorization and picks new ones only at an exact zero pivot, and at the default pivrel of 1e-3 the pivots it keeps go bad here. The trigger is the input pair's fingers that Magic lists with drain and source swapped, as it does for shared diffusion. In the first 20 ns, with ``out`` far below the threshold, the comparator's schematic with only M2 written that way took 32 iterations a time point against 3.3, and with only M1 written that way it ran normally, as the extraction did under Sparse or with pivrel at 0.1. The column fixture now sets pivrel to 0.1 (0.01 still took 19 iterations a time point). With the extraction in the column at tt, the 1.5 us piece then takes 8.2 s, the sweep 2 min 49 s with 90 correct decisions of 90 (2 min 31 s on the schematic), and the fine bench 34 s (31 s) with a step of -62.509 mV a count and 0.0014 count of nonlinearity (-62.513 mV and 0.0012). The new pivrel leaves the figures of both benches unchanged on the schematic, and those of the fine bench on the extraction. The column's operating point needs gmin stepping with the schematic as well. The column now simulates the comparator's extraction, and the comparator is signed off in its own configuration as well (DRC, LVS and its clocked decisions on the extraction at four corners).

Integration settling on the extracted core
------------------------------------------

On the extracted csa the fine step read 62.25 to 62.33 mV a count against 62.25 to 62.75 mV. At count 8 the output had moved 1.4 mV (tt), 1.6 mV (ss_cold), 1.9 mV (ff_hot) and 2.0 mV (ff_hot_lowvdd) less by the decision than after an integrate phase stretched to 1 us, and 0.7 to 1.0 mV less with the csa's schematic, so the integration had not settled. Its time constant was about 40 ns at tt, set by the input pair's 0.51 mS against about 1.75 pF on ``out`` (0.8 pF of MIM, 0.18 pF of wiring, the comparator's 0.15 pF, the parked wide units and the feedback capacitor in series) at a feedback factor near 1/12. The note on settling after the noise changes found the integrate phase settled on the schematic of that time, and the extraction's added load is what moved it. A smaller output load would settle sooner but raise the decision noise, and more tail current does not fit the power row. The input pair keeps its 80 um2 of gate at L = 1.8 um instead of 2.6 um, so its W/L is 2.09 times larger and its gm 0.69 mS at tt, with gm/ID 13.5 to 15.9 and Cgs still 0.27 of the detector capacitance. On the extracted csa the fine step is now 62.49 to 62.51 mV a count (``signoff sim signoff/assaycolumn.toml fine``), the decision noise 1.09 to 1.32 mV (``noise``) and the phase margin 70.8 deg or more (``stability``), at the commit that made the change.

Csa gain at the top of the range
--------------------------------

At ff, 1.62 V, 85 C the csa's open-loop gain falls to 71 dB at ``out`` = 1.15 V and 68 dB at 1.17 V, against 80 dB (``csa_op``), while it stays above 86 dB from 0.62 to 0.9 V. The corner is new in the lock. The fine and wide linearity at that corner are 0.005 and 0.06 count, so the loss sits at the zero-count end of the range.

The PMOS output cascode M6 was in triode there. The boost loop holds ``f2`` at ``f1``, and ``f1`` lies one Vsg of M5 below ``vcp``, which the bias cell's lvt diode M9 set at a large overdrive (0.39 V at ss_cold to 0.52 V at ff). That overdrive moves with the lvt mobility far more than the folding source's Vdsat (0.15 to 0.17 V), so at out = 1.15 V M4 had 0.34 V against its 0.17 V Vdsat while M6 had 0.13 V against 0.20 V, and at ss_cold M4 had only 0.08 V to spare. M9 is now lvt 3.5/0.5 um, the length of the csa's M5, behind 15 um of res_high_po from ``vdd``, whose drop grows at the slow corner and shrinks at the fast one. The bias cell's own cascodes M5 and M11 are 9/0.5 um lvt, the current density and length of the csa's M5, so that its reference copy of the folding source sees the same Vsd as the csa's. M4 now has 0.08 to 0.10 V over its Vdsat at every corner. M6 is 48/0.5 um in four fingers instead of 24/0.5 um for a lower Vdsat, as a bias change alone peaked near 79 dB at 1.17 V. The gain is 81.2 dB or more at the four corners (``signoff sim signoff/review.toml csa_op``). Two other ways were tried first. M5 at 8/0.5 um with M6 at 48/0.5 um gave 81.4 dB, but M4 at ss_cold was left 8 mV above its Vdsat and count 8 after count 8 moved to 1.1 mV below count 8 after count 0 there. A replica offset in the boost amplifier gave 83.3 dB, with 1.37 mV of decision noise, 63 deg of phase margin and unequal currents in the folding sources.

Memory of the previous cycle in the bias filters
------------------------------------------------

After the input pair moved to L = 1.8 um, count 8 after count 8 read 0.29, 0.46, 0.23 and 0.36 mV below count 8 after count 0 at tt, ss_cold, ff_hot and ff_hot_lowvdd (``history``), and count 0 after count 8 read 0.15 to 0.36 mV below count 0 after count 0. When reset opened after a full-scale cycle, ``bl`` sat 0.020, 0.045, 0.015 and 0.023 mV above its level after a zero cycle, and it was within 4 uV of it by the decision, so the difference reached the output multiplied by about 12. The filtered bias lines held the memory. At reset opening ``vbp`` was 0.11 to 0.15 mV and ``vbn`` about 0.03 mV away from their levels after a zero cycle, and a tenth of that or less at the decision. Each full-scale cycle kicks both lines through the gate capacitance of the tail and the folding sources, one way as ``out`` falls and the other way as it returns, and behind the 1 pF filters the second kick decayed during the next integration. With the csa's four bias pins driven from ideal sources, the difference fell to 0.02 mV at tt, 0.01 mV at ff_hot and 0.06 mV at ff_hot_lowvdd, and to 0.22 mV at ss_cold.

Each filter now has 4 pF of MIM instead of 1 pF, so that the two kicks of a cycle average out, and the difference is 0.04, 0.21, 0.07 and 0.09 mV at the four corners. Three times the capacitance with a third of the resistance, which keeps the time constant, only moved tt from 0.29 to 0.17 mV. The fine step is now 62.45 to 62.47 mV a count instead of 62.49 to 62.51 mV, because the fine bench raises the count every second cycle and the memory had added about 0.04 mV a count. The decision noise is 1.08 to 1.31 mV and the phase margin and linearity are unchanged.

The 0.21 mV left at ss_cold comes from the comparator. The bench moves the threshold by 0.5 V 51 ns into the reset of count 8 after count 0, the comparator's input pair switches, and its conducting side settles over about 100 ns, drawing charge from ``out`` as it does, so ``bl`` is still 0.03 mV low when reset opens. With the comparator fed from an ideal copy of ``out`` and 0.15 pF in its place, count 8 after count 8 read 0.06 mV above count 8 after count 0 at ss_cold. A smaller reset load, less boost decoupling or a wider reset-load switch each moved it by 0.06 mV or less, and none of them is taken.

Threshold step inside the reset
-------------------------------

With the comparator's extraction in the column, count 8 after count 8 read 0.88 mV below count 8 after count 0 at ss_cold, and 0.04 to 0.13 mV at the other corners. The drawn comparator's input pair and cascode nodes recover more slowly from the 0.5 V threshold step than its schematic, and a step at 50 ns into the reset was not settled when reset opened 100 ns later. The same run with the step moved to 10 ns before the reset read 0.04 mV, and with it at the start of the reset 0.06 mV. The threshold is a static level in use, so its step belongs to the benches and not to the column, and every bench that changes the threshold between cycles now does so 10 ns before the reset, after the decision has been latched. The threshold search sets its threshold and range at that point and its inputs 50 ns into the reset as before, because the input bits may change only while ``phi_rst`` is high. A change of range then takes effect in the next cycle, and the extra fine cycle at the range change is gone. ``history`` now reads 0.06, 0.11, 0.08 and -0.11 mV at tt, ss_cold, ff_hot and ff_hot_lowvdd, and the fine step is 62.41 to 62.47 mV a count. A threshold that must change while the column runs has to settle before ``phi_rst`` rises.

Model parameters from block runs
--------------------------------

The model bench (``bench/model.tcl``) takes the model's parameters at each corner from four short runs of the blocks and compares the model with the column on the output just before each decision, for fine counts 0 to 8 and one wide group of 8 counts a vector. One synapse on a bitline held at 1.15 V gives the charge a count and the plate step. An AC run of the bitline netlist gives its capacitance, and an AC run of the csa on that bitline, with its bias cell and the comparator as load, gives the open-loop gain at 0.9 V and the input gate's capacitance. A csa run with an ideal 80 fC current pulse into ``bl`` and the control's switch sequence from kit buffers gives the pedestal of each range, the held-reset step, the previous-cycle shift and both feedback capacitances, the latter with the gain error taken out. The comparator's offset is not taken, because only the output is compared. The four corners take about 2.5 CPU-minutes.

The first synapse run gave 10.44 fC a count at tt, 2.9 % more than its 20.30 fF of MIM and strap, which would have put the model's count 8 about 14 mV below the column. The charge came from a measure that integrated the source's current over its saved points, which sample the plate's sub-nanosecond edge too coarsely. The current is now integrated on a 1 pF capacitor by a current-controlled source, which gives 10.15 fC. The model also had one pedestal for both ranges, but at zero counts the csa run's output sits 0.005 mV above 1.15 V in the fine range and 0.91 mV below it in the wide range at tt, as the column's does, so the model gained a wide-range pedestal. At ss_cold the wide outputs then read 1.28 mV below the model, because the csa run's first wide vector follows a full-scale fine cycle and its pedestal held the 0.60 mV previous-cycle shift that the model adds again. That share is now taken out of the wide pedestal, and the largest difference is 0.34, 0.78, 0.29 and 0.32 mV at tt, ss_cold, ff_hot and ff_hot_lowvdd (``signoff sim signoff/assaycolumn.toml model``), in the wide range at every corner.

Reset level stored by the comparator
------------------------------------

The comparator stores the reset level. While ``rst`` is high it samples ``out`` against ``vsum_ref`` together with its own offset, and at the decision it fires when ``out`` has fallen from the stored level by more than ``vsum_ref`` less ``vthresh``. The csa's offset at ``out`` during the reset and the comparator's offset then cancel. The injection of the reset gate as it opens comes after the sample and is not cancelled. The model's one pedestal a range held both parts, so it could not say what the storing comparator sees. It now has ``reset_level_mv``, ``out`` less the reference while ``rst`` is high, and the fine and wide pedestals and the held step are the steps of ``out`` from that level. Its comparator follows ``out`` while ``rst`` is high, held resets included, freezes the level as ``rst`` falls and decides on ``out`` less the stored level against ``vthresh`` less the reference. ``offset_mv`` is now the residue left after the store.

The csa block run reads ``out`` 145 ns into each of its seven resets. The level is their mean, and each step is taken from it. The seven levels of a run span 0.03 mV at tt and 0.07 mV at ss_cold. At tt the csa sits 0.95 mV below the reference in the reset and steps up by 0.96 mV as reset opens, so the output at zero counts lies within 0.01 mV of 1.15 V, as the single pedestal had found. The stored level removes the first part and leaves the comparator with the second.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_lowvdd
   * - reset level (mV)
     - -0.95
     - -1.73
     - +0.24
     - +0.22
   * - fine pedestal (mV)
     - +0.96
     - +0.82
     - +1.08
     - +0.29
   * - wide pedestal (mV)
     - +0.03
     - -0.34
     - +0.07
     - -0.07

The model's outputs are unchanged by the split. Against the column it reads 0.36, 0.78, 0.29 and 0.31 mV at tt, ss_cold, ff_hot and ff_hot_lowvdd (``signoff sim signoff/assaycolumn.toml model``, 163 CPU-seconds for the four corners). The column deck also reads ``out`` in each reset, and ``out`` less that level, which the new comparator decides on, agrees with the model within 0.35, 0.75, 0.28 and 0.31 mV. The column still has the present comparator, so these figures cover the csa and not the store itself.

Crossings
---------

The shortest bench of each block was run once outside CI at the crossings of the supply, temperature and passive ranges, with ``make crossings`` (``crossings/crossings.toml``, the column with the extracted csa and comparator, at commit 01dcd15, 14 CPU-minutes). Every corner below passes every row of these benches. The decision noise misses the project's 1.40 mV target at ss with low passives (1.48 mV) and at ff_hot_lowvdd (1.40 mV), under the 1.5 mV limit. The first run, one change earlier with the latch reference diode at 2/1 um, left one latch input 9 mV above vdd at ff with high passives, and the diode was made 1/1 um (note "Latch inputs above the supply"). The crossings at commit 496b85f, before the comparator stored its offset, had passed every row as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 0 C
     - ss, 1.98 V, 0 C
     - ss, 1.62 V, 0 C, passives low
     - ff, 1.98 V, 85 C, passives high
     - ff, 1.62 V, 85 C, passives low
   * - fine decisions (of 18)
     - 18
     - 18
     - 18
     - 18
     - 18
   * - fine integral nonlinearity (count)
     - 0.0016
     - 0.0019
     - 0.0020
     - 0.0018
     - 0.0011
   * - fine step (mV a count)
     - 62.48
     - 62.47
     - 62.49
     - 62.36
     - 62.45
   * - phase margin, wide and reset (deg)
     - 69.5, 82.4
     - 68.0, 80.5
     - 67.9, 80.1
     - 75.0, 84.6
     - 73.4, 81.1
   * - bias start-up ratio
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - decision noise at 85 C (mV)
     - 1.30
     - 1.30
     - 1.48
     - 1.17
     - 1.40
   * - comparator gain, tail Vds (mV), decisions
     - 9.5, 138, 8
     - 9.7, 141, 8
     - 8.1, 138, 8
     - 10.3, 246, 8
     - 7.7, 242, 8
   * - comparator inn switch (kOhm), highest latch input less vdd (mV)
     - 11.4, -212
     - 4.4, -224
     - 11.4, -302
     - 2.3, -46
     - 4.3, -152
   * - reset, hold, wide, park switch (kOhm)
     - 3.8, 3.1, 1.1, 1.0
     - 5.4, 4.5, 1.4, 0.8
     - 3.8, 3.1, 1.1, 1.0
     - 1.3, 1.1, 0.5, 0.8
     - 1.3, 1.0, 0.5, 1.0
   * - synapse plate_hi gate (kOhm), plate settling (ns)
     - 8.8, 3.0
     - 1.8, 1.4
     - 8.8, 2.6
     - 1.5, 1.4
     - 3.7, 1.9
   * - held-reset step (mV)
     - 0.01
     - 0.09
     - 0.01
     - 0.00
     - -0.23
   * - previous cycle (mV)
     - 0.07
     - 0.15
     - -0.09
     - -0.10
     - -0.04

200-sample threshold record
---------------------------

``make mismatch`` ran the threshold search with 200 fixed seeds at ff_hot_lowvdd on 2026-12-24, at commit 496b85f, with the csa and the comparator from their extracted layouts. In that version the search changed the input bits 10 ns before the reset, together with the threshold, and not 50 ns into it as it does now. No sample left its search open, and 35 to 43 cycles decided a sample. The threshold error, the absolute mean plus 3 sigma, is 6.21 mV in the fine range at full scale (mean +0.78 mV, sigma 1.81 mV), 6.96 mV in the wide range (+1.62, 1.78), 5.63 mV at zero counts in the fine range (+0.34, 1.76) and 5.31 mV after four vectors of zero (-0.05, 1.75), against 12 mV. The run took 217 CPU-minutes on 8 cores shared with other work.

An earlier record at commit a6fafe5, with every block as its schematic, gave 8.96, 7.65, 7.23 and 6.84 mV.

With the comparator storing its offset, ``make mismatch`` ran at ff_hot, the corner of the largest 20-sample figures in CI, on 2026-12-24 at commit 01dcd15, with the csa and the comparator from their extracted layouts. No sample left its search open, and a sample took 15 to 25 cycles, 16.8 on average. The threshold error is 2.19 mV in the fine range at full scale (mean +0.28 mV, sigma 0.64 mV), 2.92 mV in the wide range (+1.12, 0.60), 1.42 mV at zero counts in the fine range (+0.16, 0.42) and 1.77 mV after four vectors of zero (-0.36, 0.47), against 12 mV. The run took 185 CPU-minutes on 8 cores.

Zero-count rows at the typical corner alone
-------------------------------------------

With their corner lists removed, so that they would follow the lock's four corners, the zero-count threshold rows were judged at tt alone in the sign-off run at commit 7710298, because a row with samples and no corners runs its mismatch at the typical corner. They and the margin rows now list all four corners. The figures of that run at the other corners were read from its sample logs: 6.34, 7.49 and 6.57 mV in the fine range and 6.39, 6.78 and 6.09 mV in the wide range at ss_cold, ff_hot and ff_hot_lowvdd.

Power grid of the first floorplan
---------------------------------

With CORE_UTILIZATION = 30 the stock OpenROAD flow gave ``column_control`` a core 27.2 um tall and stopped at the power grid (PDN-0185). The platform's met5 straps start 13.6 um into the core and need 15.2 um beyond that. A 40 x 40 um die with a 30 um core failed the same way, since its rows fill only 27.2 um. The floorplan is now a fixed 45 x 45 um die with a 35 um core, which routes with no violation.

Logic bench in Icarus
---------------------

Three faults of the first logic bench came from the simulator and the bench, not from the logic. Icarus 13 returned 13 for ``$countones`` of 0xff & 0x0f, so the model counts the set bits one by one. An unknown ``wide`` at time 0 turned a conditional between two reals into 0/0, and the NaN stayed in the model's residue term, so the model now chooses the range with an if and an else. An ``rst_n`` given its value where it is declared makes no falling edge, so the flip-flops of the RTL stayed unknown; the bench now drives every input at time 0. The first reset test was also too weak, because its running case had been cleared by the phases before ``rst_n`` came. It now asserts ``rst_n`` while ``act`` and ``act_valid`` are still unknown, and releases it in each phase and gap.

Time of a column cycle
----------------------

The threshold search took 35 to 43 column cycles a sample, about 2.1 s of one core a cycle, and 99 of CI's 135 CPU-minutes. The fine bench at tt (19 cycles, 35.7 CPU-s with the extracted csa and comparator) was run again with one part of the column replaced at a time, outside the project, to see where a cycle's time goes. Without the control logic, its outputs tied to the phases through resistors, it took 9.2 CPU-s. With the comparator replaced by 150 fF it took 22.5 CPU-s, with the synapse switches replaced by a behavioural plate 29.0 CPU-s, and with the 56 unused rows as one capacitor 35.9 CPU-s. With the csa and comparator schematics in place of their extractions it took 28.9 CPU-s. ngspice's own count (``rusage``) gave 5748 time points and 25808 Newton iterations for the whole column against 5168 and 18296 without the logic, and 0.68 ms against 0.28 ms of device evaluation an iteration. The time follows the number of transistors evaluated at every iteration: the logic's 21 kit cells hold about 330 of the column's 610, the synapses 96, the extracted comparator 90 (its fingers extract as separate devices, 44 of them in the preamplifier pair) and the extracted csa 76. The storing comparator extracts to 107 transistors. The bitline's capacitors cost nothing measurable.

The logic stays at transistor level, as the kit cells that drive the switches in the product. Two of its cells were duplicates that Yosys had not merged, and ``opt_merge -share_all`` now removes them (19 cells). ngspice's device bypass cut the cycle by 40 % but moved every output by 0.2 to 0.5 mV, and a 25 ns largest step saved 10 % and moved outputs by up to 83 uV, so neither is used. The cut is in the number of cycles, because the threshold search holds about three quarters of the column cycles that CI simulates (next note).

Threshold search in 17 cycles
-----------------------------

The comparator decides on vthresh against the level it sees at the decision, so each trip is that level plus the comparator's offset, which bisection must find. The search now runs the lead-in and one fine pair at the ideal thresholds, reads the level each cycle of the pair leaves at the comparator, and bisects each fine trip within a bracket around it, narrowed by the pair's own decisions. The comparator's offset, the fine trip less the level it saw, holds in the wide range, whose levels lie within a few millivolts of the fine ones. Each wide group then decides its fourth vector once, at the offset above a level extrapolated by a parabola from the group's first three vectors. That decision must agree with the fine bracket of the offset, and narrows it where it falls inside, so the wide trip is confirmed, not assumed. A decision that contradicts the bracket sends the search back to bisecting the wide trips as before (``wide_fallback``). With a 2 mV bracket either side, a sample took 17 to 27 cycles (19.5 on average over 8 seeds at ff_hot) against 35 to 43 before, and the nominal trips at tt moved by 0.11 to 0.20 mV, within the 0.5 mV resolution. After the comparator stored its offset (next notes) the bracket is 1 mV either side, and a sign-off run at commit c5e886f, with the comparator still as its schematic, averaged 16.3 to 16.9 cycles a sample at the four corners (row ``threshold_cycles``, at most 24). Each run writes its cycles, thresholds, levels and decisions to ``cycles.txt`` in its folder.

Running the first pair at the lead-in's level instead, so that its decisions would fall near the middle of the brackets, raised the average to 18.25 cycles over 8 seeds at ff_hot. The first cycles after the lead-in leave ``out`` 0.1 to 0.15 mV from where the later cycles leave it, so a decision taken that close to the trip was contradicted later and the bracket moved. The pair stays at the ideal thresholds, which mostly lie outside the brackets.

Faults on short benches
-----------------------

The two synapse faults were caught by the fine bench at four corners, about 5.5 CPU-minutes each. The new ``charge`` bench steps one synapse and one feedback unit by the same 0.5 V and divides the synapse's charge by that of eight units, so it reads 62.5 mV at every corner. Swapped plates read -62.5 mV and a synapse capacitor 4.01 um long about 82 mV, both outside ``synapse_step`` (62.25 to 62.75 mV), in under a CPU-second a corner.

Threshold error by source
-------------------------

The threshold search prints, for every sample, the output before each fine decision, the output at the end of the reset before it, the comparator's offset (each trip less the level the comparator saw) and the wide outputs, so the error of a sample splits into its sources within the same run. ``make split`` runs it with 8 seeds at ff_hot, and the csa's offset in a DC reset with 20 seeds on its schematic (``studies/split.toml``). On the column before the comparator stored its offset (commit b855057, extracted csa and comparator), the split at ff_hot was:

.. list-table::
   :header-rows: 1

   * - Source
     - Mean (mV)
     - Sigma (mV)
   * - csa at ``out`` during the reset, less 1.15 V
     - -0.13
     - 2.11
   * - comparator offset at 0.65 V and at 1.15 V
     - -0.50, -0.42
     - 1.17, 1.18
   * - step as reset opens, zero counts and full scale
     - +1.24, +1.45
     - 0.23, 0.24
   * - full-scale step less its ideal 0.5 V (capacitor ratio and gain)
     - +0.20
     - 0.15
   * - wide outputs less the reset level, four vectors of 8 and of 0 counts
     - +2.23, +0.64
     - 0.44, 0.28

The two offsets are uncorrelated (0.05) and add to the 2.42 mV sigma of the fine error. The comparator's offsets at the two levels move together (correlation 0.996). Of the csa's 1.57 mV sigma in the DC reset on its schematic, a least-squares fit on each matched pair's threshold difference gives the folding sources 1.16 mV, the input pair 0.73 mV and the mirror sinks 0.41 mV, with 0.56 mV left to the other devices and to mobility mismatch. The first cycle's out error and the comparator's offset therefore held 2.4 of the 2.42 mV sigma, and both sit on the levels that the comparator sees during the reset.

Offset stored in the comparator
-------------------------------

The split above left one lever. During the reset the csa holds ``out`` at ``vsum_ref`` plus its own offset, in a cleared and in a held reset alike, and the comparator's offset is a property of the comparator alone, so a comparator that samples both while the csa is reset and then compares the change of ``out`` with ``vthresh`` less ``vsum_ref`` cancels the two shares that carried 2.4 of the 2.42 mV sigma. The input pair's area stays where capacitive matching puts it. The comparator now stores its preamplifier's output on two 0.2 pF MIM capacitors in front of the StrongARM while the csa's ``rst`` is high (its new pins ``ref`` and ``az``, which the column joins to ``vsum_ref`` and ``rst``). During that time the pair's inverting gate is switched from ``inn`` to ``ref``. No new phase is needed, and the three phases, the pins and the meaning of ``vthresh`` are unchanged. Every reset is sampled, the held resets of the wide range included, so the stored level never has to last longer than one cycle. The switch from ``inn`` to the pair passes 0.60 to 1.20 V and is an lvt transmission gate of 11.5 kOhm at worst, at ss_cold (row ``comparator_inn_switch``). The sample ends as reset opens, so the reset gate's injection and the bitline noise frozen at that moment are not cancelled.

With 8 seeds at ff_hot on the comparator's schematic (``signoff sim signoff/assaycolumn.toml threshold --corner ff_hot --samples 8``), the sigma of the four threshold errors fell from 2.36 to 2.43 mV to 0.30 to 0.36 mV, and the comparator's residual offset is 0.37 to 0.43 mV sigma. The threshold search now predicts each trip from ``vsum_ref`` plus the change of ``out`` since the end of the reset, and its fine bracket is 1 mV either side.

On the extracted csa and comparator, in the clean-clone CI run at commit 01dcd15, the threshold error is 1.54 to 2.13 mV in the fine range and 2.03 to 2.79 mV in the wide range at full scale, and 1.31 to 2.14 and 1.22 to 2.51 mV at zero counts, against 5.51 to 8.13 mV before. The sigma is 0.29 to 0.55 mV and the means lie between -0.95 and +1.43 mV, so the means now carry most of the figure. Eight seeds at two crossings (``signoff sim crossings/crossings.toml threshold --corner ff_passives_high,ss_passives_low --samples 8``, commit 01dcd15) give 1.84, 2.28, 2.61 and 2.19 mV (fine and wide at full scale, fine and wide at zero counts) at ff, 1.98 V, 85 C with high passives, and 1.94, 3.49, 1.45 and 1.39 mV at ss, 1.62 V, 0 C with low passives, against 8.65 and 9.29 mV at the worst before. The largest mean there is +1.66 mV (wide, full scale, ss with low passives).

Stored offset back at the decision
----------------------------------

With output offset storage alone the comparator's offset sigma was still about 1 mV at tt, as large as before the change. When ``clk`` rises, the StrongARM input devices turn on and pull their floating gates down by about 0.3 V, and through the storage capacitors the preamplifier outputs fell from 1.44 V to 1.14 V, onto the cascode sources. The preamplifier gain halved during the first nanosecond of the decision, so half the stored offset came back. A 10/1.8 um gate capacitor on each preamplifier output, drawn beside the cascodes, keeps the outputs inside the cascode headroom. 0.2 pF did as well as 0.8 pF. The offset, the absolute mean plus 3 sigma of 20 samples on the schematic, is now 1.11, 1.00, 1.39 and 1.39 mV at 0.65 V at tt, ss_cold, ff_hot and ff_hot_lowvdd (``offset``). What remains is the latch's own offset over the preamplifier gain. With its inputs reset to vdd the StrongARM alone has a sigma of about 3 mV, shared about equally by the input and the cross-coupled NMOS pairs, and storage cannot cancel it.

Latch inputs above the supply
-----------------------------

For 20 ns after az falls, ``gate_n`` already sits at ``vthresh`` while ``out`` still sits at its reset level, so the preamplifier is overdriven whenever the threshold lies far from ``vsum_ref``. When ``out`` never reaches the threshold, as at count 0 against the full-scale threshold, it stays overdriven for the whole integrate phase. The high preamplifier output then rises to vdd by the drop across its load at the reset level, and its latch input rises by as much. With the latch inputs reset to vdd they rose 393, 438, 349 and 346 mV above vdd at tt, ss_cold, ff_hot and ff_hot_lowvdd on the schematic. That overstressed the gates of the StrongARM input devices and forward-biased the junctions of the reset switches.

The latch inputs are now reset to ``latch_ref``, the drain of a diode-connected pfet_01v8_lvt carrying 1.4 uA, which an nfet_01v8 of 0.5/2 um mirrors from ``vbc``. Both inputs share it, so its noise and drift are common mode. Its drop below vdd is 0.58 V at tt, 0.71 V at ss_cold and 0.41 V at ff_hot, larger at every corner than the preamplifier's swing above its reset level. A standard pfet would drop about 1.1 V at this current. At ss_cold the sources of the reset switches sit 0.7 V below their n-well, where the former 0.42/0.5 um standard devices barely conducted, so the switches are now pfet_01v8_lvt of 1/0.35 um, 21 kOhm at ss_cold. The level and its current source are drawn in a row of their own below the switch timing, which brings the comparator to 28.5 x 139.3 um (3970 um2).

The highest latch input over a run that overdrives the preamplifier 0.58 V each way for a whole integrate phase is now 181, 124, 85 and 88 mV below vdd on the extraction at the four corners (``comparator.latch_over_vdd_mv``). At a common mode 0.4 to 0.7 V lower the StrongARM decides 2 mV in 3.7 to 4.3 ns after ``clk`` on the schematic at tt, ss_cold and ff_hot_lowvdd, against 3.9 to 4.9 ns before, and its own offset falls. On the extraction the offset, the absolute mean plus 3 sigma of 20 samples, is 0.85, 0.73, 1.36 and 1.31 mV at 0.65 V and 0.70, 0.55, 1.01 and 0.95 mV at 1.15 V, against 1.19, 0.99, 1.69 and 1.61 mV at 0.65 V before (``offset``). The supply current rises by 1.3 to 1.6 uA, to 22.3 uA at tt and 23.6 uA at ff_hot.

That diode was 2/1 um. At the crossing of ff, 1.98 V and 85 C with high passives, whose loads give the preamplifier its largest swing, it left one latch input 9 mV above vdd (``make crossings``). At 1/1 um, drawn the same way, the highest latch input is 219, 128, 149 and 152 mV below vdd on the extraction at the four corners and 46 mV below it at that crossing, and the comparator measures 3942 um2.

Offset of the drawn comparator
------------------------------

On the first extraction the nominal offset was 0.57 mV at 0.65 V and 0.33 mV at 1.15 V at tt, against 0.02 mV on the schematic. ``gate_n`` ran on metal4 down the right edge, 4.7 um from the metal4 of ``latch_in_p`` over 43 um, and 0.71 fF between them moved the floating input when ``gate_n`` stepped from ``ref`` to ``inn``. ``gate_n`` now runs on metal3 beyond the supply columns, which leave 0.10 fF, and the nominal offset is 0.41 and 0.29 mV. The rest comes from the StrongARM as drawn: with the extraction's capacitors inside the latch removed, the offset falls to 0.02 mV at 1.15 V. On the extraction the absolute mean plus 3 sigma of 20 samples is 1.19, 0.99, 1.69 and 1.61 mV at 0.65 V at the four corners.

Reset dummy for the stored level
--------------------------------

Before the store, the step as reset opens (+1.0 mV at tt and +1.24 mV at ff_hot at zero counts) nearly cancelled the csa's systematic level in the reset (-0.95 and -0.13 mV). With the level stored, the step alone reached the threshold error: +1.30 mV (fine, zero counts) and +1.98 mV (wide, full scale) at tt. The reset gate's half-size dummy moves the step by about 4 mV a micrometre. At 2.75 um instead of 3 um the errors at the four corners lay within -1.56 and +1.02 mV, but each held reset then stepped -0.38 mV at ff_hot_lowvdd, outside ``held_reset_step``. At 2.85 um, drawn in ``layout/csa.tcl`` as well, the held steps are 0.00, 0.01, -0.04 and -0.23 mV at tt, ss_cold, ff_hot and ff_hot_lowvdd, and the nominal threshold errors lie within -1.04 and +1.41 mV.

Decision noise with the stored level
------------------------------------

The stored reset level carries the bitline noise frozen as reset opens, once at ``out`` during the sample and once, times -(Cdet + Cgs)/Cf, in the integrated output, so the noise bench now scales the reset share by (Cdet + Cgs + Cf)/Cf, counts the comparator's noise twice and adds the kT/C of both storage capacitors over the preamplifier's gain. The estimate rose from 1.09 to 1.32 mV to 1.18 to 1.42 mV at 85 C, under the 1.5 mV limit. At ff_hot (1.416 mV) and ff_hot_lowvdd (1.408 mV) it misses the project's 1.40 mV target row by 1 %. The reset share is 1.24 mV of it there, and as the note on reset noise found, it does not follow the reset bandwidth, so a lower figure needs less gm in the folding sources and sinks at the same current. That change is not made here.

Bracket narrowed to a few microvolts
------------------------------------

The first ``make mismatch`` on the storing comparator stopped in one sample of 200 at ff_hot, and the first eight-seed run at ff, 1.98 V, 85 C with high passives in two of eight, each with a trip beyond the low end of a bracket 42 uV wide after three moves. The first fine decision, at the ideal 0.65 V, had fallen 5 uV inside the low end of its 1 mV bracket and fired, so the bracket was narrowed to 5 uV, and each move only doubles a bracket's width. The trip lay 1.2 mV below the level the comparator saw, beyond the bracket. A bracket narrowed by a decision now keeps at least one resolution (0.5 mV) on the side the decision leaves (``bisect::narrowed``, with its tests), so three moves reach 3.5 mV beyond it. The fix is in commit 01dcd15, whose CI run the README reports, and both records above were run again with it.

One file of drawing primitives
------------------------------

The csa and comparator scripts each carried their own boxes, vias, wires and device placement, with different pad sizes for the same cut. ``layout/draw.tcl`` now holds them once: ``rect`` and ``pad`` on the 5 nm grid, ``hwire`` and ``vwire``, ``via`` with a table of pads per cut that a block may set once (``pads``), ``stack``, ``device`` (a kit device from Magic's own generator at a point), ``bounds``, ``place`` and ``pin``, and ``write_cell``, which writes a block's GDS and deletes it again where a port is missing, since Magic exits 0 after a Tcl error in batch. It draws only where it is told. Every block script sources it, and the comparator keeps its own pad sizes through ``pads``. The GDS that the two moved scripts write (commit 1ac9fa5) was compared with the GDS of commit 413e436 record by record, with the dates left out, and both were the same, so their extractions and every figure that depends on them are unchanged.

Bias mirrors at the csa's finger widths
---------------------------------------

The bias was first drawn with each mirror device split into four fingers (1 um for the nfet mirrors, 3 um for the pfet mirrors) in A B C C B A order with dummies. It passed DRC and LVS, but the extracted bias set the csa's tail 35 % high and its folding sources 17 % low at ss_cold, because the kit's models are binned by finger width and a narrow finger no longer copies the csa's 4 um and 12 um fingers. Two fingers each still moved them by +9 and -7 %. Each mirror device is therefore one finger at the width of the finger it copies, with the reference between its two copies, a dummy at each end and the cascodes beside them. The extracted bias gives the same branch currents as its schematic within 0.1 % (``bias_currents``). The same binning already sets the comparator's tail, a 4 um finger copied by the bias's 2 um ``xm12``, 2 to 6 % high (21.2 uA at tt against 20 uA), in the schematic as well, and it is left so.

Drawn bitline
-------------

The 64 units sit at the csa's unit pitch of 4.61 um, whose 1.32 um between bottom plates clears the MIM spacing rule, with the 8 synapses on the even rows below row 16, each beside its unit over two rows. Magic's rule that keeps unrelated metal3 1.34 um from a MIM took the ends of short metal3 stubs against a bottom plate, and the plate_lo bus 1.15 um from the synapse units, for unrelated metal3, so every metal3 piece against a bottom plate is as tall as the plate and the units sit 1.4 um from the bus. Without a shield the bl strap coupled 0.623 fF to each bottom plate, which raised a count's charge 1.4 % over a feedback unit's. The vss sheet on metal4 over the column, cut as in the csa's array, brings it to 0.295 fF, against 0.323 fF for a feedback unit in the csa. A count then carries 0.998 of a feedback unit's charge at every corner (``bitline_count_charge``, 0.996 to 1.004). The drawn bitline has 1357 fF at tt against the 1349 fF of the estimate it replaces (64 units with 0.33 fF straps and 50 fF of wire), with 78.6 fF of wiring.

Gain on the drawn bitline
-------------------------

With the bitline drawn, the fine step fell from 62.47 to 62.36 mV at tt (``fine_step``, clean-clone CI at commit 8073a54), from the 0.2 % shortfall of a count's charge against a feedback unit and from the larger Cdet. At full scale that leaves ``out`` about 1.1 mV above its ideal, and the means of the full-scale threshold errors rose by 0.6 to 0.8 mV, to +1.46 mV (fine) and +2.15 mV (wide) at tt. On the leaf extractions every threshold error still lies within the 6 mV stretch rows, at 3.57 mV at worst (wide, ff_hot). The project's 1.0 mV target for the mean is now met at full scale only in the fine range at ss_cold and ff_hot_lowvdd. At the crossing of ff, 1.98 V and 85 C with high passives the fine step is -62.26 mV, 0.01 mV inside its project row (``make crossings``, commit 87d165d). Matching the strap of a synapse unit to a feedback unit's, rather than the unit alone, is the remaining lever. Widening the bl strap from 0.3 to 0.4 um over the synapse units raised their strap by only 0.006 fF (count ratio 0.99858 at tt), because each unit's own top plate lies between the strap and its bottom plate and the coupling comes from the plate's edges, so the layout was left as it was.

Plate switches through shared pins
----------------------------------

The synapse switch bench gave each measured synapse its own plate pins. In the bitline cell every synapse shares ``plate_lo`` and ``plate_hi`` with the others and with the 56 load units, so the current in the ``plate_lo`` pin is no longer the measured gate's. The plate_lo gate's current is now the unit's admittance, taken through the plate_hi gate, whose pin carries only the selected synapse's current, times the AC voltage across the unit. On the schematic this gives the same 1074.62 ohm at tt as the former bench with separate pins. The settling transient also starts at 20 ns and stops at 120 ns instead of 400 ns.

Plate levels of the model's synapse run
---------------------------------------

The model's synapse run probed the plate inside the synapse. A command bench reads its own decks, which signoff does not rewrite, and inside an extracted cell the node is ``xsyn0_plate``, so the probe failed on the extraction. The settled plate sits at the pin levels, and the run now reads ``plate_lo`` before the step and ``plate_hi`` after it.

Routed logic checked
--------------------

The routed GDS of ``column_control`` is now checked in its own configuration against a kit-cell netlist that ``scripts/write_spice.tcl`` writes from every instance of the routed database, with the 14 tap and 100 fill cells that ``6_final.v`` leaves out. Three faults came up. The stock flow writes pin shapes on the pin datatype alone, so the eight pins on the bottom edge ended on a stub with no drawn metal and were open in the extraction; ``scripts/pin_metal.py`` copies each top-level pin shape onto its drawing layer. Magic found two licon.8a errors in each of the ten ``clkdlybuf4s15_1`` cells, which the flow platform's copy of the cell layouts still carries and the kit's own GDS has fixed, so ``flow/config.mk`` takes the cell layouts from the kit (slacks unchanged). The first logic bench compared ``want_$output[sample]``, which ngspice expands to the whole vector, so every check passed even with the outputs at 0 V; the bench copies the vector first, and with one expected level flipped it reports 174 of 175.

The routed netlist holds 54 cells with devices (18 logic cells, 20 clock tree buffers, 3 delay buffers on ``phi_rst``, 10 port buffers and 3 hold buffers), against the Yosys netlist's 19. In the column it made the fine bench at tt take 125.2 CPU-s against 32.0 CPU-s, so the column benches simulate the Yosys netlist, and the routed one is held to DRC, LVS and a clocked bench of its own (``block_outputs``, 175 levels at four corners).

Stock flow run once
-------------------

The flow bench ran the whole stock flow, and ``make all`` now runs it as well to give the routed GDS to its configuration. The flow is a build step, so ``make`` runs it (``flow/column_control.tcl``), and the flow bench (``flow/figures.tcl``) reads its logs and reports and times the routed database at the slow and fast corners. The bench fails where the routed database is missing or older than the netlist.

Synapse faults on the drawn bitline
-----------------------------------

With the bitline drawn, a patch to ``xschem/synapse.sch`` alone would change the schematic that LVS compares and no netlist that a bench simulates. Both synapse faults now patch the schematic and ``layout/bitline.tcl`` together and rebuild the netlists and layouts. Swapped plates read -62.39 mV and synapse units 2.51 um long 52.54 mV at tt against ``synapse_step`` (62.25 to 62.75 mV). The second fault takes the place of the former 4.01 um unit, which does not fit the row pitch.

Column assembled
----------------

``layout/column.tcl`` reads each block's GDS and finds every pin from the block's own labels, so no block script changed. Magic's ``findlabel`` does nothing without a box, so the script sets one first and stops where a label is missing. The routed logic carries its 45 um die area as a fixed outline, and ``getcell`` places it by that outline, not by its drawn shapes. The first DRC run found a metal3 notch at a bend of ``az``, via2 pads past the ends of the supply lanes, metal3 under the minimum area on the via stacks and metal5 narrower than 1.6 um where a via4 pad passed a wire's end, and each was redrawn. LVS matched on the first run. The column's own bench runs its whole extraction, 1097 kit devices, for five cycles and takes about 30 CPU-s, about 14 s of it in expanding the devices, so the locked rows stay on the leaf extractions.

Time of a column cycle on the drawn blocks
------------------------------------------

The fine bench at tt (19 column cycles, ``signoff sim`` on one core) took 35.8 CPU-s with the csa and comparator extracted and the bitline and bias as schematics, and 38.9 CPU-s with all four analog blocks extracted, run one after the other at commit 7e3e71a. Single runs of the same deck on this machine move by up to 10 %, so the drawn bitline and bias cost less than a tenth of a cycle. The routed logic in place of the Yosys netlist made the same bench take 125.2 CPU-s against 32.0, so the column simulates the Yosys netlist. The clean-clone CI run at commit 87d165d, with every block drawn, the routed logic checked and the column assembled, took 13 min 4 s on 8 cores and 86.9 CPU-minutes for the whole ``.ci/run``, against the budget of 100. The clean-clone run at commit f24c289, with only documents changed, took 112.3 CPU-minutes: every bench, the offset bench included, which this work does not touch, took about 30 % longer for the same cycles, so this machine's speed moves the figure by as much as the budget's margin. A run at commit 8073a54 while other simulations shared the machine took 117 CPU-minutes.

Build steps met while drawing
-----------------------------

``scripts/synth.tcl`` writes ``column_control.v`` beside the JSON, but only the JSON was a make target, so ``make all -j 2`` from a clean tree found no rule for the Verilog that the flow needs. Both are now one grouped target. The stock flow's own make inherited the calling make's job server and stopped under ``make -j 2`` on a missing floorplan SDC, so ``flow/column_control.tcl`` clears ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL`` before it calls the flow. The bias bench first averaged a ``par()`` expression inside ``meas avg``, which ngspice refuses, and now averages a vector made with ``let``.
