* ac: -3 dB bandwidth and peaking of OUT/IN at IN = {vin} V with {cload} on OUT
* The loop gain T follows from the closed loop H, because the followers take
* IN - OUT at their bulks: T = H / (1 - H). Its unity crossing is printed
* beside the closed-loop figures.

.param vstart={vin}
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vin in 0 dc {vin} ac 1
cload out 0 {cload}



.control
ac dec 50 1k 100meg
let gain = abs(v(out))
let low = gain[0]
let peaking_db = 20 * log10(vecmax(gain) / low)
let corner = low / sqrt(2)
meas ac f3db when gain=corner fall=1
let bw_mhz = f3db / 1e6
let loop = abs(v(out) / (1 - v(out)))
meas ac crossover when loop=1 fall=1
let crossover_mhz = crossover / 1e6
let gain_low = low
print bw_mhz peaking_db crossover_mhz gain_low
.endc

.end
