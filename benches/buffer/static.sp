* static: supply current of the buffer and its I_REF leg over IN from 0.1 V to 3.2 V
* The bias block runs on its own supply VDDB. The buffer's figure is its own
* VDD current plus the I_REF leg that feeds it (viref).

.param vstart=3.2
.include nodeset.sp
xbias vddb 0 leg iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
viref leg iref 0
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vin in 0 3.2


.save all @n.xdut.xmnfbp.nsg13_hv_nmos[ids] @n.xdut.xmpfbn.nsg13_hv_pmos[ids]

.control
dc vin 3.2 0.1 -0.02
let idd = (-i(vdd) + i(viref)) * 1e6
let idd_max_ua = vecmax(idd)
let feedback_p_max_ua = vecmax(@n.xdut.xmnfbp.nsg13_hv_nmos[ids]) * 1e6
let feedback_n_max_ua = vecmax(@n.xdut.xmpfbn.nsg13_hv_pmos[ids]) * 1e6
let iref_ua = mean(i(viref)) * 1e6
print idd_max_ua feedback_p_max_ua feedback_n_max_ua iref_ua
.endc

.end
