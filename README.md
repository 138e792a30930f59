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

The column is signed off with the csa and the comparator simulated from their extracted layouts (capacitance only), and the synapses, the bitline, the bias cell and the control logic as transistor-level schematics with junction areas and estimated wire loads. The comparator stores ``out`` against ``vsum_ref``, together with its own offset, while the csa is reset, and decides on the change of ``out`` since then, so the csa's offset and its own cancel. The input device's operating point is reported from the csa's schematic. The real-number model (`model/column_model.sv`) takes its parameters from block runs at each corner and is compared with the column by the model bench. Threshold errors are |mean| + 3 sigma of 20 fixed-seed mismatch samples, referred to the integrator output. The datasheet (`doc/datasheet.rst`) gives the same figures with their curves.

Figures are from the clean-clone run of `.ci/run` (`make check`) on 2026-12-24 at commit 01dcd15, on 8 cores and with an empty HOME, where every configuration ended in SIGNOFF PASS. Extracted means the column with the extracted csa and comparator.

| Figure | Limit | tt | ss_cold | ff_hot | ff_hot_lowvdd | Source |
|---|---|---|---|---|---|---|
| threshold error, fine, full scale | 12 mV (stretch 6) | 2.13 mV | 1.60 mV | 1.68 mV | 1.54 mV | extracted, 20 samples |
| threshold error, wide, full scale | 12 mV (stretch 6) | 2.70 mV | 2.03 mV | 2.79 mV | 2.24 mV | extracted, 20 samples |
| threshold error, fine, zero counts | 12 mV (stretch 6) | 1.43 mV | 2.14 mV | 1.31 mV | 1.57 mV | extracted, 20 samples |
| threshold error, wide, four vectors of zero | 12 mV (stretch 6) | 1.22 mV | 1.60 mV | 1.81 mV | 2.51 mV | extracted, 20 samples |
| mean and sigma, fine, full scale |  | +0.86, 0.42 mV | +0.52, 0.36 mV | +0.37, 0.44 mV | -0.26, 0.43 mV | extracted, 20 samples |
| mean and sigma, wide, full scale |  | +1.43, 0.42 mV | +0.76, 0.42 mV | +1.14, 0.55 mV | +0.58, 0.55 mV | extracted, 20 samples |
| mean and sigma, fine, zero counts |  | +0.56, 0.29 mV | +0.87, 0.42 mV | +0.23, 0.36 mV | -0.57, 0.33 mV | extracted, 20 samples |
| mean and sigma, wide, zero counts |  | +0.03, 0.40 mV | +0.41, 0.40 mV | -0.32, 0.50 mV | -0.95, 0.52 mV | extracted, 20 samples |
| threshold search, column cycles a sample (project row) | 24 | 16.3 | 16.7 | 16.5 | 16.9 | extracted, mean of 20 samples |
| fine decisions, half a count either side | 18 | 18 | 18 | 18 | 18 | extracted |
| fine decisions, all ten thresholds | 90 | 90 |  |  |  | extracted |
| fine integral nonlinearity | 0.2 count | 0.0015 | 0.0021 | 0.0013 | 0.0011 | extracted |
| wide integral nonlinearity, 0 to 32 counts | 0.5 count | 0.029 | 0.024 | 0.027 | 0.018 | extracted |
| fine step (project row 62.25 to 62.75 mV) |  | 62.47 mV | 62.45 mV | 62.46 mV | 62.45 mV | extracted |
| phase margin, wide range, worst of three output levels | 55 deg | 72.0 | 71.2 | 73.2 | 73.4 | extracted |
| phase margin, reset, worst of hold open and closed | 55 deg | 84.0 | 83.9 | 82.2 | 81.1 | extracted |
| bias start-up, worst branch 5 us after the ramp over its value 50 us later | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | schematic |
| noise at the decision, 85 C, estimate from .noise | 1.5 mV (target 1.40) | 1.28 | 1.18 | 1.41 | 1.40 | extracted |
| supply power, 2 MHz | 0.6 mW | 0.394 |  |  |  | extracted |
| model against the column, output before each decision | 3 mV | 0.29 mV | 0.45 mV | 0.39 mV | 0.34 mV | model, extracted |
| step of each held reset (project row 0.3 mV) |  | 0.00 mV | 0.01 mV | -0.06 mV | -0.23 mV | extracted |
| previous cycle, worst of counts 8 and 0 (project row 0.3 mV) |  | 0.04 mV | 0.05 mV | 0.07 mV | -0.04 mV | extracted |
| comparator offset after storage at 0.65 V, \|mean\| + 3 sigma | 4.5 mV | 0.85 | 0.69 | 1.31 | 1.22 | extracted, 20 samples |
| comparator offset after storage at 1.15 V, \|mean\| + 3 sigma | 4.5 mV | 0.76 | 0.62 | 1.15 | 1.10 | extracted, 20 samples |
| comparator preamplifier gain, worst input level | 4 | 9.7 | 10.9 | 7.7 | 7.7 | extracted |
| comparator inn switch, worst over 0.60 to 1.20 V (project row) | 20 kOhm | 4.3 k | 11.4 k | 2.3 k | 4.3 k | extracted |
| highest latch input less vdd, preamplifier overdriven (project row) | 0 mV | -219 mV | -128 mV | -149 mV | -152 mV | extracted |
| synapse charge a count over eight feedback units (project row 62.25 to 62.75 mV) |  | 62.50 mV | 62.50 mV | 62.50 mV | 62.50 mV | schematic |
| csa open-loop gain, worst over 0.62 to 1.17 V | 80 dB | 91.7 | 88.6 | 90.5 | 81.2 | csa schematic |
| csa open-loop gain at 0.9 V | 80 dB | 94.6 | 92.8 | 94.5 | 91.1 | csa extraction alone |
| csa input device inversion coefficient | 3 or more | 4.07 | 3.90 | 4.44 | 4.45 | csa schematic |

