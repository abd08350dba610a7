package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc instance_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^x(bias|ea|pair|drv|drv2|ab|pass|fb) } $line]} { lappend lines $line }
    }
    close $handle
    return $lines
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test top_copy-1 {the stability bench's open top has the top cell's five instances} -body {
    set top [instance_lines $root/spice/ldo.spice]
    set open [instance_lines $root/bench/ldo/stability.spice]
    set open [lmap line $open { string map {" EAOB " " EAO "} $line }]
    list [llength $top] [expr {$top eq $open}]
} -result {5 1}

test top_copy-2 {the open top differs only at the driver input} -body {
    set open [instance_lines $root/bench/ldo/stability.spice]
    lsearch -all -inline $open {*EAOB*}
} -result {{xdrv VIN VSS EAOB PG EN ENB ldo_drv}}

test top_copy-5 {ldo50's open top has its top cell's eight instances} -body {
    set top [instance_lines $root/spice/ldo50.spice]
    set open [instance_lines $root/bench/ldo50/stability.spice]
    set open [lmap line $open { string map {" EAOB " " EAO "} $line }]
    list [llength $top] [expr {$top eq $open}]
} -result {8 1}

test top_copy-6 {ldo50's open top differs only at the two driver inputs} -body {
    set open [instance_lines $root/bench/ldo50/stability.spice]
    lsearch -all -inline $open {*EAOB*}
} -result {{xdrv VIN VSS EAOB PG EN ENB ldo_drv} {xdrv2 VIN VSS EAOB PG2 EN ldo50_drv2}}

test top_copy-3 {the divider schematic is the generator's output} -body {
    set generated [exec tclsh $root/xschem/ldo_fb.tcl]
    expr {[string trimright $generated] eq [string trimright [read_file $root/xschem/ldo_fb.sch]]}
} -result 1

test top_copy-7 {ldo50's divider schematic is the generator's output with 60 um units} -body {
    set generated [exec tclsh $root/xschem/ldo_fb.tcl 60]
    expr {[string trimright $generated] eq [string trimright [read_file $root/xschem/ldo50_fb.sch]]}
} -result 1


proc device_values {line} {
    set values {}
    foreach key {L W nf ad as pd ps} {
        regexp "\\m$key=(\\S+)" $line -> value
        dict set values $key $value
    }
    return $values
}

test top_copy-4 {the junction replica has MP's length, fingers, source area and perimeter, and no drain} -body {
    set mp [device_values [lsearch -inline [split [read_file $root/xschem/ldo_pass.sch] \n] {*name=MP *}]]
    set replica [device_values [lsearch -inline [split [read_file $root/bench/ldo/well_junction.spice] \n] {xrep *}]]
    list [expr {[dict remove $mp ad pd] eq [dict remove $replica ad pd]}] \
        [dict get $replica ad] [dict get $replica pd] [dict get $mp nf]
} -result {1 0 0 360}

cleanupTests
