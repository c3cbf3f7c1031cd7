package require tcltest
namespace import -force ::tcltest::test

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [file dirname [file normalize [info script]]] benches.tcl]

namespace eval csa_study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build test csa_study]
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable tolerance 0.05
    variable cell [csa_levels::read_file [file join $root cells csa.spice]]
    variable cf [check::kit_cf $cell]
}

# The value of one element or .param in a deck, found by a pattern whose
# one group is the value
proc csa_study::deck_value {path pattern what} {
    if {![regexp -nocase -line $pattern [csa_levels::read_file $path] -> value]} {
        error "no $what in $path"
    }
    return [benches::spice_value $value]
}

# READING THE STUDY
# The figures of one block of the study's printout: peak (V per electron),
# the share of each source (e-), gm and Cgg of the input device and gm,
# Vsg and Vsd of XMp
proc csa_study::block {output corner model} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set lines [split $output \n]
    set start [lsearch -glob $lines "== $corner, input $model, *"]
    if {$start < 0} {
        error "no block for $corner and $model"
    }
    set result [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "== *" $line]} {
            break
        }
        if {[regexp "^shaped peak ($number) uV per electron$" $line -> value]} {
            dict set result peak [expr {$value * 1e-6}]
        } elseif {[regexp "^IN $number V, Id $number uA, gm ($number) mS, gm/Id $number /V, Vdsat $number mV, Cgg ($number) pF$" $line -> gm cgg]} {
            dict set result input [dict create gm [expr {$gm * 1e-3}] cgg [expr {$cgg * 1e-12}]]
        } elseif {[regexp "^XMp Id $number uA, gm ($number) mS, Vsg ($number) V, Vsd ($number) V$" $line -> gm vsg vsd]} {
            dict set result load [dict create gm [expr {$gm * 1e-3}] vsg $vsg vsd $vsd]
        } elseif {[regexp "^  share (\\S+) +($number) e-$" $line -> source value]} {
            dict set result share $source $value
        }
    }
    foreach key {peak share input load} {
        if {![dict exists $result $key]} {
            error "no $key in the block for $corner and $model"
        }
    }
    return $result
}

# HAND CALCULATION
# An ideal CSA (Rf parallel Cf) behind CR-RC of tau, integrated in steps of
# step seconds. The thermal noise 4kT/Rf of Mf enters at IN like the signal,
# so by Parseval its ENC is sqrt(2kT/Rf * integral of h^2) / (q * peak of h).
proc csa_study::mf_hand {rf cf tau kelvin} {
    variable boltzmann
    variable electron
    set step 0.1e-9
    set decay [expr {$rf * $cf}]
    set csa [expr {1.0 / $cf}]
    set lagging 0.0
    set shaped 0.0
    set peak 0.0
    set energy 0.0
    for {set n 0} {$n < 200000} {incr n} {
        set differentiated [expr {$csa - $lagging}]
        set energy [expr {$energy + $shaped * $shaped * $step}]
        set peak [expr {max($peak, $shaped)}]
        set csa [expr {$csa - $csa / $decay * $step}]
        set lagging [expr {$lagging + ($csa - $lagging) / $tau * $step}]
        set shaped [expr {$shaped + ($differentiated - $shaped) / $tau * $step}]
    }
    set enc [expr {sqrt(2 * $boltzmann * $kelvin / $rf * $energy) / ($electron * $peak)}]
    return [list [expr {$peak * $electron}] $enc]
}

# Thermal noise factor gamma of the cell's XMp as the kit models it, the
# drain current noise of one device at the given Vsg and Vsd over 4kT gm.
# The 100 MHz point leaves out its 1/f noise. The kit gives about 0.93, not
# the 2/3 of a long channel, and 2/3 would put the hand 16% low.
proc csa_study::kit_gamma {cell corner vsg vsd} {
    variable boltzmann
    variable folder
    if {![regexp -nocase -line {^XMp\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)((?:\s+\S+=\S+)+)\s*$} $cell -> model size]} {
        error "the cell has no XMp"
    }
    set model [string tolower $model]
    lassign [dict get $csa_levels::corners $corner] process temp
    set deck "[csa_levels::kit_header $process $temp]Vsource s 0 {vdd}\nVgate g 0 dc {vdd - $vsg} ac 1\n"
    append deck "XMp d g s s $model$size\nRdrain d drain 1 noisy=0\nVdrain drain 0 {vdd - $vsd}\n"
    append deck ".control\nop\necho \"single gm \$&@m.xmp.m$model\[gm\]\"\n"
    append deck "noise v(d) vgate dec 1 100meg 1g 1\nsetplot noise1\nlet density = onoise_spectrum\[0\]\n"
    append deck "echo \"single density \$&density\"\n.endc\n.end\n"
    set output [csa_levels::simulate [file join $folder gamma_$corner.sp] $deck ""]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^single gm ($number)\\s*$" $output -> gm] || ![regexp -line "^single density ($number)\\s*$" $output -> density]} {
        error "no gm or noise density of the single XMp at $corner"
    }
    return [expr {$density ** 2 / (4 * $boltzmann * ($temp + 273.15) * $gm)}]
}