The 6 mV stretch rows of threshold error are met at the four corners in both ranges, at full scale and at zero counts, with 2.79 mV at worst (wide, ff_hot). The design target of 5 mV, with a sigma of at most 1.3 mV, is met everywhere (sigma 0.29 to 0.55 mV), but the mean stays within 1.0 mV only in the fine range: in the wide range at full scale it reaches +1.43 mV at tt and +1.14 mV at ff_hot, where the reset gate's step as reset opens and the three held steps add. The 200-sample record of `make mismatch` at ff_hot (commit 01dcd15, extracted) gives 2.19 mV in the fine range and 2.92 mV in the wide range at full scale, and 1.42 and 1.77 mV at zero counts, with sigmas of 0.42 to 0.64 mV and 16.8 cycles a sample. Eight seeds at the crossings of ff, 1.98 V, 85 C with high passives and of ss, 1.62 V, 0 C with low passives give 2.61 and 3.49 mV at worst. `make model-records` runs the model with its nominal parameters over all 65536 patterns of the input and weight bits, and the worst fine output lies 1.81 mV (0.029 count) from the ideal line.

`signoff/pending` holds no unmet row and no unbuilt part of the specification. It lists a find in a file that the project does not edit, and the project's 1.40 mV noise target, which the decision noise misses by 1 % at ff_hot and ff_hot_lowvdd (a stretch row that gates nothing; the 1.5 mV limit is met).

The control logic is checked in Icarus Verilog by `bench/logic.tcl` (`signoff sim signoff/assaycolumn.toml logic --corner tt`), as RTL and as the Yosys netlist of kit cells, around the column model (`model/modelled_column.sv` joins the two). Over 4000 cycles of random counts in both ranges, with range changes between vectors and `rst_n` released in every phase and gap, it finds 0 failures of `act` and `act_valid` against the signal table (1761 strobed decisions a design), and its reset test finds 0 unknown outputs with the phases idle and running. A planted fault that keeps hold through a change of range gives 210 failures. The two synapse faults (plates swapped, capacitor 4.01 um long) are caught by the `charge` bench at every corner.

The stock OpenROAD flow places and routes the Yosys netlist of `column_control` (`flow/`, 19 cells) and leaves no routing violation. Each corner is then timed alone in OpenROAD on the routed database, with parasitics extracted by the kit's maximum and minimum OpenRCX rules. The worst setup and hold slacks are 3.205 and 1.781 ns at the slow corner (ss, 1.60 V, 100 C) and 3.425 and 0.501 ns at the fast corner (ff, 1.95 V, -40 C). The SDC (`flow/column_control.sdc`) clocks the three phases at 500 ns with their bench edges and derates every delay by 5% early and late. It lets range_wide and rst_n change from 10 ns after to 4 ns before the phi_rst rising edge, gives dec 40 ns after phi_dec rises, and holds each output to 10 ns after the phase edge that sets it. The routed GDS is not checked by DRC or LVS, because the stock flow's `make lvs` fails as installed.

