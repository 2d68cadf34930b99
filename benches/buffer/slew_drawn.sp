* slew_drawn: the slew bench on the buffer's schematic over its drawn sub-cells, fed from the drawn bias block
* The views are those of ac_drawn (benches/buffer/drawn_parts.tcl, make
* drawn). The step, load and 10 % to 90 % levels are the slew bench's.

.param vstart=0.2
.include ../../build/buffer/nodeset_drawn.sp
.include ../../build/buffer/bias_drawn.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias_drawn
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer_drawn
vdd vdd 0 {vdd}
vstep drive 0 pulse(0.2 3.1 1u 1n 1n 20u 100u)
rsource drive in 100k
cload out 0 {cload}

.option method=gear

.control
tran 5n 42u
meas tran rise_10 when v(out)=0.49 rise=1 td=0.9u
meas tran rise_90 when v(out)=2.81 rise=1 td=0.9u
meas tran fall_90 when v(out)=2.81 fall=1 td=20.9u
meas tran fall_10 when v(out)=0.49 fall=1 td=20.9u
let sr_rise = 2.32 / (rise_90 - rise_10) / 1e6
let sr_fall = 2.32 / (fall_10 - fall_90) / 1e6
print sr_rise sr_fall
.endc

.end
