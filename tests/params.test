# Tests of the model parameter script's log reading and deck writing
package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model params.tcl]

test values-1 {printed and measured values of a log} -body {
    set values [params::read_values [file join $cases params_run.log]]
    list [dict get $values vref_v] [dict get $values vin_v] [dict get $values a_100k] \
        [dict get $values cnode_pf] [dict exists $values f_pg]
} -result {0.9 1.79992 0.6931998 42.20396 0}

test values-2 {a garbled value} -body {
    params::read_values [file join $cases params_garbled.log]
} -returnCodes error -match glob -result {*vin_v: "1.7999z0e+00" is not a number*}

test values-4 {a name given twice with two values} -body {
    params::read_values [file join $cases params_repeated.log]
} -returnCodes error -match glob -result {*gives kp twice, as 0.1416422 and 0.1516422*}

test values-3 {missing log} -body {
    params::read_values [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such file*}

test deck-1 {header, netlist and parameters ahead of the template's body} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file join $cases params_run.log]
    set ::env(SIGNOFF_NETLIST) [file join $cases params_garbled.log]
    set deck [file tempfile deck_path]
    close $deck
} -body {
    params::write_deck bench/model_start.spice $deck_path {iload 1e-3 cnode 0}
    set channel [open $deck_path]
    set lines [lrange [split [read $channel] \n] 0 4]
    close $channel
    list [string match "* ldo model block runs*" [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4]
} -cleanup {
    file delete $deck_path
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result [list 1 ".include [file join $cases params_run.log]" \
    ".include [file join $cases params_garbled.log]" ".param iload=1e-3" ".param cnode=0"]

test deck-2 {no netlist named} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    params::write_deck bench/model_start.spice [file join $cases unused.spice] {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER does not name a readable file*}

cleanupTests
