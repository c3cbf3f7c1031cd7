namespace eval ratcsa {
    # Width of the gate, source, drain and body bars (layout choice, no
    # rule): room for one via1 with its enclosure on either metal
    variable busWidth 0.34

    # Magic layers of each device type
    variable devices {
        nfet_01v8     {fet nfet    diff ndiff contact ndc tap psd tapContact psc well ""}
        nfet_01v8_lvt {fet nfetlvt diff ndiff contact ndc tap psd tapContact psc well ""}
        pfet_01v8     {fet pfet    diff pdiff contact pdc tap nsd tapContact nsc well nwell}
        pfet_01v8_lvt {fet pfetlvt diff pdiff contact pdc tap nsd tapContact nsc well nwell}
    }
}

# A poly strap over the gates from x1 to x2 with its contact row at y
# (bottom edge): poly bar, licon, li and mcon boxes. A strap too short to
# give licon.8a along the bar gives it across instead.
proc ratcsa::GateStrap {x1 x2 y} {
    set contact [U licon.size]
    set side [U licon.poly_enclosure]
    set end [U licon.poly_enclosure_end]
    set li [U li.licon_enclosure_end]
    if {$x2 - $x1 >= $contact + 2 * $end} {
        set cut [list [expr {$x1 + $end}] $y [expr {$x2 - $end}] [expr {$y + $contact}]]
        set bar [list $x1 [expr {$y - $side}] $x2 [expr {$y + $contact + $side}]]
    } else {
        set cx1 [expr {($x1 + $x2 - $contact) / 2}]
        set cut [list $cx1 $y [expr {$cx1 + $contact}] [expr {$y + $contact}]]
        set bar [list [expr {min($x1, $cx1 - $side)}] [expr {$y - $end}] \
            [expr {max($x2, $cx1 + $contact + $side)}] [expr {$y + $contact + $end}]]
    }
    lassign $cut cx1 cy1 cx2 cy2
    set local [list [expr {$cx1 - $li}] $cy1 [expr {$cx2 + $li}] $cy2]
    return [dict create poly $bar licon $cut li $local mcon $local]
}

