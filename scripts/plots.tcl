# Runs the step and start-up testbenches at tt and plots them into doc/ (gnuplot PNG)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not on PATH (Debian package gnuplot-nox)"
    exit 1
}

# signoff sim exits non-zero when a row is missed, which still leaves the
# waveform, so only a missing waveform stops the plot
proc simulate {bench} {
    catch {exec signoff sim signoff/ldo.toml $bench --corner tt 2>@1} output
    puts $output
}

# One panel for each column after time, VOUT on top
proc plot {data output title xrange labels} {
    if {![file exists $data]} {
        puts stderr "plots: $data was not written"
        exit 1
    }
    set rows [llength $labels]
    set lines [list \
        "set terminal png size 640,[expr {140 + 140 * $rows}] font ',9'" \
        "set output '$output'" \
        "set multiplot layout $rows,1 title '$title'" \
        "set xrange \[$xrange\]" \
        "set grid" \
        "set lmargin 10"]
    set column 2
    foreach label $labels {
        if {$column == $rows + 1} { lappend lines "set xlabel 'time (us)'" }
        lappend lines "set ylabel '$label (V)'" \
            "plot '$data' using (\$1*1e6):$column skip 1 with lines notitle"
        incr column
    }
    lappend lines "unset multiplot"
    exec gnuplot -e [join $lines "; "]
}

# Step: a window of a few microseconds round each load edge, one panel for each
# of VOUT, EAO, PG, NW and the load current (the load source's control, in A)
proc plot_step {data output title} {
    if {![file exists $data]} {
        puts stderr "plots: $data was not written"
        exit 1
    }
    set lines [list \
        "set terminal png size 900,860 font ',9' noenhanced" \
        "set output '$output'" \
        "set multiplot layout 5,2 title '$title'" \
        "set grid" \
        "set lmargin 10"]
    set column 2
    foreach {label scale unit} {VOUT 1 V EAO 1 V PG 1 V NW 1 V load 1e3 mA} {
        foreach {window edge} {9.5:14.5 rising 29.5:34.5 falling} {
            lappend lines "set xrange \[$window\]" "set ylabel '$label ($unit)'"
            lappend lines [expr {$label eq "load" ? "set xlabel 'time (us), $edge edge'" : "unset xlabel"}]
            lappend lines "plot '$data' using (\$1*1e6):(\$$column*$scale) skip 1 with lines notitle"
        }
        incr column
    }
    lappend lines "unset multiplot"
    exec gnuplot -e [join $lines "; "]
}

catch {exec signoff sim signoff/ldo.toml step --corner tt,ff_hot 2>@1} output
puts $output
foreach corner {tt ff_hot} {
    plot_step build/signoff/ldo.sim.step/spec/step/$corner/step.txt doc/step_$corner.png \
        "Load step 0.1 mA to 20 mA at 10 us and back at 30 us, 1 us edges, $corner, extraction"
}

simulate startup
plot build/signoff/ldo.sim.startup/spec/startup/tt_iload_0.02/startup.txt doc/startup_tt.png \
    "EN rises at 2 us and falls at 40 us, 20 mA load, tt" 0:60 {VOUT}
