# assaycolumn

assaycolumn is the charge-integrating neuron at the foot of one column of a SKY130 analog multiply-accumulate tile. Eight charge synapses put 10 fC a count on a 64-row bitline, a folded-cascode charge-sensitive amplifier turns the summed charge into a voltage step, and a clocked comparator compares that step with a threshold to give the activation bit. Synapse and feedback capacitors are the same 20 fF MIM unit, so the conversion is set by capacitor ratios and device matching, with no per-column trim table.

```
 in[7:0] w[7:0]   vplate_lo vplate_hi        vsum_ref          vthresh
    |      |         |        |                 |                 |
 +--v------v---------v--------v--+  bl   +------v-------+ out +---v---------+ dec
 | synapse x8, 20 fF MIM each;    |--+---| csa          |---->| comparator  |-----+
 | 56 x 20 fF MIM row load        |  +-->| gate         |     | lvt preamp, |     |
 +---------------^----------------+      | Cf 160/640 fF|     | StrongARM,  |     |
                 | drive                 +--^---^---^---+     | SR latch    |     |
                 |                      rst | hold| wide|     +------^------+     |
 +---------------+--------------------------+-----+---+-----------+ clk          |
 | column_control (SystemVerilog mapped to sky130_fd_sc_hd)                 |<---+
 +----^---------^---------^---------^---------^-----------------------------+---> act, act_valid
   phi_rst   phi_int   phi_dec  range_wide  rst_n
 ibias --> bias (cascode mirrors) --> vbn, vbp, vcn, vcp to csa; vbc to comparator
```

A count is one synapse whose input and weight bits are both set. Its plate rises by 0.5 V and the output falls by 62.5 mV in the fine range (Cf = 160 fF, 8 counts full scale) or by 15.625 mV in the wide range (Cf = 640 fF, 32 counts over four vectors accumulated in the charge domain). The column is clocked at 2 MHz by three bench phases: reset from 0 to 150 ns, integrate from 170 to 400 ns and decide from 420 to 480 ns.

## Results

The column is signed off with every analog block simulated from its own extracted layout (capacitance only): the bitline with its 8 synapses and 56 load units, the csa, the bias cell and the comparator, joined by `netlist/column.spice` without the wiring between the blocks. The control logic is simulated as the Yosys netlist of kit cells. Its routed layout is checked by DRC, LVS and a clocked bench of its own, and the column does not simulate it, because its clock tree and buffers made a column cycle about four times as long (see the design notes). The comparator stores ``out`` against ``vsum_ref``, together with its own offset, while the csa is reset, and decides on the change of ``out`` since then, so the csa's offset and its own cancel. The input device's operating point is reported from the csa's schematic. The real-number model (`model/column_model.sv`) takes its parameters from block runs at each corner and is compared with the column by the model bench. Threshold errors are |mean| + 3 sigma of 20 fixed-seed mismatch samples, referred to the integrator output. The datasheet (`doc/datasheet.rst`) gives the same figures with their curves.

Figures are from the clean-clone run of `.ci/run` (`make check`) on 2026-12-24 at commit 8073a54, on 8 cores and with an empty HOME, where every configuration ended in SIGNOFF PASS. Extracted means the column with all four analog blocks extracted, each alone, and joined by `netlist/column.spice` without the wiring between the blocks that the assembled column's layout adds. On the extraction of the assembled column the `drive` line, routed from the control logic up to the bitline, couples into the summing node, so `out` lies lower after each reset and the threshold errors at zero counts are larger than listed.

