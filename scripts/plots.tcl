# Runs the step and start-up testbenches and plots them into doc/ (gnuplot PNG);
# with the argument ldo50, ldo50's step plots alone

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
# signal. Each run is {data title}, drawn as its own line in every panel, and
# each signal is {label scale unit column}.
proc plot_step {runs output title signals} {
    foreach run $runs {
        if {![file exists [lindex $run 0]]} {
            puts stderr "plots: [lindex $run 0] was not written"
            exit 1
        }
    }
    set rows [llength $signals]
    set lines [list \
        "set terminal png size 900,[expr {60 + 160 * $rows}] font ',9' noenhanced" \
        "set output '$output'" \
        "set multiplot layout $rows,2 title '$title'" \
        "set grid" \
        "set lmargin 10"]
    if {[llength $runs] > 1} { lappend lines "set key top right" }
    foreach signal $signals {
        lassign $signal label scale unit column
        foreach {window edge} {9.5:14.5 rising 29.5:34.5 falling} {
            lappend lines "set xrange \[$window\]" "set ylabel '$label ($unit)'"
            lappend lines [expr {$signal eq [lindex $signals end] ? "set xlabel 'time (us), $edge edge'" : "unset xlabel"}]
            set curves {}
            foreach run $runs {
                lassign $run data name
                set key [expr {[llength $runs] > 1 ? "title '$name'" : "notitle"}]
                lappend curves "'$data' using (\$1*1e6):(\$$column*$scale) skip 1 with lines $key"
            }
            lappend lines "plot [join $curves {, }]"
        }
    }
    lappend lines "unset multiplot"
    exec gnuplot -e [join $lines "; "]
}

# ldo50's step runs write PG2 to a file of its own, which is joined to the
# step file here, line by line, as a last column
proc join_pg2 {folder} {
    set step [open $folder/step.txt]
    set gate [open $folder/step_pg2.txt]
    set out [open $folder/step_joined.txt w]
    while {[gets $step line] >= 0} {
        if {[gets $gate extra] < 0} { error "plots: $folder/step_pg2.txt is shorter than step.txt" }
        puts $out "$line [lindex $extra 1]"
    }
    foreach handle [list $step $gate $out] { close $handle }
    return $folder/step_joined.txt
}

proc plots_ldo50 {} {
    catch {exec signoff sim signoff/ldo50.toml step --corner tt,ff_hot --at istep=0.02,0.05 --samples 0 2>@1} output
    puts $output
    set signals {{VOUT 1 V 2} {EAO 1 V 3} {PG 1 V 4} {PG2 1 V 7} {NW 1 V 5} {load 1e3 mA 6}}
    foreach corner {tt ff_hot} {
        set runs {}
        foreach step {0.02 0.05} {
            set folder build/signoff/ldo50.sim.step/spec/step/${corner}_istep_$step
            lappend runs [list [join_pg2 $folder] "[expr {round($step * 1e3)}] mA"]
        }
        plot_step $runs doc/ldo50_step_$corner.png \
            "ldo50: load step 0.1 mA to 20 mA and to 50 mA at 10 us and back at 30 us, 1 us edges, $corner, schematic" $signals
    }
}

if {[lindex $argv 0] eq "ldo50"} {
    plots_ldo50
    exit 0
}

catch {exec signoff sim signoff/ldo.toml step --corner tt,ff_hot 2>@1} output
puts $output
foreach corner {tt ff_hot} {
    plot_step [list [list build/signoff/ldo.sim.step/spec/step/$corner/step.txt {}]] doc/step_$corner.png \
        "Load step 0.1 mA to 20 mA at 10 us and back at 30 us, 1 us edges, $corner, extraction" \
        {{VOUT 1 V 2} {EAO 1 V 3} {PG 1 V 4} {NW 1 V 5} {load 1e3 mA 6}}
}

simulate startup
plot build/signoff/ldo.sim.startup/spec/startup/tt_iload_0.02/startup.txt doc/startup_tt.png \
    "EN rises at 2 us and falls at 40 us, 20 mA load, tt" 0:60 {VOUT}
