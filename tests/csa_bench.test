package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benches.tcl]

namespace eval csa_bench {
    variable root $csa_levels::root
    variable folder [file join $root build test csa_bench]
    variable rf_target 1e6
    variable detector 12e-12
    # kit card of cap_mim_m3_1: 2 fF/um2 on a side grown by 0.15 um
    variable cf_reference [expr {2 * 2e-15 * (10 + 0.15) ** 2}]
    variable charge 10e-15
    variable sample1 100e-9
    variable sample2 200e-9
    variable pulse_centre 0.55e-9
    variable rest 0.6
    variable vdd 1.8
    variable agreement 0.3  ;# points between the figure and a second method
}

# Parameters of a stand-in, read from its .param lines.
proc csa_bench::parameters {path} {
    return [benches::parameters $path {a0 fu fp2 cf kminus kplus r0 v0 vs twopi}]
}

# COMPLEX ARITHMETIC
proc csa_bench::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc csa_bench::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc csa_bench::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# HAND CALCULATION
# With A(s) = a0 / ((1 + s/w1)(1 + s/wp2)) and Yf = 1/Rf + s Cf, node IN
# gives Vloop / I = -1 / D(s), D = Yf (1 + 1/A) + s Cd / A. A resistor of
# conductance leak from OUT, which is gain times Vloop, to IN adds
# leak (gain + 1/A). s is complex.
proc csa_bench::denominator {p rf s {leak 0} {gain 1}} {
    variable detector
    set w1 [expr {2 * acos(-1) * [dict get $p fu] / [dict get $p a0]}]
    set wp2 [expr {2 * acos(-1) * [dict get $p fp2]}]
    set inverse_gain [cmul [list [expr {1 + [lindex $s 0] / $w1}] [expr {[lindex $s 1] / $w1}]] \
        [list [expr {(1 + [lindex $s 0] / $wp2) / [dict get $p a0]}] [expr {[lindex $s 1] / $wp2 / [dict get $p a0]}]]]
    set feedback [list [expr {1 / $rf + [lindex $s 0] * [dict get $p cf]}] [expr {[lindex $s 1] * [dict get $p cf]}]]
    set detector_admittance [list [expr {[lindex $s 0] * $detector}] [expr {[lindex $s 1] * $detector}]]
    set leak_term [cmul [list $leak 0] [cadd [list $gain 0] $inverse_gain]]
    return [cadd [cadd [cmul $feedback [cadd {1 0} $inverse_gain]] [cmul $detector_admittance $inverse_gain]] $leak_term]
}

# Slow real pole of the loop and dD/ds there, by Newton from -1/(R Cf)
proc csa_bench::slow_pole {p rf {leak 0} {gain 1}} {
    set s [expr {-(1.0 / $rf + $leak * $gain) / [dict get $p cf]}]
    for {set step 0} {$step < 50} {incr step} {
        set h [expr {abs($s) * 1e-6}]
        set value [lindex [denominator $p $rf [list $s 0] $leak $gain] 0]
        set slope [expr {([lindex [denominator $p $rf [list [expr {$s + $h}] 0] $leak $gain] 0] \
            - [lindex [denominator $p $rf [list [expr {$s - $h}] 0] $leak $gain] 0]) / (2 * $h)}]
        set next [expr {$s - $value / $slope}]
        if {abs($next - $s) < 1e-12 * abs($s)} {
            return [list $next $slope]
        }
        set s $next
    }
    error "no slow pole"
}

