set testsFolder [file dirname [file normalize [info script]]]
set rootFolder [file dirname $testsFolder]

# A test file must not end the run
rename ::exit ::RunnerExit
proc ::exit {{status 0}} {
    error "exit $status called by a test file"
}

if {[catch {
    cd $rootFolder
    file mkdir [file join $rootFolder build test tmp]
    package require tcltest
    tcltest::configure -testdir $testsFolder -tmpdir [file join $rootFolder build test tmp]
    # Keep each file's cleanupTests from printing and resetting the counts
    set tcltest::testSingleFile false

    # A failing test named in tests/misses is counted as a miss, not a failure
    set missList {}
    set missFile [file join $testsFolder misses]
    if {[file exists $missFile]} {
        set channel [open $missFile]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
                lappend missList $name
            }
        }
        close $channel
    }
    set missed 0
    namespace eval tcltest {
        rename test RunnerTest
        proc test {name args} {
            set before $::tcltest::numTests(Failed)
            uplevel 1 [list ::tcltest::RunnerTest $name {*}$args]
            if {$::tcltest::numTests(Failed) > $before && $name in $::missList} {
                incr ::tcltest::numTests(Failed) -1
                incr ::missed
                puts "==== $name is a listed miss (tests/misses)"
            }
        }
    }

    # A file that fails to load counts as one failure
    set loadFailures 0
    foreach testFile [lsort [glob -nocomplain -directory $testsFolder *.test]] {
        set before [array get tcltest::numTests]
        incr tcltest::numTestFiles
        set broken [catch {uplevel #0 [list source $testFile]} problem]
        if {$broken} {
            puts "==== [file tail $testFile] failed to load: $problem"
            incr loadFailures
        }
        cd $rootFolder
        array set counts $before
        set line "[file tail $testFile]:"
        foreach index {Total Passed Skipped Failed} {
            append line "\t$index\t[expr {$tcltest::numTests($index) - $counts($index)}]"
        }
        puts $line
        # A file that never reached its cleanupTests leaves this flag set
        set tcltest::currentFailure false
        set tcltest::failFiles [lsearch -all -inline -not -exact $tcltest::failFiles [file tail $testFile]]
        if {$broken || $tcltest::numTests(Failed) > $counts(Failed)} {
            lappend tcltest::failFiles [file tail $testFile]
        }
    }

    set passed $tcltest::numTests(Passed)
    set failed [expr {$tcltest::numTests(Failed) + $loadFailures}]
    set skipped $tcltest::numTests(Skipped)
    tcltest::cleanupTests 1
} problem]} {
    puts "==== the test runner failed: $problem"
    puts "0 passed, 1 failed"
    RunnerExit 1
}

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
if {$missed} {
    puts "$missed listed misses failed, as tests/misses expects"
}
puts $summary
RunnerExit [expr {$failed > 0}]
