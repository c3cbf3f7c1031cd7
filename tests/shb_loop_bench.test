package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benches.tcl]
source [file join $benches::root benches shb_loop.tcl]

namespace eval shb_loop_bench {
    variable folder [file join $benches::root build test shb_loop_bench]
    variable names {rs csense g1 r1 c1 g2 ro co}
    variable limit 45
    variable degrees 0.5  ;# allowed miss of the phase margin
    variable outputs {}
}

# HAND CALCULATION
# The stand-ins' common-mode loop per side: the error amplifier g1 r1 with
# its pole r1 c1, the output stage g2 into the node admittance (ro, co, the
# bench's cload and rs in series with the sense node's share 2/(s csense)),
# and the sense divider 1 / (1 + s rs csense / 2).
proc shb_loop_bench::loop {p cload omega} {
    dict with p {}
    set error [benches::cdiv [list [expr {$g1 * $r1}] 0] [list 1 [expr {$omega * $r1 * $c1}]]]
    set sense [benches::cadd [list $rs 0] [list 0 [expr {-2 / ($omega * $csense)}]]]
    set node [benches::cadd [list [expr {1 / $ro}] [expr {$omega * ($co + $cload)}]] \
        [benches::cdiv {1 0} $sense]]
    set divider [benches::cdiv {1 0} [list 1 [expr {$omega * $rs * $csense / 2}]]]
    return [benches::cmul [benches::cmul $error [benches::cdiv [list $g2 0] $node]] $divider]
}

