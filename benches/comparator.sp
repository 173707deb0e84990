comparator decision time, sense and supply current

* Supply the cell and enable it
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* Drive clk through the pin resistance, falling at 20 ns and every 50 ns after
Vclk clk_src 0 PULSE({vdd} 0 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 1k

* Model the amplifier outputs at 0.65 V, stepping about the trip during reset
.param vcm=0.65
Vdiff diff 0 PWL(0 0 1 0)
Binp inp_src 0 V = vcm + v(diff) / 2
Binn inn_src 0 V = vcm - v(diff) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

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

Xdut vdd 0 clk en 0 0 tsign t5 t4 t3 t2 t1 t0 inp inn q comparator

.options method=gear
.csparam vhigh={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(q) i(Vdd)

* Declare every vector before the first run, so that later runs still see it
let half = vhigh / 2
let valid = 1
let low = 0
let high = 0
let level = 0
let step = 0
let trip = 0
let below = 0
let above = 0

* Find the trip to 0.02 mV in 12 runs of two decisions
* The trim moves the trip by up to 30 mV at ss_hot. The first decision starts from the operating
* point, so the second one is read.
let low = -40e-3
let high = 40e-3
while step lt 12
  let level = (low + high) / 2
  alter @vdiff[pwl] = [ 0 $&level 1 $&level ]
  tran 0.5n 100n
  meas tran q_second find v(q) at=95n
  if q_second gt half
    let high = level
  else
    let low = level
  end
  let step = step + 1
end
if (low eq -40e-3) or (high eq 40e-3)
  echo "error: the trip lies outside +-40 mV"
  let valid = 0
end
let trip = (low + high) / 2

* Step -0.5, +0.5 and -0.5 mV about the trip
* The first decision, from the operating point, is skipped here too, because at a trim end
* its trip sits over 0.5 mV from the others.
let below = trip - 0.5e-3
let above = trip + 0.5e-3
alter @vdiff[pwl] = [ 0 $&below 99n $&below 100n $&above 149n $&above 150n $&below ]
tran 10p 200n 0 20p

* Time the decision at 120 ns, where q must flip from 0 to 1
meas tran clk_fall_s when v(clk)=$&half fall=3
meas tran q_rise_s when v(q)=$&half rise=1 td=110n
let decision_ns = (q_rise_s - clk_fall_s) * 1e9

* Check the sense after -0.5 mV and after +0.5 mV
meas tran q_low_v find v(q) at=115n
meas tran q_high_v find v(q) at=165n
if (q_low_v gt half) or (q_high_v lt half)
  echo "error: the decisions do not follow the steps"
  let valid = 0
end

* Average the supply over the 100 to 150 ns cycle
meas tran supply_avg_a avg i(Vdd) from=100n to=150n
let supply_ua = -supply_avg_a * 1e6
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"
if valid eq 1
  echo "decision_ns = $&decision_ns"
  echo "supply_ua = $&supply_ua"
end
.endc

.end