| Figure | Limit | tt | ss_cold | ff_hot | ff_hot_lowvdd | Source |
|---|---|---|---|---|---|---|
| threshold error, fine, full scale | 12 mV (stretch 6) | 2.93 mV | 2.26 mV | 2.37 mV | 1.87 mV | extracted, 20 samples |
| threshold error, wide, full scale | 12 mV (stretch 6) | 3.51 mV | 2.51 mV | 3.57 mV | 3.01 mV | extracted, 20 samples |
| threshold error, fine, zero counts | 12 mV (stretch 6) | 1.54 mV | 3.51 mV | 1.27 mV | 2.13 mV | extracted, 20 samples |
| threshold error, wide, four vectors of zero | 12 mV (stretch 6) | 1.14 mV | 1.70 mV | 1.63 mV | 2.41 mV | extracted, 20 samples |
| mean and sigma, fine, full scale |  | +1.46, 0.49 mV | +0.99, 0.42 mV | +1.13, 0.41 mV | +0.45, 0.47 mV | extracted, 20 samples |
| mean and sigma, wide, full scale |  | +2.15, 0.45 mV | +1.33, 0.39 mV | +2.03, 0.52 mV | +1.38, 0.54 mV | extracted, 20 samples |
| mean and sigma, fine, zero counts |  | +0.35, 0.40 mV | +0.64, 0.96 mV | +0.07, 0.40 mV | -0.81, 0.44 mV | extracted, 20 samples |
| mean and sigma, wide, zero counts |  | -0.05, 0.36 mV | +0.36, 0.45 mV | -0.38, 0.42 mV | -1.04, 0.46 mV | extracted, 20 samples |
| threshold search, column cycles a sample (project row) | 24 | 16.2 | 16.1 | 16.3 | 15.8 | extracted, mean of 20 samples |
| fine decisions, half a count either side | 18 | 18 | 18 | 18 | 18 | extracted |
| fine decisions, all ten thresholds | 90 | 90 |  |  |  | extracted |
| fine integral nonlinearity | 0.2 count | 0.0015 | 0.0020 | 0.0012 | 0.0011 | extracted |
| wide integral nonlinearity, 0 to 32 counts | 0.5 count | 0.029 | 0.024 | 0.029 | 0.018 | extracted |
| fine step (project row 62.25 to 62.75 mV) |  | 62.36 mV | 62.35 mV | 62.33 mV | 62.32 mV | extracted |
| phase margin, wide range, worst of three output levels | 55 deg | 72.0 | 71.3 | 73.2 | 73.5 | extracted |
| phase margin, reset, worst of hold open and closed | 55 deg | 84.0 | 83.8 | 82.2 | 81.1 | extracted |
| bias start-up, worst branch 5 us after the ramp over its value 50 us later | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | extracted |
| noise at the decision, 85 C, estimate from .noise | 1.5 mV (target 1.40) | 1.28 | 1.17 | 1.41 | 1.40 | extracted |
| supply power, 2 MHz | 0.6 mW | 0.395 |  |  |  | extracted |
| model against the column, output before each decision | 3 mV | 0.29 mV | 0.49 mV | 0.36 mV | 0.38 mV | model, extracted |
| step of each held reset (project row 0.3 mV) |  | 0.00 mV | 0.01 mV | -0.05 mV | -0.23 mV | extracted |
| previous cycle, worst of counts 8 and 0 (project row 0.3 mV) |  | 0.04 mV | 0.04 mV | 0.06 mV | -0.03 mV | extracted |
| comparator offset after storage at 0.65 V, \|mean\| + 3 sigma | 4.5 mV | 0.85 | 0.69 | 1.24 | 1.21 | extracted, 20 samples |
| comparator offset after storage at 1.15 V, \|mean\| + 3 sigma | 4.5 mV | 0.77 | 0.62 | 1.12 | 1.10 | extracted, 20 samples |
| comparator preamplifier gain, worst input level | 4 | 9.7 | 10.9 | 7.7 | 7.7 | extracted |
| comparator inn switch, worst over 0.60 to 1.20 V (project row) | 20 kOhm | 4.3 k | 11.4 k | 2.3 k | 4.3 k | extracted |
| highest latch input less vdd, preamplifier overdriven (project row) | 0 mV | -219 mV | -128 mV | -149 mV | -152 mV | extracted |
| synapse plate_hi gate, 0.55 to 0.65 V (project row) | 20 kOhm | 2.16 k | 8.65 k | 1.36 k | 3.57 k | extracted bitline |
| synapse plate_lo gate, 0.05 to 0.15 V (project row) | 20 kOhm | 0.91 k | 1.15 k | 0.84 k | 1.07 k | extracted bitline |
| charge of a count over eight feedback units (project row 62.25 to 62.75 mV) |  | 62.39 mV | 62.41 mV | 62.37 mV | 62.37 mV | extracted bitline |
| charge of a count over a feedback unit's, bitline alone (project row 0.996 to 1.004) |  | 0.9983 | 0.9985 | 0.9979 | 0.9979 | bitline extraction alone |
| bias branches, worst deviation from the mirror ratios (project row 10 %) |  | 6.1 % | 6.4 % | 8.0 % | 4.8 % | bias extraction alone |
| routed control logic, output levels of a clocked sequence (project row) | 175 | 175 | 175 | 175 | 175 | routed logic extraction alone |
| csa open-loop gain, worst over 0.62 to 1.17 V | 80 dB | 91.7 | 88.6 | 90.5 | 81.2 | csa schematic |
| csa open-loop gain at 0.9 V | 80 dB | 94.6 | 92.8 | 94.5 | 91.1 | csa extraction alone |
| csa input device inversion coefficient | 3 or more | 4.07 | 3.90 | 4.44 | 4.45 | csa schematic |
On the leaf extractions the 6 mV stretch rows of threshold error are met at the four corners in both ranges, at full scale and at zero counts, with 3.57 mV at worst (wide, ff_hot). On the assembled column's extraction the wide stretch row fails at ff_hot after four vectors of zero counts. The sigma stays within the 1.3 mV design target everywhere (0.36 to 0.54 mV, and 0.96 mV in the fine range at zero counts at ss_cold, where one sample of 20 lies at -2.78 mV). The means rose by 0.6 to 0.8 mV at full scale when the bitline was drawn, because a count on the drawn bitline carries 0.998 of a feedback unit's charge, and the fine step fell to 62.32 to 62.36 mV. The 1.0 mV target for the mean is met at full scale only in the fine range at ss_cold and ff_hot_lowvdd, and the wide range reaches +2.15 mV at tt. The 200-sample record of `make mismatch` at ff_hot and the eight-seed runs at the crossings were made before the bias and the bitline were drawn (commit 01dcd15, csa and comparator extracted) and were not run again: 2.19 mV in the fine range and 2.92 mV in the wide range at full scale, 1.42 and 1.77 mV at zero counts, and 2.61 and 3.49 mV at worst at the crossings of ff, 1.98 V, 85 C with high passives and of ss, 1.62 V, 0 C with low passives. `make crossings` at commit 87d165d, with every analog block extracted, holds every row at the five crossings, with the fine step at -62.26 mV at ff, 1.98 V, 85 C with high passives, 0.01 mV inside its project row. `make model-records` runs the model with its nominal parameters over all 65536 patterns of the input and weight bits, and the worst fine output lies 1.81 mV (0.029 count) from the ideal line.

