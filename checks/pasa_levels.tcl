source [file join [file dirname [file normalize [info script]]] csa_levels.tcl]

namespace eval pasa_levels {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # name, then process, temperature and supply
    variable corners {
        tt {tt 27 1.8}
        ss_hot {ss 85 1.8}
        ff_cold {ff -40 1.8}
        ss_cold {ss -40 1.8}
        ff_hot_low {ff 85 1.62}
    }
    variable locked {tt ss_hot ff_cold}
    variable follower_corner ff_cold
    variable headroom_limit 0.050
    variable current_limit 5e-6
    variable agreement 0.01
    variable top pasa
    variable bias_cell bias
    variable exempt {csa XMf pz XMpz}  ;# cell and device, linear by design
    variable follower {Xsha XMfo}
    variable replica_follower {Xsha XMfor}
    variable reference {Xshb REF}  ;# instance and port fed by the ideal source
    variable rf_target 1e6
    variable charge 60e-15
    variable small_charge 10e-15
    variable first 0.5e-6
    variable spacing 4e-6
    variable small_spacing 3e-6
    variable max_step 2e-9
    variable depth 20
    variable bench_nodes {in biasdecay shdn outp outn vdd 0}  ;# on the ports of the top cell
}

# NETLIST TEXT

# Statements of a SPICE text, continuations joined, comments dropped and
# every "name = value" written without spaces
proc pasa_levels::statements {text} {
    set result {}
    foreach line [split $text \n] {
        regsub {(;|\s\$\s).*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "a continuation line opens the text: $line"
            }
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result $line
    }
    return [lmap statement $result {regsub -all {\s*=\s*} $statement =}]
}

proc pasa_levels::words {statement} {
    return [regexp -all -inline {\S+} $statement]
}

# Words that are neither parameters nor the params: keyword
proc pasa_levels::positional {words} {
    return [lmap word $words {
        if {[string match *=* $word] || [string equal -nocase $word params:]} {
            continue
        }
        set word
    }]
}

