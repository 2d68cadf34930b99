* cin: input capacitance at IN = {vin} V, from a 100 mV step up through 100 kOhm, 10 pF on OUT
* The figure is the time from the edge's midpoint to 63.2 % of the step at IN,
* between IN's own levels before the step and at the end of the run, over
* 100 kOhm. Timing a 200 ps edge from its midpoint leaves (0.2 ns / RC)^2 / 24
* in the figure, below 0.01 % from 50 fF up. Steps of up to 1 ns read within
* 0.03 % of steps of 0.2 ns at tt and ss_hot_rbcs, in a quarter of the time.
* OUT carries the 10 pF a user would load it with. It then follows IN with a
* time constant several times the input's, so the followers' bulk-source
* capacitance sees nearly the whole step, as in the hand analysis with OUT held.
* The figure is printed only if IN moved less than 0.1 % of its step over the
* last 500 ns, because an unsettled final level would shift the 63.2 % point.

.param vstart={vin}
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vstep drive 0 pulse({vin} {vin + 0.1} 20n 200p 200p 10u 20u)
rsource drive in 100k
cload out 0 10p


.control
tran 0.2n 2u 0 1n
meas tran start_level find v(in) at=20n
meas tran late_level find v(in) at=1.5u
meas tran final_level find v(in) at=2u
let step_mv = (final_level - start_level) * 1e3
let drift_uv = (final_level - late_level) * 1e6
let target = start_level + (1 - exp(-1)) * (final_level - start_level)
meas tran crossing when v(in)=target rise=1 td=20n
let cin_ff = (crossing - 20.1e-9) / 100e3 * 1e15
print step_mv drift_uv
if abs(final_level - late_level) < 1e-3 * (final_level - start_level)
  print cin_ff
else
  echo "IN shows no settled step at the end of the run: no figure"
end
.endc

.end
