package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. checks pasa_levels.tcl]

namespace eval pasa_levels_test {
    variable root $pasa_levels::root
    variable script [file join $root checks pasa_levels.tcl]
    variable cases [file join $root tests cases]
    variable folder [file join $root build test pasa_levels]
    variable runs {}  ;# name -> result, each simulation once a file
}

# MADE-UP RESULTS
proc pasa_levels_test::device {path model group} {
    return [dict create path $path model sky130_fd_pr__$model group $group]
}

# Four signal-path devices, two of them the followers, a bias device and
# one that is not judged
proc pasa_levels_test::project {} {
    set devices [list [device {Xa XMn} nfet_01v8 signal] [device {Xa XMp} pfet_01v8 signal] \
        [device {Xsha XMfo} nfet_01v8_lvt signal] [device {Xsha XMfor} nfet_01v8_lvt signal] \
        [device {Xb XMr} nfet_01v8 bias] [device {Xa XMf} nfet_01v8 exempt]]
    return [dict create top pasa devices $devices nets {IN in csa_out xdut.csa_out} \
        followers [lrange $devices 2 3]]
}

# A complete levels output, with each {pattern replacement} of changes made
# on the line it matches
proc pasa_levels_test::levels_output {{changes {}}} {
    set text "biasdecay 1.25
node IN 0.5
node csa_out 0.5
level Xa.XMn vds 0.3 vdsat 0.1 id 2e-05
level Xa.XMp vds -0.3 vdsat -0.1 id -2e-05
level Xsha.XMfo vds 1.3 vdsat 0.06 id 2.7e-05
level Xsha.XMfor vds 1.3 vdsat 0.06 id 2.7e-05
level Xb.XMr vds 0.4 vdsat 0.1 id 5e-06
least Xa.XMn headroom 0.15 at 5.01e-07 vds 0.25 vdsat 0.1
least Xa.XMp headroom 0.12 at 4.55e-06 vds 0.22 vdsat 0.1
least Xsha.XMfo headroom 1.05 at 5.3e-07 vds 1.11 vdsat 0.06
least Xsha.XMfor headroom 1.2 at 4.56e-06 vds 1.26 vdsat 0.06
current Xsha.XMfo least 8e-06 at 4.507e-06
current Xsha.XMfor least 2.4e-05 at 5.5e-07
"
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no '$pattern' in the output"
        }
    }
    return $text
}

proc pasa_levels_test::reference_output {{changes {}}} {
    set text "biasdecay 1.25
reference 0.506
source 0.506
gain replica plus 12.31
gain replica minus 12.30
gain ideal plus 12.32
gain ideal minus 12.29
"
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no '$pattern' in the output"
        }
    }
    return $text
}

# PROJECT COPIES
# A copy of the project's cells and benches in build/test/pasa_levels/NAME.
proc pasa_levels_test::copy {name} {
    variable root
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {cells benches} {
        file copy [file join $root $part] $copy
    }
    return $copy
}

