# Model parameters from block runs of the regulator at one corner
#
#   tclsh model/params.tcl DIR
#   tclsh model/params.tcl defaults DIR/ldo_params.svh
#
# The first runs the block decks on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in DIR
# and writes DIR/ldo_params.svh (parameter overrides for model/ldo.sv) and
# DIR/ldo_params.txt. The second turns a tt run's overrides into the model's
# defaults, model/ldo_defaults.svh, and their table in doc/model.rst.

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # light, middle and full load of the loop's AC runs (A)
    variable loads {100e-6 1e-3 20e-3}

    # parameters taken at each of the three loads, and those taken once
    variable per_load {IP EAO VSG DRV FPG KGD GM GDS GIN GMB A0 CIN IQ}
    variable single {VOUT1 VIN0 VREF0 KI KP FCC CNODE RDIV AW AI TAUW TAUSS IOFF}

    variable ac_names {vref_v vin_v vout_v eao_v vsg_v idiv_a ivin_a a0 c_in ki kp f_cc d0
        kgd gm_s f_pg gds_s gin_s cnode_pf gmb_s}
}

# Every parameter of model/ldo.sv but the time step, in the order they are written
proc params::names {} {
    variable per_load
    variable single
    set names {}
    foreach stem $per_load {
        foreach index {1 2 3} {
            lappend names $stem$index
        }
    }
    concat $names $single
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

# Loop AC, output impedance and the well's transconductance at load INDEX (1
# to 3). A CNODE of 0 takes the node capacitance from this run's own output
# impedance.
proc params::loop_ac {dir index cnode} {
    variable loads
    variable ac_names
    simulate $dir ac$index bench/model_ac.spice \
        [list iload [lindex $loads [expr {$index - 1}]] cnode $cnode] $ac_names
}

# The well's steps at the middle load. The whole run gives AW from the VOUT
# step, TAUW from the well's recovery and AI from the VIN step, and a run that
# ends just after the VOUT step gives AW alone.
proc params::well_step {dir {span whole}} {
    variable loads
    switch -- $span {
        whole {
            set run [simulate $dir well bench/model_well.spice \
                [list iload [lindex $loads 1] well_stop 20e-6] {a_w tau_w a_i}]
            dict create AW [dict get $run a_w] AI [dict get $run a_i] TAUW [dict get $run tau_w]
        }
        vout_step {
            set run [simulate $dir well bench/model_well.spice \
                [list iload [lindex $loads 1] well_stop 2.1e-6] {a_w}]
            dict create AW [dict get $run a_w]
        }
        default {
            error "unknown span $span of the well's run"
        }
    }
}

proc params::start_run {dir} {
    simulate $dir start bench/model_start.spice {} {ioff_a tau_ss}
}

# Parameters at load INDEX from its AC run
proc params::load_values {index run} {
    variable loads
    set pass [expr {[lindex $loads [expr {$index - 1}]] + [dict get $run idiv_a]}]
    dict create \
        IP$index $pass \
        EAO$index [dict get $run eao_v] \
        VSG$index [dict get $run vsg_v] \
        DRV$index [dict get $run d0] \
        FPG$index [dict get $run f_pg] \
        KGD$index [dict get $run kgd] \
        GM$index [dict get $run gm_s] \
        GDS$index [dict get $run gds_s] \
        GIN$index [dict get $run gin_s] \
        GMB$index [dict get $run gmb_s] \
        A0$index [dict get $run a0] \
        CIN$index [dict get $run c_in] \
        IQ$index [expr {[dict get $run ivin_a] - $pass}]
}

# Pass current per volt of a fast VOUT change at full load, through C1 and the
# well (mS), the figure of the row bulk_assist
proc params::bulk_gain_ms {p} {
    foreach name {AW GMB3} {
        if {![dict exists $p $name]} {
            error "no $name for the bulk-assist gain"
        }
    }
    expr {1e3 * [dict get $p AW] * [dict get $p GMB3]}
}

# Only the two runs that the bulk-assist gain needs: the well's VOUT step, and
# the loop AC at full load for GMB3
proc params::bulk {dir} {
    dict merge [well_step $dir vout_step] [load_values 3 [loop_ac $dir 3 0]]
}

proc params::extract {dir} {
    # the lightest load's node capacitance serves every load, because at full
    # load MP's gate coupling adds a conductance at the top of the range
    set p [dict create]
    set cnode 0
    foreach index {1 2 3} {
        set run($index) [loop_ac $dir $index $cnode]
        if {$index == 1} {
            set cnode [expr {1e-12 * [dict get $run(1) cnode_pf]}]
        }
        set p [dict merge $p [load_values $index $run($index)]]
    }
    set p [dict merge $p [well_step $dir]]
    set start [start_run $dir]

    # the light-load run sets the reference point and the node
    dict set p VOUT1 [dict get $run(1) vout_v]
    dict set p VIN0 [dict get $run(1) vin_v]
    dict set p VREF0 [dict get $run(1) vref_v]
    dict set p KI [dict get $run(2) ki]
    dict set p KP [dict get $run(2) kp]
    dict set p FCC [dict get $run(2) f_cc]
    dict set p CNODE $cnode
    dict set p RDIV [expr {[dict get $run(1) vout_v] / [dict get $run(1) idiv_a]}]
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
    set names [names]
    missing_names "the parameter set" $p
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

# Defaults

# Corner and parameters of a run's ldo_params.svh, every parameter exactly once
proc params::read_overrides {file} {
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {![regexp {^// Written by model/params.tcl from block runs at corner (\S+)$} [lindex $lines 0] -> corner]} {
        error "$file does not begin with the parameter script's header"
    }
    set p [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^\s*\.([A-Za-z]\w*)\(([^()]*)\),?$} $line -> name value]} {
            error "$file:$number: \"$line\" is not a parameter override"
        }
        if {[dict exists $p $name]} {
            error "$file gives $name twice"
        }
        dict set p $name [number $value "$file: $name"]
    }
    check_names $file $p
    list $corner $p
}

# Parameters of a defaults file written by write_defaults
proc params::read_defaults {file} {
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[lrange $lines 1 2] ne {{`ifndef LDO_DEFAULTS} {`define LDO_DEFAULTS}}
            || [lindex $lines end] ne "`endif"} {
        error "$file is not a defaults file"
    }
    set p [dict create]
    foreach line [lrange $lines 3 end-1] {
        if {![regexp {^`define LDO_([A-Za-z]\w*) \(?([^()]*)\)?$} $line -> name value]} {
            error "$file: \"$line\" is not a default"
        }
        if {[dict exists $p $name]} {
            error "$file gives $name twice"
        }
        dict set p $name [number $value "$file: $name"]
    }
    check_names $file $p
    return $p
}

proc params::missing_names {source p} {
    foreach name [names] {
        if {![dict exists $p $name]} {
            error "$source gives no $name"
        }
    }
}

proc params::check_names {file p} {
    set names [names]
    missing_names $file $p
    foreach name [dict keys $p] {
        if {$name ni $names} {
            error "$file gives $name, which the model does not have"
        }
    }
}

# A macro a line, negative values in parentheses
proc params::defaults_text {p} {
    set lines [list "// Written by make model-defaults (model/params.tcl) from the block runs at tt" \
        "`ifndef LDO_DEFAULTS" "`define LDO_DEFAULTS"]
    foreach name [names] {
        set value [format %.8g [dict get $p $name]]
        if {[string index $value 0] eq "-"} {
            set value ($value)
        }
        lappend lines "`define LDO_$name $value"
    }
    lappend lines "`endif"
    join $lines \n
}

# VALUE in UNIT with an SI prefix and DIGITS significant digits
proc params::engineering {value unit digits} {
    if {$value == 0} {
        return "0 $unit"
    }
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}
    set exponent [expr {min(9, max(-15, 3 * int(floor(log10(abs($value)) / 3.0))))}]
    set text [format %.${digits}g [expr {$value / 10.0 ** $exponent}]]
    # rounding can carry the mantissa to 1000
    if {abs($text) >= 1000 && $exponent < 9} {
        incr exponent 3
        set text [format %.${digits}g [expr {$value / 10.0 ** $exponent}]]
    }
    return "$text [dict get $prefixes $exponent]$unit"
}

# One cell: {eng UNIT DIGITS} or {format PATTERN}
proc params::cell {value style} {
    switch -- [lindex $style 0] {
        eng {return [engineering $value {*}[lrange $style 1 end]]}
        format {return [format [lindex $style 1] $value]}
    }
    error "unknown cell style $style"
}

# reStructuredText simple table, each column as wide as its widest cell
proc params::simple_table {rows} {
    set widths {}
    foreach row $rows {
        foreach item $row column [lsearch -all $row *] {
            set width [string length $item]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach row $rows number [lsearch -all $rows *] {
        set items {}
        foreach item $row width $widths {
            lappend items [format %-${width}s $item]
        }
        lappend lines [string trimright [join $items "  "]]
        if {$number == 0} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    join $lines \n
}

# Tables of the parameters for doc/model.rst
proc params::table_text {p} {
    set rows [list {Parameter {100 uA} {1 mA} {20 mA}}]
    foreach {label stem style} {
        "Pass current IP"       IP  {eng A 4}
        "EAO"                   EAO {format "%.3f V"}
        "VSG"                   VSG {format "%.3f V"}
        "Driver gain DRV"       DRV {format %.3g}
        "PG pole FPG"           FPG {eng Hz 3}
        "PG share of VOUT KGD"  KGD {format %.2f}
        "gm of MP"              GM  {eng S 3}
        "gds of MP"             GDS {eng S 3}
        "Supply term GIN"       GIN {eng S 3}
        "gmb of MP"             GMB {eng S 3}
        "Amplifier DC gain A0"  A0  {format %.3g}
        "VIN term CIN"          CIN {format %.3g}
        "Ground current IQ"     IQ  {eng A 3}
    } {
        set row [list $label]
        foreach index {1 2 3} {
            lappend row [cell [dict get $p $stem$index] $style]
        }
        lappend rows $row
    }
    set loads [simple_table $rows]

    set rows [list {Parameter Value}]
    foreach {label name style} {
        "Reference point VOUT1"         VOUT1 {format "%.4f V"}
        "Supply at that point VIN0"     VIN0  {format "%.4f V"}
        "Reference input VREF0"         VREF0 {format "%.4f V"}
        "Integral gain KI"              KI    {format "%.3g /s"}
        "Cc path gain KP"               KP    {format %.3g}
        "Cc path pole FCC"              FCC   {eng Hz 3}
        "Output node CNODE"             CNODE {eng F 3}
        "Divider RDIV"                  RDIV  {eng Ohm 3}
        "Well's share of VOUT AW"       AW    {format %.3f}
        "Well's share of VIN AI"        AI    {format %.3f}
        "Well time constant TAUW"       TAUW  {eng s 3}
        "Soft start TAUSS"              TAUSS {eng s 3}
        "VIN current while off IOFF"    IOFF  {eng A 3}
    } {
        lappend rows [list $label [cell [dict get $p $name] $style]]
    }
    set singles [simple_table $rows]

    join [list ".. Written by make model-defaults (model/params.tcl) from the block runs at tt" \
        "" $loads "" $singles] \n
}

proc params::write_text {file text} {
    set channel [open $file.new w]
    puts $channel $text
    close $channel
    file rename -force $file.new $file
}

# The document's table sits between two comment lines, so that it builds
# without an include wherever docutils is run from
namespace eval params {
    variable table_begin ".. parameter tables begin"
    variable table_end ".. parameter tables end"
}

proc params::table_block {file} {
    variable table_begin
    variable table_end
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set first [lsearch -exact $lines $table_begin]
    set last [lsearch -exact $lines $table_end]
    if {$first < 0 || $last < 0 || $last < $first} {
        error "$file has no parameter tables between \"$table_begin\" and \"$table_end\""
    }
    list $lines $first $last
}

proc params::splice_table {file tables} {
    lassign [table_block $file] lines first last
    set block [list "" {*}[split $tables \n] ""]
    write_text $file [join [lreplace $lines [expr {$first + 1}] [expr {$last - 1}] {*}$block] \n]
}

proc params::committed_table {file} {
    lassign [table_block $file] lines first last
    string trim [join [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] \n] \n
}

# The model's defaults and their table from a tt run's overrides
proc params::defaults {source svh document} {
    lassign [read_overrides $source] corner p
    if {$corner ne "tt"} {
        error "$source was written at corner $corner, and the defaults are tt"
    }
    set defaults [defaults_text $p]
    set tables [table_text $p]
    table_block $document
    write_text $svh $defaults
    splice_table $document $tables
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] == 2 && [lindex $argv 0] eq "defaults"} {
            params::defaults [lindex $argv 1] [file join $params::root model ldo_defaults.svh] \
                [file join $params::root doc model.rst]
        } elseif {[llength $argv] == 1} {
            set dir [file normalize [lindex $argv 0]]
            file mkdir $dir
            params::write $dir [params::extract $dir]
        } else {
            puts stderr "usage: tclsh model/params.tcl DIR | tclsh model/params.tcl defaults ldo_params.svh"
            exit 1
        }
    } message]} {
        puts stderr "params: $message"
        exit 1
    }
}
