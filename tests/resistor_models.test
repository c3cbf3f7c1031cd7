package require tcltest
namespace import -force ::tcltest::test

source [file join [file dirname [info script]] .. checks csa_levels.tcl]

namespace eval resistor_models {
    variable folder [file join $csa_levels::root build test resistor_models]
    variable temperatures {-40 27 85}
    variable width 0.35
    variable lengths {high_po 60 xhigh_po 20}
    variable current 1e-6                        ;# small, so the voltage terms of res_xhigh_po stay near 1
    variable boltzmann 1.380649e-23
    variable limits {
        card   0.01
        noise  0.02
        flat   0.001
        change 0.05
        quiet  0.1
    }
}
namespace eval resistor_models_test {}

# KIT CARDS

# The files that the kit's tt section includes, each of which must exist
proc resistor_models::model_files {header} {
    set files {}
    foreach {- path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $header] {
        if {![file readable $path]} {
            error "no model file $path"
        }
        lappend files $path
    }
    if {![llength $files]} {
        error "the kit section includes no model file"
    }
    return $files
}

# A regular expression for a line of a card: # is a number, a space any
# run of blanks, every other character itself
proc resistor_models::pattern {template} {
    set number {([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)}
    set pattern ""
    foreach char [split $template ""] {
        switch -- $char {
            "#" {append pattern $number}
            " " {append pattern {\s*}}
            default {append pattern [regsub -all {[][\\{}()*+?.^$|]} $char {\\&}]}
        }
    }
    return $pattern
}

# The numbers of the one line of text that matches template
proc resistor_models::pick {text template what} {
    set pattern [pattern $template]
    set count [regexp -all -line -- $pattern $text]
    if {$count == 0} {
        error "the kit gives no $what"
    }
    if {$count > 1} {
        error "the kit gives $what $count times"
    }
    return [lmap value [lrange [regexp -inline -line -- $pattern $text] 1 end] {expr {double($value)}}]
}

proc resistor_models::subckt {text name} {
    set body ""
    set found 0
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            incr found
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            append body $line\n
        }
    }
    if {$found != 1} {
        error "the kit defines $name $found times"
    }
    return $body
}

# A switch parameter of the corner, {a+corner_factor*b}
proc resistor_models::switch_value {text header name} {
    lassign [pick $header ".param corner_factor=#" "corner_factor"] factor
    lassign [pick $text ".param $name = {#+corner_factor*#}" $name] base step
    return [expr {$base + $factor * $step}]
}

