# obeldo layout: the leaf cells and the top cell ldo

# Shared procedures

proc paint_box {layers x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layers
}

# Round to Magic's 5 nm grid, so that a via keeps its full size
proc on_grid {value} {return [expr {round($value / 0.005) * 0.005}]}

# Via stack centred on x y, with pads and cuts of the given half widths
proc via {cuts x y {pad {}} {cut {}}} {
    set x [on_grid $x]
    set y [on_grid $y]
    foreach name $cuts {
        lassign [dict get {via1 {metal1,metal2 0.16 0.13} via2 {metal2,metal3 0.3 0.2} via3 {metal3,metal4 0.3 0.2}} $name] metals half size
        foreach layers [list $metals $name] h [list [expr {$pad eq "" ? $half : $pad}] [expr {$cut eq "" ? $size : $cut}]] {
            paint_box $layers [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

# Straight wire between two points, carried on by end past each, with a via stack {cuts pad cut} at the second
proc wire {layer width x1 y1 x2 y2 {end 0} {stack {}}} {
    set half [expr {$width / 2.0}]
    lassign [expr {$x1 == $x2 ? "$half $end" : "$end $half"}] dx dy
    paint_box $layer [expr {min($x1, $x2) - $dx}] [expr {min($y1, $y2) - $dy}] [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]
    if {$stack ne ""} {via [lindex $stack 0] $x2 $y2 {*}[lrange $stack 1 end]}
}

# Labelled port, kept in the caller's dict ports for the top cell
proc port_label {name layer x1 y1 x2 y2 index} {
    upvar ports ports
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    dict set ports $name [list $x1 $y1 $x2 $y2]
}

proc begin_cell {name} {load $name; units microns}

# GDS and LEF view of the top cell
# With -pinonly the pins are the labelled port boxes alone, and the rest of each net goes into OBS, so a
# router lands only on the edge strips.
proc write_out {name pins} {
    select top cell
    file mkdir build/layout build/lef
    gds write build/layout/$name.gds
    foreach {pin class use} $pins {port $pin class $class; port $pin use $use}
    lef write build/lef/$name.lef -pinonly
}

# Kit device or leaf cell with its lower-left corner (for turn centre, its centre) at x y, turned by Magic's
# rotate, clockwise, upsidedown or sideways if asked. Returns the bounding box.
proc place {cell name x y {params {}} {turn {}}} {
    box values 0 0 0 0
    if {[string match sky130_* $cell]} {magic::gencell sky130::$cell $name {*}$params} else {getcell $cell; identify $name}
    units microns
    select cell $name
    if {$turn in {rotate clockwise}} {$turn 90} elseif {$turn in {upsidedown sideways}} {$turn}
    if {$turn eq "centre"} {
        lassign [box values] x1 y1 x2 y2
        lassign [list [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]] x y
    }
    move to [format %.3fum $x] [format %.3fum $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# MOS from the kit's generator, returned as its parameters and geometry
# Fingers sit l + 0.29 apart, but never closer than 0.48 um, and run across the cell when turned clockwise.
# The guard ring's centre line is 0.265 inside the box, and on the side without gate contacts the diffusion
# ends 0.475 from the ring. Gate pads are 0.16 (nfet) or 0.205 (pfet) off the diffusion.
proc mos {type name x y params {turn {}}} {
    set dev [dict merge {nf 1 topc 1 botc 1} $params]
    lassign [place $type $name $x $y $params $turn] x1 y1 x2 y2
    dict with dev {}
    lassign [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$y1 + 0.265}] [expr {$y2 - 0.265}]] cx cy ring_bottom ring_top
    set bottom [expr {$topc && $botc ? $cy - $w / 2.0 : ($botc ? $ring_top - 0.475 - $w : $ring_bottom + 0.475)}]
    set top [expr {$bottom + $w}]
    set centre [expr {$turn eq "clockwise" ? $cy : $cx}]
    set pitch [expr {max($l, 0.19) + 0.29}]
    set pad [expr {[string match *pfet* $type] ? 0.205 : 0.16}]
    foreach key {x1 y1 x2 y2 cx cy centre pitch pad bottom top ring_bottom ring_top} {dict set dev $key [set $key]}
    return $dev
}

# Centre of source or drain strip k, width of a guarded device before it is drawn, and gate pad of finger j
# (x1 x2 y1 y2) on the side with gate contacts, from 0.165 past one strip to 0.165 short of the next
proc strip {dev k} {return [expr {[dict get $dev centre] + ($k - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}]}
proc mos_width {l nf} {return [expr {$nf * (max($l, 0.19) + 0.29) + 0.29 + 1.38}]}
proc gate_pad {dev j} {
    dict with dev {}
    set y1 [expr {$botc ? $bottom - $pad - 0.23 : $top + $pad}]
    return [list [expr {[strip $dev $j] + 0.165}] [expr {[strip $dev [expr {$j + 1}]] - 0.165}] $y1 [expr {$y1 + 0.23}]]
}

# Shorted dummy finger: both strips and the gate tied to the guard ring in li
proc tie_dummy {dev j} {
    dict with dev {}
    set ym [expr {($bottom + $top) / 2.0}]
    if {$j == 0} {paint_box locali [expr {$x1 + 0.265}] [expr {$ym - 0.4}] [strip $dev 0] [expr {$ym + 0.4}]}
    if {$j == $nf - 1} {paint_box locali [strip $dev $nf] [expr {$ym - 0.4}] [expr {$x2 - 0.265}] [expr {$ym + 0.4}]}
    lassign [gate_pad $dev $j] xa xb ya yb
    set xm [expr {($xa + $xb) / 2.0}]
    paint_box locali [expr {$xm - 0.3}] [expr {$botc ? $ring_bottom : $yb - 0.1}] [expr {$xm + 0.3}] [expr {$botc ? $ya + 0.1 : $ring_top}]
}

# Resistor array of the kit's res_high_po, or separate units step apart
# Units sit their width plus 0.48 um apart, and run across the cell when turned. The kit draws every unit
# 0.08 um short at each end, so head is the distance from the centre line to the inner end of a contact head.
proc resistor {type name x y params {turn {}}} {
    set res [dict merge {nx 1} $params]
    dict with res {}
    if {[info exists step]} {
        for {set i 0} {$i < $nx} {incr i} {
            lassign [place $type ${name}_$i [expr {$x + $i * $step}] $y [dict remove $params nx step]] x1 y1 x2 y2
            lappend units [expr {($x1 + $x2) / 2.0}]
        }
        set x1 $x
    } else {
        lassign [place $type $name $x $y $params $turn] x1 y1 x2 y2
        set pitch [expr {[string map {p .} [lindex [split $type _] end]] + 0.48}]
        set along [expr {$turn eq "" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
        for {set i 0} {$i < $nx} {incr i} {lappend units [expr {$along + ($i - ($nx - 1) / 2.0) * $pitch}]}
    }
    lassign [list [expr {$y1 + 0.265}] [expr {$y2 - 0.265}]] ring_bottom ring_top
    return [dict merge $res [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 units $units turned [expr {$turn ne ""}] \
        across [expr {$turn eq "" ? ($y1 + $y2) / 2.0 : ($x1 + $x2) / 2.0}] head [expr {$l / 2.0 - 0.08}] \
        low [list [expr {$ring_bottom + 0.595}] [expr {$ring_bottom + 2.7}]] high [list [expr {$ring_top - 2.7}] [expr {$ring_top - 0.595}]]]]
}

# Band from lo to hi beyond the heads at end side (1 upper or right, -1 lower or left), from a to b along the array
proc head_band {res side lo hi a b} {
    dict with res {}
    lassign [lsort -real [list [expr {$across + $side * ($head + $lo)}] [expr {$across + $side * ($head + $hi)}]]] c1 c2
    return [expr {$turned ? [list $c1 $a $c2 $b] : [list $a $c1 $b $c2]}]
}

# Units first to last, every step-th, in series, joined at alternate ends from side on, each join reaching
# past the unit centres by reach. Returns the sides of the two free ends.
proc chain {res first last step side layer lo hi reach} {
    set start $side
    for {set i $first} {$i < $last} {incr i $step} {
        set a [expr {[lindex [dict get $res units] $i] - $reach}]
        set b [expr {[lindex [dict get $res units] [expr {$i + $step}]] + $reach}]
        paint_box $layer {*}[head_band $res $side $lo $hi $a $b]
        set side [expr {-$side}]
    }
    return [list [expr {-$start}] $side]
}

# Dummy units at both ends of a guarded array, tied to the ring in li at both heads
proc tie_end_units {res} {
    dict with res {}
    foreach {ya yb} [concat $low $high] {
        set ym [expr {($ya + $yb) / 2.0}]
        paint_box locali [expr {$x1 + 0.265}] [expr {$ym - 0.3}] [lindex $units 0] [expr {$ym + 0.3}]
        paint_box locali [lindex $units end] [expr {$ym - 0.3}] [expr {$x2 - 0.265}] [expr {$ym + 0.3}]
    }
}

# Bias, cascode bias and reference soft start ldo_bias

# Source or drain strip of a one-finger device (side -1 left, 1 right) brought out sideways to a via at the returned x
proc terminal {dev side} {
    set x [expr {[strip $dev [expr {$side > 0}]] + $side * 0.5}]
    paint_box metal1 [expr {$x - $side * 0.615}] [expr {[dict get $dev cy] - 0.2}] $x [expr {[dict get $dev cy] + 0.2}]
    via via1 $x [dict get $dev cy] 0.2
    return $x
}

proc draw_ldo_bias {} {
    # MP2 and MP2C are drawn as separate nf=1 devices so that MP1 can sit among them.
    set plan {
        tail_l 4 tail_w 2 switch_l 0.5 switch_w 1 inverter_w 0.5 clamp_w 4 replica_l 1 replica_w 2.5 input_l 2 input_w 2.5
        mirror_l 8 mirror_w 1 mirror_fingers 3 cascode_l 3 shift_l 83 shift_units 3 soft_l 100 soft_units 4 cap_side 25 cap_units 4
        rail 2.0 drop {via1 0.2}
    }
    dict with plan {}
    begin_cell ldo_bias

    # Soft-start and level-shift resistors on their side above the VSS rail, their rings carrying VSS on met1
    set soft [resistor sky130_fd_pr__res_high_po_0p35 soft 3.5 [expr {$rail - 0.3}] [list l $soft_l nx $soft_units m 1 viagl 100 viagr 100] rotate]
    set shift [resistor sky130_fd_pr__res_high_po_0p35 shift 6.0 [dict get $soft y2] [list l $shift_l nx $shift_units m 1 viagl 100 viagr 100] rotate]
    set shift_top [dict get $shift y2]
    foreach y [list [dict get $soft y2] $shift_top] hi {0.38 0.2} {
        paint_box metal1 [dict get $shift x1] [expr {$y - 0.38}] [dict get $shift x2] [expr {$y + $hi}]
    }
    set columns [list 2.4 1.2 [expr {[dict get $shift x2] + 0.6}] [expr {[dict get $shift x1] - 0.6}]]
    set ends {}
    foreach res [list $soft $shift] side {1 -1} {
        set last [expr {[dict get $res nx] - 1}]
        foreach unit [list 0 $last] side [chain $res 0 $last 1 $side metal1 0.3 1.9 0.125] {
            set x [lindex $columns [llength $ends]]
            lappend ends [set y [lindex [dict get $res units] $unit]]
            paint_box metal1 [expr {[dict get $res across] + $side * ([dict get $res head] + 0.3)}] [expr {$y - 0.125}] $x [expr {$y + 0.125}]
            via via1 $x $y 0.2
        }
    }

    # Tracks below and above the NMOS row, with the resistor ends dropped onto theirs
    set vss_y [expr {$shift_top - 0.09}]
    foreach {name offset} {csr_y 0.9 vref_y 1.7 vrefi_y 2.5 base 3.7} {set $name [expr {$shift_top + $offset}]}
    set ibias_y [expr {$base + $clamp_w + 1.2}]
    foreach {name offset} {nb_y 0.8 nc_y 1.6 en_y 2.4 enb_y 3.2} {set $name [expr {$ibias_y + $offset}]}
    set cascode_y [expr {$enb_y + 1.5}]
    set mirror_y [expr {$cascode_y + 4.0}]
    lassign [list [expr {$mirror_y - 1.55}] [expr {$mirror_y - 2.35}]] pb_y pm_y
    set vin_lo [expr {$mirror_y + $mirror_w / 2.0 + 0.7}]
    foreach x $columns y $ends to [list $vref_y $vrefi_y $csr_y $csr_y] {wire metal2 0.4 $x $y $x $to 0 $drop}

    # PMOS mirror row and cascodes
    # MP1 sits between the first and second MP2 fingers, with a dummy at each end.
    set order [list dummy MP2_0 MP1]
    for {set i 1} {$i < $mirror_fingers} {incr i} {lappend order MP2_$i}
    set x 36.0
    foreach name [lappend order dummy_end] {
        set m [mos sky130_fd_pr__pfet_01v8_lvt $name $x $mirror_y [list l $mirror_l w $mirror_w nf 1 guard 0] centre]
        if {[string match dummy* $name]} {
            via via1 $x [expr {[dict get $m top] + 0.34}] 0.2
            lappend vin_points $x [expr {[dict get $m top] + 0.34}] [terminal $m -1] $mirror_y [terminal $m 1] $mirror_y
        } else {
            lappend vin_points [terminal $m -1] $mirror_y
            set drain [terminal $m 1]
            paint_box metal1 [expr {$x - 0.2}] $pb_y [expr {$x + 0.2}] [expr {$mirror_y - $mirror_w / 2.0 - 0.3}]
            set xc [expr {$x + ($mirror_l + $cascode_l) / 2.0 + 1.29}]
            set c [mos sky130_fd_pr__pfet_01v8_lvt ${name}C $xc $cascode_y [list l $cascode_l w $mirror_w nf 1 guard 0] centre]
            terminal $c -1
            paint_box metal2 [expr {$drain - 0.2}] $cascode_y [expr {$drain + 0.2}] $mirror_y
            via via1 $xc [expr {[dict get $c top] + 0.34}] 0.2
            wire metal2 0.4 $xc [expr {[dict get $c top] + 0.34}] $xc $pb_y 0 $drop
            lappend pb_points $x $xc
            set out [terminal $c 1]
            if {$name eq "MP1"} {
                wire metal2 0.4 $out $cascode_y $out $pb_y 0 $drop
                set pb_free [expr {($left_out + $drain) / 2.0}]
            } else {
                via via1 $drain $pm_y 0.2
                lappend pm2 $drain
                wire metal2 0.4 $out $cascode_y $out $nc_y 0 $drop
                lappend nc_points $out
            }
            set left_out $out
        }
        set x [expr {$x + ($mirror_l + 2.5)}]
    }
    wire metal1 0.4 [lindex $pm2 0] $pm_y [lindex $pm2 end] $pm_y 0.2

    # Mirror-off and EN inverter PMOS at the end of the row
    set x [expr {$x - ($mirror_l + 2.5) + $mirror_l / 2.0 + 3.5}]
    set en_right [expr {$x + 4.5}]
    foreach name {MS4 MIP} to [list $pb_y $enb_y] {
        set m [mos sky130_fd_pr__pfet_01v8 $name $x $mirror_y [list l $switch_l w $switch_w nf 1 guard 0] centre]
        lappend vin_points [terminal $m -1] $mirror_y
        lappend drains [set drain [terminal $m 1]]
        wire metal2 0.4 $drain $mirror_y $drain $to 0 $drop
        via via1 $x [expr {[dict get $m bottom] - 0.34}] 0.2
        wire metal2 0.4 $x [expr {[dict get $m bottom] - 0.34}] $x $en_y 0 $drop
        set x [expr {$x + 4.5}]
    }
    set pmos_right [expr {[dict get $m cx] + $switch_l / 2.0 + 0.72}]

    # NMOS row on one diffusion baseline: source, drain, gate side and gate track of each device
    # MN0 and MN1 sit between two dummies, drawn exactly alike. MR1's drain climbs to PB between two cascodes,
    # so MR1 is placed from that gap.
    set rows [list MS3 8.0 $switch_l $clamp_w VSS $vrefi_y 1 $enb_y  MIN 12.0 $switch_l $inverter_w VSS $enb_y 1 $en_y \
        MS2 16.0 $switch_l $switch_w VSS $nc_y 1 $enb_y  MS1 20.0 $switch_l $switch_w VSS $nb_y 1 $enb_y \
        MNP 24.0 $switch_l $switch_w $nb_y $ibias_y 1 $en_y]
    set x 30.0
    foreach {name drain side gate} [list MN_dummy VSS -1 VSS MN0 $ibias_y 1 $ibias_y MN1 $csr_y 1 $nb_y MN_dummy_end VSS -1 VSS] {
        lappend rows $name $x $tail_l $tail_w VSS $drain $side $gate
        set x [expr {$x + $tail_l + 2.0}]
    }
    set x [expr {$pb_free - $input_l / 2.0 - 0.645}]
    lappend rows MR1 $x $input_l $input_w $csr_y $pb_y -1 $vref_y MR3 [expr {$x + 9.0}] $replica_l $replica_w $csr_y $nc_y 1 $nc_y
    foreach {name x l w source drain side gate} $rows {
        set y [expr {$base + $w / 2.0}]
        set m [mos sky130_fd_pr__nfet_01v8 $name $x $y [list l $l w $w nf 1 guard 0] centre]
        set gate_y [expr {$side > 0 ? [dict get $m top] + 0.34 : [dict get $m bottom] - 0.34}]
        set left($name) [terminal $m -1]
        set right($name) [terminal $m 1]
        set gate_x($name) $x
        via via1 $x $gate_y 0.2
        foreach xt [list $left($name) $right($name) $x] yt [list $y $y $gate_y] to [list $source $drain $gate] {
            if {$to eq "VSS"} {lappend vss_points $xt $yt} else {wire metal2 0.4 $xt $yt $xt $to 0 $drop}
        }
    }

    # Signal tracks, each reaching the left edge for its port, and VSS drops onto the level-shift ring
    foreach {y x1 x2} [list $vrefi_y 0.2 $right(MS3) $vref_y 0.2 $gate_x(MR1) $csr_y [lindex $columns 3] $left(MR1) \
            $csr_y $left(MR3) [lindex $columns 2] $ibias_y 0.2 $right(MN0) $nb_y 0.2 $gate_x(MN1) \
            $nc_y 0.2 [tcl::mathfunc::max {*}$nc_points $right(MS2) $right(MR3)] $en_y 0.2 $en_right \
            $enb_y 0.2 [lindex $drains 1] $pb_y [lindex $pb_points 0] [lindex $drains 0]] {wire metal1 0.4 $x1 $y $x2 $y 0.2}
    foreach {x y} $vss_points {wire metal2 0.4 $x $y $x $vss_y 0 $drop}

    # Soft-start capacitors over the whole cell, bottom plates (met3) to VSS and top plates (met4) to VREFI
    lassign [place sky130_fd_pr__cap_mim_m3_1 soft_cap 3.0 0 [list w $cap_side l $cap_side nx 1 ny $cap_units] rotate] cap_x1 - cap_x2 cap_y2
    set strap_y [expr {$cap_y2 - 0.2 - $cap_side / 2.0}]
    paint_box metal4 0.5 [expr {$strap_y - 0.4}] [expr {$cap_x1 + 0.5}] [expr {$strap_y + 0.4}]
    paint_box metal3 0.7 [expr {$strap_y - 1.5}] 1.7 [expr {$strap_y + 0.5}]
    via via3 1.2 $strap_y
    wire metal2 0.5 1.2 $vrefi_y 1.2 [expr {$strap_y - 0.75}]
    via via2 1.2 [expr {$strap_y - 1.0}] 0.25
    for {set i 0} {$i < $cap_units} {incr i} {
        set x [expr {$cap_x1 + 0.8 + $cap_side / 2.0 + $i * ($cap_side + 1.6)}]
        paint_box metal2 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] 1.6
        paint_box via2 [expr {$x - 0.2}] 0.6 [expr {$x + 0.2}] 1.0
        paint_box via1 [expr {$x - 0.13}] 1.22 [expr {$x + 0.13}] 1.48
    }

    # Well, tap, VIN rail and ports
    paint_box nwell 30.5 [expr {$cascode_y - $mirror_w / 2.0 - 0.8}] [expr {$pmos_right + 0.6}] [expr {$vin_lo + $rail}]
    foreach layer {nsubdiff li nsubdiffcont viali} inset {0 0.05 0.15 0.15} {
        paint_box $layer [expr {31.0 + $inset}] [expr {$vin_lo + 0.9}] [expr {$pmos_right - $inset}] [expr {$vin_lo + 1.07}]
    }
    foreach {x y} $vin_points {wire metal2 0.4 $x $y $x [expr {$vin_lo + 0.3}] 0 $drop}
    set width [expr {max($cap_x2, [dict get $soft x2]) + 0.5}]
    port_label VIN metal1 0 $vin_lo $width [expr {$vin_lo + $rail}] 1
    port_label VSS metal1 0 0 $width $rail 2
    foreach name {IBIAS EN VREF VREFI NB NC ENB} index {3 4 5 6 7 8 9} {
        set y [set [string tolower $name]_y]
        port_label $name metal1 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}] $index
    }
    return $ports
}

# Error amplifier ldo_ea

proc draw_ldo_ea {} {
    # Input pair Md1/Md2 in halves, cascodes Md3/Md4, loads Md5/Md6 and boost sinks Mx1/Mx2 in four fingers
    # each, tail Mt, degeneration Rs1/Rs2 in two segments each, the unit arrays of Cc and C_EAO, and rails
    set plan {
        pair_w 10 pair_l 2  cascode_w 30 cascode_l 1  load_w 14 load_l 5.6  sink_w 60 sink_l 12
        tail_w 6 tail_l 4 tail_nf 3  degen_l 42  cc_w 30 cc_l 19.3 cc_units 2  ce_w 30 ce_l 30 ce_columns 3 ce_rows 3
        nfet sky130_fd_pr__nfet_01v8  rail 3.0  bus 0.5
    }
    dict with plan {}
    begin_cell ldo_ea

    # Capacitor arrays, tail and sinks, and the heights of the rows and buses above them
    # Each MIM must clear the other's bottom plate by 1.34 um (capm.11). Bottom guard rings sit on the VSS rail,
    # so their met1 merges with it. A device with gate contacts on one side has a well box w + 1.79 tall.
    lassign [place sky130_fd_pr__cap_mim_m3_1 ce 0.5 2.4 [list w $ce_w l $ce_l nx $ce_columns ny $ce_rows]] ce_x1 ce_y1 ce_x2 ce_y2
    lassign [place sky130_fd_pr__cap_mim_m3_1 cc [expr {$ce_x2 + 1.2}] 2.4 [list w $cc_w l $cc_l nx 1 ny $cc_units]] cc_x1 - cc_x2 cc_y2
    set width [expr {$cc_x2 + 0.35}]
    set height [expr {$ce_y2 + 2.0}]
    set tail [mos $nfet tail 0.7 [expr {$rail - 0.35}] \
        [list w [expr {double($tail_w) / $tail_nf}] l $tail_l nf $tail_nf topc 0 botc 1 viagb 100]]
    set sink [mos $nfet sinks [expr {[dict get $tail x2] + 0.4}] [expr {$rail - 0.35}] \
        [list w [expr {$sink_w / 4.0}] l $sink_l nf 8 topc 0 botc 1 viagb 100]]
    set x0 [dict get $sink cx]
    set fb [expr {[dict get $sink y2] + 0.7 + $bus / 2.0}]
    set vrefi [expr {[dict get $sink y2] + 0.7 + 1.0 + $bus / 2.0}]
    set pair_y [expr {[dict get $sink y2] + 0.7 + 1.0 + 0.65}]
    set s1_y [expr {$pair_y + ($pair_w / 2.0 + 1.79) + 0.65}]
    foreach {name offset} {s1 0 s2 1.0 n2 2.0 n1 3.0} {set $name [expr {$s1_y + $offset + $bus / 2.0}]}

    # Input pair (dummy, Md1, Md2 in two fingers, Md1, dummy) and cascodes (Md3, Md4 in four fingers, Md3)
    set x [expr {$x0 - [mos_width $pair_l 2] / 2.0 - 2 * [mos_width $pair_l 1]}]
    foreach name {pair_dummy_left pair_a_left pair_b pair_a_right pair_dummy_right} nf {1 1 2 1 1} {
        set dev($name) [mos $nfet $name $x $pair_y [list w [expr {$pair_w / 2.0}] l $pair_l nf $nf topc 0 botc 1]]
        set x [dict get $dev($name) x2]
    }
    foreach name {pair_dummy_left pair_dummy_right} {tie_dummy $dev($name) 0}
    set x [expr {$x0 - [mos_width $cascode_l 4] / 2.0 - [mos_width $cascode_l 2]}]
    foreach name {cascode_a_left cascode_b cascode_a_right} nf {2 4 2} {
        set dev($name) [mos $nfet $name $x [expr {$s1_y + 3.0 + 0.65}] [list w [expr {$cascode_w / 4.0}] l $cascode_l nf $nf topc 1 botc 0]]
        set x [dict get $dev($name) x2]
    }

    # Loads (dummy, Md5 x2, Md6 x4, Md5 x2, dummy on one diffusion) and the n3 and EAO buses below them
    set n3 [expr {[dict get $dev(cascode_a_right) y2] + 0.65 + $bus / 2.0}]
    set eao_y [expr {[dict get $dev(cascode_a_right) y2] + 0.65 + 1.1}]
    set eao [expr {$eao_y + $bus / 2.0}]
    set load [mos sky130_fd_pr__pfet_01v8_lvt loads [expr {$x0 - [mos_width $load_l 10] / 2.0}] [expr {$eao_y + 0.65}] \
        [list w [expr {$load_w / 4.0}] l $load_l nf 10 topc 0 botc 1 viagt 100]]
    foreach j {0 9} {tie_dummy $load $j}

    # Degeneration resistors (dummy, Rs1, Rs2, Rs2, Rs1, dummy), joined at the top, Rs2 on met1 and Rs1 on met2
    set degen [resistor sky130_fd_pr__res_high_po_0p35 degen [expr {[strip $sink 1] - 1.0 - (5 * 0.83 + 0.35 + 1.66)}] \
        [expr {$s1_y + 3.0 + 0.65}] [list l [expr {$degen_l / 2.0}] nx 6]]
    tie_end_units $degen
    set column [dict get $degen units]
    lassign [dict get $degen high] ya yb
    paint_box metal1 [expr {[lindex $column 2] - 0.125}] [expr {$yb - 0.8}] [expr {[lindex $column 3] + 0.125}] [expr {$yb - 0.3}]
    set join_y [expr {$ya + 0.4}]
    foreach i {1 4} {via via1 [lindex $column $i] $join_y}

    # VSS rail, the NB gate bar of tail and sinks, and their sources down to VSS
    paint_box metal2 0 0 $width $rail
    for {set x 2.0} {$x < $width - 1.0} {set x [expr {$x + 6.0}]} {via via1 $x 1.5}
    lassign [gate_pad $sink 0] - - bar_y1 bar_y2
    paint_box metal1 0 $bar_y1 [expr {[strip $sink 8] - 0.165}] $bar_y2
    via via1 0.4 [expr {$bar_y1 + 0.115}]
    port_label NB metal2 0 [expr {$bar_y1 - 0.045}] 0.8 [expr {$bar_y1 + 1.2}] 5
    foreach {device strips} [list $tail {1 3} $sink {0 2 4 6 8}] {
        foreach k $strips {wire metal2 0.32 [strip $device $k] 1.0 [strip $device $k] [expr {[dict get $device bottom] + 0.3}] 0 via1}
    }

    # Pair gates: VREFI on the outer halves, FB on the inner pair
    foreach name {pair_a_left pair_a_right} {
        lassign [gate_pad $dev($name) 0] x1 x2 y1 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        wire metal1 0.32 $xm $y2 $xm $vrefi 0 via1
    }
    set vrefi_end [expr {$xm + 0.16}]
    lassign [gate_pad $dev(pair_b) 0] x1 x2 y1 y2
    paint_box metal1 $x1 $y1 [lindex [gate_pad $dev(pair_b) 1] 1] $y2
    set xm [dict get $dev(pair_b) cx]
    wire metal1 0.32 $xm $y2 $xm $fb 0 via1
    port_label VREFI metal2 0 [expr {$vrefi - $bus / 2.0}] 1.0 [expr {$vrefi + $bus / 2.0}] 3
    port_label FB metal2 0 [expr {$fb - $bus / 2.0}] 1.0 [expr {$fb + $bus / 2.0}] 4

    # Strips and resistor heads on met1 into the s1, s2, n1 and n2 buses
    # Each Md1 drain lands 0.29 um from an Md3 source, too close for a via of its own.
    foreach k {0 2} {lappend risers [strip $tail $k] [dict get $tail top] $s1 0.23}
    foreach k {1 3 5 7} to [list $n1 $n2 $n2 $n1] {lappend risers [strip $sink $k] [dict get $sink top] $to 0.23}
    foreach {name k to} [list pair_a_left 0 $s1 pair_b 0 $s2 pair_b 1 $n2 pair_b 2 $s2 pair_a_right 1 $s1] {
        lappend risers [strip $dev($name) $k] [expr {[dict get $dev($name) top] - 0.1}] $to 0.23
    }
    foreach {name k to} [list cascode_a_left 0 $n1 cascode_a_left 2 $n1 cascode_b 0 $n2 cascode_b 2 $n2 \
            cascode_b 4 $n2 cascode_a_right 0 $n1 cascode_a_right 2 $n1] {
        lappend risers [strip $dev($name) $k] [expr {[dict get $dev($name) bottom] + 0.1}] $to 0.23
    }
    foreach i {1 2 3 4} to [list $s1 $s1 $s2 $s1] {lappend risers [lindex $column $i] [expr {[lindex [dict get $degen low] 0] + 0.2}] $to 0.25}
    foreach {x y to thickness} $risers {wire metal1 $thickness $x $y $x $to 0 via1}
    foreach name {pair_a_left pair_a_right} k {1 0} cascode {cascode_a_left cascode_a_right} j {2 0} {
        set x [strip $dev($name) $k]
        wire metal1 0.23 $x [expr {[dict get $dev($name) top] - 0.1}] $x $n1
        paint_box metal1 $x [expr {$n1 - 0.16}] [strip $dev($cascode) $j] [expr {$n1 + 0.16}]
    }

    # Buses on met2 (the cascode sources n1 and n2 labelled as ports on theirs), and the NC gate bar of the cascodes
    set cc_stub [expr {($cc_x1 + $cc_x2) / 2.0 - 0.73}]
    foreach {x1 x2 y} [list [strip $tail 0] [lindex $column 2] $s1  [strip $sink 1] [expr {$cc_stub - 0.55}] $n1 \
            [strip $sink 3] [strip $sink 5] $n2  [expr {[lindex $column 4] - 0.16}] [strip $dev(pair_a_right) 1] $s1 \
            [expr {[lindex $column 3] - 0.16}] [strip $dev(pair_b) 2] $s2  0 $vrefi_end $vrefi  0 $xm $fb \
            [lindex $column 1] [lindex $column 4] $join_y] {wire metal2 $bus $x1 $y $x2 $y}
    foreach {name x y index} [list n1 [strip $sink 1] $n1 9 n2 [strip $sink 3] $n2 10] {
        port_label $name metal2 $x [expr {$y - $bus / 2.0}] [expr {$x + 1.0}] [expr {$y + $bus / 2.0}] $index
    }
    lassign [gate_pad $dev(cascode_a_left) 0] x1 x2 y1 y2
    paint_box metal1 0 $y1 [lindex [gate_pad $dev(cascode_a_right) 1] 1] $y2
    paint_box metal1 0 $y1 [expr {[dict get $dev(cascode_a_left) x1] + 0.265 - 0.6}] [expr {$y1 + $bus}]
    port_label NC metal1 0 $y1 1.0 [expr {$y1 + $bus}] 6

    # Cascode drains up and load drains down to n3 and EAO, and load sources up to VIN
    # The n3 drains also drop a via onto a tab under the load gate bar (diode).
    foreach {name k to} [list cascode_a_left 1 $n3 cascode_b 1 $eao cascode_b 3 $eao cascode_a_right 1 $n3] {
        lappend drains [strip $dev($name) $k] [expr {[dict get $dev($name) top] - 0.3}] $to
    }
    foreach k {2 4 6 8} to [list $n3 $eao $eao $n3] {lappend drains [strip $load $k] [expr {[dict get $load bottom] + 0.3}] $to}
    foreach {x y to} $drains {
        via via1 $x $y
        wire metal2 0.32 $x $y $x $to 0 via1
    }
    lassign [gate_pad $load 1] x1 x2 y1 y2
    paint_box metal1 $x1 $y1 [lindex [gate_pad $load 8] 1] $y2
    foreach x [list [strip $load 2] [strip $load 8]] {
        paint_box metal1 [expr {$x - 0.16}] [expr {$y1 - 0.2 - 0.16}] [expr {$x + 0.16}] $y2
        via via1 $x [expr {$y1 - 0.2}]
    }
    wire metal1 $bus [strip $load 2] $n3 [strip $load 8] $n3
    foreach k {0 1 3 5 7 9 10} {
        set x [strip $load $k]
        wire metal1 0.23 $x [expr {[dict get $load top] - 0.1}] $x [dict get $load ring_top]
        if {$k in {1 5 9}} {wire metal1 3.0 $x [expr {[dict get $load ring_top] - 0.1}] $x [expr {$height - 1.0}]}
    }

    # EAO out to the right edge and up to the C_EAO top plates, which are joined above the array and the bottom plates below it
    set eao_x [expr {$ce_x2 + 2.2}]
    set eao_port [expr {$eao + 3.0}]
    wire metal1 $bus [strip $load 4] $eao [expr {$eao_x + 0.16}] $eao
    via via1 $eao_x $eao
    wire metal2 $bus $eao_x [expr {$eao - 0.16}] $eao_x [expr {$eao_port + 0.3}]
    wire metal2 0.6 [expr {$eao_x - 0.25}] $eao_port $width $eao_port
    via via2 [expr {$eao_x + 0.6}] $eao_port
    paint_box metal3 [expr {$eao_x + 0.3}] [expr {$eao_port - 0.3}] [expr {$eao_x + 1.8}] [expr {$eao_port + 1.4}]
    via via3 [expr {$eao_x + 1.3}] [expr {$eao_port + 1.0}]
    wire metal4 1.2 [expr {$eao_x + 1.3}] [expr {$eao_port + 0.6}] [expr {$eao_x + 1.3}] [expr {$ce_y2 + 1.8}]
    port_label EAO metal2 [expr {$width - 1.0}] [expr {$eao_port - 0.3}] $width [expr {$eao_port + 0.3}] 8
    for {set i 0} {$i < $ce_columns} {incr i} {
        set stub [expr {($ce_x1 + $ce_x2) / 2.0 + ($i - ($ce_columns - 1) / 2.0) * ($ce_w + 3.06) - 0.73}]
        wire metal4 0.52 $stub [expr {$ce_y2 - 0.5}] $stub [expr {$ce_y2 + 1.8}]
        wire metal4 0.52 [expr {$stub + $ce_w / 2.0 + 1.4}] 0.6 [expr {$stub + $ce_w / 2.0 + 1.4}] [expr {$ce_y1 + 0.5}]
        lappend stubs $stub
    }
    paint_box metal4 [expr {[lindex $stubs 0] - 0.26}] [expr {$ce_y2 + 0.6}] [expr {$eao_x + 1.9}] [expr {$ce_y2 + 1.8}]
    paint_box metal4 $ce_x1 0.6 $ce_x2 1.8
    for {set x 8.0} {$x < $ce_x2 - 2.0} {set x [expr {$x + 24.0}]} {
        paint_box metal3 [expr {$x - 0.3}] 0.6 [expr {$x + 1.1}] 1.8
        via via3 $x 1.2
        via via2 [expr {$x + 0.8}] 1.2
    }

    # Cc: top plate to n1, bottom plate to VOUT
    # The landing islands on met3 keep 1.2 um clear of the bottom plate (capm.2b).
    set island [expr {$cc_y2 + 1.0}]
    set cc_top [expr {$island + 0.95}]
    set cc_low [expr {$island + 0.35}]
    foreach stub [list $cc_stub [expr {$cc_x2 - 0.26}]] thickness {0.6 0.52} left {1.2 1.0} right {0.6 0.3} drop {0.8 0.7} {
        wire metal4 $thickness $stub [expr {$cc_y2 - 0.5}] $stub [expr {$cc_top + 0.3}]
        paint_box metal3 [expr {$stub - $left}] $island [expr {$stub + $right}] [expr {$cc_top + 0.3}]
        via via3 $stub $cc_top
        via via2 [expr {$stub - $drop}] $cc_low
    }
    wire metal2 $bus [expr {$cc_stub - 0.8}] $n1 [expr {$cc_stub - 0.8}] $cc_low
    port_label VOUT metal2 [expr {$stub - 1.0}] [expr {$cc_low - 0.3}] $width [expr {$cc_low + 0.3}] 7
    port_label VIN metal1 0 [expr {$height - $rail}] $width $height 1
    port_label VSS metal1 0 0 $width $rail 2
    return $ports
}

# Pass-gate driver ldo_drv

proc draw_ldo_drv {} {
    # Mb1, Mb2, Mhp and Mhe, Rpg in an even number of segments so that both its ends are at the top, and rails
    set plan {driver_w 3 driver_l 1.5  diode_w 2 diode_l 0.5  pg_hold_w 1 pg_hold_l 0.5  eao_hold_w 1 eao_hold_l 0.5
        rpg_l 220 rpg_segments 10  rail 3.0 bus 0.5}
    dict with plan {}
    begin_cell ldo_drv

    # Devices: NMOS row (Mhe, Mb1), rows of ENB, EN and PG, PMOS row (Mhp, Mb2), and Rpg in series with a dummy at each end
    set eao_hold [mos sky130_fd_pr__nfet_01v8 eao_hold 1.2 [expr {$rail - 0.35}] [list w $eao_hold_w l $eao_hold_l nf 1 topc 1 botc 0 viagl 100]]
    set driver [mos sky130_fd_pr__nfet_01v8 driver [expr {[dict get $eao_hold x2] + 0.3}] [expr {$rail - 0.35}] \
        [list w $driver_w l $driver_l nf 1 topc 0 botc 1 viagb 100]]
    set enb_y [on_grid [expr {[dict get $driver y2] + 0.8}]]
    set en_y [expr {$enb_y + 1.0}]
    set pg_y [expr {$en_y + 0.9}]
    set pg_hold [mos sky130_fd_pr__pfet_01v8 pg_hold 3.0 [expr {$pg_y + 0.5}] [list w $pg_hold_w l $pg_hold_l nf 1 topc 0 botc 1 viagt 100]]
    set diode [mos sky130_fd_pr__pfet_01v8 diode [dict get $pg_hold x2] [expr {$pg_y + 0.5}] [list w $diode_w l $diode_l nf 1 topc 0 botc 1 viagt 100]]
    set rpg [resistor sky130_fd_pr__res_high_po_1p41 rpg [expr {[dict get $diode x2] + 1.0}] [expr {$rail - 0.35}] \
        [list l [expr {double($rpg_l) / $rpg_segments}] nx [expr {$rpg_segments + 2}] viagb 100]]
    tie_end_units $rpg
    chain $rpg 1 $rpg_segments 1 -1 metal1 0.525 1.63 0
    set column [dict get $rpg units]
    set width [expr {[dict get $rpg x2] + 0.3}]
    set height [expr {[dict get $rpg y2] + 0.4 + $rail}]
    paint_box metal2 0 0 $width $rail
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 4.0}]} {via via1 $x 1.0}

    # EAO bar from the Mhe drain to the Mb1 gate, sources to VSS, ENB and EN rails, and hold gate stubs across both
    lassign [gate_pad $driver 0] x1 x2 y1 y2
    set drain_x [strip $eao_hold 1]
    paint_box metal1 [expr {$drain_x - 0.115}] $y1 $x2 $y2
    wire metal1 0.23 $drain_x $y1 $drain_x [expr {[dict get $eao_hold bottom] + 0.1}]
    set eao_y [expr {$y1 + 0.115}]
    wire metal2 $bus 0 $eao_y [expr {($drain_x + $x1) / 2.0}] $eao_y 0 via1
    port_label EAO metal2 0 [expr {$eao_y - $bus / 2.0}] 0.8 [expr {$eao_y + 1.2}] 3
    wire metal1 0.23 [strip $eao_hold 0] [expr {$rail - 0.5}] [strip $eao_hold 0] [expr {[dict get $eao_hold bottom] + 0.1}]
    wire metal2 0.32 [strip $driver 0] [expr {$rail - 0.5}] [strip $driver 0] [expr {[dict get $driver bottom] + 0.3}] 0 via1
    foreach {name y index} [list ENB $enb_y 6 EN $en_y 5] {
        wire metal2 $bus 0 $y $width $y
        port_label $name metal2 0 [expr {$y - $bus / 2.0}] 1.0 [expr {$y + $bus / 2.0}] $index
    }
    lassign [gate_pad $eao_hold 0] x1 x2 y1 y2
    set mhe_x [on_grid [expr {($x1 + $x2) / 2.0}]]
    wire metal1 0.32 $mhe_x $y1 $mhe_x [expr {$en_y + $bus / 2.0}]
    lassign [gate_pad $pg_hold 0] x1 x2 y1 y2
    set mhp_x [on_grid [expr {($x1 + $x2) / 2.0}]]
    wire metal1 0.32 $mhp_x [expr {$enb_y - $bus / 2.0}] $mhp_x $y2

    # Each hold gate reaches its rail through one via
    paint_box via1 [expr {$mhe_x - 0.13}] [expr {$enb_y - 0.13}] [expr {$mhe_x + 0.13}] [expr {$enb_y + 0.13}] ;# Mhe gate on ENB
    paint_box via1 [expr {$mhp_x - 0.13}] [expr {$en_y - 0.13}] [expr {$mhp_x + 0.13}] [expr {$en_y + 0.13}] ;# Mhp gate on EN

    # PG from the Mb1 drain to the Mb2 gate, the hold and diode drains and Rpg
    lassign [gate_pad $diode 0] x1 x2 y1 y2
    set riser_x [strip $driver 1]
    wire metal1 0.23 $riser_x [expr {[dict get $driver top] - 0.1}] $riser_x $y2
    paint_box metal1 $riser_x $y1 $x2 $y2
    via via1 $riser_x $pg_y
    lassign [dict get $rpg high] ya yb
    set rpg_y [expr {($ya + $yb) / 2.0}]
    foreach dev [list $pg_hold $diode] {via via1 [strip $dev 1] [expr {[dict get $dev bottom] + 0.3}]}
    wire metal2 0.32 [strip $pg_hold 1] $pg_y [strip $pg_hold 1] [expr {[dict get $pg_hold bottom] + 0.3}]
    wire metal2 0.32 [strip $diode 1] $pg_y [strip $diode 1] $rpg_y
    wire metal2 $bus [strip $pg_hold 1] $pg_y [strip $diode 1] $pg_y
    wire metal2 $bus [strip $diode 1] $rpg_y $width $rpg_y
    via via1 [lindex $column 1] $rpg_y

    # VIN to the PMOS sources and the far end of Rpg
    foreach dev [list $pg_hold $diode] {
        wire metal1 0.23 [strip $dev 0] [expr {[dict get $dev top] - 0.1}] [strip $dev 0] [dict get $dev ring_top]
        wire metal1 0.5 [strip $dev 0] [dict get $dev ring_top] [strip $dev 0] [expr {$height - 1.0}]
    }
    wire metal1 1.31 [lindex $column $rpg_segments] $ya [lindex $column $rpg_segments] [expr {$height - 1.0}]
    port_label VIN metal1 0 [expr {$height - $rail}] $width $height 1
    port_label VSS metal1 0 0 $width $rail 2
    port_label PG metal2 [expr {$width - 1.0}] [expr {$rpg_y - $bus / 2.0}] $width [expr {$rpg_y + $bus / 2.0}] 4
    return $ports
}

# Pass cell ldo_pass: pass device MP, well clamp MC, well resistor R1 and well capacitor C1

# Tap ring of 0.4 um sides whose outer edge is the given box
# The contact strips stop short of the corners so that no cut array is L-shaped.
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set yi1 [expr {$y1 + 0.4}]
    set yi2 [expr {$y2 - 0.4}]
    set side [list [expr {$yi1 + 0.2}] [expr {$yi2 - 0.2}]]
    foreach {a b c d} [list $x1 $y1 $x2 $yi1  $x1 $yi2 $x2 $y2  $x1 $y1 [expr {$x1 + 0.4}] $y2  [expr {$x2 - 0.4}] $y1 $x2 $y2] \
            span [list [list [expr {$y1 + 0.115}] [expr {$yi1 - 0.115}]] [list [expr {$yi2 + 0.115}] [expr {$y2 - 0.115}]] $side $side] {
        paint_box $diffusion,li $a $b $c $d
        paint_box $contact [expr {$a + 0.115}] [lindex $span 0] [expr {$c - 0.115}] [lindex $span 1]
    }
}

