Trim resistor at every code, at 0, 27 and 70 C
.include @HEADER@
.include @NETLIST@

* rt held at a V_ref-like level; t_k takes the inverted code bit, as in the core
vrt rt 0 @VRT@
vcode code 0 0
xdut rt 0 t0 t1 t2 t3 t4 t5 t6 fogtick_trim
bt0 t0 0 v = {vdd} * (1 - (floor(v(code) / 1) - 2 * floor(v(code) / 2)))
bt1 t1 0 v = {vdd} * (1 - (floor(v(code) / 2) - 2 * floor(v(code) / 4)))
bt2 t2 0 v = {vdd} * (1 - (floor(v(code) / 4) - 2 * floor(v(code) / 8)))
bt3 t3 0 v = {vdd} * (1 - (floor(v(code) / 8) - 2 * floor(v(code) / 16)))
bt4 t4 0 v = {vdd} * (1 - (floor(v(code) / 16) - 2 * floor(v(code) / 32)))
bt5 t5 0 v = {vdd} * (1 - (floor(v(code) / 32) - 2 * floor(v(code) / 64)))
bt6 t6 0 v = {vdd} * (1 - (floor(v(code) / 64) - 2 * floor(v(code) / 128)))

.control
set num_threads=1
set wr_singlescale
option temp = 0
dc vcode 0.25 127.25 1
wrdata @DIR@/trim_t0.dat i(vrt)
destroy all

option temp = 27
dc vcode 0.25 127.25 1
wrdata @DIR@/trim_t27.dat i(vrt)
destroy all

option temp = 70
dc vcode 0.25 127.25 1
wrdata @DIR@/trim_t70.dat i(vrt)
destroy all

echo "trim_runs = 3"
.endc
.end
