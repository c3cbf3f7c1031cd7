source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force ::tcltest::test

# REFUSED PARAMETERS

set check::refusals {
    unit-below-capm.1    {unit {0.995 10}}        {*w = 0.995 is below capm.1 (1.0 um)*}
    length-below-capm.1  {unit {10 0.995}}        {*l = 0.995 is below capm.1 (1.0 um)*}
    unit-one-number      {unit 10}                {*unit = '10' is not a pair*}
    unit-word            {unit {10 long}}         {*unit = {10 long} is not a number*}
    unit-off-grid        {unit {10 10.0021}}      {*off the 0.005 um grid*}
    caps-empty           {caps {}}                {*caps = '' is not a dict*}
    caps-odd-list        {caps {a 2 b}}           {*caps = 'a 2 b' is not a dict*}
    caps-zero            {caps {a 0}}             {*a = '0' is not a unit count*}
    caps-fraction        {caps {a 1.5}}           {*a = '1.5' is not a unit count*}
    caps-dummy-name      {caps {dummy 2}}         {*'dummy' is not a capacitor name*}
    caps-dotted-name     {caps {c.f 2}}           {*'c.f' is not a capacitor name*}
    dummies-two          {dummies 2}              {*dummies = '2' is neither 0 nor 1*}
    unknown-key          {pitch 12}               {*unknown key pitch*}
}
set check::index 0
foreach {case change pattern} $check::refusals {
    set params [dict merge [list name [check::fresh refused] caps {cf 2}] $change]
    test mim_array-refuse-[incr check::index] "refuses $case and leaves no cell behind" -body {
        check::refusal {ratcsa::mim_array $params}
    } -match glob -result [list 1 $pattern 1 1]
}

test mim_array-accept-capm.1 {accepts a unit of 1 x 1 um, at capm.1} -body {
    set name [check::fresh accepted]
    dict get [ratcsa::mim_array [list name $name caps {x 1} unit {1 1} dummies 0]] cell
} -match glob -result accepted_*

foreach key {name caps} {
    set params [dict remove [list name [check::fresh refused] caps {cf 2}] $key]
    test mim_array-refuse-missing-$key "refuses a missing $key" -body {
        check::refusal {ratcsa::mim_array $params}
    } -match glob -result [list 1 "*missing key $key*" 1 1]
}

test mim_array-refuse-existing {refuses the name of an existing cell} -setup {
    set name [check::fresh taken]
    ratcsa::mim_array [list name $name caps {x 1} unit {2 2} dummies 0]
} -body {
    check::refusal {ratcsa::mim_array [list name $name caps {x 1}]}
} -match glob -result {1 {*names a cell that exists already*} 1 1}

# DEVICES READ BACK BY EXTRACTION

# Per net pair: {count w l} of the cap_mim_m3_1 devices of a wrapped array
proc check::capacitors {result} {
    set found [dict create]
    foreach device [devices [wrap $result]] {
        lassign $device model nets parameters
        if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
            dict lappend found other $device
            continue
        }
        set key [join $nets /]
        set size [list [dict get $parameters w] [dict get $parameters l]]
        if {[dict exists $found $key]} {
            lassign [dict get $found $key] count w l
            if {[list $w $l] ne $size} {
                dict set found $key [list $count mixed sizes]
                continue
            }
            dict set found $key [list [incr count] {*}$size]
        } else {
            dict set found $key [list 1 {*}$size]
        }
    }
    return [lsort -stride 2 -index 0 $found]
}

# Centroid of the units of each capacitor against the centre of all units,
# read from the device positions that Magic extracts: {name offset-um}
proc check::centroids {result} {
    variable build
    set top [wrap $result]
    devices $top
    set ext [file join $build extract [dict get $result cell].ext]
    set handle [open $ext]
    set lines [split [read $handle] \n]
    close $handle
    set nodes [dict create]
    set positions {}
    # device csubckt MODEL x1 y1 x2 y2 PARAMETERS substrate top length
    # attributes bottom length attributes
    foreach line $lines {
        if {![string match "device * sky130_fd_pr__cap_mim_m3_1 *" $line]} {
            continue
        }
        set index 7
        while {[string match *=* [lindex $line $index]]} {
            incr index
        }
        lappend positions [list [lindex $line 3] [lindex $line 4] [lindex $line [expr {$index + 4}]]]
    }
    if {[llength $positions] == 0} {
        error "no capacitor in $ext"
    }
    set all [dict create]
    foreach position $positions {
        lassign $position x y bottom
        dict lappend all $bottom [list $x $y]
    }
    set sumX 0.0
    set sumY 0.0
    foreach position $positions {
        set sumX [expr {$sumX + [lindex $position 0]}]
        set sumY [expr {$sumY + [lindex $position 1]}]
    }
    set centreX [expr {$sumX / [llength $positions]}]
    set centreY [expr {$sumY / [llength $positions]}]
    set offsets {}
    dict for {node points} $all {
        set x [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double([llength $points])}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double([llength $points])}]
        lappend offsets [list [llength $points] [format %.3f [expr {hypot($x - $centreX, $y - $centreY) * [ratcsa::rule grid]}]]]
    }
    return [lsort -integer -index 0 $offsets]
}

