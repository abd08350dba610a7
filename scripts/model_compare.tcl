# Peak deviations of a load step, and how far the model's lie from the transistors'
source [file join [file dirname [info script]] waveform.tcl]

namespace eval model_compare {}

# Undershoot and overshoot (V) of a step waveform with its load edges at
# T_RISE and T_FALL, each from the average over the microsecond before the edge
proc model_compare::peaks {file t_rise t_fall} {
    lassign [waveform::trace $file v(vout)] times vout
    set end [lindex $times end]
    if {!($t_rise < $t_fall && $t_fall < $end)} {
        error "$file: edges at $t_rise and $t_fall s do not lie in order within the data"
    }
    set before [waveform::average $times $vout [expr {$t_rise - 1e-6}] $t_rise]
    set undershoot [waveform::peak_deviation $times $vout $t_rise $t_fall $before]
    set before [waveform::average $times $vout [expr {$t_fall - 1e-6}] $t_fall]
    set overshoot [waveform::peak_deviation $times $vout $t_fall $end $before]
    list $undershoot $overshoot
}

# Larger of the two edges' relative errors of the model against the transistors (%)
proc model_compare::peak_error_pct {model transistor} {
    if {[llength $model] != 2 || [llength $transistor] != 2} {
        error "peak_error_pct needs an undershoot and an overshoot for each side"
    }
    set worst 0.0
    foreach m $model t $transistor {
        set m [waveform::Number $m "model peak"]
        set t [waveform::Number $t "transistor peak"]
        if {$t <= 0} {
            error "transistor peak $t is not positive"
        }
        set worst [expr {max($worst, 100.0 * abs($m - $t) / $t)}]
    }
    return $worst
}
