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

Xartia vdd 0 iref inp inn outp outn clk cmp_en q sign d5 d4 d3 d2 d1 d0 artia

* clock and reset through their source impedance
Vclk_src clk_src 0 pulse(0 {vdd} 300n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 1k
Vrst_src rst_src 0 pwl(0 0 760n 0 760.5n {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f

* calibration logic
acal_in [clk rst_n q] [clk_d rst_n_d cmp_d] cal_adc
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal [cmp_d rst_n_d clk_d] [cmp_en_d done_d sign_d d5_d d4_d d3_d d2_d d1_d d0_d] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cosim/offset_calibration_cosim.so" delay=10p
acal_out [cmp_en_d done_d sign_d d5_d d4_d d3_d d2_d d1_d d0_d] [cmp_en done sign d5 d4 d3 d2 d1 d0] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.1n t_fall=0.1n
