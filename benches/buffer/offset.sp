* offset: |OUT - IN| with IN swept from 3.2 V down to 0.1 V, the row's range 0.2 V to 3.1 V
* Points 5 and 150 of the sweep are 3.1 V and 0.2 V. The idle half's
* current into OUT is its QFG device less its return device, its series
* switch and its two followers' source currents.

.param vstart=3.2
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vin in 0 3.2


.save all @n.xdut.xmpqp.nsg13_hv_pmos[ids] @n.xdut.xmnrtp.nsg13_hv_nmos[ids] @n.xdut.xmnswp.nsg13_hv_nmos[ids]
+ @n.xdut.xmpf.nsg13_hv_pmos[ids] @n.xdut.xmprp.nsg13_hv_pmos[ids]
+ @n.xdut.xmnqn.nsg13_hv_nmos[ids] @n.xdut.xmprtn.nsg13_hv_pmos[ids] @n.xdut.xmpswn.nsg13_hv_pmos[ids]
+ @n.xdut.xnf.xm1.nsg13_hv_nmos[ids] @n.xdut.xnf.xm2.nsg13_hv_nmos[ids] @n.xdut.xnf.xm3.nsg13_hv_nmos[ids]
+ @n.xdut.xnf.xm4.nsg13_hv_nmos[ids] @n.xdut.xnf.xm5.nsg13_hv_nmos[ids] @n.xdut.xnf.xm6.nsg13_hv_nmos[ids]
+ @n.xdut.xnf.xm7.nsg13_hv_nmos[ids] @n.xdut.xnf.xm8.nsg13_hv_nmos[ids]

.control
dc vin 3.2 0.1 -0.02
let error_mv = (v(out) - v(in)) * 1e3
let deviation = abs(error_mv)
let range = deviation[5,150]
let offset_max_mv = vecmax(range)
let offset_low_mv = deviation[155]
let offset_high_mv = deviation[0]
let out_minus_in_0p2_mv = error_mv[150]
let out_minus_in_3p1_mv = error_mv[5]
let idle_p = @n.xdut.xmpqp.nsg13_hv_pmos[ids] - @n.xdut.xmnrtp.nsg13_hv_nmos[ids] - @n.xdut.xmnswp.nsg13_hv_nmos[ids] - @n.xdut.xmpf.nsg13_hv_pmos[ids] - @n.xdut.xmprp.nsg13_hv_pmos[ids]
let n_followers = @n.xdut.xnf.xm1.nsg13_hv_nmos[ids] + @n.xdut.xnf.xm2.nsg13_hv_nmos[ids] + @n.xdut.xnf.xm3.nsg13_hv_nmos[ids] + @n.xdut.xnf.xm4.nsg13_hv_nmos[ids] + @n.xdut.xnf.xm5.nsg13_hv_nmos[ids] + @n.xdut.xnf.xm6.nsg13_hv_nmos[ids] + @n.xdut.xnf.xm7.nsg13_hv_nmos[ids] + @n.xdut.xnf.xm8.nsg13_hv_nmos[ids]
let idle_n = @n.xdut.xmprtn.nsg13_hv_pmos[ids] + @n.xdut.xmpswn.nsg13_hv_pmos[ids] + n_followers - @n.xdut.xmnqn.nsg13_hv_nmos[ids]
let idle_p_at_0p2_na = idle_p[150] * 1e9
let idle_n_at_3p1_na = idle_n[5] * 1e9
print offset_max_mv offset_low_mv offset_high_mv out_minus_in_0p2_mv out_minus_in_3p1_mv idle_p_at_0p2_na idle_n_at_3p1_na
.endc

.end