# Phase margin in degrees and unity-gain frequency in MHz, the crossing
# found by bisection in log frequency between 1 kHz and 10 GHz
proc shb_loop_bench::margin {p cload} {
    set low [expr {2 * acos(-1) * 1e3}]
    set high [expr {2 * acos(-1) * 1e10}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[benches::cabs [loop $p $cload $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set degrees [expr {180 + [benches::carg [loop $p $cload $low]] * 180 / acos(-1)}]
    return [list $degrees [expr {$low / (2 * acos(-1)) / 1e6}]]
}

# Every figure that the bench prints, worked out from the stand-in's values.
# At DC each output sits at 0.9 A / (1 + A) with A = g1 r1 g2 ro.
proc shb_loop_bench::expected {p cload} {
    dict with p {}
    set gain [expr {$g1 * $r1 * $g2 * $ro}]
    set rest [expr {0.9 * $gain / (1 + $gain)}]
    lassign [margin $p $cload] degrees unity
    return [dict create rest_outp_v [list $rest] rest_outn_v [list $rest] \
        cm_ugf_mhz [list $unity] cm_pm_deg [list $degrees]]
}

proc shb_loop_bench::parameters {case} {
    variable names
    return [benches::parameters [benches::case shb_loop_standin_$case] $names]
}

# RUNS
# Figures of the bench, or of a patched copy, on a stand-in at tt
proc shb_loop_bench::output {case cload {bench ""}} {
    variable folder
    variable outputs
    set key $case/$cload/$bench
    if {![dict exists $outputs $key]} {
        set run [file join $folder [string map {/ _} $key]]
        file mkdir $run
        set broken [csa_levels::read_file [benches::case shb_loop_standin_$case]]
        set header [csa_levels::kit_header tt 27]
        if {$bench eq ""} {
            set figures [shb_loop::measure $run $header $broken $cload]
        } else {
            set figures [patched_measure $bench $run $header $broken $cload]
        }
        dict set outputs $key [dict map {name value} $figures {list $value}]
    }
    return [dict get $outputs $key]
}

# The phase margin may miss the hand by its own allowance in degrees, the
# other figures by the shared 2%
proc shb_loop_bench::compare {printed hand} {
    variable degrees
    set problems [benches::compare $printed $hand]
    if {[dict exists $printed cm_pm_deg] && [llength [dict get $printed cm_pm_deg]] == 1} {
        set value [lindex [dict get $printed cm_pm_deg] 0]
        set wanted [lindex [dict get $hand cm_pm_deg] 0]
        if {[string is double -strict $value] && abs($value - $wanted) > $degrees} {
            lappend problems [format "cm_pm_deg is %s against %.3f" $value $wanted]
        }
    }
    return $problems
}

proc shb_loop_bench::check {case cload {bench ""}} {
    set hand [expected [parameters $case] [benches::spice_value $cload]]
    return [compare [output $case $cload $bench] $hand]
}

# The bench with a planted bug of tests/faults applied to a copy of its deck
proc shb_loop_bench::patched_measure {fault run header broken cload} {
    variable folder
    set copy [file join $folder $fault]
    file delete -force $copy
    file mkdir [file join $copy benches]
    file copy [file join $benches::root benches shb_loop.sp] [file join $copy benches shb_loop.sp]
    exec patch -s -p1 -d $copy -i [file join $benches::root tests faults $fault.patch]
    set saved $shb_loop::root
    set shb_loop::root $copy
    catch {shb_loop::measure $run $header $broken $cload} result options
    set shb_loop::root $saved
    return -options $options $result
}

# STAND-INS AGAINST THE HAND CALCULATION
foreach {case cload} {wide 2p wide 0 below 2p above 2p} {
    test shb_loop_bench-standin-$case-$cload "bench figures of stand-in $case with $cload per output match the hand calculation" -body {
        shb_loop_bench::check $case $cload
    } -result {}
}

# THE STAND-INS BY HAND
test shb_loop_bench-hand-margins "the stand-ins have the phase margins that their first lines state" -body {
    lmap case {wide below above} {
        format %.1f [lindex [shb_loop_bench::margin [shb_loop_bench::parameters $case] 2e-12] 0]
    }
} -result {70.0 44.0 46.0}

# THE BENCH ON THE LIMIT
test shb_loop_bench-limit "the bench prints the stand-ins next to the limit on the side that they are named for" -body {
    lmap case {below above} {
        expr {[dict get [shb_loop_bench::output $case 2p] cm_pm_deg] > $shb_loop_bench::limit}
    }
} -result {0 1}

# WRONG FIGURES MUST FAIL
test shb_loop_bench-wrong "the comparison fails a margin 1 degree off, a halved frequency and a swapped rest level" -body {
    set hand [shb_loop_bench::expected [shb_loop_bench::parameters wide] 2e-12]
    set printed [shb_loop_bench::output wide 2p]
    set off [dict replace $printed cm_pm_deg [expr {[dict get $printed cm_pm_deg] + 1}]]
    set slow [dict replace $printed cm_ugf_mhz [expr {[dict get $printed cm_ugf_mhz] / 2}]]
    set low [dict replace $printed rest_outp_v [expr {[dict get $printed rest_outp_v] * 0.9}]]
    lmap figures [list $off $slow $low] {
        llength [shb_loop_bench::compare $figures $hand]
    }
} -result {1 1 1}

# BROKEN LOOPS MUST FAIL THE RUN
test shb_loop_bench-positive "a loop of positive feedback fails the run" -body {
    shb_loop_bench::output positive 2p
} -returnCodes error -match glob -result {*not negative feedback*}

test shb_loop_bench-weak "a loop gain under 1 at the lowest frequency fails the run" -body {
    shb_loop_bench::output weak 2p
} -returnCodes error -match glob -result {*not above 1*}

# PLANTED BUGS MUST FAIL
# Each patch of tests/faults is applied to a copy of the deck, which runs on
# the wide stand-in and must miss the hand calculation.
foreach fault {shb_loop_voltage_only shb_loop_one_side} {
    test shb_loop_bench-fault-$fault "the bench with $fault misses the hand calculation" -body {
        expr {[llength [benches::outcome {shb_loop_bench::check wide 2p $fault}]] > 0}
    } -result 1
}

# THE LOOP BREAK
# Names of the transistors whose drain or source break_outputs moves, as
# {name node} for each moved terminal
proc shb_loop_bench::moved {netlist} {
    set before [dict create]
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^[xm]} $line]} {
            dict set before [lindex $line 0] $line
        }
    }
    set moves {}
    foreach line [split [shb_loop::break_outputs $netlist] \n] {
        set name [lindex $line 0]
        if {[dict exists $before $name] && [dict get $before $name] ne $line} {
            foreach index {1 2 3 4} {
                set node [lindex $line $index]
                if {$node ne [lindex [dict get $before $name] $index]} {
                    lappend moves [list $name $node]
                }
            }
        }
    }
    return [lsort $moves]
}

test shb_loop_bench-break-schematic "the break moves the output devices and shutdown switches of the schematic, and nothing else" -body {
    shb_loop_bench::moved [csa_levels::read_file [file join $benches::root cells shaper_b.spice]]
} -result {{XM2n outn_drive} {XM2p outp_drive} {XM3n outn_drive} {XM3p outp_drive} {XSn outn_drive} {XSp outp_drive}}

test shb_loop_bench-break-ports "the broken cell has the two drive nodes as ports after the cell's own" -body {
    set broken [shb_loop::break_outputs [csa_levels::read_file [file join $benches::root cells shaper_b.spice]]]
    lindex [split $broken \n] 0
} -result {.subckt shaper_b_broken SHA REF OUTP OUTN SHDN VPB VNB VDD VSS outp_drive outn_drive}

