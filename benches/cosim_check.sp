rolsar sar_ctrl co-simulation and output buffers

.param vdd=1.2
.param tclk={1/12e6}
.param u=718.5

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/sar_buffers.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk_pad 50
xclk clk_pad clk vdd 0 clk_buffer
cl_clk clk 0 50f

* CONTROL INPUTS
* rst_n starts high and falls at 1 ns, because d_cosim drives every output low until reset
* has acted on an edge. It is released in a clock low phase, so r0 is the rising edge at 343 ns.
* Code 700 is shifted in on r2 to r11 of the conversion frame, and the next frame runs in test mode.
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 2n 0 322.5n 0 323.5n {vdd})
rrst rst_src rst_n 50
cl_rst rst_n 0 5f
vten ten_src 0 pwl(0 0 1100n 0 1101n {vdd})
rten ten_src test_en 50
cl_ten test_en 0 5f
vshift shift_src 0 pwl(0 0 473.3n 0 474.3n {vdd} 1306.7n {vdd} 1307.7n 0)
rshift shift_src test_shift 50
cl_shift test_shift 0 5f
vsdi sdi_src 0 pwl(0 0 473.3n 0 474.3n {vdd} 556.7n {vdd} 557.7n 0 640.0n 0 641.0n {vdd}
+ 723.3n {vdd} 724.3n 0 806.7n 0 807.7n {vdd} 1140.0n {vdd} 1141.0n 0)
rsdi sdi_src test_sdi 50
cl_sdi test_sdi 0 5f

* STAND-IN COMPARATOR
* Behavioural, for this check only. The residue is 2(u - D) in LSB, with D read from both
* buffered DAC sides, and one output falls while lat_o is high.
bres res 0 v = 2*{u} - 1023 - (
+ 512*(v(dp9)-v(dn9)) + 256*(v(dp8)-v(dn8)) + 128*(v(dp7)-v(dn7)) + 64*(v(dp6)-v(dn6))
+ + 32*(v(dp5)-v(dn5)) + 16*(v(dp4)-v(dn4)) + 8*(v(dp3)-v(dn3)) + 4*(v(dp2)-v(dn2))
+ + 2*(v(dp1)-v(dn1)) + v(dp0)-v(dn0))/{vdd}
bdecp decp_src 0 v = {vdd}*(1 - 0.25*(1 + tanh((v(lat_o) - {vdd/2})/0.02))*(1 + tanh(v(res)/0.05)))
bdecn decn_src 0 v = {vdd}*(1 - 0.25*(1 + tanh((v(lat_o) - {vdd/2})/0.02))*(1 - tanh(v(res)/0.05)))
rdecp decp_src dec_p 50
rdecn decn_src dec_n 50
cl_decp dec_p 0 5f
cl_decn dec_n 0 5f

* LOGIC
* The d_cosim delay stands in for the clock-to-output time of the flip-flops.
.model sar_logic d_cosim simulation="../build/cosim/sar_cosim.so" delay=300p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n
ain [test_sdi test_shift test_en dec_n dec_p rst_n clk]
+ [d_test_sdi d_test_shift d_test_en d_dec_n d_dec_p d_rst_n d_clk] logic_in
asar [d_test_sdi d_test_shift d_test_en d_dec_n d_dec_p d_rst_n d_clk]
+ [d_test_cmp d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_lat d_pre_en d_smp_in d_smp_top] sar_logic
aout [d_test_cmp d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_lat d_pre_en d_smp_in d_smp_top]
+ [test_cmp valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 lat pre_en smp_in smp_top] logic_out

* OUTPUT BUFFERS
xbuf smp_top smp_in pre_en lat dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ smp_top_n smp_in_n pre_en_o lat_o dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd 0 sar_buffers

* LOADS
* Up-shifter inputs, 22 driver enables with wiring, and one bottom-plate driver input per bit
cl_top smp_top_n 0 5f
cl_in smp_in_n 0 300f
cl_pre pre_en_o 0 5f
cl_lat lat_o 0 5f
cl_dp9 dp9 0 3f
cl_dp8 dp8 0 3f
cl_dp7 dp7 0 3f
cl_dp6 dp6 0 3f
cl_dp5 dp5 0 3f
cl_dp4 dp4 0 3f
cl_dp3 dp3 0 3f
cl_dp2 dp2 0 3f
cl_dp1 dp1 0 3f
cl_dp0 dp0 0 3f
cl_dn9 dn9 0 3f
cl_dn8 dn8 0 3f
cl_dn7 dn7 0 3f
cl_dn6 dn6 0 3f
cl_dn5 dn5 0 3f
cl_dn4 dn4 0 3f
cl_dn3 dn3 0 3f
cl_dn2 dn2 0 3f
cl_dn1 dn1 0 3f
cl_dn0 dn0 0 3f

.control
set num_threads=1
save clk rst_n valid test_cmp lat_o smp_top_n smp_in_n pre_en_o
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn0
tran 1n 2.35u 0 5n

* CODE READ OUT
let dout_code = (512*v(dout9) + 256*v(dout8) + 128*v(dout7) + 64*v(dout6) + 32*v(dout5)
+ + 16*v(dout4) + 8*v(dout3) + 4*v(dout2) + 2*v(dout1) + v(dout0))/1.2
let dp_code = (512*v(dp9) + 256*v(dp8) + 128*v(dp7) + 64*v(dp6) + 32*v(dp5)
+ + 16*v(dp4) + 8*v(dp3) + 4*v(dp2) + 2*v(dp1) + v(dp0))/1.2
meas tran code_read find dout_code when v(valid)=0.6 fall=1
meas tran dac_test find dp_code when v(lat_o)=0.6 rise=11
meas tran cmp_read find v(test_cmp) at=2.3u
meas tran smp_in_n_rise_ns trig v(smp_in_n) val=0.12 rise=1 targ v(smp_in_n) val=1.08 rise=1
let smp_in_n_rise_ns = smp_in_n_rise_ns*1e9

* LATCH PULSES
let lat_high = v(lat_o) gt 0.6
let points = length(lat_high)
let lat_steps = lat_high[1,points-1] - lat_high[0,points-2]
let lat_pulses = mean(lat_steps gt 0.5)*(points-1)

let code = floor(code_read + 0.5)
let test_code = floor(dac_test + 0.5)
let test_cmp = cmp_read gt 0.6
let failures = (code ne 718) + (test_code ne 700) + (test_cmp ne 1) + (lat_pulses ne 11)
echo code = $&code
echo test_code = $&test_code
echo test_cmp = $&test_cmp
echo lat_pulses = $&lat_pulses
echo smp_in_n_rise_ns = $&smp_in_n_rise_ns
echo failures = $&failures
rusage time
.endc

.end
