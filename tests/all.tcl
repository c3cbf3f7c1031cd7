namespace eval runner {
    variable script [file normalize [info script]]
    # Magic prints its own messages on stdout and stderr alike, so each line
    # of the runner's reaches tclsh behind this character
    variable mark \x1e
    variable summary {^[0-9]+ passed, [0-9]+ failed}
}

# SUITES

# Test files of the named suites, or of every suite when none is named
proc runner::suite_files {tests names} {
    set files [lsort [glob -nocomplain -directory $tests *.test]]
    if {![llength $files]} {
        error "no suites in $tests"
    }
    if {![llength $names]} {
        return $files
    }
    set known [lmap file $files {file rootname [file tail $file]}]
    set chosen {}
    foreach name $names {
        if {$name ni $known} {
            error "no suite $name; the suites are [join $known {, }]"
        }
        set file [file join $tests $name.test]
        if {$file ni $chosen} {
            lappend chosen $file
        }
    }
    return $chosen
}

# OUTPUT OF MAGIC

# A line of Magic's output as {where text} pairs, where is log or terminal.
# Magic's stdout arrives in blocks that can end inside a line, so a marked
# line can follow part of a message.
proc runner::route {line} {
    variable mark
    set at [string first $mark $line]
    if {$at < 0} {
        return [list log $line]
    }
    set parts {}
    if {$at > 0} {
        lappend parts log [string range $line 0 [expr {$at - 1}]]
    }
    lappend parts terminal [string range $line [expr {$at + 1}] end]
    return $parts
}

proc runner::shown {path} {
    set here [file split [pwd]]
    set parts [file split $path]
    if {[lrange $parts 0 [llength $here]-1] eq $here && [llength $parts] > [llength $here]} {
        return [file join {*}[lrange $parts [llength $here] end]]
    }
    return $path
}

# Starts Magic on the suites and returns their summary line
proc runner::drive {root names} {
    variable script
    variable summary
    set files [suite_files [file join $root tests] $names]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $magicrc]} {
        error "no Magic startup file $magicrc"
    }
    set log [file join $root build test magic.log]
    puts "Magic's messages go to [shown $log]"
    set ::env(RATCSA_TEST_ROOT) $root
    set ::env(RATCSA_TEST_FILES) $files
    set logChannel [open $log w]
    set magic [open |[list magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1] r]
    # The last summary line is the runner's; one that a test prints before
    # it is shown when the next arrives
    set result ""
    while {[gets $magic line] >= 0} {
        foreach {where text} [route $line] {
            if {$where eq "log"} {
                puts $logChannel $text
            } elseif {[regexp $summary $text]} {
                if {$result ne ""} {
                    puts $result
                }
                set result $text
            } else {
                if {$result ne ""} {
                    puts $result
                    set result ""
                }
                puts $text
            }
        }
    }
    close $logChannel
    set status 0
    if {[catch {close $magic} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "Magic ended abnormally ($code); see [shown $log]"
        }
        set status [lindex $code 2]
    }
    if {$result eq ""} {
        error "Magic stopped before the summary, with status $status; see [shown $log]"
    }
    if {$status != 0 && [regexp {^[0-9]+ passed, 0 failed} $result]} {
        error "Magic exited with status $status after $result; see [shown $log]"
    }
    return $result
}

