package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benches.tcl]

namespace eval loop_bench {
    variable folder [file join $benches::root build test loop_bench]
    variable rf_target 1e6
    variable detector 12e-12
    variable names {a0c fuc fp2c cf a0a fua fp2a tau csh cin r0 v0 vs pz}
    variable floor 0.1  ;# dB, for both peaking figures
    variable cases {flat csa_below csa_above sha_below sha_above csa_more sha_more sha_slow}
    variable outputs {}
    variable hands {}
}

# HAND CALCULATION
# Each amplifier of a stand-in is A = a0 / ((1 + s a0 / wu) (1 + s / wp2)),
# with suffix c for the CSA and a for stage A. With 1 A into IN, the node
# equations of IN and va give csa_out per ampere and sha_out over csa_out
#   H   = -1 / (Yf (1 + 1/A) + s Cdet / A),               Yf = 1/Rf + s Cf
#   H_A = -Yin / (Yfb + (Yin + Yfb + s Cin) / A),
# Yin = 4 / (pz Rf) + s 4 Cf and Yfb = (1 + s tau) Csh / tau, so the loop
# gains are A Yf / (Yf + s Cdet) and A Yfb / (Yin + Yfb + s Cin).
proc loop_bench::amplifier {p stage omega} {
    set twopi [expr {2 * acos(-1)}]
    set a0 [dict get $p a0$stage]
    set first [list 1 [expr {$omega * $a0 / ($twopi * [dict get $p fu$stage])}]]
    set second [list 1 [expr {$omega / ($twopi * [dict get $p fp2$stage])}]]
    return [benches::cdiv [list $a0 0] [benches::cmul $first $second]]
}

proc loop_bench::admittances {p rf omega} {
    set cf [dict get $p cf]
    set csh [dict get $p csh]
    set feedback [list [expr {1 / $rf}] [expr {$omega * $cf}]]
    set input [list [expr {4 / ([dict get $p pz] * $rf)}] [expr {4 * $omega * $cf}]]
    set shaper [list [expr {$csh / [dict get $p tau]}] [expr {$omega * $csh}]]
    return [list $feedback $input $shaper]
}

proc loop_bench::csa {p rf omega} {
    variable detector
    lassign [admittances $p $rf $omega] feedback
    set inverse [benches::cdiv {1 0} [amplifier $p c $omega]]
    set denominator [benches::cadd [benches::cmul $feedback [benches::cadd {1 0} $inverse]] \
        [benches::cmul [list 0 [expr {$omega * $detector}]] $inverse]]
    return [benches::cdiv {-1 0} $denominator]
}

proc loop_bench::stage_a {p rf omega} {
    lassign [admittances $p $rf $omega] - input shaper
    set inverse [benches::cdiv {1 0} [amplifier $p a $omega]]
    set total [benches::cadd [benches::cadd $input $shaper] [list 0 [expr {$omega * [dict get $p cin]}]]]
    set denominator [benches::cadd $shaper [benches::cmul $total $inverse]]
    return [benches::cdiv [list [expr {-[lindex $input 0]}] [expr {-[lindex $input 1]}]] $denominator]
}

proc loop_bench::loop_gain {p rf loop omega} {
    variable detector
    lassign [admittances $p $rf $omega] feedback input shaper
    if {$loop eq "csa"} {
        set load [benches::cadd $feedback [list 0 [expr {$omega * $detector}]]]
        return [benches::cmul [amplifier $p c $omega] [benches::cdiv $feedback $load]]
    }
    set load [benches::cadd [benches::cadd $input $shaper] [list 0 [expr {$omega * [dict get $p cin]}]]]
    return [benches::cmul [amplifier $p a $omega] [benches::cdiv $shaper $load]]
}

