* noise: output noise integrated from 100 Hz to 4 MHz, IN at 1.65 V from an ideal source, 10 pF on OUT
* The bias block's own noise is counted, as on the chip.

.param vstart=1.65
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vin in 0 dc 1.65 ac 1
cload out 0 10p



.control
* A decade sweep ends on its last point below the stop frequency, and with
* 98 points a decade that point is 4 MHz less 0.005 %.
noise v(out) vin dec 98 100 4meg
setplot noise2

* No figure for a total that is zero, negative or nan, so a noiseless or
* broken model cannot pass the row.
if onoise_total > 0
  let vn_out_uv = onoise_total * 1e6
end
print vn_out_uv
.endc

.end
