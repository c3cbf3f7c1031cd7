package require tcltest
namespace import -force ::tcltest::test

source [file join [file dirname [file normalize [info script]]] all.tcl]

namespace eval runner_test {
    variable folder [file join [file dirname [file dirname $runner::script]] build test runner]
}

# PROJECTS OF PLANTED SUITES

proc runner_test::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A project under build/test/runner holding the suites of a dict name -> body
proc runner_test::project {name suites {misses ""}} {
    variable folder
    set root [file join $folder $name]
    file delete -force $root
    file mkdir [file join $root tests]
    dict for {suite body} $suites {
        write [file join $root tests $suite.test] \
            "package require tcltest\nnamespace import -force ::tcltest::test\n$body\ntcltest::cleanupTests\n"
    }
    if {$misses ne ""} {
        write [file join $root tests misses] $misses
    }
    return $root
}

# Runs the runner on a project and returns {status lines}
proc runner_test::run {command root args} {
    set failed [catch {exec {*}$command tclsh $runner::script -root $root {*}$args 2>@1} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the runner did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status [split $output \n]]
}

proc runner_test::contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

namespace eval runner_test {
    variable mixed [project mixed {
        good {
            puts "chatter of the good suite"
            test good-1 {} -body {expr 1} -result 1
            test good-2 {} -body {expr 2} -result 2
        }
        bad {
            test bad-1 {} -body {expr 1} -result 1
            test bad-2 {} -body {expr 1} -result 2
        }
        broken {
            test broken-1 {} -body {expr 1} -result 1
            error "broken on purpose"
        }
        leaving {
            exit 3
        }
        listed {
            test listed-1 {} -body {expr 1} -result 2
        }
    } "# kept\nlisted-1\n"]
}

# WHOLE RUNS
test runner-all "every suite runs in order, with misses, load failures and an exit counted" -body {
    lassign [runner_test::run {} $runner_test::mixed] status lines
    set log [runner_test::contents [file join $runner_test::mixed build test magic.log]]
    list $status [lindex $lines end] [lsearch -all -inline -glob $lines {== *}] \
        [expr {"++++ good-2 PASSED" in $lines}] \
        [expr {"==== broken.test failed to load: broken on purpose" in $lines}] \
        [expr {"==== leaving.test failed to load: exit 3 called by a test file" in $lines}] \
        [expr {"1 listed misses failed, as tests/misses expects" in $lines}] \
        [lsearch -glob $lines {*chatter*}] [string match {*chatter of the good suite*} $log] \
        [string trim [runner_test::contents [file join $runner_test::mixed build test summary]]]
} -result {1 {4 passed, 3 failed} {{== bad} {== broken} {== good} {== leaving} {== listed}} 1 1 1 1 -1 1 {4 passed, 3 failed}}

test runner-one "one named suite runs alone and passes" -body {
    lassign [runner_test::run {} $runner_test::mixed good good] status lines
    list $status [lindex $lines end] [lsearch -all -inline -glob $lines {== *}]
} -result {0 {2 passed, 0 failed} {{== good}}}

test runner-named-order "named suites run in the order given" -body {
    lassign [runner_test::run {} $runner_test::mixed listed good] status lines
    list $status [lindex $lines end] [lsearch -all -inline -glob $lines {== *}]
} -result {0 {2 passed, 0 failed} {{== listed} {== good}}}

# RUNS THAT MUST FAIL
test runner-unknown "an unknown suite fails without starting Magic" -body {
    set log [file join $runner_test::mixed build test magic.log]
    file delete $log
    lassign [runner_test::run {} $runner_test::mixed good nosuch] status lines
    list $status [lindex $lines end] [string match "*no suite nosuch;*" [lindex $lines end-1]] [file exists $log]
} -result {1 {0 passed, 1 failed} 1 0}

test runner-empty "a project without suites fails" -body {
    lassign [runner_test::run {} [runner_test::project empty {}]] status lines
    list $status [lindex $lines end] [string match "*no suites in *" [lindex $lines end-1]]
} -result {1 {0 passed, 1 failed} 1}

test runner-stopped "Magic that ends before the summary fails, though its status is 0" -body {
    set root [runner_test::project stopped {
        early {
            test early-1 {} -body {expr 1} -result 1
            ::RunnerExit 0
        }
    }]
    lassign [runner_test::run {} $root] status lines
    list $status [lindex $lines end] [string match "*Magic stopped before the summary, with status 0;*" [lindex $lines end-1]]
} -result {1 {0 passed, 1 failed} 1}

test runner-decoy "a summary line that a test prints neither ends the run nor hides its failure" -body {
    set root [runner_test::project decoy {
        decoy {
            test decoy-1 {} -body {return "9 passed, 0 failed"} -result other
        }
    }]
    lassign [runner_test::run {} $root] status lines
    list $status [lindex $lines end] [expr {"9 passed, 0 failed" in $lines}]
} -result {1 {0 passed, 1 failed} 1}

test runner-killed "Magic killed by a signal fails" -body {
    set root [runner_test::project killed {
        crash {
            exec kill -KILL [pid]
        }
    }]
    lassign [runner_test::run {} $root] status lines
    list $status [lindex $lines end] [string match "*Magic ended abnormally (CHILDKILLED *" [lindex $lines end-1]]
} -result {1 {0 passed, 1 failed} 1}

test runner-no-kit "a run without PDK_ROOT fails" -body {
    lassign [runner_test::run {env -u PDK_ROOT} $runner_test::mixed good] status lines
    list $status $lines
} -result {1 {{==== the test runner failed: PDK_ROOT is not set} {0 passed, 1 failed}}}

# SPLITTING MAGIC'S OUTPUT
test runner-route-plain "a line without the mark goes to the log" -body {
    runner::route "Extracting wrap_5 into wrap_5.ext:"
} -result {log {Extracting wrap_5 into wrap_5.ext:}}

test runner-route-marked "a marked line goes to the terminal" -body {
    runner::route "\x1e== mos"
} -result {terminal {== mos}}

test runner-route-joined "a marked line behind part of a message is split" -body {
    runner::route "Extracting wrap_5\x1e++++ mos-1 PASSED"
} -result {log {Extracting wrap_5} terminal {++++ mos-1 PASSED}}

# MISSES FILE
test runner-misses "names are read and comments and blank lines left out" -body {
    set path [file join $runner_test::folder misses]
    runner_test::write $path "# header\n\n  first-1\nsecond-2 a note\n   # indented comment\n"
    runner::read_misses $path
} -result {first-1 second-2}

test runner-misses-none "no misses file means no misses" -body {
    runner::read_misses [file join $runner_test::folder no_such_misses]
} -result {}

tcltest::cleanupTests
