# The psrr and noise benches on stand-in buffers whose supply coupling and
# output noise are worked out by hand. The stand-ins come from
# buffer_benches.tcl.

# Runs SCRIPT with BIAS as the stand-in bias block, then puts the usual one back
proc with_bias {bias script} {
    global buffer_bias
    set usual $buffer_bias
    set buffer_bias $bias
    set status [catch {uplevel 1 $script} result options]
    set buffer_bias $usual
    return -options $options $result
}

# PSRR
# OUT is IN plus FRACTION of the ripple on the buffer's VDD, plus SHARE of the
# ripple on VSW.
proc psrr_standin {fraction {share 0}} {
    return [buffer_standin [list "bout out vss v=v(in) + $fraction*(v(vdd) - 3.3) + $share*(v(vsw) - 1.65)"]]
}

proc psrr_near {figures expect} {
    foreach {name value} $expect {
        set got [dict get $figures $name]
        assert {abs($got - $value) <= 0.1} "$name $got dB, wanted $value dB"
    }
}

# 1 % of the ripple is -40.0 dB, and 10^(-46/20) = 0.50119 % is -46 dB. The
# bias stand-in's ideal legs carry no ripple, so both figures agree.
foreach {name fraction vin expect} {
    40db_mid 0.01 1.65 40.0
    46db_low 0.0050119 0.3 46.0
} {
    test buffer_psrr_$name [list apply {{name fraction vin expect} {
        set figures [buffer_run psrr $name [psrr_standin $fraction] {psrr_db psrr_vdd_db} [list vin $vin]]
        psrr_near $figures [list psrr_db $expect psrr_vdd_db $expect]
    }} $name $fraction $vin $expect]
}

# VSW follows half of VDDB, as the bias block's divider does. OUT takes
# 0.5 % of the VDD ripple and 1 % of the VSW ripple: with the ripple on both
# supplies 0.005 + 0.01 / 2 = 1 % (40.0 dB), on VDD alone 0.5 % (46.02 dB).
test buffer_psrr_bias_ripple {
    global buffer_bias
    set bias [string map {"rvsw vsw vss 1meg" "evsw vsw vss vdd vss 0.5"} $buffer_bias]
    assert {$bias ne $buffer_bias} "the stand-in bias has no rvsw line to replace"
    with_bias $bias {
        set figures [buffer_run psrr bias_ripple [psrr_standin 0.005 0.01] {psrr_db psrr_vdd_db} {vin 1.65}]
    }
    psrr_near $figures {psrr_db 40.0 psrr_vdd_db 46.02}
}

# OUT without ripple has no finite figure: none may be printed.
test buffer_psrr_no_ripple {
    set log [buffer_log psrr no_ripple [psrr_standin 0] {vin 1.65}]
    assert {![regexp -line {^\s*psrr_db\s*=} $log]} "psrr_db printed for an output without ripple"
    fails "ngspice: no value for psrr_db" {analysis::spice_values $log psrr_db}
}

test buffer_psrr_standin_without_vss {
    set standin [buffer_standin {"eout out vss in vss 1"} {in out iref vsw vdd}]
    fails "ngspice:" {buffer_run psrr no_vss $standin psrr_db {vin 1.65}}
}

# NOISE
# OUT is IN through R, into the deck's 10 pF, so the only noise at OUT is R's
# 4kTR through the pole fp = 1 / (2 pi R C). Over f1 = 100 Hz to f2 = 4 MHz
#   v^2 = 4kTR fp (atan(f2/fp) - atan(f1/fp)) = (2/pi) (kT/C) (atan(f2/fp) - atan(f1/fp))
# with kT/C = 1.380649e-23 * 300.15 / 10e-12 = 4.1440e-10 V^2 at 27 C:
#   R 100 kOhm, fp 159.15 kHz: atan 25.133 - atan 6.283e-4 = 1.53040, 20.09 uV
#   R 1 GOhm, fp 15.915 Hz: atan 2.513e5 - atan 6.2832 = 0.15783, 6.453 uV of
#     the 20.36 uV in all
#   R 10 Ohm, fp 1.5915 GHz: atan 2.513e-3 - atan 6.3e-8 = 2.5132e-3, 0.8143 uV,
#     the flat 4kTR (f2 - f1) = 1.6576e-19 * 4e6
proc noise_standin {resistance} {
    return [buffer_standin [list "ein drive vss in vss 1" "rnoise drive out $resistance"]]
}

proc noise_hand {resistance} {
    set pi [expr {acos(-1)}]
    set capacitance 10e-12
    set kt [expr {1.380649e-23 * 300.15}]
    set pole [expr {1 / (2 * $pi * $resistance * $capacitance)}]
    set power [expr {2 / $pi * $kt / $capacitance * (atan(4e6 / $pole) - atan(100 / $pole))}]
    return [expr {sqrt($power) * 1e6}]
}

foreach {name resistance expect} {
    pole_in_band 100k 20.09
    pole_below_band 1e9 6.453
    pole_above_band 10 0.8143
} {
    test buffer_noise_$name [list apply {{name resistance expect} {
        set hand [noise_hand [string map {k e3} $resistance]]
        assert {abs($hand - $expect) <= 0.001 * $expect} "hand figure $hand uV against the comment's $expect uV"
        set figures [buffer_run noise $name [noise_standin $resistance] vn_out_uv]
        buffer_near $figures [list vn_out_uv $hand] 0.02
    }} $name $resistance $expect]
}

# A noiseless OUT, as a model with its noise switched off would give, and a
# negative resistor's negative noise, as a broken model gives: no figure.
foreach {name lines} {
    noiseless {"eout out vss in vss 1"}
    negative {"ein drive vss in vss 1" "rnoise drive out -100k"}
} {
    test buffer_noise_$name [list apply {{name lines} {
        set log [buffer_log noise $name [buffer_standin $lines]]
        assert {![regexp -line {^\s*vn_out_uv\s*=} $log]} "vn_out_uv printed for a $name output"
        fails "ngspice: no value for vn_out_uv" {analysis::spice_values $log vn_out_uv}
    }} $name $lines]
}

test buffer_noise_standin_without_vss {
    set standin [buffer_standin {"eout out vss in vss 1"} {in out iref vsw vdd}]
    fails "ngspice:" {buffer_run noise no_vss $standin vn_out_uv}
}
