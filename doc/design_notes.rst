Design notes
============

Each note gives a failure met while the column was designed, its cause and the change that followed.

Latch regenerated to the wrong side in simulation
-------------------------------------------------

At ngspice's default reltol of 1e-3 the StrongARM latch resolved to the wrong side, both for a 2 mV input and for a 200 mV preamplifier output in the whole column. The step control passes over the regeneration, which takes well under a nanosecond. A 5 ps maximum step, trtol = 1 or reltol = 1e-4 each gave every decision right, so the circuit is sound. Every bench that clocks the comparator runs at reltol = 1e-4, the cheapest of the three, and gear integration was tried and still failed at ss_cold.

Output error from a 1 ns print step
-----------------------------------

With ``tran 1n`` the column output at count 8 read 0.7 mV away from runs at 0.5, 2, 5 and 20 ns, which agreed within 20 uV. The print step is also ngspice's largest time step, and a step equal to the 1 ns edges gave that error. The column benches use a 5 ns print step.

State-dependent latch load
--------------------------

An SR latch of NAND gates drawn straight on the StrongARM outputs loaded them by its stored state and added about 10 mV of offset that followed the previous decision. Matched inverters now buffer both outputs into a NOR latch, so the latch load no longer depends on ``dec``.

Comparator noise counted twice
------------------------------

The first noise bench took the comparator's noise from the comparator loading the CSA, so its output noise held the CSA's integrating noise a second time (1.06 mV instead of 0.24 mV). A second comparator between quiet levels now gives the comparator's own share.

Open-loop gain of the first CSA
-------------------------------

The first folded cascode reached 56 to 66 dB against 80 dB. The output resistance was set by the PMOS side, where the lvt cascode's gm/gds was about 19 and the folding sources carried 70 uA at L = 1 um. Longer devices raised the gain but pulled the folding-node pole down and cost about 14 degrees of wide-range margin. In the column the fine step read 61.3 mV a count instead of 62.5 mV, about 10 mV of mean threshold error at full scale.

Pedestal on every held vector
-----------------------------

In the wide range each held vector added 8.5 mV (0.55 count) to the output whatever its count, so the wide staircases showed an integral nonlinearity of 1.07 count and the wide trip lay outside 4 mV of the fine one. The near-plate node ``fb`` is not floating alone: its switch junctions and the dummy give it some tens of femtofarads to fixed nodes. The output drifts open loop in the 20 ns gaps around a held reset, that capacitance turns the drift into charge on Cf, and the hold switch adds its own channel charge as it closes.

Comparator offset from the latch
--------------------------------

In a 20-sample mismatch run of the whole column the full-scale trip spread over 14 mV. The StrongARM's cross-coupled pairs at W = 1 um and L = 0.15 um have an offset of about 13 mV each, and a preamplifier gain of 5 divides it only to about 3 mV at the input, twice the comparator's 1.5 mV budget.
