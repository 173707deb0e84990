artia tracking from the dark search through PRBS7 traffic
.include $ROOT/cells/artia.spice
.include $ROOT/build/benches/prbs7_long.spice
.include $ROOT/benches/startup.spice

* dark search, trim search and walk, then traffic from 4 us
* The stream starts after the dark phase has handed over to the filtered path at cycle 64.
.param clock_period=50.125e-9 track_on=1 load_on=0 preset_sign=0 preset_code=0 preset_trim_sign=0 preset_trim=0
.param one_current=50u

* photodiode current, 0 to 50 uA
Gpd inn inp pattern 0 {one_current}

.control
set num_threads=1
save outp outn sign d5 d4 d3 d2 d1 d0 tsign t5 t4 t3 t2 t1 t0 avg
tran 0.1n 40u

* code and trim against time
let half = 0.9
let code_now = (v(d5) gt half) * 32 + (v(d4) gt half) * 16 + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half)
let signed_code = code_now * (2 * (v(sign) gt half) - 1)
let trim_now = (v(t5) gt half) * 32 + (v(t4) gt half) * 16 + (v(t3) gt half) * 8 + (v(t2) gt half) * 4 + (v(t1) gt half) * 2 + (v(t0) gt half)
let signed_trim = trim_now * (2 * (v(tsign) gt half) - 1)
let avg_now = v(avg) gt half
set wr_singlescale
set wr_vecnames
wrdata track_long_code.txt signed_code signed_trim avg_now

* write the output for the centre, as plain columns
unset wr_singlescale
unset wr_vecnames
let vdiff = v(outp) - v(outn)
linearize vdiff
wrdata track_long_wave.txt vdiff
.endc
.end
