* artia
.subckt artia vdd vss iref inp inn outp outn clk cmp_en q sign d5 d4 d3 d2 d1 d0 chop avg tsign t5 t4 t3 t2 t1 t0

Xbias vdd vss iref vbn vbc vcg vbp vbpc bias
Xcore vdd vss inp inn outp outn outp outn vcg vbn vbc tia_core
Xdac vdd vss vbp vbpc sign d5 d4 d3 d2 d1 d0 inp inn offset_dac
Xcmp vdd vss clk cmp_en chop avg tsign t5 t4 t3 t2 t1 t0 outp outn q comparator

* wire estimates between blocks
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_outp outp vss 8f
Cw_outn outn vss 8f
Cw_vbn vbn vss 10f
Cw_vbc vbc vss 10f
Cw_vcg vcg vss 10f
Cw_vbp vbp vss 10f
Cw_vbpc vbpc vss 10f

.ends artia