`signoff/pending` holds no unmet row and no unbuilt part of the specification. It lists three finds in files that the project does not edit (the comparator's ref and az pins, missing from the plan's block table, the plan's interdigitated bias mirrors, which the kit's width-binned models rule out at the csa's finger widths, and the review's count of routed cells), and two project targets: the 1.40 mV noise target, which the decision noise misses by 1 % at ff_hot and ff_hot_lowvdd (a stretch row that gates nothing; the 1.5 mV limit is met), and the plan's 1.0 mV design target for the mean of the threshold error, which the full-scale means miss as described above.

The control logic is checked in Icarus Verilog by `bench/logic.tcl` (`signoff sim signoff/assaycolumn.toml logic --corner tt`), as RTL and as the Yosys netlist of kit cells, around the column model (`model/modelled_column.sv` joins the two). Over 4000 cycles of random counts in both ranges, with range changes between vectors and `rst_n` released in every phase and gap, it finds 0 failures of `act` and `act_valid` against the signal table (1761 strobed decisions a design), and its reset test finds 0 unknown outputs with the phases idle and running. A planted fault that keeps hold through a change of range gives 210 failures. The two synapse faults (plates swapped, synapse units 2.51 um long), each a patch to the synapse schematic and to the bitline's Magic script together, are caught by the `charge` bench on the extracted bitline at every corner.