test shb_loop_bench-break-continued "a transistor written over two lines is joined and moved" -body {
    shb_loop_bench::moved ".subckt shaper_b OUTP OUTN VSS\nX1 outp g VSS VSS\n+ sky130_fd_pr__nfet_01v8 w=1 l=1\nX2 VSS g OUTN VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=1\nX3 OUTP OUTN VSS sky130_fd_pr__res_high_po_0p35 l=10\n.ends"
} -result {{X1 outp_drive} {X2 outn_drive}}

foreach {case netlist message} {
    no-cell      "X1 OUTP g VSS VSS sky130_fd_pr__nfet_01v8" {*0 cells shaper_b*}
    two-cells    ".subckt shaper_b OUTP OUTN\n.ends\n.subckt shaper_b OUTP OUTN\n.ends" {*2 cells shaper_b*}
    no-ends      ".subckt shaper_b OUTP OUTN\nX1 OUTP g VSS VSS sky130_fd_pr__nfet_01v8" {*no .ends*}
    no-port      ".subckt shaper_b OUTP VSS\nX1 OUTP g VSS VSS sky130_fd_pr__nfet_01v8\n.ends" {*no port OUTN*}
    no-driver    ".subckt shaper_b OUTP OUTN VSS\nX1 OUTP g VSS VSS sky130_fd_pr__nfet_01v8\nX2 OUTN VSS sky130_fd_pr__res_high_po_0p35 l=1\n.ends" {*drives OUTN*}
} {
    test shb_loop_bench-break-$case "the break refuses a netlist with $case" -body {
        shb_loop::break_outputs $netlist
    } -returnCodes error -match glob -result $message
}

# THE MARGIN FROM THE LOOP GAIN
# Rows of {frequency magnitude phase}, phases in degrees here and radians
# for the procedure
proc shb_loop_bench::rows {points} {
    return [lmap {frequency magnitude degrees} $points {
        list $frequency $magnitude [expr {$degrees * acos(-1) / 180}]
    }]
}

test shb_loop_bench-margin-interpolated "the crossing is interpolated in log frequency and log magnitude" -body {
    lassign [shb_loop::margin [shb_loop_bench::rows {1e3 100 -10 1e6 4 -100 1e7 0.25 -160}]] degrees unity
    format "%.3f %.4g" $degrees $unity
} -result {50.000 3.162e+06}

foreach {case points message} {
    flat-below  {1e3 1 -10 1e6 0.5 -90}                          {*not above 1*}
    turned      {1e3 100 180 1e6 0.5 90}                         {*not negative feedback*}
    no-crossing {1e3 100 -10 1e6 2 -90}                          {*crosses 1 0 times*}
    twice       {1e3 100 -10 1e6 0.5 -100 1e7 2 -120 1e8 0.5 -170} {*crosses 1 3 times*}
} {
    test shb_loop_bench-margin-$case "the margin fails a loop that is $case" -body {
        shb_loop::margin [shb_loop_bench::rows $points]
    } -returnCodes error -match glob -result $message
}

# GARBLED AND MISSING LOOP FILES
proc shb_loop_bench::loop_file {name text} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test shb_loop_bench-read "a well-formed file reads as its rows" -body {
    shb_loop::read_loop [shb_loop_bench::loop_file good " 1e3 10 1e3 -0.5\n 1e4 0.5 1e4 -1.5\n"]
} -result {{1e3 10 -0.5} {1e4 0.5 -1.5}}

foreach {case text message} {
    short   " 1e3 10 1e3 -0.5\n"                          {*holds 1 points*}
    garbled " 1e3 10 1e3 -0.5\n 1e4 0.5x 1e4 -1.5\n"      {*unreadable line*}
    nan     " 1e3 10 1e3 -0.5\n 1e4 nan 1e4 -1.5\n"       {*unreadable line*}
    columns " 1e3 10 1e3\n 1e4 0.5 1e4\n"                 {*unreadable line*}
    shifted " 1e3 10 1e3 -0.5\n 1e4 0.5 2e4 -1.5\n"       {*frequency columns*}
} {
    test shb_loop_bench-read-$case "a loop file that is $case fails" -body {
        shb_loop::read_loop [shb_loop_bench::loop_file $case $text]
    } -returnCodes error -match glob -result $message
}

test shb_loop_bench-read-missing "a missing loop file fails" -body {
    shb_loop::read_loop [file join $shb_loop_bench::folder no_such.txt]
} -returnCodes error -match glob -result {*no_such.txt*}

test shb_loop_bench-main-unset "the command fails when signoff has not set its netlist" -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    shb_loop::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set}

cleanupTests
