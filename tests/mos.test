source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force ::tcltest::test

# RULES TABLE AGAINST THE TECHNOLOGY FILE

# Statements of the DRC section as {tag value}: the rule tag at the end of
# the message and the first plain number of the statement
proc check::tech_rules {file} {
    if {![file readable $file]} {
        error "no technology file $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set text [string map [list "\\\n" " "] $text]
    set start [string first "\ndrc\n" $text]
    if {$start < 0} {
        error "$file has no drc section"
    }
    set end [string first "\nend\n" $text $start]
    set statements {}
    foreach line [split [string range $text $start $end] \n] {
        if {[regexp {^\s*(width|spacing|surround|overhang|extend|area|edge4way|widespacing)\s+(.*)"[^"]*\(([^()]*)\)\s*"?\s*$} \
                $line - keyword body tag]} {
            # A wide spacing rule gives the width before the spacing
            set numbers [lmap word $body {expr {[string is entier -strict $word] ? $word : [continue]}}]
            set value [lindex $numbers [expr {$keyword eq "widespacing" ? 1 : 0}]]
            if {$value ne ""} {
                lappend statements [list [string trim $tag] $value]
            }
        }
    }
    if {[llength $statements] == 0} {
        error "no rule statements read from $file"
    }
    return $statements
}

# Rules of the table whose value Magic does not check under the same tag:
# a list of {key why}
proc check::rule_mismatches {rules statements} {
    set mismatches {}
    dict for {key entry} $rules {
        lassign $entry value citation tag
        if {$tag eq "-"} {
            continue
        }
        set scale [expr {[string match *.area $key] ? 1e6 : 1e3}]
        set wanted [expr {int(round($value * $scale))}]
        set values [lmap statement $statements {
            expr {[lindex $statement 0] eq $tag ? [lindex $statement 1] : [continue]}
        }]
        if {[llength $values] == 0} {
            lappend mismatches [list $key "no statement tagged ($tag)"]
        } elseif {$wanted ni $values} {
            lappend mismatches [list $key "$wanted not among [lsort -unique $values]"]
        }
    }
    return $mismatches
}

set check::techFile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

test mos-rules-1 {every rule of the table is the value Magic checks under its tag} -body {
    check::rule_mismatches $ratcsa::rules [check::tech_rules $check::techFile]
} -result {}

test mos-rules-2 {the comparison catches a value 0.005 um off} -body {
    set rules $ratcsa::rules
    dict set rules poly.width [lreplace [dict get $rules poly.width] 0 0 0.155]
    lindex [check::rule_mismatches $rules [check::tech_rules $check::techFile]] 0 0
} -result poly.width

test mos-rules-3 {the comparison catches a tag that Magic never uses} -body {
    set rules [dict create made.up {0.2 made.1 made.1}]
    check::rule_mismatches $rules [check::tech_rules $check::techFile]
} -result {{made.up {no statement tagged (made.1)}}}

test mos-rules-4 {a missing technology file is an error, not a pass} -body {
    check::tech_rules [file join $check::build no_such.tech]
} -returnCodes error -match glob -result {no technology file*}

test mos-rules-5 {the grid rule is one Magic internal unit} -body {
    set saved [units]
    units microns
    box values 0i 0i 1i 1i
    set value [lindex [box values] 2]
    units {*}$saved
    expr {abs($value - [ratcsa::rule grid]) < 1e-9}
} -result 1

test mos-rules-6 {every rule cites the design rule manual} -body {
    set uncited {}
    dict for {key entry} $ratcsa::rules {
        if {![regexp {^[a-z0-9]+\.[0-9a-z]+} [lindex $entry 1]]} {
            lappend uncited $key
        }
    }
    set uncited
} -result {}

# REFUSED PARAMETERS

set check::base {type nfet_01v8 w 1 l 0.5 nf 2}
set check::refusals {
    l-below-poly.1a        {l 0.145}                       {*l = 0.145 is below poly.1a (0.15 um)*}
    w-below-difftap.2      {w 0.415}                       {*w = 0.415 is below difftap.2 (0.42 um)*}
    lvt-pfet-below-poly.1b {type pfet_01v8_lvt l 0.345}    {*l = 0.345 is below poly.1b (0.35 um)*}
    nf-zero                {nf 0}                          {*nf = 0 is below 1 finger*}
    nf-fraction            {nf 2.5}                        {*nf = '2.5' is not an integer*}
    nf-word                {nf two}                        {*nf = 'two' is not an integer*}
    dummies-negative       {dummies -1}                    {*dummies = -1 is negative*}
    w-negative             {w -1}                          {*w = -1 is negative*}
    w-word                 {w wide}                        {*w = wide is not a number*}
    l-off-grid             {l 0.1523}                      {*l = 0.1523 is off the 0.005 um grid*}
    type-unknown           {type nfet_03v3_nvt}            {*type = 'nfet_03v3_nvt' is not one of*}
    body-unknown           {body well}                     {*body = 'well' is not one of none, tap*}
    tie-unknown            {tie gate body tap}             {*tie = 'gate' is not one of none, body*}
    tie-without-tap        {tie body body none}            {*tie = body needs body = tap*}
    unknown-key            {m 2}                           {*unknown key m*}
    name-garbled           {name {two words}}              {*name = 'two words' is not a cell name*}
}
set check::index 0
foreach {case change pattern} $check::refusals {
    set params [dict merge [list name [check::fresh refused]] $check::base $change]
    test mos-refuse-[incr check::index] "refuses $case and leaves no cell behind" -body {
        check::refusal {ratcsa::mos $params}
    } -match glob -result [list 1 $pattern 1 1]
}

foreach key {name type w l nf} {
    set params [dict remove [dict merge [list name [check::fresh refused]] $check::base] $key]
    test mos-refuse-missing-$key "refuses a missing $key" -body {
        check::refusal {ratcsa::mos $params}
    } -match glob -result [list 1 "*missing key $key*" 1 1]
}

test mos-refuse-not-dict {refuses parameters that are no dict} -body {
    check::refusal {ratcsa::mos {name a type}}
} -match glob -result {1 *not a dict* 1 1}

test mos-refuse-existing {refuses the name of an existing cell} -setup {
    set name [check::fresh taken]
    ratcsa::mos [dict merge [list name $name] $check::base]
} -body {
    check::refusal {ratcsa::mos [dict merge [list name $name] $check::base]}
} -match glob -result {1 {*names a cell that exists already*} 1 1}

foreach {case change} {
    l-at-poly.1a         {l 0.15}
    w-at-difftap.2       {w 0.42}
    lvt-pfet-at-poly.1b  {type pfet_01v8_lvt l 0.35}
    nf-one               {nf 1}
} {
    set params [dict merge [list name [check::fresh accepted]] $check::base $change]
    test mos-accept-$case "accepts the value at the limit: $case" -body {
        dict get [ratcsa::mos $params] cell
    } -result [dict get $params name]
}

test mos-draw-cleanup {a failure while painting deletes the new cell} -body {
    set name [check::fresh broken]
    check::refusal {ratcsa::Draw $name {ratcsa::Paint met1 0 0 100 100; error "painting failed"}}
} -result {1 {painting failed} 1 1}

# DEVICES READ BACK BY EXTRACTION

# Counts {active dummy other} devices of a wrapped mos; active ones must
# join d, g and s with the given model, w and l; dummies have every
# terminal on s
proc check::mos_devices {result model w l} {
    set active 0
    set dummy 0
    set other {}
    foreach device [devices [wrap $result]] {
        lassign $device name nets parameters
        lassign $nets drain gate source
        set sizes [expr {abs([dict get $parameters w] - $w) < 1e-6 && abs([dict get $parameters l] - $l) < 1e-6}]
        if {$name ne $model || !$sizes} {
            lappend other $device
        } elseif {$gate eq "g" && [lsort [list $drain $source]] eq {d s}} {
            incr active
        } elseif {$drain eq "s" && $gate eq "s" && $source eq "s"} {
            incr dummy
        } else {
            lappend other $device
        }
    }
    return [list $active $dummy $other]
}

foreach {case params model active dummy} {
    nfet-1x8um   {type nfet_01v8 w 0.42 l 8 nf 1}                 sky130_fd_pr__nfet_01v8     1 0
    nfet-8x10um  {type nfet_01v8 w 10 l 0.5 nf 8 dummies 1}       sky130_fd_pr__nfet_01v8     8 2
    pfet-4x5um   {type pfet_01v8 w 5 l 1 nf 4}                    sky130_fd_pr__pfet_01v8     4 0
    lvt-2x1um    {type nfet_01v8_lvt w 1 l 0.5 nf 2}              sky130_fd_pr__nfet_01v8_lvt 2 0
    odd-dummies  {type nfet_01v8 w 0.42 l 0.15 nf 3 dummies 2}    sky130_fd_pr__nfet_01v8     3 4
    lvt-pfet     {type pfet_01v8_lvt w 0.84 l 0.35 nf 5 dummies 1} sky130_fd_pr__pfet_01v8_lvt 5 2
} {
    set params [dict merge [list name [check::fresh device]] $params]
    test mos-extract-$case "extraction finds nf devices of w and l and shorted dummies: $case" -body {
        set result [ratcsa::mos $params]
        check::mos_devices $result $model [dict get $params w] [dict get $params l]
    } -result [list $active $dummy {}]
}

test mos-extract-body {the tap of a pfet is the body terminal b} -body {
    set result [ratcsa::mos [list name [check::fresh body] type pfet_01v8 w 1 l 0.5 nf 2]]
    lsort -unique [lmap device [check::devices [check::wrap $result]] {lindex $device 1 3}]
} -result b

test mos-extract-body-nfet {an nfet with a tap has its body on b} -body {
    set result [ratcsa::mos [list name [check::fresh body] type nfet_01v8 w 1 l 0.5 nf 2 body tap]]
    lsort -unique [lmap device [check::devices [check::wrap $result]] {lindex $device 1 3}]
} -result b

# A tied-off device is wrapped with a port on b alone, so a terminal that
# the tie misses extracts on a net of its own
foreach {case params count} {
    nfet-tap      {type nfet_01v8 w 1 l 0.5 nf 1 body tap}     1
    pfet          {type pfet_01v8 w 2 l 1 nf 1}                1
    pfet-dummies  {type pfet_01v8 w 2 l 1 nf 3 dummies 1}      5
} {
    set params [dict merge [list name [check::fresh tied] tie body] $params]
    test mos-tie-$case "tie body puts gate, drain, source and body on b: $case" -body {
        set result [ratcsa::mos $params]
        set keys [lsort [dict keys [dict get $result terminals]]]
        dict set result terminals [dict filter [dict get $result terminals] key b]
        set devices [check::devices [check::wrap $result]]
        list $keys [llength $devices] [lsort -unique [lmap device $devices {lindex $device 1}]]
    } -result [list {b d g s} $count {{b b b b}}]
}

test mos-diffusion-height {the n diffusion drawn is w high and one strip per side of a break} -body {
    set result [ratcsa::mos [list name [check::fresh strip] type nfet_01v8 w 2.5 l 0.5 nf 3 dummies 1]]
    set rects [check::layer_rects [dict get $result cell] ndiff]
    lassign [check::bbox $rects] - y1 - y2
    list [expr {($y2 - $y1) * [ratcsa::rule grid]}] [check::ring_closed $rects {0 0 1 1}]
} -result {2.5 {more than one region}}

test mos-terminals {every terminal box is on its layer and can land a via1} -body {
    set result [ratcsa::mos [list name [check::fresh pins] type pfet_01v8 w 2 l 0.5 nf 2]]
    set least [expr {[ratcsa::rule via1.size] + 2 * [ratcsa::rule via1.m1_enclosure_end]}]
    set small {}
    dict for {name terminal} [dict get $result terminals] {
        lassign [dict get $terminal box] x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) < $least - 1e-9} {
            lappend small $name
        }
        set rects [check::layer_rects [dict get $result cell] [dict get $terminal layer]]
        if {![check::covered [check::internal [dict get $terminal box]] $rects]} {
            lappend small "$name off its metal"
        }
    }
    list [lsort [dict keys [dict get $result terminals]]] $small
} -result {{b d g s} {}}

