source [file join [file dirname [info script]] .. .. tests benches.tcl]

namespace eval swing {
    variable root $csa_levels::root
    variable corners {tt {tt 27} ss_hot {ss 85} ff_cold {ff -40}}
    variable nodes {in xdut.csa_out xdut.va xdut.sha_out xdut.ref_a xdut.xshb.sn xdut.xshb.sp outp outn}
    variable cells {bias csa pz shaper_a shaper_b pasa}
}

# DECK
# The bench conventions with one +60 fC and one -60 fC pulse at 1 MOhm;
# each node's level at rest and its highest and lowest after each pulse
proc swing::bench {} {
    variable nodes
    set bench "swing\nXdut in biasdecay shdn outp outn vdd 0 pasa\nVdd vdd 0 {vdd}\nVbiasdecay biasdecay 0 {vdd}\n"
    append bench "Vshdn shdn 0 0\nCdet in 0 12p\nCoutp outp 0 2p\nCoutn outn 0 2p\nIin 0 in dc 0\n"
    append bench "Iplus 0 in pulse(0 60u 0.5u 0.1n 0.1n 0.9n 1)\nIminus 0 in pulse(0 -60u 4.5u 0.1n 0.1n 0.9n 1)\n"
    append bench ".csparam rf_target = 1e6\n.csparam rf_vmax = {vdd}\n.control\n"
    append bench "set rf_source = vbiasdecay\nset rf_probe = iin\nset rf_output = v(xdut.csa_out,in)\n"
    append bench ".include benches/rf_search.inc\ntran 0.5n 8.5u 0 2n\n"
    foreach node $nodes {
        set name [string map {. _} $node]
        append bench "meas tran ${name}_rest find v($node) at=0.45u\n"
        append bench "meas tran ${name}_plus_high max v($node) from=0.5u to=4.4u\n"
        append bench "meas tran ${name}_plus_low min v($node) from=0.5u to=4.4u\n"
        append bench "meas tran ${name}_minus_high max v($node) from=4.5u to=8.4u\n"
        append bench "meas tran ${name}_minus_low min v($node) from=4.5u to=8.4u\n"
        append bench "echo \"node $node \$&${name}_rest \$&${name}_plus_high \$&${name}_plus_low \$&${name}_minus_high \$&${name}_minus_low\"\n"
    }
    append bench ".endc\n.end\n"
    return $bench
}

proc swing::run {corner} {
    variable root
    variable corners
    variable cells
    lassign [dict get $corners $corner] process temp
    set text ""
    foreach cell $cells {
        append text [regsub -all -line {^\.include\s+cells/\S+\s*$} [csa_levels::read_file [file join $root cells $cell.spice]] ""]\n
    }
    set deck [benches::deck $text [bench]]
    set deck [string map [list [csa_levels::kit_header tt 27] [csa_levels::kit_header $process $temp]] $deck]
    set output [csa_levels::simulate [file join $root build study swing_$corner.sp] $deck]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set rows {}
    foreach line [split $output \n] {
        if {[regexp "^node (\\S+) ($number) ($number) ($number) ($number) ($number)\\s*\$" $line -> node rest up1 down1 up2 down2]} {
            lappend rows [format "%-8s %-16s %7.3f V   +60 fC %+7.1f %+7.1f mV   -60 fC %+7.1f %+7.1f mV" $corner $node $rest \
                [expr {($up1 - $rest) * 1e3}] [expr {($down1 - $rest) * 1e3}] [expr {($up2 - $rest) * 1e3}] [expr {($down2 - $rest) * 1e3}]]
        }
    }
    if {[llength $rows] != [llength $swing::nodes]} {
        error "the swing deck of $corner printed [llength $rows] of [llength $swing::nodes] nodes"
    }
    return $rows
}

if {[catch {
    foreach corner [dict keys $swing::corners] {
        puts "corner $corner"
        puts [join [swing::run $corner] \n]
    }
} message]} {
    puts "FAIL: $message"
    exit 1
}
