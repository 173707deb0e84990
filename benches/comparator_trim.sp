comparator trim steps, range and carries, direct path

* Supply and enable, direct path, chop low
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vavg avg 0 0
Vchop chop 0 0

* Drive clk through the pin resistance
Vclk clk_src 0 PULSE({vdd} 0 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 1k

* Model the amplifier outputs
* Each cycle takes its own trim code and level, both set during reset at its start.
.param vcm=0.65
Vdiff diff 0 PWL(0 0 1 0)
Binp inp_src 0 V = vcm + v(diff) / 2
Binn inn_src 0 V = vcm - v(diff) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

* Drive the trim inputs
Vtsign tsign 0 PWL(0 0 1 0)
Vt5 t5 0 PWL(0 0 1 0)
Vt4 t4 0 PWL(0 0 1 0)
Vt3 t3 0 PWL(0 0 1 0)
Vt2 t2 0 PWL(0 0 1 0)
Vt1 t1 0 PWL(0 0 1 0)
Vt0 t0 0 PWL(0 0 1 0)

Xdut vdd 0 clk en chop avg tsign t5 t4 t3 t2 t1 t0 inp inn q comparator

* Integrate with Gear's method
* A 2 ns step is enough here. Against a 0.5 ns step at tt it moved the steps between codes
* by less than 0.001 mV and the range by 0.04 mV, two steps of the search.
.options method=gear bypass=1
.csparam vhigh={vdd}

.control
set num_threads=1
save v(q)
let half = vhigh / 2
let valid = 1

* Search in two stages
* The first finds the trips at zero and both ends over +-40 mV, the second each carry's code
* within 0.48 mV of the line through them, both to 0.02 mV. The first cycle of every run
* starts from the operating point with the tail fully discharged, so it holds code 0 and is
* not read.
compose ends values 0 (-63) 0 63
compose carries values 0 (-32) (-31) (-16) (-15) (-8) (-7) (-4) (-3) (-2) (-1) 1 2 3 4 7 8 15 16 31 32
let trip_ends = vector(4)
let trip_carries = vector(21)
let stage = 0
while stage lt 2
  if stage eq 0
    let codes = ends
    let runs = 12
    let center = vector(4) * 0
    let span = 40e-3
    echo "searching the trips at zero and both ends"
  else
    let codes = carries
    let runs = 6
    let slope_pos = (trip_ends[3] - trip_ends[2]) / 63
    let slope_neg = (trip_ends[2] - trip_ends[1]) / 63
    let center = trip_ends[2] + carries * (slope_pos * (carries gt 0) + slope_neg * (carries lt 0))
    let span = 0.48e-3
    echo "searching the trips at the carries"
  end
  let count = length(codes)
  let run_s = 50e-9 * count

  * Build the code and level waveforms
  let points = 4 * count
  let pw_sign = vector(points)
  let pw_b5 = vector(points)
  let pw_b4 = vector(points)
  let pw_b3 = vector(points)
  let pw_b2 = vector(points)
  let pw_b1 = vector(points)
  let pw_b0 = vector(points)
  let pw_level = vector(points)
  let k = 0
  while k lt count
    let start = 50e-9 * k + 1e-9 * (k gt 0)
    let stop = 50e-9 * k + 49e-9
    let magnitude = abs(codes[k])
    let bits = vector(7)
    let bits[0] = codes[k] gt 0
    let bits[1] = floor(magnitude / 32) - 2 * floor(magnitude / 64)
    let bits[2] = floor(magnitude / 16) - 2 * floor(magnitude / 32)
    let bits[3] = floor(magnitude / 8) - 2 * floor(magnitude / 16)
    let bits[4] = floor(magnitude / 4) - 2 * floor(magnitude / 8)
    let bits[5] = floor(magnitude / 2) - 2 * floor(magnitude / 4)
    let bits[6] = magnitude - 2 * floor(magnitude / 2)
    let pw_sign[4 * k] = start
    let pw_sign[4 * k + 1] = vhigh * bits[0]
    let pw_sign[4 * k + 2] = stop
    let pw_sign[4 * k + 3] = vhigh * bits[0]
    let pw_b5[4 * k] = start
    let pw_b5[4 * k + 1] = vhigh * bits[1]
    let pw_b5[4 * k + 2] = stop
    let pw_b5[4 * k + 3] = vhigh * bits[1]
    let pw_b4[4 * k] = start
    let pw_b4[4 * k + 1] = vhigh * bits[2]
    let pw_b4[4 * k + 2] = stop
    let pw_b4[4 * k + 3] = vhigh * bits[2]
    let pw_b3[4 * k] = start
    let pw_b3[4 * k + 1] = vhigh * bits[3]
    let pw_b3[4 * k + 2] = stop
    let pw_b3[4 * k + 3] = vhigh * bits[3]
    let pw_b2[4 * k] = start
    let pw_b2[4 * k + 1] = vhigh * bits[4]
    let pw_b2[4 * k + 2] = stop
    let pw_b2[4 * k + 3] = vhigh * bits[4]
    let pw_b1[4 * k] = start
    let pw_b1[4 * k + 1] = vhigh * bits[5]
    let pw_b1[4 * k + 2] = stop
    let pw_b1[4 * k + 3] = vhigh * bits[5]
    let pw_b0[4 * k] = start
    let pw_b0[4 * k + 1] = vhigh * bits[6]
    let pw_b0[4 * k + 2] = stop
    let pw_b0[4 * k + 3] = vhigh * bits[6]
    let pw_level[4 * k] = start
    let pw_level[4 * k + 2] = stop
    let k = k + 1
  end
  alter @vtsign[pwl] = pw_sign
  alter @vt5[pwl] = pw_b5
  alter @vt4[pwl] = pw_b4
  alter @vt3[pwl] = pw_b3
  alter @vt2[pwl] = pw_b2
  alter @vt1[pwl] = pw_b1
  alter @vt0[pwl] = pw_b0

  * Bisect every trip at once
  let low = center - span
  let high = center + span
  let low[0] = 0
  let high[0] = 0
  let level = vector(count)
  let run = 0
  while run lt runs
    let level = (low + high) / 2
    let k = 0
    while k lt count
      let pw_level[4 * k + 1] = level[k]
      let pw_level[4 * k + 3] = level[k]
      let k = k + 1
    end
    alter @vdiff[pwl] = pw_level
    tran 2n $&run_s
    let k = 1
    while k lt count
      let read_s = 50e-9 * k + 45e-9
      let q_read = -1
      meas tran q_read find v(q) at=$&read_s
      if q_read lt -0.5
        let valid = 0
      end
      if q_read gt half
        let high[k] = level[k]
      else
        let low[k] = level[k]
      end
      let k = k + 1
    end
    let run = run + 1
  end

  * Reject a trip at either end of its search
  let k = 1
  while k lt count
    if (low[k] le center[k] - span) or (high[k] ge center[k] + span)
      let code = codes[k]
      echo "error: the trip of code $&code lies outside its search"
      let valid = 0
    end
    let k = k + 1
  end
  if stage eq 0
    let trip_ends = (low + high) / 2
  else
    let trip_carries = (low + high) / 2
  end
  let stage = stage + 1
end

* Sort the trips by code
compose sorted values (-63) (-32) (-31) (-16) (-15) (-8) (-7) (-4) (-3) (-2) (-1) 0 1 2 3 4 7 8 15 16 31 32 63
let count = length(sorted)
let trip_mv = vector(count)
let trip_mv[0] = trip_ends[1] * 1e3
let k = 1
while k lt 11
  let trip_mv[k] = trip_carries[k] * 1e3
  let k = k + 1
end
let trip_mv[11] = trip_ends[2] * 1e3
while k lt 21
  let trip_mv[k + 1] = trip_carries[k] * 1e3
  let k = k + 1
end
let trip_mv[22] = trip_ends[3] * 1e3

* Take the step per code between neighbours
let steps = vector(count - 1)
let k = 0
while k lt count - 1
  let steps[k] = (trip_mv[k + 1] - trip_mv[k]) / (sorted[k + 1] - sorted[k])
  let k = k + 1
end
let trim_step_mean_mv = (trip_mv[22] - trip_mv[0]) / 126

* Compare every one-code step with the mean
* These are the carries and the two steps at zero, where the sign changes.
let dnl = vector(count - 1)
let k = 0
while k lt count - 1
  let single = (sorted[k + 1] - sorted[k]) eq 1
  let dnl[k] = single * abs(steps[k] / trim_step_mean_mv - 1)
  let k = k + 1
end

* Report
if valid eq 1
  let trim_trip_zero_mv = trip_mv[11]
  let trim_step_min_mv = vecmin(steps)
  let trim_step_max_mv = vecmax(steps)
  let trim_range_pos_mv = trip_mv[22] - trip_mv[11]
  let trim_range_neg_mv = trip_mv[11] - trip_mv[0]
  let trim_dnl_worst_lsb = vecmax(dnl)
  echo "trim_trip_zero_mv = $&trim_trip_zero_mv"
  echo "trim_step_min_mv = $&trim_step_min_mv"
  echo "trim_step_max_mv = $&trim_step_max_mv"
  echo "trim_step_mean_mv = $&trim_step_mean_mv"
  echo "trim_range_pos_mv = $&trim_range_pos_mv"
  echo "trim_range_neg_mv = $&trim_range_neg_mv"
  echo "trim_dnl_worst_lsb = $&trim_dnl_worst_lsb"
else
  echo "error: no trim figures, a search failed"
end
.endc

.end
