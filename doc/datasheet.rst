assaycolumn datasheet
=====================

assaycolumn is the charge-integrating neuron at the foot of one column of a SKY130 analog multiply-accumulate tile. Eight charge synapses put 10 fC a count on a 64-row bitline, a folded-cascode charge-sensitive amplifier (csa) turns the summed charge into a voltage step at ``out``, and a clocked comparator compares ``out`` with ``vthresh`` to give the activation bit ``act``. Synapse and feedback capacitors are the same 20 fF MIM unit, so the conversion is set by capacitor ratios and device matching, and the column needs no per-column trim table.

A count is one synapse whose input bit and weight bit are both set. Its plate rises by 0.5 V, and ``out`` falls from 1.15 V by 62.5 mV a count in the fine range (Cf = 160 fF, 8 counts full scale) or by 15.625 mV a count in the wide range (Cf = 640 fF, 32 counts accumulated over four vectors). For a threshold of T counts, ``vthresh`` is set to 1.15 V - T x step, and ``act`` is 1 when ``out`` lies below ``vthresh``. The comparator stores ``out`` against ``vsum_ref``, with its own offset, while the csa is reset, and at the decision it compares the fall of ``out`` since then with ``vsum_ref`` - ``vthresh``. The csa's and the comparator's offsets therefore cancel, and neither needs a trim.

Operation
---------

The column runs from three phase clocks at 2 MHz. The control block ``column_control`` derives the switch signals from the phase edges with flip-flops, so that every ordering holds by construction.

.. list-table::
   :header-rows: 1

   * - Phase
     - High from
     - To
     - Column
   * - ``phi_rst``
     - 0 ns
     - 150 ns
     - the csa is reset and the plates return to ``vplate_lo``; Cf is cleared, or held in wide vectors 1 to 3; the comparator precharges and stores ``out`` against ``vsum_ref``
   * - ``phi_int``
     - 170 ns
     - 400 ns
     - hold releases Cf, the selected plates rise, and ``out`` settles
   * - ``phi_dec``
     - 420 ns
     - 480 ns
     - the comparator decides on the rising edge; ``act``, ``act_valid`` and the vector count update on the falling edge

In the fine range every cycle is a decision, and ``act_valid`` strobes each one. In the wide range four vectors are accumulated in the charge domain, Cf is held across the three resets between them, and ``act_valid`` strobes the fourth decision. A change of ``range_wide`` clears the hold and the vector count, so the next reset clears Cf and an accumulation starts at vector 0. ``rst_n`` clears ``column_control`` asynchronously, and the first full cycle after its release is decided normally.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Timing and function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
     - one supply for analog and logic
   * - ``ibias``
     - input
     - 10 uA into the pin
     - bias reference
   * - ``vsum_ref``
     - input
     - 1.15 V
     - summing-node reference, and the output level at zero counts; the comparator switches its input pair onto it as ``phi_rst`` rises, so the pin must settle that charge well inside the reset
   * - ``vplate_lo``, ``vplate_hi``
     - input
     - 0.10 V, 0.60 V
     - synapse plate levels
   * - ``vthresh``
     - input
     - 0.6 to 1.2 V
     - decision threshold; a change must settle before ``phi_rst`` rises, because a 0.5 V step inside the reset leaves up to 0.9 mV on ``out`` at ss_cold. The comparator switches its input pair onto the pin as ``phi_rst`` falls, so each cycle takes up to about 0.1 pC (0.15 pF over at most 0.55 V) from it, which must settle before ``phi_dec`` rises
   * - ``phi_rst``, ``phi_int``, ``phi_dec``
     - input
     - logic
     - phases at 2 MHz, with the edges above
   * - ``range_wide``
     - input
     - logic
     - 0 fine, 1 wide; taken at each rising edge of ``phi_rst``
   * - ``rst_n``
     - input
     - logic
     - clears ``column_control``; may be released in any phase
   * - ``in[7:0]``, ``w[7:0]``
     - input
     - logic
     - input and weight bits; may change only while ``phi_rst`` is high
   * - ``act``
     - output
     - logic
     - activation bit, valid from the falling edge of ``phi_dec`` to the next one
   * - ``act_valid``
     - output
     - logic
     - high after every fine decision and every fourth wide one

Operating conditions
--------------------

The column is specified from 1.62 to 1.98 V and from 0 to 85 C. It is signed off at four corners, with the kit's resistor and capacitor corners tied to the transistors' as listed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - ff_hot_lowvdd
     - ff
     - 1.62 V
     - 85 C
     - low

