package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benches.tcl]

namespace eval pulse_bench {
    variable folder [file join $benches::root build test pulse_bench]
    variable rf_target 1e6
    variable detector 12e-12
    variable charges {10e-15 -10e-15 30e-15 -30e-15 60e-15 -60e-15}
    variable first 0.5e-6
    variable centre 0.55e-9
    variable supply 1.8
    variable names {a0 cf csh r0 v0 vs pz tau_plus tau_minus gb_plus gb_minus
        c2 c3 bump bump_x bump_w drift rdd idd_sq}
    # a hand value of 0 is met within 0.01 points or 20 uV
    variable floors {lin_err_plus30_pct 0.01 lin_err_plus60_pct 0.01
        lin_err_minus30_pct 0.01 lin_err_minus60_pct 0.01 lin_err_pct 0.01
        undershoot_pct 0.01}
    foreach index {0 1 2 3 4 5} {
        foreach name {base top low} {
            dict set floors $name$index 20e-6
        }
    }
    variable cases {ideal cubic_plus cubic_minus pz_high pz_low gain_low_plus gain_low_minus
        gain_high_plus gain_high_minus tpeak_low tpeak_high lin_high lin_bump
        undershoot_high_minus undershoot_high_plus idd_high drift rf_top_high span_low}
    variable outputs {}
    variable hands {}
}

# HAND CALCULATION
# With the gain a0 and the detector at IN, csa_out steps down by Q/Cfe and
# decays as exp(-b t), Cfe = Cf (1 + 1/a0) + Cdet/a0. The pole-zero network passes the charge
# 4 Q Cf/Cfe (s + a)/(s + b) into stage A, a = 1/(pz Rf Cf), and the CR and RC
# stages of time constant 1/c give
#   x(s) = K Q c (s + a) / ((s + b) (s + c)^2),   K = 4 gb Cf / (Cfe Csh1)
#   x(t) = K Q ((A1 + A2 t) exp(-c t) + B1 exp(-b t)).
# The pulse is taken as an impulse at its centre, which is good to 1e-5.
proc pulse_bench::shape {p rf sign} {
    variable detector
    set a0 [dict get $p a0]
    set cf [dict get $p cf]
    set effective [expr {$cf * (1 + 1 / $a0) + $detector / $a0}]
    set b [expr {(1 + 1 / $a0) / ($rf * $effective)}]
    set a [expr {1 / ([dict get $p pz] * $rf * $cf)}]
    set side [expr {$sign > 0 ? "plus" : "minus"}]
    set c [expr {1 / [dict get $p tau_$side]}]
    if {abs($b - $c) < 1e-3 * $c} {
        error "the CSA decay equals the shaping time"
    }
    set gain [expr {4 * [dict get $p gb_$side] * $cf / ($effective * [dict get $p csh])}]
    set tail [expr {$c * ($a - $b) / ($c - $b) ** 2}]
    return [list $gain [expr {-$tail}] [expr {$c * ($a - $c) / ($b - $c)}] $tail $b $c]
}

proc pulse_bench::spacing {rf} {
    return [expr {max(3e-6, 8 * $rf * 0.412e-12)}]
}

# The stand-in's parameters and each pulse as {centre charge K A1 A2 B1 b c}.
proc pulse_bench::model {p {rf ""}} {
    variable rf_target
    variable charges
    variable first
    variable centre
    if {$rf eq ""} {
        set rf $rf_target
    }
    if {[dict get $p pz] != 1 && ([dict get $p tau_plus] != [dict get $p tau_minus]
            || [dict get $p gb_plus] != [dict get $p gb_minus])} {
        error "a pole-zero tail crosses into the other sign's stages, so both must be equal"
    }
    set spacing [spacing $rf]
    set pulses {}
    set index 0
    foreach charge $charges {
        set time [expr {$first + $index * $spacing + $centre}]
        lappend pulses [list $time $charge {*}[shape $p $rf $charge]]
        incr index
    }
    set output [lmap name {c2 c3 bump bump_x bump_w drift} {dict get $p $name}]
    return [dict create parameters $p rf $rf spacing $spacing pulses $pulses output $output]
}