# The two cards as dicts, read from the model files of the tt section
proc resistor_models::card {header texts} {
    set text [regsub -all -line {^\*.*$} [join $texts \n] ""]
    set head_res [switch_value $text $header sw_poly_head_res]
    set polycd [switch_value $text $header sw_polycd]

    # res_high_po: a body with its TC and one head without
    set body [subckt $text sky130_fd_pr__res_high_po]
    lassign [pick $body "rbody_dw = {#+sw_polycd*#}" "body width offset of res_high_po"] dw polycd_scale
    lassign [pick $body "weff = {w+rbody_dw-#*max(#-w,0)+2*sw_polycd}" "width of res_high_po"] crowding crowding_width
    lassign [pick $body "leff = {l#}" "length offset of res_high_po"] dl
    lassign [pick $body "rhead_ps = #" "head of res_high_po"] head_sheet
    lassign [pick $body "rhead r0 rb rhead_model w = {weff+#} l = #" "head size of res_high_po"] head_dw head_l
    lassign [pick $body "tnom = #" "tnom of res_high_po"] tnom
    pick $body "rsh = \{sw_sky130_fd_pr__res_high_po_rs*" "body sheet of res_high_po"
    pick $body "tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody}" "TC of res_high_po"
    lassign [pick $text ".param tc1sky130_fd_pr__res_generic_pobody= #" "tc1 of res_high_po"] tc1
    lassign [pick $text ".param tc2sky130_fd_pr__res_generic_pobody= #" "tc2 of res_high_po"] tc2
    dict set cards high_po [dict create \
        sheet [switch_value $text $header sw_sky130_fd_pr__res_high_po_rs] \
        dw [expr {$dw + $polycd * $polycd_scale + 2 * $polycd}] crowding $crowding crowding_width $crowding_width dl $dl \
        head_sheet [expr {$head_sheet * $head_res}] head_dw $head_dw head_l $head_l \
        tc1 $tc1 tc2 $tc2 tnom $tnom]

    # res_xhigh_po: a body and two heads, each with its own TC
    set body [subckt $text sky130_fd_pr__res_xhigh_po]
    set sheet [switch_value $text $header sw_sky130_fd_pr__res_xhigh_po_rs]
    lassign [pick $body "leff = {l#}" "length offset of res_xhigh_po"] dl
    lassign [pick $body "weff = {w#+2*sw_polycd}" "width offset of res_xhigh_po"] dw
    lassign [pick $body "rhead0 = {#/(weff-#*max(#-w,0)+#)}" "head of res_xhigh_po"] head_numerator head_crowding head_crowding_width head_offset
    lassign [pick $body "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-#*max(#-w,0))}" "body of res_xhigh_po"] crowding crowding_width
    pick $body "rhead = \{rhead0*sw_poly_head_res*" "head variation of res_xhigh_po"
    lassign [pick $body ".model resbody r tc1 = {#-#*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = # tnom = #" "body TC of res_xhigh_po"] a b tc2 tnom
    lassign [pick $body ".model reshead r tc1 = # tc2 = # tnom = #" "head TC of res_xhigh_po"] head_tc1 head_tc2 head_tnom
    set heads [regexp -all -line {^r\S*\s+\S+\s+\S+\s+reshead\s+r\s*=\s*\{rhead\}\s*$} $body]
    if {$heads == 0} {
        error "the kit gives no heads of res_xhigh_po"
    }
    dict set cards xhigh_po [dict create \
        sheet $sheet dw [expr {$dw + 2 * $polycd}] dl $dl crowding $crowding crowding_width $crowding_width \
        head_numerator [expr {$head_numerator * $head_res}] head_offset $head_offset \
        head_crowding $head_crowding head_crowding_width $head_crowding_width heads $heads \
        tc1 [expr {$a - $b * $sheet}] tc2 $tc2 tnom $tnom head_tc1 $head_tc1 head_tc2 $head_tc2 head_tnom $head_tnom]
    return $cards
}

# The card's resistance in ohms, at zero bias
proc resistor_models::card_resistance {cards device width length temp} {
    set card [dict get $cards $device]
    set dt [expr {$temp - [dict get $card tnom]}]
    set tc [expr {1 + [dict get $card tc1] * $dt + [dict get $card tc2] * $dt ** 2}]
    set crowded [expr {[dict get $card crowding] * max([dict get $card crowding_width] - $width, 0)}]
    set leff [expr {$length + [dict get $card dl]}]
    if {$device eq "high_po"} {
        set weff [expr {$width + [dict get $card dw] - $crowded}]
        set body [expr {[dict get $card sheet] * $leff / $weff * $tc}]
        set head [expr {[dict get $card head_sheet] * [dict get $card head_l] / ($weff + [dict get $card head_dw])}]
        return [expr {$body + $head}]
    }
    set weff [expr {$width + [dict get $card dw]}]
    set body [expr {[dict get $card sheet] * $leff / ($weff - $crowded) * $tc}]
    set head_dt [expr {$temp - [dict get $card head_tnom]}]
    set head_tc [expr {1 + [dict get $card head_tc1] * $head_dt + [dict get $card head_tc2] * $head_dt ** 2}]
    set head_crowded [expr {[dict get $card head_crowding] * max([dict get $card head_crowding_width] - $width, 0)}]
    set head [expr {[dict get $card head_numerator] / ($weff - $head_crowded + [dict get $card head_offset]) * $head_tc}]
    return [expr {$body + [dict get $card heads] * $head}]
}

