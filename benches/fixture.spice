* artia bench fixture

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* photodiode capacitance
Cpd_p inp 0 150f
Cpd_n inn 0 150f

* next stage
Cload_p outp 0 100f
Cload_n outn 0 100f