| Block | Area | Checks |
|---|---|---|
| csa | 140.6 x 113.6 um, 15968 um2 | DRC (KLayout and Magic), LVS, open-loop gain on the extraction at four corners, a planted layout fault caught by LVS |
| comparator | 28.5 x 138.3 um, 3942 um2 | DRC (KLayout and Magic), LVS, clocked decisions on the extraction at four corners |
| column_control | 45 x 45 um die, 35 x 35 um core | stock OpenROAD flow: routing violations, and setup and hold slack at the slow and fast Liberty corners with a 5% derate |

![csa layout](doc/csa_layout.png) ![comparator layout](doc/comparator_layout.png)

The whole `make check` of that run took 11 min 47 s on 8 cores and 90.0 CPU-minutes (5331.7 s user and 70.9 s system, children included, as `.ci/run` prints them), against a budget of 100. A second clean-clone run at commit 64916a2, which changed only documents and plots, took 13 min 29 s and 99.9 CPU-minutes (5920.7 s user and 76.2 s system), so the CPU time of the same check moves by about 10 % between runs on this machine and the margin to the budget is small. signoff does not report the CPU time of each bench, so the benches below were timed with `signoff sim` at the four corners at the same commit, in CPU-seconds (user plus system). They add to 28 CPU-minutes. The threshold search, the analog configurations of the csa and the comparator, the review configuration, the build and the Tcl tests take the other 62, and the threshold search most of it: the 200 samples of `make mismatch` at ff_hot took 55.6 CPU-s a sample at 16.8 column cycles, on 8 busy cores.

| Bench | CPU-s | Bench | CPU-s | Bench | CPU-s |
|---|---|---|---|---|---|
| offset (20 samples a corner) | 303 | flow (no corner) | 72 | power (tt) | 21 |
| fine | 205 | synapse_switches | 67 | startup | 17 |
| model | 197 | stability | 67 | csa_switches | 8 |
| wide | 166 | range_change | 66 | logic (no corner) | 3 |
| sweep (tt) | 141 | pedestal | 64 | charge | 2 |
| release | 111 | history | 61 |  |  |
| comparator | 73 | noise | 35 |  |  |

## Use

    make demo       # the whole column at tt, counts 0 to 8: output and decision of each
    make check      # the Tcl tests, then signoff on every configuration, then signoff/pending
    make crossings  # outside CI: the shortest bench of each block at the crossings of the ranges
    make flow       # column_control through the stock OpenROAD flow in build/flow: violations and slack
    make mismatch   # outside CI: the threshold search with 200 fixed seeds at ff_hot
    make split      # outside CI: the threshold error split by source, 8 seeds at ff_hot, and the csa's offset in reset
    make model-records  # outside CI: the model's fine output for all 65536 input and weight patterns, nominal parameters
    make pictures   # the layout pictures in doc/, drawn by KLayout
    make plots      # outside CI: the datasheet's curves in doc/, from the benches and the record of make mismatch; needs gnuplot, which CI does not install

`make` alone builds the leaf netlists from the xschem schematics, the csa and comparator layouts from their Magic Tcl scripts (GDS in build/gds, never committed), and the control logic from its SystemVerilog (Yosys, then `scripts/write_spice.tcl` writes it as a subcircuit of kit cells). The tools are ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (found through FLOW_HOME), Tcl with tcllib, KLayout for the pictures, gnuplot for the curves, and the sign-off command `signoff`, which the project needs and does not contain. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: synapse, csa, bias, comparator |
| layout/ | Magic Tcl scripts of the csa and the comparator, and the picture script |
| netlist/ | column.spice, the column above the leaves |
| rtl/ | column_control.sv |
| model/ | column_model.sv, the real-number model of the column, and modelled_column.sv, the model joined to the control logic |
| bench/ | ngspice benches, the threshold search and the logic bench |
| flow/ | the stock OpenROAD flow's settings, the SDC of column_control, the flow script and its timing session |
| scripts/ | Tcl measurement procedures, the synthesis script and the netlist writer |
| tests/ | tcltest cases for the scripts, the Icarus benches of the logic in tests/logic, and the planted faults in tests/faults |
| signoff/ | the locked limits, the column's configuration, the csa and comparator layout configurations, the schematic review configuration and the pending list |
| crossings/ | the configuration of the crossings outside the locked corners |
| studies/ | the configuration of the csa offset study behind make split |
| doc/ | datasheet, design review table, design notes, the datasheet's curves and the layout pictures |