# Share of XMp by hand: its drain noise 4kT gamma gm enters OUT like the
# input device's, so it is a gate voltage of density 4kT gamma gm / gm_in^2.
# Through the capacitance at IN (detector, input device and Cf) it becomes
# a current s C e_n, which the ideal CSA (Rf parallel Cf) and CR-RC of tau
# weight, divided by the shaped peak per electron of mf_hand.
proc csa_study::load_hand {block corner gamma} {
    variable root
    variable boltzmann
    variable cf
    set study [file join $root benches study csa_study.sp]
    set rf [deck_value $study {^\.param\s+rf_target\s*=\s*(\S+)} rf_target]
    set tau [deck_value $study {^\.param\s+tau\s*=\s*(\S+)} tau]
    set detector [deck_value [file join $root benches csa_fixture.inc] {^Cdet\s+in\s+0\s+(\S+)} "Cdet from IN to ground"]
    set kelvin [expr {[lindex [dict get $csa_levels::corners $corner] 1] + 273.15}]
    set total [expr {$detector + [dict get $block input cgg] + $cf}]
    set density [expr {4 * $boltzmann * $kelvin * $gamma * [dict get $block load gm] / [dict get $block input gm] ** 2}]
    set integral 0.0
    set previous 0.0
    set ratio [expr {10 ** 0.01}]
    for {set k 0} {$k <= 1000} {incr k} {
        set frequency [expr {10 ** ($k / 100.0)}]
        set omega [expr {2 * acos(-1) * $frequency}]
        set value [expr {(1 + ($omega * $rf * $total) ** 2) / (1 + ($omega * $rf * $cf) ** 2) \
            * ($omega * $tau) ** 2 / (1 + ($omega * $tau) ** 2) ** 2}]
        if {$k > 0} {
            set integral [expr {$integral + ($value + $previous) / 2 * $frequency * (1 - 1 / $ratio)}]
        }
        set previous $value
    }
    lassign [mf_hand $rf $cf $tau $kelvin] peak
    return [expr {sqrt($density * $integral) / $peak}]
}

# Empty when the printed share of XMp lies within the tolerance of hand
proc csa_study::load_problems {block hand} {
    variable tolerance
    if {![dict exists $block share pfet_source]} {
        return {{no share of XMp}}
    }
    set share [dict get $block share pfet_source]
    if {abs($share / $hand - 1) > $tolerance} {
        return [list [format "XMp share %.1f e- against %.1f e- by hand" $share $hand]]
    }
    return {}
}

# A copy of checks, cells and benches in build/test/NAME, for planted bugs
proc csa_study::copy {name} {
    variable root
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {checks cells benches} {
        file copy [file join $root $part] $copy
    }
    return $copy
}

# Replaces one exact line of a file; fails when the line is not there once
proc csa_study::patch {path old new} {
    set text [csa_levels::read_file $path]
    set lines [split $text \n]
    set index [lsearch -all -exact $lines $old]
    if {[llength $index] != 1} {
        error "$path has [llength $index] lines '$old'"
    }
    set handle [open $path w]
    puts -nonewline $handle [join [lreplace $lines $index $index $new] \n]
    close $handle
}

# THE STUDY, RUN ONCE
file mkdir $csa_study::folder
if {[catch {exec tclsh [file join $csa_study::root benches study run.tcl]} csa_study::output]} {
    set csa_study::output "the study failed: $csa_study::output"
}

# TESTS
test csa_study-hand-reference {the hand calculation gives Q / (e Cf) for a decay much slower than tau} -body {
    lassign [csa_study::mf_hand 1e9 412.09e-15 120e-9 300.15] peak
    format %.3f [expr {$peak / (1.602176634e-19 / (exp(1) * 412.09e-15))}]
} -result 1.000

