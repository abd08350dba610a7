# Model bench: block runs give the model's parameters at the corner, then the
# model and the transistors run the same load step and their peaks are compared
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model/params.tcl]
source [file join $root scripts/model_compare.tcl]

proc run_model_step {dir vdd} {
    global root
    set binary [file join $dir step.vvp]
    if {[catch {exec iverilog -g2012 -I $dir -I $root -o $binary \
            [file join $root model/ldo.sv] [file join $root model/ldo_step_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set log [file join $dir model_step.log]
    if {[catch {exec vvp -n $binary +vdd=$vdd +out=[file join $dir model_step.txt] > $log 2>@1} message]} {
        error "the model's load step failed: $message (see $log)"
    }
}

proc run_transistor_step {dir} {
    set deck [file join $dir transistor_step.spice]
    params::write_deck bench/model_step.spice $deck {}
    set log [file join $dir transistor_step.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set p [params::extract $dir]
    params::write $dir $p

    run_model_step $dir $::env(SIGNOFF_VDD)
    set cwd [pwd]
    cd $dir
    run_transistor_step $dir
    cd $cwd

    set model [model_compare::peaks [file join $dir model_step.txt] 10e-6 30e-6]
    set transistor [model_compare::peaks [file join $dir transistor_step.txt] 10e-6 30e-6]
    set error [model_compare::peak_error_pct $model $transistor]
    list peak_error_pct $error \
        undershoot_mv [expr {1e3 * [lindex $model 0]}] overshoot_mv [expr {1e3 * [lindex $model 1]}] \
        transistor_undershoot_mv [expr {1e3 * [lindex $transistor 0]}] \
        transistor_overshoot_mv [expr {1e3 * [lindex $transistor 1]}] \
        bulk_gain_ms [params::bulk_gain_ms $p]
}

waveform::report model {main}
