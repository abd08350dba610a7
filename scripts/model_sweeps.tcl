# Line, load and supply-ripple sweeps of the model at tt, with their plots
#
#   tclsh scripts/model_sweeps.tcl line|load|psrr

source [file join [file dirname [info script]] waveform.tcl]

namespace eval model_sweeps {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build [file join $root build model]
    variable work [file join $build sweeps]
    variable cores 2

    # DC points are held at 2 ns, which is well inside the 5 ns where the
    # loop at full load stays stable
    variable dc_dt 2
    variable dc_hold 40e-6
    variable dc_tolerance 1e-6
    variable dc_attempts 3

    # ripple runs: 10 mV on the source, fine step from 10 kHz up, and below
    # it the largest step that is stable at each load
    variable amplitude 0.01
    variable vdd 1.80
    variable fine_dt 0.2
    variable coarse_dt {0 50 0.02 5}
    variable crossover 1e4
    variable settle 30e-6
    variable samples 50
    variable dt_agreement_db 0.05
}

# Measurements

proc model_sweeps::Numbers {values where} {
    set result {}
    foreach value $values {
        lappend result [waveform::Number $value $where]
    }
    return $result
}

# Whether three or more samples taken at equal intervals have settled to
# within TOLERANCE. The last two steps are taken as a geometric series and
# the distance still to go after the last sample must lie within TOLERANCE.
proc model_sweeps::settled {values tolerance} {
    set values [Numbers $values "settling sample"]
    set tolerance [waveform::Number $tolerance "settling tolerance"]
    if {[llength $values] < 3} {
        error "settling needs three samples, got [llength $values]"
    }
    if {$tolerance <= 0} {
        error "settling tolerance $tolerance is not positive"
    }
    lassign [lrange $values end-2 end] v1 v2 v3
    set last [expr {abs($v3 - $v2)}]
    set before [expr {abs($v2 - $v1)}]

    # below a thousandth of the tolerance the ratio is rounding noise
    if {$last <= 1e-3 * $tolerance} {
        return 1
    }
    if {$last >= $before} {
        return 0
    }
    set ratio [expr {$last / $before}]
    expr {$last * $ratio / (1.0 - $ratio) <= $tolerance}
}

