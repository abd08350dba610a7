# Tests of the model sweeps' settling check, span, end slope and lock-in
package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_sweeps.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[llength $actual] == 1 && abs($actual - $value) <= $tolerance}
}
customMatch within within

# Samples of A sin(2 pi f t + PHASE) + OFFSET, SAMPLES a period over PERIODS
proc sine {amplitude frequency phase offset samples periods} {
    set times {}
    set values {}
    for {set k 0} {$k <= $samples * $periods} {incr k} {
        set t [expr {1e-3 + $k / double($samples) / $frequency}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $frequency * $t + $phase)}]
    }
    list $times $values
}

# settling

# steps of 9 and 0.9 uV: 0.1 uV still to go
test settled-1 {fast decay within the tolerance} -body {
    model_sweeps::settled {1.40001 1.400001 1.4000001} 1e-6
} -result 1

# a last step of 0.9 uV, but 8.1 uV still to go at a ratio of 0.9
test settled-2 {slow decay with a small last step} -body {
    model_sweeps::settled {1.40001 1.400009 1.4000081} 1e-6
} -result 0

# ratio 0.5 and a last step of 1 uV leave 1 uV to go
test settled-3 {distance still to go against the tolerance} -body {
    list [model_sweeps::settled {1.4 1.400002 1.400003} 1.1e-6] \
        [model_sweeps::settled {1.4 1.400002 1.400003} 0.9e-6]
} -result {1 0}

test settled-4 {rising and falling approach alike} -body {
    list [model_sweeps::settled {1.39999 1.399999 1.3999999} 1e-6] \
        [model_sweeps::settled {1.40001 1.400009 1.4000081} 1e-6] \
        [model_sweeps::settled {1.39999 1.399991 1.3999919} 1e-6]
} -result {1 0 0}

test settled-5 {ringing that does not shrink} -body {
    model_sweeps::settled {1.4 1.4000001 1.3999999} 1e-6
} -result 0

test settled-6 {flat samples} -body {
    model_sweeps::settled {1.4 1.4 1.4} 1e-6
} -result 1

test settled-7 {only the last three samples count} -body {
    model_sweeps::settled {1.3 1.40001 1.400001 1.4000001} 1e-6
} -result 1

test settled-8 {two samples} -body {
    model_sweeps::settled {1.4 1.4} 1e-6
} -returnCodes error -match glob -result {*three samples*}

test settled-9 {garbled sample} -body {
    model_sweeps::settled {1.4 1.4O 1.4} 1e-6
} -returnCodes error -match glob -result {*is not a number*}

test settled-10 {tolerance of zero} -body {
    model_sweeps::settled {1.4 1.4 1.4} 0
} -returnCodes error -match glob -result {*not positive*}

# span and slope

test span-1 {span of a line sweep} -body {
    model_sweeps::span {1.3977 1.4019 1.4066}
} -match within -result {0.0089 1e-12}

test span-2 {either order} -body {
    list [format %.6f [model_sweeps::span {1.4066 1.4019 1.3977}]] \
        [format %.6f [model_sweeps::span {1.4019 1.4066 1.3977}]]
} -result {0.008900 0.008900}

test span-3 {no values} -body {
    model_sweeps::span {}
} -returnCodes error -match glob -result {*no values*}

test span-4 {garbled value} -body {
    model_sweeps::span {1.4 NaN}
} -returnCodes error -match glob -result {*is not a number*}

# VOUT falls 0.2 mV over the last milliampere
test slope-1 {slope at full load} -body {
    model_sweeps::end_slope {0 0.019 0.020} {1.4019 1.3979 1.3977}
} -match within -result {-0.2 1e-9}

test slope-2 {rising VOUT gives a positive slope} -body {
    model_sweeps::end_slope {0.019 0.020} {1.3977 1.3979}
} -match within -result {0.2 1e-9}

test slope-3 {loads out of order at the end} -body {
    model_sweeps::end_slope {0 0.020 0.019} {1.4019 1.3977 1.3979}
} -returnCodes error -match glob -result {*do not increase*}

test slope-4 {a load without its VOUT} -body {
    model_sweeps::end_slope {0 0.019 0.020} {1.4019 1.3977}
} -returnCodes error -match glob -result {*each with a VOUT*}

test slope-5 {garbled load} -body {
    model_sweeps::end_slope {0 0.0l9 0.020} {1.4019 1.3979 1.3977}
} -returnCodes error -match glob -result {*is not a number*}

# lock-in