# Checks the parameters and works out every box, painting nothing. A plan
# holds the cell's name, its shapes as {layer box} in paint order and its
# terminals as {layer box}, boxes in internal units.
proc ratcsa::MosPlan {params} {
    variable devices
    variable busWidth
    set who ratcsa::mos
    set p [Parameters $who {
        {name    name                                               1 {}}
        {type    {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}  1 {}}
        {w       length                                             1 {}}
        {l       length                                             1 {}}
        {nf      count                                              1 {}}
        {dummies count                                              0 0}
        {body    {none tap}                                         0 {}}
        {tie     {none body}                                        0 none}
    } $params]
    dict with p {}
    set device [dict get $devices $type]
    set pfet [expr {[dict get $device well] ne ""}]
    if {$body eq ""} {
        set body [expr {$pfet ? "tap" : "none"}]
    }

    GateSize $who $type $w $l
    if {$nf < 1} {
        Refuse $who "nf = $nf is below 1 finger"
    }
    if {$tie eq "body" && $body ne "tap"} {
        Refuse $who "tie = body needs body = tap, the tap that it ties to"
    }

    # RULES IN INTERNAL UNITS
    set W [Internal $w]
    set L [Internal $l]
    set bus [Internal $busWidth]
    set contact [U licon.size]
    set contactEnd [U licon.diff_enclosure_end]
    set liEnd [U li.licon_enclosure_end]
    set liSpace [U li.space]
    set polyContactSpace [expr {$pfet ? [U licon.poly_pdiff_space] : [U licon.poly_diff_space]}]
    set m1Side [U m1.mcon_enclosure]
    set m1End [U m1.mcon_enclosure_end]
    set m1Space [U m1.space]
    set via1Metal2 [U via1.m2_enclosure_end]

    lassign [FingerPitch $L $W] column stripe

    # FINGERS ALONG X
    # Columns are {x1 x2 net}, gates {x1 x2 kind side}. An odd finger count
    # ends on a drain, so the dummies there get their own diffusion.
    set columns {}
    set gates {}
    set strips {}
    set x 0
    set start 0
    set addColumn {
        lappend columns [list $x [expr {$x + $column}] $net]
        incr x $column
    }
    set addGate {
        lappend gates [list $x [expr {$x + $L}] $kind $side]
        incr x $L
    }
    for {set i 0} {$i < $dummies} {incr i} {
        set net s; eval $addColumn
        set kind dummy; set side left; eval $addGate
    }
    set net s; eval $addColumn
    for {set i 1} {$i <= $nf} {incr i} {
        set kind active; set side {}; eval $addGate
        set net [expr {$i % 2 ? "d" : "s"}]; eval $addColumn
    }
    if {$dummies > 0 && $net eq "d"} {
        lappend strips [list $start $x]
        incr x [U diff.space]
        set start $x
        set net s; eval $addColumn
    }
    for {set i 0} {$i < $dummies} {incr i} {
        set kind dummy; set side right; eval $addGate
        set net s; eval $addColumn
    }
    lappend strips [list $start $x]
    set diffX1 0
    set diffX2 $x

    # GATE STRAP ABOVE THE DIFFUSION
    set activeGates [lsearch -all -inline -index 2 $gates active]
    set activeX1 [lindex $activeGates 0 0]
    set activeX2 [lindex $activeGates end 1]
    set liTop [expr {$W - $contactEnd + $liEnd}]
    set strapY [expr {max($liTop + $liSpace, $W + $polyContactSpace)}]
    set gateStrap [GateStrap $activeX1 $activeX2 $strapY]
    lassign [dict get $gateStrap poly] - polyBottom
    Ensure {$polyBottom - $W >= [U poly.diff_space]} "poly.4 under the gate strap"

    # Dummy gates join a poly strap under the diffusion on each side
    set dummyY [expr {-max($liSpace - ($contactEnd - $liEnd), $polyContactSpace)}]
    set dummyStraps {}
    foreach side {left right} {
        set group [lsearch -all -inline -index 3 $gates $side]
        if {[llength $group]} {
            lappend dummyStraps [GateStrap [lindex $group 0 0] [lindex $group end 1] \
                [expr {$dummyY - $contact}]]
        }
    }
    foreach strap [list $gateStrap {*}$dummyStraps] {
        lassign [dict get $strap poly] barX1 - barX2
        foreach gate $gates {
            lassign $gate gateX1 gateX2 kind
            if {$gateX2 <= $barX1 || $gateX1 >= $barX2} {
                set gap [expr {min(abs($gateX1 - $barX2), abs($barX1 - $gateX2))}]
                Ensure {$gap >= [U poly.space]} "poly.2 between a strap and a gate"
            }
        }
    }

    # METAL BARS
    set stripeX1 [expr {[lindex $columns 0 0] + ($column - $stripe) / 2}]
    set stripeX2 [expr {[lindex $columns end 0] + ($column - $stripe) / 2 + $stripe}]
    set gateMcon [dict get $gateStrap mcon]
    set gateBar [list [expr {min($stripeX1, [lindex $gateMcon 0] - $m1End)}] \
        [expr {$strapY - $m1Side}] \
        [expr {max($stripeX2, [lindex $gateMcon 2] + $m1End)}] \
        [expr {$strapY - $m1Side + max($bus, $contact + 2 * $m1Side)}]]
    Ensure {[lindex $gateBar 1] - $W >= $m1Space} "m1.2 between the gate bar and the stripes"

    set sourceTop [expr {min(-$m1Space, $dummyY + $m1Side)}]
    set sourceBottom [expr {min($sourceTop - $bus, $dummyY - $contact - $m1Side)}]
    set sourceX1 $stripeX1
    set sourceX2 $stripeX2
    foreach strap $dummyStraps {
        lassign [dict get $strap mcon] mx1 - mx2
        set sourceX1 [expr {min($sourceX1, $mx1 - $m1End)}]
        set sourceX2 [expr {max($sourceX2, $mx2 + $m1End)}]
    }
    set sourceBar [list $sourceX1 $sourceBottom $sourceX2 $sourceTop]

    set drainY1 [expr {($W - $bus) / 2}]
    set drainBar [list $stripeX1 $drainY1 $stripeX2 [expr {$drainY1 + $bus}]]
    Ensure {$drainY1 + $via1Metal2 - ($contactEnd - $m1End) >= [U via1.m1_enclosure_end]} \
        "via.5a in a drain stripe"

    # BODY TAP UNDER THE SOURCE BAR
    if {$body eq "tap"} {
        set tap [BodyTap $diffX1 $diffX2 [TapTop [expr {$sourceBottom - $m1Space}] $dummyStraps] $dummyStraps]
        dict with tap {}
    }

    # TIE TO THE BODY
    # A met1 strap over the first drain stripe, from the tap's met1 up
    # through the source bar to the top of the gate bar
    if {$tie eq "body"} {
        set firstDrain [lindex [lsearch -all -inline -index 2 $columns d] 0 0]
        set tieX1 [expr {$firstDrain + ($column - $stripe) / 2}]
        set tieStrap [list $tieX1 [lindex $tapMetal 1] [expr {$tieX1 + $stripe}] [lindex $gateBar 3]]
    }

    # N-WELL AROUND THE DIFFUSION AND TAP
    if {$pfet} {
        set wellBox [WellBox $diffX1 $diffX2 [expr {$body eq "tap" ? [lindex $tapBox 1] : 0}] $W]
    }

    # SHAPES IN PAINT ORDER
    set diffLayer [dict get $device diff]
    set shapes {}
    if {$pfet} {
        lappend shapes [list nwell $wellBox]
    }
    foreach strip $strips {
        lassign $strip x1 x2
        lappend shapes [list $diffLayer [list $x1 0 $x2 $W]]
    }
    foreach gate $gates {
        lassign $gate x1 x2 kind
        lappend shapes [list [dict get $device fet] [list $x1 0 $x2 $W]]
        if {$kind eq "active"} {
            lappend shapes [list poly [list $x1 -[U poly.endcap] $x2 0]]
            lappend shapes [list poly [list $x1 $W $x2 [lindex [dict get $gateStrap poly] 1]]]
        } else {
            lappend shapes [list poly [list $x1 $W $x2 [expr {$W + [U poly.endcap]}]]]
            foreach strap $dummyStraps {
                lassign [dict get $strap poly] barX1 - barX2 barTop
                if {$x1 >= $barX1 && $x2 <= $barX2} {
                    lappend shapes [list poly [list $x1 $barTop $x2 0]]
                }
            }
        }
    }
    foreach strap [list $gateStrap {*}$dummyStraps] {
        lappend shapes [list poly [dict get $strap poly]] [list li [dict get $strap li]]
    }
    if {$body eq "tap"} {
        lappend shapes [list [dict get $device tap] $tapBox] [list li $tapLocal] [list met1 $tapMetal]
    }

    foreach entry $columns {
        lassign $entry x1 x2 net
        set cx1 [expr {$x1 + ($column - $contact) / 2}]
        set sx1 [expr {$x1 + ($column - $stripe) / 2}]
        lappend shapes [list li [list $cx1 [expr {$contactEnd - $liEnd}] [expr {$cx1 + $contact}] $liTop]]
        set stripeBottom [expr {$net eq "s" ? $sourceBottom : $contactEnd - $m1End}]
        lappend shapes [list met1 [list $sx1 $stripeBottom [expr {$sx1 + $stripe}] [expr {$W - $contactEnd + $m1End}]]]
    }
    lappend shapes [list met1 $gateBar] [list met1 $sourceBar] [list met2 $drainBar]
    if {$tie eq "body"} {
        lappend shapes [list met1 $tieStrap]
    }

    foreach entry $columns {
        lassign $entry x1 x2 net
        set cx1 [expr {$x1 + ($column - $contact) / 2}]
        lappend shapes [list [dict get $device contact] \
            [list $cx1 $contactEnd [expr {$cx1 + $contact}] [expr {$W - $contactEnd}]]]
    }
    foreach strap [list $gateStrap {*}$dummyStraps] {
        lappend shapes [list pc [dict get $strap licon]]
    }
    if {$body eq "tap"} {
        lappend shapes [list [dict get $device tapContact] $tapCut]
    }

    foreach entry $columns {
        lassign $entry x1 x2 net
        set cx1 [expr {$x1 + ($column - $contact) / 2}]
        lappend shapes [list mcon [list $cx1 $contactEnd [expr {$cx1 + $contact}] [expr {$W - $contactEnd}]]]
    }
    foreach strap [list $gateStrap {*}$dummyStraps] {
        lappend shapes [list mcon [dict get $strap mcon]]
    }
    if {$body eq "tap"} {
        lappend shapes [list mcon $tapLocal]
    }

    foreach entry [lsearch -all -inline -index 2 $columns d] {
        set sx1 [expr {[lindex $entry 0] + ($column - $stripe) / 2}]
        lappend shapes [list via1 [list $sx1 [expr {$drainY1 + $via1Metal2}] [expr {$sx1 + $stripe}] \
            [expr {$drainY1 + $bus - $via1Metal2}]]]
    }

    set terminals [dict create g [list met1 $gateBar] d [list met2 $drainBar] s [list met1 $sourceBar]]
    if {$body eq "tap"} {
        dict set terminals b [list met1 $tapMetal]
    }
    return [dict create name $name shapes $shapes terminals $terminals]
}

