SAR control socket smoke test

.param vddd=1.2
.param period={1/12e6}

.include $ROOT/build/sar_ctrl_gates.spice

* Logic supply and clock
vlogic vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 100

* Reset released at 20 ns
vrst rst_source 0 pwl(0 0 20n 0 20.5n {vddd})
rrst rst_source rst_n 100

* Decisions of 0x2a5, then 0x15a, each 5 ns after the rising edge that evaluates it
vcmp cmp_source 0 pwl(0 0
+ 255.000n 0 255.500n 1.2
+ 338.333n 1.2 338.833n 0
+ 421.667n 0 422.167n 1.2
+ 505.000n 1.2 505.500n 0
+ 588.333n 0 588.833n 1.2
+ 671.667n 1.2 672.167n 0
+ 755.000n 0 755.500n 0
+ 838.333n 0 838.833n 1.2
+ 921.667n 1.2 922.167n 0
+ 1005.000n 0 1005.500n 1.2
+ 1255.000n 1.2 1255.500n 0
+ 1338.333n 0 1338.833n 1.2
+ 1421.667n 1.2 1422.167n 0
+ 1505.000n 0 1505.500n 1.2
+ 1588.333n 1.2 1588.833n 0
+ 1671.667n 0 1672.167n 1.2
+ 1755.000n 1.2 1755.500n 1.2
+ 1838.333n 1.2 1838.833n 0
+ 1921.667n 0 1922.167n 1.2
+ 2005.000n 1.2 2005.500n 0)
rcmp cmp_source cmp 100

xcontrol vddd clk rst_n cmp preset track eval
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ sar_ctrl_gates

.control
set outputs = ( clk preset track eval valid
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 )
save $outputs
tran 1n 2.2u

* Time the edges of the first conversion and the start of the second
* Every output rises to its reset value 0.1 ns in, so the first rise of a line
* that resets high is that start.
meas tran preset_fall_r0 when v(preset)=0.6 fall=1
meas tran track_rise_r0 when v(track)=0.6 rise=1
meas tran track_fall_f1 when v(track)=0.6 fall=1
meas tran eval_rise_f1 when v(eval)=0.6 rise=1
meas tran dac_n9_fall_f1 when v(dac_n9)=0.6 fall=1
meas tran dac_p8_fall_f1 when v(dac_p8)=0.6 fall=1
meas tran dac_p8_rise_f2 when v(dac_p8)=0.6 rise=2
meas tran dac_n8_fall_f2 when v(dac_n8)=0.6 fall=1
meas tran dac_p8_fall_f3 when v(dac_p8)=0.6 fall=2
meas tran dac_p0_rise_f10 when v(dac_p0)=0.6 rise=2
meas tran eval_fall_f11 when v(eval)=0.6 fall=1
meas tran preset_rise_f11 when v(preset)=0.6 rise=2
meas tran valid_rise_f11 when v(valid)=0.6 rise=1
meas tran valid_fall_f0 when v(valid)=0.6 fall=1
meas tran track_rise_next_r0 when v(track)=0.6 rise=2
meas tran dac_p9_fall_next_f2 when v(dac_p9)=0.6 fall=1

* Read each code 0.8 clock periods after it is registered
let conversion = 0
while conversion < 2
  let code = 0
  let read_time = (13.3 + 12 * conversion) * 1/12e6
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&read_time
    let code = 2 * code + (level gt 0.6)
  end
  echo "code_$&conversion = $&code"
  let conversion = conversion + 1
end

* Keep every output on a 1 ns grid for the sequence check
linearize $outputs
set wr_singlescale
set wr_vecnames
wrdata socket_smoke.txt $outputs
.endc

.end