proc model_sweeps::span {values} {
    set values [Numbers $values "span value"]
    if {![llength $values]} {
        error "span of no values"
    }
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# Slope dV/dI between the last two points of a load sweep (V/A, so mV/mA)
proc model_sweeps::end_slope {loads vouts} {
    set loads [Numbers $loads "load"]
    set vouts [Numbers $vouts "VOUT"]
    if {[llength $loads] != [llength $vouts] || [llength $loads] < 2} {
        error "end slope needs two or more loads, each with a VOUT"
    }
    lassign [lrange $loads end-1 end] i1 i2
    lassign [lrange $vouts end-1 end] v1 v2
    if {!($i2 > $i1)} {
        error "loads $i1 and $i2 A do not increase at the end of the sweep"
    }
    expr {($v2 - $v1) / ($i2 - $i1)}
}

# Amplitude of the FREQUENCY component of a waveform over whole periods, by
# trapezoidal integration against a sine and a cosine
proc model_sweeps::lockin {times values frequency} {
    set times [Numbers $times "lock-in time"]
    set values [Numbers $values "lock-in value"]
    set frequency [waveform::Number $frequency "lock-in frequency"]
    if {$frequency <= 0} {
        error "lock-in frequency $frequency is not positive"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 9} {
        error "lock-in needs nine or more samples, each with a time"
    }
    set t0 [lindex $times 0]
    set length [expr {[lindex $times end] - $t0}]
    set periods [expr {$length * $frequency}]
    if {round($periods) < 1 || abs($periods - round($periods)) > 1e-6 * $periods} {
        error "lock-in over [format %.6g $periods] periods, not a whole number"
    }

    set in_phase 0.0
    set quadrature 0.0
    set w [expr {2 * acos(-1) * $frequency}]
    set previous_time {}
    foreach t $times v $values {
        set s [expr {$v * sin($w * ($t - $t0))}]
        set c [expr {$v * cos($w * ($t - $t0))}]
        if {$previous_time ne {}} {
            set h [expr {$t - $previous_time}]
            if {$h <= 0} {
                error "lock-in time $t does not increase"
            }
            if {$h * $frequency > 1.0 / 8} {
                error "lock-in has fewer than eight samples a period"
            }
            set in_phase [expr {$in_phase + 0.5 * $h * ($s + $previous_s)}]
            set quadrature [expr {$quadrature + 0.5 * $h * ($c + $previous_c)}]
        }
        set previous_time $t
        set previous_s $s
        set previous_c $c
    }
    expr {2.0 / $length * hypot($in_phase, $quadrature)}
}

# VOUT's ripple against VIN's at the pin (dB) from a sine run's samples
proc model_sweeps::psrr_db {file frequency} {
    lassign [waveform::trace $file v(vin)] times vin
    lassign [waveform::trace $file v(vout)] times vout
    set input [lockin $times $vin $frequency]
    if {$input <= 0} {
        error "$file: no ripple on VIN"
    }
    expr {20 * log10([lockin $times $vout $frequency] / $input)}
}

# Rows {vdd iload vout settled} of a DC run
proc model_sweeps::read_points {file tolerance} {
    set data [waveform::read $file]
    foreach name {vdd iload vout1 vout2 vout3} {
        if {$name ni [dict get $data names]} {
            error "$file has no $name column"
        }
    }
    set columns [dict get $data columns]
    set rows {}
    foreach vdd [dict get $columns vdd] iload [dict get $columns iload] \
            v1 [dict get $columns vout1] v2 [dict get $columns vout2] v3 [dict get $columns vout3] {
        lappend rows [list $vdd $iload $v3 [settled [list $v1 $v2 $v3] $tolerance]]
    }
    return $rows
}

# That ROWS, as read_points gives them, are the requested POINTS {vdd iload}
# in order, so that no VOUT lands in another point's place
proc model_sweeps::check_points {rows points} {
    if {[llength $rows] != [llength $points]} {
        error "[llength $rows] points written of [llength $points]"
    }
    foreach row $rows point $points {
        lassign [Numbers [lrange $row 0 1] "point written"] vdd iload
        lassign [Numbers $point "point requested"] want_vdd want_iload
        if {abs($vdd - $want_vdd) > 1e-6 || abs($iload - $want_iload) > 1e-12 + 1e-6 * abs($want_iload)} {
            error "point written at $vdd V and $iload A where $want_vdd V and $want_iload A was requested"
        }
    }
}

# Running the testbench

proc model_sweeps::Params {} {
    variable build
    variable work
    set params [file join $build ldo_params_tt.svh]
    if {![file readable $params]} {
        error "$params is missing, run make model-params once"
    }
    file mkdir $work
    file copy -force $params [file join $work ldo_params.svh]
}

# Compiled once a run at each time step
proc model_sweeps::Binary {dt} {
    variable root
    variable work
    variable compiled
    set binary [file join $work tb_dt${dt}ns.vvp]
    if {![info exists compiled] || $dt ni $compiled} {
        if {[catch {exec iverilog -g2012 -I $work -Pldo_sweep_tb.DT=$dt -o $binary \
                [file join $root model ldo.sv] [file join $root model ldo_sweep_tb.sv] 2>@1} message]} {
            error "iverilog failed at DT $dt ns: $message"
        }
        lappend compiled $dt
    }
    return $binary
}

proc model_sweeps::Finished {channel name log} {
    variable finished
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set file [open $log w]
    puts -nonewline $file $output($channel)
    close $file
    unset output($channel)

    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set finished [list $name "$message (see $log)"]
    } else {
        set finished [list $name {}]
    }
}