# FINGER PITCH
# Every source or drain column holds a contact between two gates, under a
# met1 stripe that can land a via1. Returns the column's width and the
# stripe's, in internal units.
proc ratcsa::FingerPitch {L W} {
    set contact [U licon.size]
    set toGate [U licon.gate_space]
    set column [expr {max(2 * $toGate + $contact, [U poly.space], [U poly.diff_overhang], \
        $toGate + $contact + [U licon.diff_enclosure])}]
    set stripe [expr {max($contact + 2 * [U m1.mcon_enclosure], [U via1.size])}]
    Ensure {$L + $column - $stripe >= [U m1.space]} "m1.2 between neighbouring stripes"
    Ensure {$W - 2 * [U licon.diff_enclosure_end] >= $contact} "licon.1 in a source or drain column"
    return [list $column $stripe]
}

# GATE SIZE
# Refuses a gate narrower than difftap.2 or shorter than poly.1a, or for
# the lvt pfet poly.1b; key names the length parameter in the message.
proc ratcsa::GateSize {who type w l {key l}} {
    AtLeast $who w $w diff.gate_width
    AtLeast $who $key $l poly.width
    if {$type eq "pfet_01v8_lvt"} {
        AtLeast $who $key $l poly.lvt_pfet_length
    }
}

# BODY TAP AND WELL
# Shared by mos and interdigit. The tap is a strip under the diffusion from
# x1 to x2, its top at or below the least of limit and the rules to the
# diffusion and to the dummy straps. Returns its boxes in internal units.
proc ratcsa::TapTop {limit straps} {
    set top [expr {min($limit, -[U diff.space], -[U poly.endcap] - [U poly.tap_space])}]
    foreach strap $straps {
        lassign [dict get $strap poly] - barBottom
        lassign [dict get $strap licon] - cutBottom
        set top [expr {min($top, $barBottom - [U poly.tap_space], $cutBottom - [U licon.poly_diff_space])}]
    }
    return $top
}