set check::small [ratcsa::mim_array [list name [check::fresh mim] caps {cf 2}]]
set check::large [ratcsa::mim_array [list name [check::fresh mim] caps {a 2 b 8}]]

test mim_array-extract-cf {cf 2 with dummies: two 10 x 10 units on cf and a ring of shorted dummies} -body {
    check::capacitors $check::small
} -result {cf_top/cf_bot {2 10 10} dummy/dummy {10 10 10}}

test mim_array-extract-ab {a 2 b 8 with dummies: units on a and b and shorted dummies} -body {
    check::capacitors $check::large
} -result {a_top/a_bot {2 10 10} b_top/b_bot {8 10 10} dummy/dummy {18 10 10}}

test mim_array-centroid-ab {the units of a and of b share the centroid of the array} -body {
    check::centroids $check::large
} -result {{2 0.000} {8 0.000} {18 0.000}}

test mim_array-centroid-odd {odd counts: a 3 and b 6 share the centroid of the array} -body {
    check::centroids [ratcsa::mim_array [list name [check::fresh mim] caps {a 3 b 6} unit {4 4} dummies 0]]
} -result {{3 0.000} {6 0.000}}

test mim_array-centroid-check {the centroid check sees a capacitor off centre} -body {
    set offsets [check::centroids [ratcsa::mim_array [list name [check::fresh mim] caps {a 1 b 1} unit {4 4} dummies 0]]]
    expr {[lindex $offsets 0 1] > 0}
} -result 1

test mim_array-extract-shape {a 5 x 8 unit extracts as w 5 and l 8} -body {
    check::capacitors [ratcsa::mim_array [list name [check::fresh mim] caps {x 1} unit {5 8} dummies 0]]
} -result {x_top/x_bot {1 5 8}}

test mim_array-terminals {terminals: top plates on met4, bottom plates on met3, on the array's edge} -body {
    set found {}
    lassign [dict get $check::large bbox] bx1 by1 bx2 by2
    dict for {name terminal} [dict get $check::large terminals] {
        lassign [dict get $terminal box] x1 y1 x2 y2
        set edge [expr {abs($y1 - $by1) < 1e-9 || abs($y2 - $by2) < 1e-9 || abs($x2 - $bx2) < 1e-9}]
        set rects [check::layer_rects [dict get $check::large cell] [dict get $terminal layer]]
        lappend found $name [dict get $terminal layer] $edge \
            [check::covered [check::internal [dict get $terminal box]] $rects]
    }
    set found
} -result {a.top met4 1 1 b.top met4 1 1 dummy met3 1 1 a.bot met3 1 1 b.bot met3 1 1}

# PARASITICS

# Wiring between the plates of one capacitor adds to it. An all-met4 top
# plate gave 26.8 fF on cf 2 in Magic's extraction, which counts met4 over
# met3 even where the MIM lies between them.
test mim_array-coupling-cf {cf 2 with dummies: under 1% of its capacitance between its plates} -body {
    set top [check::wrap $check::small]
    set femto [check::coupling $top cf_top cf_bot]
    expr {$femto > 0 && $femto < 0.01 * 2 * 206}
} -result 1

# DRC

test mim_array-drc-cf {cf 2 with dummies passes Magic's full rules} -body {
    check::drc_errors [dict get $check::small cell]
} -result {}

test mim_array-drc-ab {a 2 b 8 with dummies passes Magic's full rules} -body {
    check::drc_errors [dict get $check::large cell]
} -result {}

test mim_array-drc-smallest {units at capm.1 pass Magic's full rules} -body {
    check::drc_errors [dict get [ratcsa::mim_array [list name [check::fresh mim] caps {p 2 q 1} unit {1 1}]] cell]
} -result {}

tcltest::cleanupTests
