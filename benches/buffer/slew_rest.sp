* slew_rest: OUT for an input step from 3.1 V to 0.2 V from rest, 1 ns edge, through 100 kOhm, {cload} on OUT
* The slew bench's falling step comes 20 us after its rising one, before the
* buffer has come to rest (at ss_hot_rbcs the idle N half's shared gate GN is
* 1.1 V above its level at rest). Here the buffer starts from its operating
* point at 3.1 V. The rate is taken between 90 % and 10 % of the step, as
* there; gn_rest is GN just before the step.

.param vstart=3.1
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vstep drive 0 pulse(3.1 0.2 1u 1n 1n 100u 200u)
rsource drive in 100k
cload out 0 {cload}

.option method=gear

.control
tran 5n 12u
meas tran fall_90 when v(out)=2.81 fall=1 td=0.9u
meas tran fall_10 when v(out)=0.49 fall=1 td=0.9u
let sr_fall = 2.32 / (fall_10 - fall_90) / 1e6
meas tran gn_rest find v(xdut.gn) at=0.9u
print sr_fall gn_rest
.endc

.end