The shortest bench of each block was also run at ss at 1.62 and 1.98 V and 0 C, at ss with low passives and at ff at 1.98 V and 85 C with high passives, with every analog block extracted (``make crossings``, commit 87d165d, 718 CPU-s), and every row held there. The fine step reaches -62.26 mV at ff with high passives, 0.01 mV inside its project row, and the decision noise 1.48 mV at ss with low passives, under its 1.5 mV limit and over the project's 1.40 mV target. The threshold search with 8 seeds at the last two of these, run before the bitline and the bias were drawn (commit 01dcd15), gave 3.49 mV at worst (wide, full scale, ss with low passives).

Characteristics
---------------

Figures are from the clean-clone run of ``.ci/run`` on 2026-12-24 at commit 8073a54, where every configuration ended in SIGNOFF PASS, unless the run column names another. Minimum and maximum are taken over the four corners, and the typical value is the one at tt. Extracted means the column with the bitline, csa, bias cell and comparator each simulated from its own extracted layout, joined by ``netlist/column.spice`` without the wiring between the blocks that the assembled column's layout adds, and the control logic as the Yosys netlist of kit cells. On the extraction of the assembled column the ``drive`` line, routed from the control logic up to the bitline, couples into the summing node, so ``out`` lies lower after each reset and the threshold errors at zero counts are larger than listed. Threshold errors are referred to the integrator output and include the comparator. The noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis. It adds in power the bitline's noise in reset times (Cdet + Cgate + Cf)/Cf, because the comparator stores the same frozen noise at ``out`` before the csa integrates it, the output's noise while integrating, the comparator's input noise twice (stored and decided) and the kT/C of its two storage capacitors over the preamplifier's gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Source
     - Run
   * - Threshold error, fine, full scale (\|mean\| plus 3 sigma)
     - 12 mV
     - 1.87 mV
     - 2.93 mV
     - 2.93 mV
     - extracted, 20 samples a corner
     - threshold
   * - Threshold error, wide, full scale
     - 12 mV
     - 2.51 mV
     - 3.51 mV
     - 3.57 mV
     - extracted, 20 samples a corner
     - threshold
   * - Threshold error, fine, zero counts
     - 12 mV
     - 1.27 mV
     - 1.54 mV
     - 3.51 mV
     - extracted, 20 samples a corner
     - threshold
   * - Threshold error, wide, four vectors of zero
     - 12 mV
     - 1.14 mV
     - 1.14 mV
     - 2.41 mV
     - extracted, 20 samples a corner
     - threshold
   * - Threshold error, 200 samples at ff_hot, fine and wide
     - 12 mV
     -
     -
     - 2.19, 2.92 mV
     - csa and comparator extracted
     - make mismatch, commit 01dcd15
   * - Correct fine decisions, counts 0 to 8, half a count either side
     - 18 of 18
     - 18
     - 18
     - 18
     - extracted
     - fine
   * - Correct fine decisions against all ten thresholds
     - 90 of 90
     -
     - 90
     -
     - extracted
     - sweep
   * - Fine integral nonlinearity
     - 0.2 count
     - 0.0011
     - 0.0015
     - 0.0020
     - extracted
     - fine
   * - Wide integral nonlinearity, 0 to 32 counts
     - 0.5 count
     - 0.018
     - 0.029
     - 0.029
     - extracted
     - wide
   * - Fine step a count
     -
     - 62.32 mV
     - 62.36 mV
     - 62.36 mV
     - extracted
     - fine
   * - Phase margin, wide range, out 0.65 to 1.15 V
     - 55 deg
     - 71.3 deg
     - 72.0 deg
     - 73.5 deg
     - extracted
     - stability
   * - Phase margin, reset
     - 55 deg
     - 81.1 deg
     - 84.0 deg
     - 84.0 deg
     - extracted
     - stability
   * - Bias start-up, settled ratio of the worst branch
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - extracted
     - startup
   * - Noise at the decision, 85 C, estimate from .noise
     - 1.5 mV rms
     - 1.17 mV
     - 1.28 mV
     - 1.41 mV
     - extracted
     - noise
   * - Supply power, 2 MHz, bench sources excluded
     - 0.6 mW
     -
     - 0.395 mW
     -
     - extracted
     - power
   * - Model against the leaf extractions, output before each decision; the model leaves out the coupling of ``drive``, and against the assembled column's extraction it misses the 3 mV at ff_hot
     - 3 mV
     - 0.29 mV
     - 0.29 mV
     - 0.49 mV
     - model, extracted
     - model
   * - Csa open-loop gain, out 0.62 to 1.17 V
     -
     - 81.2 dB
     - 91.7 dB
     - 91.7 dB
     - csa schematic
     - csa_op in signoff/review.toml
   * - Comparator offset after storage, \|mean\| + 3 sigma, at 0.65 V
     -
     - 0.69 mV
     - 0.85 mV
     - 1.24 mV
     - extracted, 20 samples a corner
     - offset
   * - Comparator offset after storage at 1.15 V
     -
     - 0.62 mV
     - 0.77 mV
     - 1.12 mV
     - extracted, 20 samples a corner
     - offset
   * - Comparator preamplifier gain, worst input level
     -
     - 7.7
     - 9.7
     - 10.9
     - extracted
     - comparator
   * - Comparator supply current
     -
     - 21.4 uA
     - 22.3 uA
     - 23.6 uA
     - extracted
     - comparator
   * - Charge of a count over a feedback unit's, bitline alone
     - 0.996 to 1.004
     - 0.9979
     - 0.9983
     - 0.9985
     - bitline extraction
     - bitline_block in signoff/bitline.toml
   * - Bitline capacitance, every synapse idle
     -
     - 1149 fF
     - 1357 fF
     - 1591 fF
     - bitline extraction
     - bitline_block in signoff/bitline.toml
   * - Bias branches, worst deviation from the mirror ratios
     - 10 %
     - 4.8 %
     - 6.1 %
     - 8.0 %
     - bias extraction
     - bias_block in signoff/bias.toml
   * - Routed logic, output levels of a clocked sequence
     - 175 of 175
     - 175
     - 175
     - 175
     - routed column_control extraction
     - logic_block in signoff/column_control.toml
   * - Logic bench failures, RTL and netlist
     - 0
     -
     - 0
     -
     - RTL and kit-cell netlist
     - logic
   * - Unknown outputs after rst_n
     - 0
     -
     - 0
     -
     - RTL and kit-cell netlist
     - logic
   * - Routing violations of the stock flow
     - 0
     -
     - 0
     -
     - routed column_control
     - flow
   * - Setup, hold slack, slow corner, 5 % derate
     - 0 ns
     -
     - 3.205, 1.781 ns
     -
     - routed column_control
     - flow
   * - Setup, hold slack, fast corner, 5 % derate
     - 0 ns
     -
     - 3.425, 0.501 ns
     -
     - routed column_control
     - flow

