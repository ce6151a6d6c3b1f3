vco_cal cosim smoke test
* Runs from a folder that holds vco_cal_cosim.vvp (built from rtl/ by iverilog)

.param vdd=1.2

* Bench sources, 100 ps edges
vclk clk 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven cal_en 0 pwl(0 0 212.5n 0 212.6n {vdd})
vmanual manual 0 0
vband_in band_in 0 0

* Analog to digital
* XSPICE bridges default to 1 ns delays, which is a third of a div period, so
* every bridge delay and edge is set here.
abridge_in [clk rst_n cal_en manual band_in band_in band_in band_in]
+ [clk_d rst_n_d cal_en_d manual_d band_in3_d band_in2_d band_in1_d band_in0_d] threshold
.model threshold adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* Calibration logic
acal [clk_d rst_n_d cal_en_d div_d manual_d band_in3_d band_in2_d band_in1_d band_in0_d]
+ [band3_d band2_d band1_d band0_d done_d busy_d
+  count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d window_d fault_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["vco_cal_cosim.vvp"] delay=10p

* Digital to analog
abridge_out [band3_d band2_d band1_d band0_d done_d busy_d
+  count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d window_d fault_d]
+ [band3 band2 band1 band0 done busy
+  count7 count6 count5 count4 count3 count2 count1 count0 window fault] level
.model level dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=50p t_fall=50p

* Behavioural VCO and divide-by-8
* f = 2.65 GHz - code x 26 MHz, so code 8 (2.442 GHz) is the last one at or
* above 2.44 GHz and code 9 (2.416 GHz) reads below 122 counts.
bcode code 0 v=(8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / {vdd}
adiv code div_d vco
.model vco d_osc cntl_array=[0 15] freq_array=[331.25e6 282.5e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

.control
tran 100p 2.6u

* Result
let t_done = -1
let t_busy_fall = -1
let t_open = -1
let t_close = -1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_busy_fall when v(busy)=0.6 fall=1
meas tran t_open when v(window)=0.6 rise=1
meas tran t_close when v(window)=0.6 fall=1
let last = length(time) - 1
let code = v(code)[last]
let count = (128*v(count7)[last] + 64*v(count6)[last] + 32*v(count5)[last]
+ + 16*v(count4)[last] + 8*v(count3)[last] + 4*v(count2)[last]
+ + 2*v(count1)[last] + v(count0)[last]) / 1.2
let fault = v(fault)[last] / 1.2
echo "cosim band $&code count $&count fault $&fault done_at $&t_done busy_fall_at $&t_busy_fall window_from $&t_open window_to $&t_close"
if t_done < 0
  echo "cosim failed: done never rose"
  quit 1
end
.endc
.end
