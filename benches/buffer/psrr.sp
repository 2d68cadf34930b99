* psrr: 100 kHz ripple on the supply against the ripple it leaves on OUT, IN held at {vin} V, 10 pF on OUT
* The ripple goes on VDDB too, because on the chip the bias block shares VDD.
* psrr_vdd_db is the same ratio with the ripple on the buffer's VDD alone.
* At 100 kHz the 10 pF load draws 6.3 uS against the loop's some 370 uS, so
* the figure hardly depends on the load.

.param vstart={vin}
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 dc {vdd} ac 1
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 dc {vdd} ac 1
vin in 0 dc {vin}
cload out 0 10p



.control
* No figure for an OUT without ripple, whose ratio has no finite value
ac lin 1 100k 100k
let ripple = abs(v(out))
if ripple > 0
  let psrr_db = 20 * log10(abs(v(vdd)) / ripple)
end
print psrr_db

alter vddb acmag=0
ac lin 1 100k 100k
let ripple_vdd = abs(v(out))
if ripple_vdd > 0
  let psrr_vdd_db = 20 * log10(abs(v(vdd)) / ripple_vdd)
end
print psrr_vdd_db
.endc

.end
