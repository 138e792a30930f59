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

The column is signed off with the csa simulated from its extracted layout (capacitance only) and the synapses, the bias cell, the comparator and the control logic as transistor-level schematics with junction areas and estimated wire loads. The comparator is drawn and passes DRC, LVS and its own clocked decisions on its extraction, but the column keeps its schematic, because ngspice crawls through the extracted comparator when the threshold lies far from the output (`doc/design_notes.rst`). The input device's operating point is reported from the csa's schematic. The real-number model (`model/column_model.sv`) drives the logic bench with the architecture's nominal parameters. The model bench (`bench/model.tcl`) gives it parameters from block runs at each corner and compares it with the column, with the extracted csa and comparator, on the output before each decision. Rows that are not met, and parts not built, are listed in `signoff/pending`. Threshold errors are |mean| + 3 sigma of 20 fixed-seed mismatch samples, referred to the integrator output.

Figures are from the clean-clone run of `.ci/run` (`make check`) on 2026-12-24 at commit 7710298, on 8 cores. Rows marked extracted csa come from the column with the extracted csa and the schematic synapses, bias, comparator and logic.

| Figure | Limit | tt | ss_cold | ff_hot | ff_hot_lowvdd | Source |
|---|---|---|---|---|---|---|
| threshold error, fine, full scale | 12 mV | 7.32 mV | 7.28 mV | 9.01 mV | 8.69 mV | extracted csa, 20 samples |
| threshold error, wide, full scale | 12 mV | 6.41 mV | 5.53 mV | 8.42 mV | 7.92 mV | extracted csa, 20 samples |
| threshold error, fine, zero counts | 12 mV | 5.75 mV | 6.34 mV | 7.49 mV | 6.57 mV | extracted csa, 20 samples |
| threshold error, wide, four vectors of zero | 12 mV | 5.37 mV | 6.39 mV | 6.78 mV | 6.09 mV | extracted csa, 20 samples |
| fine decisions, half a count either side | 18 | 18 | 18 | 18 | 18 | extracted csa |
| fine decisions, all ten thresholds | 90 | 90 | | | | extracted csa |
| fine integral nonlinearity | 0.2 count | 0.0021 | 0.0040 | 0.0017 | 0.0053 | extracted csa |
| wide integral nonlinearity, 0 to 32 counts | 0.5 count | 0.046 | 0.034 | 0.057 | 0.036 | extracted csa |
| fine step (project row 62.25 to 62.75 mV) | | 62.33 mV | 62.249 mV | 62.30 mV | 62.27 mV | extracted csa |
| phase margin, wide range, worst of three output levels | 55 deg | 75.7 | 74.9 | 76.8 | 78.3 | extracted csa |
| phase margin, reset, worst of hold open and closed | 55 deg | 86.7 | 87.4 | 84.8 | 84.1 | extracted csa |
| bias start-up, worst branch 5 us after the ramp over its value 50 us later | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | schematic |
| noise at the decision, 85 C, estimate from .noise | 1.5 mV | 1.29 | 1.18 | 1.43 | 1.40 | extracted csa |
| supply power, 2 MHz | 0.6 mW | 0.394 | | | | extracted csa |
| step of each held reset (project row 0.3 mV) | | 0.16 mV | 0.12 mV | 0.19 mV | 0.00 mV | extracted csa |
| previous cycle, count 8 after 8 less 8 after 0 (project row 0.3 mV) | | -0.23 mV | -0.29 mV | -0.26 mV | -0.44 mV | extracted csa |
| model against the column, output before each decision, fine counts 0 to 8 and 8 to 32 counts wide (this commit) | 3 mV | 0.34 mV | 0.78 mV | 0.29 mV | 0.32 mV | model, extracted csa and comparator |
| csa open-loop gain, worst over 0.62 to 1.17 V | 80 dB | 90.0 | 84.6 | 89.8 | 67.9 | csa schematic |
| csa open-loop gain at 0.9 V | 80 dB | 92.6 | 90.8 | 92.6 | 88.8 | csa extraction alone |
| csa input device inversion coefficient | 3 or more | 8.53 | 8.59 | 8.46 | 8.48 | csa schematic |
| comparator offset at 0.65 V, \|mean\| + 3 sigma | 4.5 mV | | | 3.71 | | schematic, 20 samples |
| comparator preamplifier gain, worst input level | 4 | 9.3 | 10.4 | 7.4 | 7.4 | schematic |

