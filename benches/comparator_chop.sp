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

* Model the amplifier outputs around the common mode
* The search sets the differential level of each run. On the direct path the level may
* change at 150 ns, between the two votes.
.param vcm=0.65
Vdiff diff 0 PWL(0 0 1 0)
Binp inp_src 0 V = vcm + v(diff) / 2
Binn inn_src 0 V = vcm - v(diff) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

Xdut vdd 0 clk en chop avg 0 0 0 0 0 0 0 inp inn q comparator

.csparam vhigh={vdd}

.control
set num_threads=1
save v(clk) v(q)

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

* Bisect both direct trips at once, from +-16 mV to 0.0625 mV in 9 runs
* Each run votes three decisions with chop 0 at level_chop0, then three with chop 1 at
* level_chop1. A vote is 1 when the level is above that chop state's trip, which with chop 1
* is the inverted majority of q.
echo "searching the direct trips"
let span = 16e-3
let low_chop0 = -span
let high_chop0 = span
let low_chop1 = -span
let high_chop1 = span
let step = 0
while step lt 9
  let level_chop0 = (low_chop0 + high_chop0) / 2
  let level_chop1 = (low_chop1 + high_chop1) / 2
  alter @vdiff[pwl] = [ 0 $&level_chop0 150n $&level_chop0 150.5n $&level_chop1 ]
  tran 0.5n 320n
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
  echo "error: a direct trip lies outside +-16 mV"
  let valid = 0
end
let direct_chop0 = (low_chop0 + high_chop0) / 2
let direct_chop1 = (low_chop1 + high_chop1) / 2

* Bisect each filtered trip within 4 mV of its direct trip, in 7 runs
* Every run starts from an operating point, with the filter settled at the level as after
* the idle cycles of a tracking test. The chop 1 vote follows three chop 0 decisions and
* the chop switching, as in a test, so it sees their kick and charge on the filter.
echo "searching the filtered trips"
alter @vavg[dc] = vhigh
let span = 4e-3
let low_chop0 = direct_chop0 - span
let high_chop0 = direct_chop0 + span
let step = 0
while step lt 7
  let level = (low_chop0 + high_chop0) / 2
  alter @vdiff[pwl] = [ 0 $&level 1 $&level ]
  tran 0.5n 170n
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
let low_chop1 = direct_chop1 - span
let high_chop1 = direct_chop1 + span
let step = 0
while step lt 7
  let level = (low_chop1 + high_chop1) / 2
  alter @vdiff[pwl] = [ 0 $&level 1 $&level ]
  tran 0.5n 320n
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
if (low_chop0 eq direct_chop0 - span) or (high_chop0 eq direct_chop0 + span)
  echo "error: the filtered chop 0 trip lies over 4 mV from the direct one"
  let valid = 0
end
if (low_chop1 eq direct_chop1 - span) or (high_chop1 eq direct_chop1 + span)
  echo "error: the filtered chop 1 trip lies over 4 mV from the direct one"
  let valid = 0
end
let filtered_chop0 = (low_chop0 + high_chop0) / 2
let filtered_chop1 = (low_chop1 + high_chop1) / 2

* Time the decision for 0.5 mV about the direct chop 0 trip
* The steps and the clock are those of the decision time testbench, with chop held low.
echo "timing the decision"
alter @vavg[dc] = 0
alter @vchop[pwl] = [ 0 0 1 0 ]
let below = direct_chop0 - 0.5e-3
let above = direct_chop0 + 0.5e-3
alter @vdiff[pwl] = [ 0 $&below 49n $&below 50n $&above 99n $&above 100n $&below ]
tran 10p 150n 0 20p
meas tran clk_fall_s when v(clk)=$&half fall=2
meas tran q_rise_s when v(q)=$&half rise=1 td=60n
meas tran q_low_v find v(q) at=65n
meas tran q_high_v find v(q) at=115n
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