test csa_study-mf {Mf share and shaped peak at tt lie within 15% and 5% of the hand calculation} -body {
    set block [csa_study::block $csa_study::output tt nfet_01v8_lvt]
    lassign [csa_study::mf_hand 1e6 $csa_study::cf 120e-9 300.15] peak enc
    set problems {}
    set share [dict get $block share mf]
    if {abs($share / $enc - 1) > 0.15} {
        lappend problems "Mf share $share e- against $enc e-"
    }
    if {abs([dict get $block peak] / $peak - 1) > 0.05} {
        lappend problems "peak [dict get $block peak] V against $peak V"
    }
    set problems
} -result {}

# SHARE OF XMP
foreach corner {tt ss_hot ff_cold} {
    foreach model {nfet_01v8_lvt nfet_01v8} {
        test csa_study-load-$corner-$model "XMp share at $corner with $model lies within 5% of the hand calculation" -body {
            set block [csa_study::block $csa_study::output $corner $model]
            set gamma [csa_study::kit_gamma $csa_study::cell $corner [dict get $block load vsg] [dict get $block load vsd]]
            csa_study::load_problems $block [csa_study::load_hand $block $corner $gamma]
        } -result {}
    }
}

test csa_study-load-distinct {the share of XMcp at tt lies outside the tolerance of XMp's hand calculation} -body {
    set block [csa_study::block $csa_study::output tt nfet_01v8_lvt]
    set gamma [csa_study::kit_gamma $csa_study::cell tt [dict get $block load vsg] [dict get $block load vsd]]
    set hand [csa_study::load_hand $block tt $gamma]
    dict set block share pfet_source [dict get $block share pfet_cascode]
    llength [csa_study::load_problems $block $hand]
} -result 1

test csa_study-load-limits {shares 4.9% off pass, 5.1% off and a factor of 2 fail} -body {
    lmap share {104.9 95.1 105.1 94.9 200 50} {
        llength [csa_study::load_problems [dict create share [dict create pfet_source $share]] 100.0]
    }
} -result {0 0 1 1 1 1}

test csa_study-load-missing {a block without XMp's share fails} -body {
    csa_study::load_problems [dict create share [dict create mf 200]] 100.0
} -result {{no share of XMp}}

test csa_study-load-no-line {a block without XMp's operating point fails} -body {
    csa_study::block "== tt, input nfet_01v8_lvt, Mf\nIN 0.5081 V, Id 397.0 uA, gm 8.646 mS, gm/Id 21.78 /V, Vdsat 62.2 mV, Cgg 1.794 pF\nshaped peak 0.1 uV per electron\n  share pfet_source 165.3 e-\n" tt nfet_01v8_lvt
} -returnCodes error -result {no load in the block for tt and nfet_01v8_lvt}

test csa_study-gamma-no-device {the kit's noise factor of a cell without XMp fails} -body {
    csa_study::kit_gamma ".subckt csa IN OUT\nXMin X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=80\n.ends\n" tt 1.5 0.67
} -returnCodes error -result {the cell has no XMp}

# PLANTED: XMCP READ AS XMP
# A copy of the study whose share of XMp reads the noise of XMcp must fail
# the hand calculation.
test csa_study-plant-xmcp {the study reading XMcp's noise as XMp's share fails} -body {
    set copy [csa_study::copy plant_xmcp]
    csa_study::patch [file join $copy benches study csa_study.sp] \
        {let share = "onoise.m.xdut.xmp.mXMP_MODEL"} \
        {let share = "onoise.m.xdut.xmcp.mXMCP_MODEL"}
    set block [csa_study::block [exec tclsh [file join $copy benches study run.tcl] tt nfet_01v8_lvt] tt nfet_01v8_lvt]
    set gamma [csa_study::kit_gamma $csa_study::cell tt [dict get $block load vsg] [dict get $block load vsd]]
    llength [csa_study::load_problems $block [csa_study::load_hand $block tt $gamma]]
} -result 1

# SHARE OF THE BIAS CELL
# A second simulation: the bias cell replaced by noiseless sources at its own
# operating point. The bias share is what the total loses, in power.
source [file join $csa_study::root benches study run.tcl]

