artia PRBS7 link after calibration
.include $ROOT/cells/artia.spice
.include $ROOT/benches/prbs7.spice
.include $ROOT/benches/startup.spice

* search only, on the 20 MHz clock
.param clock_period=50e-9 track_on=0 load_on=0 preset_sign=0 preset_code=0 preset_trim_sign=0 preset_trim=0

* Skip the evaluation of devices whose terminals have not moved, and factor with KLU
.options bypass=1 klu

.control
set num_threads=1
save outp outn done vdd i(vdd)
* Write the wave on a 50 ps grid, and let the step grow to 250 ps between edges
tran 0.05n 1940n 0 0.25n

* calibration must have finished
meas tran supply_v find v(vdd) at=1000n
let threshold = supply_v / 2
meas tran done_at when v(done)=$&threshold rise=1
let done_cycle = (done_at - 750n) / 50n
print done_cycle

* power over the pattern, reference included
let supply_power = -v(vdd) * i(vdd)
meas tran power_w avg supply_power from=1300n to=1935n
let power_mw = power_w * 1000
print power_mw

* write the pattern section for the eye script
let vdiff = v(outp) - v(outn)
linearize vdiff
wrdata link_wave.txt vdiff
.endc
.end
