package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. checks csa_levels.tcl]

namespace eval csa_levels_test {
    variable script [file join $csa_levels::root checks csa_levels.tcl]
    variable folder [file join $csa_levels::root build test csa_levels]
    variable cell [csa_levels::read_file [file join $csa_levels::root cells csa.spice]]
    variable charge 60e-15  ;# the largest charge of either sign
    variable swing_tolerance 0.2e-3
}

# A complete ngspice output with one headroom changed per {point device value}.
proc csa_levels_test::output {{changes {}}} {
    set lines [list "swing cf 4.1209e-13 swing 0.1456"]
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

# SWING AGAINST THE KIT
# Problems of one corner's run against 60 fC over the kit's card value of
# the cell's Cf: the measured Cf, the swing and OUT at both levels.
proc csa_levels_test::swing_problems {result} {
    variable cell
    variable charge
    variable swing_tolerance
    lassign $result levels nodes swing
    set cf [check::kit_cf $cell]
    set hand [expr {$charge / $cf}]
    set problems {}
    if {abs([dict get $swing cf] / $cf - 1) > 1e-3} {
        lappend problems [format "Cf %.2f fF against %.2f fF of the kit" [expr {[dict get $swing cf] * 1e15}] [expr {$cf * 1e15}]]
    }
    set rest [dict get $nodes rest out]
    foreach {what value} [list swing [dict get $swing swing] "OUT below rest" [expr {$rest - [dict get $nodes down out]}] \
            "OUT above rest" [expr {[dict get $nodes up out] - $rest}]] {
        if {abs($value - $hand) > $swing_tolerance} {
            lappend problems [format "%s %.2f mV against %.2f mV" $what [expr {$value * 1e3}] [expr {$hand * 1e3}]]
        }
    }
    return $problems
}

# A copy of the check with one exact text replaced, run at tt on the cell
proc csa_levels_test::planted {old new} {
    variable script
    variable cell
    variable folder
    set text [csa_levels::read_file $script]
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "the check has no single '$old'"
    }
    set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    set child [interp create]
    $child eval [list info script $script]
    set failed [catch {
        $child eval $text
        $child eval [list csa_levels::run_corner tt $cell [file join $folder planted]]
    } result]
    interp delete $child
    if {$failed} {
        error $result
    }
    return $result
}

