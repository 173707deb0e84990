comparator chopped residual offset, direct and filtered paths

* Supply the cell and enable it
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vavg avg 0 0

* Drive clk through the pin resistance, falling at 20 ns and every 50 ns after
Vclk clk_src 0 PULSE({vdd} 0 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 1k

* Chop the fourth to sixth decisions, as a tracking test does
Vchop chop 0 PWL(0 0 150n 0 150.5n {vdd})

* Hold the trim code, signed, -63 to 63
.param trim_code=0
.param trim_magnitude={abs(trim_code)}
Vtsign tsign 0 {trim_code > 0 ? vdd : 0}
Vt5 t5 0 {vdd * (floor(trim_magnitude / 32) - 2 * floor(trim_magnitude / 64))}
Vt4 t4 0 {vdd * (floor(trim_magnitude / 16) - 2 * floor(trim_magnitude / 32))}
Vt3 t3 0 {vdd * (floor(trim_magnitude / 8) - 2 * floor(trim_magnitude / 16))}
Vt2 t2 0 {vdd * (floor(trim_magnitude / 4) - 2 * floor(trim_magnitude / 8))}
Vt1 t1 0 {vdd * (floor(trim_magnitude / 2) - 2 * floor(trim_magnitude / 4))}
Vt0 t0 0 {vdd * (trim_magnitude - 2 * floor(trim_magnitude / 2))}

* Model the amplifier outputs around the common mode
* The search sets the differential level of each run. On the direct path the level may
* change at 150 ns, between the two votes. On the filtered path the operating point takes
* the level at time zero, which steps to the tested one at 1 ns.
.param vcm=0.65
Vdiff diff 0 PWL(0 0 1 0)
Binp inp_src 0 V = vcm + v(diff) / 2
Binn inn_src 0 V = vcm - v(diff) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

Xdut vdd 0 clk en chop avg tsign t5 t4 t3 t2 t1 t0 inp inn q comparator

* Integrate with Gear's method
* The searches let the step grow to 2.5 ns between clock edges. Against the 0.5 ns step, on
* 30 samples at ss_hot, a direct trip moved by at most one step of its search (0.016 mV), a
* filtered trip by at most 0.071 mV and a residual by at most 0.037 mV, and a run took 15%
* less time.
.options method=gear bypass=1
.csparam vhigh={vdd}
.csparam trim={trim_code}

.control
set num_threads=1
save v(clk) v(q) v(xdut.filt_p) v(xdut.filt_n)

* Declare every vector before the first run, so that later runs still see it
let half = vhigh / 2
let valid = 1
let span = 0
let step = 0
let ones = 0
let level = 0
let level_chop0 = 0
let level_chop1 = 0
let low_chop0 = 0
let high_chop0 = 0
let low_chop1 = 0
let high_chop1 = 0
let direct_chop0 = 0
let direct_chop1 = 0
let filtered_chop0 = 0
let filtered_chop1 = 0
let first_p = 0
let first_n = 0
let second_p = 0
let second_n = 0
let start_a = 0
let start_b = 0
let drift_a = 0
let drift_b = 0
let settle = 0
let guess_gain = 0.72
let state = 0
let steady = 0
let steady_chop0 = 0
let steady_chop1 = 0
let gain_chop0 = 1
let gain_chop1 = 1
let center_chop0 = 0
let center_chop1 = 0
let preset = 0
let below = 0
let above = 0
let decision_ns = 0
let trip_direct_chop0_mv = 0
let trip_direct_mv = 0
let trip_direct_chop1_mv = 0
let trip_filtered_chop0_mv = 0
let trip_filtered_chop1_mv = 0
let residual_direct_mv = 0
let residual_filtered_mv = 0
let residual_mv = 0

* Bisect both direct trips at once, in 11 runs
* The span is 16 mV plus 0.45 mV a trim code. Each run votes three decisions with chop 0 at
* level_chop0, then three with chop 1 at level_chop1. With chop 1 the vote is the inverted
* majority of q.
echo "searching the direct trips"
let span = 16e-3 + 0.45e-3 * abs(trim)
let low_chop0 = -span
let high_chop0 = span
let low_chop1 = -span
let high_chop1 = span
let step = 0
while step lt 11
  let level_chop0 = (low_chop0 + high_chop0) / 2
  let level_chop1 = (low_chop1 + high_chop1) / 2
  alter @vdiff[pwl] = [ 0 $&level_chop0 150n $&level_chop0 150.5n $&level_chop1 ]
  tran 0.5n 320n 0 2.5n
  meas tran q1 find v(q) at=65n
  meas tran q2 find v(q) at=115n
  meas tran q3 find v(q) at=165n
  meas tran q4 find v(q) at=215n
  meas tran q5 find v(q) at=265n
  meas tran q6 find v(q) at=315n
  let ones = (q1 gt half) + (q2 gt half) + (q3 gt half)
  if ones ge 2
    let high_chop0 = level_chop0
  else
    let low_chop0 = level_chop0
  end
  let ones = (q4 gt half) + (q5 gt half) + (q6 gt half)
  if ones lt 2
    let high_chop1 = level_chop1
  else
    let low_chop1 = level_chop1
  end
  let step = step + 1
end
if (low_chop0 eq -span) or (high_chop0 eq span) or (low_chop1 eq -span) or (high_chop1 eq span)
  echo "error: a direct trip lies outside the search"
  let valid = 0
end
let direct_chop0 = (low_chop0 + high_chop0) / 2
let direct_chop1 = (low_chop1 + high_chop1) / 2

* Find the filter's steady state at the back-to-back rate
* In traffic the comparator decides every cycle, three decisions with chop 0 and three with
* chop 1. Each toggle carries the pair's gate charge to the other filtered node, and with the
* kick this holds the filtered difference near 0.7 of the level, settling over about 1 us.
* Simulating that settling at every level is too slow, so for each chop state two runs
* start the filter 4 mV apart near the expected trip, and the drift of each over one test
* gives the steady state and the fraction settled a test. A drawn comparator must label
* filt_p and filt_n, which are read here.
echo "finding the filter's steady state"
alter @vavg[dc] = vhigh
alter @vchop[pwl] = [ 0 $&vhigh 1n $&vhigh 1.5n 0 150n 0 150.5n $&vhigh 300n $&vhigh 300.5n 0 450n 0 450.5n $&vhigh 600n $&vhigh 600.5n 0 ]
let state = 0
while state lt 2
  if state eq 0
    let level = direct_chop0 / guess_gain
  else
    let level = direct_chop1 / guess_gain
  end
  let preset = guess_gain * level + 2e-3
  alter @vdiff[pwl] = [ 0 $&preset 1n $&level ]
  tran 0.5n 630n 0 2.5n
  meas tran first_p find v(xdut.filt_p) at=299n
  meas tran first_n find v(xdut.filt_n) at=299n
  meas tran second_p find v(xdut.filt_p) at=599n
  meas tran second_n find v(xdut.filt_n) at=599n
  let start_a = first_p - first_n
  let drift_a = second_p - second_n - start_a
  let preset = guess_gain * level - 2e-3
  alter @vdiff[pwl] = [ 0 $&preset 1n $&level ]
  tran 0.5n 630n 0 2.5n
  meas tran first_p find v(xdut.filt_p) at=299n
  meas tran first_n find v(xdut.filt_n) at=299n
  meas tran second_p find v(xdut.filt_p) at=599n
  meas tran second_n find v(xdut.filt_n) at=599n
  let start_b = first_p - first_n
  let drift_b = second_p - second_n - start_b
  let settle = (drift_a - drift_b) / (start_b - start_a)
  if (settle lt 0.1) or (settle gt 0.7)
    echo "error: the filter settles by $&settle over a test, outside 0.1 to 0.7"
    let valid = 0
    let settle = 0.3
  end
  let steady = start_a + drift_a / settle
  if state eq 0
    let level_chop0 = level
    let steady_chop0 = steady
  else
    let level_chop1 = level
    let steady_chop1 = steady
  end
  let state = state + 1
end

* Take each state's gain as its steady state over its level, or the other's near zero
let gain_chop0 = guess_gain
let gain_chop1 = guess_gain
if abs(level_chop0) gt 4e-3
  let gain_chop0 = steady_chop0 / level_chop0
end
if abs(level_chop1) gt 4e-3
  let gain_chop1 = steady_chop1 / level_chop1
end
if (abs(level_chop0) le 4e-3) and (abs(level_chop1) gt 4e-3)
  let gain_chop0 = gain_chop1
end
if (abs(level_chop1) le 4e-3) and (abs(level_chop0) gt 4e-3)
  let gain_chop1 = gain_chop0
end
let shift0_mv = (steady_chop0 - level_chop0) * 1e3
let shift1_mv = (steady_chop1 - level_chop1) * 1e3
echo "steady state: the filtered difference sits $&shift0_mv mV off the level at chop 0, $&shift1_mv mV at chop 1, gains $&gain_chop0 and $&gain_chop1"
if (gain_chop0 lt 0.3) or (gain_chop0 gt 1.1) or (gain_chop1 lt 0.3) or (gain_chop1 gt 1.1)
  echo "error: a steady-state gain lies outside 0.3 to 1.1"
  let valid = 0
  let gain_chop0 = guess_gain
  let gain_chop1 = guess_gain
end

* Bisect each filtered trip within 2 mV of its prediction, in 6 runs
* The prediction takes the direct trip as the trip of the filtered difference. Every run
* starts the filter at its steady state for the level, with chop falling at 1 ns as after a
* test, and the chop 1 vote follows three chop 0 decisions, as in a test.
echo "searching the filtered trips"
alter @vchop[pwl] = [ 0 $&vhigh 1n $&vhigh 1.5n 0 150n 0 150.5n $&vhigh ]
let span = 2e-3
let center_chop0 = level_chop0 + (direct_chop0 - steady_chop0) / gain_chop0
let center_chop1 = level_chop1 + (direct_chop1 - steady_chop1) / gain_chop1
let low_chop0 = center_chop0 - span
let high_chop0 = center_chop0 + span
let step = 0
while step lt 6
  let level = (low_chop0 + high_chop0) / 2
  let preset = steady_chop0 + gain_chop0 * (level - level_chop0)
  alter @vdiff[pwl] = [ 0 $&preset 1n $&level ]
  tran 0.5n 170n 0 2.5n
  meas tran q1 find v(q) at=65n
  meas tran q2 find v(q) at=115n
  meas tran q3 find v(q) at=165n
  let ones = (q1 gt half) + (q2 gt half) + (q3 gt half)
  if ones ge 2
    let high_chop0 = level
  else
    let low_chop0 = level
  end
  let step = step + 1
end
let low_chop1 = center_chop1 - span
let high_chop1 = center_chop1 + span
let step = 0
while step lt 6
  let level = (low_chop1 + high_chop1) / 2
  let preset = steady_chop1 + gain_chop1 * (level - level_chop1)
  alter @vdiff[pwl] = [ 0 $&preset 1n $&level ]
  tran 0.5n 320n 0 2.5n
  meas tran q4 find v(q) at=215n
  meas tran q5 find v(q) at=265n
  meas tran q6 find v(q) at=315n
  let ones = (q4 gt half) + (q5 gt half) + (q6 gt half)
  if ones lt 2
    let high_chop1 = level
  else
    let low_chop1 = level
  end
  let step = step + 1
end
if (low_chop0 eq center_chop0 - span) or (high_chop0 eq center_chop0 + span)
  echo "error: the filtered chop 0 trip lies over 2 mV from its prediction"
  let valid = 0
end
if (low_chop1 eq center_chop1 - span) or (high_chop1 eq center_chop1 + span)
  echo "error: the filtered chop 1 trip lies over 2 mV from its prediction"
  let valid = 0
end
let filtered_chop0 = (low_chop0 + high_chop0) / 2
let filtered_chop1 = (low_chop1 + high_chop1) / 2

* Time the decision for 0.5 mV about the direct chop 0 trip
* The first decision is skipped, because it starts from the operating point and at a trim
* end its trip sits over 0.5 mV from the others. Chop is held low. No row reads this time, so
* a 200 ps step limit is enough for the check.
echo "timing the decision"
alter @vavg[dc] = 0
alter @vchop[pwl] = [ 0 0 1 0 ]
let below = direct_chop0 - 0.5e-3
let above = direct_chop0 + 0.5e-3
alter @vdiff[pwl] = [ 0 $&below 99n $&below 100n $&above 149n $&above 150n $&below ]
tran 10p 200n 0 200p
meas tran clk_fall_s when v(clk)=$&half fall=3
meas tran q_rise_s when v(q)=$&half rise=1 td=110n
meas tran q_low_v find v(q) at=115n
meas tran q_high_v find v(q) at=165n
let decision_ns = (q_rise_s - clk_fall_s) * 1e9
if (q_low_v gt half) or (q_high_v lt half) or (decision_ns le 0) or (decision_ns ge 25)
  echo "error: no decision from 0.5 mV below to 0.5 mV above the trip"
  let valid = 0
end

* Report the trips, then the residuals in the chop 0 sign
let trip_direct_chop0_mv = direct_chop0 * 1e3
let trip_direct_mv = abs(trip_direct_chop0_mv)
let trip_direct_chop1_mv = direct_chop1 * 1e3
let trip_filtered_chop0_mv = filtered_chop0 * 1e3
let trip_filtered_chop1_mv = filtered_chop1 * 1e3
echo "trip_direct_chop0_mv = $&trip_direct_chop0_mv"
echo "trip_direct_mv = $&trip_direct_mv"
echo "trip_direct_chop1_mv = $&trip_direct_chop1_mv"
echo "trip_filtered_chop0_mv = $&trip_filtered_chop0_mv"
echo "trip_filtered_chop1_mv = $&trip_filtered_chop1_mv"
if valid eq 1
  let residual_direct_mv = abs(direct_chop0 + direct_chop1) / 2 * 1e3
  let residual_filtered_mv = abs(filtered_chop0 + filtered_chop1) / 2 * 1e3
  let residual_mv = residual_direct_mv
  if residual_filtered_mv gt residual_mv
    let residual_mv = residual_filtered_mv
  end
  echo "residual_direct_mv = $&residual_direct_mv"
  echo "residual_filtered_mv = $&residual_filtered_mv"
  echo "residual_mv = $&residual_mv"
  echo "decision_ns = $&decision_ns"
end
.endc

.end