# Runs each job {name cost dt log plusargs}, at most CORES at a time and the
# costliest first, and fails if any run failed
proc model_sweeps::run_jobs {jobs} {
    variable cores
    variable finished
    set queue [lsort -real -decreasing -index 1 $jobs]
    set running 0
    set failures {}
    foreach job $queue {
        Binary [lindex $job 2]
    }

    foreach turn $queue {
        while {$running < $cores && [llength $queue]} {
            set queue [lassign $queue job]
            lassign $job name cost dt log plusargs
            set channel [open |[list vvp -n [Binary $dt] {*}$plusargs 2>@1]]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::Finished $channel $name $log]
            incr running
        }
        vwait [namespace current]::finished
        incr running -1
        lassign $finished name message
        if {$message ne {}} {
            lappend failures "$name: $message"
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] runs failed:\n[join $failures \n]"
    }
}

# DC sweeps: CURVES is {label points ...} with each point {vdd iload}. A curve
# with an unsettled point is run again with twice the hold time.
proc model_sweeps::dc_sweep {tag curves} {
    variable work
    variable dc_dt
    variable dc_hold
    variable dc_tolerance
    variable dc_attempts
    set hold $dc_hold
    set pending [dict keys $curves]
    set results [dict create]

    for {set attempt 1} {$attempt <= $dc_attempts && [llength $pending]} {incr attempt} {
        set jobs {}
        foreach label $pending {
            set points [file join $work ${tag}_$label.points]
            set channel [open $points w]
            foreach point [dict get $curves $label] {
                puts $channel [join $point " "]
            }
            close $channel
            set out [file join $work ${tag}_$label.txt]
            set cost [expr {[llength [dict get $curves $label]] * $hold}]
            lappend jobs [list $tag/$label $cost $dc_dt [file join $work ${tag}_$label.log] \
                [list +mode=dc +points=$points +hold=$hold +out=$out]]
        }
        run_jobs $jobs

        set unsettled {}
        foreach label $pending {
            set rows [read_points [file join $work ${tag}_$label.txt] $dc_tolerance]
            if {[catch {check_points $rows [dict get $curves $label]} message]} {
                error "$tag $label: $message"
            }
            if {[lsearch -exact -index 3 $rows 0] >= 0} {
                lappend unsettled $label
            } else {
                dict set results $label $rows
            }
        }
        set pending $unsettled
        set hold [expr {2 * $hold}]
    }
    if {[llength $pending]} {
        error "$tag: [join $pending {, }] did not settle within $dc_attempts attempts"
    }
    return $results
}

# Records

proc model_sweeps::Write {file lines} {
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# One row for each point of the sweep, one VOUT column for each curve
proc model_sweeps::Grid {file header keys curves results} {
    set data [list $header]
    foreach key $keys index [lsearch -all $keys *] {
        set row [list $key]
        foreach curve $curves {
            lappend row [format %.9f [lindex [dict get $results $curve] $index 2]]
        }
        lappend data [join $row " "]
    }
    Write $file $data
}

proc model_sweeps::Plot {commands} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH (Debian package gnuplot-nox)"
    }
    exec gnuplot -e [join [linsert $commands 0 \
        "set terminal pngcairo size 640,400 font ',9'" "set grid" "set key bottom left"] "; "]
}

# Table lines written to build/model/NAME_summary.txt and printed
proc model_sweeps::Summary {name lines} {
    variable build
    Write [file join $build ${name}_summary.txt] $lines
    puts [join $lines \n]
}

# gnuplot clauses for the columns after the first of DATA, one for each title,
# X the using-expression of the axis, SKIP the lines left out at the top
proc model_sweeps::Curves {data x skip titles} {
    set clauses {}
    set column 2
    foreach title $titles {
        lappend clauses "'$data' using $x:$column skip $skip with linespoints pt 7 ps 0.5 title '$title'"
        incr column
    }
    join $clauses {, }
}

proc model_sweeps::Label {load} {
    if {$load == 0} { return "0 A" }
    if {$load < 1e-3} { return "[format %g [expr {$load * 1e6}]] uA" }
    return "[format %g [expr {$load * 1e3}]] mA"
}