# THE CHECK AS A PROGRAM
# A copy of checks, cells and benches in build/test/csa_levels/NAME, with
# each {pattern replacement} of the changes made on every line it matches in
# the cell and in the check
proc csa_levels_test::copy {name cell_changes check_changes} {
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {checks cells benches} {
        file copy [file join $csa_levels::root $part] $copy
    }
    foreach {path changes} [list [file join $copy cells csa.spice] $cell_changes [file join $copy checks csa_levels.tcl] $check_changes] {
        set text [csa_levels::read_file $path]
        foreach {pattern replacement} $changes {
            if {![regsub -all -line $pattern $text $replacement text]} {
                error "no '$pattern' in $path"
            }
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    return $copy
}

# Runs the copy's check and returns {exit-status output}
proc csa_levels_test::run_check {copy} {
    set failed [catch {exec tclsh [file join $copy checks csa_levels.tcl] 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "the check did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

# Problems of a run that must fail with the given message
proc csa_levels_test::failure_problems {status output message} {
    set problems {}
    if {![regexp -line "^FAIL: [regsub -all {[][\\$^.*+?(){}|]} $message {\\&}]" $output]} {
        lappend problems "no FAIL: $message"
    }
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    return $problems
}

# THE CHECK ITSELF
test csa_levels-run "the check runs at three corners and passes the schematic" -body {
    set output [exec tclsh $csa_levels_test::script]
    list [regexp -line {^least Vds - Vdsat = ([0-9.]+) V} $output -> least] [expr {$least >= 0.05}] \
        [regexp -line {^PASS$} $output] [regexp -all -line {^(tt|ss_hot|ff_cold) } $output] \
        [regexp -all -line {^swing (tt|ss_hot|ff_cold) } $output]
} -result {1 1 1 36 3}

# An input device cut to 4 fingers runs at many times its current density,
# so its Vdsat exceeds the Vds that the nfet cascode leaves it.
test csa_levels-exit-headroom "the check exits non-zero on a cell without headroom" -body {
    set copy [csa_levels_test::copy headroom {{^(XMin\s.*\s)m=\d+} {\1m=4}} {}]
    lassign [csa_levels_test::run_check $copy] status output
    list [csa_levels_test::failure_problems $status $output "below 50.0 mV"] \
        [regexp -line {^least Vds - Vdsat = (-?[0-9.]+) V \(XMin } $output -> least] [expr {$least < 0.05}]
} -result {{} 1 1}

test csa_levels-exit-device "the check exits non-zero on a cell without XMcp" -body {
    set copy [csa_levels_test::copy no_xmcp {{^XMcp\s} {* XMcp }} {}]
    lassign [csa_levels_test::run_check $copy] status output
    csa_levels_test::failure_problems $status $output "the cell has no device XMcp"
} -result {}

test csa_levels-exit-cell "the check exits non-zero without its cell" -body {
    set copy [csa_levels_test::copy no_cell {} {}]
    file delete [file join $copy cells csa.spice]
    lassign [csa_levels_test::run_check $copy] status output
    csa_levels_test::failure_problems $status $output "couldn't open"
} -result {}

# PLANTED: EXIT 0 AFTER FAIL
test csa_levels-plant-exit "a check that exits 0 after FAIL is caught" -body {
    set copy [csa_levels_test::copy plant_exit {{^(XMin\s.*\s)m=\d+} {\1m=4}} {{exit 1$} {exit 0}}]
    lassign [csa_levels_test::run_check $copy] status output
    csa_levels_test::failure_problems $status $output "below 50.0 mV"
} -result {{exit status 0}}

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
} -returnCodes error -result {no swing}

test csa_levels-parse-swing "the swing and Cf are read" -body {
    lassign [csa_levels::parse [csa_levels_test::output]] levels nodes swing
    list [dict get $swing cf] [dict get $swing swing]
} -result {4.1209e-13 0.1456}

test csa_levels-parse-no-swing "a missing swing line fails" -body {
    csa_levels::parse [regsub -line {^swing .*$} [csa_levels_test::output] ""]
} -returnCodes error -result {no swing}

test csa_levels-parse-swing-garbled "a swing line with an ngspice error fails" -body {
    csa_levels::parse [regsub -line {^swing .*$} [csa_levels_test::output] "swing cf Error: no such vector swing 0.1456"]
} -returnCodes error -match glob -result {unreadable line: swing cf Error*}

test csa_levels-parse-swing-zero "a Cf of 0 fails" -body {
    csa_levels::parse [regsub -line {^swing .*$} [csa_levels_test::output] "swing cf 0 swing 0"]
} -returnCodes error -result {Cf of 0 F gives no swing}

test csa_levels-parse-swing-twice "a swing printed twice fails" -body {
    csa_levels::parse "[csa_levels_test::output]\nswing cf 4.1209e-13 swing 0.1456"
} -returnCodes error -result {the swing printed twice}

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

test csa_levels-cf-read "the feedback capacitor is read from the cell" -body {
    csa_levels::feedback $csa_levels_test::cell
} -result {sky130_fd_pr__cap_mim_m3_1 {W=10 L=10 m=2 mult=2}}

test csa_levels-cf-missing "a cell without XCf fails" -body {
    csa_levels::feedback ".subckt csa IN OUT\nXMin X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=80\n.ends\n"
} -returnCodes error -result {the cell has no feedback capacitor XCf}

test csa_levels-cf-nodes "an XCf that does not join IN and OUT fails" -body {
    csa_levels::feedback "XCf IN X sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2\n"
} -returnCodes error -result {XCf joins IN and X, not IN and OUT}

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
        [expr {abs([dict get $nodes down out] - [dict get $nodes down x] - [dict get $levels down XMcn vds]) < 1e-3}]
} -result {1 1}

# OUT is held 60 fC over the kit's Cf from rest, which is 145.6 mV for the
# two units of 10 um.
test csa_levels-swing-hand "OUT swings by 60 fC over the kit's Cf at tt" -body {
    csa_levels_test::swing_problems $csa_levels::tt
} -result {}

test csa_levels-swing-limits "a swing 0.19 mV off passes and 0.21 mV off fails" -body {
    set hand [expr {$csa_levels_test::charge / [check::kit_cf $csa_levels_test::cell]}]
    lmap offset {0.19e-3 -0.19e-3 0.21e-3 -0.21e-3} {
        set nodes [dict create rest [dict create out 0.5] down [dict create out [expr {0.5 - $hand}]] \
            up [dict create out [expr {0.5 + $hand}]]]
        llength [csa_levels_test::swing_problems [list {} $nodes \
            [dict create cf [check::kit_cf $csa_levels_test::cell] swing [expr {$hand + $offset}]]]]
    }
} -result {0 0 1 1}

# PLANTED: SWING HALVED, AND THE FIXED 143 MV
test csa_levels-plant-swing-half "a check holding OUT at half the swing is caught" -body {
    llength [csa_levels_test::swing_problems [csa_levels_test::planted {let swing = $charge / cf} {let swing = $charge / cf / 2}]]
} -result 3

test csa_levels-plant-swing-fixed "a check holding OUT at 143 mV is caught" -body {
    llength [csa_levels_test::swing_problems [csa_levels_test::planted {rest [expr {$sign < 0 ? "+" : "-"}] swing} {rest [expr {$sign < 0 ? "+" : "-"}] 0.143}]]
} -result 2

cleanupTests
