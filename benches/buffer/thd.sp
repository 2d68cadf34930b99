* thd: 2 Vpp sine at 100 kHz around 1.65 V on IN, {cload} on OUT; THD of harmonics 2 to 9
* The sine starts at its mean from the operating point at 1.65 V. Five
* periods settle R_LARGE C_BAT (about 10 us) and the idle QFG gates; the
* record is the next ten whole periods from 50 us on a grid of 100 us / 8192
* (ngspice's fft pads a record to a power of two, so 8192 points keep it
* whole: bin k is k times 10 kHz and the harmonics fall on bins 10 to 90,
* with no window). Steps of up to 100 ns gave THD within 0.03 dB of steps on
* the record's grid at tt, in a fifth of the time. The post script takes its own DFT of the
* same record (benches/buffer/thd_fft.tcl). Both QFG gates are printed at
* their extremes over the record.

.param vstart=1.65
.include nodeset.sp
xbias vddb 0 iref iref2 iref3 iref4 vsw bias
vddb vddb 0 {vdd}
vleg2 iref2 0 1.65
vleg3 iref3 0 1.65
vleg4 iref4 0 1.65
xdut in out iref vsw vdd 0 buffer
vdd vdd 0 {vdd}
vin in 0 dc 1.65 sin(1.65 1 100k)
cload out 0 {cload}

.option method=gear

.control
tran 12.20703125n 149.98779296875u 50u 100n
meas tran qfg_p_min min v(xdut.qp)
meas tran qfg_p_max max v(xdut.qp)
meas tran qfg_n_min min v(xdut.qn)
meas tran qfg_n_max max v(xdut.qn)
linearize v(out)
wrdata record.txt v(out)
set specwindow=none
fft v(out)
let spectrum = mag(v(out))
let points = length(spectrum)
let fundamental = spectrum[10]
let harmonics = spectrum[20]^2 + spectrum[30]^2 + spectrum[40]^2 + spectrum[50]^2 + spectrum[60]^2 + spectrum[70]^2 + spectrum[80]^2 + spectrum[90]^2
let thd_db = 10 * log10(harmonics) - 20 * log10(fundamental)
let bin_hz = frequency[1]
print thd_db points bin_hz
.endc

.end
