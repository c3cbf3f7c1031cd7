package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benches.tcl]

namespace eval decay_bench {
    variable folder [file join $benches::root build test decay_bench]
    variable supply 1.8
    variable fast 300e3
    variable slow 2.3e6
    variable cases {ideal cubic_plus cubic_minus pz_high pz_low gain_low_plus gain_low_minus
        gain_high_plus gain_high_minus tpeak_low tpeak_high lin_high lin_bump
        undershoot_high_minus undershoot_high_plus idd_high drift rf_top_high span_low}
    variable outputs {}
}

# HAND CALCULATION
# The stand-ins' Rf is r0 exp(-(V - v0) / vs) at BIASDECAY = V, and the .tf
# between csa_out and IN reads Rf itself. Above 300 kOhm at VDD the bench
# prints rf_top_kohm alone.
proc decay_bench::biasdecay {p rf} {
    return [expr {[dict get $p v0] - [dict get $p vs] * log($rf / [dict get $p r0])}]
}

proc decay_bench::expected {p} {
    variable supply
    variable fast
    variable slow
    set top [expr {[dict get $p r0] * exp(-($supply - [dict get $p v0]) / [dict get $p vs])}]
    set result [dict create rf_top_kohm [list [expr {$top / 1e3}]]]
    if {$top > $fast} {
        return $result
    }
    set high [biasdecay $p $fast]
    set low [biasdecay $p $slow]
    dict set result biasdecay_v [list $high $low]
    dict set result biasdecay_300k_v [list $high]
    dict set result biasdecay_2m3_v [list $low]
    dict set result span_mv [list [expr {1e3 * ($high - $low)}]]
    return $result
}

# RUNS
proc decay_bench::parameters {case} {
    return [benches::parameters [benches::case pasa_standin_$case] {r0 v0 vs}]
}

# Output of the bench on a stand-in; the unpatched bench runs once a case.
proc decay_bench::output {case {bench ""}} {
    variable folder
    variable outputs
    set cell [csa_levels::read_file [benches::case pasa_standin_$case]]
    if {$bench ne ""} {
        return [benches::run $folder ${case}_patched $cell $bench]
    }
    if {![dict exists $outputs $case]} {
        dict set outputs $case [benches::run $folder $case $cell [benches::bench decay]]
    }
    return [dict get $outputs $case]
}

proc decay_bench::check {case {bench ""}} {
    return [benches::compare [benches::figures [output $case $bench]] [expected [parameters $case]]]
}

proc decay_bench::figure {case name} {
    set values [dict get [benches::figures [output $case]] $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# STAND-INS AGAINST THE HAND CALCULATION
foreach case $decay_bench::cases {
    test decay_bench-standin-$case "decay bench figures of stand-in $case match the hand calculation" -body {
        decay_bench::check $case
    } -result {}
}

# LIMITS
test decay_bench-limits "the limit stand-ins lie just past the rows' limits, by hand and as printed" -body {
    set top [lindex [dict get [decay_bench::expected [decay_bench::parameters rf_top_high]] rf_top_kohm] 0]
    set span [lindex [dict get [decay_bench::expected [decay_bench::parameters span_low]] span_mv] 0]
    list [expr {$top > 300 && $top < 306}] [expr {[decay_bench::figure rf_top_high rf_top_kohm] > 300}] \
        [dict exists [benches::figures [decay_bench::output rf_top_high]] span_mv] \
        [expr {$span < 100 && $span > 98}] [expr {[decay_bench::figure span_low span_mv] < 100}]
} -result {1 1 0 1 1}

# PATCHED MEASURES MUST FAIL
set decay_bench::patches {
    span-sign ideal
        {  let span = 1e3 * (biasdecay_fast - biasdecay_slow)}
        {  let span = 1e3 * (biasdecay_slow - biasdecay_fast)}
    span-one-end ideal
        {  let rf_target = 2.3e6}
        {  let rf_target = 300e3}
    top-wrong-biasdecay ideal
        {alter vbiasdecay dc = rf_vmax}
        {alter vbiasdecay dc = 0}
    top-unit ideal
        {let rf_top = abs(transfer_function) / 1e3}
        {let rf_top = abs(transfer_function)}
    guard-reversed ideal
        {if rf_top gt 300}
        {if rf_top lt 300}
    guard-reversed-high rf_top_high
        {if rf_top gt 300}
        {if rf_top lt 300}
}

foreach {name case old new} $decay_bench::patches {
    test decay_bench-patch-$name "the bench patched ($name) fails on stand-in $case" -body {
        set bench [benches::patch [benches::bench decay] $old $new]
        expr {[llength [benches::outcome {decay_bench::check $case $bench}]] > 0}
    } -result 1
}

# SEARCH OUT OF REACH
# With vs = 1 V and r0 = 400 kOhm, Rf is 243 kOhm at VDD and 1.47 MOhm at
# BIASDECAY = 0, so the 2.3 MOhm end cannot be found.
test decay_bench-search-fails "a slow end out of the reach of Mf fails the run" -body {
    set cell [benches::patch [csa_levels::read_file [benches::case pasa_standin_ideal]] \
        {.param r0 = 1meg v0 = 1.3 vs = 0.15 pz = 1} {.param r0 = 0.4meg v0 = 1.3 vs = 1 pz = 1}]
    benches::run $decay_bench::folder unreachable $cell [benches::bench decay]
} -returnCodes error -match glob -result {*Error: no BIASDECAY within 0.1% of rf_target 2.3E+06 after*}

# BROKEN OUTPUT MUST FAIL
test decay_bench-values-in-order "a figure printed twice is compared in order" -body {
    list [benches::compare {biasdecay_v {1.48 1.175}} {biasdecay_v {1.48 1.175}}] \
        [benches::compare {biasdecay_v {1.175 1.48}} {biasdecay_v {1.48 1.175}}] \
        [benches::compare {biasdecay_v 1.48} {biasdecay_v {1.48 1.175}}]
} -result {{} {{biasdecay_v is 1.175 against 1.48} {biasdecay_v is 1.48 against 1.175}} {{biasdecay_v printed 1 times}}}

test decay_bench-garbled "a missing, garbled or nan figure fails" -body {
    benches::compare {rf_top_kohm nan span_mv 305.4.1} {rf_top_kohm 35.7 span_mv 305.5 biasdecay_2m3_v 1.175}
} -result {{rf_top_kohm is 'nan'} {span_mv is '305.4.1'} {biasdecay_2m3_v missing}}

test decay_bench-parse "figures are read from name = value lines only" -body {
    benches::figures "no span: Mf is above 300 kOhm at full BIASDECAY\nrf_top_kohm = 303.229\nDoing analysis at TEMP = 27.0\n"
} -result {rf_top_kohm 303.229}

cleanupTests