# Phase margin in degrees of loop csa or sha, at the unity crossing found by
# bisection in log frequency between 1 kHz and 100 GHz.
proc loop_bench::margin {p loop} {
    variable rf_target
    set low [expr {2 * acos(-1) * 1e3}]
    set high [expr {2 * acos(-1) * 1e11}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[benches::cabs [loop_gain $p $rf_target $loop $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {180 + [benches::carg [loop_gain $p $rf_target $loop $low]] * 180 / acos(-1)}]
}

# The bench's sweep, 50 points a decade from 1 Hz to 1 GHz, in rad/s.
proc loop_bench::grid {} {
    set grid {}
    for {set k 0} {$k <= 450} {incr k} {
        lappend grid [expr {2 * acos(-1) * 10 ** ($k / 50.0)}]
    }
    return $grid
}

# Largest excess in dB over the grid relative to its first point, and its
# frequency in MHz; the first of equal maxima, as in the bench.
proc loop_bench::peak {grid magnitudes ideals} {
    set top 0
    set excesses [lmap magnitude $magnitudes ideal $ideals {expr {20 * log10($magnitude / $ideal)}}]
    for {set k 1} {$k < [llength $excesses]} {incr k} {
        if {[lindex $excesses $k] > [lindex $excesses $top]} {
            set top $k
        }
    }
    return [list [expr {[lindex $excesses $top] - [lindex $excesses 0]}] \
        [expr {[lindex $grid $top] / (2 * acos(-1)) / 1e6}]]
}

# Every figure that the bench prints, worked out from the stand-in's values.
# V(csa_out, IN) per ampere at DC is Rf itself, so the search leaves Rf
# within 0.1% of rf_target. The corner of H is solved exactly by bisection
# between the sweep points that bracket it, where the bench interpolates.
proc loop_bench::expected {p} {
    variable rf_target
    set rf $rf_target
    set grid [grid]
    set result [dict create biasdecay_v [expr {[dict get $p v0] - [dict get $p vs] * log($rf / [dict get $p r0])}]]

    # CSA
    set magnitudes [lmap omega $grid {benches::cabs [csa $p $rf $omega]}]
    set rdc [lindex $magnitudes 0]
    set corner 1
    while {[lindex $magnitudes $corner] >= $rdc / sqrt(2)} {
        if {[incr corner] == [llength $grid]} {
            error "H never falls 3 dB"
        }
    }
    set low [lindex $grid $corner-1]
    set high [lindex $grid $corner]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[benches::cabs [csa $p $rf $middle]] > $rdc / sqrt(2)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set cf [expr {1 / ($low * $rdc)}]
    set ideals [lmap omega $grid {expr {$rdc / sqrt(1 + ($omega * $rdc * $cf) ** 2)}}]
    lassign [peak $grid $magnitudes $ideals] excess frequency
    dict set result cf_ff [expr {$cf * 1e15}]
    dict set result csa_peak_db $excess
    dict set result csa_peak_mhz $frequency

    # STAGE A
    # The phase of the ratio is unwrapped, as cph does in the bench.
    set responses [lmap omega $grid {stage_a $p $rf $omega}]
    set lowest [lindex $responses 0]
    set phase 0.0
    set previous 0.0
    set best -Inf
    foreach omega $grid response $responses {
        set ratio [benches::cdiv $response $lowest]
        set step [expr {[benches::carg $ratio] - $previous}]
        set step [expr {$step - 2 * acos(-1) * round($step / (2 * acos(-1)))}]
        set phase [expr {$phase + $step}]
        set previous [benches::carg $ratio]
        if {$phase > $best} {
            set best $phase
            set fit $ratio
            set fit_omega $omega
        }
    }
    lassign $fit a b
    if {$b <= 0} {
        error "no phase lead in stage A"
    }
    set tp [expr {($a - 1) / ($fit_omega * $b)}]
    set tz [expr {($b + $a * $fit_omega * $tp) / $fit_omega}]
    set magnitudes [lmap response $responses {benches::cabs $response}]
    set ideals [lmap omega $grid {
        expr {[benches::cabs $lowest] * hypot(1, $omega * $tz) / hypot(1, $omega * $tp)}
    }]
    lassign [peak $grid $magnitudes $ideals] excess frequency
    dict set result tz_ns [expr {$tz * 1e9}]
    dict set result tp_ns [expr {$tp * 1e9}]
    dict set result sha_peak_db $excess
    dict set result sha_peak_mhz $frequency
    return $result
}

# RUNS
proc loop_bench::parameters {case} {
    variable names
    return [benches::parameters [benches::case loop_standin_$case] $names]
}

proc loop_bench::hands {case} {
    variable hands
    if {![dict exists $hands $case]} {
        dict set hands $case [expected [parameters $case]]
    }
    return [dict get $hands $case]
}

proc loop_bench::hand {case name} {
    return [dict get [hands $case] $name]
}

# Output of the bench, or of a patched copy, on a stand-in; the bench itself
# runs once a case.
proc loop_bench::output {case {bench ""} {name ""}} {
    variable folder
    variable outputs
    set cell [csa_levels::read_file [benches::case loop_standin_$case]]
    if {$bench ne ""} {
        return [benches::run $folder ${case}_$name $cell $bench]
    }
    if {![dict exists $outputs $case]} {
        dict set outputs $case [benches::run $folder $case $cell [benches::bench loop]]
    }
    return [dict get $outputs $case]
}

# Tolerances of the figures against the hand values: 0.1 dB on the peaking,
# 5% on the frequency of a peak, just over one sweep step. A peak under
# 0.1 dB has no frequency worth comparing, so its frequency is left out on
# both sides.
proc loop_bench::compare {printed hand} {
    variable floor
    set floors [dict create csa_peak_db $floor sha_peak_db $floor]
    foreach loop {csa sha} {
        if {[dict get $hand ${loop}_peak_db] < $floor} {
            dict unset printed ${loop}_peak_mhz
            dict unset hand ${loop}_peak_mhz
        } else {
            dict set floors ${loop}_peak_mhz [expr {0.05 * [dict get $hand ${loop}_peak_mhz]}]
        }
    }
    set problems [benches::compare $printed [dict map {name value} $hand {list $value}] $floors]
    foreach name {csa_peak_db sha_peak_db} {
        if {[dict exists $printed $name]} {
            foreach text [dict get $printed $name] {
                if {[string is double -strict $text] && $text < 0} {
                    lappend problems "$name is negative"
                }
            }
        }
    }
    return $problems
}

proc loop_bench::check {case {bench ""} {name ""}} {
    return [compare [benches::figures [output $case $bench $name]] [hands $case]]
}

proc loop_bench::figure {case name} {
    set values [dict get [benches::figures [output $case]] $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# The bench with a planted bug of tests/faults applied by patch to a copy.
proc loop_bench::patched {fault} {
    variable folder
    set copy [file join $folder $fault]
    file delete -force $copy
    file mkdir [file join $copy benches]
    file copy [file join $benches::root benches loop.sp] [file join $copy benches loop.sp]
    exec patch -s -p1 -d $copy -i [file join $benches::root tests faults $fault.patch]
    return [csa_levels::read_file [file join $copy benches loop.sp]]
}

# STAND-INS AGAINST THE HAND CALCULATION
foreach case $loop_bench::cases {
    test loop_bench-standin-$case "loop bench figures of stand-in $case match the hand calculation" -body {
        loop_bench::check $case
    } -result {}
}

# THE STAND-INS BY HAND
# The phase margins that the stand-ins' first lines state, in degrees.
test loop_bench-hand-margins "the stand-ins have the phase margins that they state" -body {
    lmap case $loop_bench::cases {
        set p [loop_bench::parameters $case]
        list $case [expr {round([loop_bench::margin $p csa])}] [expr {round([loop_bench::margin $p sha])}]
    }
} -result {{flat 90 90} {csa_below 54 90} {csa_above 54 90} {sha_below 90 54} {sha_above 90 54} {csa_more 47 58} {sha_more 58 47} {sha_slow 90 88}}

test loop_bench-hand-flat "the flat stand-in peaks by under 0.05 dB in both loops" -body {
    list [expr {[loop_bench::hand flat csa_peak_db] < 0.05}] [expr {[loop_bench::hand flat sha_peak_db] < 0.05}]
} -result {1 1}

test loop_bench-hand-limits "the limit stand-ins lie within 0.1 dB of 1 dB, on the side that they are named for" -body {
    lmap {case name} {csa_below csa_peak_db csa_above csa_peak_db sha_below sha_peak_db sha_above sha_peak_db} {
        set value [loop_bench::hand $case $name]
        list [expr {$value > 1}] [expr {abs($value - 1) < 0.1}]
    }
} -result {{0 1} {1 1} {0 1} {1 1}}

test loop_bench-hand-order "the two loops peak by amounts 1 dB apart, in both orders" -body {
    lmap case {csa_more sha_more} {
        set difference [expr {[loop_bench::hand $case csa_peak_db] - [loop_bench::hand $case sha_peak_db]}]
        list [expr {$difference > 0 ? "csa" : "sha"}] [expr {abs($difference) > 1}]
    }
} -result {{csa 1} {sha 1}}

# Where the loop gain is high at the fitting points, the fits come within 1%
# of the elements: Cf, Rpz Cpz = Rf Cf and tau. The slow stage A of sha_slow
# is the exception, and its fit leaves a shelf of excess without any second
# pole.
test loop_bench-hand-fit "the fits by hand are within 1% of the elements except for the slow stage A" -body {
    lmap case $loop_bench::cases {
        set p [loop_bench::parameters $case]
        set hand [loop_bench::hands $case]
        list $case \
            [expr {abs([dict get $hand cf_ff] / ([dict get $p cf] * 1e15) - 1) < 0.01}] \
            [expr {abs([dict get $hand tz_ns] / ($loop_bench::rf_target * [dict get $p cf] * 1e9) - 1) < 0.01}] \
            [expr {abs([dict get $hand tp_ns] / ([dict get $p tau] * 1e9) - 1) < 0.01}]
    }
} -result {{flat 1 1 1} {csa_below 1 1 1} {csa_above 1 1 1} {sha_below 1 1 1} {sha_above 1 1 1} {csa_more 1 1 1} {sha_more 1 1 1} {sha_slow 1 0 0}}

# AGAINST THE TRUE IDEAL
# The row asks for the peaking above the ideal response, that of the
# networks around an ideal amplifier: Rf || Cf for the CSA, and for stage A
# tz = pz Rf Cf and tp = tau. The bench fits both from the response itself,
# which is the same where the loop gain is high at the fitting point.
proc loop_bench::true_peaks {p} {
    variable rf_target
    set rf $rf_target
    set cf [dict get $p cf]
    set tz [expr {[dict get $p pz] * $rf * $cf}]
    set tp [dict get $p tau]
    set gain [expr {4 * $cf * $tp / ([dict get $p csh] * $tz)}]
    set grid [grid]
    set csa [lmap omega $grid {benches::cabs [csa $p $rf $omega]}]
    set csa_ideal [lmap omega $grid {expr {$rf / hypot(1, $omega * $rf * $cf)}}]
    set stage_a [lmap omega $grid {benches::cabs [stage_a $p $rf $omega]}]
    set stage_a_ideal [lmap omega $grid {expr {$gain * hypot(1, $omega * $tz) / hypot(1, $omega * $tp)}}]
    return [list [lindex [peak $grid $csa $csa_ideal] 0] [lindex [peak $grid $stage_a $stage_a_ideal] 0]]
}

foreach case $loop_bench::cases {
    test loop_bench-true-ideal-$case "the bench's peaking of stand-in $case is within 0.1 dB of the peaking above the true ideal" -body {
        lassign [loop_bench::true_peaks [loop_bench::parameters $case]] csa sha
        set problems {}
        foreach {name value} [list csa_peak_db $csa sha_peak_db $sha] {
            set printed [loop_bench::figure $case $name]
            if {abs($printed - $value) > $loop_bench::floor} {
                lappend problems [format "%s is %s against %.4f" $name $printed $value]
            }
        }
        set problems
    } -result {}
}

# THE BENCH ON THE LIMITS
test loop_bench-limits "the bench prints the limit stand-ins' peaking on the same side of 1 dB as the hand" -body {
    lmap {case name} {csa_below csa_peak_db csa_above csa_peak_db sha_below sha_peak_db sha_above sha_peak_db} {
        expr {([loop_bench::figure $case $name] > 1) == ([loop_bench::hand $case $name] > 1)}
    }
} -result {1 1 1 1}

# WRONG FIGURES MUST FAIL
test loop_bench-swapped "the comparison fails the csa and sha figures swapped" -body {
    lmap case {csa_more sha_more} {
        set printed [benches::figures [loop_bench::output $case]]
        set csa [dict get $printed csa_peak_db]
        dict set printed csa_peak_db [dict get $printed sha_peak_db]
        dict set printed sha_peak_db $csa
        llength [loop_bench::compare $printed [loop_bench::hands $case]]
    }
} -result {2 2}

test loop_bench-doubled "the comparison fails a peaking figure twice or half its size in dB" -body {
    lmap {case name factor} {csa_below csa_peak_db 2 csa_above csa_peak_db 0.5 sha_below sha_peak_db 2 sha_above sha_peak_db 0.5} {
        set printed [benches::figures [loop_bench::output $case]]
        dict set printed $name [expr {[dict get $printed $name] * $factor}]
        llength [loop_bench::compare $printed [loop_bench::hands $case]]
    }
} -result {1 1 1 1}

test loop_bench-missing "a missing, doubled or garbled figure fails" -body {
    set hand [loop_bench::hands csa_more]
    set printed [dict map {name value} $hand {list $value}]
    set missing [dict remove $printed tz_ns]
    set doubled [dict replace $printed sha_peak_db [list 2 2]]
    set garbled [dict replace $printed csa_peak_db 2.0.1 cf_ff nan]
    list [loop_bench::compare $printed $hand] [loop_bench::compare $missing $hand] \
        [loop_bench::compare $doubled $hand] [loop_bench::compare $garbled $hand]
} -result {{} {{tz_ns missing}} {{sha_peak_db printed 2 times}} {{cf_ff is 'nan'} {csa_peak_db is '2.0.1'}}}

# BROKEN INPUTS MUST FAIL THE RUN
test loop_bench-no-csa-out "a stand-in without csa_out fails the run" -body {
    benches::outcome {loop_bench::check no_csa_out}
} -match glob -result {{run failed: *}}

test loop_bench-no-sha-out "a stand-in without sha_out fails the run" -body {
    benches::outcome {loop_bench::check no_sha_out}
} -match glob -result {{run failed: *}}

test loop_bench-no-lead "a stage A without phase lead stops the fit with an error" -body {
    loop_bench::output no_lead
} -returnCodes error -match glob -result {*Error: stage A shows no phase lead*}

# PLANTED BUGS MUST FAIL
# Each patch of tests/faults is applied to a copy of the bench, which runs
# on the stand-in named and must miss the hand calculation or fail its run.
foreach {fault case} {loop_sha_against_in sha_more loop_excess_magnitude flat loop_corner_hertz csa_below} {
    test loop_bench-fault-$fault "the bench with $fault fails on stand-in $case" -body {
        set bench [loop_bench::patched $fault]
        expr {[llength [benches::outcome {loop_bench::check $case $bench $fault}]] > 0}
    } -result 1
}

cleanupTests
