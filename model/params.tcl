# Model parameters from block runs of the regulator at one corner
#
#   tclsh model/params.tcl DIR
#
# runs the block decks on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in DIR and
# writes DIR/ldo_params.svh (parameter overrides for model/ldo.sv) and
# DIR/ldo_params.txt.

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # light, middle and full load of the loop's AC runs (A)
    variable loads {100e-6 1e-3 20e-3}
}

# Plain decimal numbers only, as in ngspice's output
proc params::number {text where} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$where: \"$text\" is not a number"
    }
    expr {double($text)}
}

# Deck for one run: the template's title, the corner's header and netlist,
# the given .param values, then the rest of the template
proc params::write_deck {template file values} {
    variable root
    set channel [open [file join $root $template]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name does not name a readable file"
        }
    }
    set deck [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach {name value} $values {
        lappend deck ".param $name=$value"
    }
    foreach line [lrange $lines 1 end] {
        # the decks run in the corner's folder, so the project's own includes
        # are named from its root
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend deck $line
    }

    set channel [open $file w]
    puts $channel [join $deck \n]
    close $channel
}

# The "name = value" lines of a log, each name once
proc params::read_values {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            set value [number $value "$log: $name"]
            # a measure and a print may both give a name, but never two values
            if {[dict exists $values $name] && [dict get $values $name] != $value} {
                error "$log gives $name twice, as [dict get $values $name] and $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Runs a deck in ngspice and returns the named values that it must print
proc params::simulate {dir name template values wanted} {
    set deck [file join $dir $name.spice]
    set log [file join $dir $name.log]
    write_deck $template $deck $values
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set found [read_values $log]
    set result [dict create]
    foreach item $wanted {
        if {![dict exists $found $item]} {
            error "$log does not give $item"
        }
        dict set result $item [dict get $found $item]
    }
    return $result
}

proc params::extract {dir} {
    variable loads
    set ac_names {vref_v vin_v vout_v eao_v vsg_v idiv_a ivin_a a0 c_in ki kp f_cc d0
        kgd gm_s f_pg gds_s gin_s cnode_pf gmb_s}

    # loop AC, output impedance and the well's transconductance at each load;
    # the lightest load's node capacitance serves every load, because at full
    # load MP's gate coupling adds a conductance at the top of the range
    set cnode 0
    set index 0
    foreach load $loads {
        incr index
        set run($index) [simulate $dir ac$index bench/model_ac.spice \
            [list iload $load cnode $cnode] $ac_names]
        if {$index == 1} {
            set cnode [expr {1e-12 * [dict get $run(1) cnode_pf]}]
        }
    }
    set well [simulate $dir well bench/model_well.spice [list iload [lindex $loads 1]] {a_w tau_w a_i}]
    set start [simulate $dir start bench/model_start.spice {} {ioff_a tau_ss}]

    # operating points and per-load parameters
    set p [dict create]
    foreach index {1 2 3} load $loads {
        set r $run($index)
        set pass [expr {$load + [dict get $r idiv_a]}]
        dict set p IP$index $pass
        dict set p EAO$index [dict get $r eao_v]
        dict set p VSG$index [dict get $r vsg_v]
        dict set p DRV$index [dict get $r d0]
        dict set p FPG$index [dict get $r f_pg]
        dict set p KGD$index [dict get $r kgd]
        dict set p GM$index [dict get $r gm_s]
        dict set p GDS$index [dict get $r gds_s]
        dict set p GIN$index [dict get $r gin_s]
        dict set p GMB$index [dict get $r gmb_s]
        dict set p A0$index [dict get $r a0]
        dict set p CIN$index [dict get $r c_in]
        dict set p IQ$index [expr {[dict get $r ivin_a] - $pass}]
    }

    # the light-load run sets the reference point and the node
    dict set p VOUT1 [dict get $run(1) vout_v]
    dict set p VIN0 [dict get $run(1) vin_v]
    dict set p VREF0 [dict get $run(1) vref_v]
    dict set p KI [dict get $run(2) ki]
    dict set p KP [dict get $run(2) kp]
    dict set p FCC [dict get $run(2) f_cc]
    dict set p CNODE $cnode
    dict set p RDIV [expr {[dict get $run(1) vout_v] / [dict get $run(1) idiv_a]}]
    dict set p AW [dict get $well a_w]
    dict set p AI [dict get $well a_i]
    dict set p TAUW [dict get $well tau_w]
    dict set p TAUSS [dict get $start tau_ss]
    # the off current is the VIN current less the 1 uA of bias, so rounding can
    # leave it a hair below zero, but never more
    set ioff [dict get $start ioff_a]
    if {$ioff < -1e-10} {
        error "current while off is $ioff A, below the bias current"
    }
    dict set p IOFF [expr {max($ioff, 0.0)}]
    return $p
}

proc params::write {dir p} {
    set names [dict keys $p]
    set svh [open [file join $dir ldo_params.svh] w]
    puts $svh "// Written by model/params.tcl from block runs at corner\
        [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]"
    set items {}
    foreach name $names {
        lappend items [format "    .%s(%.8g)" $name [dict get $p $name]]
    }
    puts $svh [join $items ",\n"]
    close $svh

    set txt [open [file join $dir ldo_params.txt] w]
    foreach name $names {
        puts $txt [format "%-6s %.6g" $name [dict get $p $name]]
    }
    close $txt
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model/params.tcl DIR"
        exit 1
    }
    if {[catch {
        set dir [file normalize [lindex $argv 0]]
        file mkdir $dir
        params::write $dir [params::extract $dir]
    } message]} {
        puts stderr "params: $message"
        exit 1
    }
}