proc csa_bench::expected {p} {
    variable rf_target
    variable cf_reference
    variable charge
    variable sample1
    variable sample2
    variable pulse_centre
    variable rest
    variable vdd
    set a0 [dict get $p a0]
    set average [expr {([dict get $p kplus] + [dict get $p kminus]) / 2}]
    # the search sets V(OUT,IN) per unit current, Rf (k a0 + 1) / (a0 + 1)
    set scale [expr {($average * $a0 + 1) / ($a0 + 1)}]
    set rf [expr {$rf_target / $scale}]
    set result [dict create]
    dict set result biasdecay_v [expr {[dict get $p v0] - [dict get $p vs] * log($rf / [dict get $p r0])}]
    set rf_top [expr {[dict get $p r0] * exp(-($vdd - [dict get $p v0]) / [dict get $p vs])}]
    dict set result rf_top_kohm [expr {$rf_top * $scale / 1e3}]
    dict set result cf_ff [expr {$cf_reference * 1e15}]

    # charge: BIASDECAY at 0 leaves Rf at r0 exp(v0 / vs), with the ideal
    # rf_target from OUT to IN. Once the loop has settled, Vloop =
    # -Q exp(p t) / D'(p). The whole response integrates to -Q / D(0), so
    # v + (1/tau) times its integral to t1 is -p Q / D(0) once the fast poles
    # have died away.
    set rf_off [expr {[dict get $p r0] * exp([dict get $p v0] / [dict get $p vs])}]
    set conductance [expr {1.0 / $rf_target}]
    foreach {sign gain name} [list 1 [dict get $p kminus] plus -1 [dict get $p kplus] minus] {
        lassign [slow_pole $p $rf_off $conductance $gain] pole slope
        set dc [expr {1.0 / [lindex [denominator $p $rf_off {0 0} $conductance $gain] 0]}]
        set step [expr {-$sign * $charge * $gain / $slope}]
        set whole [expr {-$sign * $charge * $gain * $dc}]
        dict set result base_$name $rest
        dict set result y1_$name [expr {$rest + $step * exp($pole * $sample1)}]
        dict set result y2_$name [expr {$rest + $step * exp($pole * $sample2)}]
        dict set result area_$name [expr {$rest * ($sample1 + $pulse_centre) + $whole \
            + $step * exp($pole * $sample1) / $pole}]
        dict set result gain_err_${name}_pct [expr {100 * (-$pole * $gain * $dc * $cf_reference - 1)}]
    }
    set plus [dict get $result gain_err_plus_pct]
    set minus [dict get $result gain_err_minus_pct]
    dict set result gain_err_pct [expr {abs($minus) > abs($plus) ? $minus : $plus}]

    # peaking on the bench's grid, 50 points a decade from 1 Hz to 1 GHz,
    # with the channel charge of a stand-in that has one at rest across Cf
    set ac $p
    if {[dict exists $p ct]} {
        dict set ac cf [expr {[dict get $p cf] - [dict get $p ct]}]
    }
    set reference {}
    set peak -1e9
    for {set k 0} {$k <= 450} {incr k} {
        set omega [expr {2 * acos(-1) * 10 ** ($k / 50.0)}]
        set response [expr {$average / [cabs [denominator $ac $rf [list 0 $omega]]]}]
        if {$reference eq ""} {
            set reference $response
        }
        set ideal [expr {$reference / sqrt(1 + ($omega * $reference * $cf_reference) ** 2)}]
        set excess [expr {20 * log10($response / $ideal)}]
        if {$k == 0} {
            set lowest $excess
        }
        set peak [expr {max($peak, $excess - $lowest)}]
    }
    dict set result peak_db $peak
    return $result
}

# DECK AND RUN
# The deck is built as signoff builds it: kit models of the corner, the
# cell, then the bench with its includes inlined and without its title.
proc csa_bench::deck {cell bench {rf_target ""}} {
    if {$rf_target eq ""} {
        set rf_target $csa_bench::rf_target
    }
    return [benches::deck $cell $bench [list rf_target $rf_target]]
}

proc csa_bench::run {name cell bench {rf_target ""}} {
    variable folder
    return [csa_levels::simulate [file join $folder $name.sp] [deck $cell $bench $rf_target]]
}

proc csa_bench::bench {} {
    variable root
    return [csa_levels::read_file [file join $root benches csa.sp]]
}

proc csa_bench::patch {bench old new} {
    return [benches::patch $bench $old $new]
}

proc csa_bench::figures {output} {
    return [benches::figures $output]
}

# Problems of the printed figures against the hand calculation, each figure
# printed once
proc csa_bench::compare {printed expected} {
    set once {}
    dict for {name value} $expected {
        dict set once $name [list $value]
    }
    return [benches::compare $printed $once]
}

proc csa_bench::check {case {bench ""}} {
    variable root
    if {$bench eq ""} {
        set bench [bench]
    }
    set path [file join $root tests cases csa_standin_$case.spice]
    set output [run $case [csa_levels::read_file $path] $bench]
    return [compare [figures $output] [expected [parameters $path]]]
}

# STAND-INS AGAINST THE HAND CALCULATION
foreach case {asym_plus_worse asym_minus_worse gain_low gain_high peaking slow_rise channel} {
    test csa_bench-standin-$case "bench figures of stand-in $case match the hand calculation" -body {
        csa_bench::check $case
    } -result {}
}

test csa_bench-hand-order "the hand calculation prints the farther gain error in both orders" -body {
    set first [csa_bench::expected [csa_bench::parameters [file join $csa_bench::root tests cases csa_standin_asym_plus_worse.spice]]]
    set second [csa_bench::expected [csa_bench::parameters [file join $csa_bench::root tests cases csa_standin_asym_minus_worse.spice]]]
    list [format %.1f [dict get $first gain_err_pct]] [format %.1f [dict get $second gain_err_pct]]
} -result {-3.0 -3.0}