proc draw_ldo_pass {} {
    # MP as 9 columns of 40 fingers, MC, R1 in segments, C1 as a 2 x 2 array, and the floor plan
    set plan {
        mp_w 5 mp_l 0.18 mp_columns 9 mp_fingers 40  mc_w 5 mc_l 0.15 mc_fingers 40  r1_length 250 r1_segments 10  c1_size 30
        cell_width 66.0 vss_top 3.0 vout_bottom 3.5 column_pitch 6.4 array_x 3.5 array_y 8.3
    }
    dict with plan {}
    set half [expr {$mp_w / 2.0}]
    snap internal
    begin_cell ldo_pass

    # The generator draws the 2 x 2 MIM array about its centre, with metal3 c1_size + 2.46 um to either side and
    # metal4 stubs c1_size + 1.6 um above and below. The stubs reach down to the VOUT rail.
    set mim_x [expr {$cell_width / 2.0}]
    set mim_reach [expr {$c1_size + 2.46}]
    set mim_stub [expr {$c1_size + 1.6}]
    set mim_y [expr {$vout_bottom + $mim_stub}]
    set bar_y1 [expr {$mim_y + $mim_stub + 0.5}]
    set bar_y2 [expr {$bar_y1 + 0.8}]
    set vin_bottom [expr {$bar_y2 + 0.5}]
    set cell_height [expr {$vin_bottom + 6.0}]

    # Pass device columns in the NW well and its tap ring, then the substrate ring on VSS and the rails
    # Fingers this short get their poly contacts at alternate ends.
    for {set k 0} {$k < $mp_columns} {incr k} {
        set mp($k) [mos sky130_fd_pr__pfet_01v8 mp$k [expr {$array_x + $k * $column_pitch}] $array_y [list w $mp_w l $mp_l nf $mp_fingers guard 0] clockwise]
        lappend centres [dict get $mp($k) cx]
    }
    set array_right [dict get $mp([expr {$mp_columns - 1}]) x2]
    set array_top [dict get $mp(0) y2]
    lassign [list [expr {$array_x - 1.3}] [expr {$array_right + 1.2}] [expr {$array_top + 1.05}]] ring_x1 ring_x2 ring_y2
    paint_box nwell [expr {$ring_x1 - 0.2}] [expr {$array_y - 2.7}] [expr {$ring_x2 + 0.2}] [expr {$ring_y2 + 0.2}]
    tap_ring nsubdiff nsubdiffcont $ring_x1 [expr {$array_y - 2.5}] $ring_x2 $ring_y2
    paint_box metal1 $ring_x1 [expr {$array_y + 2.7}] [expr {$ring_x1 + 0.4}] $ring_y2
    paint_box mcon [expr {$ring_x1 + 0.115}] [expr {$array_y + 2.9}] [expr {$ring_x1 + 0.285}] [expr {$ring_y2 - 0.6}]
    paint_box metal1 $ring_x1 [expr {$ring_y2 - 0.4}] $ring_x2 $ring_y2
    paint_box mcon [expr {$ring_x1 + 0.6}] [expr {$ring_y2 - 0.285}] [expr {$ring_x2 - 0.2}] [expr {$ring_y2 - 0.115}]
    set sub_y2 [expr {$ring_y2 + 1.2}]
    tap_ring psubdiff psubdiffcont [expr {$ring_x1 - 1.4}] 1.3 [expr {$ring_x2 + 1.2}] $sub_y2
    paint_box mcon [expr {$ring_x1 - 0.8}] 1.415 [expr {$ring_x2 + 0.6}] 1.585
    paint_box metal1,metal2 0 0 $cell_width $vss_top
    paint_box metal1,metal2 0 $vin_bottom $cell_width $cell_height
    foreach y [list 0.3 2.2 [expr {$vin_bottom + 0.5}] [expr {$cell_height - 1.0}]] {paint_box via1 0.3 $y [expr {$cell_width - 0.3}] [expr {$y + 0.5}]}
    set vout_top [expr {$array_y + 0.2}]
    paint_box metal2 0 $vout_bottom $cell_width $vout_top

    # Source and drain bands on metal2
    # Each column has its sources on one half and its drains on the other, mirrored from column to column, so
    # that neighbouring halves of one net share a band. Sources rise into the VIN plate and drains fall onto VOUT.
    set plate_y [expr {$array_top + 0.25}]
    paint_box metal2 [expr {$array_x - 0.3}] $plate_y $cell_width $vin_bottom
    for {set band 0} {$band <= $mp_columns} {incr band} {
        set left [expr {$band == 0 ? $array_x - 0.3 : [lindex $centres [expr {$band - 1}]] + 0.15}]
        set right [expr {$band == $mp_columns ? $array_right + 0.3 : [lindex $centres $band] - 0.15}]
        paint_box metal2 $left [expr {$band % 2 ? $vout_bottom : $array_y + 0.5}] $right [expr {$band % 2 ? $array_top - 0.05 : $plate_y}]
    }

    # Via1 rows (odd stripes are sources, even stripes drains), and gate straps on both sides of every column down to the PG bus
    lassign [list [expr {$array_y - 1.4}] [expr {$array_y - 0.8}]] pg_y1 pg_y2
    set pad_top [expr {[strip $mp(0) [expr {$mp_fingers - 1}]] + 0.385}]
    foreach k [array names mp] {
        set cx [dict get $mp($k) cx]
        for {set stripe 0} {$stripe <= $mp_fingers} {incr stripe} {
            set y [strip $mp($k) $stripe]
            set s [expr {($stripe + $k) % 2 ? -1 : 1}]
            paint_box via1 [expr {$cx + $s * 0.3}] [expr {$y - 0.13}] [expr {$cx + $s * ($half - 0.05)}] [expr {$y + 0.13}]
        }
        foreach s {-1 1} {
            paint_box metal1 [expr {$cx + $s * ($half + 0.205)}] $pg_y1 [expr {$cx + $s * ($half + 0.435)}] $pad_top
            paint_box li [expr {$cx + $s * ($half + 0.235)}] [expr {[strip $mp(0) 0] + 0.095}] [expr {$cx + $s * ($half + 0.405)}] $pad_top
        }
    }
    paint_box metal1 0 $pg_y1 [expr {[lindex $centres end] + $half + 0.435}] $pg_y2

    # NW well clamp MC in its own well on VIN, its gate EN on li around the row, sources up to VIN and drains down
    # to the NW bar. It is hvt so that it does not clip NW when the overshoot lifts NW above VIN.
    set mc_x 4.0
    set mc_y [expr {$sub_y2 + 1.8}]
    set mc [mos sky130_fd_pr__pfet_01v8_hvt mc $mc_x $mc_y [list w $mc_w l $mc_l nf $mc_fingers guard 0 viagate 0]]
    dict with mc {}
    paint_box nwell [expr {$mc_x - 1.6}] [expr {$mc_y - 1.2}] [expr {$x2 + 1.6}] [expr {$y2 + 1.0}]
    tap_ring nsubdiff nsubdiffcont [expr {$mc_x - 1.2}] [expr {$mc_y - 1.0}] [expr {$x2 + 1.2}] [expr {$y2 + 0.8}]
    paint_box mcon $mc_x [expr {$y2 + 0.515}] $x2 [expr {$y2 + 0.685}]
    paint_box metal1 [expr {$mc_x - 1.2}] [expr {$y2 + 0.4}] [expr {$x2 + 1.2}] [expr {$y2 + 0.8}]
    paint_box via1 $mc_x [expr {$y2 + 0.45}] $x2 [expr {$y2 + 0.75}]
    set gate_right [expr {[strip $mc [expr {$mc_fingers - 1}]] + 0.405}]
    paint_box li [expr {$mc_x - 0.35}] [expr {$bottom - 0.405}] $gate_right [expr {$bottom - 0.235}]
    paint_box li [expr {$mc_x - 0.35}] [expr {$top + 0.235}] $gate_right [expr {$top + 0.405}]
    paint_box li [expr {$mc_x - 0.35}] [expr {$bottom - 0.405}] [expr {$mc_x - 0.1}] [expr {$top + 0.405}]
    set en_y [expr {$mc_y + 3.0}]
    paint_box mcon [expr {$mc_x - 0.31}] [expr {$en_y - 0.085}] [expr {$mc_x - 0.14}] [expr {$en_y + 0.085}]
    lassign [list [expr {$sub_y2 + 0.5}] [expr {$sub_y2 + 1.2}]] nw_bar_y1 nw_bar_y2
    for {set stripe 0} {$stripe <= $mc_fingers} {incr stripe} {
        set x [strip $mc $stripe]
        if {$stripe % 2 == 1} {
            paint_box via1 [expr {$x - 0.13}] [expr {$bottom + 0.1}] [expr {$x + 0.13}] [expr {$top - 0.1}]
        } else {
            paint_box metal1 [expr {$x - 0.115}] [expr {$nw_bar_y2 - 0.2}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        }
    }

    # R1 as straight segments in series, joined on li at alternate ends, and the NW bar under MC and R1
    # The ends of R1 run down on li to the bar, because mcon must not sit on the poly contact.
    set r1 [resistor sky130_fd_pr__res_high_po_0p35 r1 27.0 $mc_y [list l [expr {double($r1_length) / $r1_segments}] guard 0 nx $r1_segments step 1.5]]
    chain $r1 0 [expr {$r1_segments - 1}] 1 1 li 1.16 1.76 0.175
    set mcon_y [expr {($nw_bar_y1 + $nw_bar_y2) / 2.0}]
    foreach x [list [lindex [dict get $r1 units] 0] [lindex [dict get $r1 units] end]] {
        paint_box li [expr {$x - 0.175}] $nw_bar_y1 [expr {$x + 0.175}] [expr {$mc_y + 1.0}]
        paint_box mcon [expr {$x - 0.085}] [expr {$mcon_y - 0.085}] [expr {$x + 0.085}] [expr {$mcon_y + 0.085}]
    }
    paint_box metal1 [expr {$x - 0.175}] $nw_bar_y1 [expr {$x + 0.175}] $nw_bar_y2
    paint_box via1 [expr {$x - 0.175}] [expr {$nw_bar_y1 + 0.05}] [expr {$x + 0.175}] [expr {$nw_bar_y2 - 0.05}]
    paint_box metal1 0.5 $nw_bar_y1 [expr {[dict get $r1 x1] + 0.35}] $nw_bar_y2
    paint_box via1 0.6 [expr {$nw_bar_y1 + 0.1}] [expr {$ring_x1 + 0.4}] [expr {$nw_bar_y2 - 0.1}]

    # Well tap strap: this via alone joins the NW tap ring to the NW line.
    paint_box via1 2.2 18.0 2.6 20.0

    # C1 over the array, bottom plates on VOUT, top plates on NW
    # The generator leaves the two columns of top plates apart. Their metal4 stubs are carried up past the ends
    # of the bottom-plate straps (metal4 on VOUT) and joined by one bar, which drops to the NW line at the left edge.
    place sky130_fd_pr__cap_mim_m3_1 c1 [expr {$mim_x - $mim_reach}] [expr {$mim_y - $mim_stub}] [list w $c1_size l $c1_size nx 2 ny 2]
    paint_box metal3 [expr {$mim_x - $mim_reach}] $vout_bottom [expr {$mim_x + $mim_reach}] [expr {$mim_y + $c1_size + 1.0}]
    paint_box via2 [expr {$mim_x - $mim_reach + 0.46}] [expr {$vout_bottom + 0.15}] [expr {$mim_x + $mim_reach - 0.46}] [expr {$vout_bottom + 0.45}]
    foreach centre [list [expr {-$c1_size / 2.0 - 2.26}] [expr {$c1_size / 2.0 + 0.8}]] {
        paint_box metal4 [expr {$mim_x + $centre - 0.26}] [expr {$mim_y + $mim_stub - 0.1}] [expr {$mim_x + $centre + 0.26}] $bar_y2
    }
    paint_box metal4 0.2 $bar_y1 [expr {$mim_x + $c1_size / 2.0 + 1.06}] $bar_y2
    paint_box metal3 0.2 [expr {$bar_y1 + 0.1}] 2.6 $bar_y2
    paint_box via2 0.3 [expr {$bar_y1 + 0.2}] 1.2 [expr {$bar_y2 - 0.1}]
    paint_box via3 1.5 [expr {$bar_y1 + 0.2}] 2.5 [expr {$bar_y2 - 0.1}]

    # Ports, and the VIN plate above the array, where the top cell also takes VIN
    port_label VIN metal2 0 $vin_bottom $cell_width $cell_height 1
    dict set ports VIN_plate [list [expr {$array_x - 0.3}] $plate_y $cell_width $vin_bottom]
    port_label VSS metal2 0 0 $cell_width $vss_top 2
    port_label PG metal1 0 $pg_y1 1.0 $pg_y2 3
    port_label VOUT metal2 0 $vout_bottom $cell_width $vout_top 4
    port_label EN metal1 0 [expr {$en_y - 0.25}] [expr {$mc_x - 0.08}] [expr {$en_y + 0.25}] 5
    port_label NW metal2 0 [expr {$vout_top + 0.5}] [expr {$ring_x1 + 0.6}] [expr {$vin_bottom - 0.5}] 6
    return $ports
}

# Feedback divider ldo_fb

proc draw_ldo_fb {} {
    set plan {length 52.5 units 14 above 5 rail 2.0}
    dict with plan {}
    begin_cell ldo_fb

    # Resistor array
    # Columns run dummy, a0, b0, a1, b1 ... and a dummy again, and node j (counted from the VSNS end) lies on
    # the lower heads when units - j is even.
    set columns [expr {2 * $units + 2}]
    set array [resistor sky130_fd_pr__res_high_po_1p41 array 0 [expr {$rail - 0.3}] [list l $length nx $columns m 1 viagb 100 viagt 100]]
    set xs [dict get $array units]
    for {set j 0} {$j <= $units} {incr j} {lappend side [expr {($units - $j) % 2 == 0 ? -1 : 1}]}

    # Series straps on met2, string a outside and b inside
    # Node j joins units j-1 and j of a string, so node 0 (VSNS) is a stub.
    foreach column {1 2} lo {1.4 0.2} {
        for {set j 0} {$j < $units} {incr j} {
            set s [lindex $side $j]
            set x [lindex $xs [expr {$column + 2 * $j}]]
            set previous [lindex $xs [expr {$column + 2 * max($j - 1, 0)}]]
            paint_box metal2 {*}[head_band $array $s $lo [expr {$lo + 0.6}] [expr {$previous - 0.3}] [expr {$x + 0.3}]]
            foreach xv [list $previous $x] {
                paint_box via1 {*}[head_band $array $s [expr {$lo + 0.17}] [expr {$lo + 0.43}] [expr {$xv - 0.13}] [expr {$xv + 0.13}]]
            }
        }
    }

    # Heads tied to the guard ring: both dummies, and the VSS end of each string
    foreach column [list 0 [expr {$columns - 1}] [expr {2 * $units - 1}] [expr {2 * $units}]] {
        set x [lindex $xs $column]
        foreach s [expr {$column in [list 0 [expr {$columns - 1}]] ? {-1 1} : [lindex $side $units]}] {
            paint_box metal1 {*}[head_band $array $s 1.0 2.7 [expr {$x - 0.655}] [expr {$x + 0.655}]]
        }
    }

    # VSNS and FB nodes, brought to port pads above the array
    # A node on the lower heads climbs over the array on met3.
    set padlo [expr {[dict get $array y2] + 0.2}]
    set padhi [expr {$padlo + 1.2}]
    set fb_x [lindex $xs [expr {2 * $above + 1}]]
    foreach {name index s x1 x2} [list VSNS 1 [lindex $side 0] [expr {[lindex $xs 1] - 0.3}] [expr {[lindex $xs 2] + 0.3}] \
            FB 2 [lindex $side $above] [expr {$fb_x - 0.3}] [expr {$fb_x + 0.3}]] {
        lassign [head_band $array $s 0.2 2.0 $x1 $x2] - y1 - y2
        paint_box metal2 $x1 $y1 $x2 $y2
        set xm [expr {($x1 + $x2) / 2.0}]
        if {$s > 0} {
            paint_box metal2 $x1 $y1 $x2 $padlo
        } else {
            paint_box metal3 [expr {$xm - 0.5}] [expr {$y1 + 0.2}] [expr {$xm + 0.5}] [expr {$padhi - 0.1}]
            paint_box via2 [expr {$xm - 0.2}] [expr {$y1 + 0.4}] [expr {$xm + 0.2}] [expr {$y1 + 0.8}]
            paint_box via2 [expr {$xm - 0.2}] [expr {$padlo + 0.3}] [expr {$xm + 0.2}] [expr {$padlo + 0.7}]
        }
        port_label $name metal2 [expr {min($x1, $xm - 0.6)}] $padlo [expr {max($x2, $xm + 0.6)}] $padhi $index
    }
    port_label VSS metal1 [dict get $array x1] 0 [dict get $array x2] $rail 3
    return $ports
}

# Top cell ldo

# Place a drawn leaf, turned upsidedown or sideways in its box if asked, and return its port rectangles in
# the top cell, with its box under the key box
proc leaf {leaves cell id x y {turn {}}} {
    lassign [set box [place $cell $id $x $y {} $turn]] left bottom right top
    set ports [dict map {name rect} [dict get $leaves $cell] {
        lassign $rect x1 y1 x2 y2
        switch $turn {
            upsidedown {list [expr {$left + $x1}] [expr {$top - $y2}] [expr {$left + $x2}] [expr {$top - $y1}]}
            sideways {list [expr {$right - $x2}] [expr {$bottom + $y1}] [expr {$right - $x1}] [expr {$bottom + $y2}]}
            default {list [expr {$left + $x1}] [expr {$bottom + $y1}] [expr {$left + $x2}] [expr {$bottom + $y2}]}
        }
    }]
    return [dict set ports box $box]
}

# Centre of a port along x or y, on the 5 nm grid
proc pin {ports name axis} {
    lassign [dict get $ports $name] x1 y1 x2 y2
    return [on_grid [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]]
}

# Wires 0.4 um wide through a list of points, with a via stack at the last one if asked
proc route {layer points {stack {}}} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {wire $layer 0.4 $x1 $y1 $x2 $y2 0.2}
    if {$stack ne ""} {via [lindex $stack 0] $x2 $y2 {*}[lrange $stack 1 end]}
}

