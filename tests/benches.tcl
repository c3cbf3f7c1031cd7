source [file join [file dirname [file normalize [info script]]] .. checks csa_levels.tcl]

namespace eval benches {
    variable root $csa_levels::root
    variable tolerance 0.02
}

# SPICE NUMBERS
proc benches::spice_value {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {$suffix ne "" && [string first $name $suffix] == 0} {
            return [expr {$number * $scale}]
        }
    }
    if {$suffix ne ""} {
        error "unknown suffix in $text"
    }
    return [expr {double($number)}]
}

# Every name set by a .param line of a file; each of required must be there.
proc benches::parameters {path {required {}}} {
    set result {}
    foreach line [split [csa_levels::read_file $path] \n] {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            set words [regsub -all {\s*=\s*} [string trim $assignments] " "]
            if {[llength $words] % 2} {
                error "$path: unreadable line '$line'"
            }
            foreach {name value} $words {
                dict set result $name [spice_value $value]
            }
        }
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$path sets no $name"
        }
    }
    return $result
}

# COMPLEX ARITHMETIC
proc benches::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc benches::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc benches::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc benches::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc benches::carg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0])}]
}

# DECK AND RUN
# The deck is built as signoff builds it: the kit models of the tt corner,
# the cell, then the bench without its title and with its includes inlined.
# Each entry of values becomes a .param line after the bench's own.
proc benches::deck {cell bench {values {}}} {
    set body [join [lrange [split $bench \n] 1 end] \n]
    set body [regsub {\.end\s*$} [csa_levels::inline $body] ""]
    set overrides ""
    dict for {name value} $values {
        append overrides ".param $name=$value\n"
    }
    return "[csa_levels::kit_header tt 27]$cell\n$body$overrides.end\n"
}

# Runs the deck in folder/name.sp and returns the output of ngspice.
proc benches::run {folder name cell bench {values {}}} {
    return [csa_levels::simulate [file join $folder $name.sp] [deck $cell $bench $values]]
}

proc benches::bench {name} {
    variable root
    return [csa_levels::read_file [file join $root benches $name.sp]]
}

proc benches::case {name} {
    variable root
    return [file join $root tests cases $name.spice]
}

# Replaces one exact line of the bench; fails unless the line is there once.
proc benches::patch {bench old new} {
    set count [regsub -all -line "^[regsub -all {[][\\$^.*+?(){}|]} $old {\\&}]\$" $bench [string map {\\ \\\\ & \\&} $new] result]
    if {$count != 1} {
        error "the bench has $count lines '$old'"
    }
    return $result
}

# FIGURES
# Every 'name = value' line, each value kept as printed and in order.
proc benches::figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

# Problems of the printed figures against the expected ones. expected holds
# a list of values for each name, one for each time it must be printed. A
# value may miss by the tolerance of its size or by its name's entry in
# floors, whichever is larger, so a hand value of 0 needs a floor.
proc benches::compare {printed expected {floors {}}} {
    variable tolerance
    set problems {}
    dict for {name values} $expected {
        if {![dict exists $printed $name]} {
            lappend problems "$name missing"
            continue
        }
        set texts [dict get $printed $name]
        if {[llength $texts] != [llength $values]} {
            lappend problems "$name printed [llength $texts] times"
            continue
        }
        set floor [expr {[dict exists $floors $name] ? [dict get $floors $name] : 0.0}]
        foreach text $texts value $values {
            if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
                lappend problems "$name is '$text'"
            } elseif {abs($text - $value) > max($tolerance * abs($value), $floor)} {
                lappend problems [format "%s is %s against %.6g" $name $text $value]
            }
        }
    }
    dict for {name texts} $printed {
        if {![dict exists $expected $name]} {
            lappend problems "$name printed but not expected"
        }
    }
    return $problems
}

# The problems that script returns, or the failure of its run as one
# problem, so a patched bench fails whether it prints wrong figures or none.
proc benches::outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list "run failed: [string range $result 0 300]"]
    }
    return $result
}
