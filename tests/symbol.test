# Tests of the xschem symbol of ldo against the top cell's ports
package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# readers

# Every record of an xschem file is a Tcl list, and attribute blocks can span
# lines, so lines are gathered until the record is complete.
proc symbol_records {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set records {}
    set record {}
    set number 0
    foreach line $lines {
        incr number
        append record $line \n
        if {![info complete $record]} continue
        if {[string trim $record] ne ""} {
            if {[catch {llength $record}]} {
                error "$path:$number: not an xschem record"
            }
            lappend records $record
        }
        set record {}
    }
    if {[string trim $record] ne ""} {
        error "$path: unterminated record at the end of the file"
    }
    return $records
}

proc read_symbol {path} {
    set symbol [dict create type {} format {} pins {}]
    foreach record [symbol_records $path] {
        switch [lindex $record 0] {
            K {
                set attributes [lindex $record 1]
                foreach key {type format} {
                    if {[regexp "(?:^|\\s)$key=\"(\[^\"\]*)\"" $attributes -> value] ||
                        [regexp "(?:^|\\s)$key=(\\S+)" $attributes -> value]} {
                        dict set symbol $key $value
                    }
                }
            }
            B {
                if {[lindex $record 1] != 5} continue
                if {![regexp {(?:^|\s)name=(\S+)} [lindex $record 6] -> name]} {
                    error "$path: pin without a name"
                }
                dict lappend symbol pins $name
            }
        }
    }
    if {[dict get $symbol format] eq ""} {
        error "$path: no format attribute"
    }
    return $symbol
}

# pins in the order the netlist line gives them
proc format_pins {symbol} {
    set pins [dict get $symbol pins]
    set order {}
    foreach token [dict get $symbol format] {
        if {$token eq "@pinlist"} {
            lappend order {*}$pins
        } elseif {[string match @@* $token]} {
            set name [string range $token 2 end]
            if {$name ni $pins} {
                error "format names $name, which is not a pin"
            }
            lappend order $name
        }
    }
    return $order
}

proc subckt_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$path: no subcircuit $cell"
    }
    lsearch -all -inline -not $ports *=*
}

# the ldo symbol

test symbol-1 {symbol pins in netlist order and the subcircuit's ports} -body {
    list [format_pins [read_symbol $root/xschem/ldo.sym]] [subckt_ports $root/spice/ldo.spice ldo]
} -result {{VIN VSS VOUT VSNS VREF IBIAS EN} {VIN VSS VOUT VSNS VREF IBIAS EN}}

test symbol-2 {instance netlisted as a subcircuit call of ldo} -body {
    set symbol [read_symbol $root/xschem/ldo.sym]
    list [dict get $symbol type] [dict get $symbol format]
} -result {subcircuit {@name @pinlist ldo}}

# reader cases

test symbol-3 {pins named in the format follow the format, not the file} -body {
    format_pins [read_symbol [file join $cases symbol_named_pins.sym]]
} -result {VIN VSS VOUT}

test symbol-4 {truncated symbol} -body {
    read_symbol [file join $cases symbol_truncated.sym]
} -returnCodes error -match glob -result {*symbol_truncated.sym: unterminated record*}

test symbol-5 {symbol without a format} -body {
    read_symbol [file join $cases symbol_no_format.sym]
} -returnCodes error -match glob -result {*symbol_no_format.sym: no format attribute}

test symbol-6 {missing symbol} -body {
    read_symbol [file join $cases no_such_symbol.sym]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