proc csa_study::bias_levels {corner} {
    variable root
    variable folder
    lassign [dict get $csa_levels::corners $corner] process temp
    set cell [csa_levels::read_file [file join $root cells csa.spice]]
    set fixture [csa_levels::inline [csa_levels::read_file [file join $root benches csa_fixture.inc]]]
    set deck "[csa_levels::kit_header $process $temp]$cell\n${fixture}Iin 0 in dc 0\n"
    append deck ".control\nop\necho \"bias levels \$&v(vbp) \$&v(vcasp) \$&v(vcasn)\"\n.endc\n.end\n"
    set output [csa_levels::simulate [file join $folder bias_levels_$corner.sp] $deck]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^bias levels ($number) ($number) ($number)\\s*\$" $output -> vbp vcasp vcasn]} {
        error "no bias levels in the output"
    }
    return [list $vbp $vcasp $vcasn]
}

proc csa_study::quiet_bias {copy levels} {
    lassign $levels vbp vcasp vcasn
    csa_study::patch [file join $copy benches csa_fixture.inc] \
        {Xbias shdn vbp vcasp vcasn vpb vnb vnf vdd 0 bias} \
        "Vbp vbp 0 $vbp\nVcasp vcasp 0 $vcasp\nVcasn vcasn 0 $vcasn"
    csa_study::patch [file join $copy benches study csa_study.sp] BIAS_SHARES ""
}

proc csa_study::bias_within {share} {
    return [expr {$share < 150}]
}

test csa_study-bias-limit {a bias share of 149.9 e- passes and 150.1 e- fails} -body {
    list [csa_study::bias_within 149.9] [csa_study::bias_within 150.1]
} -result {1 0}

test csa_study-bias-ss-hot {the bias cell adds under 150 e- to the CSA at ss 85 C} -body {
    set share [dict get [csa_study::block $csa_study::output ss_hot nfet_01v8_lvt] share bias]
    csa_study::bias_within $share
} -result 1

test csa_study-bias-second {the bias share agrees within 10% with the ENC lost when the bias is noiseless} -body {
    set copy [csa_study::copy quiet_bias]
    csa_study::quiet_bias $copy [csa_study::bias_levels ss_hot]
    set bench [exec tclsh [file join $copy benches study run.tcl] ss_hot nfet_01v8_lvt]
    if {![regexp -line {^ENC 0.01Hz-1THz ([0-9.]+) e-$} $bench -> quiet]} {
        error "no ENC from the study with quiet bias"
    }
    set block [csa_study::block $csa_study::output ss_hot nfet_01v8_lvt]
    set lines [split $csa_study::output \n]
    set start [lsearch -glob $lines "== ss_hot, input nfet_01v8_lvt, *"]
    set total ""
    foreach line [lrange $lines $start end] {
        if {[regexp {^ENC 0.01Hz-1THz ([0-9.]+) e-$} $line -> total]} {
            break
        }
    }
    set lost [expr {sqrt($total ** 2 - $quiet ** 2)}]
    set share [dict get $block share bias]
    list [expr {abs($lost / $share - 1) < 0.10}] [format "%.0f against %.0f" $lost $share]
} -match glob -result {1 *}

test csa_study-bias-unknown {a bias device with no known noise vector fails} -body {
    study::bias_shares "XQ1 a b c sky130_fd_pr__npn_05v5 m=1\n"
} -returnCodes error -result {no noise vector known for xq1 (sky130_fd_pr__npn_05v5) of the bias cell}

test csa_study-bias-empty {a bias cell with no devices fails} -body {
    study::bias_shares ".subckt bias A B\n.ends bias\n"
} -returnCodes error -result {the bias cell has no devices}

test csa_study-missing-block {a missing corner fails} -body {
    csa_study::block "== ss_hot, input nfet_01v8_lvt, Mf at 1 MOhm\nshaped peak 0.1 uV per electron\n  share mf 200 e-\n" tt nfet_01v8_lvt
} -returnCodes error -result {no block for tt and nfet_01v8_lvt}

test csa_study-garbled-share {a garbled share line fails} -body {
    csa_study::block "== tt, input nfet_01v8_lvt, Mf at 1 MOhm\nshaped peak 0.1 uV per electron\n  share mf two e-\n" tt nfet_01v8_lvt
} -returnCodes error -result {no share in the block for tt and nfet_01v8_lvt}

test csa_study-next-block {a block does not borrow figures from the next one} -body {
    csa_study::block "== tt, input nfet_01v8_lvt, Mf\n  share mf 200 e-\n== tt, input nfet_01v8, Mf\nshaped peak 0.1 uV per electron\n" tt nfet_01v8_lvt
} -returnCodes error -result {no peak in the block for tt and nfet_01v8_lvt}

tcltest::cleanupTests
