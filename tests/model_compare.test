# Tests of the model bench's step peaks and peak error
package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_compare.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[llength $actual] == 1 && abs($actual - $value) <= $tolerance}
}
customMatch within within

# 100 mV below 1.400 V after the rise, 60 mV above 1.390 V after the fall
test peaks-1 {undershoot and overshoot of a known step} -body {
    lassign [model_compare::peaks [file join $cases model_step.txt] 2e-6 5e-6] under over
    list [format %.6f $under] [format %.6f $over]
} -result {0.100000 0.060000}

test peaks-2 {edges out of order} -body {
    model_compare::peaks [file join $cases model_step.txt] 5e-6 2e-6
} -returnCodes error -match glob -result {*do not lie in order*}

test peaks-3 {fall edge past the data} -body {
    model_compare::peaks [file join $cases model_step.txt] 2e-6 9e-6
} -returnCodes error -match glob -result {*do not lie in order*}

test peaks-4 {missing file} -body {
    model_compare::peaks [file join $cases no_such_step.txt] 2e-6 5e-6
} -returnCodes error -match glob -result {*no such file*}

test peaks-5 {garbled file} -body {
    model_compare::peaks [file join $cases garbled.txt] 2e-6 5e-6
} -returnCodes error -match glob -result {*is not a number*}

test peaks-6 {file without a VOUT column} -body {
    model_compare::peaks [file join $cases basic.txt] 2e-6 5e-6
} -returnCodes error -match glob -result {*no v(vout) column*}

test error-1 {worse edge is the rise} -body {
    model_compare::peak_error_pct {0.11 0.06} {0.10 0.06}
} -match within -result {10.0 1e-9}

test error-2 {worse edge is the fall} -body {
    model_compare::peak_error_pct {0.10 0.045} {0.10 0.06}
} -match within -result {25.0 1e-9}

test error-3 {model below and above the transistors count alike} -body {
    list [format %.6f [model_compare::peak_error_pct {0.09 0.06} {0.10 0.06}]] \
        [format %.6f [model_compare::peak_error_pct {0.11 0.06} {0.10 0.06}]]
} -result {10.000000 10.000000}

test error-4 {transistor peak of zero} -body {
    model_compare::peak_error_pct {0.10 0.06} {0.0 0.06}
} -returnCodes error -match glob -result {*not positive*}

test error-5 {a peak that is not a number} -body {
    model_compare::peak_error_pct {0.10 NaN} {0.10 0.06}
} -returnCodes error -match glob -result {*not a number*}

test error-6 {one edge missing} -body {
    model_compare::peak_error_pct {0.10} {0.10 0.06}
} -returnCodes error -match glob -result {*an undershoot and an overshoot*}

cleanupTests