# DRC

foreach {case params} {
    nfet-1x8um   {type nfet_01v8 w 0.42 l 8 nf 1 body tap}
    nfet-8x10um  {type nfet_01v8 w 10 l 0.5 nf 8 dummies 1 body tap}
    pfet-4x5um   {type pfet_01v8 w 5 l 1 nf 4}
    lvt-2x1um    {type nfet_01v8_lvt w 1 l 0.5 nf 2 body tap}
    narrow-odd   {type nfet_01v8 w 0.42 l 0.15 nf 3 dummies 2 body tap}
    lvt-pfet     {type pfet_01v8_lvt w 0.42 l 0.35 nf 1 dummies 1}
    pfet-dummies {type pfet_01v8 w 0.42 l 0.15 nf 2 dummies 2}
    tie-smallest {type nfet_01v8 w 0.42 l 0.15 nf 1 body tap tie body}
    tie-nfet     {type nfet_01v8 w 10 l 0.5 nf 8 dummies 1 body tap tie body}
    tie-pfet     {type pfet_01v8 w 0.42 l 0.15 nf 3 dummies 2 tie body}
    tie-lvt-pfet {type pfet_01v8_lvt w 0.84 l 0.35 nf 1 tie body}
} {
    set params [dict merge [list name [check::fresh clean]] $params]
    test mos-drc-$case "Magic's full rules find nothing: $case" -body {
        check::drc_errors [dict get [ratcsa::mos $params] cell]
    } -result {}
}

test mos-drc-bare-nfet {an nfet with no tap breaks only the latch-up rule LU.2} -body {
    set result [ratcsa::mos [list name [check::fresh bare] type nfet_01v8 w 1 l 0.5 nf 2]]
    lsort -unique [lmap entry [check::drc_errors [dict get $result cell]] {
        expr {[string match {*(LU.2)} [lindex $entry 0]] ? "LU.2" : [lindex $entry 0]}
    }]
} -result LU.2

test mos-drc-catches {the DRC check itself reports a gate shorter than poly.1a} -body {
    set name [check::fresh dirty]
    ratcsa::Draw $name {
        ratcsa::Paint ndiff 0 0 200 84
        ratcsa::Paint nfet 80 0 108 84
        ratcsa::Paint poly 80 84 108 120
        ratcsa::Paint poly 80 -26 108 0
    }
    expr {[lsearch -glob [check::drc_errors $name] {*(poly.1a)*}] >= 0}
} -result 1

tcltest::cleanupTests