proc resistor_models::kit_cards {} {
    set header [csa_levels::kit_header tt 27]
    return [card $header [lmap path [model_files $header] {csa_levels::read_file $path}]]
}

# NGSPICE DECK
# Each resistor hangs from its own 1 uA source to ground, which also drives
# the noise analysis at 1 kHz, far below the pole of its p2ps capacitance.
proc resistor_models::deck {temp} {
    variable width
    variable lengths
    variable current
    set netlist ""
    set control ".control\nop\n"
    dict for {device length} $lengths {
        append netlist "I$device 0 $device dc $current ac 1\n"
        append netlist "X$device $device 0 0 sky130_fd_pr__res_$device w=$width l=$length\n"
        append control "echo \"voltage $device \$&v($device)\"\n"
    }
    dict for {device length} $lengths {
        append control "noise v($device) i$device lin 1 1k 1k\necho \"noise $device \$&onoise_spectrum\"\n"
    }
    return "[csa_levels::kit_header tt $temp]$netlist$control.endc\n.end\n"
}

# PARSING
# Returns a dict resistance -> device -> ohms and noise -> device ->
# V/rtHz. Each device must be printed once, with a number.
proc resistor_models::parse {output} {
    variable lengths
    variable current
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(voltage|noise)\s} $line]} {
            continue
        }
        if {![regexp "^(voltage|noise) (\\S+) ($number)\\s*\$" $line -> kind device value]} {
            error "unreadable line: $line"
        }
        set key [dict get {voltage resistance noise noise} $kind]
        if {[dict exists $result $key $device]} {
            error "$kind of $device printed twice"
        }
        if {$kind eq "voltage"} {
            set value [expr {$value / $current}]
        }
        dict set result $key $device [expr {double($value)}]
    }
    foreach key {resistance noise} {
        foreach device [dict keys $lengths] {
            if {![dict exists $result $key $device]} {
                error "no $key of res_$device"
            }
        }
    }
    return $result
}

# A dict temperature -> parsed output, from one deck per temperature
proc resistor_models::measure {} {
    variable folder
    variable temperatures
    set measured {}
    foreach temp $temperatures {
        set path [file join $folder resistors_${temp}C.sp]
        dict set measured $temp [parse [csa_levels::simulate $path [deck $temp]]]
    }
    return $measured
}

proc resistor_models::measured {} {
    variable measured
    if {![info exists measured]} {
        set measured [measure]
    }
    return $measured
}

# JUDGING

proc resistor_models::thermal {ohms temp} {
    variable boltzmann
    return [expr {sqrt(4 * $boltzmann * ($temp + 273.15) * $ohms)}]
}

proc resistor_models::kohm {ohms} {
    return [format %.2f [expr {$ohms / 1e3}]]
}

proc resistor_models::nv {volts} {
    return [format %.2f [expr {$volts * 1e9}]]
}

proc resistor_models::percent {ratio} {
    return [format %+.2f [expr {($ratio - 1) * 100}]]
}

# res_high_po must follow its card at every temperature, and its noise 4kTR
proc resistor_models::judge_high {cards measured {changes {}}} {
    variable width
    variable lengths
    variable temperatures
    set limits [dict merge $resistor_models::limits $changes]
    set problems {}
    foreach temp $temperatures {
        set ohms [dict get $measured $temp resistance high_po]
        set card [card_resistance $cards high_po $width [dict get $lengths high_po] $temp]
        if {abs($ohms / $card - 1) > [dict get $limits card]} {
            lappend problems "res_high_po at $temp C reads [kohm $ohms] kOhm, [percent [expr {$ohms / $card}]]% off its card's [kohm $card] kOhm"
        }
        set noise [dict get $measured $temp noise high_po]
        set thermal [thermal $ohms $temp]
        if {abs($noise / $thermal - 1) > [dict get $limits noise]} {
            lappend problems "res_high_po at $temp C has [nv $noise] nV/rtHz of noise against [nv $thermal] nV/rtHz of 4kTR"
        }
    }
    return $problems
}

