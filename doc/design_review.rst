Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below came with a failing case estimated from the kit's model cards, and the plan was changed before any circuit was drawn. A second reading of the plan added R11 to R13. A review of the first cut, with runs at the crossings of the supply, temperature and passive ranges, added R14 to R23, and a review of the drawn core, with a clean-clone CI run and held-out column cases, added R24 to R30. The last column names the run that covers each case in the column, as listed in ``signoff/assaycolumn.toml`` or, where that run is not built yet, in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``rst_n`` cleared only the vector count. After ``rst_n`` just past ``phi_dec`` in the wide range, hold stayed set and the next reset kept 240 fC on Cf, so four 1-count vectors read 28 counts. A wide-to-fine change left a 4-count pedestal.
     - breaks operation
     - ``rst_n`` clears every flip-flop. ``range_wide`` is registered at ``phi_rst`` rising, and the fine range holds hold and the count clear.
     - ``range_change`` (two wide vectors of 8 counts, ``rst_n`` and range change at 490 ns, fine count 0 against +0.5 count); ``logic`` (reset test with the phases idle and running, and random ``rst_n`` releases in every phase)
   * - R2
     - The lvt pair left its tail 0.04 to 0.09 V at a 0.60 to 0.65 V input, and the preamplifier gain fell to about 3 at ss_cold and ff_hot.
     - costs margin
     - Pair near weak inversion at 40 um\ :sup:`2` a device, tail at least 0.1 V at 0.60 V, gm R about 5.
     - ``comparator`` (gain and tail Vds at 0.60, 0.65 and 1.18 V, every corner)
   * - R3
     - ``act_valid`` followed vector 3 only and never rose in the fine range.
     - breaks operation
     - ``act_valid`` is the fine range, or count 3, registered at ``phi_dec`` falling.
     - ``fine`` and ``sweep`` count a decision as correct only with ``act_valid`` high; ``logic`` checks ``act_valid`` at every decision in both ranges
   * - R4
     - The comparator precharged on the edge that opens hold, so its kick reached ``out`` and was frozen on Cf.
     - costs margin
     - The comparator clock rises with ``phi_dec`` and falls with ``phi_rst``.
     - ``wide`` and ``model`` at every corner
   * - R5
     - Transmission gates at ``out`` and at a 0.90 V plate level have no channel between about 0.73 and 1.0 V at ss_cold.
     - breaks decisions and linearity at ss_cold
     - Plates at 0.10 and 0.60 V. Feedback capacitors keep their far plates on ``out``, and PMOS hold and wide switches sit between ``bl`` and the near plates.
     - ``synapse_switches`` and ``csa_switches`` at every corner
   * - R6
     - The threshold-error budget did not close (11.7 to 12.2 mV against 12 mV).
     - breaks threshold error
     - Mean 2 mV and sigma 2 mV by design.
     - ``threshold`` at every corner, 20 samples
   * - R7
     - 60 s a sample bought only 3 to 5 bisection steps, and the last step's quantisation added up to 0.7 mV.
     - costs margin
     - Fine search to 0.5 mV over 32 mV, wide search within 4 mV of the fine trip, a trip outside its bracket fails the run.
     - ``threshold``; ``tests/bisect.test`` with known trip points
   * - R8
     - The reset gate at 1.15 V conducts through its PMOS alone, so its channel charge is not cancelled, and its resistance sits inside the hold-open reset loop.
     - costs margin
     - Reset PMOS sized from the hold-open reset margin, with a half-size dummy.
     - ``stability`` (hold-open and hold-closed reset); ``threshold`` mean
   * - R9
     - The input device at L = 1 um had an inversion coefficient of 1.3 to 1.6, which is moderate inversion.
     - breaks a requirement
     - W = 31 um, L = 2.6 um, inversion coefficient near 9.
     - ``csa_op`` (inversion coefficient, Cgs/Cdet, Cdet/ID against both bounds)
   * - R10
     - Reset noise estimated as kT/Cf reads about 0.18 mV and hides the bitline noise multiplied by (Cdet + Cgs)/Cf.
     - method error
     - Bitline noise in reset times (Cdet + Cgs)/Cf, output noise while integrating and the comparator's own input noise, added in power.
     - ``noise``; ``tests/noise.test``
   * - R11
     - A loop probe at ``bl`` lies outside the loop, because ``bl`` joins the input gate, the reset gate and the feedback capacitors inside csa. It reads the ratio of the bitline and csa admittances, about 62 degrees where the true margin is 50.
     - hides a failing row
     - csa has an input-gate pin ``gate`` of its own. The column joins it to ``bl``, and the stability bench breaks the loop in that link.
     - ``stability``
   * - R12
     - Releasing ``rst_n`` during ``phi_int`` in the wide range gave an ``act_valid`` at 480 ns before any vector, and a release during ``phi_rst`` shifted the four-vector grouping by one.
     - breaks operation
     - A start flip-flop, cleared by ``rst_n`` and set at the next ``phi_rst`` rising edge, blocks drive, the comparator clock, the count and ``act_valid`` until then. Vector 0 starts at that edge.
     - ``release`` (releases at 300 ns and 50 ns, wide range, five strobes each)
   * - R13
     - Threshold error measured only at full scale lets an injection offset and a gain error cancel (-8 mV and +6 mV read -2 mV at count 8, but -7.25 mV at count 1).
     - hides a failing row
     - The trip point is also searched at zero counts in each range, four vectors of zero in the wide range, against the same 12 mV limit.
     - ``threshold`` (rows ``threshold_error_fine_zero`` and ``threshold_error_wide_zero``)
   * - R14
     - At ff, 1.62 V, 85 C with low passives the wide threshold error read 13.5 mV over 8 seeds. Each held reset added a fixed step to the output, +1.38 mV there and +0.37 mV at ss_cold, and the comparator's offset sigma was 1.55 of the 2.35 mV total at ff_hot.
     - breaks a binding row
     - The corner ff_hot_lowvdd joins the lock. A smaller hold switch with dummies sized to its measured charge split, and a comparator pair of 220/0.5 um with 8/1 um latch devices.
     - ``pedestal`` (row ``held_reset_step``, every corner); ``threshold`` at four corners; ``comparator`` (offset rows)
   * - R15
     - Decision noise of 1.48 mV at ff_hot against 1.5 mV.
     - costs margin
     - Output load of 0.8 pF, reset load and boost decoupling traded against the memory of R16, and an input pair at L = 1.8 um for settling. The 1.40 mV target is met on the extracted csa, with 1.32 mV at ff_hot. Per-device .noise gives the input pair a third of the reset sample.
     - ``noise`` at four corners; the stretch row ``decision_noise_margin`` prints the 1.40 mV target
   * - R16
     - Count 8 after count 8 read 0.8 to 1.4 mV below count 8 after count 0, and the threshold search sees one history.
     - costs margin
     - Lighter boost decoupling and a 5.2 pF reset load, traded against each other and against the noise, 4 pF bias filters, and threshold steps in the benches placed before the reset.
     - ``history`` (row ``previous_cycle``, 0.3 mV, every corner)
   * - R17
     - The sigma of 20 samples is itself uncertain by about 16 %.
     - hides a failing row
     - A 200-sample run of the threshold search at the worst corner, outside CI.
     - ``make mismatch``
   * - R18
     - CI took 154 CPU-minutes, 129 of them in the threshold search at 129 s a sample, before the fourth corner, the layouts, the model and the flow.
     - breaks CI
     - The threshold search runs as one transient with stops between cycles, at trtol 15 and a 10 ns print step, which gave the same trips, and predicts each wide trip from the fine one (35 cycles a sample against about 75). The comparator's offset rows run at their worst corner alone. The clean-clone CI at commit f43e304 took 135 CPU-minutes with every part of the specification in.
     - the CI log (CPU time in the README)
   * - R19
     - csa.sch placed about 400 unit capacitors one by one.
     - style
     - Feedback units as instance arrays, unmatched loads as a few large capacitors.
     - reading
   * - R20
     - The project's zero-count threshold rows listed three corners.
     - hides a failing row
     - Those rows list all four corners. A row with samples and no corners runs its mismatch at the typical corner alone, so naming no corners is not enough.
     - ``threshold`` (rows ``threshold_error_fine_zero`` and ``threshold_error_wide_zero``)
   * - R21
     - The noise and csa_op benches read device values through device probes, which an extracted netlist does not keep.
     - breaks a binding row once drawn
     - The noise bench takes the bitline and gate capacitances from currents through 0 V sources in series with the bitline and the gate pin, and one unit capacitor for Cf. The input device's report runs on the csa's schematic in a configuration of its own.
     - ``noise`` on the extracted csa; ``csa_op`` in ``signoff/review.toml``
   * - R22
     - Capacitance that the layout puts between ``out`` and the summing node adds to Cf uncancelled.
     - costs margin
     - The reset gate is drawn with its bl and out straps leaving on opposite sides and a grounded shield over its gate, for 0.02 fF from ``out`` to ``bl`` and ``gate``. The feedback units' own top-plate straps (0.32 fF a unit) are matched by the same estimate on every bitline unit. Row on the fine step at every corner.
     - ``fine`` (row ``fine_step``, every corner)
   * - R23
     - A circuit fault patched into a drawn block's schematic reaches no column bench once the block has a layout key.
     - breaks a fault check
     - Circuit faults are planted in the synapse, which stays schematic.
     - ``[[fault]]`` entries in ``signoff/assaycolumn.toml``
   * - R24
     - CI took 208 CPU-minutes on one machine and 139 on another, 152 of the 208 in the threshold search at 35 to 43 cycles a sample, against a budget of 100 CPU-minutes for a 2-core machine 1.5 times slower.
     - breaks CI
     - A recorded split of a column cycle's time (the logic's kit cells take most of it). The fine trips are bracketed within 1 mV of the level the first fine pair shows the comparator, and one wide pass confirms each predicted wide trip, so a sample takes about 17 cycles. The synapse faults run a charge bench of under a second a corner instead of the fine bench.
     - the CI log (``check time``); ``threshold`` (row ``threshold_cycles``, at most 24 on average at each corner)
   * - R25
     - The comparator offset rows had gone from three corners to ff_hot alone.
     - hides a failing row
     - The offset rows run at the four corners with 20 samples, from a bench of its own.
     - ``offset`` (rows ``comparator_offset_065`` and ``comparator_offset_115``)
   * - R26
     - The 6 mV stretch rows missed at ff_hot and ff_hot_lowvdd and in the wide range at tt (worst 8.13 mV), with one offset at ``out`` common to every count and the comparator's offset behind it.
     - costs margin
     - A split of the error by source, then a comparator that stores its own offset and the csa's level at ``out`` while the csa is reset, and compares the change of ``out`` since then with vthresh less vsum_ref. The reset dummy was resized for the pedestal that the store leaves.
     - ``threshold`` (stretch rows at four corners); ``make mismatch``
   * - R27
     - A switch that moves a comparator input between vsum_ref and vthresh passes 0.60 to 1.20 V, through the window where a standard transmission gate has no channel at ss_cold.
     - breaks decisions at ss_cold
     - The switch from ``inn`` to the pair is an lvt transmission gate. The switch to vsum_ref works at 1.15 V and the latch-input switches at vdd.
     - ``comparator`` (row ``comparator_inn_switch``, 0.60 to 1.20 V in 0.05 V steps, every corner); ``fine`` and ``sweep``
   * - R28
     - A stored reset level carries the same frozen bitline noise as the integrated output, so a bench without the correlation reads low.
     - hides a failing row
     - The reset share is scaled by (Cdet + Cgs + Cf)/Cf, the comparator's noise counts twice and the storage capacitors' kT/C is added.
     - ``noise`` (rows ``decision_noise`` and ``decision_noise_margin``); ``tests/noise_figures.test``
   * - R29
     - Once the bias and the bitline are drawn, no analog block stays schematic, and the synapse faults (patches to the synapse schematic) would reach no column bench and only break LVS.
     - breaks a fault check
     - Every circuit fault patches the schematic and the Magic script together and aims at a short bench. Both synapse faults patch ``xschem/synapse.sch`` and ``layout/bitline.tcl`` and are caught by the ``charge`` bench on the extracted bitline.
     - ``charge`` (row ``synapse_step``, faults ``synapse_plates_swapped`` and ``synapse_capacitor_size``)
   * - R30
     - The routed logic holds 49 cells with its clock tree and hold buffers, against the Yosys netlist's 21, so LVS against the Yosys netlist cannot match. The flow here gives 54 cells with devices, and 14 tap and 100 fill cells.
     - breaks a check
     - LVS of the routed GDS against a kit-cell netlist of every routed instance, in an analog configuration of its own, with DRC and a clocked bench on its extraction. The column simulates the Yosys netlist, because the routed one made a column cycle 3.9 times as long.
     - ``signoff/column_control.toml`` (DRC, LVS, row ``block_outputs``)
   * - R31
     - Figures called extracted leave out the wiring between blocks. On the assembled column ``drive`` couples into the summing node and the wide stretch row fails at ff_hot.
     - hides a failing row
     - Documents narrow them to leaf extractions.
     - no run; ``signoff/pending``
