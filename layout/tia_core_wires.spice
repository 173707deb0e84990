* tia_core wire loads
* Written by layout/wires.py from build/extracted/tia_core.spice. Each value is
* the capacitance of the net to vss and to its neighbours, summed, for the runs
* that keep the core on its schematic.
Cw_n1p n1p vss 20f
Cw_n1n n1n vss 21f
Cw_n2p n2p vss 30f
Cw_n2n n2n vss 29f
Cw_tail tail vss 121f
Cw_sinkp sinkp vss 7f
Cw_sinkn sinkn vss 7f
Cw_inp inp vss 73f
Cw_inn inn vss 70f
Cw_outp outp vss 46f
Cw_outn outn vss 46f
Cw_fbp fbp vss 21f
Cw_fbn fbn vss 21f