test csa_bench-hand-limits "the limit stand-ins lie just past the rows' limits" -body {
    set result {}
    foreach case {gain_low gain_high} {
        lappend result [format %.1f [dict get [csa_bench::expected [csa_bench::parameters \
            [file join $csa_bench::root tests cases csa_standin_$case.spice]]] gain_err_pct]]
    }
    set peak [dict get [csa_bench::expected [csa_bench::parameters \
        [file join $csa_bench::root tests cases csa_standin_peaking.spice]]] peak_db]
    lappend result [expr {$peak > 1 && $peak < 1.1}]
} -result {-5.1 5.1 1}

# PATCHED MEASURES MUST FAIL
# Each patched copy must miss the hand calculation in a gain figure, not
# only in a raw value.
proc csa_bench::gain_missed {problems} {
    return [expr {[lsearch -glob $problems gain_err_*] >= 0}]
}

test csa_bench-patch-sign "a flipped sign of the positive charge fails" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {let err_plus = 100 * (step_plus * cf / (-qpulse) - 1)} \
        {let err_plus = 100 * (step_plus * cf / qpulse - 1)}]
    csa_bench::gain_missed [csa_bench::check asym_plus_worse $bench]
} -result 1

test csa_bench-patch-smaller "taking the smaller gain error fails" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {if abs(err_minus) gt abs(err_plus)} \
        {if abs(err_minus) lt abs(err_plus)}]
    csa_bench::gain_missed [csa_bench::check asym_plus_worse $bench]
} -result 1

test csa_bench-patch-greatest "taking the greatest gain error instead of the farthest fails" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {if abs(err_minus) gt abs(err_plus)} \
        {if err_minus gt err_plus}]
    csa_bench::gain_missed [csa_bench::check asym_plus_worse $bench]
} -result 1

test csa_bench-patch-least "taking the least gain error instead of the farthest fails" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {if abs(err_minus) gt abs(err_plus)} \
        {if err_minus lt err_plus}]
    csa_bench::gain_missed [csa_bench::check gain_high $bench]
} -result 1

test csa_bench-patch-extrapolated "the decay alone extrapolated back to the pulse fails on a 10 ns rise" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {let step_plus = a1 + (area_plus - base_plus * (t1 - tpulse)) / tau} \
        {let step_plus = a1 * (a1 / a2)^(sample1 / (sample2 - sample1))}]
    csa_bench::gain_missed [csa_bench::check slow_rise $bench]
} -result 1

test csa_bench-patch-integral-sign "the integral of the decay with the wrong sign fails" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {let step_minus = a1 + (area_minus - base_minus * (t1 - tpulse)) / tau} \
        {let step_minus = a1 - (area_minus - base_minus * (t1 - tpulse)) / tau}]
    csa_bench::gain_missed [csa_bench::check slow_rise $bench]
} -result 1

test csa_bench-patch-early "the first sample 20 ns after the pulse fails on a 10 ns rise" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {let t1 = tpulse + 0.55n + sample1} \
        {let t1 = tpulse + 0.55n + 20n}]
    csa_bench::gain_missed [csa_bench::check slow_rise $bench]
} -result 1

test csa_bench-patch-edge "the base read at the end of the pulse fails on a 10 ns rise" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {meas tran base_minus find v(out) at=$&tpulse} \
        {meas tran base_minus find v(out) at=1.0011u}]
    csa_bench::gain_missed [csa_bench::check slow_rise $bench]
} -result 1

test csa_bench-patch-mf-on "the step read with the channel charge of Mf left on fails" -body {
    set bench [csa_bench::patch [csa_bench::bench] {alter vbiasdecay dc = 0} {}]
    csa_bench::gain_missed [csa_bench::check channel $bench]
} -result 1

test csa_bench-patch-min "the least excess in place of the largest fails" -body {
    set bench [csa_bench::patch [csa_bench::bench] \
        {let peak = vecmax(excess)} \
        {let peak = vecmin(excess)}]
    expr {[llength [csa_bench::check peaking $bench]] > 0}
} -result 1

# SEARCH OUT OF REACH
# The stand-ins' Rf is 35 kOhm at BIASDECAY = VDD, so 10 kOhm cannot be found.
test csa_bench-search-fails "a target below the reach of Mf fails the run" -body {
    set path [file join $csa_bench::root tests cases csa_standin_peaking.spice]
    csa_bench::run unreachable [csa_levels::read_file $path] [csa_bench::bench] 10e3
} -returnCodes error -match glob -result {*Error: no BIASDECAY within 0.1% of rf_target 10000*}

# BROKEN OUTPUT MUST FAIL
test csa_bench-missing "a missing figure fails" -body {
    csa_bench::compare [dict create peak_db 1.0] [dict create peak_db 1.0 gain_err_pct -3.0]
} -result {{gain_err_pct missing}}