proc net_label {name layer x y} {wire $layer 0.4 $x $y $x $y 0.2; label $name c $layer}

proc draw_ldo {leaves} {
    set channel 6.0
    set rail 3.0
    set v1 {via1 0.25 0.2}
    begin_cell ldo

    # Floor plan and tracks
    # The amplifier sits on the ground rail with the bias cell and the driver upside down on top of it, so the
    # three VIN rails meet in one. The pass cell stands on the ground rail at the right and the divider above it.
    # Tracks run in columns in the left channel, drops beside the bias cell, lanes beside the driver and rows
    # above the divider.
    set ea [leaf $leaves ldo_ea xea $channel 0]
    lassign [dict get $ea box] - - ea_right ea_top
    set bias [leaf $leaves ldo_bias xbias $channel [expr {$ea_top + 0.5}] upsidedown]
    lassign [dict get $bias box] - bias_y bias_right bias_top
    set drv [leaf $leaves ldo_drv xdrv [expr {$bias_right + 3.2}] $ea_top upsidedown]
    lassign [dict get $drv box] drv_x - drv_right drv_top
    set pass [leaf $leaves ldo_pass xpass [expr {$drv_right + 5.4}] 0]
    lassign [dict get $pass box] pass_x - pass_right pass_top
    set fb [leaf $leaves ldo_fb xfb [expr {$pass_right - [lindex [dict get $leaves ldo_fb VSS] 2]}] [expr {$pass_top + 1.0}] sideways]
    lassign [dict get $fb box] fb_x fb_y - fb_top
    set right [expr {$pass_right + 5.0}]
    foreach {name x} {VSS 0.25 NB 1.2 FB 2.0 VREFI 2.8 NC 3.6 ENB 4.4 EN 5.2} {set column($name) $x}
    foreach {name offset} {EN 0.6 ENB 1.4 EAO 2.2} {set drop($name) [expr {$bias_right + $offset}]}
    foreach {name offset} {PG 0.8 EAO 1.6 EN 2.4 VSS 3.9} {set lane($name) [expr {$drv_right + $offset}]}
    foreach {name offset} {EAO 0.6 FB 1.4 EN 2.1} {set top($name) [expr {$fb_top + $offset}]}
    set top(ENB) [expr {$bias_top + 1.9}]

    # Ground
    # The bias cell, the driver and the divider have their ground rails well above the floor. The bias cell
    # reaches it through a metal2 riser at the left edge, the other two through one beside the pass cell.
    paint_box metal1 0 0 $channel $rail
    foreach {x1 x2 x3} [list $ea_right $pass_x [expr {$pass_x - 0.3}] $pass_right $right [expr {$right - 1.0}]] {
        paint_box metal1,metal2 $x1 0 $x2 $rail
        paint_box via1 [expr {$x1 + 0.3}] 0.3 $x3 [expr {$rail - 0.3}]
    }
    paint_box metal2 0 0 0.5 $bias_top
    paint_box via1 0.05 0.3 0.45 [expr {$rail - 0.3}]
    set y [lindex [dict get $bias VSS] 1]
    paint_box metal1 0 $y [expr {$channel + 0.5}] $bias_top
    paint_box via1 0.05 [expr {$y + 0.3}] 0.45 [expr {$bias_top - 0.3}]
    paint_box metal2 [expr {$lane(VSS) - 0.75}] 0 [expr {$lane(VSS) + 0.75}] $drv_top
    foreach {x1 y1 x2 y2} [list [expr {$drv_right - 0.6}] [lindex [dict get $drv VSS] 1] [expr {$lane(VSS) + 0.75}] $drv_top \
            [expr {$lane(VSS) - 0.75}] $fb_y [expr {$fb_x + 0.6}] [lindex [dict get $fb VSS] 3]] {
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box via1 [expr {$lane(VSS) - 0.6}] [expr {$y1 + 0.3}] [expr {$lane(VSS) + 0.6}] [expr {$y2 - 0.3}]
    }

    # Supply from the amplifier rail to the bias cell and the pass cell
    # The two rails are kept apart and joined at the ends only, because as one 5 um rail they would need
    # 0.28 um to the bias cell's own metal1.
    foreach x [list $channel [expr {$bias_right - 2.0}]] {paint_box metal1 $x [expr {$ea_top - 1.0}] [expr {$x + 2.0}] [expr {$bias_y + 1.0}]}
    set vin_y1 [lindex [dict get $pass VIN] 1]
    paint_box metal1 [expr {$ea_right - 0.5}] [expr {$ea_top - $rail}] [expr {$ea_right + 9.0}] $ea_top
    paint_box metal1 [expr {$ea_right + 1.2}] $vin_y1 [expr {$ea_right + 9.0}] $ea_top
    paint_box metal1 [expr {$ea_right + 1.2}] $vin_y1 [expr {$pass_x + 1.0}] $pass_top

    # VOUT exit and VIN entry beside the pass cell
    # The C1 bottom plate on metal3 carries VOUT over the whole pass cell, so the exit takes it on metal3 as
    # well as from the 5 um metal2 rail.
    set vout_bottom [lindex [dict get $pass VOUT] 1]
    set vin_bottom [lindex [dict get $pass VIN_plate] 1]
    set vout_top [expr {$vin_bottom - 1.4}]
    paint_box metal3 [expr {$pass_right - 1.0}] $vout_bottom $right $vout_top
    paint_box via2 [expr {$pass_right + 0.3}] [expr {$vout_bottom + 0.3}] [expr {$right - 1.0}] [expr {$vout_top - 0.3}]
    foreach {y1 y2} [list $vout_bottom $vout_top $vin_bottom $pass_top] {
        paint_box metal1,metal2 $pass_right $y1 $right $y2
        paint_box via1 [expr {$pass_right + 0.3}] [expr {$y1 + 0.3}] [expr {$right - 1.0}] [expr {$y2 - 0.3}]
    }

    # VOUT to the bottom of Cc, EAO from the amplifier to the driver, and PG from the driver to the pass cell
    foreach {name cut} {VOUT via2 EAO via1} {
        set y [pin $ea $name y]
        paint_box metal2 [expr {$ea_right - 0.5}] [expr {$y - 0.3}] [expr {$ea_right + 0.5}] [expr {$y + 0.3}]
        via $cut [expr {$ea_right + 0.3}] $y 0.25 0.2
    }
    set y [pin $ea VOUT y]
    paint_box metal3 [expr {$ea_right + 0.05}] [expr {$y - 0.5}] [expr {$pass_x + 1.5}] [expr {$y + 0.5}]
    set y [pin $ea EAO y]
    route metal1 [list [expr {$ea_right + 0.3}] $y $lane(EAO) $y] $v1
    route metal2 [list $lane(EAO) $y $lane(EAO) $top(EAO) $drop(EAO) $top(EAO) $drop(EAO) [pin $drv EAO y] [pin $drv EAO x] [pin $drv EAO y]]
    net_label EAO metal2 $lane(EAO) [expr {$y + 10.0}]
    set y [pin $pass PG y]
    route metal2 [list [pin $drv PG x] [pin $drv PG y] $lane(PG) [pin $drv PG y] $lane(PG) $y] $v1
    route metal1 [list $lane(PG) $y [pin $pass PG x] $y]
    net_label PG metal2 $lane(PG) [expr {$y + 10.0}]

    # Bias outputs down the left channel to the amplifier
    foreach name {VREFI NB NC} layer {metal2 metal2 metal1} {
        set x $column($name)
        set y [pin $ea $name y]
        route metal1 [list [pin $bias $name x] [pin $bias $name y] $x [pin $bias $name y]] $v1
        route metal2 [list $x [pin $bias $name y] $x $y] [expr {$layer eq "metal1" ? $v1 : ""}]
        route $layer [list $x $y [pin $ea $name x] $y]
        net_label $name metal2 $x [expr {$y + 5.0}]
    }

    # ENB over the bias cell to the driver
    set x $column(ENB)
    set y [pin $bias ENB y]
    route metal1 [list [pin $bias ENB x] $y $x $y] $v1
    route metal2 [list $x $y $x $top(ENB)] $v1
    route metal1 [list $x $top(ENB) $drop(ENB) $top(ENB)] $v1
    route metal2 [list $drop(ENB) $top(ENB) $drop(ENB) [pin $drv ENB y] [pin $drv ENB x] [pin $drv ENB y]]
    net_label ENB metal2 $x [expr {$y + 5.0}]

    # EN along the top edge to the driver and the pass cell, and VSNS from the divider to the right edge
    set x $column(EN)
    set y [pin $pass EN y]
    via via1 $x [pin $bias EN y] 0.25 0.2
    route metal2 [list $x [pin $bias EN y] $x $top(EN) $lane(EN) $top(EN) $lane(EN) $y] $v1
    route metal2 [list $drop(EN) $top(EN) $drop(EN) [pin $drv EN y] [pin $drv EN x] [pin $drv EN y]]
    route metal1 [list $lane(EN) $y [pin $pass EN x] $y]
    set x [pin $fb VSNS x]
    set vsns_y [expr {$fb_top + 0.6}]
    paint_box metal2 [expr {$x - 1.2}] [expr {$fb_top - 0.4}] [expr {$x + 1.2}] [expr {$vsns_y + 0.4}]
    paint_box metal2 $x [expr {$vsns_y - 0.4}] $right [expr {$vsns_y + 0.4}]

    # FB from the divider along the top edge and down the left channel
    set x [pin $fb FB x]
    set y [pin $ea FB y]
    paint_box metal2 [expr {$x - 0.4}] [expr {$fb_top - 0.4}] [expr {$x + 0.4}] [expr {$top(FB) + 0.25}]
    via via1 $x $top(FB) 0.25 0.2
    route metal1 [list $x $top(FB) $column(FB) $top(FB)] $v1
    route metal2 [list $column(FB) $top(FB) $column(FB) $y [pin $ea FB x] $y]
    net_label FB metal2 $column(FB) [expr {$y + 5.0}]

    # Ports, and a label on NW, which exists only inside the pass cell
    net_label NW metal2 [pin $pass NW x] [pin $pass NW y]
    set edge [expr {$right - 0.7}]
    port_label VIN metal2 $edge $vin_bottom $right $pass_top 1
    port_label VSS metal2 $edge 0 $right $rail 2
    port_label VOUT metal2 $edge $vout_bottom $right $vout_top 3
    port_label VSNS metal2 $edge [expr {$vsns_y - 0.4}] $right [expr {$vsns_y + 0.4}] 4
    foreach {name index} {VREF 5 IBIAS 6 EN 7} {
        set y [pin $bias $name y]
        port_label $name metal1 0 [expr {$y - 0.2}] [expr {$channel + 0.5}] [expr {$y + 0.2}] $index
    }
    write_out ldo {VIN inout power  VSS inout ground  VOUT output power  VSNS input signal  VREF input signal
        IBIAS input signal  EN input signal}
}

draw_ldo [dict create ldo_bias [draw_ldo_bias] ldo_ea [draw_ldo_ea] ldo_drv [draw_ldo_drv] ldo_pass [draw_ldo_pass] ldo_fb [draw_ldo_fb]]
quit -noprompt
