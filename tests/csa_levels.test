package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. checks csa_levels.tcl]

namespace eval csa_levels_test {
    variable script [file join $csa_levels::root checks csa_levels.tcl]
}

# A complete ngspice output with one headroom changed per {point device value}.
proc csa_levels_test::output {{changes {}}} {
    set lines {}
    foreach point $csa_levels::points {
        lappend lines "node $point out 0.5 in 0.5 x 0.17 y 1.1 vdd 1.8"
        foreach device $csa_levels::devices {
            set vds 0.3
            foreach {where who value} $changes {
                if {$where eq $point && $who eq $device} {
                    set vds [expr {0.1 + $value}]
                }
            }
            lappend lines "level $point $device vds $vds vdsat 0.1 id 0.0004 gm 0.008"
        }
    }
    return [join $lines \n]
}

proc csa_levels_test::entry {vds vdsat} {
    return [dict create vds $vds vdsat $vdsat id 4e-4 gm 8e-3]
}

# THE CHECK ITSELF
test csa_levels-run "the check runs at three corners and passes the schematic" -body {
    set output [exec tclsh $csa_levels_test::script]
    list [regexp -line {^least Vds - Vdsat = ([0-9.]+) V} $output -> least] [expr {$least >= 0.05}] \
        [regexp -line {^PASS$} $output] [regexp -all -line {^(tt|ss_hot|ff_cold) } $output]
} -result {1 1 1 36}

# PARSING
test csa_levels-parse "a complete output is read" -body {
    lassign [csa_levels::parse [csa_levels_test::output]] levels nodes
    list [dict get $levels down XMcn vdsat] [dict get $nodes up y]
} -result {0.1 1.1}

test csa_levels-parse-missing "a missing device line fails" -body {
    csa_levels::parse [regsub -line {^level up XMcp .*$} [csa_levels_test::output] ""]
} -returnCodes error -result {no levels of XMcp at up}

test csa_levels-parse-missing-node "a missing node line fails" -body {
    csa_levels::parse [regsub -line {^node rest .*$} [csa_levels_test::output] ""]
} -returnCodes error -result {no node voltages at rest}

test csa_levels-parse-garbled "a garbled number fails" -body {
    csa_levels::parse [regsub -line {^(level down XMin vds) 0.3} [csa_levels_test::output] {\1 0.3.1}]
} -returnCodes error -match glob -result {unreadable line: level down XMin vds 0.3.1*}

test csa_levels-parse-error-text "an ngspice error in place of a value fails" -body {
    csa_levels::parse [regsub -line {^(level rest XMp vds 0.3 vdsat) 0.1} [csa_levels_test::output] {\1 Error:}]
} -returnCodes error -match glob -result {unreadable line: level rest XMp*}

test csa_levels-parse-twice "a device printed twice fails" -body {
    csa_levels::parse "[csa_levels_test::output]\nlevel up XMin vds 0.3 vdsat 0.1 id 0.0004 gm 0.008"
} -returnCodes error -result {XMin at up printed twice}

test csa_levels-parse-empty "an empty output fails" -body {
    csa_levels::parse ""
} -returnCodes error -result {no node voltages at rest}

# PICKING THE LEAST
test csa_levels-least-first "the least is found when it comes first" -body {
    csa_levels::least [list a [csa_levels_test::entry 0.20 0.10] b [csa_levels_test::entry 0.35 0.10]]
} -result {a 0.1}

test csa_levels-least-last "the least is found when it comes last" -body {
    csa_levels::least [list b [csa_levels_test::entry 0.35 0.10] a [csa_levels_test::entry 0.20 0.10]]
} -result {a 0.1}

test csa_levels-least-pfet "pfet values count by magnitude" -body {
    csa_levels::least [list n [csa_levels_test::entry 0.20 0.10] p [csa_levels_test::entry -0.19 -0.12]]
} -result {p 0.07}

test csa_levels-least-parsed "the least of a parsed output is the changed device" -body {
    lassign [csa_levels::parse [csa_levels_test::output {down XMcn 0.06 up XMp 0.08}]] levels
    lassign [csa_levels::report tt $levels] rows entries
    lassign [csa_levels::least $entries] label value
    list $label [format %.3f $value] [llength $rows]
} -result {{XMcn at tt, OUT down} 0.060 12}

test csa_levels-least-empty "no levels at all fails" -body {
    csa_levels::least {}
} -returnCodes error -result {no levels to judge}

# THE 50 MV LIMIT
test csa_levels-limit-below "49.9 mV fails" -body {
    csa_levels::passes [csa_levels::headroom [csa_levels_test::entry 0.1499 0.1]]
} -result 0

test csa_levels-limit-above "50.1 mV passes" -body {
    csa_levels::passes [csa_levels::headroom [csa_levels_test::entry 0.1501 0.1]]
} -result 1

# CELL READING
test csa_levels-cell-missing "a cell without the nfet cascode fails" -body {
    csa_levels::models ".subckt csa IN OUT\nXMin X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=80\n.ends\n"
} -returnCodes error -result {the cell has no device XMcn}

# HAND CALCULATION
# At tt and rest, Vds of the pfet source is VDD - V(Y) from the node
# voltages, and its Vdsat lies near the square law 2 Id / gm of a device in
# strong inversion. Either off by a factor of 2 fails.
set csa_levels::tt [csa_levels::run_corner tt [csa_levels::read_file [file join $csa_levels::root cells csa.spice]] \
    [file join $csa_levels::root build test csa_levels]]

test csa_levels-hand "the pfet source's headroom agrees with the node voltages and the square law" -body {
    lassign $csa_levels::tt levels nodes
    set record [dict get $levels rest XMp]
    set vds [expr {[dict get $nodes rest vdd] - [dict get $nodes rest y]}]
    set square [expr {2 * [dict get $record id] / [dict get $record gm]}]
    set hand [expr {$vds - abs([dict get $record vdsat])}]
    list [expr {abs($vds - abs([dict get $record vds])) < 1e-3}] \
        [expr {abs(abs([dict get $record vdsat]) / $square - 1) < 0.35}] \
        [expr {abs($hand - [csa_levels::headroom $record]) < 1e-3}] \
        [expr {$hand > 0.05}]
} -result {1 1 1 1}

test csa_levels-hand-input "the input device's Vds is V(X)" -body {
    lassign $csa_levels::tt levels nodes
    list [expr {abs([dict get $nodes down x] - [dict get $levels down XMin vds]) < 1e-3}] \
        [expr {abs([dict get $nodes down out] - [dict get $nodes down x] - [dict get $levels down XMcn vds]) < 1e-3}] \
        [expr {abs([dict get $nodes rest out] - [dict get $nodes down out] - $csa_levels::swing) < 1e-3}]
} -result {1 1 1}

cleanupTests
