namespace eval csa_levels {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt {tt 27} ss_hot {ss 85} ff_cold {ff -40}}
    variable devices {XMin XMcn XMcp XMp}
    variable points {rest up down}
    variable charge 60e-15
    variable limit 0.050
    variable sweep_max 3e-6
    variable sweep_step 2e-9
}

proc csa_levels::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# KIT MODELS
# The corner's section of the kit library with every include made absolute,
# which loads in a fraction of the time that .lib takes.
proc csa_levels::kit_header {process temp} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [read_file $library]
    set folder [file dirname $library]
    set inside 0
    set header "* csa at $process, $temp C\n"
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.lib\\s+$process\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            append header ".include [file join $folder $path]\n"
        } elseif {$inside && [regexp -nocase {^\.param} $line]} {
            append header $line\n
        }
    }
    if {!$inside} {
        error "no section $process in $library"
    }
    append header ".temp $temp\n.param vdd=1.8\n"
    return $header
}

# Inline every .include that names a file of the project, as signoff does.
proc csa_levels::inline {text} {
    variable root
    set result ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            append result [inline [read_file [file join $root $path]]]
        } else {
            append result $line\n
        }
    }
    return $result
}

# Model of each signal-path device, read from the cell.
proc csa_levels::models {cell} {
    variable devices
    set found {}
    foreach device $devices {
        if {![regexp -nocase -line "^$device\\s.*\\s(sky130_fd_pr__\[a-z0-9_\]+)\\s" $cell -> model]} {
            error "the cell has no device $device"
        }
        dict set found $device [string tolower $model]
    }
    return $found
}

# Model and parameters of the feedback capacitor XCf, which must join IN
# and OUT.
proc csa_levels::feedback {cell} {
    if {![regexp -nocase -line {^XCf\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap\S+)((?:\s+\S+=\S+)*)\s*$} $cell -> first second model parameters]} {
        error "the cell has no feedback capacitor XCf"
    }
    if {[lsort [string tolower [list $first $second]]] ne {in out}} {
        error "XCf joins $first and $second, not IN and OUT"
    }
    return [list [string tolower $model] [string trim $parameters]]
}

proc csa_levels::probe {device model} {
    return "@m.xdut.[string tolower $device].m$model"
}

# NGSPICE DECK
# OUT is held by a DC current into IN, swept from 0 so that every point
# continues from a converged one, with BIASDECAY at VDD so Mf carries the
# current for both signs. Each quantity is read where OUT crosses its target.
# The swing is the charge over a copy of the cell's own Cf, measured in an AC
# run of the same deck.
proc csa_levels::deck {cell process temp} {
    variable charge
    variable sweep_max
    variable sweep_step
    set models [models $cell]
    set saves {}
    dict for {device model} $models {
        foreach quantity {vds vdsat id gm} {
            lappend saves "[probe $device $model]\[$quantity\]"
        }
    }
    lassign [feedback $cell] cf_model cf_parameters
    set control ".control\nsetplot const\nlet rest = 0\nlet target = 0\nlet cf = 0\nlet swing = 0\nsave all [join $saves]\n"
    append control "ac lin 1 1meg 1meg\nlet cf = -imag(i(vcfref)) / (2 * pi * real(frequency))\nlet swing = $charge / cf\n"
    append control "echo \"swing cf \$&cf swing \$&swing\"\n"
    append control "op\nlet rest = v(out)\n"
    append control "echo \"node rest out \$&v(out) in \$&v(in) x \$&v(xdut.x) y \$&v(xdut.y) vdd \$&v(vdd)\"\n"
    dict for {device model} $models {
        set name [probe $device $model]
        append control "echo \"level rest $device vds \$&$name\[vds\] vdsat \$&$name\[vdsat\] id \$&$name\[id\] gm \$&$name\[gm\]\"\n"
    }
    foreach {point sign} {up -1 down 1} {
        append control "let target = rest [expr {$sign < 0 ? "+" : "-"}] swing\n"
        append control "dc iin 0 [expr {$sign * $sweep_max}] [expr {$sign * $sweep_step}]\n"
        # every measure has a name of its own, so one that fails leaves no
        # earlier value behind to be printed
        foreach {node label} {out out in in xdut.x x xdut.y y vdd vdd} {
            append control "meas dc ${point}_$label find v($node) when v(out)=\$&target\n"
        }
        append control "echo \"node $point out \$&${point}_out in \$&${point}_in x \$&${point}_x y \$&${point}_y vdd \$&${point}_vdd\"\n"
        dict for {device model} $models {
            set name [probe $device $model]
            set prefix [string tolower ${point}_$device]
            foreach quantity {vds vdsat id gm} {
                append control "meas dc ${prefix}_$quantity find $name\[$quantity\] when v(out)=\$&target\n"
            }
            append control "echo \"level $point $device vds \$&${prefix}_vds vdsat \$&${prefix}_vdsat id \$&${prefix}_id gm \$&${prefix}_gm\"\n"
        }
    }
    append control ".endc\n"
    set bench "Iin 0 in dc 0\nXCfref cfref 0 $cf_model $cf_parameters\nVcfref cfref 0 dc 0 ac 1\n.include benches/csa_fixture.inc\n"
    return "[kit_header $process $temp]$cell\n[inline $bench]$control.end\n"
}