Curves
------

.. image:: transfer.png

Output less its ideal line, from the fine and wide benches at the four corners. The fine range is read before each decision of counts 0 to 8, and the wide range after every vector of staircases that cover 0 to 32 counts.

.. image:: threshold_record.png

Threshold error at full scale over the 200 fixed seeds of ``make mismatch`` at ff_hot.

.. image:: loop_gain.png

Loop gain in the wide range at ``out`` = 0.9 V, from the stability bench, with the comparator as load.

.. image:: noise_spectrum.png

Noise densities at ff_hot and 85 C from ``.noise``: the bitline while reset holds it, and ``out`` while the csa integrates. The decision noise adds the first, times (Cdet + Cgate + Cf)/Cf, to the second, to the comparator's input noise counted twice and to the storage capacitors' kT/C, in power.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - column, every block and the routed logic at one pitch
     - 162.0 x 623.3 um
     - 100970 um2
   * - bitline, 8 synapses and 56 load units at a 4.61 um row pitch
     - 25.6 x 305.7 um
     - 7835 um2
   * - csa, with its switches and 32 feedback units
     - 140.6 x 113.6 um
     - 15968 um2
   * - bias, with its eight 1 pF filter capacitors
     - 90.0 x 96.4 um
     - 8672 um2
   * - comparator, with its offset storage
     - 28.5 x 138.3 um
     - 3942 um2
   * - column_control, stock OpenROAD flow
     - 45 x 45 um die
     - 2025 um2

Every block is drawn by a Magic Tcl script on the kit's device generators (``layout/``), and the routed logic comes from the stock flow. ``layout/column.tcl`` places them at the csa's pitch, the bitline standing on the csa with the two ``bl`` pins in line, the bias and the comparator below the csa and the logic at the foot, and joins them with straight metal through channels beside the csa. The IP's pins lie on the bottom edge in the order of the pin table, and ``in[7:0]`` and ``w[7:0]`` on the left edge at the rows of their synapses. The column passes DRC and LVS as a whole, and its extraction decides count 8 and count 0 half a count either side of their thresholds correctly at tt (``signoff/column.toml``). Its spare area lies beside the bitline, above the bias and beside the logic.

.. image:: column_layout.png

.. image:: csa_layout.png

.. image:: comparator_layout.png

.. image:: bias_layout.png

.. image:: bitline_layout.png
