comparator systematic offset, up and down staircase

* Supply the cell and enable it
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* Drive clk through the pin resistance, falling at 4 ns and every 8 ns after
Vclk clk_src 0 PULSE({vdd} 0 4n 0.5n 0.5n 4.5n 8n)
Rclk clk_src clk 1k

* Count half steps up to 19.5 and back, stepping 1.5 ns before each clock fall
* Half steps keep every level off exactly zero, where the latch would only resolve
* numerical noise. Levels are 0.1 mV apart within 1.5 mV and 2 mV apart out to
* 10.5 mV, which keeps the run short and still reads a large offset.
.param vcm=0.65
.func half_steps(t) {19.5 - abs(max(0, min(78, floor((t - 2.5e-9) / 8e-9))) - 39)}
.func stair(x) {1e-4 * max(-15, min(15, x)) + 2e-3 * (max(x - 15, 0) + min(x + 15, 0))}
Bdiff diff 0 V = stair(half_steps(time))

* Model the amplifier outputs around the common mode
Binp inp_src 0 V = vcm + v(diff) / 2
Binn inn_src 0 V = vcm - v(diff) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

Xdut vdd 0 clk en 0 0 0 0 0 0 0 0 0 inp inn q comparator

.control
set num_threads=1
save v(vdd) v(q) v(diff)
tran 0.5n 636n
let half = v(vdd)[0] / 2

* Find the first 1 going up and the first 0 coming down
* The rise is searched after the first decision at 4 ns because the latch powers up in
* either state, and the fall after the top decision at 316 ns. A trip outside the
* staircase fails one of these measures, and the lines below then stop the run.
meas tran up_s when v(q)=$&half rise=1 td=9.5n
meas tran down_s when v(q)=$&half fall=1 td=321.5n
let up_before_s = up_s - 8e-9
let down_before_s = down_s - 8e-9

* Read the steps on either side of each trip
meas tran up_on_v find v(diff) at=$&up_s
meas tran up_off_v find v(diff) at=$&up_before_s
meas tran down_off_v find v(diff) at=$&down_s
meas tran down_on_v find v(diff) at=$&down_before_s

* Place each trip midway between its two steps, to 0.01 mV
let up_trip_mv = nint((up_on_v + up_off_v) / 2 * 1e5) / 100
let down_trip_mv = nint((down_on_v + down_off_v) / 2 * 1e5) / 100
let offset_mv = abs(up_trip_mv + down_trip_mv) / 2
let hysteresis_mv = up_trip_mv - down_trip_mv
echo "up_trip_mv = $&up_trip_mv"
echo "down_trip_mv = $&down_trip_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
