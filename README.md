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

Every figure below is from the schematic netlists (transistors, junction areas, estimated bitline wire) in ngspice, made by the sign-off run of `make check` on 2026-12-23 at commit 3a9df66. Nothing is extracted from layout yet, and the real-number model is not written yet. Rows that are not met, and parts not built, are listed in `signoff/pending`. Threshold errors are |mean| + 3 sigma of 20 fixed-seed mismatch samples, referred to the integrator output.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| threshold error, fine, full scale | 12 mV | 7.31 mV | 6.77 mV | 10.00 mV | schematic, 20 samples |
| threshold error, wide, full scale | 12 mV | 7.18 mV | 7.55 mV | 11.53 mV | schematic, 20 samples |
| threshold error, fine, zero counts | 12 mV | 6.99 mV | 9.01 mV | 8.87 mV | schematic, 20 samples |
| threshold error, wide, four vectors of zero | 12 mV | 7.24 mV | 6.93 mV | 11.37 mV | schematic, 20 samples |
| fine decisions, half a count either side | 18 | 18 | 18 | 18 | schematic |
| fine decisions, all ten thresholds | 90 | 90 | | | schematic |
| fine integral nonlinearity | 0.2 count | 0.0016 | 0.0032 | 0.0008 | schematic |
| wide integral nonlinearity, 0 to 32 counts | 0.5 count | 0.066 | 0.047 | 0.144 | schematic |
| phase margin, wide range, worst of three output levels | 55 deg | 77.9 | 77.9 | 77.6 | schematic |
| phase margin, reset, worst of hold open and closed | 55 deg | 90.2 | 93.1 | 86.5 | schematic |
| bias start-up, worst branch 5 us after the ramp over its value 50 us later | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | schematic |
| noise at the decision, 85 C, estimate from .noise | 1.5 mV | 1.36 | 1.25 | 1.48 | schematic |
| supply power, 2 MHz | 0.6 mW | 0.394 | | | schematic |
| csa open-loop gain, worst over the output range | 80 dB | 90.0 | 84.6 | 89.8 | schematic |
| csa input device inversion coefficient | 3 or more | 8.53 | 8.59 | 8.46 | schematic |
| csa input Cgs / Cdet | 0.25 to 0.45 | 0.292 | 0.294 | 0.288 | schematic |
| comparator offset at 0.65 V, \|mean\| + 3 sigma | 4.5 mV | 4.22 | 4.11 | 4.70 | schematic, 20 samples |
| comparator preamplifier gain, worst input level | 4 | 8.9 | 9.7 | 7.3 | schematic |

The stretch rows of 6 mV threshold error are not met at any corner. The comparator's offset row is the project's own budget, and it is missed at ff_hot.

Wall time of each run at one corner, one run a core, from the same sign-off run on 8 cores: threshold 129 s a sample (171 s at most, against a plan of 80 s), sweep 211 s, wide 66 s, fine 52 s, power 24 s, release 22 s, synapse_switches 17 s, range_change 14 s, comparator 8 s a sample, noise 7 s, stability 5 s, the others 3 s or less. The whole sign-off run takes about 19 minutes.

## Use

    make demo      # the whole column at tt, counts 0 to 8: output and decision of each
    make check     # the Tcl tests, then signoff on every configuration, then signoff/pending

`make` alone builds the leaf netlists from the xschem schematics and the control logic from its SystemVerilog (Yosys, then `scripts/write_spice.tcl` writes it as a subcircuit of kit cells). The tools are ngspice, xschem, Yosys, Tcl with tcllib, and the sign-off command `signoff`, which the project needs and does not contain. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: synapse, csa, bias, comparator |
| netlist/ | column.spice, the column above the leaves |
| rtl/ | column_control.sv |
| bench/ | ngspice benches and the threshold search |
| scripts/ | Tcl measurement procedures, the synthesis script and the netlist writer |
| tests/ | tcltest cases for the scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and design notes |