The control logic is checked in Icarus Verilog by `bench/logic.tcl` (`signoff sim signoff/assaycolumn.toml logic --corner tt`), as RTL and as the Yosys netlist of kit cells, around the column model. Over 4000 cycles of random counts in both ranges, with range changes between vectors and `rst_n` released in every phase and gap, it finds 0 failures of `act` and `act_valid` against the signal table (1761 strobed decisions a design), and its reset test finds 0 unknown outputs with the phases idle and running. The run takes about 2 CPU-seconds, and a planted fault that keeps hold through a change of range gives 210 failures.

The fine step, the previous-cycle row and the csa's gain at the top of the output range at ff_hot_lowvdd are not met and are listed in `signoff/pending` with their causes. The project's fine step row misses at ss_cold by 1.4 uV.

The stretch rows of 6 mV threshold error are not met. The 200-sample record of `make mismatch` at ff_hot_lowvdd (schematic, commit a6fafe5, 2026-12-24) gives 8.96 mV in the fine range and 7.65 mV in the wide range at full scale, and 7.23 and 6.84 mV at zero counts.

| Block | Area | Checks |
|---|---|---|
| csa | 139.0 x 106.7 um, 14830 um2 | DRC (KLayout and Magic), LVS, open-loop gain on the extraction at four corners, a planted layout fault caught by LVS |
| comparator | 28.1 x 110.0 um, 3092 um2 | DRC (KLayout and Magic), LVS, clocked decisions on the extraction at four corners |
| column_control | 45 x 45 um die, 35 x 35 um core | stock OpenROAD flow: routing violations, and setup and hold slack at the slow and fast Liberty corners with a 5% derate |

The stock OpenROAD flow places and routes the Yosys netlist of `column_control` (`flow/`) and leaves no routing violation. Each corner is then timed alone in OpenROAD on the routed database, with parasitics extracted by the kit's maximum and minimum OpenRCX rules. The worst setup and hold slacks are 3.165 and 1.769 ns at the slow corner (ss, 1.60 V, 100 C) and 3.408 and 0.504 ns at the fast corner (ff, 1.95 V, -40 C), from `signoff sim signoff/assaycolumn.toml flow --corner tt`. The SDC (`flow/column_control.sdc`) clocks the three phases at 500 ns with their bench edges and derates every delay by 5% early and late. It lets range_wide and rst_n change from 10 ns after to 4 ns before the phi_rst rising edge, gives dec 40 ns after phi_dec rises, and holds each output to 10 ns after the phase edge that sets it. The bench took 83 CPU-seconds (user plus system).

![csa layout](doc/csa_layout.png) ![comparator layout](doc/comparator_layout.png)

The whole `.ci/run` took 22 min 50 s on 8 cores and 172 CPU-minutes (user plus system), against a budget of 160. Most of it is the threshold search: 80 samples at about 100 s each with 8 runs sharing the machine, 46 column cycles a sample. The layout configurations take under a minute each.

## Use

    make demo       # the whole column at tt, counts 0 to 8: output and decision of each
    make check      # the Tcl tests, then signoff on every configuration, then signoff/pending
    make crossings  # outside CI: the shortest bench of each block at the crossings of the ranges
    make flow       # column_control through the stock OpenROAD flow in build/flow: violations and slack
    make mismatch   # outside CI: the threshold search with 200 fixed seeds at ff_hot_lowvdd
    make model-records  # outside CI: the model's fine output for all 65536 input and weight patterns, nominal parameters
    make pictures   # the layout pictures in doc/, drawn by KLayout

`make` alone builds the leaf netlists from the xschem schematics, the csa and comparator layouts from their Magic Tcl scripts (GDS in build/gds, never committed), and the control logic from its SystemVerilog (Yosys, then `scripts/write_spice.tcl` writes it as a subcircuit of kit cells). The tools are ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (found through FLOW_HOME), Tcl with tcllib, KLayout for the pictures, and the sign-off command `signoff`, which the project needs and does not contain. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: synapse, csa, bias, comparator |
| layout/ | Magic Tcl scripts of the csa and the comparator, and the picture script |
| netlist/ | column.spice, the column above the leaves |
| rtl/ | column_control.sv |
| model/ | column_model.sv, the real-number model of the column |
| bench/ | ngspice benches, the threshold search and the logic bench |
| flow/ | the stock OpenROAD flow's settings, the SDC of column_control, the flow script and its timing session |
| scripts/ | Tcl measurement procedures, the synthesis script and the netlist writer |
| tests/ | tcltest cases for the scripts, the Icarus benches of the logic in tests/logic, and the planted faults in tests/faults |
| signoff/ | the locked limits, the column's configuration, the csa and comparator layout configurations, the schematic review configuration and the pending list |
| crossings/ | the configuration of the crossings outside the locked corners |
| doc/ | design review table, design notes and layout pictures |