# ngspice 45 runs the body of res_xhigh_po as a behavioural resistor, so
# the resistor must follow its card at 27 C only, keep that value where the
# card moves, and have little noise. A kit that mends this fails here.
proc resistor_models::judge_xhigh {cards measured {changes {}}} {
    variable width
    variable lengths
    variable temperatures
    set limits [dict merge $resistor_models::limits $changes]
    set length [dict get $lengths xhigh_po]
    set problems {}
    set room [dict get $measured 27 resistance xhigh_po]
    set card_room [card_resistance $cards xhigh_po $width $length 27]
    if {abs($room / $card_room - 1) > [dict get $limits card]} {
        lappend problems "res_xhigh_po at 27 C reads [kohm $room] kOhm, [percent [expr {$room / $card_room}]]% off its card's [kohm $card_room] kOhm"
    }
    foreach temp $temperatures {
        set ohms [dict get $measured $temp resistance xhigh_po]
        if {$temp != 27} {
            set card_change [expr {[card_resistance $cards xhigh_po $width $length $temp] / $card_room}]
            if {abs($card_change - 1) < [dict get $limits change]} {
                lappend problems "the card of res_xhigh_po moves only [percent $card_change]% from 27 C to $temp C"
            }
            if {abs($ohms / $room - 1) > [dict get $limits flat]} {
                lappend problems "res_xhigh_po moves [percent [expr {$ohms / $room}]]% from 27 C to $temp C (its card [percent $card_change]%):\
                    ngspice now applies its TC, so revisit the VDD/2 divider"
            }
        }
        set noise [dict get $measured $temp noise xhigh_po]
        set thermal [thermal $ohms $temp]
        if {$noise / $thermal >= [dict get $limits quiet]} {
            lappend problems "res_xhigh_po at $temp C has [nv $noise] nV/rtHz of noise against [nv $thermal] nV/rtHz of 4kTR:\
                ngspice now gives its body thermal noise, so revisit the VDD/2 divider"
        }
    }
    return $problems
}

# STAND-INS
# What ngspice 45 reads if it follows the cards as judged: res_high_po on
# its card with 4kTR, res_xhigh_po at its 27 C card value with a twentieth
# of 4kTR
proc resistor_models_test::expected {cards} {
    set measured {}
    set width $resistor_models::width
    set flat [resistor_models::card_resistance $cards xhigh_po $width [dict get $resistor_models::lengths xhigh_po] 27]
    foreach temp $resistor_models::temperatures {
        set high [resistor_models::card_resistance $cards high_po $width [dict get $resistor_models::lengths high_po] $temp]
        dict set measured $temp resistance high_po $high
        dict set measured $temp resistance xhigh_po $flat
        dict set measured $temp noise high_po [resistor_models::thermal $high $temp]
        dict set measured $temp noise xhigh_po [expr {[resistor_models::thermal $flat $temp] / 20}]
    }
    return $measured
}

proc resistor_models_test::scaled {measured key device factors} {
    dict for {temp factor} $factors {
        dict set measured $temp $key $device [expr {[dict get $measured $temp $key $device] * $factor}]
    }
    return $measured
}

namespace eval resistor_models_test {
    variable cards [resistor_models::kit_cards]
}

# THE CARDS
test resistor_models-card-values "the kit's cards read as found by hand" -body {
    set high [dict get $resistor_models_test::cards high_po]
    set xhigh [dict get $resistor_models_test::cards xhigh_po]
    set values {}
    foreach key {sheet head_sheet dw dl tc1 tc2 tnom} {
        lappend values [format %.6g [dict get $high $key]]
    }
    foreach key {sheet head_numerator heads dw dl tc1 tc2 tnom head_tc1 head_tc2} {
        lappend values [format %.6g [dict get $xhigh $key]]
    }
    return $values
} -result {325 345.831 -0.001 0.247 0.000514 1.22e-06 30 2000 188.2 2 -0.056 -0.0592 -0.00247 2.7e-06 25 -0.00043 -1.3e-05}

