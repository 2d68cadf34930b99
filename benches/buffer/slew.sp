* slew: OUT for an input step 0.2 V to 3.1 V and back, 1 ns edges, through 100 kOhm, {cload} on OUT
* Rates are taken between 10 % and 90 % of the step. The charge drawn from
* the step source is integrated over each edge's first 5 us.

.param vstart=0.2
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vstep drive 0 pulse(0.2 3.1 1u 1n 1n 20u 100u)
rsource drive in 100k
cload out 0 {cload}


.option method=gear
.save all @n.xdut.xmpqp.nsg13_hv_pmos[ids] @n.xdut.xmnqn.nsg13_hv_nmos[ids]

.control
tran 5n 42u
meas tran rise_10 when v(out)=0.49 rise=1 td=0.9u
meas tran rise_90 when v(out)=2.81 rise=1 td=0.9u
meas tran fall_90 when v(out)=2.81 fall=1 td=20.9u
meas tran fall_10 when v(out)=0.49 fall=1 td=20.9u
let sr_rise = 2.32 / (rise_90 - rise_10) / 1e6
let sr_fall = 2.32 / (fall_10 - fall_90) / 1e6
meas tran charge_rise integ i(vstep) from=1u to=6u
meas tran charge_fall integ i(vstep) from=21u to=26u
let charge_rise_pc = -charge_rise * 1e12
let charge_fall_pc = charge_fall * 1e12
meas tran xp_min min v(xdut.xp)
meas tran xp_max max v(xdut.xp)
meas tran xn_min min v(xdut.xn)
meas tran xn_max max v(xdut.xn)
meas tran qfg_p_min min v(xdut.qp)
meas tran qfg_p_max max v(xdut.qp)
meas tran qfg_n_min min v(xdut.qn)
meas tran qfg_n_max max v(xdut.qn)
meas tran pullup_peak max @n.xdut.xmpqp.nsg13_hv_pmos[ids] from=1u to=6u
meas tran pulldown_peak max @n.xdut.xmnqn.nsg13_hv_nmos[ids] from=21u to=26u
let pullup_peak_ua = pullup_peak * 1e6
let pulldown_peak_ua = pulldown_peak * 1e6
meas tran isolation_max max v(xdut.iso)
meas tran isolation_min min v(xdut.iso)
meas tran gn_before_fall find v(xdut.gn) at=20.9u
print sr_rise sr_fall charge_rise_pc charge_fall_pc pullup_peak_ua pulldown_peak_ua
.endc

.end
