# Tests of the model's defaults and their table in doc/model.rst
package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model params.tcl]

proc contents {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# docutils' warnings on a reStructuredText file, read from the file's folder
# so that its includes are found
proc docutils_warnings {file} {
    set script {
import io, sys, docutils.core
warnings = io.StringIO()
docutils.core.publish_doctree(open(sys.argv[1]).read(),
    settings_overrides={"warning_stream": warnings, "report_level": 2})
print(warnings.getvalue().strip())
}
    set here [pwd]
    cd [file dirname $file]
    try {
        exec python3 -c $script [file tail $file]
    } finally {
        cd $here
    }
}

test overrides-1 {corner and parameters of a run} -body {
    lassign [params::read_overrides [file join $cases params_tt.svh]] corner p
    list $corner [dict size $p] [dict get $p AW] [dict get $p GMB3] [dict get $p IP1]
} -result {tt 52 0.8 0.0255 0.0001162}

test overrides-2 {a parameter left out} -body {
    params::read_overrides [file join $cases params_missing.svh]
} -returnCodes error -match glob -result {*params_missing.svh gives no AW}

test overrides-3 {a garbled value} -body {
    params::read_overrides [file join $cases params_garbled.svh]
} -returnCodes error -match glob -result {*KP: "0.14z2" is not a number}

test overrides-4 {a parameter given twice} -body {
    params::read_overrides [file join $cases params_repeated.svh]
} -returnCodes error -match glob -result {*gives KP twice}

test overrides-5 {not a run's file} -body {
    params::read_overrides [file join $cases params_run.log]
} -returnCodes error -match glob -result {*does not begin with the parameter script's header}

test overrides-6 {missing file} -body {
    params::read_overrides [file join $cases no_such.svh]
} -returnCodes error -match glob -result {*no such file*}

test defaults-1 {defaults written from a tt run read back as they were} -setup {
    set svh [makeFile {} defaults.svh]
    set table [makeFile ".. parameter tables begin\n.. parameter tables end" defaults.rst]
} -body {
    params::defaults [file join $cases params_tt.svh] $svh $table
    set p [lindex [params::read_overrides [file join $cases params_tt.svh]] 1]
    set back [params::read_defaults $svh]
    set lines [split [contents $svh] \n]
    list [expr {$back eq $p}] [lindex $lines 0] [lsearch -inline $lines "`define LDO_AW *"] \
        [lsearch -inline $lines "`define LDO_GMB3 *"]
} -cleanup {
    removeFile defaults.svh
    removeFile defaults.rst
} -result [list 1 "// Written by make model-defaults (model/params.tcl) from the block runs at tt" \
    "`define LDO_AW 0.8" "`define LDO_GMB3 0.0255"]

test defaults-2 {a negative value is put in parentheses and read back} -body {
    set p [lindex [params::read_overrides [file join $cases params_tt.svh]] 1]
    dict set p CIN1 -0.0266
    set file [makeFile [params::defaults_text $p] negative.svh]
    list [lsearch -inline [split [contents $file] \n] "`define LDO_CIN1 *"] \
        [dict get [params::read_defaults $file] CIN1]
} -cleanup {
    removeFile negative.svh
} -result {{`define LDO_CIN1 (-0.0266)} -0.0266}

test defaults-3 {another corner is refused and nothing is written} -setup {
    set svh [file join [temporaryDirectory] refused.svh]
    set table [file join [temporaryDirectory] refused.rst]
} -body {
    set status [catch {params::defaults [file join $cases params_ss.svh] $svh $table} message]
    list $status $message [file exists $svh] [file exists $table]
} -match glob -result {1 {*written at corner ss, and the defaults are tt} 0 0}

test engineering-1 {prefixes, rounding and sign} -body {
    lmap {value unit digits} {
        116.2043e-6 A 4  20.016151e-3 A 4  999.96e-6 A 3  0 A 3  -2.5e-3 S 3
        4.22043e-11 F 3  86583 Ohm 3  1.81311e6 Hz 3  2.6306e-6 s 3
    } {params::engineering $value $unit $digits}
} -result {{116.2 uA} {20.02 mA} {1 mA} {0 A} {-2.5 mS} {42.2 pF} {86.6 kOhm} {1.81 MHz} {2.63 us}}

test table-1 {columns as wide as their widest cell} -body {
    params::simple_table {{Name Value} {{Divider RDIV} {86.6 kOhm}}}
} -result "============  =========
Name          Value
============  =========
Divider RDIV  86.6 kOhm
============  ========="

test table-2 {rows of a tt run's table} -body {
    set p [lindex [params::read_overrides [file join $cases params_tt.svh]] 1]
    set lines [split [params::table_text $p] \n]
    list [regsub -all { +} [lsearch -inline $lines "Pass current IP *"] " "] \
        [regsub -all { +} [lsearch -inline $lines "gmb of MP *"] " "] \
        [regsub -all { +} [lsearch -inline $lines "Well's share of VOUT AW *"] " "]
} -result {{Pass current IP 116.2 uA 1.016 mA 20.02 mA} {gmb of MP 477 uS 3.81 mS 25.5 mS} {Well's share of VOUT AW 0.800}}

test table-3 {a tt run's table is well formed} -setup {
    set p [lindex [params::read_overrides [file join $cases params_tt.svh]] 1]
    set file [makeFile [params::table_text $p] table.rst]
} -body {
    docutils_warnings $file
} -cleanup {
    removeFile table.rst
} -result {}

test splice-1 {the tables go between the markers and nothing else moves} -setup {
    set file [makeFile "Title\n=====\n\n.. parameter tables begin\n\nold table\n\n.. parameter tables end\n\nAfter." doc.rst]
} -body {
    params::splice_table $file "new\ntable"
    list [contents $file] [params::committed_table $file]
} -cleanup {
    removeFile doc.rst
} -result [list "Title\n=====\n\n.. parameter tables begin\n\nnew\ntable\n\n.. parameter tables end\n\nAfter.\n" "new\ntable"]

test splice-2 {a document without the end marker is refused} -setup {
    set file [makeFile "Title\n\n.. parameter tables begin\n\nold table\n" doc.rst]
} -body {
    params::splice_table $file "new"
} -cleanup {
    removeFile doc.rst
} -returnCodes error -match glob -result {*has no parameter tables between*}

test splice-3 {markers in the wrong order are refused} -setup {
    set file [makeFile ".. parameter tables end\n\n.. parameter tables begin\n" doc.rst]
} -body {
    params::committed_table $file
} -returnCodes error -match glob -result {*has no parameter tables between*}

test committed-1 {the committed table comes from the committed defaults} -body {
    set p [params::read_defaults [file join $root model ldo_defaults.svh]]
    expr {[params::table_text $p] eq [params::committed_table [file join $root doc model.rst]]}
} -result 1

test committed-2 {doc/model.rst builds without a warning} -body {
    docutils_warnings [file join $root doc model.rst]
} -result {}

cleanupTests
