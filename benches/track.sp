artia tracking in PRBS7 traffic from a loaded code
.include $ROOT/cells/artia.spice
.include $ROOT/benches/prbs7_track.spice
.include $ROOT/benches/startup.spice

* tracking from a code restored near the centre, with the clock off the data grid
* The DAC drives inn only, so the 25 uA mean of the stream takes about 50 uA at sign 0. One
* code moves the output as about 1.03 uA of photocurrent does, so 48 codes are near the
* centre. The 50.125 ns period walks the loop's kicks, chop toggles and code steps through
* every phase of the 2.5 ns bit.
.param clock_period=50.125e-9 track_on=1 load_on=1 preset_sign=0 preset_code=48 preset_trim_sign=0 preset_trim=0
.param one_current=50u

* photodiode current, 0 to 50 uA
Gpd inn inp pattern 0 {one_current}

* Skip the evaluation of devices whose terminals have not moved, and factor with KLU
.options bypass=1 klu

.control
set num_threads=1
save outp outn vdd i(vdd) sign d5 d4 d3 d2 d1 d0 done chop avg cmp_en
* Write the wave on a 100 ps grid, and let the step grow to 250 ps between edges
tran 0.1n 6620n 0 0.25n

* code loaded and the loop on the filtered path
meas tran supply_v find v(vdd) at=1000n
let threshold = supply_v / 2
meas tran loaded_at when v(done)=$&threshold rise=1
let loaded_cycle = (loaded_at - 760n) / 50.125n
print loaded_cycle

* span of the code while the pattern runs
let half = v(vdd) / 2
let code_now = (v(d5) gt half) * 32 + (v(d4) gt half) * 16 + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half)
let signed_code = code_now * (2 * (v(sign) gt half) - 1)
meas tran code_low min signed_code from=1000n to=6615n
meas tran code_high max signed_code from=1000n to=6615n
meas tran code_final find signed_code at=6610n
let code_span = code_high - code_low
print code_low code_high code_final code_span

* power over the pattern, reference and loop included
let supply_power = -v(vdd) * i(vdd)
meas tran power_w avg supply_power from=1000n to=6610n
let power_mw = power_w * 1000
print power_mw

* write the code and the loop's controls for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata track_code.txt signed_code v(cmp_en) v(chop)

* write the pattern section for the eye script, as plain columns
unset wr_singlescale
unset wr_vecnames
let vdiff = v(outp) - v(outn)
linearize vdiff
wrdata track_wave.txt vdiff
.endc
.end
