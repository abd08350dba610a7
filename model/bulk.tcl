# Bulk bench: the bulk-assist gain from the two block runs it needs
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model/params.tcl]
source [file join $root scripts/waveform.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set p [params::bulk [file normalize $::env(SIGNOFF_DIR)]]
    list aw [dict get $p AW] gmb3_ms [expr {1e3 * [dict get $p GMB3]}] \
        bulk_gain_ms [params::bulk_gain_ms $p]
}

waveform::report bulk {main}
