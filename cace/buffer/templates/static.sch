v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static bench of the buffer's signoff table at one CACE condition set} 0 -60 0 0 0.4 0.4 {}
T {Stimulus and measurement come from benches/buffer/static.sp, included whole} 0 -30 0 0 0.3 0.3 {}
C {devices/code_shown.sym} 0 0 0 0 {name=testbench
only_toplevel=true
value="
* run folder CACE\{simpath\}
.include CACE\{root\}/cace/buffer/corners/CACE\{corner\}.spice
.param vdd=CACE\{vdd\}

* signoff/buffer.toml's [spice] include; the deck loads its starting guesses
.include CACE\{root\}/build/netlists/bias.spice
.include CACE\{root\}/build/buffer/wells_schematic.sp
.include CACE\{DUT_path\}

* CACE wants a result file; the figures are read from the ngspice log
.control
echo CACE\{N\} > CACE\{filename\}_CACE\{N\}.data
.endc

.include CACE\{root\}/benches/buffer/static.sp
"}