test lockin-1 {amplitude of a sine on an offset} -body {
    model_sweeps::lockin {*}[sine 0.01 1e3 0.7 1.8 20 2] 1e3
} -match within -result {0.01 1e-12}

test lockin-2 {offset and third harmonic rejected} -body {
    lassign [sine 0.01 1e3 0.7 1.8 20 2] times values
    set values [lmap t $times v $values {expr {$v + 0.005 * sin(2 * acos(-1) * 3e3 * $t + 0.2)}}]
    model_sweeps::lockin $times $values 1e3
} -match within -result {0.01 1e-12}

test lockin-3 {a sine at twice the frequency is not counted} -body {
    model_sweeps::lockin {*}[sine 0.01 2e3 0.7 1.8 40 2] 1e3
} -match within -result {0.0 1e-12}

test lockin-4 {one and a half periods} -body {
    lassign [sine 0.01 1e3 0.7 1.8 20 2] times values
    model_sweeps::lockin [lrange $times 0 30] [lrange $values 0 30] 1e3
} -returnCodes error -match glob -result {*not a whole number*}

test lockin-5 {four samples a period} -body {
    model_sweeps::lockin {*}[sine 0.01 1e3 0.7 1.8 4 4] 1e3
} -returnCodes error -match glob -result {*fewer than eight samples*}

test lockin-6 {garbled sample} -body {
    lassign [sine 0.01 1e3 0.7 1.8 20 2] times values
    model_sweeps::lockin $times [lreplace $values 3 3 1.8x] 1e3
} -returnCodes error -match glob -result {*is not a number*}

test lockin-7 {frequency of zero} -body {
    model_sweeps::lockin {*}[sine 0.01 1e3 0.7 1.8 20 2] 0
} -returnCodes error -match glob -result {*not positive*}

# VOUT's ripple is a tenth of VIN's: 1 mV against 10 mV
test psrr-1 {ratio of a known run} -body {
    model_sweeps::psrr_db [file join $cases sweep_sine.txt] 1e5
} -match within -result {-20.0 1e-6}

test psrr-2 {missing file} -body {
    model_sweeps::psrr_db [file join $cases no_such_sine.txt] 1e5
} -returnCodes error -match glob -result {*no such file*}

test psrr-3 {file without a VIN column} -body {
    model_sweeps::psrr_db [file join $cases model_step.txt] 1e5
} -returnCodes error -match glob -result {*no v(vin) column*}

# DC runs

test points-1 {settled and unsettled points of a run} -body {
    lmap row [model_sweeps::read_points [file join $cases sweep_dc.txt] 1e-6] {
        list [format %.2f [lindex $row 0]] [format %.3f [lindex $row 1]] \
            [format %.6f [lindex $row 2]] [lindex $row 3]
    }
} -result {{1.65 0.020 1.392720 1} {1.66 0.020 1.393081 0}}

test points-2 {file of another kind} -body {
    model_sweeps::read_points [file join $cases model_step.txt] 1e-6
} -returnCodes error -match glob -result {*has no vdd column*}

test points-3 {garbled file} -body {
    model_sweeps::read_points [file join $cases garbled.txt] 1e-6
} -returnCodes error -match glob -result {*is not a number*}

test points-4 {rows that are the requested points} -body {
    model_sweeps::check_points [model_sweeps::read_points [file join $cases sweep_dc.txt] 1e-6] \
        {{1.65 0.02} {1.66 0.02}}
} -result {}

test points-5 {rows in the other order} -body {
    model_sweeps::check_points [model_sweeps::read_points [file join $cases sweep_dc.txt] 1e-6] \
        {{1.66 0.02} {1.65 0.02}}
} -returnCodes error -match glob -result {*written at 1.65 V and 0.02 A where 1.66 V and 0.02 A*}

test points-6 {a load half the requested one} -body {
    model_sweeps::check_points [model_sweeps::read_points [file join $cases sweep_dc.txt] 1e-6] \
        {{1.65 0.04} {1.66 0.04}}
} -returnCodes error -match glob -result {*where 1.65 V and 0.04 A*}

test points-7 {a point missing} -body {
    model_sweeps::check_points [model_sweeps::read_points [file join $cases sweep_dc.txt] 1e-6] \
        {{1.65 0.02} {1.66 0.02} {1.67 0.02}}
} -returnCodes error -match glob -result {2 points written of 3}

test points-8 {a garbled point} -body {
    model_sweeps::check_points {{1.65 0.02x 1.39 1}} {{1.65 0.02}}
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
