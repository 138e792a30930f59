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

RESULTS_TABLE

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
