artia offset calibration after reset
.include $ROOT/cells/artia.spice
.include $ROOT/benches/startup.spice

* search and refinement, on the 20 MHz clock
.param clock_period=50e-9 track_on=1 load_on=0 preset_sign=0 preset_code=0 preset_trim_sign=0 preset_trim=0

* Skip the evaluation of devices whose terminals have not moved, and factor with KLU
.options bypass=1 klu

.control
set num_threads=1
save outp outn q clk cmp_en done sign d5 d4 d3 d2 d1 d0 chop avg xartia.vbp vdd
tran 2n 3960n

* offset with code zero, just before reset release
let vdiff = v(outp) - v(outn)
meas tran before_v avg vdiff from=650n to=750n
let offset_before_mv = abs(before_v) * 1000
print offset_before_mv

* code after each decision of the search
let half = v(vdd) / 2
let code_now = (v(d5) gt half) * 32 + (v(d4) gt half) * 16 + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half)
let sign_now = v(sign) gt half
let signed_code = code_now * (2 * sign_now - 1)
meas tran code_edge4 find signed_code at=955n
meas tran code_edge5 find signed_code at=1005n
meas tran code_edge6 find signed_code at=1055n
meas tran code_edge7 find signed_code at=1105n
meas tran code_edge8 find signed_code at=1155n
meas tran code_edge9 find signed_code at=1205n
meas tran code_edge10 find signed_code at=1255n

* search finished by cycle 10
meas tran supply_v find v(vdd) at=1000n
let threshold = supply_v / 2
meas tran done_at when v(done)=$&threshold rise=1
let done_cycle = (done_at - 750n) / 50n
print done_cycle

* offset in cycle 16 after release, while the refinement walks
meas tran after_v avg vdiff from=1510n to=1550n
let offset_after_mv = abs(after_v) * 1000
meas tran search_code find signed_code at=1290n
print offset_after_mv

* refinement finished, and the offset in cycle 64
meas tran refined_at when v(avg)=$&threshold rise=1
let refine_cycle = (refined_at - 750n) / 50n
print refine_cycle
meas tran fine_v avg vdiff from=3910n to=3950n
let offset_fine_mv = abs(fine_v) * 1000
meas tran final_code find signed_code at=3940n
print offset_fine_mv

* DAC bias settling after the supply ramp
meas tran vbp_final find v(xartia.vbp) at=1500n
* The window ends at 1500 ns, so that the refinement's code steps are not taken for settling.
let vbp_error = abs(v(xartia.vbp) - vbp_final) * (time lt 1500n)
meas tran vbp_settled when vbp_error=5m fall=last
let vbp_settle_us = (vbp_settled - 250n) * 1e6
print vbp_settle_us

* write the search and refinement for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata calibration_wave.txt vdiff signed_code v(done) v(chop) v(avg)
.endc
.end