# Subcircuits of a text as a dict: lower-case name -> {name ports body}
proc pasa_levels::definitions {text} {
    set found {}
    set name ""
    foreach statement [statements $text] {
        set words [words $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "subcircuit $name has no .ends"
            }
            set name [lindex $words 1]
            set ports [positional [lrange $words 2 end]]
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            if {[dict exists $found [string tolower $name]]} {
                error "subcircuit $name defined twice"
            }
            dict set found [string tolower $name] [dict create name $name ports $ports body $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $statement
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $found
}

# DEVICE WALK

# Definition of cell, from the files read so far or else from
# folder/CELL.spice, which is then read
proc pasa_levels::definition {folder cell knownName filesName} {
    upvar 1 $knownName known $filesName files
    set key [string tolower $cell]
    if {![dict exists $known $key]} {
        set path [file join $folder $key.spice]
        if {![file exists $path]} {
            error "unknown subcircuit $cell: no [file tail $path] in $folder"
        }
        set more [definitions [csa_levels::read_file $path]]
        foreach name [dict keys $more] {
            if {[dict exists $known $name]} {
                error "subcircuit [dict get $more $name name] defined twice"
            }
        }
        set known [dict merge $known $more]
        lappend files $path
        if {![dict exists $known $key]} {
            error "[file tail $path] defines no subcircuit $cell"
        }
    }
    return [dict get $known $key]
}

proc pasa_levels::visit {folder cell path cells knownName filesName devicesName} {
    upvar 1 $knownName known $filesName files $devicesName devices
    variable bias_cell
    variable exempt
    variable depth
    if {[llength $path] > $depth} {
        error "[join $path .] lies deeper than $depth levels"
    }
    set definition [definition $folder $cell known files]
    foreach statement [dict get $definition body] {
        set words [words $statement]
        set instance [lindex $words 0]
        set name [concat $path [list $instance]]
        switch -nocase -glob -- $instance {
            X* {}
            M* {
                error "[join $name .] is a MOSFET outside the kit's subcircuits"
            }
            .include - .lib {
                error "[dict get $definition name] includes a file"
            }
            default {
                continue
            }
        }
        set nodes [positional [lrange $words 1 end]]
        set model [lindex $nodes end]
        if {[llength $nodes] < 2} {
            error "[join $name .] names no subcircuit"
        }
        if {[regexp -nocase {^sky130_fd_pr__} $model]} {
            if {[regexp -nocase {^X[SCR]} $instance]} {
                continue
            }
            if {![regexp -nocase {^XM} $instance]} {
                error "[join $name .] is a kit device whose name begins with none of XM, XS, XC and XR"
            }
            if {![regexp -nocase {^sky130_fd_pr__[np]fet} $model]} {
                error "[join $name .] is a $model, not a MOSFET"
            }
            set group signal
            foreach {owner device} $exempt {
                if {[string equal -nocase $owner $cell] && [string equal -nocase $device $instance]} {
                    set group exempt
                }
            }
            if {[string tolower $bias_cell] in [string tolower $cells]} {
                set group bias
            }
            lappend devices [dict create path $name model [string tolower $model] group $group]
            continue
        }
        set inner [definition $folder $model known files]
        if {[llength $nodes] - 1 != [llength [dict get $inner ports]]} {
            error "[join $name .] gives [expr {[llength $nodes] - 1}] nodes to $model, which has [llength [dict get $inner ports]] ports"
        }
        visit $folder $model $name [concat $cells [list $model]] known files devices
    }
}

# Every kit MOSFET under top as {path model group}, where group is signal,
# bias or exempt, and the cell files read on the way, in order
proc pasa_levels::walk {folder top} {
    set known {}
    set files {}
    set devices {}
    visit $folder $top {} [list $top] known files devices
    return [list $devices $files]
}

proc pasa_levels::label {device} {
    return [join [dict get $device path] .]
}

proc pasa_levels::probe {device} {
    return "@m.xdut.[string tolower [label $device]].m[dict get $device model]"
}

proc pasa_levels::group {devices group} {
    return [lmap device $devices {
        if {[dict get $device group] ne $group} {
            continue
        }
        set device
    }]
}

proc pasa_levels::find {devices path} {
    foreach device $devices {
        if {[string equal -nocase [label $device] [join $path .]]} {
            return $device
        }
    }
    error "no device [join $path .]"
}

# Nets of the top cell as net -> bench node: its ports but ground, then
# the nodes of its instances
proc pasa_levels::nets {definition} {
    variable bench_nodes
    set ports [dict get $definition ports]
    if {[llength $ports] != [llength $bench_nodes]} {
        error "[dict get $definition name] has [llength $ports] ports, not [llength $bench_nodes]"
    }
    set nets {}
    foreach port $ports node $bench_nodes {
        if {$node ne "0"} {
            dict set nets $port $node
        }
    }
    foreach statement [dict get $definition body] {
        set words [words $statement]
        if {![string match -nocase X* [lindex $words 0]]} {
            continue
        }
        foreach node [lrange [positional [lrange $words 1 end]] 0 end-1] {
            if {[lsearch -nocase $ports $node] < 0 && [lsearch -nocase [dict keys $nets] $node] < 0} {
                dict set nets $node xdut.[string tolower $node]
            }
        }
    }
    return $nets
}

# IDEAL REFERENCE
# A copy of the top cell's subcircuit named name, in which the node on port
# of instance is a new last port node of the copy. The port's place comes
# from the instance's subcircuit in known.
proc pasa_levels::ideal_copy {text top instance port name node known} {
    set copy {}
    set inside 0
    set found 0
    foreach statement [statements $text] {
        set words [words $statement]
        set first [lindex $words 0]
        if {[string equal -nocase $first .subckt] && [string equal -nocase [lindex $words 1] $top]} {
            set inside 1
            set ports [positional [lrange $words 2 end]]
            set rest [lrange $words [expr {2 + [llength $ports]}] end]
            lappend copy [join [concat .subckt $name $ports $node $rest]]
        } elseif {!$inside} {
            continue
        } elseif {[string equal -nocase $first .ends]} {
            lappend copy .ends
            set inside 0
        } elseif {[string equal -nocase $first $instance]} {
            set nodes [positional [lrange $words 1 end]]
            set cell [string tolower [lindex $nodes end]]
            if {![dict exists $known $cell]} {
                error "$instance is an instance of $cell, which is not read"
            }
            set at [lsearch -nocase [dict get $known $cell ports] $port]
            if {$at < 0} {
                error "$cell has no port $port"
            }
            if {[llength $nodes] - 1 != [llength [dict get $known $cell ports]]} {
                error "$instance does not give every port of $cell a node"
            }
            lset words [expr {$at + 1}] $node
            lappend copy [join $words]
            incr found
        } else {
            lappend copy $statement
        }
    }
    if {![llength $copy]} {
        error "no subcircuit $top"
    }
    if {$found != 1} {
        error "the cell $top has [expr {$found ? $found : "no"}] instance $instance"
    }
    return "[join $copy \n]\n"
}

# DECKS
proc pasa_levels::header {corner} {
    variable corners
    lassign [dict get $corners $corner] process temp vdd
    set header [csa_levels::kit_header $process $temp]
    if {![regsub -line {^\.param vdd=1\.8$} $header ".param vdd=$vdd" header]} {
        error "the kit header sets no supply"
    }
    return "* pasa levels at $process, $temp C, $vdd V\n[string range $header [string first \n $header]+1 end]"
}

# The top cell as instance with the bench's loads, its input and outputs
# named with suffix, and a 1 ns current pulse into its input for each
# {charge time} of pulses
proc pasa_levels::dut {instance cell suffix pulses {extra {}}} {
    variable bench_nodes
    set nodes [lmap node $bench_nodes {expr {$node in {in outp outn} ? "$node$suffix" : $node}}]
    set text "$instance [join $nodes] [concat $extra $cell]\n"
    append text "Cdet$suffix in$suffix 0 12p\nCoutp$suffix outp$suffix 0 2p\nCoutn$suffix outn$suffix 0 2p\n"
    append text "Iin$suffix 0 in$suffix dc 0\n"
    set k 0
    foreach {charge time} $pulses {
        append text [format "Iq%d%s 0 in%s pulse(0 %g %g 0.1n 0.1n 0.9n 1)\n" [incr k] $suffix $suffix [expr {$charge / 1e-9}] $time]
    }
    return $text
}

# The supply, BIASDECAY and SHDN sources, and the control lines that
# search BIASDECAY for rf_target at the corner and leave it there
proc pasa_levels::search {corner results} {
    variable corners
    variable rf_target
    set vdd [lindex [dict get $corners $corner] 2]
    set sources "Vdd vdd 0 {vdd}\nVbiasdecay biasdecay 0 {vdd}\nVshdn shdn 0 0\n"
    set control "setplot const\nlet rf_target = $rf_target\nlet rf_vmax = $vdd\n"
    append control "set rf_source = vbiasdecay\nset rf_probe = iin\nset rf_output = v(xdut.csa_out,in)\n"
    append control ".include benches/rf_search.inc\necho \"biasdecay \$&biasdecay_found\" >> $results\n"
    return [list $sources [csa_levels::inline $control]]
}

# Every device at the operating point, then the least headroom of each
# signal-path device and the least current of each follower over one
# transient with both 60 fC pulses. Every vector has a name of its own, so
# one that fails leaves no earlier value to be printed.
proc pasa_levels::levels_deck {corner project results} {
    variable charge
    variable first
    variable spacing
    variable max_step
    lassign [search $corner $results] sources control
    set devices [dict get $project devices]
    set deck "[header $corner][dict get $project cells]\n$sources"
    append deck [dut Xdut [dict get $project top] {} [list $charge $first -$charge [expr {$first + $spacing}]]]
    append control "op\n"
    dict for {net node} [dict get $project nets] {
        append control "echo \"node $net \$&v($node)\" >> $results\n"
    }
    set judged [group $devices signal]
    foreach device [concat $judged [group $devices bias]] {
        set name [probe $device]
        append control "echo \"level [label $device] vds \$&$name\[vds\] vdsat \$&$name\[vdsat\] id \$&$name\[id\]\" >> $results\n"
    }
    set saves {}
    foreach device $judged {
        lappend saves "[probe $device]\[vds\]" "[probe $device]\[vdsat\]"
    }
    foreach device [dict get $project followers] {
        lappend saves "[probe $device]\[id\]"
    }
    append control "save [join $saves]\n"
    append control "tran 1n [expr {$first + 2 * $spacing}] 0 $max_step\n"
    set k 0
    foreach device $judged {
        set name [probe $device]
        set v d[incr k]
        append control "let ${v}_h = abs($name\[vds\]) - abs($name\[vdsat\])\nlet ${v}_least = vecmin(${v}_h)\n"
        # the mask is 1 where the least is reached, so it picks its time and values
        append control "let ${v}_mask = ${v}_h le ${v}_least\nlet ${v}_at = vecmax(${v}_mask * time)\n"
        append control "let ${v}_vds = vecmax(${v}_mask * abs($name\[vds\]))\n"
        append control "let ${v}_vdsat = vecmax(${v}_mask * abs($name\[vdsat\]))\n"
        append control "echo \"least [label $device] headroom \$&${v}_least at \$&${v}_at vds \$&${v}_vds vdsat \$&${v}_vdsat\" >> $results\n"
    }
    set k 0
    foreach device [dict get $project followers] {
        set name [probe $device]
        set v f[incr k]
        append control "let ${v}_least = vecmin($name\[id\])\nlet ${v}_mask = $name\[id\] le ${v}_least\n"
        append control "let ${v}_at = vecmax(${v}_mask * time)\n"
        append control "echo \"current [label $device] least \$&${v}_least at \$&${v}_at\" >> $results\n"
    }
    return "$deck.control\n$control.endc\n.end\n"
}

# The top cell and its copy with an ideal source on stage B's reference,
# each with its own +10 fC and -10 fC pulses. The source takes the
# operating-point voltage of ref_a in the top cell.
proc pasa_levels::reference_deck {corner project results} {
    variable small_charge
    variable first
    variable small_spacing
    variable max_step
    lassign [search $corner $results] sources control
    set top [dict get $project top]
    set pulses [list $small_charge $first -$small_charge [expr {$first + $small_spacing}]]
    set deck "[header $corner][dict get $project cells]\n[dict get $project copy]\n$sources"
    append deck [dut Xdut $top {} $pulses] [dut Xideal ${top}_ideal_ref _ideal $pulses ref_ideal]
    append deck "Vref_ideal ref_ideal 0 dc 0.6\n"
    append control "op\nlet reference = v(xdut.ref_a)\nalter vref_ideal dc = reference\n"
    append control "echo \"reference \$&reference\" >> $results\n"
    append control "save v(outp) v(outn) v(outp_ideal) v(outn_ideal) v(ref_ideal)\n"
    append control "tran 1n [expr {$first + 2 * $small_spacing}] 0 $max_step\n"
    append control "meas tran source find v(ref_ideal) at=$first\n"
    append control "echo \"source \$&source\" >> $results\n"
    foreach {variant suffix} {replica {} ideal _ideal} {
        append control "let vd_$variant = v(outp$suffix) - v(outn$suffix)\n"
        foreach {sign charge start} [list plus $small_charge $first minus -$small_charge [expr {$first + $small_spacing}]] {
            set v ${variant}_$sign
            append control "meas tran ${v}_base find vd_$variant at=$start\n"
            append control "meas tran ${v}_top max vd_$variant from=$start to=[expr {$start + $small_spacing}]\n"
            append control "meas tran ${v}_bottom min vd_$variant from=$start to=[expr {$start + $small_spacing}]\n"
            # the extreme farther from the baseline is the peak, whatever its sign
            append control "let ${v}_peak = ${v}_top\nif abs(${v}_bottom - ${v}_base) gt abs(${v}_top - ${v}_base)\n"
            append control "let ${v}_peak = ${v}_bottom\nend\n"
            append control "let ${v}_gain = 1e-12 * (${v}_peak - ${v}_base) / $charge\n"
            append control "echo \"gain $variant $sign \$&${v}_gain\" >> $results\n"
        }
    }
    return "$deck.control\n$control.endc\n.end\n"
}

# PARSING
proc pasa_levels::number {} {
    return {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Results of a levels deck as a dict: biasdecay, nodes (net -> V), rest
# (label -> vds vdsat id), least (label -> headroom at vds vdsat) and
# current (label -> least at). Every net, judged device, bias device and
# follower must be there once, with numbers.
proc pasa_levels::parse_levels {output project} {
    set number [number]
    set result [dict create biasdecay {} nodes {} rest {} least {} current {}]
    set devices [concat [group [dict get $project devices] signal] [group [dict get $project devices] bias]]
    set labels [lmap device $devices {label $device}]
    foreach line [split $output \n] {
        if {[regexp {^biasdecay\s} $line]} {
            if {![regexp "^biasdecay ($number)\\s*\$" $line -> value]} {
                error "unreadable line: $line"
            }
            if {[dict get $result biasdecay] ne ""} {
                error "BIASDECAY printed twice"
            }
            dict set result biasdecay $value
        } elseif {[regexp {^node\s} $line]} {
            if {![regexp "^node (\\S+) ($number)\\s*\$" $line -> net value]} {
                error "unreadable line: $line"
            }
            if {[dict exists $result nodes $net]} {
                error "net $net printed twice"
            }
            dict set result nodes $net $value
        } elseif {[regexp {^level\s} $line]} {
            if {![regexp "^level (\\S+) vds ($number) vdsat ($number) id ($number)\\s*\$" $line -> label vds vdsat id]} {
                error "unreadable line: $line"
            }
            if {[dict exists $result rest $label]} {
                error "$label at rest printed twice"
            }
            dict set result rest $label [dict create vds $vds vdsat $vdsat id $id]
        } elseif {[regexp {^least\s} $line]} {
            if {![regexp "^least (\\S+) headroom ($number) at ($number) vds ($number) vdsat ($number)\\s*\$" $line -> label value at vds vdsat]} {
                error "unreadable line: $line"
            }
            if {[dict exists $result least $label]} {
                error "least of $label printed twice"
            }
            dict set result least $label [dict create headroom $value at $at vds $vds vdsat $vdsat]
        } elseif {[regexp {^current\s} $line]} {
            if {![regexp "^current (\\S+) least ($number) at ($number)\\s*\$" $line -> label value at]} {
                error "unreadable line: $line"
            }
            if {[dict exists $result current $label]} {
                error "current of $label printed twice"
            }
            dict set result current $label [dict create least $value at $at]
        } elseif {[string trim $line] ne ""} {
            error "unreadable line: $line"
        }
    }
    if {[dict get $result biasdecay] eq ""} {
        error "no BIASDECAY"
    }
    foreach net [dict keys [dict get $project nets]] {
        if {![dict exists $result nodes $net]} {
            error "no voltage of net $net"
        }
    }
    foreach device $devices {
        set label [label $device]
        if {![dict exists $result rest $label]} {
            error "no operating point of $label"
        }
        if {[dict get $device group] eq "signal" && ![dict exists $result least $label]} {
            error "no least headroom of $label"
        }
    }
    foreach part {rest least} {
        foreach label [dict keys [dict get $result $part]] {
            if {$label ni $labels} {
                error "$label is not a device of the walk"
            }
        }
    }
    foreach device [dict get $project followers] {
        if {![dict exists $result current [label $device]]} {
            error "no current of [label $device]"
        }
    }
    return $result
}

# Results of a reference deck as a dict: reference (ref_a at the operating
# point), source (the ideal source in the transient) and gain (variant ->
# sign -> mV/fC) for the variants replica and ideal and the signs plus and
# minus. The ideal source must stand at ref_a.
proc pasa_levels::parse_reference {output} {
    set number [number]
    set result [dict create reference {} source {} gain {}]
    foreach line [split $output \n] {
        if {[regexp {^(reference|source)\s} $line -> kind]} {
            if {![regexp "^$kind ($number)\\s*\$" $line -> value]} {
                error "unreadable line: $line"
            }
            if {[dict get $result $kind] ne ""} {
                error "the $kind printed twice"
            }
            dict set result $kind $value
        } elseif {[regexp {^gain\s} $line]} {
            if {![regexp "^gain (replica|ideal) (plus|minus) ($number)\\s*\$" $line -> variant sign value]} {
                error "unreadable line: $line"
            }
            if {[dict exists $result gain $variant $sign]} {
                error "$sign gain of the $variant printed twice"
            }
            dict set result gain $variant $sign $value
        } elseif {[regexp {^biasdecay\s} $line]} {
            if {![regexp "^biasdecay ($number)\\s*\$" $line]} {
                error "unreadable line: $line"
            }
        } elseif {[string trim $line] ne ""} {
            error "unreadable line: $line"
        }
    }
    if {[dict get $result reference] eq ""} {
        error "no ref_a voltage"
    }
    if {[dict get $result source] eq ""} {
        error "no voltage of the ideal source"
    }
    if {abs([dict get $result source] - [dict get $result reference]) > 1e-5} {
        error "the ideal source stands at [dict get $result source] V, not at ref_a [dict get $result reference] V"
    }
    foreach variant {replica ideal} {
        foreach sign {plus minus} {
            if {![dict exists $result gain $variant $sign]} {
                error "no $sign gain of the $variant"
            }
        }
    }
    return $result
}

# JUDGING
proc pasa_levels::headroom {record} {
    return [csa_levels::headroom $record]
}

# Least of a list of {label value} pairs, as {label value}
proc pasa_levels::least {entries} {
    return [csa_levels::lowest $entries "nothing to judge"]
}

proc pasa_levels::headroom_passes {value} {
    variable headroom_limit
    return [expr {$value >= $headroom_limit}]
}

proc pasa_levels::current_passes {value} {
    variable current_limit
    return [expr {$value >= $current_limit}]
}

# Relative difference of the ideal-source gain from the replica's
proc pasa_levels::difference {replica ideal} {
    if {$replica == 0} {
        error "no gain through the replica"
    }
    return [expr {$ideal / $replica - 1}]
}

proc pasa_levels::agrees {difference} {
    variable agreement
    return [expr {abs($difference) <= $agreement}]
}

# Devices below the headroom limit in a list of {{label corner ...} value},
# each once at its least, least first, as "label value mV at corner"
proc pasa_levels::shortfalls {entries} {
    set worst {}
    foreach {key value} $entries {
        set label [lindex $key 0]
        if {![headroom_passes $value] && (![dict exists $worst $label] || $value < [lindex [dict get $worst $label] 1])} {
            dict set worst $label [list [lindex $key 1] $value]
        }
    }
    set lines {}
    foreach {label record} [lsort -stride 2 -index {1 1} -real $worst] {
        lassign $record corner value
        lappend lines [format "%s %.1f mV at %s" $label [expr {$value * 1e3}] $corner]
    }
    return $lines
}

# RUN
# The text less its .include lines of cell files, which the walk reads by
# itself; an include of any other file is an error
proc pasa_levels::without_includes {text folder} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            if {![file exists [file join $folder [file tail $name]]]} {
                error "a cell includes $name, which is no cell file"
            }
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Hierarchy of the top cell in folder as a dict: top, devices, cells (the
# text of every cell file read), nets, followers and copy (the top cell
# with an ideal source on the reference)
proc pasa_levels::prepare {folder top} {
    variable follower
    variable replica_follower
    variable reference
    lassign [walk $folder $top] devices files
    set known {}
    set cells ""
    foreach path $files {
        set text [csa_levels::read_file $path]
        set known [dict merge $known [definitions $text]]
        append cells [without_includes $text [file dirname $path]]
    }
    lassign $reference instance port
    set copy [ideal_copy [csa_levels::read_file [lindex $files 0]] $top $instance $port ${top}_ideal_ref ref_ideal $known]
    return [dict create top $top devices $devices cells $cells nets [nets [dict get $known [string tolower $top]]] \
        followers [list [find $devices $follower] [find $devices $replica_follower]] copy $copy]
}

# ngspice prints its notes on stderr unbuffered, which can land inside a
# line of stdout, so the decks write their figures to a file of their own.
proc pasa_levels::results {folder name deck} {
    set results [file join $folder $name.txt]
    file delete $results
    csa_levels::simulate [file join $folder $name.sp] $deck
    if {![file exists $results]} {
        error "ngspice wrote no [file tail $results]"
    }
    return [csa_levels::read_file $results]
}

proc pasa_levels::run_levels {corner folder project} {
    return [parse_levels [results $folder levels_$corner [levels_deck $corner $project levels_$corner.txt]] $project]
}

proc pasa_levels::run_reference {corner folder project} {
    return [parse_reference [results $folder reference_$corner [reference_deck $corner $project reference_$corner.txt]]]
}

proc pasa_levels::say {text} {
    puts $text
    flush stdout
}

proc pasa_levels::describe {corner} {
    variable corners
    lassign [dict get $corners $corner] process temp vdd
    return "$process, $temp C, $vdd V"
}

proc pasa_levels::microseconds {seconds} {
    return [format %.4f [expr {$seconds * 1e6}]]
}

# Runs every corner, prints the tables and returns the list of failures
proc pasa_levels::main {{project ""}} {
    variable root
    variable corners
    variable locked
    variable top
    variable follower_corner
    variable headroom_limit
    variable current_limit
    variable agreement
    variable rf_target
    if {$project ne ""} {
        set root [file normalize $project]
    }
    set csa_levels::root $root
    set folder [file join $root build pasa_levels]
    set design [prepare [file join $root cells] $top]
    set devices [dict get $design devices]
    say [format "%d signal-path devices and %d bias devices; not judged: %s" [llength [group $devices signal]] \
        [llength [group $devices bias]] [join [lmap device [group $devices exempt] {label $device}] ", "]]

    # SIMULATION
    set levels {}
    foreach corner [dict keys $corners] {
        say "corner $corner ([describe $corner]): levels"
        dict set levels $corner [run_levels $corner $folder $design]
    }
    set gains {}
    foreach corner $locked {
        say "corner $corner ([describe $corner]): ref_a"
        dict set gains $corner [run_reference $corner $folder $design]
    }
    set failures {}
    set limit_mv [format %.0f [expr {$headroom_limit * 1e3}]]

    # SIGNAL PATH
    say "\nSIGNAL PATH: least Vds - Vdsat over the transient, +60 fC and -60 fC (V)"
    say [format "%-11s %-16s %8s %8s %8s %10s  %s" corner device vds vdsat headroom "at (us)" judged]
    set entries {}
    set crossing_entries {}
    foreach corner [dict keys $corners] {
        set judged [expr {$corner in $locked}]
        dict for {label record} [dict get $levels $corner least] {
            say [format "%-11s %-16s %8.4f %8.4f %8.4f %10s  %s" $corner $label [dict get $record vds] [dict get $record vdsat] \
                [dict get $record headroom] [microseconds [dict get $record at]] [expr {$judged ? "yes" : "no"}]]
            set key [list $label $corner [dict get $record at]]
            if {$judged} {
                lappend entries $key [dict get $record headroom]
            } else {
                lappend crossing_entries $key [dict get $record headroom]
            }
        }
    }
    lassign [least $entries] key value
    lassign $key label corner at
    set summary [list [format "least signal-path headroom %.4f V: %s at %s, %s us" $value $label $corner [microseconds $at]]]
    lassign [least $crossing_entries] key value
    lassign $key label corner at
    lappend summary [format "least signal-path headroom at the crossings %.4f V: %s at %s, %s us (not judged)" \
        $value $label $corner [microseconds $at]]
    set short [shortfalls $entries]
    if {[llength $short]} {
        lappend failures "signal-path headroom below $limit_mv mV: [join $short {, }]"
    }

    # BIAS CELL
    say "\nBIAS CELL: Vds - Vdsat at the operating point (V)"
    say [format "%-11s %-16s %8s %8s %8s %10s" corner device vds vdsat headroom "id (uA)"]
    set entries {}
    foreach corner [dict keys $corners] {
        foreach device [group $devices bias] {
            set record [dict get $levels $corner rest [label $device]]
            say [format "%-11s %-16s %8.4f %8.4f %8.4f %10.3f" $corner [label $device] [dict get $record vds] \
                [dict get $record vdsat] [headroom $record] [expr {[dict get $record id] * 1e6}]]
            lappend entries [list [label $device] $corner] [headroom $record]
        }
    }
    lassign [least $entries] key value
    lappend summary [format "least bias headroom %.4f V: %s at %s" $value {*}$key]
    set short [shortfalls $entries]
    if {[llength $short]} {
        lappend failures "bias headroom below $limit_mv mV: [join $short {, }]"
    }

    # REF_A
    say "\nREF_A: 10 fC gain of V(OUTP)-V(OUTN) through the replica and from an ideal source (mV/fC)"
    say [format "%-11s %-6s %10s %10s %10s %10s" corner sign replica ideal "diff (%)" "ref_a (V)"]
    set entries {}
    foreach corner $locked {
        set result [dict get $gains $corner]
        foreach sign {plus minus} {
            set replica [dict get $result gain replica $sign]
            set ideal [dict get $result gain ideal $sign]
            set difference [difference $replica $ideal]
            say [format "%-11s %-6s %10.4f %10.4f %10.3f %10.4f" $corner $sign $replica $ideal [expr {$difference * 100}] \
                [dict get $result reference]]
            lappend entries [list $sign $corner] [expr {-abs($difference)}]
            if {![agrees $difference]} {
                lappend failures [format "the ideal ref_a moves the %s gain at %s by %.3f%%, more than %g%%" $sign $corner \
                    [expr {$difference * 100}] [expr {$agreement * 100}]]
            }
        }
    }
    lassign [least $entries] key value
    lappend summary [format "largest ref_a difference %.3f%%: %s at %s" [expr {-$value * 100}] {*}$key]

    # FOLLOWERS
    set followers [dict get $design followers]
    set judged_label [label [lindex $followers 0]]
    say "\nFOLLOWERS: least drain current over the transient (uA), $judged_label judged at $follower_corner"
    say [format "%-11s %-16s %10s %10s  %s" corner device least "at (us)" judged]
    foreach corner [dict keys $corners] {
        foreach device $followers {
            set record [dict get $levels $corner current [label $device]]
            say [format "%-11s %-16s %10.3f %10s  %s" $corner [label $device] [expr {[dict get $record least] * 1e6}] \
                [microseconds [dict get $record at]] [expr {$corner eq $follower_corner && [label $device] eq $judged_label ? "yes" : "no"}]]
        }
    }
    set record [dict get $levels $follower_corner current $judged_label]
    set value [dict get $record least]
    lappend summary [format "least follower current %.3f uA: %s at %s, %s us" [expr {$value * 1e6}] $judged_label \
        $follower_corner [microseconds [dict get $record at]]]
    if {![current_passes $value]} {
        lappend failures [format "follower current %.3f uA of %s at %s is below %g uA" [expr {$value * 1e6}] $judged_label \
            $follower_corner [expr {$current_limit * 1e6}]]
    }

    # VERDICT
    say "\nBIASDECAY for [format %g $rf_target] Ohm: [join [lmap corner [dict keys $corners] {format "%s %.4f V" $corner [dict get $levels $corner biasdecay]}] {, }]"
    foreach line $summary {
        say $line
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        set failed 1
        set failures [list "usage: tclsh [info script] ?project?"]
    } else {
        set failed [catch {pasa_levels::main {*}$argv} failures]
        if {$failed} {
            set failures [list $failures]
        }
    }
    foreach failure $failures {
        puts "FAIL: $failure"
    }
    if {[llength $failures]} {
        puts FAIL
        exit 1
    }
    puts PASS
}
