Waves: ramp, hold node and comparator output of side 1 over two periods
.param code = 54 load = 1 ref_on = 0 lp_on = 0
.include $ROOT/benches/pins.spice
.include $ROOT/benches/logic_cosim.spice

.control
set num_threads=1
save clk_out half xcore.ramp1 xcore.cn1 xcore.cout1 xcore.vthr
tran 20n 300u 0 50n
let vh = v(half)[0]
meas tran window_start when v(clk_out)=$&vh rise=1 td=200u
meas tran window_end when v(clk_out)=$&vh rise=3 td=200u
echo "window_start_s = $&window_start"
echo "window_end_s = $&window_end"
set wr_singlescale
wrdata waves.txt xcore.ramp1 xcore.cn1 xcore.cout1 xcore.vthr
.endc
.end