# By hand: res_high_po has weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.32615 um,
# a body of 325 * 60.247 / weff = 60034 ohm at 30 C and a head of
# 345.83 / (weff + 0.1558) = 717.6 ohm. res_xhigh_po has weff = 0.27115 um,
# a body of 2000 * 19.9408 / weff = 147082 ohm at 25 C and two heads of
# 188.2 / (weff + 1.41) = 111.9 ohm.
test resistor_models-card-hand "the card resistances agree with the hand calculation" -body {
    lmap {device length temps} {high_po 60 {-40 27 30 85} xhigh_po 20 {-40 25 27 85}} {
        lmap temp $temps {
            resistor_models::kohm [resistor_models::card_resistance $resistor_models_test::cards $device 0.35 $length $temp]
        }
    }
} -result {{58.95 60.66 60.75 62.67} {172.59 147.31 146.58 126.92}}

test resistor_models-card-missing-file "a missing model file fails" -body {
    resistor_models::model_files ".include /nonexistent/nokit/models_resistors.spice\n"
} -returnCodes error -result {no model file /nonexistent/nokit/models_resistors.spice}

test resistor_models-card-no-files "a kit section without includes fails" -body {
    resistor_models::model_files "* tt\n.param corner_factor=1\n"
} -returnCodes error -result {the kit section includes no model file}

test resistor_models-card-no-tc "a card without the TC of res_high_po fails" -body {
    set header [csa_levels::kit_header tt 27]
    set texts [lmap path [resistor_models::model_files $header] {
        regsub -all -line {^\.param\s+tc1sky130_fd_pr__res_generic_pobody.*$} [csa_levels::read_file $path] ""
    }]
    resistor_models::card $header $texts
} -returnCodes error -result {the kit gives no tc1 of res_high_po}

test resistor_models-card-twice "a parameter given twice fails" -body {
    resistor_models::pick "rhead_ps = 345.8\nrhead_ps = 400\n" "rhead_ps = #" "head of res_high_po"
} -returnCodes error -result {the kit gives head of res_high_po 2 times}

# PARSING
proc resistor_models_test::output {} {
    return "voltage high_po 0.0606599\nvoltage xhigh_po 0.147305\nnoise high_po 3.17096E-08\nnoise xhigh_po 1.92559E-09\n"
}

test resistor_models-parse "a complete output is read in ohms and V/rtHz" -body {
    set parsed [resistor_models::parse [resistor_models_test::output]]
    list [format %.1f [dict get $parsed resistance high_po]] [dict get $parsed noise xhigh_po]
} -result {60659.9 1.92559e-9}

test resistor_models-parse-missing "a missing noise line fails" -body {
    resistor_models::parse [regsub -line {^noise xhigh_po .*$} [resistor_models_test::output] ""]
} -returnCodes error -result {no noise of res_xhigh_po}

test resistor_models-parse-empty-value "an empty value, as ngspice prints for a missing vector, fails" -body {
    resistor_models::parse [regsub -line {^(voltage high_po) \S+$} [resistor_models_test::output] {\1 }]
} -returnCodes error -result {unreadable line: voltage high_po }

test resistor_models-parse-garbled "a garbled number fails" -body {
    resistor_models::parse [regsub -line {^(noise high_po) \S+$} [resistor_models_test::output] {\1 3.1.7E-08}]
} -returnCodes error -result {unreadable line: noise high_po 3.1.7E-08}

test resistor_models-parse-twice "a value printed twice fails" -body {
    resistor_models::parse "[resistor_models_test::output]voltage xhigh_po 0.2\n"
} -returnCodes error -result {voltage of xhigh_po printed twice}

