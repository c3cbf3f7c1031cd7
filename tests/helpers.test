source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force ::tcltest::test

# COVERED
# Each case is a box, its rectangles and whether they cover it.
set check::cover_cases {
    whole          {0 0 10 10} {{0 0 10 10}}                            1
    larger         {2 2 8 8}   {{0 0 10 10}}                            1
    abutting       {0 0 10 10} {{0 0 5 10} {5 0 10 10}}                 1
    abutting-swap  {0 0 10 10} {{5 0 10 10} {0 0 5 10}}                 1
    overlapping    {0 0 10 10} {{0 0 6 10} {4 0 10 10}}                 1
    gap            {0 0 10 10} {{0 0 5 10} {6 0 10 10}}                 0
    gap-swap       {0 0 10 10} {{6 0 10 10} {0 0 5 10}}                 0
    past-right     {0 0 11 10} {{0 0 10 10}}                            0
    past-left      {-1 0 10 10} {{0 0 10 10}}                           0
    past-top       {0 0 10 11} {{0 0 10 10}}                            0
    hole           {0 0 30 30} {{0 0 30 10} {0 20 30 30} {0 10 10 20} {20 10 30 20}} 0
    ring-filled    {0 0 30 30} {{0 0 30 10} {0 20 30 30} {0 10 10 20} {20 10 30 20} {10 10 20 20}} 1
    none           {0 0 10 10} {}                                       0
    elsewhere      {0 0 10 10} {{20 20 30 30}}                          0
}

# The cases that command gets wrong, as {name result}
proc check::cover_misses {command} {
    variable cover_cases
    set misses {}
    foreach {name box rects expected} $cover_cases {
        set result [{*}$command $box $rects]
        if {$result != $expected} {
            lappend misses [list $name $result]
        }
    }
    return $misses
}

test helpers-covered "covered is right on every case" -body {
    check::cover_misses check::covered
} -result {}

test helpers-covered-garbled-box "a box of three numbers fails" -body {
    check::covered {0 0 10} {{0 0 10 10}}
} -returnCodes error -result {expected integer but got ""}

test helpers-covered-garbled-rect "a rectangle with a word fails" -body {
    check::covered {0 0 10 10} {{0 0 ten 10}}
} -returnCodes error -result {expected integer but got "ten"}

# PLANTED: COVERED NEVER RETURNS 0
# A copy of covered with its 0 made 1 must miss every uncovered case.
test helpers-plant-covered "a covered that never returns 0 is caught" -body {
    set body [info body check::covered]
    if {[regsub -all {return 0} $body {return 1} planted] != 1} {
        error "covered has no single 'return 0'"
    }
    proc check::covered_planted [info args check::covered] $planted
    lmap miss [check::cover_misses check::covered_planted] {lindex $miss 0}
} -cleanup {
    if {[llength [info commands check::covered_planted]]} {
        rename check::covered_planted {}
    }
} -result {gap gap-swap past-right past-left past-top hole none elsewhere}

# LONGEST GAP
test helpers-gap-first "the longest gap is found when it comes first" -body {
    check::longest_gap {{5 6} {7 10}} 0 10
} -result 5

test helpers-gap-last "the longest gap is found when it comes last" -body {
    check::longest_gap {{0 1} {2 4}} 0 10
} -result 6

test helpers-gap-unsorted "intervals in reverse order give the same gap" -body {
    check::longest_gap {{7 10} {0 1}} 0 10
} -result 6

test helpers-gap-none "intervals that cover the span leave no gap" -body {
    check::longest_gap {{0 6} {5 10}} 0 10
} -result 0

tcltest::cleanupTests
