* startup: I_REF after a VDD ramp from 0 V, every node starting at 0 V
* Each leg is held at VDD/2 by a controlled source, which ends at 1.65 V and
* never forward biases a drain junction during the ramp. t_settle_us runs from
* the end of the ramp to the last time any leg crosses into 2 % of its final
* value (0 when every leg has settled before the ramp ends), interpolated
* between the two time points around that crossing. The final value is the
* leg's current 100 us after the ramp. iref_ratio is that current over its
* operating point, the leg farthest from 1.

xdut vdd 0 iref1 iref2 iref3 iref4 vsw bias
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vramp ramp_end 0 {tramp}
eleg1 iref1 0 vdd 0 0.5
eleg2 iref2 0 vdd 0 0.5
eleg3 iref3 0 vdd 0 0.5
eleg4 iref4 0 vdd 0 0.5

* The zero-current state is a second solution; start the solver near the working
* one. The ramps start from the operating point at VDD 0 V, where every node
* is at 0 V, and not with uic: with uic ngspice takes the nodeset as the
* starting state too (VNC at 0.17 V and VPC at -0.36 V at the first step).
.nodeset v(xdut.vpg)={vdd - 0.95} v(xdut.na)=0.57 v(xdut.vnc)=1.6 v(xdut.vpc)={vdd - 1.25} v(xdut.vsu)=0

* Trapezoidal integration rings in the capacitor currents once the nodes are
* still, by some 5 % of I_REF from step to step; Gear does not. With the
* default reltol, ngspice stopped on a too small time step where the core
* starts in the 1 ms ramp, at ff_cold_rwcs and ss_cold on the schematic.
.option method=gear trtol=1 reltol=1e-4

.control
* OPERATING POINT AT THE FULL SUPPLY
op
set op_plot = $curplot
let ramp_s = v(ramp_end)
let fine_end = ramp_s + 5u
let tstop = ramp_s + 100u
let fine_step = fine_end / 1000
let tail_step = 100u / 500
let whole_step = (fine_step + tail_step + abs(fine_step - tail_step)) / 2
set ramp_s = $&ramp_s
set fine_end = $&fine_end
set tstop = $&tstop
set fine_step = $&fine_step
set whole_step = $&whole_step

* RAMP FROM ZERO
* Settling is resolved in a fine record of the ramp and 5 us after it, with
* the step held to 1/1000 of that (6 ns after a 1 us ramp). A coarser step
* damps the core's overshoot: 50 ns settled the schematic 70 ns early at tt.
* The whole record gives the final currents and any crossing after the fine
* one ends. Its step is 1/500 of the 100 us tail, or the fine step where that
* is longer, so that it passes the core's start in the 1 ms ramp as the fine
* record does.
tran $fine_step $fine_end
set fine_plot = $curplot
tran $whole_step $tstop
set whole_plot = $curplot

* LAST 2 % CROSSING OF EACH LEG
* k is the last point outside the band after 'from', and the crossing lies
* between k and k + 1. A fine record still outside at its end counts as
* settling at that end, and the whole record looks further.
set iref_ratio = 1
set late = 0
foreach leg 1 2 3 4
  setplot $op_plot
  let dc = i(eleg$leg)
  set dc = $&dc
  setplot $whole_plot
  let final = i(eleg$leg)[length(time) - 1]
  let ratio = final / $dc
  let worse = abs(ratio - 1) gt abs($iref_ratio - 1)
  let iref_ratio = worse * ratio + (1 - worse) * $iref_ratio
  set iref_ratio = $&iref_ratio
  set final = $&final
  foreach pass 0 1
    if $pass = 0
      setplot $fine_plot
      set from = -1
    else
      setplot $whole_plot
      set from = $fine_end
    end
    let last = length(time) - 1
    let index = vector(length(time))
    let band = 0.02 * abs($final)
    let away = abs(i(eleg$leg) - $final)
    let k = vecmax((away gt band) * (time gt $from) * index)
    let outside = (away[k] gt band) * (time[k] gt $from)
    let next = k + 1 - (k ge last)
    let step = away[k] - away[next] + (1 - outside) + (next eq k)
    let crossing = outside * (time[k] + (away[k] - band) / step * (time[next] - time[k]))
    let later = (crossing + $late + abs(crossing - $late)) / 2
    set late = $&later
  end
end

let after = $late - $ramp_s
let t_settle_us = (after + abs(after)) / 2 * 1e6
let iref_ratio = $iref_ratio
let iref_final_ua = i(eleg1)[length(time) - 1] * 1e6
print iref_final_ua iref_ratio t_settle_us
.endc

.end
