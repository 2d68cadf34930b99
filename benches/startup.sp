* startup: I_REF after a VDD ramp from 0 V, every node starting at 0 V
* Each leg is held at VDD/2 by a controlled source, which ends at 1.65 V and
* never forward biases a drain junction during the ramp. t_settle_us runs from
* the end of the ramp to the last time any leg crosses into 2 % of its final
* value (0 when every leg has settled before the ramp ends), interpolated
* between the two time points around that crossing. iref_ratio is the final leg
* current over its operating point, the leg farthest from 1.

xdut vdd 0 iref1 iref2 iref3 iref4 vsw bias
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vramp ramp_end 0 {tramp}
eleg1 iref1 0 vdd 0 0.5
eleg2 iref2 0 vdd 0 0.5
eleg3 iref3 0 vdd 0 0.5
eleg4 iref4 0 vdd 0 0.5

* The zero-current state is a second solution; start the solver near the working one.
.nodeset v(xdut.vpg)={vdd - 0.95} v(xdut.na)=0.57 v(xdut.vnc)=1.6 v(xdut.vpc)={vdd - 1.25} v(xdut.vsu)=0

* Trapezoidal integration rings in the capacitor currents once the nodes are
* still, by some 5 % of I_REF from step to step; Gear does not.
.option method=gear

.control
* OPERATING POINT AT THE FULL SUPPLY
op
set dc1 = $&i(eleg1)
set dc2 = $&i(eleg2)
set dc3 = $&i(eleg3)
set dc4 = $&i(eleg4)
let ramp_s = v(ramp_end)
let tstop = ramp_s + 100u
set ramp_s = $&ramp_s

* RAMP FROM ZERO
* The step is held to 1/2000 of the record. On the extracted block that gives
* the settling time of a ten times finer step within 5 ns, where 1/500 read it
* 47 ns late.
let tmax = tstop / 2000
tran $&tmax $&tstop uic
let last = length(time) - 1
let index = vector(length(time))

* LAST 2 % CROSSING OF EACH LEG
* k is the last point outside the band; the crossing lies between k and k + 1,
* since the last point is the final value itself.
let final = i(eleg1)[last]
let ratio = final / $dc1
let band = 0.02 * abs(final)
let away = abs(i(eleg1) - final)
let k = vecmax((away gt band) * index)
let outside = away[k] gt band
let next = k + 1
let step = away[k] - away[next] + (1 - outside)
let late = outside * (time[k] + (away[k] - band) / step * (time[next] - time[k]))
let iref_ratio = ratio
let t_out = late

let final = i(eleg2)[last]
let ratio = final / $dc2
let band = 0.02 * abs(final)
let away = abs(i(eleg2) - final)
let k = vecmax((away gt band) * index)
let outside = away[k] gt band
let next = k + 1
let step = away[k] - away[next] + (1 - outside)
let late = outside * (time[k] + (away[k] - band) / step * (time[next] - time[k]))
let iref_ratio = (abs(ratio - 1) gt abs(iref_ratio - 1)) * ratio + (abs(ratio - 1) le abs(iref_ratio - 1)) * iref_ratio
let t_out = (late + t_out + abs(late - t_out)) / 2

let final = i(eleg3)[last]
let ratio = final / $dc3
let band = 0.02 * abs(final)
let away = abs(i(eleg3) - final)
let k = vecmax((away gt band) * index)
let outside = away[k] gt band
let next = k + 1
let step = away[k] - away[next] + (1 - outside)
let late = outside * (time[k] + (away[k] - band) / step * (time[next] - time[k]))
let iref_ratio = (abs(ratio - 1) gt abs(iref_ratio - 1)) * ratio + (abs(ratio - 1) le abs(iref_ratio - 1)) * iref_ratio
let t_out = (late + t_out + abs(late - t_out)) / 2

let final = i(eleg4)[last]
let ratio = final / $dc4
let band = 0.02 * abs(final)
let away = abs(i(eleg4) - final)
let k = vecmax((away gt band) * index)
let outside = away[k] gt band
let next = k + 1
let step = away[k] - away[next] + (1 - outside)
let late = outside * (time[k] + (away[k] - band) / step * (time[next] - time[k]))
let iref_ratio = (abs(ratio - 1) gt abs(iref_ratio - 1)) * ratio + (abs(ratio - 1) le abs(iref_ratio - 1)) * iref_ratio
let t_out = (late + t_out + abs(late - t_out)) / 2

let after = t_out - $ramp_s
let t_settle_us = (after + abs(after)) / 2 * 1e6
let iref_final_ua = i(eleg1)[last] * 1e6
print iref_final_ua iref_ratio t_settle_us
.endc

.end