test csa_bench-garbled "a garbled figure fails" -body {
    csa_bench::compare [dict create peak_db 1.0.3 gain_err_pct nan] [dict create peak_db 1.0 gain_err_pct -3.0]
} -result {{peak_db is '1.0.3'} {gain_err_pct is 'nan'}}

test csa_bench-twice "a figure printed twice fails" -body {
    csa_bench::compare [dict create peak_db {1.0 1.0}] [dict create peak_db 1.0]
} -result {{peak_db printed 2 times}}

test csa_bench-tolerance "a figure 2.5% off fails and 1.5% off passes" -body {
    list [llength [csa_bench::compare [dict create gain_err_pct -3.075] [dict create gain_err_pct -3.0]]] \
        [llength [csa_bench::compare [dict create gain_err_pct -3.045] [dict create gain_err_pct -3.0]]]
} -result {1 0}

test csa_bench-parse "figures are read from name = value lines only" -body {
    csa_bench::figures "Doing analysis at TEMP = 27.0\npeak_db = 1.05\nbase_plus           =  6.0e-01\n"
} -result {peak_db 1.05 base_plus 6.0e-01}

# SECOND METHODS ON THE CSA SCHEMATIC
# At tt, each sign of the figure must lie within 0.3 points of the charge
# that the pole-zero load passes on with Mf on, at 300 kOhm, and of the step
# read 1 us after the pulse with Mf at BIASDECAY = 0.6 V and 1 G across it,
# at 2.3 MOhm. The step with Mf off holds the loop's error at DC, which the
# decay through 300 kOhm is too fast to see.

# The one value printed under name, which must be a finite number
proc csa_bench::value {output name} {
    set values {}
    dict for {found printed} [figures $output] {
        if {$found eq $name} {
            set values $printed
        }
    }
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    set text [lindex $values 0]
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$name is '$text'"
    }
    return $text
}

# Problems of the figure's two signs against a second method's
proc csa_bench::agree {figure second method} {
    variable agreement
    set problems {}
    foreach sign {plus minus} {
        set first [value $figure gain_err_${sign}_pct]
        set other [value $second ${method}_err_${sign}_pct]
        if {abs($first - $other) > $agreement} {
            lappend problems [format "%s: %.3f against %.3f" $sign $first $other]
        }
    }
    return $problems
}

proc csa_bench::schematic {name deck {rf_target ""}} {
    variable root
    set cell [csa_levels::read_file [file join $root cells csa.spice]]
    return [run $name $cell [csa_levels::read_file [file join $root $deck]] $rf_target]
}

test csa_bench-second-pz "the figure agrees with the charge that the pole-zero load passes on at 300 kOhm" -body {
    csa_bench::agree [csa_bench::schematic schematic_fast benches/csa.sp 300e3] \
        [csa_bench::schematic schematic_pz tests/cases/csa_gain_pz.sp 300e3] pz
} -result {}

test csa_bench-second-direct "the figure agrees with the step read 1 us after the pulse at 2.3 MOhm" -body {
    csa_bench::agree [csa_bench::schematic schematic_slow benches/csa.sp 2.3e6] \
        [csa_bench::schematic schematic_direct tests/cases/csa_gain_direct.sp] direct
} -result {}

test csa_bench-agree-limits "0.29 points apart passes and 0.31 fails, for either sign" -body {
    set figure "gain_err_plus_pct = -2.40\ngain_err_minus_pct = -2.30\n"
    list [csa_bench::agree $figure "direct_err_plus_pct = -2.69\ndirect_err_minus_pct = -2.01\n" direct] \
        [csa_bench::agree $figure "direct_err_plus_pct = -2.71\ndirect_err_minus_pct = -2.30\n" direct] \
        [csa_bench::agree $figure "direct_err_plus_pct = -2.40\ndirect_err_minus_pct = -1.99\n" direct]
} -result {{} {{plus: -2.400 against -2.710}} {{minus: -2.300 against -1.990}}}

test csa_bench-agree-missing "a second method without its minus sign fails" -body {
    csa_bench::agree "gain_err_plus_pct = -2.40\ngain_err_minus_pct = -2.30\n" "direct_err_plus_pct = -2.41\n" direct
} -returnCodes error -result {direct_err_minus_pct printed 0 times}

test csa_bench-agree-garbled "a garbled figure fails" -body {
    csa_bench::agree "gain_err_plus_pct = -2.40\ngain_err_minus_pct = nan\n" "direct_err_plus_pct = -2.41\ndirect_err_minus_pct = -2.31\n" direct
} -returnCodes error -result {gain_err_minus_pct is 'nan'}

cleanupTests
