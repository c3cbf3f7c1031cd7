package require tcltest
namespace import -force ::tcltest::test

source [file join [file dirname [file normalize [info script]]] benches.tcl]

namespace eval rf_search {
    variable root $csa_levels::root
    variable folder [file join $root build test rf_search]
    variable standin [file join $root tests cases rf_search_standin.spice]
    variable vdd 1.8
    variable tolerance 1e-3  ;# the search's stop on resistance
}

# Parameters of a stand-in, read from its .param lines
proc rf_search::parameters {path} {
    return [benches::parameters $path {a0 g0 vt s}]
}

# HAND CALCULATION
# The stand-in's Rf is 1 / (g0 softplus((V - vt) / s)^2). The .tf from the
# current into IN to V(OUT, IN) reads Rf a0 / (a0 + 1), since OUT follows
# the loop node at unity gain.
proc rf_search::resistance {p biasdecay} {
    set a0 [dict get $p a0]
    set softplus [expr {log(1 + exp(($biasdecay - [dict get $p vt]) / [dict get $p s]))}]
    return [expr {$a0 / ($a0 + 1) / ([dict get $p g0] * $softplus ** 2)}]
}

# The BIASDECAY at which the .tf reads target
proc rf_search::biasdecay {p target} {
    set a0 [dict get $p a0]
    set softplus [expr {sqrt($a0 / ($a0 + 1) / ([dict get $p g0] * $target))}]
    return [expr {[dict get $p vt] + [dict get $p s] * log(exp($softplus) - 1)}]
}

# Slope of Rf against BIASDECAY, relative: dR/R per volt
proc rf_search::slope {p biasdecay} {
    set h 1e-6
    return [expr {(log([resistance $p [expr {$biasdecay + $h}]]) - log([resistance $p [expr {$biasdecay - $h}]])) / (2 * $h)}]
}

# DECK AND RUN
# The stand-in with BIASDECAY from a source and the current into IN, and the
# search as the benches include it, or the text of a patched copy
proc rf_search::run {name cell target {search ""}} {
    variable folder
    variable vdd
    if {$search eq ""} {
        set search [csa_levels::inline ".include benches/rf_search.inc"]
    }
    set deck "rf_search on a stand-in\n$cell\nXdut in out biasdecay 0 0 0 vdd 0 csa\nVdd vdd 0 $vdd\n"
    append deck "Vbiasdecay biasdecay 0 $vdd\nIin 0 in dc 0\n.csparam rf_target = $target\n.csparam rf_vmax = $vdd\n"
    append deck ".control\nset rf_source = vbiasdecay\nset rf_probe = iin\nset rf_output = v(out,in)\n$search\n.endc\n.end\n"
    return [csa_levels::simulate [file join $folder $name.sp] $deck ""]
}

# Problems of a search's output against the hand calculation: the printed
# BIASDECAY missing, printed twice, not a number, or giving a resistance
# more than the tolerance from target. The half digit that the printout
# leaves off is allowed on top.
proc rf_search::problems {output p target} {
    variable tolerance
    set values [regexp -all -inline -line {^biasdecay_v = (\S+)\s*$} $output]
    if {[llength $values] != 2} {
        return [list "biasdecay_v printed [expr {[llength $values] / 2}] times"]
    }
    set text [lindex $values 1]
    if {![regexp {^[-+]?([0-9]*)\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $text -> whole fraction exponent] \
            || ![string is double -strict $text]} {
        return [list "biasdecay_v is '$text'"]
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set rounding [expr {0.5 * 10.0 ** ($exponent - [string length $fraction]) * abs([slope $p $text])}]
    set error [expr {[resistance $p $text] / $target - 1}]
    if {abs($error) > $tolerance + $rounding} {
        return [list [format "BIASDECAY %s V gives %.4f%% off rf_target %g" $text [expr {$error * 100}] $target]]
    }
    return {}
}

proc rf_search::check {name target {search ""}} {
    variable standin
    set output [run $name [csa_levels::read_file $standin] $target $search]
    return [problems $output [parameters $standin] $target]
}

# THE SEARCH AGAINST THE HAND CALCULATION
foreach target {300e3 1e6 2.3e6} {
    test rf_search-target-$target "BIASDECAY found for $target Ohm gives it within 0.1%" -body {
        rf_search::check target_$target $target
    } -result {}
}

# The stand-in reaches 35.0 kOhm at BIASDECAY = VDD.
test rf_search-reach-inside "a target 1% above the reach at VDD is found" -body {
    set p [rf_search::parameters $rf_search::standin]
    set target [expr {1.01 * [rf_search::resistance $p $rf_search::vdd]}]
    rf_search::check reach_inside $target
} -result {}

test rf_search-reach-outside "a target 1% below the reach at VDD fails the run" -body {
    set p [rf_search::parameters $rf_search::standin]
    set target [expr {0.99 * [rf_search::resistance $p $rf_search::vdd]}]
    rf_search::run reach_outside [csa_levels::read_file $rf_search::standin] $target
} -returnCodes error -match glob -result {*Error: no BIASDECAY within 0.1% of rf_target*}

# PLANTED: A STOP AT 1%
# The 1% stop lands 0.14% and 0.19% off at 300 kOhm and 1 MOhm. At 2.3 MOhm
# one step of the real search already lands within 0.1%, so there it finds
# the same point.
test rf_search-plant-stop "a search that stops within 1% fails" -body {
    set search [csa_levels::inline ".include benches/rf_search.inc"]
    if {[regsub -all -line {^let rfs_tolerance = 1e-3$} $search {let rfs_tolerance = 1e-2} search] != 1} {
        error "the search sets no single tolerance of 1e-3"
    }
    set failed 0
    foreach target {300e3 1e6 2.3e6} {
        incr failed [llength [rf_search::check plant_$target $target $search]]
    }
    expr {$failed > 0}
} -result 1

# THE HAND CALCULATION AND ITS LIMITS
test rf_search-hand-limits "0.099% off passes, 0.101% off fails, in both directions" -body {
    set p [rf_search::parameters $rf_search::standin]
    lmap error {0.00099 -0.00099 0.00101 -0.00101} {
        set value [format %.9f [rf_search::biasdecay $p [expr {1e6 * (1 + $error)}]]]
        llength [rf_search::problems "biasdecay_v = $value" $p 1e6]
    }
} -result {0 0 1 1}

test rf_search-missing "an output without BIASDECAY fails" -body {
    rf_search::problems "rf_top_kohm = 35.7" [rf_search::parameters $rf_search::standin] 1e6
} -result {{biasdecay_v printed 0 times}}

test rf_search-twice "BIASDECAY printed twice fails" -body {
    rf_search::problems "biasdecay_v = 1.3\nbiasdecay_v = 1.3" [rf_search::parameters $rf_search::standin] 1e6
} -result {{biasdecay_v printed 2 times}}

test rf_search-garbled "a garbled BIASDECAY fails" -body {
    rf_search::problems "biasdecay_v = 1.3.1" [rf_search::parameters $rf_search::standin] 1e6
} -result {{biasdecay_v is '1.3.1'}}

test rf_search-no-parameter "a stand-in without s fails" -body {
    set path [file join $rf_search::folder no_s.spice]
    file mkdir $rf_search::folder
    set handle [open $path w]
    puts $handle ".param a0 = 1e6 g0 = 4.46e-7 vt = 1.0"
    close $handle
    rf_search::parameters $path
} -returnCodes error -match glob -result {*sets no s}

tcltest::cleanupTests
