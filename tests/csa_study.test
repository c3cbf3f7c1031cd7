package require tcltest
namespace import -force ::tcltest::test

namespace eval csa_study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
}

# READING THE STUDY
# The figures of one block of the study's printout: peak (V per electron)
# and the share of each source (e-)
proc csa_study::block {output corner model} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set lines [split $output \n]
    set start [lsearch -glob $lines "== $corner, input $model, *"]
    if {$start < 0} {
        error "no block for $corner and $model"
    }
    set result [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "== *" $line]} {
            break
        }
        if {[regexp "^shaped peak ($number) uV per electron$" $line -> value]} {
            dict set result peak [expr {$value * 1e-6}]
        } elseif {[regexp "^  share (\\S+) +($number) e-$" $line -> source value]} {
            dict set result share $source $value
        }
    }
    foreach key {peak share} {
        if {![dict exists $result $key]} {
            error "no $key in the block for $corner and $model"
        }
    }
    return $result
}

# HAND CALCULATION
# An ideal CSA (Rf parallel Cf) behind CR-RC of tau, integrated in steps of
# step seconds. The thermal noise 4kT/Rf of Mf enters at IN like the signal,
# so by Parseval its ENC is sqrt(2kT/Rf * integral of h^2) / (q * peak of h).
proc csa_study::mf_hand {rf cf tau kelvin} {
    variable boltzmann
    variable electron
    set step 0.1e-9
    set decay [expr {$rf * $cf}]
    set csa [expr {1.0 / $cf}]
    set lagging 0.0
    set shaped 0.0
    set peak 0.0
    set energy 0.0
    for {set n 0} {$n < 200000} {incr n} {
        set differentiated [expr {$csa - $lagging}]
        set energy [expr {$energy + $shaped * $shaped * $step}]
        set peak [expr {max($peak, $shaped)}]
        set csa [expr {$csa - $csa / $decay * $step}]
        set lagging [expr {$lagging + ($csa - $lagging) / $tau * $step}]
        set shaped [expr {$shaped + ($differentiated - $shaped) / $tau * $step}]
    }
    set enc [expr {sqrt(2 * $boltzmann * $kelvin / $rf * $energy) / ($electron * $peak)}]
    return [list [expr {$peak * $electron}] $enc]
}

# TESTS
test csa_study-hand-reference {the hand calculation gives Q / (e Cf) for a decay much slower than tau} -body {
    lassign [csa_study::mf_hand 1e9 412.09e-15 120e-9 300.15] peak
    format %.3f [expr {$peak / (1.602176634e-19 / (exp(1) * 412.09e-15))}]
} -result 1.000

test csa_study-mf {Mf share and shaped peak at tt lie within 15% and 5% of the hand calculation} -body {
    set output [exec tclsh [file join $csa_study::root benches study run.tcl]]
    set block [csa_study::block $output tt nfet_01v8_lvt]
    lassign [csa_study::mf_hand 1e6 412.09e-15 120e-9 300.15] peak enc
    set problems {}
    set share [dict get $block share mf]
    if {abs($share / $enc - 1) > 0.15} {
        lappend problems "Mf share $share e- against $enc e-"
    }
    if {abs([dict get $block peak] / $peak - 1) > 0.05} {
        lappend problems "peak [dict get $block peak] V against $peak V"
    }
    set problems
} -result {}

test csa_study-missing-block {a missing corner fails} -body {
    csa_study::block "== ss_hot, input nfet_01v8_lvt, Mf at 1 MOhm\nshaped peak 0.1 uV per electron\n  share mf 200 e-\n" tt nfet_01v8_lvt
} -returnCodes error -result {no block for tt and nfet_01v8_lvt}

test csa_study-garbled-share {a garbled share line fails} -body {
    csa_study::block "== tt, input nfet_01v8_lvt, Mf at 1 MOhm\nshaped peak 0.1 uV per electron\n  share mf two e-\n" tt nfet_01v8_lvt
} -returnCodes error -result {no share in the block for tt and nfet_01v8_lvt}

test csa_study-next-block {a block does not borrow figures from the next one} -body {
    csa_study::block "== tt, input nfet_01v8_lvt, Mf\n  share mf 200 e-\n== tt, input nfet_01v8, Mf\nshaped peak 0.1 uV per electron\n" tt nfet_01v8_lvt
} -returnCodes error -result {no peak in the block for tt and nfet_01v8_lvt}

tcltest::cleanupTests