proc runner::main {arguments} {
    variable script
    fconfigure stdout -buffering line
    set root [file dirname [file dirname $script]]
    if {[lindex $arguments 0] eq "-root"} {
        set root [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    set build [file join $root build test]
    file mkdir $build
    set summaryFile [file join $build summary]
    file delete $summaryFile
    if {[catch {drive $root $arguments} result]} {
        puts "==== the test runner failed: $result"
        set result "0 passed, 1 failed"
    }
    puts $result
    set channel [open $summaryFile w]
    puts $channel $result
    close $channel
    exit [expr {![regexp {^[0-9]+ passed, 0 failed} $result]}]
}

# INSIDE MAGIC

# A channel whose lines go to stderr behind the mark. Magic prints its own
# stderr messages whole through the same channel, so none can split a line.
proc runner::Terminal {command channel args} {
    variable mark
    variable pending
    switch -- $command {
        initialize {
            set pending ""
            return {initialize finalize watch write}
        }
        write {
            set data [lindex $args 0]
            append pending [encoding convertfrom utf-8 $data]
            set lines [split $pending \n]
            set pending [lindex $lines end]
            foreach line [lrange $lines 0 end-1] {
                puts -nonewline stderr "$mark$line\n"
            }
            return [string length $data]
        }
        finalize {
            if {$pending ne ""} {
                puts -nonewline stderr "$mark$pending\n"
            }
        }
    }
}

proc runner::say {text} {
    variable terminal
    puts $terminal $text
}

proc runner::read_misses {file} {
    set names {}
    if {[file exists $file]} {
        set channel [open $file]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
                lappend names $name
            }
        }
        close $channel
    }
    return $names
}

proc runner::run_suites {} {
    variable terminal
    variable misses
    variable missed 0
    set terminal [chan create write runner::Terminal]
    chan configure $terminal -buffering line

    # A test file must not end the run
    rename ::exit ::RunnerExit
    proc ::exit {{status 0}} {
        error "exit $status called by a test file"
    }

    if {[catch {
        foreach name {RATCSA_TEST_ROOT RATCSA_TEST_FILES} {
            if {![info exists ::env($name)]} {
                error "$name is not set; tclsh tests/all.tcl starts Magic with it"
            }
        }
        set root $::env(RATCSA_TEST_ROOT)
        set tests [file join $root tests]
        cd $root
        file mkdir [file join $root build test tmp]
        package require tcltest
        tcltest::configure -testdir $tests -tmpdir [file join $root build test tmp] \
            -verbose {body error pass skip}
        # tcltest::outputChannel takes a file name, not a channel
        set tcltest::outputChannel $terminal
        set tcltest::errorChannel $terminal
        # Keep each file's cleanupTests from printing and resetting the counts
        set tcltest::testSingleFile false

        # A failing test named in tests/misses is counted as a miss, not a failure
        set misses [read_misses [file join $tests misses]]
        namespace eval ::tcltest {
            rename test RunnerTest
            proc test {name args} {
                set before $::tcltest::numTests(Failed)
                uplevel 1 [list ::tcltest::RunnerTest $name {*}$args]
                if {$::tcltest::numTests(Failed) > $before && $name in $::runner::misses} {
                    incr ::tcltest::numTests(Failed) -1
                    incr ::runner::missed
                    ::runner::say "==== $name is a listed miss (tests/misses)"
                }
            }
        }

        # A file that fails to load counts as one failure
        set loadFailures 0
        foreach testFile $::env(RATCSA_TEST_FILES) {
            say "== [file rootname [file tail $testFile]]"
            set before [array get tcltest::numTests]
            incr tcltest::numTestFiles
            set broken [catch {uplevel #0 [list source $testFile]} problem]
            if {$broken} {
                say "==== [file tail $testFile] failed to load: $problem"
                incr loadFailures
            }
            cd $root
            array set counts $before
            set line "[file tail $testFile]:"
            foreach index {Total Passed Skipped Failed} {
                append line "\t$index\t[expr {$tcltest::numTests($index) - $counts($index)}]"
            }
            say $line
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
        say "==== the test runner failed: $problem"
        say "0 passed, 1 failed"
        close $terminal
        RunnerExit 1
    }

    set summary "$passed passed, $failed failed"
    if {$skipped} {
        append summary ", $skipped skipped"
    }
    if {$missed} {
        say "$missed listed misses failed, as tests/misses expects"
    }
    say $summary
    close $terminal
    RunnerExit [expr {$failed > 0}]
}

# tclsh runs this file to pick the suites and start Magic on it, and Magic
# runs it again to source them. A test file may source it for its
# procedures during a run.
if {[info exists ::argv0] && [file normalize $::argv0] eq $runner::script} {
    runner::main $::argv
} elseif {[namespace exists ::magic] && ![info exists runner::running]} {
    set runner::running 1
    runner::run_suites
}
