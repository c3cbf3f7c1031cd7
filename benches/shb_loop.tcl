source [file join [file dirname [file normalize [info script]]] .. checks csa_levels.tcl]

namespace eval shb_loop {
    variable root $csa_levels::root
    variable sides {OUTP outp_drive OUTN outn_drive}
}

# NETLIST WITH THE LOOP BROKEN
# Every transistor of shaper_b with a drain or source on OUTP or OUTN moves
# that terminal onto outp_drive or outn_drive, which become two more ports
# of a cell named shaper_b_broken. Continuation lines are joined first.
proc shb_loop::break_outputs {netlist} {
    variable sides
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    set inside 0
    set found 0
    set moved [dict create OUTP 0 OUTN 0]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+shaper_b\s+(.*)$} $line -> ports]} {
            set upper [string toupper $ports]
            foreach port {OUTP OUTN} {
                if {$port ni $upper} {
                    error "shaper_b has no port $port"
                }
            }
            lappend result ".subckt shaper_b_broken $ports outp_drive outn_drive"
            set inside 1
            incr found
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            lappend result ".ends shaper_b_broken"
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase {^\s*[xm]} $line] && [regexp -nocase {\ssky130_fd_pr__[np]fet} $line]} {
            set words [regexp -all -inline {\S+} $line]
            foreach index {1 3} {
                set net [string toupper [lindex $words $index]]
                if {[dict exists $sides $net]} {
                    lset words $index [dict get $sides $net]
                    dict incr moved $net
                }
            }
            lappend result [join $words]
            continue
        }
        lappend result $line
    }
    if {$found != 1} {
        error "the netlist holds $found cells shaper_b, not one"
    }
    if {$inside} {
        error "shaper_b has no .ends"
    }
    dict for {port count} $moved {
        if {$count == 0} {
            error "no transistor of shaper_b drives $port"
        }
    }
    return [join $result \n]
}

# DECK
# broken is the netlist of shaper_b_broken, which break_outputs makes
proc shb_loop::deck {header broken cload} {
    variable root
    set bench [csa_levels::read_file [file join $root benches shb_loop.sp]]
    set body [join [lrange [split $bench \n] 1 end] \n]
    set body [regsub {\.end\s*$} [csa_levels::inline $body] ""]
    return "[lindex [split $bench \n] 0]\n$header\n$broken\n$body.param cload=$cload\n.end\n"
}

# LOOP GAIN
# Rows of {frequency magnitude phase} from the file that wrdata writes,
# whose columns are frequency and magnitude, then frequency and the phase
# in radians.
proc shb_loop::read_loop {path} {
    set rows {}
    foreach line [split [csa_levels::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "unreadable line in $path: '$line'"
        }
        foreach word $words {
            # string is double also takes nan and inf
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $word]} {
                error "unreadable line in $path: '$line'"
            }
        }
        lassign $words frequency magnitude again phase
        if {$frequency != $again} {
            error "the two frequency columns of $path differ at $frequency"
        }
        lappend rows [list $frequency $magnitude $phase]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] points"
    }
    return $rows
}

# Phase margin in degrees and the unity-gain frequency in Hz. The loop must
# be negative feedback above unity gain at the lowest frequency and cross
# unity once; the crossing is interpolated in log frequency and log
# magnitude, and the phase in log frequency.
proc shb_loop::margin {rows} {
    lassign [lindex $rows 0] frequency magnitude phase
    if {$magnitude <= 1} {
        error "the loop gain is $magnitude at $frequency Hz, not above 1"
    }
    if {cos($phase) <= 0} {
        error [format "the loop turns the signal by %.1f degrees at %g Hz, so it is not negative feedback" \
            [expr {$phase * 180 / acos(-1)}] $frequency]
    }
    set crossings {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows $k-1] f1 m1 p1
        lassign [lindex $rows $k] f2 m2 p2
        if {($m1 > 1) != ($m2 > 1)} {
            set fraction [expr {log($m1) / (log($m1) - log($m2))}]
            set unity [expr {exp(log($f1) + $fraction * (log($f2) - log($f1)))}]
            set turn [expr {$p1 + $fraction * ($p2 - $p1)}]
            lappend crossings [list $unity [expr {180 + $turn * 180 / acos(-1)}]]
        }
    }
    if {[llength $crossings] != 1} {
        error "the loop gain crosses 1 [llength $crossings] times"
    }
    lassign [lindex $crossings 0] unity degrees
    return [list $degrees $unity]
}

# RUN
# Figures of one run in folder as a dict of name and printed value
proc shb_loop::measure {folder header broken cload} {
    set path [file join $folder shb_loop.txt]
    file delete $path
    set output [csa_levels::simulate [file join $folder shb_loop.sp] [deck $header $broken $cload]]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(rest_out[pn]_v) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {rest_outp_v rest_outn_v} {
        if {![dict exists $figures $name]} {
            error "the run printed no $name"
        }
    }
    lassign [margin [read_loop $path]] degrees unity
    dict set figures cm_ugf_mhz [format %.4f [expr {$unity / 1e6}]]
    dict set figures cm_pm_deg [format %.3f $degrees]
    return $figures
}

proc shb_loop::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set cload [expr {[info exists ::env(SIGNOFF_CLOAD)] ? $::env(SIGNOFF_CLOAD) : "2p"}]
    set figures [measure $::env(SIGNOFF_DIR) [csa_levels::read_file $::env(SIGNOFF_HEADER)] \
        [break_outputs [csa_levels::read_file $::env(SIGNOFF_NETLIST)]] $cload]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch shb_loop::main message]} {
        puts "Error: $message"
        exit 1
    }
}