# Replaces every match of pattern in a file; fails on none
proc pasa_levels_test::edit {path pattern replacement} {
    set text [csa_levels::read_file $path]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "no '$pattern' in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Multiplier m of a device line of a cell, with its W and L
proc pasa_levels_test::fingers {path device} {
    if {![regexp -nocase -line "^$device\\s.*\\sW=(\\S+)\\s+L=(\\S+)\\s+m=(\\d+)(?:\\s+mult=\\d+)?\\s*\$" [csa_levels::read_file $path] -> w l m]} {
        error "no $device with W, L and m in $path"
    }
    return [list $w $l $m]
}

# Runs the check as a program and returns {exit-status output}, without
# the line that exec adds on a non-zero exit
proc pasa_levels_test::run_check {args} {
    variable script
    set failed [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "the check did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
}

# Problems of a run that must fail with a FAIL line matching pattern
proc pasa_levels_test::failure_problems {status output pattern} {
    set problems {}
    if {![regexp -line "^FAIL: $pattern" $output]} {
        lappend problems "no FAIL line like '$pattern'"
    }
    if {[lindex [split [string trimright $output \n] \n] end] ne "FAIL"} {
        lappend problems "the last line is not FAIL"
    }
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    return $problems
}

# THE RUNS
# The check on a copy of the project, once a file: {copy status output}
proc pasa_levels_test::real {} {
    variable runs
    if {![dict exists $runs real]} {
        set copy [copy real]
        dict set runs real [list $copy {*}[run_check $copy]]
    }
    return [dict get $runs real]
}

# The levels and reference decks on the made-up PASA in tests/cases, at tt
proc pasa_levels_test::hand {what} {
    variable runs
    variable cases
    variable folder
    if {![dict exists $runs $what]} {
        set project [pasa_levels::prepare $cases pasa_levels_hand]
        dict set runs $what [pasa_levels::run_$what tt [file join $folder hand] $project]
    }
    return [dict get $runs $what]
}

# Results of the real run at corner, read from the file its deck wrote
proc pasa_levels_test::real_levels {corner} {
    lassign [real] copy
    set project [pasa_levels::prepare [file join $copy cells] pasa]
    set text [csa_levels::read_file [file join $copy build pasa_levels levels_$corner.txt]]
    return [pasa_levels::parse_levels $text $project]
}

proc pasa_levels_test::near {value hand tolerance} {
    return [expr {abs($value - $hand) <= $tolerance}]
}

# PARSING OF THE LEVELS
test pasa_levels-parse "a complete output is read" -body {
    set result [pasa_levels::parse_levels [pasa_levels_test::levels_output] [pasa_levels_test::project]]
    list [dict get $result biasdecay] [dict get $result nodes csa_out] [dict get $result rest Xa.XMp vdsat] \
        [dict get $result least Xsha.XMfo at] [dict get $result current Xsha.XMfor least]
} -result {1.25 0.5 -0.1 5.3e-07 2.4e-05}

test pasa_levels-parse-missing-rest "a device without its operating point fails" -body {
    pasa_levels::parse_levels [pasa_levels_test::levels_output {{^level Xb\.XMr .*$} {}}] [pasa_levels_test::project]
} -returnCodes error -result {no operating point of Xb.XMr}

test pasa_levels-parse-missing-least "a device without its least headroom fails" -body {
    pasa_levels::parse_levels [pasa_levels_test::levels_output {{^least Xa\.XMp .*$} {}}] [pasa_levels_test::project]
} -returnCodes error -result {no least headroom of Xa.XMp}

test pasa_levels-parse-missing-current "a follower without its current fails" -body {
    pasa_levels::parse_levels [pasa_levels_test::levels_output {{^current Xsha\.XMfor .*$} {}}] [pasa_levels_test::project]
} -returnCodes error -result {no current of Xsha.XMfor}

test pasa_levels-parse-missing-node "a net without its voltage fails" -body {
    pasa_levels::parse_levels [pasa_levels_test::levels_output {{^node csa_out .*$} {}}] [pasa_levels_test::project]
} -returnCodes error -result {no voltage of net csa_out}

test pasa_levels-parse-garbled "a garbled number fails" -body {
    pasa_levels::parse_levels [pasa_levels_test::levels_output {{^(level Xa\.XMn vds) 0\.3} {\1 0.3.1}}] [pasa_levels_test::project]
} -returnCodes error -result {unreadable line: level Xa.XMn vds 0.3.1 vdsat 0.1 id 2e-05}

# ngspice prints nothing for a vector it does not have
test pasa_levels-parse-empty-value "a value that ngspice left empty fails" -body {
    pasa_levels::parse_levels [pasa_levels_test::levels_output {{^(least Xa\.XMn headroom) 0\.15} {\1}}] [pasa_levels_test::project]
} -returnCodes error -result {unreadable line: least Xa.XMn headroom at 5.01e-07 vds 0.25 vdsat 0.1}

test pasa_levels-parse-error-text "an ngspice error in place of a value fails" -body {
    pasa_levels::parse_levels [pasa_levels_test::levels_output {{^(current Xsha\.XMfo least) 8e-06} {\1 Error: no such vector}}] [pasa_levels_test::project]
} -returnCodes error -match glob -result {unreadable line: current Xsha.XMfo least Error*}

test pasa_levels-parse-twice "a device printed twice fails" -body {
    pasa_levels::parse_levels "[pasa_levels_test::levels_output]least Xa.XMn headroom 0.15 at 5.01e-07 vds 0.25 vdsat 0.1\n" [pasa_levels_test::project]
} -returnCodes error -result {least of Xa.XMn printed twice}

test pasa_levels-parse-twice-rest "an operating point printed twice fails" -body {
    pasa_levels::parse_levels "level Xb.XMr vds 0.4 vdsat 0.1 id 5e-06\n[pasa_levels_test::levels_output]" [pasa_levels_test::project]
} -returnCodes error -result {Xb.XMr at rest printed twice}

test pasa_levels-parse-empty "an empty output fails" -body {
    pasa_levels::parse_levels "" [pasa_levels_test::project]
} -returnCodes error -result {no BIASDECAY}

test pasa_levels-parse-stranger "a device the walk did not find fails" -body {
    pasa_levels::parse_levels "[pasa_levels_test::levels_output]level Xa.XMq vds 0.3 vdsat 0.1 id 2e-05\n" [pasa_levels_test::project]
} -returnCodes error -result {Xa.XMq is not a device of the walk}

test pasa_levels-parse-stray "a line of other text fails" -body {
    pasa_levels::parse_levels "[pasa_levels_test::levels_output]Note: Starting dynamic gmin stepping\n" [pasa_levels_test::project]
} -returnCodes error -result {unreadable line: Note: Starting dynamic gmin stepping}

# PARSING OF THE REFERENCE RUN
test pasa_levels-parse-reference "a complete reference output is read" -body {
    set result [pasa_levels::parse_reference [pasa_levels_test::reference_output]]
    list [dict get $result reference] [dict get $result gain replica minus] [dict get $result gain ideal plus]
} -result {0.506 12.30 12.32}

test pasa_levels-parse-reference-missing "a missing gain fails" -body {
    pasa_levels::parse_reference [pasa_levels_test::reference_output {{^gain ideal minus .*$} {}}]
} -returnCodes error -result {no minus gain of the ideal}

test pasa_levels-parse-reference-garbled "a garbled gain fails" -body {
    pasa_levels::parse_reference [pasa_levels_test::reference_output {{^(gain replica plus) 12\.31} {\1 12,31}}]
} -returnCodes error -result {unreadable line: gain replica plus 12,31}

test pasa_levels-parse-reference-empty-value "a gain that ngspice left empty fails" -body {
    pasa_levels::parse_reference [pasa_levels_test::reference_output {{^(gain replica plus) 12\.31} {\1}}]
} -returnCodes error -result {unreadable line: gain replica plus}

test pasa_levels-parse-reference-twice "a gain printed twice fails" -body {
    pasa_levels::parse_reference "[pasa_levels_test::reference_output]gain ideal plus 12.32\n"
} -returnCodes error -result {plus gain of the ideal printed twice}

test pasa_levels-parse-reference-empty "an empty reference output fails" -body {
    pasa_levels::parse_reference ""
} -returnCodes error -result {no ref_a voltage}

test pasa_levels-parse-reference-source "an ideal source away from ref_a fails" -body {
    pasa_levels::parse_reference [pasa_levels_test::reference_output {{^source .*$} {source 0.6}}]
} -returnCodes error -result {the ideal source stands at 0.6 V, not at ref_a 0.506 V}

# PICKING THE LEAST
test pasa_levels-least-first "the least is found when it comes first" -body {
    pasa_levels::least {a 0.071 b 0.072}
} -result {a 0.071}

test pasa_levels-least-last "the least is found when it comes last" -body {
    pasa_levels::least {b 0.072 a 0.071}
} -result {a 0.071}

test pasa_levels-least-pfet "pfet values count by magnitude" -body {
    set entries {}
    foreach {label vds vdsat} {n 0.20 0.10 p -0.19 -0.12} {
        lappend entries $label [pasa_levels::headroom [dict create vds $vds vdsat $vdsat]]
    }
    lassign [pasa_levels::least $entries] label value
    list $label [format %.3f $value]
} -result {p 0.070}

test pasa_levels-least-empty "nothing to judge fails" -body {
    pasa_levels::least {}
} -returnCodes error -result {nothing to judge}

# Each device once at its worst corner, the worst device first
test pasa_levels-shortfalls "every device below the limit is named at its worst corner" -body {
    pasa_levels::shortfalls {{A tt} 0.0400 {B tt} 0.0200 {A ss_hot} 0.0300 {C tt} 0.0600 {B ff_cold} 0.0450}
} -result {{B 20.0 mV at tt} {A 30.0 mV at ss_hot}}

test pasa_levels-shortfalls-order "the worst corner is found in either order" -body {
    list [pasa_levels::shortfalls {{A tt} 0.031 {A ss_hot} 0.030}] [pasa_levels::shortfalls {{A ss_hot} 0.030 {A tt} 0.031}]
} -result {{{A 30.0 mV at ss_hot}} {{A 30.0 mV at ss_hot}}}

# LIMITS
test pasa_levels-headroom-below "49.9 mV fails" -body {
    list [pasa_levels::headroom_passes [pasa_levels::headroom {vds 0.1499 vdsat 0.1}]] \
        [pasa_levels::shortfalls [list {A tt} [pasa_levels::headroom {vds 0.1499 vdsat 0.1}]]]
} -result {0 {{A 49.9 mV at tt}}}

test pasa_levels-headroom-above "50.1 mV passes" -body {
    list [pasa_levels::headroom_passes [pasa_levels::headroom {vds 0.1501 vdsat 0.1}]] \
        [pasa_levels::shortfalls [list {A tt} [pasa_levels::headroom {vds 0.1501 vdsat 0.1}]]]
} -result {1 {}}

test pasa_levels-agreement "0.99% agrees and 1.01% does not, either way" -body {
    lmap ideal {12.1188 12.1212 11.8812 11.8788} {
        pasa_levels::agrees [pasa_levels::difference 12.0 $ideal]
    }
} -result {1 0 1 0}

test pasa_levels-agreement-replica "the difference is taken against the replica's gain" -body {
    list [format %.4f [expr {100 * [pasa_levels::difference 12.0 12.12]}]] \
        [format %.4f [expr {100 * [pasa_levels::difference -12.0 -11.88]}]]
} -result {1.0000 -1.0000}

test pasa_levels-agreement-zero "no gain through the replica fails" -body {
    pasa_levels::difference 0 12.3
} -returnCodes error -result {no gain through the replica}

test pasa_levels-current "4.99 uA fails and 5.01 uA passes" -body {
    list [pasa_levels::current_passes 4.99e-6] [pasa_levels::current_passes 5.01e-6]
} -result {0 1}

# DEVICE WALK
test pasa_levels-includes "include lines of cell files are dropped" -body {
    pasa_levels::without_includes ".include cells/bias.spice\n.subckt top A\n.ends top" [file join $pasa_levels_test::root cells]
} -result ".subckt top A\n.ends top"

test pasa_levels-includes-other "an include of a file that is no cell fails" -body {
    pasa_levels::without_includes ".include models/extra.spice\n.subckt top A\n.ends top" [file join $pasa_levels_test::root cells]
} -returnCodes error -result {a cell includes models/extra.spice, which is no cell file}

test pasa_levels-walk "the walk finds every device of a made-up hierarchy" -setup {
    set bias $pasa_levels::bias_cell
    set exempt $pasa_levels::exempt
    set pasa_levels::bias_cell pasa_levels_walk_bias
    set pasa_levels::exempt {pasa_levels_walk_top XMf pasa_levels_walk_follower XMpz}
} -body {
    lassign [pasa_levels::walk $pasa_levels_test::cases pasa_levels_walk_top] devices files
    list [lsort [lmap device $devices {list [pasa_levels::label $device] [dict get $device group] [dict get $device model]}]] \
        [lmap path $files {file tail $path}]
} -cleanup {
    set pasa_levels::bias_cell $bias
    set pasa_levels::exempt $exempt
} -result {{{XMf exempt sky130_fd_pr__nfet_01v8} {Xa1.XMf signal sky130_fd_pr__nfet_01v8} {Xa1.XMin signal sky130_fd_pr__nfet_01v8_lvt} {Xa1.XMload signal sky130_fd_pr__pfet_01v8} {Xa1.Xout.XMfo signal sky130_fd_pr__nfet_01v8_lvt} {Xa1.Xout.XMpz exempt sky130_fd_pr__nfet_01v8} {Xa2.XMf signal sky130_fd_pr__nfet_01v8} {Xa2.XMin signal sky130_fd_pr__nfet_01v8_lvt} {Xa2.XMload signal sky130_fd_pr__pfet_01v8} {Xa2.Xout.XMfo signal sky130_fd_pr__nfet_01v8_lvt} {Xa2.Xout.XMpz exempt sky130_fd_pr__nfet_01v8} {Xbias.XMb bias sky130_fd_pr__pfet_01v8} {Xbias.XMf bias sky130_fd_pr__pfet_01v8}} {pasa_levels_walk_top.spice pasa_levels_walk_bias.spice pasa_levels_walk_amp.spice}}

test pasa_levels-walk-unknown "an unknown subcircuit is named as an error" -body {
    pasa_levels::walk $pasa_levels_test::cases pasa_levels_walk_unknown
} -returnCodes error -match glob -result {unknown subcircuit pasa_levels_walk_nowhere: no pasa_levels_walk_nowhere.spice in *}

test pasa_levels-walk-name "a kit MOSFET named neither XM, XS, XC nor XR fails" -body {
    pasa_levels::walk $pasa_levels_test::cases pasa_levels_walk_badname
} -returnCodes error -result {XQ1 is a kit device whose name begins with none of XM, XS, XC and XR}

test pasa_levels-walk-missing-top "a missing top cell fails" -body {
    pasa_levels::walk $pasa_levels_test::cases pasa_levels_walk_absent
} -returnCodes error -match glob -result {unknown subcircuit pasa_levels_walk_absent: *}

# Every XM line of the bias cell is a bias device, and XMf and XMpz are the
# only ones left out
test pasa_levels-walk-pasa "the walk of the PASA finds every XM device of its cells" -body {
    set copy [pasa_levels_test::copy walk]
    lassign [pasa_levels::walk [file join $copy cells] pasa] devices
    set lines 0
    foreach cell {bias csa pz shaper_a shaper_b} {
        incr lines [regexp -all -line -nocase {^XM} [csa_levels::read_file [file join $copy cells $cell.spice]]]
    }
    set bias [regexp -all -line -nocase {^XM} [csa_levels::read_file [file join $copy cells bias.spice]]]
    list [expr {[llength $devices] == $lines}] [expr {[llength [pasa_levels::group $devices bias]] == $bias}] \
        [lmap device [pasa_levels::group $devices exempt] {pasa_levels::label $device}]
} -result {1 1 {Xcsa.XMf Xpz.XMpz}}

# IDEAL REFERENCE
test pasa_levels-ideal-copy "the copy drives Xshb's REF from a new port" -body {
    set copy [pasa_levels_test::copy ideal]
    lassign [pasa_levels::walk [file join $copy cells] pasa] devices files
    set known {}
    foreach path $files {
        set known [dict merge $known [pasa_levels::definitions [csa_levels::read_file $path]]]
    }
    set text [pasa_levels::ideal_copy [csa_levels::read_file [file join $copy cells pasa.spice]] pasa Xshb REF pasa_ideal_ref ref_ideal $known]
    list [regexp -line {^\.subckt pasa_ideal_ref IN BIASDECAY SHDN OUTP OUTN VDD VSS ref_ideal$} $text] \
        [regexp -line {^Xshb sha_out ref_ideal OUTP OUTN } $text] [regexp -all -line {^Xsha va sha_out ref_a } $text]
} -result {1 1 1}

test pasa_levels-ideal-no-instance "a top cell without Xshb fails" -body {
    pasa_levels::ideal_copy ".subckt pasa IN VSS\nXsha IN VSS shaper_a\n.ends\n" pasa Xshb REF pasa_ideal_ref ref_ideal {}
} -returnCodes error -result {the cell pasa has no instance Xshb}

test pasa_levels-ideal-no-port "a stage B without REF fails" -body {
    pasa_levels::ideal_copy ".subckt pasa IN OUT VSS\nXshb IN OUT VSS shaper_b\n.ends\n" pasa Xshb REF pasa_ideal_ref ref_ideal \
        {shaper_b {name shaper_b ports {SHA OUT VSS} body {}}}
} -returnCodes error -result {shaper_b has no port REF}

# HAND CALCULATION ON A MADE-UP PASA
# csa_out rests at 0.6 V and falls by 60 fC over 0.4 pF, 150 mV, at the
# +60 fC pulse. sha_out mirrors it and falls at the -60 fC pulse. XMa and
# XMb sit on those nodes, so each reaches its least at another pulse.
test pasa_levels-hand-biasdecay "BIASDECAY is where the made-up Rf is 1 MOhm" -body {
    pasa_levels_test::near [dict get [pasa_levels_test::hand levels] biasdecay] 1.3 1e-3
} -result 1

test pasa_levels-hand-least "the least Vds falls at each pulse by Q/Cf" -body {
    set result [pasa_levels_test::hand levels]
    set problems {}
    foreach {label first} {Xsha.XMa 0.5e-6 Xsha.XMb 4.5e-6} {
        set record [dict get $result least $label]
        if {![pasa_levels_test::near [dict get $record vds] [expr {0.6 - 60e-15 / 0.4e-12}] 1e-3]} {
            lappend problems "$label Vds [dict get $record vds]"
        }
        if {![pasa_levels_test::near [dict get $record at] [expr {$first + 1.1e-9}] 2e-9]} {
            lappend problems "$label at [dict get $record at]"
        }
        if {![pasa_levels_test::near [dict get $record headroom] [expr {[dict get $record vds] - [dict get $record vdsat]}] 1e-5]} {
            lappend problems "$label headroom [dict get $record headroom]"
        }
    }
    set problems
} -result {}

test pasa_levels-hand-rest "Vds at rest is the node voltage" -body {
    set result [pasa_levels_test::hand levels]
    list [pasa_levels_test::near [dict get $result rest Xsha.XMa vds] [dict get $result nodes csa_out] 1e-3] \
        [pasa_levels_test::near [dict get $result rest Xsha.XMfo vds] \
            [expr {[dict get $result nodes VDD] - [dict get $result nodes fo]}] 1e-3]
} -result {1 1}

# The sinks take 20 uA less 80 uA/V times the 150 mV step, 8 uA, at the
# first pulse for XMfo and the second for XMfor.
test pasa_levels-hand-current "the least follower current is the sink's at each pulse" -body {
    set result [pasa_levels_test::hand levels]
    set problems {}
    foreach {label first} {Xsha.XMfo 0.5e-6 Xsha.XMfor 4.5e-6} {
        set record [dict get $result current $label]
        if {![pasa_levels_test::near [dict get $record least] [expr {20e-6 - 80e-6 * 0.15}] 0.1e-6]} {
            lappend problems "$label [dict get $record least] A"
        }
        if {![pasa_levels_test::near [dict get $record at] [expr {$first + 1.1e-9}] 3e-9]} {
            lappend problems "$label at [dict get $record at]"
        }
        if {![pasa_levels_test::near [dict get $result rest $label id] 20e-6 0.1e-6]} {
            lappend problems "$label at rest [dict get $result rest $label id] A"
        }
    }
    set problems
} -result {}

# Stage B's gain of 5 on 10 fC over 0.4 pF gives 12.5 mV/fC. The replica's
# 10 kOhm against 990 kOhm across the inputs keeps 99% of it, so the ideal
# source differs by 1.0101%, just past the limit.
test pasa_levels-hand-gain "the gains and their difference follow the made-up stage B" -body {
    set result [pasa_levels_test::hand reference]
    set problems {}
    foreach sign {plus minus} {
        foreach {variant hand} {ideal 12.5 replica 12.375} {
            set value [dict get $result gain $variant $sign]
            if {abs($value / $hand - 1) > 5e-3} {
                lappend problems "$variant $sign $value mV/fC"
            }
        }
        set difference [pasa_levels::difference [dict get $result gain replica $sign] [dict get $result gain ideal $sign]]
        if {abs($difference - 1 / 0.99 + 1) > 1e-4 || [pasa_levels::agrees $difference]} {
            lappend problems "$sign difference $difference"
        }
    }
    list $problems [dict get $result reference]
} -result {{} 0.6}

# THE CHECK AS A PROGRAM
test pasa_levels-exit-no-cell "the check fails without the top cell" -body {
    set copy [pasa_levels_test::copy no_cell]
    file delete [file join $copy cells pasa.spice]
    pasa_levels_test::failure_problems {*}[pasa_levels_test::run_check $copy] {unknown subcircuit pasa: no pasa.spice in }
} -result {}

test pasa_levels-exit-no-stage-b "the check fails when Xshb is missing" -body {
    set copy [pasa_levels_test::copy no_xshb]
    pasa_levels_test::edit [file join $copy cells pasa.spice] {^Xshb\s} {* Xshb }
    pasa_levels_test::failure_problems {*}[pasa_levels_test::run_check $copy] {the cell pasa has no instance Xshb$}
} -result {}

test pasa_levels-exit-usage "the check fails on two arguments" -body {
    pasa_levels_test::failure_problems {*}[pasa_levels_test::run_check a b] {usage: }
} -result {}

# With a third of its fingers, the CSA's cascode needs a larger Vgs and
# pulls the input device's drain down at the +60 fC peak.
test pasa_levels-exit-cascode "the check exits non-zero on a PASA whose CSA cascode is cut to a third" -body {
    set copy [pasa_levels_test::copy cascode]
    set path [file join $copy cells csa.spice]
    lassign [pasa_levels_test::fingers $path XMcn] w l m
    pasa_levels_test::edit $path "^(XMcn\\s.*\\sm=)$m\\s+mult=$m\\s*\$" "\\1[expr {$m / 3}] mult=[expr {$m / 3}]"
    lassign [pasa_levels_test::run_check $copy] status output
    pasa_levels_test::failure_problems $status $output {signal-path headroom below 50 mV: .*Xcsa\.XMin }
} -result {}

# THE CHECK ON THE SCHEMATIC
test pasa_levels-run "the check passes the PASA" -body {
    lassign [pasa_levels_test::real] copy status output
    list $status [lindex [split [string trimright $output \n] \n] end]
} -result {0 PASS}

test pasa_levels-run-table "the table holds every device at every corner, and the verdict comes last" -body {
    lassign [pasa_levels_test::real] copy status output
    lassign [pasa_levels::walk [file join $copy cells] pasa] devices
    set corners [llength [dict keys $pasa_levels::corners]]
    set signal 0
    set bias 0
    foreach line [split $output \n] {
        if {[regexp {^\S+\s+(\S+)\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s+[0-9.]+\s+(yes|no)$} $line -> label]} {
            incr signal
        } elseif {[regexp {^\S+\s+Xbias\.\S+\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+$} $line]} {
            incr bias
        }
    }
    list [expr {$signal == [llength [pasa_levels::group $devices signal]] * $corners}] \
        [expr {$bias == [llength [pasa_levels::group $devices bias]] * $corners}] \
        [regexp -all -line {^corner \S+ \(.*\): levels$} $output] [regexp -all -line {^corner \S+ \(.*\): ref_a$} $output] \
        [regexp -all -line {^\S+\s+(plus|minus)\s} $output] [regexp -all -line {^\S+\s+Xsha\.XMfor?\s+[0-9.]+\s+[0-9.]+\s+(yes|no)$} $output] \
        [expr {[lindex [split [string trimright $output \n] \n] end] in {PASS FAIL}}]
} -result {1 1 5 3 6 10 1}

# The leasts, the FAIL lines and the verdict worked out again from the
# printed tables: the signal path at the locked corners only, the bias
# cell at every corner and XMfo at ff -40 C
test pasa_levels-run-verdict "the summary and the verdict follow from the tables" -body {
    lassign [pasa_levels_test::real] copy status output
    set signal {}
    set crossing {}
    set bias {}
    set differences {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+-?[0-9.]+\s+-?[0-9.]+\s+(-?[0-9.]+)\s+[0-9.]+\s+(yes|no)$} $line -> corner label value judged]} {
            if {$judged eq "yes" != ($corner in $pasa_levels::locked)} {
                error "$corner judged '$judged'"
            }
            lappend [expr {$judged eq "yes" ? "signal" : "crossing"}] "$label at $corner" $value
        } elseif {[regexp {^(\S+)\s+(Xbias\.\S+)\s+-?[0-9.]+\s+-?[0-9.]+\s+(-?[0-9.]+)\s+-?[0-9.]+$} $line -> corner label value]} {
            lappend bias "$label at $corner" $value
        } elseif {[regexp {^\S+\s+(plus|minus)\s+\S+\s+\S+\s+(-?[0-9.]+)\s} $line -> sign value]} {
            lappend differences $value
        } elseif {[regexp {^ff_cold\s+Xsha\.XMfo\s+([0-9.]+)\s+[0-9.]+\s+yes$} $line -> value]} {
            set follower $value
        }
    }
    set problems {}
    foreach {name entries} [list "signal-path headroom" $signal "signal-path headroom at the crossings" $crossing "bias headroom" $bias] {
        lassign [pasa_levels::least $entries] label value
        if {![regexp -line "^least $name $value V: $label" $output]} {
            lappend problems "no least $name $value V of $label"
        }
    }
    set fails [list [expr {[lindex [pasa_levels::least $signal] 1] < 0.05}] [expr {[lindex [pasa_levels::least $bias] 1] < 0.05}] \
        [expr {[tcl::mathfunc::max {*}[lmap value $differences {expr {abs($value)}}]] > 1}] [expr {$follower < 5}]]
    set printed [list [regexp -line {^FAIL: signal-path headroom below} $output] [regexp -line {^FAIL: bias headroom below} $output] \
        [regexp -line {^FAIL: the ideal ref_a moves} $output] [regexp -line {^FAIL: follower current} $output]]
    if {$fails ne $printed} {
        lappend problems "FAIL lines $printed against $fails from the tables"
    }
    set verdict [lindex [split [string trimright $output \n] \n] end]
    if {$verdict ne [expr {"1" in $fails ? "FAIL" : "PASS"}] || ($verdict eq "PASS") != ($status == 0)} {
        lappend problems "verdict $verdict with exit status $status"
    }
    list $problems [llength $differences]
} -result {{} 6}

