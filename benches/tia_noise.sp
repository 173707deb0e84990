artia input-referred noise
.include $ROOT/cells/artia.spice
.include $ROOT/benches/fixture.spice

Xartia vdd 0 iref inp inn outp outn clk en q sign d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 artia

* photodiode signal
Ipd inn inp dc 0 ac 1

* comparator idle, DAC at full scale
Vclk clk 0 {vdd}
Ven en 0 0
Vsign sign 0 {vdd}
Vd5 d5 0 {vdd}
Vd4 d4 0 {vdd}
Vd3 d3 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 {vdd}
Vd0 d0 0 {vdd}

.control
set num_threads=1
op

* integrate from 1 to 300 MHz
noise v(outp, outn) Ipd dec 40 1e6 3e8
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_mv = onoise_total * 1e3
print in_rms_na out_rms_mv
.endc
.end