proc ratcsa::BodyTap {x1 x2 top straps} {
    variable busWidth
    set contact [U licon.size]
    set liEnd [U li.licon_enclosure_end]
    set m1End [U m1.mcon_enclosure_end]
    set height [expr {max([Internal $busWidth], $contact + 2 * [U m1.mcon_enclosure])}]
    set tapBox [list $x1 [expr {$top - $height}] $x2 $top]
    set cutY1 [expr {$top - ($height + $contact) / 2}]
    set tapCut [list [expr {$x1 + [U licon.tap_enclosure_end]}] $cutY1 \
        [expr {$x2 - [U licon.tap_enclosure_end]}] [expr {$cutY1 + $contact}]]
    set tapLocal [Grow $tapCut $liEnd 0]
    lassign $tapLocal lx1 - lx2
    set tapMetal [list [expr {$lx1 - $m1End}] [lindex $tapBox 1] [expr {$lx2 + $m1End}] $top]
    foreach strap $straps {
        lassign [dict get $strap li] - liBottom
        Ensure {$liBottom - [lindex $tapLocal 3] >= [U li.space]} "li.3 between tap and dummy strap"
    }
    return [dict create tapBox $tapBox tapCut $tapCut tapLocal $tapLocal tapMetal $tapMetal]
}

# The n-well over the diffusion from x1 to x2 and bottom to top, grown by
# its enclosures and to nwell.1
proc ratcsa::WellBox {x1 x2 bottom top} {
    set box [Grow [list $x1 $bottom $x2 $top] [expr {max([U nwell.pdiff_enclosure], [U nwell.ntap_enclosure])}]]
    set least [U nwell.width]
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 < $least} {
        set box [Grow $box [expr {($least - ($x2 - $x1) + 1) / 2}] 0]
    }
    if {$y2 - $y1 < $least} {
        set box [Grow $box 0 [expr {($least - ($y2 - $y1) + 1) / 2}]]
    }
    return $box
}

proc ratcsa::mos {params} {
    return [PaintPlan [MosPlan $params]]
}