# The transient starts from the operating point, so no least exceeds rest.
test pasa_levels-run-rest "no least headroom exceeds the headroom at rest" -body {
    set problems {}
    foreach corner [dict keys $pasa_levels::corners] {
        set result [pasa_levels_test::real_levels $corner]
        dict for {label record} [dict get $result least] {
            set rest [pasa_levels::headroom [dict get $result rest $label]]
            if {[dict get $record headroom] > $rest + 1e-4} {
                lappend problems "$label at $corner: [dict get $record headroom] above $rest"
            }
        }
    }
    set problems
} -result {}

# XMfo joins VDD and sha_out, and XMfs sha_out and VSS.
test pasa_levels-run-hand-vds "the followers' Vds at tt are the node voltages" -body {
    set result [pasa_levels_test::real_levels tt]
    set nodes [dict get $result nodes]
    list [pasa_levels_test::near [dict get $result rest Xsha.XMfo vds] [expr {[dict get $nodes VDD] - [dict get $nodes sha_out]}] 1e-3] \
        [pasa_levels_test::near [dict get $result rest Xsha.XMfs vds] [dict get $nodes sha_out] 1e-3]
} -result {1 1}

# The sink XMfs mirrors the VNF diode XMnfd by their ratio of fingers at
# equal W and L. The follower carries the sink's current less what stage
# B's input draws at rest, which stays within 10%.
test pasa_levels-run-hand-follower "the follower's current at rest is the sink's share" -body {
    lassign [pasa_levels_test::real] copy
    lassign [pasa_levels_test::fingers [file join $copy cells shaper_a.spice] XMfs] sink_w sink_l sink_m
    lassign [pasa_levels_test::fingers [file join $copy cells bias.spice] XMnfd] diode_w diode_l diode_m
    set result [pasa_levels_test::real_levels tt]
    set hand [expr {[dict get $result rest Xbias.XMnfd id] * $sink_m / $diode_m}]
    set follower [dict get $result rest Xsha.XMfo id]
    list [expr {$sink_w == $diode_w && $sink_l == $diode_l}] [expr {abs($follower / $hand - 1) < 0.1}]
} -result {1 1}

cleanupTests
