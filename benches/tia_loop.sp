artia loop gain
.include $ROOT/benches/fixture.spice

Xbias vdd 0 iref vbn vbc vcg vbp vbpc bias
Xcore vdd 0 inp inn outp outn fbp fbn vcg vbn vbc tia_core
Xdac vdd 0 vbp vbpc sign d5 d4 d3 d2 d1 d0 inp inn offset_dac
Xcmp vdd 0 clk en 0 0 0 0 0 0 0 0 0 outp outn q comparator

* wire estimates as in the top level
Cw_inp inp 0 5f
Cw_inn inn 0 5f
Cw_outp outp 0 8f
Cw_outn outn 0 8f

* Tian probes between the outputs and the feedback networks
Vtp outp fbp dc 0 ac 1
Itp 0 outp dc 0 ac 0
Vtn outn fbn dc 0 ac 1 180
Itn 0 outn dc 0 ac 0 180

* comparator idle, DAC at zero
Vclk clk 0 {vdd}
Ven en 0 0
Vsign sign 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

.control
set num_threads=1
set units=degrees

* inject voltage, then current, in antiphase
echo "tia_loop: differential loop"
ac dec 40 1e5 1e10
set voltage_plot = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 40 1e5 1e10
let va = {$voltage_plot}.v(outp)
let ia = {$voltage_plot}.i(vtp)
let vc = v(outp)
let ic = i(vtp)
let tdm = -1 / (1 - 1 / (2 * (ia * vc - va * ic) + va + ic))
let tdm_mag = abs(tdm)
let tdm_phase = cph(tdm)
meas ac t0 find tdm_mag at=1e6
meas ac crossover_hz when tdm_mag=1 fall=1
meas ac phase_deg find tdm_phase at=crossover_hz
let pm_deg = 180 + phase_deg
let crossover_mhz = crossover_hz / 1e6
print pm_deg crossover_mhz

* repeat both runs in phase for the common-mode loop
echo "tia_loop: common-mode loop"
alter @vtn[acphase] = 0
alter @itn[acphase] = 0
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
ac dec 40 1e5 1e10
set voltage_plot = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 40 1e5 1e10
let va = {$voltage_plot}.v(outp)
let ia = {$voltage_plot}.i(vtp)
let vc = v(outp)
let ic = i(vtp)
let tcm = -1 / (1 - 1 / (2 * (ia * vc - va * ic) + va + ic))
let tcm_db = db(abs(tcm))
meas ac cm_loop_peak_db max tcm_db

* margin of the common-mode loop at its last unity crossing
* The loop is a band-pass that can rise above unity near 10 MHz, so the
* margin is only measured where a crossing exists.
if cm_loop_peak_db > 0
  let tcm_phase = cph(tcm)
  meas ac cm_crossover_hz when tcm_db=0 fall=last
  meas ac cm_phase_deg find tcm_phase at=cm_crossover_hz
  let cm_pm_deg = 180 + cm_phase_deg
  print cm_pm_deg
else
  echo "common-mode loop stays under unity"
end
.endc
.end
