comparator decision time, sense and supply current

* Supply the cell and enable it
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* Drive clk through the pin resistance, falling at 20, 70 and 120 ns
Vclk clk_src 0 PULSE({vdd} 0 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 1k

* Model the amplifier outputs at 0.65 V, stepping -0.5, +0.5, -0.5 mV during reset
Vinp inp_src 0 PWL(0 0.64975 49n 0.64975 50n 0.65025 99n 0.65025 100n 0.64975)
Vinn inn_src 0 PWL(0 0.65025 49n 0.65025 50n 0.64975 99n 0.64975 100n 0.65025)
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

Xdut vdd 0 clk en 0 0 0 0 0 0 0 0 0 inp inn q comparator

.control
set num_threads=1
save v(vdd) v(clk) v(q) i(Vdd)
tran 10p 150n 0 20p
let half = v(vdd)[0] / 2

* Time the decision at 70 ns, where q must flip from 0 to 1
meas tran clk_fall_s when v(clk)=$&half fall=2
meas tran q_rise_s when v(q)=$&half rise=1 td=60n
let decision_ns = (q_rise_s - clk_fall_s) * 1e9
echo "decision_ns = $&decision_ns"

* Check the sense after -0.5 mV and after +0.5 mV
meas tran q_low_v find v(q) at=65n
meas tran q_high_v find v(q) at=115n

* Average the supply over the 50 to 100 ns cycle
meas tran supply_avg_a avg i(Vdd) from=50n to=100n
let supply_ua = -supply_avg_a * 1e6
echo "supply_ua = $&supply_ua"
.endc

.end