# Linear output x at time t, the sum of every pulse before t.
proc pulse_bench::linear {pulses t} {
    set x 0.0
    foreach pulse $pulses {
        lassign $pulse time charge gain a1 a2 b1 b c
        if {$t <= $time} {
            break
        }
        set u [expr {$t - $time}]
        set x [expr {$x + $charge * $gain * (($a1 + $a2 * $u) * exp(-$c * $u) + $b1 * exp(-$b * $u))}]
    }
    return $x
}

proc pulse_bench::differential {model t} {
    lassign [dict get $model output] c2 c3 bump bump_x bump_w drift
    set x [linear [dict get $model pulses] $t]
    set distance [expr {($x - $bump_x) / $bump_w}]
    return [expr {$x * (1 + $c2 * $x + $c3 * $x * $x + $bump * exp(-($distance * $distance))) + $drift * $t}]
}

# Time and value of the greatest (max) or least (min) differential output
# over [from, to]: the best point of a grid of step seconds, then a golden
# section between its neighbours.
proc pulse_bench::extreme {model kind from to step} {
    set sense [expr {$kind eq "max" ? 1.0 : -1.0}]
    set count [expr {int(ceil(($to - $from) / $step))}]
    set best $from
    set value -Inf
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {min($from + $i * $step, $to)}]
        set y [expr {$sense * [differential $model $t]}]
        if {$y > $value} {
            set value $y
            set best $t
        }
    }
    set low [expr {max($from, $best - $step)}]
    set high [expr {min($to, $best + $step)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set i 0} {$i < 60} {incr i} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {$sense * [differential $model $left] > $sense * [differential $model $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set t [expr {($low + $high) / 2}]
    set y [expr {$sense * [differential $model $t]}]
    if {$value > $y} {
        return [list $best [expr {$sense * $value}]]
    }
    return [list $t [expr {$sense * $y}]]
}

# The bench's measures of pulse index (0 to 5) by hand.
proc pulse_bench::pulse {model index} {
    variable first
    variable centre
    variable charges
    set spacing [dict get $model spacing]
    set start [expr {$first + $index * $spacing}]
    set finish [expr {$start + $spacing}]
    set sign [expr {[lindex $charges $index] > 0 ? 1 : -1}]
    set base [differential $model $start]
    lassign [extreme $model [expr {$sign > 0 ? "max" : "min"}] $start $finish 4e-9] peak top
    set half [expr {($base + $top) / 2}]
    set low $start
    set high $peak
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {$sign * ([differential $model $middle] - $half) < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [extreme $model [expr {$sign > 0 ? "min" : "max"}] $peak $finish 10e-9] - bottom
    set beyond [expr {max(0.0, $sign * ($base - $bottom))}]
    return [dict create base $base top $top half $high peak $peak low $bottom \
        amplitude [expr {$top - $base}] delay [expr {$peak - $start - $centre}] \
        undershoot [expr {100 * $beyond / abs($top - $base)}]]
}

# Mean current from VDD over the train: Rdd and idd_sq times the mean of the
# squared output, by Simpson's rule in steps of 0.5 ns.
proc pulse_bench::current {model} {
    variable first
    variable supply
    set p [dict get $model parameters]
    set rest [expr {$supply / [dict get $p rdd]}]
    if {[dict get $p idd_sq] == 0} {
        return $rest
    }
    set span [expr {6 * [dict get $model spacing]}]
    set count [expr {2 * int(ceil($span / 1e-9))}]
    set step [expr {$span / $count}]
    set sum 0.0
    for {set i 0} {$i <= $count} {incr i} {
        set weight [expr {$i == 0 || $i == $count ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * [differential $model [expr {$first + $i * $step}]] ** 2}]
    }
    return [expr {$rest + [dict get $p idd_sq] * $sum * $step / 3 / $span}]
}

proc pulse_bench::farther {first second middle} {
    return [expr {abs($second - $middle) > abs($first - $middle) ? $second : $first}]
}

# Every figure that the bench prints, by hand.
proc pulse_bench::expected {p {rf ""}} {
    variable charges
    set model [model $p $rf]
    set rf [dict get $model rf]
    set result [dict create biasdecay_v [expr {[dict get $p v0] - [dict get $p vs] * log($rf / [dict get $p r0])}]]
    set gains {}
    set undershoot 0.0
    foreach index {0 1 2 3 4 5} charge $charges {
        set measures [pulse $model $index]
        foreach name {base top half peak low} {
            dict set result $name$index [dict get $measures $name]
        }
        lappend gains [expr {1e-12 * [dict get $measures amplitude] / $charge}]
        lappend delays [expr {1e9 * [dict get $measures delay]}]
        set undershoot [expr {max($undershoot, [dict get $measures undershoot])}]
    }
    lassign $gains plus10 minus10 plus30 minus30 plus60 minus60
    dict set result gain_plus_mv_fc $plus10
    dict set result gain_minus_mv_fc $minus10
    dict set result gain_mv_fc [farther $plus10 $minus10 12.5]
    dict set result tpeak_plus_ns [lindex $delays 0]
    dict set result tpeak_minus_ns [lindex $delays 1]
    dict set result tpeak_ns [farther [lindex $delays 0] [lindex $delays 1] 120]
    set errors {}
    foreach {name gain reference} [list plus30 $plus30 $plus10 plus60 $plus60 $plus10 \
            minus30 $minus30 $minus10 minus60 $minus60 $minus10] {
        set error [expr {100 * ($gain / $reference - 1)}]
        dict set result lin_err_${name}_pct $error
        lappend errors [expr {abs($error)}]
    }
    dict set result lin_err_pct [tcl::mathfunc::max {*}$errors]
    dict set result undershoot_pct $undershoot
    set current [current $model]
    dict set result supply [expr {-$current}]
    dict set result idd_ma [expr {1e3 * $current}]
    return [dict map {name value} $result {list $value}]
}

# RUNS
proc pulse_bench::parameters {case} {
    variable names
    return [benches::parameters [benches::case pasa_standin_$case] $names]
}

# Output of the bench on a stand-in; the unpatched bench at the default
# rf_target runs once a case.
proc pulse_bench::output {case {bench ""} {values {}}} {
    variable folder
    variable outputs
    set cell [csa_levels::read_file [benches::case pasa_standin_$case]]
    if {$bench ne "" || [llength $values]} {
        set name $case
        if {$bench eq ""} {
            set bench [benches::bench pulse]
        } else {
            append name _patched
        }
        dict for {parameter value} $values {
            append name _$parameter$value
        }
        return [benches::run $folder $name $cell $bench $values]
    }
    if {![dict exists $outputs $case]} {
        dict set outputs $case [benches::run $folder $case $cell [benches::bench pulse]]
    }
    return [dict get $outputs $case]
}

# The figures that a row bounds by a lone max must not be negative, because
# signoff fails a figure that meets its max only by its sign.
proc pulse_bench::negative {printed} {
    set problems {}
    foreach name {lin_err_pct undershoot_pct idd_ma} {
        if {![dict exists $printed $name]} {
            continue
        }
        foreach text [dict get $printed $name] {
            if {[string is double -strict $text] && $text < 0} {
                lappend problems "$name is negative"
            }
        }
    }
    return $problems
}

# Problems of the printed figures of a case against the hand calculation.
proc pulse_bench::check {case {bench ""}} {
    variable floors
    set printed [benches::figures [output $case $bench]]
    return [concat [benches::compare $printed [hands $case] $floors] [negative $printed]]
}

proc pulse_bench::figure {case name} {
    set values [dict get [benches::figures [output $case]] $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# Hand figures of a case, worked out once.
proc pulse_bench::hands {case} {
    variable hands
    if {![dict exists $hands $case]} {
        dict set hands $case [expected [parameters $case]]
    }
    return [dict get $hands $case]
}

proc pulse_bench::hand {case name} {
    return [lindex [dict get [hands $case] $name] 0]
}

proc pulse_bench::patched {old new} {
    return [benches::patch [benches::bench pulse] $old $new]
}

# STAND-INS AGAINST THE HAND CALCULATION
foreach case $pulse_bench::cases {
    test pulse_bench-standin-$case "pulse bench figures of stand-in $case match the hand calculation" -body {
        pulse_bench::check $case
    } -result {}
}

# The ends of the Mf range, where the spacing and the pole-zero tail change.
foreach rf {300e3 2.3e6} {
    test pulse_bench-standin-pz_high-$rf "pulse bench figures of stand-in pz_high at rf_target $rf match the hand calculation" -body {
        set printed [benches::figures [pulse_bench::output pz_high "" [list rf_target $rf]]]
        benches::compare $printed [pulse_bench::expected [pulse_bench::parameters pz_high] $rf] $pulse_bench::floors
    } -result {}
}

test pulse_bench-peaking-resolution "the peaking time is within 0.2 ns of the hand value on every stand-in" -body {
    set problems {}
    foreach case $pulse_bench::cases {
        foreach name {tpeak_plus_ns tpeak_minus_ns} {
            set miss [expr {[pulse_bench::figure $case $name] - [pulse_bench::hand $case $name]}]
            if {abs($miss) > 0.2} {
                lappend problems [format "%s %s off by %.3f ns" $case $name $miss]
            }
        }
    }
    set problems
} -result {}

# LIMITS
# Each limit stand-in lies just past its row's limit by hand, and the bench
# prints a figure on the same side.
proc pulse_bench::past {case name relation limit} {
    set hand [hand $case $name]
    set printed [figure $case $name]
    return [expr "\$hand $relation \$limit && \$printed $relation \$limit"]
}

test pulse_bench-limits "the limit stand-ins print figures just past the rows' limits" -body {
    list [pulse_bench::past gain_low_plus gain_mv_fc < 10] \
        [pulse_bench::past gain_low_minus gain_mv_fc < 10] \
        [pulse_bench::past gain_high_plus gain_mv_fc > 15] \
        [pulse_bench::past gain_high_minus gain_mv_fc > 15] \
        [pulse_bench::past tpeak_low tpeak_ns < 102] \
        [pulse_bench::past tpeak_high tpeak_ns > 138] \
        [pulse_bench::past lin_high lin_err_pct > 5] \
        [pulse_bench::past undershoot_high_minus undershoot_pct > 3] \
        [pulse_bench::past undershoot_high_plus undershoot_pct > 3] \
        [pulse_bench::past idd_high idd_ma > 1]
} -result {1 1 1 1 1 1 1 1 1 1}

test pulse_bench-limits-near "the limit stand-ins are within 2% of their limits by hand" -body {
    set far {}
    foreach {case name limit} {gain_low_plus gain_mv_fc 10 gain_low_minus gain_mv_fc 10
            gain_high_plus gain_mv_fc 15 gain_high_minus gain_mv_fc 15 tpeak_low tpeak_ns 102
            tpeak_high tpeak_ns 138 lin_high lin_err_pct 5 undershoot_high_minus undershoot_pct 3
            undershoot_high_plus undershoot_pct 3 idd_high idd_ma 1} {
        if {abs([pulse_bench::hand $case $name] / $limit - 1) > 0.02} {
            lappend far $case
        }
    }
    set far
} -result {}

test pulse_bench-ideal-inside "the ideal stand-in meets every row by hand" -body {
    set hand [pulse_bench::hands ideal]
    set gain [lindex [dict get $hand gain_mv_fc] 0]
    set tpeak [lindex [dict get $hand tpeak_ns] 0]
    list [expr {abs($gain - 12.5) < 0.01}] [expr {abs($tpeak - 120) < 0.01}] \
        [expr {[lindex [dict get $hand lin_err_pct] 0] < 1e-3}] \
        [expr {[lindex [dict get $hand undershoot_pct] 0] == 0}]
} -result {1 1 1 1}

# WORST OF SEVERAL, IN BOTH ORDERS
# Where a figure is the worst of several values, the worst sits at a
# different value in different stand-ins, and the second worst is more than
# 2% away from it.
test pulse_bench-hand-gain-order "the gain farther from 12.5 mV/fC is the positive sign in one stand-in and the negative in another" -body {
    lmap case {gain_low_plus gain_low_minus gain_high_plus gain_high_minus} {
        set hand [pulse_bench::hands $case]
        set plus [lindex [dict get $hand gain_plus_mv_fc] 0]
        set minus [lindex [dict get $hand gain_minus_mv_fc] 0]
        list [expr {abs($plus - 12.5) > abs($minus - 12.5) ? "plus" : "minus"}] \
            [expr {abs($plus / $minus - 1) > 0.1}]
    }
} -result {{plus 1} {minus 1} {plus 1} {minus 1}}

test pulse_bench-hand-tpeak-order "the peaking time farther from 120 ns is the positive sign in one stand-in and the negative in another" -body {
    lmap case {tpeak_low tpeak_high} {
        set hand [pulse_bench::hands $case]
        set plus [lindex [dict get $hand tpeak_plus_ns] 0]
        set minus [lindex [dict get $hand tpeak_minus_ns] 0]
        list [expr {abs($plus - 120) > abs($minus - 120) ? "plus" : "minus"}] \
            [expr {abs($plus / $minus - 1) > 0.05}]
    }
} -result {{plus 1} {minus 1}}

test pulse_bench-hand-lin-order "the largest gain error sits at each of the four charges in one stand-in" -body {
    lmap case {cubic_plus cubic_minus lin_bump lin_high} {
        set names {lin_err_plus30_pct lin_err_plus60_pct lin_err_minus30_pct lin_err_minus60_pct}
        set hand [pulse_bench::hands $case]
        set magnitudes [lmap name $names {expr {abs([lindex [dict get $hand $name] 0])}}]
        set order [lsort -real -decreasing -indices $magnitudes]
        list [lindex $names [lindex $order 0]] \
            [expr {[lindex $magnitudes [lindex $order 1]] < 0.98 * [lindex $magnitudes [lindex $order 0]]}]
    }
} -result {{lin_err_plus60_pct 1} {lin_err_minus60_pct 1} {lin_err_plus30_pct 1} {lin_err_minus30_pct 1}}

test pulse_bench-hand-undershoot-order "the deepest undershoot is a negative pulse in one stand-in and a positive one in another" -body {
    lmap case {undershoot_high_minus undershoot_high_plus} {
        set model [pulse_bench::model [pulse_bench::parameters $case]]
        set values [lmap index {0 1 2 3 4 5} {dict get [pulse_bench::pulse $model $index] undershoot}]
        set order [lsort -real -decreasing -indices $values]
        list [lindex {+10 -10 +30 -30 +60 -60} [lindex $order 0]] \
            [expr {[lindex $values [lindex $order 1]] < 0.98 * [lindex $values [lindex $order 0]]}]
    }
} -result {{-60 1} {+60 1}}

# PATCHED MEASURES MUST FAIL
# Each patched copy of the bench runs on the stand-in named, and its figures
# must miss the hand calculation.
set pulse_bench::patches {
    gain-sign ideal
        {let gain = 1e-12 * amplitude / charge}
        {let gain = 1e-12 * amplitude / abs(charge)}
    top-max-for-min ideal
        {    meas tran top$&k min vd from=$&start to=$&finish}
        {    meas tran top$&k max vd from=$&start to=$&finish}
    half-wrong-edge ideal
        {    meas tran half$&k when vd=$&half rise=1 from=$&start}
        {    meas tran half$&k when vd=$&half fall=1 from=$&start}
    peak-wrong-edge pz_high
        {    meas tran peak$&k when slope=0 fall=1 from=$&leading}
        {    meas tran peak$&k when slope=0 rise=1 from=$&leading}
    gain-nearer gain_low_plus
        {if abs(gain_minus - 12.5) gt abs(gain_plus - 12.5)}
        {if abs(gain_minus - 12.5) lt abs(gain_plus - 12.5)}
    gain-greatest gain_low_minus
        {if abs(gain_minus - 12.5) gt abs(gain_plus - 12.5)}
        {if gain_minus gt gain_plus}
    gain-least gain_high_minus
        {if abs(gain_minus - 12.5) gt abs(gain_plus - 12.5)}
        {if gain_minus lt gain_plus}
    tpeak-nearer tpeak_low
        {if abs(tpeak_minus - 120) gt abs(tpeak_plus - 120)}
        {if abs(tpeak_minus - 120) lt abs(tpeak_plus - 120)}
    tpeak-greatest tpeak_low
        {if abs(tpeak_minus - 120) gt abs(tpeak_plus - 120)}
        {if tpeak_minus gt tpeak_plus}
    tpeak-least tpeak_high
        {if abs(tpeak_minus - 120) gt abs(tpeak_plus - 120)}
        {if tpeak_minus lt tpeak_plus}
    lin-least cubic_plus
        {let lin_worst = vecmax(abs(lin_all))}
        {let lin_worst = vecmin(abs(lin_all))}
    lin-signed cubic_plus
        {let lin_worst = vecmax(abs(lin_all))}
        {let lin_worst = vecmax(lin_all)}
    lin-60-only lin_bump
        {let lin_all[0] = lin_plus30}
        {let lin_all[0] = lin_plus60}
    lin-other-reference cubic_minus
        {let lin_minus60 = 100 * (gain[5] / gain[1] - 1)}
        {let lin_minus60 = 100 * (gain[5] / gain[0] - 1)}
    undershoot-least undershoot_high_minus
        {let undershoot_worst = vecmax(undershoot)}
        {let undershoot_worst = vecmin(undershoot)}
    undershoot-sign pz_high
        {  let beyond = sign * (baseline - low$&k)}
        {  let beyond = -sign * (baseline - low$&k)}
    undershoot-max-for-min undershoot_high_plus
        {    meas tran low$&k min vd from=$&peak to=$&finish}
        {    meas tran low$&k max vd from=$&peak to=$&finish}
    undershoot-overshoot pz_low
        {  let beyond = sign * (baseline - low$&k)}
        {  let beyond = -sign * (baseline - low$&k)}
    undershoot-unclamped pz_low
        {    let beyond = 0}
        {    let beyond = beyond}
    undershoot-unclamped-ideal ideal
        {    let beyond = 0}
        {    let beyond = beyond}
    baseline-window-end drift
        {  meas tran base$&k find vd at=$&start}
        {  meas tran base$&k find vd at=$&finish}
    baseline-first-pulse drift
        {  meas tran base$&k find vd at=$&start}
        {  meas tran base$&k find vd at=$&tfirst}
    idd-sign ideal
        {let idd = -1e3 * supply}
        {let idd = 1e3 * supply}
    idd-rest idd_high
        {meas tran supply avg i(vdd) from=$&tfirst to=$&tstop}
        {meas tran supply find i(vdd) at=$&tfirst}
}

foreach {name case old new} $pulse_bench::patches {
    test pulse_bench-patch-$name "the bench patched ($name) fails on stand-in $case" -body {
        set bench [pulse_bench::patched $old $new]
        expr {[llength [benches::outcome {pulse_bench::check $case $bench}]] > 0}
    } -result 1
}

# SEARCH OUT OF REACH
# Rf of the ideal stand-in is 35.7 kOhm at BIASDECAY = VDD.
test pulse_bench-search-fails "a target below the reach of Mf fails the run" -body {
    pulse_bench::output ideal "" {rf_target 10e3}
} -returnCodes error -match glob -result {*Error: no BIASDECAY within 0.1% of rf_target 10000*}

# BROKEN OUTPUT MUST FAIL
test pulse_bench-missing "a missing figure fails" -body {
    benches::compare {gain_mv_fc 12.5} {gain_mv_fc 12.5 tpeak_ns 120}
} -result {{tpeak_ns missing}}

test pulse_bench-twice "a figure printed twice fails" -body {
    benches::compare {gain_mv_fc {12.5 12.5}} {gain_mv_fc 12.5}
} -result {{gain_mv_fc printed 2 times}}

test pulse_bench-garbled "a garbled or nan figure fails" -body {
    benches::compare {gain_mv_fc 12.5.1 tpeak_ns nan idd_ma -inf} {gain_mv_fc 12.5 tpeak_ns 120 idd_ma 0.7}
} -result {{gain_mv_fc is '12.5.1'} {tpeak_ns is 'nan'} {idd_ma is '-inf'}}

test pulse_bench-unexpected "a figure that is not expected fails" -body {
    benches::compare {gain_mv_fc 12.5 gain_db 22} {gain_mv_fc 12.5}
} -result {{gain_db printed but not expected}}

test pulse_bench-tolerance "a figure 2.5% off fails and 1.5% off passes" -body {
    list [benches::compare {tpeak_ns 123} {tpeak_ns 120}] [benches::compare {tpeak_ns 121.8} {tpeak_ns 120}]
} -result {{{tpeak_ns is 123 against 120}} {}}

test pulse_bench-floor "a hand value of 0 is met within its floor only" -body {
    list [benches::compare {undershoot_pct 0.005} {undershoot_pct 0} {undershoot_pct 0.01}] \
        [benches::compare {undershoot_pct 0.02} {undershoot_pct 0} {undershoot_pct 0.01}]
} -result {{} {{undershoot_pct is 0.02 against 0}}}

test pulse_bench-negative "a negative figure under a lone max fails although it is within its floor" -body {
    set printed [benches::figures "undershoot_pct = -0.005\nlin_err_pct = 0.002\nidd_ma = -0.7\n"]
    list [benches::compare $printed {undershoot_pct 0 lin_err_pct 0 idd_ma -0.7} {undershoot_pct 0.01 lin_err_pct 0.01}] \
        [pulse_bench::negative $printed]
} -result {{} {{undershoot_pct is negative} {idd_ma is negative}}}

cleanupTests