The stock OpenROAD flow, which `make` runs, places and routes the Yosys netlist of `column_control` (`flow/`, 19 cells) and leaves no routing violation. Each corner is then timed alone in OpenROAD on the routed database, with parasitics extracted by the kit's maximum and minimum OpenRCX rules. The worst setup and hold slacks are 3.205 and 1.781 ns at the slow corner (ss, 1.60 V, 100 C) and 3.425 and 0.501 ns at the fast corner (ff, 1.95 V, -40 C). The SDC (`flow/column_control.sdc`) clocks the three phases at 500 ns with their bench edges and derates every delay by 5% early and late. It lets range_wide and rst_n change from 10 ns after to 4 ns before the phi_rst rising edge, gives dec 40 ns after phi_dec rises, and holds each output to 10 ns after the phase edge that sets it. The stock flow's `make lvs` fails as installed, so the routed GDS is checked in `signoff/column_control.toml` instead: KLayout and Magic DRC, and Netgen LVS against a kit-cell netlist of every routed instance (54 cells with devices, with the clock tree, port and hold buffers, and the 14 tap and 100 fill cells), which `scripts/write_spice.tcl` writes from the routed database. Its extraction runs a clocked sequence of fine cycles, a wide group and a range change at 2 MHz and gives all 175 output levels right at the four corners. The column simulates the Yosys netlist (19 cells), because the routed one made a column cycle 3.9 times as long (fine bench at tt, 125.2 against 32.0 CPU-s).

| Block | Area | Checks |
|---|---|---|
| bitline, 8 synapses and 56 load units | 25.6 x 305.7 um, 7835 um2 | DRC (KLayout and Magic), LVS, the charge of a count on the extraction at four corners, two planted circuit faults caught by the `charge` bench |
| csa | 140.6 x 113.6 um, 15968 um2 | DRC (KLayout and Magic), LVS, open-loop gain on the extraction at four corners, a planted layout fault caught by LVS |
| bias | 90.0 x 96.4 um, 8672 um2 | DRC (KLayout and Magic), LVS, branch currents on the extraction at four corners |
| comparator | 28.5 x 138.3 um, 3942 um2 | DRC (KLayout and Magic), LVS, clocked decisions on the extraction at four corners |
| column_control | 45 x 45 um die, 2025 um2 | stock OpenROAD flow: routing violations, and setup and hold slack at the slow and fast Liberty corners with a 5% derate; DRC (KLayout and Magic), LVS and a clocked bench on the routed layout at four corners |
| column, every block and the routed logic | 162.0 x 623.3 um, 100970 um2 | DRC (KLayout and Magic) and LVS of the whole column, and four decisions of its extraction at tt |

The analog blocks add up to 36417 um2 and the logic to 2025 um2. The eight 1 pF filter capacitors take 55 % of the bias cell. `layout/column.tcl` places the blocks at the csa's pitch, the bitline standing on the csa with the two `bl` pins in line, the bias and the comparator under the csa and the logic at the foot, joins them with straight metal through channels beside the csa, and puts the IP's pins on the bottom edge in the order of the pin table, with `in[7:0]` and `w[7:0]` on the left edge at their synapses' rows. The column leaves spare area beside the bitline, above the bias and beside the logic. Its configuration (`signoff/column.toml`) checks the whole column by DRC and LVS and runs count 8 and count 0 half a count either side of their thresholds on its extraction at tt. The locked rows stay on the leaf extractions.

![column layout](doc/column_layout.png) ![bitline layout](doc/bitline_layout.png) ![csa layout](doc/csa_layout.png) ![bias layout](doc/bias_layout.png) ![comparator layout](doc/comparator_layout.png)

The whole `.ci/run` of the clean-clone run at commit 87d165d, which differs from 8073a54 in two Makefile rules and the flow script's environment and gave the same figures, took 13 min 4 s on 8 cores and 86.9 CPU-minutes (85 min 39 s user and 1 min 15 s system, children included), against a budget of 100. The clean-clone run at commit f24c289, which changed only documents, gave the same figures and passed as well, but took 17 min 35 s and 112.3 CPU-minutes: with the same column cycles a sample (16.1), every bench took about 30 % longer, the offset bench as well, which no change of this work touches, and `signoff sim` of the offset bench alone took 248 CPU-s at 23:00 and 291 CPU-s at 23:40. The machine's speed, not the work, set the difference, so the check fits the budget with 13 % to spare only while the machine runs at the speed of the first run. A run at 8073a54 while other simulations shared the machine took 117 CPU-minutes. signoff does not report the CPU time of each bench, so the benches below were timed one after the other with `signoff sim` at the four corners on 8 cores at commit 87d165d, and the configurations with `signoff run`, in CPU-seconds (user plus system). The benches add to 23 CPU-minutes and the other configurations to 3. The threshold search takes about 57, 42.8 CPU-s a sample at 16.1 column cycles on average (from its run folders in the CI run), and the build and the faults the rest.

