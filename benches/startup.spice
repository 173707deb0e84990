* artia start-up fixture with the calibration logic

* supply and reference ramp together
Vdd vdd 0 pwl(0 0 50n 0 250n {vdd})
Iref vdd iref pwl(0 0 50n 0 250n 50u)

* photodiode capacitance
Cpd_p inp 0 150f
Cpd_n inn 0 150f

* next stage
Cload_p outp 0 100f
Cload_n outn 0 100f

Xartia vdd 0 iref inp inn outp outn clk cmp_en q sign d5 d4 d3 d2 d1 d0 chop avg tsign t5 t4 t3 t2 t1 t0 artia

* clock and reset through their source impedance
* Each deck sets clock_period, and the mode and stored code with track_on, load_on,
* preset_sign and preset_code.
Vclk_src clk_src 0 pulse(0 {vdd} 300n 0.5n 0.5n {clock_period/2-0.5e-9} {clock_period})
Rclk clk_src clk 1k
Vrst_src rst_src 0 pwl(0 0 760n 0 760.5n {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f

* host settings, static from power-up
* Each deck sets preset_trim_sign and preset_trim too, the comparator trim that load restores.
.func preset_bit(n) {floor(preset_code / pow(2, n)) - 2 * floor(preset_code / pow(2, n + 1))}
.func trim_bit(n) {floor(preset_trim / pow(2, n)) - 2 * floor(preset_trim / pow(2, n + 1))}
Vtrack track 0 {vdd * track_on}
Vload load 0 {vdd * load_on}
Vpreset6 preset6 0 {vdd * preset_sign}
Vpreset5 preset5 0 {vdd * preset_bit(5)}
Vpreset4 preset4 0 {vdd * preset_bit(4)}
Vpreset3 preset3 0 {vdd * preset_bit(3)}
Vpreset2 preset2 0 {vdd * preset_bit(2)}
Vpreset1 preset1 0 {vdd * preset_bit(1)}
Vpreset0 preset0 0 {vdd * preset_bit(0)}
Vpreset13 preset13 0 {vdd * preset_trim_sign}
Vpreset12 preset12 0 {vdd * trim_bit(5)}
Vpreset11 preset11 0 {vdd * trim_bit(4)}
Vpreset10 preset10 0 {vdd * trim_bit(3)}
Vpreset9 preset9 0 {vdd * trim_bit(2)}
Vpreset8 preset8 0 {vdd * trim_bit(1)}
Vpreset7 preset7 0 {vdd * trim_bit(0)}

* calibration logic
* d_cosim takes each vector MSB first: in[18:5] preset, in[4] load, in[3] track,
* in[2] cmp, in[1] rst_n, in[0] clk; out[17] trim_sign, out[16:11] trim, out[10] avg down
* to out[5:0] code.
acal_in [clk rst_n q track load preset13 preset12 preset11 preset10 preset9 preset8 preset7
+ preset6 preset5 preset4 preset3 preset2 preset1 preset0]
+ [clk_d rst_n_d cmp_d track_d load_d preset13_d preset12_d preset11_d preset10_d preset9_d preset8_d preset7_d
+ preset6_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d] cal_adc
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal [preset13_d preset12_d preset11_d preset10_d preset9_d preset8_d preset7_d
+ preset6_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d load_d track_d cmp_d rst_n_d clk_d]
+ [tsign_d t5_d t4_d t3_d t2_d t1_d t0_d avg_d chop_d cmp_en_d done_d sign_d d5_d d4_d d3_d d2_d d1_d d0_d] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cosim/offset_calibration_cosim.so" delay=10p
acal_out [tsign_d t5_d t4_d t3_d t2_d t1_d t0_d avg_d chop_d cmp_en_d done_d sign_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [tsign t5 t4 t3 t2 t1 t0 avg chop cmp_en done sign d5 d4 d3 d2 d1 d0] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.1n t_fall=0.1n