test resistor_models-parse-empty "an empty output fails" -body {
    resistor_models::parse ""
} -returnCodes error -result {no resistance of res_high_po}

# THE JUDGES ON STAND-INS
test resistor_models-judge-expected "the expected readings pass both judges" -body {
    set measured [resistor_models_test::expected $resistor_models_test::cards]
    concat [resistor_models::judge_high $resistor_models_test::cards $measured] \
        [resistor_models::judge_xhigh $resistor_models_test::cards $measured]
} -result {}

test resistor_models-judge-double "res_high_po at twice its card fails at every temperature" -body {
    set measured [resistor_models_test::scaled [resistor_models_test::expected $resistor_models_test::cards] resistance high_po {-40 2 27 2 85 2}]
    lmap problem [resistor_models::judge_high $resistor_models_test::cards $measured] {lrange $problem 0 3}
} -result {{res_high_po at -40 C} {res_high_po at -40 C} {res_high_po at 27 C} {res_high_po at 27 C} {res_high_po at 85 C} {res_high_po at 85 C}}

test resistor_models-judge-swapped "res_high_po with -40 C and 85 C swapped fails at both" -body {
    set cards $resistor_models_test::cards
    set measured [resistor_models_test::expected $cards]
    set cold [dict get $measured -40]
    dict set measured -40 [dict get $measured 85]
    dict set measured 85 $cold
    resistor_models::judge_high $cards $measured {noise 1}
} -result {{res_high_po at -40 C reads 62.67 kOhm, +6.31% off its card's 58.95 kOhm} {res_high_po at 85 C reads 58.95 kOhm, -5.94% off its card's 62.67 kOhm}}

