artia loop gain over the feedback capacitor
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

* Tian probes between the outputs and the feedback networks, in antiphase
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

* read the nominal Cf
op
let cf_value = @c.xcore.xcfp.c1[capacitance]
set cf_nominal = $&cf_value
echo "tia_loop_cf: nominal Cf $cf_nominal F"
set pm_spread_min = 180

* scale Cf, the last step leaves it at nearly zero
foreach scale 1 0.8 1.25 0.001
  let cf = $cf_nominal * $scale
  alter @c.xcore.xcfp.c1[capacitance] = cf
  alter @c.xcore.xcfn.c1[capacitance] = cf

  * inject voltage, then current
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  ac dec 40 1e5 1e10
  set voltage_plot = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 40 1e5 1e10

  * combine the two runs into the differential loop gain
  let va = {$voltage_plot}.v(outp)
  let ia = {$voltage_plot}.i(vtp)
  let vc = v(outp)
  let ic = i(vtp)
  let tdm = -1 / (1 - 1 / (2 * (ia * vc - va * ic) + va + ic))
  let tdm_mag = abs(tdm)
  let tdm_phase = cph(tdm)
  meas ac loop_t0 find tdm_mag at=1e6
  meas ac crossover_hz when tdm_mag=1 fall=1
  meas ac phase_deg find tdm_phase at=crossover_hz
  let margin = 180 + phase_deg
  let crossover_mhz = crossover_hz / 1e6
  echo "tia_loop_cf: Cf scale $scale, margin $&margin deg, crossover $&crossover_mhz MHz, t0 $&loop_t0"

  * keep the figures of each step
  if $scale = 1
    let t0 = loop_t0
    let pm_deg = margin
    print t0 pm_deg crossover_mhz
  end
  if $scale = 0.001
    let pm_without_cf_deg = margin
    print pm_without_cf_deg
  else
    if margin < $pm_spread_min
      set pm_spread_min = $&margin
    end
  end
end
let pm_cf_spread_deg = $pm_spread_min
print pm_cf_spread_deg
.endc
.end
