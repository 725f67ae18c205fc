Comparator decision level under a slow input ramp
vdd VDD 0 {vdd}
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias

* clock at fclk, evaluating on its rising edge
.param per={1/fclk}
vclk clks 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-1n} {per})
rclk clks clk 50
vfrc frc 0 0

* differential ramp from -2 mV to +2 mV about vcmo over 64 cycles
vdif dif 0 pwl(0 -2m {64*per} 2m)
eip inp vcmo dif 0 0.5
ein inn vcmo dif 0 -0.5
xdut VDD 0 inp inn clk frc v vb cmp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n @TSTOP@
wrdata decisions.txt v(v) v(clk) v(dif)
.endc
.end
