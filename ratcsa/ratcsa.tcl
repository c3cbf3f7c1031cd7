namespace eval ratcsa {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {draw rules mos guard_ring mim_array} {
    source [file join $ratcsa::home $part.tcl]
}
unset part

package provide ratcsa 0.1