# Line regulation at three loads, VIN stepped at the source in 10 mV steps
proc model_sweeps::line {} {
    variable root
    variable build
    set loads {0 1e-4 0.02}
    set supplies {}
    for {set k 0} {$k <= 30} {incr k} {
        lappend supplies [format %.2f [expr {1.65 + 0.01 * $k}]]
    }
    set curves [dict create]
    foreach load $loads {
        set points {}
        foreach vdd $supplies {
            lappend points [list $vdd $load]
        }
        dict set curves $load $points
    }
    set results [dc_sweep line $curves]

    Grid [file join $build model_line.txt] "vdd [join [lmap load $loads {format vout_%g $load}]]" \
        $supplies $loads $results

    set summary [list "iload_a span_mv vout_1.65_v vout_1.80_v vout_1.95_v"]
    foreach load $loads {
        set vouts [lmap row [dict get $results $load] {lindex $row 2}]
        lappend summary [format "%-7g %.3f %.6f %.6f %.6f" $load [expr {1e3 * [span $vouts]}] \
            [lindex $vouts 0] [lindex $vouts 15] [lindex $vouts end]]
    }
    Summary model_line $summary

    set plots [Curves [file join $build model_line.txt] 1 1 [lmap load $loads {Label $load}]]
    Plot [list "set output '[file join $root doc model_line.png]'" \
        "set title 'Model line regulation, tt, 27 C'" \
        "set xlabel 'VIN at the source (V)'" "set ylabel 'VOUT (V)'" \
        "set xrange \[1.65:1.95\]" "set key top left" \
        "set format y '%.3f'" "plot $plots"]
}

# Load regulation at three supplies, light loads log-spaced
proc model_sweeps::load {} {
    variable root
    variable build
    set supplies {1.65 1.80 1.95}
    set loads {0 1e-6 2e-6 5e-6 1e-5 2e-5 5e-5 1e-4 2e-4 5e-4 1e-3}
    for {set k 1} {$k <= 9} {incr k} {
        lappend loads [expr {2e-3 * $k}]
    }
    lappend loads 19e-3 20e-3
    set curves [dict create]
    foreach vdd $supplies {
        dict set curves $vdd [lmap load $loads {list $vdd $load}]
    }
    set results [dc_sweep load $curves]

    Grid [file join $build model_load.txt] "iload [join [lmap vdd $supplies {format vout_%s $vdd}]]" \
        [lmap load $loads {format %g $load}] $supplies $results

    set summary [list "vdd_v span_mv slope_20ma_mv_per_ma vout_0_v vout_20ma_v"]
    foreach vdd $supplies {
        set vouts [lmap row [dict get $results $vdd] {lindex $row 2}]
        lappend summary [format "%-5s %.3f %.4f %.6f %.6f" $vdd [expr {1e3 * [span $vouts]}] \
            [end_slope $loads $vouts] [lindex $vouts 0] [lindex $vouts end]]
    }
    Summary model_load $summary

    # the log axis leaves out the point at 0 A, which the summary holds
    set plots [Curves [file join $build model_load.txt] {($1*1e3)} 2 [lmap vdd $supplies {format "VIN %s V" $vdd}]]
    Plot [list "set output '[file join $root doc model_load.png]'" \
        "set title 'Model load regulation, tt, 27 C'" "set logscale x" "set xrange \[1e-3:20\]" \
        "set xlabel 'load (mA)'" "set ylabel 'VOUT (V)'" \
        "set format y '%.3f'" "plot $plots"]
}

# Ripple runs' frequencies: two a decade below the crossover of the time
# steps, three a decade from it up to 10 MHz
proc model_sweeps::Frequencies {} {
    set result {}
    foreach exponent {1 1.5 2 2.5 3 3.5} {
        lappend result [expr {10.0 ** $exponent}]
    }
    for {set k 0} {$k <= 9} {incr k} {
        lappend result [expr {1e4 * 10 ** ($k / 3.0)}]
    }
    return $result
}

proc model_sweeps::Run_name {load frequency dt} {
    format "psrr_%g_%.4g_dt%s" $load $frequency $dt
}