# PARSING
# Returns a dict point -> device -> {vds vdsat id gm}, a dict point -> node
# voltages and a dict of cf and swing. Every point and device must be
# present once, with numbers.
proc csa_levels::parse {output} {
    variable devices
    variable points
    set levels {}
    set nodes {}
    set swing {}
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $output \n] {
        if {[regexp {^level\s} $line]} {
            if {![regexp "^level (\\S+) (\\S+) vds ($number) vdsat ($number) id ($number) gm ($number)\\s*\$" $line -> point device vds vdsat id gm]} {
                error "unreadable line: $line"
            }
            if {[dict exists $levels $point $device]} {
                error "$device at $point printed twice"
            }
            dict set levels $point $device [dict create vds $vds vdsat $vdsat id $id gm $gm]
        } elseif {[regexp {^node\s} $line]} {
            if {![regexp "^node (\\S+) out ($number) in ($number) x ($number) y ($number) vdd ($number)\\s*\$" $line -> point out in x y vdd]} {
                error "unreadable line: $line"
            }
            dict set nodes $point [dict create out $out in $in x $x y $y vdd $vdd]
        } elseif {[regexp {^swing\s} $line]} {
            if {![regexp "^swing cf ($number) swing ($number)\\s*\$" $line -> cf value]} {
                error "unreadable line: $line"
            }
            if {[dict size $swing]} {
                error "the swing printed twice"
            }
            if {$cf <= 0 || $value <= 0} {
                error "Cf of $cf F gives no swing"
            }
            set swing [dict create cf $cf swing $value]
        }
    }
    if {![dict size $swing]} {
        error "no swing"
    }
    foreach point $points {
        if {![dict exists $nodes $point]} {
            error "no node voltages at $point"
        }
        foreach device $devices {
            if {![dict exists $levels $point $device]} {
                error "no levels of $device at $point"
            }
        }
    }
    return [list $levels $nodes $swing]
}

proc csa_levels::headroom {record} {
    return [expr {abs([dict get $record vds]) - abs([dict get $record vdsat])}]
}

# The least value of a list of {label value}, returned as {label value};
# an empty list fails with message
proc csa_levels::lowest {entries message} {
    if {[llength $entries] == 0} {
        error $message
    }
    set best {}
    foreach {label value} $entries {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $label $value]
        }
    }
    return $best
}

# Least Vds - Vdsat over a list of {label record}, returned as {label headroom}.
proc csa_levels::least {entries} {
    set values {}
    foreach {label record} $entries {
        lappend values $label [headroom $record]
    }
    return [lowest $values "no levels to judge"]
}

proc csa_levels::passes {value} {
    variable limit
    return [expr {$value >= $limit}]
}

# Table rows of every point and device of one corner, and the entries that
# least judges.
proc csa_levels::report {corner levels} {
    variable points
    variable devices
    set rows {}
    set entries {}
    foreach point $points {
        foreach device $devices {
            set record [dict get $levels $point $device]
            lappend rows [format "%-8s %-6s %-6s %9.4f %9.4f %9.4f" $corner $point $device \
                [dict get $record vds] [dict get $record vdsat] [headroom $record]]
            lappend entries "$device at $corner, OUT $point" $record
        }
    }
    return [list $rows $entries]
}

# Runs ngspice in the deck's folder with the settings that signoff gives it,
# one thread included, and returns its output. The level decks leave out the
# hsa compatibility, which slows their DC sweeps thirtyfold and reads the
# same values.
proc csa_levels::ngspice {path {compatibility hsa}} {
    set folder [file dirname [file normalize $path]]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    if {$compatibility ne ""} {
        puts $handle "set ngbehavior=$compatibility"
    }
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $path] 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed on $path: [string range $output end-600 end]"
    }
    if {[regexp -line {^Error.*$} $output message]} {
        error "ngspice on $path: $message"
    }
    return $output
}

# Writes deck to path and runs it
proc csa_levels::simulate {path deck {compatibility hsa}} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return [ngspice $path $compatibility]
}

proc csa_levels::run_corner {corner cell folder} {
    variable corners
    lassign [dict get $corners $corner] process temp
    return [parse [simulate [file join $folder $corner.sp] [deck $cell $process $temp] ""]]
}

proc csa_levels::main {} {
    variable root
    variable corners
    variable limit
    set cell [read_file [file join $root cells csa.spice]]
    set entries {}
    puts [format "%-8s %-6s %-6s %9s %9s %9s" corner point device vds vdsat headroom]
    foreach corner [dict keys $corners] {
        lassign [run_corner $corner $cell [file join $root build csa_levels]] levels nodes swing
        lassign [report $corner $levels] rows more
        puts [join $rows \n]
        puts [format "swing %s %.2f mV, Cf %.2f fF" $corner [expr {[dict get $swing swing] * 1e3}] \
            [expr {[dict get $swing cf] * 1e15}]]
        lappend entries {*}$more
    }
    lassign [least $entries] label value
    puts [format "least Vds - Vdsat = %.4f V (%s)" $value $label]
    if {![passes $value]} {
        puts "FAIL: below [expr {$limit * 1e3}] mV"
        exit 1
    }
    puts "PASS"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch csa_levels::main message]} {
        puts "FAIL: $message"
        exit 1
    }
}
