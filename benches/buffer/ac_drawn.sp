* ac_drawn: the ac bench on the buffer's schematic over its drawn sub-cells, fed from the drawn bias block
* The views are those of benches/buffer/drawn_parts.tcl (make drawn): the
* buffer's schematic over the extracted pair_nmos_sink, pair_nmos_follower,
* cap_bat and res_large (cell buffer_drawn), the extracted bias block
* (bias_drawn), and the starting guesses on the nets they keep.

.param vstart={vin}
.include ../../build/buffer/nodeset_drawn.sp
.include ../../build/buffer/bias_drawn.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias_drawn
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer_drawn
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
print bw_mhz peaking_db crossover_mhz
.endc

.end