| Bench | CPU-s | Bench | CPU-s | Bench | CPU-s |
|---|---|---|---|---|---|
| offset (20 samples a corner) | 248 | pedestal | 46 | csa_switches | 8 |
| wide | 251 | range_change | 49 | charge | 6 |
| sweep (tt) | 150 | noise | 34 | logic (no corner) | 3 |
| model | 144 | startup | 23 | flow (no corner) | 2 |
| fine | 142 | synapse_switches | 19 |  |  |
| release | 76 | power (tt) | 17 |  |  |
| comparator | 66 |  |  |  |  |
| history | 63 |  |  |  |  |
| stability | 52 |  |  |  |  |

| Configuration | CPU-s | Configuration | CPU-s |
|---|---|---|---|
| column (DRC, LVS, one row at tt) | 44 | csa | 15 |
| comparator | 42 | bitline | 9 |
| column_control | 40 | bias | 9 |
| review | 4 |  |  |

## Use

    make demo       # the whole column at tt, counts 0 to 8: output and decision of each
    make check      # the Tcl tests, then signoff on every configuration, then signoff/pending
    make crossings  # outside CI: the shortest bench of each block at the crossings of the ranges
    make flow       # column_control through the stock OpenROAD flow in build/flow (make runs it), then its violations and slack
    make mismatch   # outside CI: the threshold search with 200 fixed seeds at ff_hot
    make split      # outside CI: the threshold error split by source, 8 seeds at ff_hot, and the csa's offset in reset
    make model-records  # outside CI: the model's fine output for all 65536 input and weight patterns, nominal parameters
    make pictures   # the layout pictures in doc/, drawn by KLayout
    make plots      # outside CI: the datasheet's curves in doc/, from the benches and the record of make mismatch; needs gnuplot, which CI does not install

`make` alone builds the leaf netlists from the xschem schematics, the bitline, csa, bias and comparator layouts from their Magic Tcl scripts, which share the drawing primitives of `layout/draw.tcl` (GDS in build/gds, never committed), the control logic from its SystemVerilog (Yosys, then `scripts/write_spice.tcl` writes it as a subcircuit of kit cells), the routed logic through the stock OpenROAD flow with its kit-cell netlist, and the assembled column with its LVS netlist. The tools are ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (found through FLOW_HOME), Tcl with tcllib, KLayout for the pictures, gnuplot for the curves, and the sign-off command `signoff`, which the project needs and does not contain. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: bitline with its synapse, csa, bias, comparator |
| layout/ | the drawing primitives, the Magic Tcl scripts of the bitline, csa, bias, comparator and assembled column, and the picture script |
| netlist/ | column.spice, the column above the leaves |
| rtl/ | column_control.sv |
| model/ | column_model.sv, the real-number model of the column, and modelled_column.sv, the model joined to the control logic |
| bench/ | ngspice benches, the threshold search and the logic bench |
| flow/ | the stock OpenROAD flow's settings, the SDC of column_control, the flow script that make runs, the flow bench's figures script and its timing session |
| scripts/ | Tcl measurement procedures, the synthesis script and the netlist writer |
| tests/ | tcltest cases for the scripts, the Icarus benches of the logic in tests/logic, and the planted faults in tests/faults |
| signoff/ | the locked limits, the column's configuration, the layout configurations of the bitline, csa, bias, comparator, routed logic and assembled column, the schematic review configuration and the pending list |
| crossings/ | the configuration of the crossings outside the locked corners |
| studies/ | the configuration of the csa offset study behind make split |
| doc/ | datasheet, design review table, design notes, the datasheet's curves and the layout pictures |
