namespace eval ratcsa {
    # Routing sizes (layout choices, no rules): a track, stub or spine holds
    # a via1 or a via2 across it, and a via pad pairPad long meets m3.6
    variable pairTrack 0.4
    variable pairStub 0.4
    variable pairPad 0.6
    variable pairSpine 0.6
}

# Device of the unit at row r and column c of the grid, counted from the
# upper left: the column pattern ABBA repeats along each row and every
# second pair of rows is the inverse, so each row and each column holds as
# many A as B and both centroids fall on the grid centre
proc ratcsa::PairDevice {r c} {
    return [expr {(($r + 1) / 2) % 2 == (($c + 1) / 2) % 2 ? "A" : "B"}]
}

# Checks the parameters and returns them with the role of every unit:
# a dict {row column} -> A, B or dummy over the grid with its dummy rings
proc ratcsa::CcpairPlan {params} {
    set who ratcsa::ccpair
    set p [Parameters $who {
        {name    name                                               1 {}}
        {type    {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}  1 {}}
        {w       length                                             1 {}}
        {l       length                                             1 {}}
        {nf      count                                              1 {}}
        {rows    count                                              0 2}
        {columns count                                              0 2}
        {use     {pair loads}                                       0 pair}
        {gates   {separate common}                                  0 {}}
        {dummies count                                              0 1}
        {body    {tap none}                                         0 tap}
    } $params]
    dict with p {}
    if {$gates eq ""} {
        set gates [expr {$use eq "loads" ? "common" : "separate"}]
        dict set p gates $gates
    }

    GateSize $who $type $w $l
    if {$nf < 1} {
        Refuse $who "nf = $nf is below 1 finger"
    }
    foreach key {rows columns} {
        set value [set $key]
        if {$value < 2} {
            Refuse $who "$key = $value is below 2 (a common centroid needs two of each)"
        }
        if {$value % 2} {
            Refuse $who "$key = $value is odd (A and B need the same share of every row and column)"
        }
    }
    if {$use eq "pair" && $gates eq "common"} {
        Refuse $who "gates = common is not drawn for use = pair, whose gates are its two inputs"
    }
    if {$body eq "none" && $dummies > 0} {
        Refuse $who "dummies = $dummies needs body = tap, the tap that each dummy unit ties to"
    }
    set unit ${name}_unit
    set dummy ${name}_dummy
    set cells [list $unit]
    if {$dummies > 0} {
        lappend cells $dummy
    }
    foreach cell $cells {
        if {[cellname list exists $cell] ne "0"} {
            Refuse $who "name = $name: its unit cell $cell exists already"
        }
    }

    set roles [dict create]
    for {set i 0} {$i < $rows + 2 * $dummies} {incr i} {
        for {set j 0} {$j < $columns + 2 * $dummies} {incr j} {
            set r [expr {$dummies + $rows - 1 - $i}]
            set c [expr {$j - $dummies}]
            if {$r < 0 || $c < 0 || $r >= $rows || $c >= $columns} {
                dict set roles [list $i $j] dummy
            } else {
                dict set roles [list $i $j] [PairDevice $r $c]
            }
        }
    }
    dict set p unit $unit
    dict set p dummy $dummy
    dict set p roles $roles
    return $p
}

# Draws the unit, the dummy unit and then the pair; a failure on the way
# deletes the units again, and Draw deletes the pair
proc ratcsa::CcpairPaint {plan} {
    set params [dict create type [dict get $plan type] w [dict get $plan w] l [dict get $plan l] \
        nf [dict get $plan nf] body [dict get $plan body]]
    set unitResult [mos [dict merge $params [list name [dict get $plan unit]]]]
    set drawn [list [dict get $plan unit]]
    set failed [catch {
        if {[dict get $plan dummies] > 0} {
            mos [dict merge $params [list name [dict get $plan dummy] tie body]]
            lappend drawn [dict get $plan dummy]
        }
        CcpairDraw $plan $unitResult
    } result options]
    if {$failed} {
        foreach cell $drawn {
            cellname delete $cell
        }
        return -options $options $result
    }
    return $result
}

