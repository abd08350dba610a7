# Tests of the bulk-assist gain and the bulk bench
package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model params.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[llength $actual] == 1 && abs($actual - $value) <= $tolerance}
}
customMatch within within

test gain-1 {AW 0.8 and gmb 25.5 mS at full load} -body {
    params::bulk_gain_ms {AW 0.8 GMB3 25.5e-3 GMB2 3.81e-3}
} -match within -result {20.4 1e-9}

test gain-2 {no gmb at full load} -body {
    params::bulk_gain_ms {AW 0.8 GMB2 3.81e-3}
} -returnCodes error -result {no GMB3 for the bulk-assist gain}

test load-1 {pass current holds the divider, ground current leaves it out} -body {
    set run [params::read_values [file join $cases bulk_ac3.log]]
    set p [params::load_values 3 $run]
    list [format %.6e [dict get $p IP3]] [format %.4e [dict get $p IQ3]] \
        [dict get $p GMB3] [dict get $p GM3] [llength [dict keys $p]]
} -result {2.001615e-02 5.4819e-05 0.025542081928 0.12572363942 13}

# The bench on typed logs: a stand-in for ngspice prints the case log that
# matches the deck it is given
proc fake_ngspice {dir well ac} {
    set script [file join $dir ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    puts $channel "case \"\$2\" in"
    puts $channel "  *well.spice) cat '$well' ;;"
    puts $channel "  *ac3.spice) cat '$ac' ;;"
    puts $channel "  *) echo \"unexpected deck \$2\"; exit 1 ;;"
    puts $channel "esac"
    close $channel
    file attributes $script -permissions 0755
}

# Unsetting the whole env array would unlink it from the environment, so
# only the names set here are put back.
proc run_bench {dir} {
    set path $::env(PATH)
    set saved [array get ::env SIGNOFF_*]
    set ::env(PATH) "$dir:$path"
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) [file join $::cases bulk_ac3.log]
    set ::env(SIGNOFF_NETLIST) [file join $::cases bulk_ac3.log]
    set status [catch {exec [info nameofexecutable] [file join $::root model bulk.tcl] 2>@1} output]
    set ::env(PATH) $path
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status $output
}

proc stop_time {deck} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    regexp -line {^\.param well_stop=(\S+)$} $text -> stop
    return $stop
}

test well-1 {the whole well run keeps the shares of VOUT and VIN apart} -setup {
    set dir [makeDirectory well_run]
    fake_ngspice $dir [file join $cases bulk_well.log] [file join $cases bulk_ac3.log]
    set path $::env(PATH)
    set saved [array get ::env SIGNOFF_*]
    set ::env(PATH) "$dir:$path"
    set ::env(SIGNOFF_HEADER) [file join $cases bulk_ac3.log]
    set ::env(SIGNOFF_NETLIST) [file join $cases bulk_ac3.log]
} -body {
    set whole [params::well_step $dir]
    set whole_stop [stop_time [file join $dir well.spice]]
    set short [params::well_step $dir vout_step]
    list $whole $whole_stop $short [stop_time [file join $dir well.spice]]
} -cleanup {
    set ::env(PATH) $path
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory well_run
} -result {{AW 0.8004 AI 0.17867522 TAUW 2.630597e-6} 20e-6 {AW 0.8004} 2.1e-6}

test bench-1 {figures from the two block runs} -setup {
    set dir [makeDirectory bulk_bench]
    fake_ngspice $dir [file join $cases bulk_well.log] [file join $cases bulk_ac3.log]
} -body {
    run_bench $dir
} -cleanup {
    removeDirectory bulk_bench
} -result [list 0 "aw = 0.8004\ngmb3_ms = 25.5421\nbulk_gain_ms = 20.4439"]

test bench-2 {a well run without a_w gives no figure} -setup {
    set dir [makeDirectory bulk_bench]
    fake_ngspice $dir [file join $cases bulk_well_missing.log] [file join $cases bulk_ac3.log]
} -body {
    run_bench $dir
} -cleanup {
    removeDirectory bulk_bench
} -match glob -result {1 {bulk: *well.log does not give a_w*}}

test bench-3 {a failed AC run gives no figure} -setup {
    set dir [makeDirectory bulk_bench]
    fake_ngspice $dir [file join $cases bulk_well.log] [file join $cases no_such.log]
} -body {
    run_bench $dir
} -cleanup {
    removeDirectory bulk_bench
} -match glob -result {1 {bulk: ngspice failed on *ac3.spice*}}

test bench-4 {no netlist named} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) [makeDirectory bulk_bench]
} -body {
    list [catch {exec [info nameofexecutable] [file join $root model bulk.tcl] 2>@1} output] $output
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory bulk_bench
} -match glob -result {1 {bulk: SIGNOFF_HEADER does not name a readable file*}}

cleanupTests
