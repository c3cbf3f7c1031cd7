source [file join [file dirname [info script]] .. .. checks csa_levels.tcl]

namespace eval study {
    variable root $csa_levels::root
    variable corners {ss_hot ff_cold tt}
    variable inputs {nfet_01v8 nfet_01v8_lvt}
}

# The cell with its input device changed to the given model.
proc study::variant {cell model} {
    if {![regsub -line -nocase {^(XMin\s.*\s)sky130_fd_pr__\S+} $cell "\\1sky130_fd_pr__$model" result]} {
        error "the cell has no input device XMin"
    }
    return $result
}

# One line a device of the bias cell, adding its output noise power behind
# the CR-RC to bias_power. The fixture names the bias instance Xbias.
proc study::bias_shares {bias} {
    set lines {}
    foreach line [split [string map [list "\n+" " "] $bias] \n] {
        if {![regexp -nocase {^(X\S+)\s} $line -> name]} {
            continue
        }
        set words [lsearch -all -inline -not -glob [lrange $line 1 end] *=*]
        set model [string tolower [lindex $words end]]
        set name [string tolower $name]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            set vectors [list onoise.m.xbias.$name.m$model]
        } elseif {[regexp {^sky130_fd_pr__res_high_po} $model]} {
            set vectors [list onoise_r.xbias.$name.rbody onoise_r.xbias.$name.rhead]
        } else {
            error "no noise vector known for $name ($model) of the bias cell"
        }
        foreach vector $vectors {
            lappend lines "let bias_power = bias_power + vecmax(integ($vector^2 * weight))"
        }
    }
    if {![llength $lines]} {
        error "the bias cell has no devices"
    }
    return [join $lines \n]
}

proc study::run {corner model cell folder} {
    variable root
    lassign [dict get $csa_levels::corners $corner] process temp
    set body [join [lrange [split [csa_levels::read_file [file join $root benches study csa_study.sp]] \n] 1 end] \n]
    set models [csa_levels::models $cell]
    set bias [csa_levels::read_file [file join $root cells bias.spice]]
    set body [string map [list INPUT_MODEL sky130_fd_pr__$model XMCN_MODEL [dict get $models XMcn] \
        XMCP_MODEL [dict get $models XMcp] XMP_MODEL [dict get $models XMp] XMF_MODEL sky130_fd_pr__nfet_01v8 \
        BIAS_SHARES [bias_shares $bias]] $body]
    set path [file join $folder ${corner}_$model.sp]
    set output [csa_levels::simulate $path "[csa_levels::kit_header $process $temp]$cell\n[csa_levels::inline $body]"]
    set result {}
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach line [split $output \n] {
        if {[regexp "^biasdecay_v = ($number)" $line -> value]} {
            dict set result biasdecay $value
        } elseif {[regexp "^study op in ($number) id ($number) gm ($number) vdsat ($number) cgg ($number)" $line -> in id gm vdsat cgg]} {
            dict set result op [dict create in $in id $id gm $gm vdsat $vdsat cgg $cgg]
        } elseif {[regexp "^study load id ($number) gm ($number) vgs ($number) vds ($number)\\s*\$" $line -> id gm vgs vds]} {
            dict set result load [dict create id $id gm $gm vgs $vgs vds $vds]
        } elseif {[regexp "^study peak_per_e ($number)" $line -> value]} {
            dict set result peak $value
        } elseif {[regexp "^study enc (\\S+) ($number)" $line -> band value]} {
            dict set result enc $band $value
        } elseif {[regexp "^study share (\\S+) ($number)" $line -> source value]} {
            dict set result share $source $value
        }
    }
    foreach key {biasdecay op load peak enc share} {
        if {![dict exists $result $key]} {
            error "no $key in the output of $path"
        }
    }
    return $result
}

# Every corner with both input devices, or the one corner and device given
proc study::main {arguments} {
    variable root
    variable corners
    variable inputs
    if {[llength $arguments] == 2} {
        lassign $arguments corners inputs
        if {![dict exists $csa_levels::corners $corners]} {
            error "no corner $corners"
        }
    } elseif {[llength $arguments] != 0} {
        error "usage: run.tcl ?corner input-model?"
    }
    set cell [csa_levels::read_file [file join $root cells csa.spice]]
    set folder [file join $root build study]
    foreach corner $corners {
        foreach model $inputs {
            set variant [variant $cell $model]
            set result [run $corner $model $variant $folder]
            lassign [csa_levels::run_corner $corner $variant [file join $folder levels_$model]] levels
            set op [dict get $result op]
            puts "== $corner, input $model, Mf at 1 MOhm (BIASDECAY [format %.4f [dict get $result biasdecay]] V)"
            puts [format "IN %.4f V, Id %.1f uA, gm %.3f mS, gm/Id %.2f /V, Vdsat %.1f mV, Cgg %.3f pF" \
                [dict get $op in] [expr {[dict get $op id] * 1e6}] [expr {[dict get $op gm] * 1e3}] \
                [expr {[dict get $op gm] / [dict get $op id]}] [expr {[dict get $op vdsat] * 1e3}] \
                [expr {[dict get $op cgg] * 1e12}]]
            set load [dict get $result load]
            puts [format "XMp Id %.1f uA, gm %.4f mS, Vsg %.4f V, Vsd %.4f V" [expr {abs([dict get $load id]) * 1e6}] \
                [expr {[dict get $load gm] * 1e3}] [expr {abs([dict get $load vgs])}] [expr {abs([dict get $load vds])}]]
            foreach device $csa_levels::devices {
                set line [format "%-5s Vds - Vdsat (mV):" $device]
                foreach point $csa_levels::points {
                    append line [format " %s %.1f" $point [expr {[csa_levels::headroom [dict get $levels $point $device]] * 1e3}]]
                }
                puts $line
            }
            puts [format "shaped peak %.4g uV per electron" [expr {[dict get $result peak] * 1e6}]]
            dict for {band value} [dict get $result enc] {
                puts [format "ENC %s %.1f e-" $band $value]
            }
            dict for {source value} [dict get $result share] {
                puts [format "  share %-14s %.1f e-" $source $value]
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts "FAIL: $message"
        exit 1
    }
}