test resistor_models-judge-card-limit "res_high_po 0.99% off its card passes, 1.01% fails" -body {
    set measured [resistor_models_test::scaled [resistor_models_test::expected $resistor_models_test::cards] resistance high_po {-40 1.0099 27 0.9901 85 1.0101}]
    resistor_models::judge_high $resistor_models_test::cards $measured {noise 1}
} -result {{res_high_po at 85 C reads 63.30 kOhm, +1.01% off its card's 62.67 kOhm}}

test resistor_models-judge-card-limit-low "res_high_po 1.01% under its card fails" -body {
    set measured [resistor_models_test::scaled [resistor_models_test::expected $resistor_models_test::cards] resistance high_po {27 0.9899}]
    resistor_models::judge_high $resistor_models_test::cards $measured {noise 1}
} -result {{res_high_po at 27 C reads 60.05 kOhm, -1.01% off its card's 60.66 kOhm}}

test resistor_models-judge-noise-limit "res_high_po noise 1.99% off 4kTR passes, 2.01% fails" -body {
    set measured [resistor_models_test::scaled [resistor_models_test::expected $resistor_models_test::cards] noise high_po {-40 1.0199 27 0.9801 85 0.9799}]
    resistor_models::judge_high $resistor_models_test::cards $measured
} -result {{res_high_po at 85 C has 34.50 nV/rtHz of noise against 35.21 nV/rtHz of 4kTR}}

test resistor_models-judge-xhigh-card "res_xhigh_po 1.01% off its card at 27 C fails, 0.99% passes" -body {
    set cards $resistor_models_test::cards
    set expected [resistor_models_test::expected $cards]
    list [resistor_models::judge_xhigh $cards [resistor_models_test::scaled $expected resistance xhigh_po {-40 1.0099 27 1.0099 85 1.0099}]] \
        [resistor_models::judge_xhigh $cards [resistor_models_test::scaled $expected resistance xhigh_po {-40 0.9899 27 0.9899 85 0.9899}]]
} -result {{} {{res_xhigh_po at 27 C reads 145.10 kOhm, -1.01% off its card's 146.58 kOhm}}}

test resistor_models-judge-xhigh-double "res_xhigh_po at twice its card fails" -body {
    set cards $resistor_models_test::cards
    set measured [resistor_models_test::scaled [resistor_models_test::expected $cards] resistance xhigh_po {-40 2 27 2 85 2}]
    resistor_models::judge_xhigh $cards $measured
} -result {{res_xhigh_po at 27 C reads 293.16 kOhm, +100.00% off its card's 146.58 kOhm}}

test resistor_models-judge-xhigh-tc "res_xhigh_po that follows its card's TC fails and names the divider" -body {
    set cards $resistor_models_test::cards
    set measured [resistor_models_test::expected $cards]
    foreach temp {-40 85} {
        dict set measured $temp resistance xhigh_po [resistor_models::card_resistance $cards xhigh_po 0.35 20 $temp]
    }
    resistor_models::judge_xhigh $cards $measured
} -result {{res_xhigh_po moves +17.75% from 27 C to -40 C (its card +17.75%): ngspice now applies its TC, so revisit the VDD/2 divider} {res_xhigh_po moves -13.41% from 27 C to 85 C (its card -13.41%): ngspice now applies its TC, so revisit the VDD/2 divider}}

test resistor_models-judge-xhigh-flat-limit "res_xhigh_po 0.09% off its 27 C value passes, 0.11% fails" -body {
    set cards $resistor_models_test::cards
    set measured [resistor_models_test::scaled [resistor_models_test::expected $cards] resistance xhigh_po {-40 1.0009 85 0.9989}]
    resistor_models::judge_xhigh $cards $measured
} -result {{res_xhigh_po moves -0.11% from 27 C to 85 C (its card -13.41%): ngspice now applies its TC, so revisit the VDD/2 divider}}

test resistor_models-judge-xhigh-noise "res_xhigh_po with 4kTR of noise fails and names the divider" -body {
    set cards $resistor_models_test::cards
    set measured [resistor_models_test::scaled [resistor_models_test::expected $cards] noise xhigh_po {27 20}]
    resistor_models::judge_xhigh $cards $measured
} -result {{res_xhigh_po at 27 C has 49.29 nV/rtHz of noise against 49.29 nV/rtHz of 4kTR: ngspice now gives its body thermal noise, so revisit the VDD/2 divider}}

test resistor_models-judge-xhigh-quiet-limit "res_xhigh_po noise at 0.0999 of 4kTR passes, 0.1001 fails" -body {
    set cards $resistor_models_test::cards
    set measured [resistor_models_test::scaled [resistor_models_test::expected $cards] noise xhigh_po {-40 1.998 85 2.002}]
    lmap problem [resistor_models::judge_xhigh $cards $measured] {lrange $problem 0 3}
} -result {{res_xhigh_po at 85 C}}

test resistor_models-judge-change-limit "a card that moves less than 5% leaves nothing to show" -body {
    set cards $resistor_models_test::cards
    set measured [resistor_models_test::expected $cards]
    set hot [expr {[resistor_models::card_resistance $cards xhigh_po 0.35 20 85] / [resistor_models::card_resistance $cards xhigh_po 0.35 20 27] - 1}]
    list [resistor_models::judge_xhigh $cards $measured [list change [expr {abs($hot) - 0.0001}]]] \
        [llength [resistor_models::judge_xhigh $cards $measured [list change [expr {abs($hot) + 0.0001}]]]]
} -result {{} 1}

# NGSPICE AGAINST THE CARDS
test resistor_models-high_po "res_high_po follows its card within 1% at -40, 27 and 85 C, with 4kTR of noise" -body {
    resistor_models::judge_high $resistor_models_test::cards [resistor_models::measured]
} -result {}

test resistor_models-xhigh_po "res_xhigh_po follows its card at 27 C only, keeps that value at -40 and 85 C, and has far less than 4kTR of noise" -body {
    resistor_models::judge_xhigh $resistor_models_test::cards [resistor_models::measured]
} -result {}

tcltest::cleanupTests
