* Controller in d_cosim

.subckt ctrl cclk rst_n fast v ready rsi cali frci valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 chi

* logic thresholds at 0.45 and 0.55 of the supply
acapture [cclk rst_n fast v ready] [dclk drst dfast dv dready] ctrl_capture
.model ctrl_capture adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=50p fall_delay=50p)

* List vector nodes from the most significant bit down, as Icarus takes them
* (din[4] and dout[16] first).
acore [dready dv dfast drst dclk]
+ [dch dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dfrc dcal drsi] ctrl_core
.model ctrl_core d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/incadc_ctrl_cosim.vvp"]
+ delay=300p)

* full-swing outputs with 200 ps edges
adrive [drsi dcal dfrc dvalid dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dch]
+ [rsi cali frci valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 chi]
+ ctrl_drive
.model ctrl_drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=200p t_fall=200p input_load=1e-15)

.ends