proc model_sweeps::Ripple_job {load frequency dt} {
    variable work
    variable amplitude
    variable vdd
    variable settle
    variable samples
    set periods [expr {max(1, min(20, round($frequency * 20e-6)))}]
    set name [Run_name $load $frequency $dt]
    set out [file join $work $name.txt]
    set cost [expr {(2 * $settle + $periods / double($frequency)) / ($dt * 1e-9)}]
    list $name $cost $dt [file join $work $name.log] \
        [list +mode=sine +vdd=$vdd +iload=$load +freq=$frequency +amp=$amplitude \
            +settle=$settle +periods=$periods +samples=$samples +out=$out]
}

proc model_sweeps::psrr {} {
    variable root
    variable build
    variable work
    variable fine_dt
    variable coarse_dt
    variable crossover
    variable dt_agreement_db
    set loads {0 0.02}
    set frequencies [Frequencies]

    # the crossover runs at both steps, and 100 uA at 100 kHz and 1 MHz
    # matches the transistors' light-load PSRR run
    set runs {}
    foreach load $loads {
        foreach frequency $frequencies {
            if {$frequency <= $crossover} {
                lappend runs [list $load $frequency [dict get $coarse_dt $load]]
            }
            if {$frequency >= $crossover} {
                lappend runs [list $load $frequency $fine_dt]
            }
        }
    }
    lappend runs [list 1e-4 1e5 $fine_dt] [list 1e-4 1e6 $fine_dt]
    run_jobs [lmap run $runs {Ripple_job {*}$run}]

    set result [dict create]
    foreach run $runs {
        set name [Run_name {*}$run]
        dict set result $name [psrr_db [file join $work $name.txt] [lindex $run 1]]
    }

    set data [list "freq_hz [join [lmap load $loads {format psrr_db_%g $load}]]"]
    foreach frequency $frequencies {
        set row [list [format %.6g $frequency]]
        foreach load $loads {
            set dt [expr {$frequency >= $crossover ? $fine_dt : [dict get $coarse_dt $load]}]
            lappend row [format %.3f [dict get $result [Run_name $load $frequency $dt]]]
        }
        lappend data [join $row " "]
    }
    Write [file join $build model_psrr.txt] $data

    set summary [list "iload_a freq_hz dt_ns psrr_db"]
    foreach load $loads {
        set coarse [dict get $result [Run_name $load $crossover [dict get $coarse_dt $load]]]
        set fine [dict get $result [Run_name $load $crossover $fine_dt]]
        lappend summary [format "%-7g %-7g %-4s %.4f" $load $crossover [dict get $coarse_dt $load] $coarse] \
            [format "%-7g %-7g %-4s %.4f" $load $crossover $fine_dt $fine]
        if {abs($coarse - $fine) > $dt_agreement_db} {
            error "at [Label $load] and $crossover Hz the coarse step gives $coarse dB, the fine one $fine dB"
        }
    }
    foreach frequency {1e5 1e6} {
        lappend summary [format "%-7g %-7g %-4s %.4f" 1e-4 $frequency $fine_dt \
            [dict get $result [Run_name 1e-4 $frequency $fine_dt]]]
    }
    puts [join $data \n]
    Summary model_psrr $summary

    set plots [Curves [file join $build model_psrr.txt] 1 1 [lmap load $loads {Label $load}]]
    Plot [list "set output '[file join $root doc model_psrr.png]'" \
        "set title 'Model supply ripple at VOUT, 10 mV on VIN at 1.80 V, tt, 27 C'" \
        "set logscale x" "set format x '10^{%L}'" "set key top left" \
        "set xlabel 'frequency (Hz)'" "set ylabel 'VOUT / VIN (dB)'" "plot $plots"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {line load psrr}} {
        puts stderr "usage: tclsh scripts/model_sweeps.tcl line|load|psrr"
        exit 1
    }
    set start [clock milliseconds]
    if {[catch {
        model_sweeps::Params
        model_sweeps::[lindex $argv 0]
    } message]} {
        puts stderr "model_sweeps: $message"
        exit 1
    }
    puts [format "model_sweeps %s: %.0f s" [lindex $argv 0] [expr {([clock milliseconds] - $start) / 1e3}]]
}