# Dummy units are ratcsa::mos cells tied to their own body tap, so they
# reach b through the body lines and hang nothing on s. A met1 line along
# the source bars joins the A and B units of each row and crosses the dummy
# columns to the west on met2. Met1 lines along the body bars join every
# row. Above each row of A and B units a channel holds one met2 track for
# each gate and drain net, reached by a met1 stub from each gate and a met3
# stub from each drain. Met3 spines east of the grid join the tracks of a
# net, and met1 spines join the source lines on the west and the body lines
# on the east.
proc ratcsa::CcpairDraw {plan unitResult} {
    variable pairTrack
    variable pairStub
    variable pairPad
    variable pairSpine
    dict with plan {}
    set pfet [string match pfet* $type]
    set tap [expr {$body eq "tap"}]

    # UNIT GEOMETRY IN INTERNAL UNITS
    lassign [BoxInternal [dict get $unitResult bbox]] bx1 by1 bx2 by2
    foreach key [dict keys [dict get $unitResult terminals]] {
        set bar($key) [BoxInternal [dict get $unitResult terminals $key box]]
    }
    set track [Internal $pairTrack]
    set stub [Internal $pairStub]
    set pad [Internal $pairPad]
    set spine [Internal $pairSpine]
    set gap [expr {max([U diff.space], [U m1.space], [U m2.space])}]
    set clear [expr {max([U m1.space], [U m2.space])}]
    set pitchX [expr {$bx2 - $bx1 + $gap}]
    set height [expr {$by2 - $by1}]
    Ensure {$pitchX - $pad >= [U m3.space]} "m3.2 between the drain stubs of neighbouring units"
    Ensure {$pitchX - $stub >= [U m1.space]} "m1.2 between the gate stubs of neighbouring units"

    # The drain pad grows past the drain bar in met2 and met3, where the
    # unit has no other met2
    set padY1 [expr {([lindex $bar(d) 1] + [lindex $bar(d) 3] - $track) / 2}]
    set padY2 [expr {$padY1 + $track}]

    # Tracks of a channel, bottom up
    if {$gates eq "common"} {
        set nets {g A.d B.d}
    } else {
        set nets {A.g B.g A.d B.d}
    }
    set channel [expr {2 * $clear + [llength $nets] * $track + ([llength $nets] - 1) * $clear}]

    # ROWS
    set gridRows [expr {$rows + 2 * $dummies}]
    set gridColumns [expr {$columns + 2 * $dummies}]
    set rowY {}
    set y 0
    for {set i 0} {$i < $gridRows} {incr i} {
        lappend rowY $y
        set active [expr {$i >= $dummies && $i < $dummies + $rows}]
        incr y [expr {$height + ($active ? $channel : $gap)}]
    }
    set gridX2 [expr {($gridColumns - 1) * $pitchX + $bx2 - $bx1}]
    set gridY2 [expr {[lindex $rowY end] + $height}]

    # SPINES
    set sSpine [list [expr {-$clear - $spine}] 0 [expr {-$clear}] 0]
    set bSpine [list [expr {$gridX2 + $clear}] 0 [expr {$gridX2 + $clear + $spine}] 0]
    set east [expr {($tap ? [lindex $bSpine 2] : $gridX2) + [U m3.space]}]
    set spines [dict create]
    set index 0
    foreach net $nets {
        set x1 [expr {$east + $index * ($spine + [U m3.space])}]
        dict set spines $net [list $x1 0 [expr {$x1 + $spine}] 0]
        incr index
    }

    set bbox [Draw $name {
        if {$pfet} {
            Paint nwell 0 0 $gridX2 $gridY2
        }
        set tracks [dict create]
        dict for {slot role} $roles {
            lassign $slot i j
            set x0 [expr {$j * $pitchX - $bx1}]
            set y0 [expr {[lindex $rowY $i] - $by1}]
            if {$role eq "dummy"} {
                place $dummy [Microns $x0] [Microns $y0] N ${role}_${i}_$j
                continue
            }
            place $unit [Microns $x0] [Microns $y0] N ${role}_${i}_$j
            foreach key [array names bar] {
                set at($key) [lmap value $bar($key) shift [list $x0 $y0 $x0 $y0] {expr {$value + $shift}}]
            }
            lassign $at(g) gx1 gy1 gx2 gy2
            lassign $at(d) dx1 dy1 dx2 dy2

            # Gate and drain stubs onto the channel above the row
            set base [expr {[lindex $rowY $i] + $height + $clear}]
            set gate [expr {$gates eq "common" ? "g" : "$role.g"}]
            foreach net [list $gate $role.d] {
                set k [lsearch $nets $net]
                set ty1 [expr {$base + $k * ($track + $clear)}]
                dict set tracks $net $ty1 1
                if {$net eq $gate} {
                    set box [list $gx1 $ty1 [expr {$gx1 + $stub}] [expr {$ty1 + $track}]]
                    Paint met1 $gx1 $gy1 [expr {$gx1 + $stub}] [expr {$ty1 + $track}]
                    via_stack met1 met2 [BoxMicrons $box]
                } else {
                    set x1 [expr {$dx2 - $pad}]
                    via_stack met2 met3 [BoxMicrons [list $x1 [expr {$padY1 + $y0}] $dx2 [expr {$padY2 + $y0}]]]
                    Paint met3 $x1 [expr {$padY1 + $y0}] $dx2 [expr {$ty1 + $track}]
                    via_stack met2 met3 [BoxMicrons [list $x1 $ty1 $dx2 [expr {$ty1 + $track}]]]
                }
            }
        }

        # Source lines along the rows of A and B units. Where dummy columns
        # lie west of the line, a met2 bridge over them takes it to the spine.
        lassign $bar(s) sx1 sy1 sx2 sy2
        set lineX1 [expr {$dummies > 0 ? $dummies * $pitchX - $bx1 + $sx1 : [lindex $sSpine 0]}]
        set lineX2 [expr {($dummies + $columns - 1) * $pitchX - $bx1 + $sx2}]
        for {set i $dummies} {$i < $dummies + $rows} {incr i} {
            set y0 [expr {[lindex $rowY $i] - $by1}]
            set ly1 [expr {$sy1 + $y0}]
            set ly2 [expr {$sy2 + $y0}]
            Paint met1 $lineX1 $ly1 $lineX2 $ly2
            if {$dummies > 0} {
                set via [list $lineX1 $ly1 [expr {$lineX1 + $stub}] $ly2]
                via_stack met1 met2 [BoxMicrons $via]
                via_stack met1 met2 [BoxMicrons [list [lindex $sSpine 0] $ly1 [lindex $sSpine 2] $ly2]]
                Paint met2 [lindex $sSpine 0] $ly1 [lindex $via 2] $ly2
            }
        }
        # The spine runs the whole height of the grid, so that its ends, where
        # a router lands, lie clear of the bridges' vias
        lset sSpine 1 [expr {$sy1 + [lindex $rowY 0] - $by1}]
        lset sSpine 3 [expr {$sy2 + [lindex $rowY end] - $by1}]
        PaintBox met1 $sSpine

        # Body lines along every row
        set first [expr {-$bx1}]
        foreach y $rowY {
            set y0 [expr {$y - $by1}]
            if {$tap} {
                lassign $bar(b) bodyX1 bodyY1 - bodyY2
                Paint met1 [expr {$bodyX1 + $first}] [expr {$bodyY1 + $y0}] [lindex $bSpine 2] [expr {$bodyY2 + $y0}]
            }
        }
        set y1 [expr {[lindex $rowY 0] - $by1}]
        set y2 [expr {[lindex $rowY end] - $by1}]
        if {$tap} {
            lset bSpine 1 [expr {[lindex $bar(b) 1] + $y1}]
            lset bSpine 3 [expr {[lindex $bar(b) 3] + $y2}]
            PaintBox met1 $bSpine
        }

        # Tracks to their spines
        dict for {net spineBox} $spines {
            set levels [lsort -integer [dict keys [dict get $tracks $net]]]
            lassign $spineBox x1 - x2
            foreach ty1 $levels {
                Paint met2 0 $ty1 $x2 [expr {$ty1 + $track}]
                via_stack met2 met3 [BoxMicrons [list $x1 $ty1 $x2 [expr {$ty1 + $track}]]]
            }
            set spineBox [list $x1 [lindex $levels 0] $x2 [expr {[lindex $levels end] + $track}]]
            PaintBox met3 $spineBox
            dict set spines $net $spineBox
        }
    }]

    # With common gates A.g and B.g are the one gate spine
    set terminals [dict create]
    foreach device {A B} {
        set gate [expr {$gates eq "common" ? "g" : "$device.g"}]
        dict set terminals $device.g [Terminal met3 [dict get $spines $gate]]
        dict set terminals $device.d [Terminal met3 [dict get $spines $device.d]]
    }
    dict set terminals s [Terminal met1 $sSpine]
    if {$tap} {
        dict set terminals b [Terminal met1 $bSpine]
    }
    return [dict create cell $name bbox $bbox terminals $terminals]
}

proc ratcsa::ccpair {params} {
    return [CcpairPaint [CcpairPlan $params]]
}
