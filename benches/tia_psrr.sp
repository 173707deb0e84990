artia supply rejection
.include $ROOT/cells/artia.spice

* supply with ripple, reference and photodiode capacitance
Vdd vdd 0 dc {vdd} ac 1
Iref vdd iref 50u
Cpd_p inp 0 150f
Cpd_n inn 0 150f
Cload_p outp 0 100f
Cload_n outn 0 100f

Xartia vdd 0 iref inp inn outp outn clk en q sign d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 artia

* comparator idle, DAC code from the bench
Vclk clk 0 {vdd}
Ven en 0 0
Vsign sign 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

.csparam vhigh={vdd}

.control
set num_threads=1

* run at zero, then full scale of each sign
op
ac dec 20 1e6 3e8
let gain_db = db(abs(v(outp) - v(outn)))
meas ac zero_db max gain_db
alter @vd5[dc] = $&vhigh
alter @vd4[dc] = $&vhigh
alter @vd3[dc] = $&vhigh
alter @vd2[dc] = $&vhigh
alter @vd1[dc] = $&vhigh
alter @vd0[dc] = $&vhigh
op
ac dec 20 1e6 3e8
let gain_db = db(abs(v(outp) - v(outn)))
meas ac negative_db max gain_db
alter @vsign[dc] = $&vhigh
op
ac dec 20 1e6 3e8
let gain_db = db(abs(v(outp) - v(outn)))
meas ac positive_db max gain_db
let gains = vector(3)
let gains[0] = ac1.zero_db
let gains[1] = ac2.negative_db
let gains[2] = ac3.positive_db
let supply_gain_db = vecmax(gains)
print supply_gain_db
.endc
.end
