source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force ::tcltest::test

# UNITS READ BACK FROM THE LAYOUT

# Placed instances of a .mag file as {instance x1 y1 x2 y2}, their boxes
# in the parent in internal units
proc check::mag_uses {file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    lassign [tech lambda] lambdaNumerator lambdaDenominator
    set scale [expr {double($lambdaDenominator) / $lambdaNumerator}]
    set uses {}
    set instance ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line - numerator denominator]} {
            set scale [expr {$scale * $numerator / double($denominator)}]
        } elseif {[regexp {^use\s+\S+\s+(\S+)} $line - instance]} {
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - x1 y1 x2 y2] && $instance ne ""} {
            lassign $transform a b c d e f
            set xs {}
            set ys {}
            foreach {x y} [list $x1 $y1 $x2 $y2] {
                lappend xs [expr {$a * $x + $b * $y + $c}]
                lappend ys [expr {$d * $x + $e * $y + $f}]
            }
            set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            lappend uses [list $instance {*}[lmap value $box {expr {int(round($value * $scale))}}]]
            set instance ""
        }
    }
    return $uses
}

# Devices of a flattened copy of cell as {model x y nodes}, from Magic's
# .ext file: the point of each device and its substrate, gate and
# diffusion nodes
proc check::ext_devices {cell} {
    load $cell
    set flat ${cell}_flat
    flatten $flat
    set folder [in_folder extract $flat extraction {
        extract all
    }]
    set handle [open [file join $folder $flat.ext]]
    set lines [split [read $handle] \n]
    close $handle
    set devices {}
    foreach line $lines {
        if {[regexp {^device \S+ (\S+) (-?\d+) (-?\d+) } $line - model x y]} {
            lappend devices [list $model $x $y [regexp -all -inline {"[^"]*"} $line]]
        }
    }
    return [lmap device $devices {lreplace $device 3 3 [lmap node [lindex $device 3] {string trim $node \"}]}]
}

# Device of an extracted transistor: A or B by its drain net, dummy when
# gate and diffusions are all on the body net b
proc check::device_kind {nodes} {
    lassign $nodes - gate first second
    if {"A_d" in [list $first $second]} {
        return A
    }
    if {"B_d" in [list $first $second]} {
        return B
    }
    if {$gate eq "b" && $first eq "b" && $second eq "b"} {
        return dummy
    }
    return other
}

# Each placed unit of a wrapped pair with the kind of the extracted
# devices inside it: a list of {kind x1 y1 x2 y2}, or "mixed" or "empty"
# for a unit whose devices disagree or that holds none
proc check::unit_kinds {result} {
    set top [wrap $result]
    set devices [ext_devices $top]
    set units {}
    foreach use [mag_uses [write_mag [dict get $result cell]]] {
        lassign $use - x1 y1 x2 y2
        set kinds {}
        foreach device $devices {
            lassign $device - x y nodes
            if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
                lappend kinds [device_kind $nodes]
            }
        }
        set kinds [lsort -unique $kinds]
        set kind [expr {[llength $kinds] == 1 ? $kinds : ([llength $kinds] ? "mixed" : "empty")}]
        lappend units [list $kind $x1 $y1 $x2 $y2]
    }
    return $units
}

# Rows of unit kinds from top to bottom, d for a dummy
proc check::pattern {units} {
    set rows {}
    foreach y [lsort -integer -decreasing -unique [lmap unit $units {lindex $unit 2}]] {
        set row [lsort -integer -index 1 [lsearch -all -inline -index 2 $units $y]]
        lappend rows [join [lmap unit $row {string map {dummy d} [lindex $unit 0]}] ""]
    }
    return $rows
}

# Distances of the A centroid from the B centroid and of each from the
# centre of the A and B units, in steps of the unit grid along x and y
proc check::centroid_steps {units} {
    set active [lsearch -all -inline -regexp -index 0 $units {^[AB]$}]
    set centres [dict create]
    foreach unit $active {
        lassign $unit kind x1 y1 x2 y2
        dict lappend centres $kind [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    foreach axis {0 1} name {x y} {
        set positions [lsort -real -unique [lmap unit $active {lindex $unit [expr {$axis + 1}]}]]
        set step($name) [expr {[lindex $positions 1] - [lindex $positions 0]}]
        foreach kind {A B} {
            set values [lmap point [dict get $centres $kind] {lindex $point $axis}]
            set mean($kind,$name) [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
        set low [tcl::mathfunc::min {*}[lmap unit $active {lindex $unit [expr {$axis + 1}]}]]
        set high [tcl::mathfunc::max {*}[lmap unit $active {lindex $unit [expr {$axis + 3}]}]]
        set centre($name) [expr {($low + $high) / 2.0}]
    }
    set steps {}
    foreach {from to} {A B A centre B centre} {
        set bx [expr {$to eq "centre" ? $centre(x) : $mean($to,x)}]
        set by [expr {$to eq "centre" ? $centre(y) : $mean($to,y)}]
        lappend steps [format %.3f [expr {hypot(($mean($from,x) - $bx) / $step(x), \
            ($mean($from,y) - $by) / $step(y))}]]
    }
    return $steps
}

# Counts {A B dummy} of extracted devices of a wrapped pair whose nets are
# as drawn (A: gate A_g or the common gate, drain A_d, source s, body b;
# a dummy: every terminal on b), the count of distinct gate nets of A and
# B, and every other device, among them any other device on s
proc check::pair_devices {result model w l} {
    set count [dict create A 0 B 0 dummy 0]
    set gates [dict create]
    set other {}
    foreach device [devices [wrap $result]] {
        lassign $device name nets parameters
        lassign $nets first gate second body
        set kind [device_kind [list $body $gate $first $second]]
        set sizes [expr {abs([dict get $parameters w] - $w) < 1e-6 && abs([dict get $parameters l] - $l) < 1e-6}]
        set bodyOk [expr {![dict exists $result terminals b] || $body eq "b"}]
        if {$name ne $model || !$sizes || !$bodyOk || $kind eq "other"} {
            lappend other $device
        } elseif {$kind eq "dummy"} {
            dict incr count dummy
        } elseif {[lsort [list $first $second]] eq [lsort [list $kind\_d s]] && $gate in {A_g B_g}} {
            dict incr count $kind
            dict set gates $kind $gate 1
        } else {
            lappend other $device
        }
    }
    set gateNets {}
    dict for {kind nets} $gates {
        if {[dict size $nets] != 1} {
            lappend other "$kind gates on [dict keys $nets]"
        }
        lappend gateNets {*}[dict keys $nets]
    }
    return [list {*}[dict values $count] [llength [lsort -unique $gateNets]] $other]
}

# Nets {gate first second} of the extracted devices of a wrapped pair that
# join neither A_d nor B_d, each set once
proc check::dummy_nets {result} {
    set nets {}
    foreach device [devices [wrap $result]] {
        lassign [lindex $device 1] first gate second
        if {"A_d" ni [list $first $second] && "B_d" ni [list $first $second]} {
            lappend nets [list $gate $first $second]
        }
    }
    return [lsort -unique $nets]
}

# REFUSED PARAMETERS

set check::base {type nfet_01v8 w 1 l 0.5 nf 2}
set check::refusals {
    w-below-difftap.2      {w 0.415}                       {*w = 0.415 is below difftap.2 (0.42 um)*}
    l-below-poly.1a        {l 0.145}                       {*l = 0.145 is below poly.1a (0.15 um)*}
    lvt-pfet-below-poly.1b {type pfet_01v8_lvt l 0.345}    {*l = 0.345 is below poly.1b (0.35 um)*}
    nf-zero                {nf 0}                          {*nf = 0 is below 1 finger*}
    rows-below-two         {rows 1}                        {*rows = 1 is below 2*}
    rows-odd               {rows 3}                        {*rows = 3 is odd*}
    columns-below-two      {columns 1}                     {*columns = 1 is below 2*}
    columns-odd            {columns 5}                     {*columns = 5 is odd*}
    gates-common-pair      {use pair gates common}         {*gates = common is not drawn for use = pair*}
    type-nokit             {type nokit}                    {*type = 'nokit' is not one of*}
    use-unknown            {use mirror}                    {*use = 'mirror' is not one of pair, loads*}
    gates-unknown          {gates shared}                  {*gates = 'shared' is not one of separate, common*}
    body-unknown           {body well}                     {*body = 'well' is not one of tap, none*}
    body-none-dummies      {body none dummies 2}           {*dummies = 2 needs body = tap*}
    dummies-negative       {dummies -1}                    {*dummies = -1 is negative*}
    rows-word              {rows two}                      {*rows = 'two' is not an integer*}
    nf-fraction            {nf 1.5}                        {*nf = '1.5' is not an integer*}
    w-word                 {w wide}                        {*w = wide is not a number*}
    l-off-grid             {l 0.5021}                      {*l = 0.5021 is off the 0.005 um grid*}
    name-garbled           {name {two words}}              {*name = 'two words' is not a cell name*}
    unknown-key            {m 2}                           {*unknown key m*}
}
set check::index 0
foreach {case change pattern} $check::refusals {
    set params [dict merge [list name [check::fresh refused]] $check::base $change]
    test ccpair-refuse-[incr check::index] "refuses $case and leaves no cell behind" -body {
        check::refusal {ratcsa::ccpair $params}
    } -match glob -result [list 1 $pattern 1 1]
}

foreach key {name type w l nf} {
    set params [dict remove [dict merge [list name [check::fresh refused]] $check::base] $key]
    test ccpair-refuse-missing-$key "refuses a missing $key and leaves no cell behind" -body {
        check::refusal {ratcsa::ccpair $params}
    } -match glob -result [list 1 "*missing key $key*" 1 1]
}

test ccpair-refuse-not-dict {refuses parameters that are no dict} -body {
    check::refusal {ratcsa::ccpair {name a type}}
} -match glob -result {1 *not a dict* 1 1}

test ccpair-refuse-existing {refuses the name of an existing cell} -setup {
    set name [check::fresh taken]
    ratcsa::ccpair [dict merge [list name $name] $check::base]
} -body {
    check::refusal {ratcsa::ccpair [dict merge [list name $name] $check::base]}
} -match glob -result {1 {*names a cell that exists already*} 1 1}

test ccpair-refuse-unit-exists {refuses a name whose unit cell exists already} -setup {
    set name [check::fresh taken]
    cellname create ${name}_unit
} -body {
    check::refusal {ratcsa::ccpair [dict merge [list name $name] $check::base]}
} -match glob -result [list 1 "*its unit cell *_unit exists already*" 1 1]

test ccpair-refuse-dummy-exists {refuses a name whose dummy unit cell exists already} -setup {
    set name [check::fresh taken]
    cellname create ${name}_dummy
} -body {
    check::refusal {ratcsa::ccpair [dict merge [list name $name] $check::base]}
} -match glob -result [list 1 "*its unit cell *_dummy exists already*" 1 1]

foreach {case change} {
    w-at-difftap.2       {w 0.42}
    l-at-poly.1a         {l 0.15}
    lvt-pfet-at-poly.1b  {type pfet_01v8_lvt l 0.35}
    nf-one               {nf 1}
    rows-two             {rows 2}
    rows-four            {rows 4}
    columns-two          {columns 2}
    columns-four         {columns 4}
    dummies-none         {dummies 0}
    gates-common-loads   {use loads gates common}
} {
    set params [dict merge [list name [check::fresh accepted]] $check::base $change]
    test ccpair-accept-$case "accepts the value at the limit: $case" -body {
        dict get [ratcsa::ccpair $params] cell
    } -result [dict get $params name]
}

test ccpair-paint-cleanup {a failure while painting deletes the pair and its unit} -setup {
    set saved $ratcsa::pairTrack
    set ratcsa::pairTrack 0.3
} -body {
    check::refusal {ratcsa::ccpair [dict merge [list name [check::fresh broken]] $check::base]}
} -cleanup {
    set ratcsa::pairTrack $saved
} -match glob -result {1 {*cannot hold a via*} 1 1}

# UNITS, CENTROIDS AND NETS READ BACK

set check::pairs [dict create]
foreach {case params model pattern} {
    nfet-2x2 {type nfet_01v8 w 1 l 0.5 nf 2}
        sky130_fd_pr__nfet_01v8 {dddd dABd dBAd dddd}
    nfet-2x4 {type nfet_01v8_lvt w 0.42 l 0.15 nf 1 columns 4}
        sky130_fd_pr__nfet_01v8_lvt {dddddd dABBAd dBAABd dddddd}
    pfet-loads-2x4 {type pfet_01v8 w 2 l 1 nf 2 columns 4 use loads}
        sky130_fd_pr__pfet_01v8 {dddddd dABBAd dBAABd dddddd}
    lvt-pfet-4x4 {type pfet_01v8_lvt w 0.84 l 0.35 nf 3 rows 4 columns 4 dummies 0}
        sky130_fd_pr__pfet_01v8_lvt {ABBA BAAB BAAB ABBA}
    nfet-loads-4x2 {type nfet_01v8 w 3 l 2 nf 4 rows 4 use loads gates separate dummies 2}
        sky130_fd_pr__nfet_01v8 {dddddd dddddd ddABdd ddBAdd ddBAdd ddABdd dddddd dddddd}
} {
    set params [dict merge [list name [check::fresh pair]] $params]
    set result [ratcsa::ccpair $params]
    set params [dict merge {rows 2 columns 2 dummies 1 use pair gates {}} $params]
    dict set check::pairs $case $result
    set units [check::unit_kinds $result]
    dict with params {}
    set expectedDummies [expr {($rows + 2 * $dummies) * ($columns + 2 * $dummies) - $rows * $columns}]
    set half [expr {$rows * $columns / 2 * $nf}]
    set gateNets [expr {$use eq "loads" && $gates ne "separate" ? 1 : 2}]

    test ccpair-pattern-$case "extraction reads the units as $pattern: $case" -body {
        check::pattern $units
    } -result $pattern

    test ccpair-centroid-$case "both centroids lie within one grid step of each other and of the centre: $case" -body {
        lmap steps [check::centroid_steps $units] {expr {$steps <= 1.0}}
    } -result {1 1 1}

    test ccpair-dummies-$case "the grid holds $expectedDummies dummy units: $case" -body {
        llength [lsearch -all -index 0 $units dummy]
    } -result $expectedDummies

    test ccpair-nets-$case "each device's gate and drain are one net and the sources common: $case" -body {
        check::pair_devices $result $model [dict get $params w] [dict get $params l]
    } -result [list $half $half [expr {$expectedDummies * $nf}] $gateNets {}]

    test ccpair-tied-$case "every dummy has its gate, drain and source on b: $case" -body {
        check::dummy_nets $result
    } -result [expr {$expectedDummies > 0 ? {{b b b}} : {}}]

    test ccpair-terminals-$case "every terminal box lies on its layer: $case" -body {
        set off {}
        dict for {name terminal} [dict get $result terminals] {
            set rects [check::layer_rects [dict get $result cell] [dict get $terminal layer]]
            if {![check::covered [check::internal [dict get $terminal box]] $rects]} {
                lappend off $name
            }
        }
        list [lsort [dict keys [dict get $result terminals]]] $off
    } -result {{A.d A.g B.d B.g b s} {}}

    test ccpair-drc-$case "Magic's full rules find nothing: $case" -body {
        check::drc_errors [dict get $result cell]
    } -result {}
}

test ccpair-centroid-catches {the centroid check reads an AB over AB grid as one step apart} -body {
    check::centroid_steps {{A 0 0 10 10} {B 20 0 30 10} {A 0 20 10 30} {B 20 20 30 30}}
} -result {1.000 0.500 0.500}

test ccpair-body-none {with body none and no dummies the pair has no b terminal and its nfets no tap} -body {
    set result [ratcsa::ccpair [dict merge [list name [check::fresh bare]] $check::base {body none dummies 0}]]
    list [lsort [dict keys [dict get $result terminals]]] \
        [llength [check::layer_rects [dict get $result cell] ptap]]
} -result {{A.d A.g B.d B.g s} 0}

tcltest::cleanupTests
