# obeldo layout: the leaf cells and the top cell ldo

proc paint_box {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

proc place_device {type name x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    units microns
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc port_label {name layer x1 y1 x2 y2 index} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Bias, cascode bias and reference soft start ldo_bias

# Local wiring helpers

proc bias_via {x y} {
    paint_box metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_track {y x1 x2} {
    paint_box metal1 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# Met2 from a terminal at (x, y) to a met1 track at height to
proc bias_drop {x y to} {
    paint_box metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $to
    bias_via $x $to
}

proc bias_place_turned {type name x y params} {
    place_device $type $name $x $y $params
    select cell $name
    rotate 90
    move to [format %.3fum $x] [format %.3fum $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# The kit draws a MOS with guard 0 symmetric about its center
proc bias_place_mos {type name cx cy params} {
    lassign [place_device $type $name 0 0 $params] x1 y1 x2 y2
    select cell $name
    move to [format %.3fum [expr {$cx - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
    return [list $cx $cy [dict get $params l] [dict get $params w]]
}

# Source or drain contact (side -1 left, 1 right), brought out sideways to a via
proc bias_terminal {device side} {
    lassign $device cx cy l w
    set x [expr {$cx + $side * ($l / 2.0 + 0.645)}]
    paint_box metal1 [expr {$cx + $side * ($l / 2.0 + 0.03)}] [expr {$cy - 0.2}] $x [expr {$cy + 0.2}]
    bias_via $x $cy
    return $x
}

# Gate contact strip (side 1 top, -1 bottom) with a via at its middle
proc bias_gate {device side} {
    lassign $device cx cy l w
    set y [expr {$cy + $side * ($w / 2.0 + 0.34)}]
    bias_via $cx $y
    return $y
}

# Series straps and end exits of a turned res_high_po array
proc bias_chain {bbox units length first_side exits} {
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set head [expr {$length / 2.0 - 0.08}]
    set pitch 0.83
    for {set j 1} {$j < $units} {incr j} {
        set s [expr {$j % 2 ? -$first_side : $first_side}]
        set ya [expr {$yc + ($j - 1 - ($units - 1) / 2.0) * $pitch - 0.125}]
        set yb [expr {$yc + ($j - ($units - 1) / 2.0) * $pitch + 0.125}]
        paint_box metal1 [expr {$xc + $s * ($head + 0.3)}] $ya [expr {$xc + $s * ($head + 1.9)}] $yb
    }
    set ends {}
    foreach unit [list 0 [expr {$units - 1}]] node [list 0 $units] column $exits {
        set s [expr {$node % 2 ? -$first_side : $first_side}]
        set y [expr {$yc + ($unit - ($units - 1) / 2.0) * $pitch}]
        paint_box metal1 [expr {$xc + $s * ($head + 0.3)}] [expr {$y - 0.125}] $column [expr {$y + 0.125}]
        bias_via $column $y
        lappend ends $y
    }
    return $ends
}

proc draw_ldo_bias {} {
    set tail_l 4
    set tail_w 2
    set switch_l 0.5
    set switch_w 1
    set inverter_w 0.5
    set clamp_w 4
    set replica_l 1
    set replica_w 2.5
    set input_l 2
    set input_w 2.5
    set mirror_l 8
    set mirror_w 1
    # MP2 and MP2C are drawn as separate nf=1 devices so that MP1 can sit among them
    set mirror_fingers 3
    set cascode_l 3
    set shift_l 83
    set shift_units 3
    set soft_l 100
    set soft_units 4
    set cap_side 25
    set cap_units 4

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set rail 2.0

    load ldo_bias
    units microns

    # Soft-start and level-shift resistors
    # Both arrays lie on their side above the VSS rail, and their rings
    # carry VSS on met1 along the long edges.
    set soft [bias_place_turned sky130_fd_pr__res_high_po_0p35 soft 3.5 [expr {$rail - 0.3}] \
        [list l $soft_l nx $soft_units m 1 viagl 100 viagr 100]]
    set soft_top [lindex $soft 3]
    set shift_x 6.0
    set shift [bias_place_turned sky130_fd_pr__res_high_po_0p35 shift $shift_x $soft_top \
        [list l $shift_l nx $shift_units m 1 viagl 100 viagr 100]]
    lassign $shift shift_x1 - shift_x2 shift_top
    paint_box metal1 $shift_x1 [expr {$soft_top - 0.38}] $shift_x2 [expr {$soft_top + 0.38}]

    set vrefi_x 1.2
    set vref_x 2.4
    set csr_x [expr {$shift_x1 - 0.6}]
    set xr_x [expr {$shift_x2 + 0.6}]
    lassign [bias_chain $soft $soft_units $soft_l -1 [list $vref_x $vrefi_x]] vref_end vrefi_end
    lassign [bias_chain $shift $shift_units $shift_l 1 [list $xr_x $csr_x]] xr_end csr_end

    # Tracks below and above the NMOS row
    set vss_y [expr {$shift_top - 0.09}]
    paint_box metal1 $shift_x1 [expr {$shift_top - 0.38}] $shift_x2 [expr {$shift_top + 0.2}]
    set csr_y [expr {$shift_top + 0.9}]
    set vref_y [expr {$shift_top + 1.7}]
    set vrefi_y [expr {$shift_top + 2.5}]
    set base [expr {$shift_top + 3.7}]
    set ibias_y [expr {$base + $clamp_w + 1.2}]
    set nb_y [expr {$ibias_y + 0.8}]
    set nc_y [expr {$ibias_y + 1.6}]
    set en_y [expr {$ibias_y + 2.4}]
    set enb_y [expr {$ibias_y + 3.2}]
    set cascode_y [expr {$enb_y + 1.5}]
    set mirror_y [expr {$cascode_y + 4.0}]
    set pb_y [expr {$mirror_y - 1.55}]
    set pm_y [expr {$mirror_y - 2.35}]
    set vin_lo [expr {$mirror_y + $mirror_w / 2.0 + 0.7}]
    set vin_hi [expr {$vin_lo + $rail}]

    # PMOS mirror row and cascodes
    # MP1 sits between the first and second MP2 fingers, with a dummy at each end.
    set order [list dummy MP2_0 MP1]
    for {set i 1} {$i < $mirror_fingers} {incr i} {
        lappend order MP2_$i
    }
    lappend order dummy_end
    set pitch [expr {$mirror_l + 2.5}]
    set cascode_offset [expr {($mirror_l + $cascode_l) / 2.0 + 1.29}]
    set x 36.0
    set mirror_params [list l $mirror_l w $mirror_w nf 1 guard 0]
    set cascode_params [list l $cascode_l w $mirror_w nf 1 guard 0]
    set pm2 {}
    set pb_points {}
    set nc_points {}
    set vin_points {}
    foreach name $order {
        set m [bias_place_mos $plvt $name $x $mirror_y $mirror_params]
        if {[string match dummy* $name]} {
            lappend vin_points [list $x [bias_gate $m 1]]
            foreach side {-1 1} {
                lappend vin_points [list [bias_terminal $m $side] $mirror_y]
            }
        } else {
            lappend vin_points [list [bias_terminal $m -1] $mirror_y]
            set drain [bias_terminal $m 1]
            paint_box metal1 [expr {$x - 0.2}] $pb_y [expr {$x + 0.2}] [expr {$mirror_y - $mirror_w / 2.0 - 0.3}]
            lappend pb_points $x
            set c [bias_place_mos $plvt ${name}C [expr {$x + $cascode_offset}] $cascode_y $cascode_params]
            bias_terminal $c -1
            paint_box metal2 [expr {$drain - 0.2}] $cascode_y [expr {$drain + 0.2}] $mirror_y
            bias_drop [expr {$x + $cascode_offset}] [bias_gate $c 1] $pb_y
            lappend pb_points [expr {$x + $cascode_offset}]
            set out [bias_terminal $c 1]
            if {$name eq "MP1"} {
                bias_drop $out $cascode_y $pb_y
                set left_out [expr {$x - $pitch + $cascode_offset + $cascode_l / 2.0 + 0.645}]
                set pb_free [expr {($left_out + $drain) / 2.0}]
            } else {
                bias_via $drain $pm_y
                lappend pm2 $drain
                bias_drop $out $cascode_y $nc_y
                lappend nc_points $out
            }
        }
        set x [expr {$x + $pitch}]
    }
    bias_track $pm_y [lindex $pm2 0] [lindex $pm2 end]

    # Mirror-off and EN inverter PMOS
    set x [expr {$x - $pitch + $mirror_l / 2.0 + 3.5}]
    set switch_params [list l $switch_l w $switch_w nf 1 guard 0]
    set ms4 [bias_place_mos $pfet MS4 $x $mirror_y $switch_params]
    lappend vin_points [list [bias_terminal $ms4 -1] $mirror_y]
    set ms4_drain [bias_terminal $ms4 1]
    bias_drop $ms4_drain $mirror_y $pb_y
    bias_drop $x [bias_gate $ms4 -1] $en_y
    set en_right $x
    set x [expr {$x + 4.5}]
    set mip [bias_place_mos $pfet MIP $x $mirror_y $switch_params]
    lappend vin_points [list [bias_terminal $mip -1] $mirror_y]
    bias_drop [bias_terminal $mip 1] $mirror_y $enb_y
    bias_drop $x [bias_gate $mip -1] $en_y
    set enb_right [expr {$x + $switch_l / 2.0 + 0.645}]
    set pmos_right [expr {$x + $switch_l / 2.0 + 0.72}]
    bias_track $pb_y [lindex $pb_points 0] $ms4_drain

    # NMOS row, all sitting on one diffusion baseline
    set vss_points {}
    set x 8.0
    set ms3 [bias_place_mos $nfet MS3 $x [expr {$base + $clamp_w / 2.0}] [list l $switch_l w $clamp_w nf 1 guard 0]]
    bias_drop [bias_terminal $ms3 1] [lindex $ms3 1] $vrefi_y
    lappend vss_points [list [bias_terminal $ms3 -1] [lindex $ms3 1]]
    bias_drop $x [bias_gate $ms3 1] $enb_y
    set ms3_drain [expr {$x + $switch_l / 2.0 + 0.645}]

    set x 12.0
    set min [bias_place_mos $nfet MIN $x [expr {$base + $inverter_w / 2.0}] [list l $switch_l w $inverter_w nf 1 guard 0]]
    lappend vss_points [list [bias_terminal $min -1] [lindex $min 1]]
    bias_drop [bias_terminal $min 1] [lindex $min 1] $enb_y
    bias_drop $x [bias_gate $min 1] $en_y

    set switch_y [expr {$base + $switch_w / 2.0}]
    set x 16.0
    set ms2 [bias_place_mos $nfet MS2 $x $switch_y $switch_params]
    lappend vss_points [list [bias_terminal $ms2 -1] $switch_y]
    bias_drop [bias_terminal $ms2 1] $switch_y $nc_y
    bias_drop $x [bias_gate $ms2 1] $enb_y
    lappend nc_points [expr {$x + $switch_l / 2.0 + 0.645}]

    set x 20.0
    set ms1 [bias_place_mos $nfet MS1 $x $switch_y $switch_params]
    lappend vss_points [list [bias_terminal $ms1 -1] $switch_y]
    bias_drop [bias_terminal $ms1 1] $switch_y $nb_y
    bias_drop $x [bias_gate $ms1 1] $enb_y

    set x 24.0
    set mnp [bias_place_mos $nfet MNP $x $switch_y $switch_params]
    bias_drop [bias_terminal $mnp -1] $switch_y $nb_y
    bias_drop [bias_terminal $mnp 1] $switch_y $ibias_y
    bias_drop $x [bias_gate $mnp 1] $en_y

    # MN0 and MN1 between two dummies, drawn exactly alike
    set tail_y [expr {$base + $tail_w / 2.0}]
    set tail_params [list l $tail_l w $tail_w nf 1 guard 0]
    set x 30.0
    foreach name {MN_dummy MN0 MN1 MN_dummy_end} {
        set m [bias_place_mos $nfet $name $x $tail_y $tail_params]
        lappend vss_points [list [bias_terminal $m -1] $tail_y]
        set drain [bias_terminal $m 1]
        switch $name {
            MN0 {
                bias_drop $drain $tail_y $ibias_y
                bias_drop $x [bias_gate $m 1] $ibias_y
                set ibias_right $drain
            }
            MN1 {
                bias_drop $drain $tail_y $csr_y
                bias_drop $x [bias_gate $m 1] $nb_y
                set nb_right $x
            }
            default {
                lappend vss_points [list $drain $tail_y] [list $x [bias_gate $m -1]]
            }
        }
        set x [expr {$x + $tail_l + 2.0}]
    }

    # Replica input device and diode
    # MR1's drain climbs to PB between two cascodes, so MR1 is placed from that gap.
    set x [expr {$pb_free - $input_l / 2.0 - 0.645}]
    set input_y [expr {$base + $input_w / 2.0}]
    set mr1 [bias_place_mos $nfet MR1 $x $input_y [list l $input_l w $input_w nf 1 guard 0]]
    set csr_right [bias_terminal $mr1 -1]
    bias_drop $csr_right $input_y $csr_y
    bias_drop [bias_terminal $mr1 1] $input_y $pb_y
    bias_drop $x [bias_gate $mr1 -1] $vref_y
    set vref_right $x

    set x [expr {$x + 9.0}]
    set replica_y [expr {$base + $replica_w / 2.0}]
    set mr3 [bias_place_mos $nfet MR3 $x $replica_y [list l $replica_l w $replica_w nf 1 guard 0]]
    set xr_left [bias_terminal $mr3 -1]
    bias_drop $xr_left $replica_y $csr_y
    set nc_out [bias_terminal $mr3 1]
    bias_drop $nc_out $replica_y $nc_y
    bias_drop $x [bias_gate $mr3 1] $nc_y
    lappend nc_points $nc_out

    # Resistor ends to their tracks
    paint_box metal2 [expr {$vrefi_x - 0.2}] $vrefi_end [expr {$vrefi_x + 0.2}] $vrefi_y
    bias_via $vrefi_x $vrefi_y
    bias_drop $vref_x $vref_end $vref_y
    bias_drop $csr_x $csr_end $csr_y
    bias_drop $xr_x $xr_end $csr_y

    # Signal tracks, each reaching the left edge for its port
    bias_track $vrefi_y 0.2 $ms3_drain
    bias_track $vref_y 0.2 $vref_right
    bias_track $csr_y $csr_x $csr_right
    bias_track $csr_y $xr_left $xr_x
    bias_track $ibias_y 0.2 $ibias_right
    bias_track $nb_y 0.2 $nb_right
    bias_track $nc_y 0.2 [tcl::mathfunc::max {*}$nc_points]
    bias_track $en_y 0.2 [expr {$en_right + 4.5}]
    bias_track $enb_y 0.2 $enb_right

    # VSS drops onto the ring of the level-shift array
    foreach point $vss_points {
        lassign $point px py
        bias_drop $px $py $vss_y
    }

    # Soft-start capacitors over the whole cell
    # Bottom plates (met3) go to VSS, and the top plate strap (met4) is taken
    # down at the left edge onto the VREFI column.
    set cap_x 3.0
    lassign [bias_place_turned sky130_fd_pr__cap_mim_m3_1 soft_cap $cap_x 0 \
        [list w $cap_side l $cap_side nx 1 ny $cap_units]] cap_x1 cap_y1 cap_x2 cap_y2
    set strap_y [expr {$cap_y2 - 0.2 - $cap_side / 2.0}]
    paint_box metal4 0.5 [expr {$strap_y - 0.4}] [expr {$cap_x1 + 0.5}] [expr {$strap_y + 0.4}]
    paint_box metal3 [expr {$vrefi_x - 0.5}] [expr {$strap_y - 1.5}] [expr {$vrefi_x + 0.5}] [expr {$strap_y + 0.5}]
    paint_box via3 [expr {$vrefi_x - 0.2}] [expr {$strap_y - 0.2}] [expr {$vrefi_x + 0.2}] [expr {$strap_y + 0.2}]
    set via_y [expr {$strap_y - 1.0}]
    paint_box metal2 [expr {$vrefi_x - 0.25}] $vrefi_y [expr {$vrefi_x + 0.25}] [expr {$via_y + 0.25}]
    paint_box via2 [expr {$vrefi_x - 0.2}] [expr {$via_y - 0.2}] [expr {$vrefi_x + 0.2}] [expr {$via_y + 0.2}]
    set cap_pitch [expr {$cap_side + 1.6}]
    for {set i 0} {$i < $cap_units} {incr i} {
        set px [expr {$cap_x1 + 0.8 + $cap_side / 2.0 + $i * $cap_pitch}]
        paint_box metal2 [expr {$px - 0.3}] 0.5 [expr {$px + 0.3}] 1.6
        paint_box via2 [expr {$px - 0.2}] 0.6 [expr {$px + 0.2}] 1.0
        paint_box via1 [expr {$px - 0.13}] 1.22 [expr {$px + 0.13}] 1.48
    }

    # Well, tap and VIN rail
    set width [expr {max($cap_x2, [lindex $soft 2]) + 0.5}]
    paint_box nwell 30.5 [expr {$cascode_y - $mirror_w / 2.0 - 0.8}] [expr {$pmos_right + 0.6}] $vin_hi
    set tap_y [expr {$vin_lo + 0.9}]
    paint_box nsubdiff 31.0 $tap_y $pmos_right [expr {$tap_y + 0.17}]
    paint_box li 31.05 $tap_y [expr {$pmos_right - 0.05}] [expr {$tap_y + 0.17}]
    paint_box nsubdiffcont 31.15 $tap_y [expr {$pmos_right - 0.15}] [expr {$tap_y + 0.17}]
    paint_box viali 31.15 $tap_y [expr {$pmos_right - 0.15}] [expr {$tap_y + 0.17}]
    foreach point $vin_points {
        lassign $point px py
        bias_drop $px $py [expr {$vin_lo + 0.3}]
    }

    # Ports
    port_label VIN metal1 0 $vin_lo $width $vin_hi 1
    port_label VSS metal1 0 0 $width $rail 2
    port_label IBIAS metal1 0 [expr {$ibias_y - 0.2}] 1.0 [expr {$ibias_y + 0.2}] 3
    port_label EN metal1 0 [expr {$en_y - 0.2}] 1.0 [expr {$en_y + 0.2}] 4
    port_label VREF metal1 0 [expr {$vref_y - 0.2}] 1.0 [expr {$vref_y + 0.2}] 5
    port_label VREFI metal1 0 [expr {$vrefi_y - 0.2}] 1.0 [expr {$vrefi_y + 0.2}] 6
    port_label NB metal1 0 [expr {$nb_y - 0.2}] 1.0 [expr {$nb_y + 0.2}] 7
    port_label NC metal1 0 [expr {$nc_y - 0.2}] 1.0 [expr {$nc_y + 0.2}] 8
    port_label ENB metal1 0 [expr {$enb_y - 0.2}] 1.0 [expr {$enb_y + 0.2}] 9

    select top cell
    file mkdir build/layout
    gds write build/layout/ldo_bias.gds
}

# Error amplifier ldo_ea, with the helpers that ldo_drv uses too

# Round to Magic's 5 nm grid, so that a via keeps its full size.
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Via with its landing pads, centred on x y
proc via_pad {via x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    switch $via {
        via1 {lassign {metal1 metal2 0.13 0.16} lower upper cut pad}
        via2 {lassign {metal2 metal3 0.2 0.3} lower upper cut pad}
        via3 {lassign {metal3 metal4 0.2 0.3} lower upper cut pad}
    }
    paint_box $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box $via [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc horizontal {layer x1 x2 y width} {
    paint_box $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vertical {layer x y1 y2 width} {
    paint_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Geometry of the kit's MOS generator
# Fingers sit l + 0.29 apart, the guard ring's centre line is 0.265 inside the
# well box, and on the side without gate contacts the diffusion ends 0.475 from
# the ring. Gate pads run from 0.165 past one strip to 0.165 short of the next.
proc mos_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29 + 1.38}]
}

proc strip_x {center l nf k} {
    return [expr {$center + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc mos_frame {bbox w contacts} {
    lassign $bbox x1 y1 x2 y2
    set ring_bottom [expr {$y1 + 0.265}]
    set ring_top [expr {$y2 - 0.265}]
    if {$contacts eq "bottom"} {
        set top [expr {$ring_top - 0.475}]
        set bottom [expr {$top - $w}]
    } else {
        set bottom [expr {$ring_bottom + 0.475}]
        set top [expr {$bottom + $w}]
    }
    return [dict create center [expr {($x1 + $x2) / 2.0}] bottom $bottom top $top \
        ring_bottom $ring_bottom ring_top $ring_top \
        ring_left [expr {$x1 + 0.265}] ring_right [expr {$x2 - 0.265}]]
}

# Gate pad of finger j, as x1 x2 y1 y2
proc gate_pad {frame l nf j contacts offset} {
    set center [dict get $frame center]
    set x1 [expr {[strip_x $center $l $nf $j] + 0.165}]
    set x2 [expr {[strip_x $center $l $nf [expr {$j + 1}]] - 0.165}]
    if {$contacts eq "bottom"} {
        set edge [dict get $frame bottom]
        return [list $x1 $x2 [expr {$edge - $offset - 0.23}] [expr {$edge - $offset}]]
    }
    set edge [dict get $frame top]
    return [list $x1 $x2 [expr {$edge + $offset}] [expr {$edge + $offset + 0.23}]]
}

# Shorted dummy finger: both strips and the gate tied to the guard ring in li
proc tie_dummy {frame l nf j contacts offset} {
    set center [dict get $frame center]
    set ym [expr {([dict get $frame bottom] + [dict get $frame top]) / 2.0}]
    foreach k [list $j [expr {$j + 1}]] {
        set x [strip_x $center $l $nf $k]
        if {$k == 0} {
            paint_box locali [dict get $frame ring_left] [expr {$ym - 0.4}] $x [expr {$ym + 0.4}]
        } elseif {$k == $nf} {
            paint_box locali $x [expr {$ym - 0.4}] [dict get $frame ring_right] [expr {$ym + 0.4}]
        }
    }
    lassign [gate_pad $frame $l $nf $j $contacts $offset] x1 x2 y1 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    if {$contacts eq "bottom"} {
        paint_box locali [expr {$xm - 0.3}] [dict get $frame ring_bottom] [expr {$xm + 0.3}] [expr {$y1 + 0.1}]
    } else {
        paint_box locali [expr {$xm - 0.3}] [expr {$y2 - 0.1}] [expr {$xm + 0.3}] [dict get $frame ring_top]
    }
}

proc draw_ldo_ea {} {
    # Input pair Md1/Md2, each split in two halves
    set pair_w 10
    set pair_l 2
    # Cascodes Md3/Md4, four fingers each
    set cascode_w 30
    set cascode_l 1
    # Loads Md5/Md6, four fingers each
    set load_w 14
    set load_l 5.6
    # Boost sinks Mx1/Mx2, four fingers each
    set sink_w 60
    set sink_l 12
    # Tail Mt
    set tail_w 6
    set tail_l 4
    set tail_nf 3
    # Degeneration Rs1/Rs2, each two series segments
    set degen_l 42
    # Cc and C_EAO unit arrays
    set cc_w 30
    set cc_l 19.3
    set cc_units 2
    set ce_w 30
    set ce_l 30
    set ce_columns 3
    set ce_rows 3

    set rail 3.0
    set bus 0.5
    set nfet_pad 0.16
    set pfet_pad 0.205
    # Bottom guard rings sit on the VSS rail, so their met1 merges with it.
    set row_y [expr {$rail - 0.35}]

    load ldo_ea
    units microns
    box values 0 0 0 0

    # Capacitor arrays
    set ce [place_device sky130_fd_pr__cap_mim_m3_1 ce 0.5 2.4 \
        [list w $ce_w l $ce_l nx $ce_columns ny $ce_rows]]
    lassign $ce ce_x1 ce_y1 ce_x2 ce_y2
    # Each MIM must clear the other's bottom plate by 1.34 um (capm.11).
    set cc [place_device sky130_fd_pr__cap_mim_m3_1 cc [expr {$ce_x2 + 1.2}] 2.4 \
        [list w $cc_w l $cc_l nx 1 ny $cc_units]]
    lassign $cc cc_x1 cc_y1 cc_x2 cc_y2
    set width [expr {$cc_x2 + 0.35}]
    set height [expr {$ce_y2 + 2.0}]

    # Tail and sinks
    set tail_finger [expr {double($tail_w) / $tail_nf}]
    set tail_box [place_device sky130_fd_pr__nfet_01v8 tail 0.7 $row_y \
        [list w $tail_finger l $tail_l nf $tail_nf topc 0 botc 1 viagb 100]]
    set tail [mos_frame $tail_box $tail_finger bottom]
    set tail_center [dict get $tail center]

    set sink_finger [expr {$sink_w / 4.0}]
    set sink_box [place_device sky130_fd_pr__nfet_01v8 sinks [expr {[lindex $tail_box 2] + 0.4}] $row_y \
        [list w $sink_finger l $sink_l nf 8 topc 0 botc 1 viagb 100]]
    set sink [mos_frame $sink_box $sink_finger bottom]
    set x0 [dict get $sink center]

    # Row heights
    # A device with gate contacts on one side has a well box w + 1.79 tall.
    set fb_y [expr {[lindex $sink_box 3] + 0.7}]
    set vrefi_y [expr {$fb_y + 1.0}]
    set pair_y [expr {$vrefi_y + 0.65}]
    set pair_height [expr {$pair_w / 2.0 + 1.79}]
    set s1_y [expr {$pair_y + $pair_height + 0.65}]
    set s2_y [expr {$s1_y + 1.0}]
    set n2_y [expr {$s1_y + 2.0}]
    set n1_y [expr {$s1_y + 3.0}]
    set cascode_y [expr {$n1_y + 0.65}]

    # Input pair: dummy, Md1, Md2 (two fingers), Md1, dummy
    set pair_finger [expr {$pair_w / 2.0}]
    set single [mos_width $pair_l 1]
    set double [mos_width $pair_l 2]
    set x [expr {$x0 - $double / 2.0 - 2 * $single}]
    foreach name {pair_dummy_left pair_a_left pair_b pair_a_right pair_dummy_right} \
            nf {1 1 2 1 1} {
        set box [place_device sky130_fd_pr__nfet_01v8 $name $x $pair_y \
            [list w $pair_finger l $pair_l nf $nf topc 0 botc 1]]
        set frame($name) [mos_frame $box $pair_finger bottom]
        set x [lindex $box 2]
    }
    foreach name {pair_dummy_left pair_dummy_right} {
        tie_dummy $frame($name) $pair_l 1 0 bottom $nfet_pad
    }

    # Cascodes: Md3, Md4 (four fingers), Md3
    set cascode_finger [expr {$cascode_w / 4.0}]
    set double [mos_width $cascode_l 2]
    set quad [mos_width $cascode_l 4]
    set x [expr {$x0 - $quad / 2.0 - $double}]
    foreach name {cascode_a_left cascode_b cascode_a_right} nf {2 4 2} {
        set box [place_device sky130_fd_pr__nfet_01v8 $name $x $cascode_y \
            [list w $cascode_finger l $cascode_l nf $nf topc 1 botc 0]]
        set frame($name) [mos_frame $box $cascode_finger top]
        set x [lindex $box 2]
    }
    set cascode_top [lindex $box 3]

    # Loads: dummy, Md5 x2, Md6 x4, Md5 x2, dummy on one diffusion
    set n3_y [expr {$cascode_top + 0.65}]
    set eao_y [expr {$n3_y + 1.1}]
    set load_finger [expr {$load_w / 4.0}]
    set load_box [place_device sky130_fd_pr__pfet_01v8_lvt loads \
        [expr {$x0 - [mos_width $load_l 10] / 2.0}] [expr {$eao_y + 0.65}] \
        [list w $load_finger l $load_l nf 10 topc 0 botc 1 viagt 100]]
    set load [mos_frame $load_box $load_finger bottom]
    foreach j {0 9} {
        tie_dummy $load $load_l 10 $j bottom $pfet_pad
    }

    # Degeneration resistors: dummy, Rs1, Rs2, Rs2, Rs1, dummy
    # Columns of the 0.35 um resistor sit 0.83 apart, heads 0.595 to 2.7 inside the ring.
    set degen_width [expr {5 * 0.83 + 0.35 + 1.66}]
    set degen_box [place_device sky130_fd_pr__res_high_po_0p35 degen \
        [expr {[strip_x $x0 $sink_l 8 1] - 1.0 - $degen_width}] $cascode_y \
        [list l [expr {$degen_l / 2.0}] nx 6]]
    lassign $degen_box rx1 ry1 rx2 ry2
    set degen_center [expr {($rx1 + $rx2) / 2.0}]
    set ring_bottom [expr {$ry1 + 0.265}]
    set ring_top [expr {$ry2 - 0.265}]
    for {set i 0} {$i < 6} {incr i} {
        set column($i) [expr {$degen_center + ($i - 2.5) * 0.83}]
    }
    set head_low [list [expr {$ring_bottom + 0.595}] [expr {$ring_bottom + 2.7}]]
    set head_high [list [expr {$ring_top - 2.7}] [expr {$ring_top - 0.595}]]
    foreach head [list $head_low $head_high] {
        lassign $head ya yb
        set ym [expr {($ya + $yb) / 2.0}]
        paint_box locali [expr {$rx1 + 0.265}] [expr {$ym - 0.3}] $column(0) [expr {$ym + 0.3}]
        paint_box locali $column(5) [expr {$ym - 0.3}] [expr {$rx2 - 0.265}] [expr {$ym + 0.3}]
    }

    # Top series joins, Rs2 on met1 and Rs1 on met2
    lassign $head_high ya yb
    paint_box metal1 [expr {$column(2) - 0.125}] [expr {$yb - 0.8}] [expr {$column(3) + 0.125}] [expr {$yb - 0.3}]
    set yj [expr {$ya + 0.4}]
    via_pad via1 $column(1) $yj
    via_pad via1 $column(4) $yj
    horizontal metal2 $column(1) $column(4) $yj $bus

    # Rails
    paint_box metal1 0 0 $width $rail
    paint_box metal2 0 0 $width $rail
    for {set x 2.0} {$x < $width - 1.0} {set x [expr {$x + 6.0}]} {
        via_pad via1 $x 1.5
    }
    paint_box metal1 0 [expr {$height - $rail}] $width $height

    # NB gate bar of tail and sinks
    set bar_y1 [expr {[dict get $sink bottom] - 0.39}]
    set bar_y2 [expr {[dict get $sink bottom] - 0.16}]
    paint_box metal1 0 $bar_y1 [expr {[strip_x $x0 $sink_l 8 8] - 0.165}] $bar_y2
    via_pad via1 0.4 [expr {$bar_y1 + 0.115}]
    port_label NB metal2 0 [expr {$bar_y1 - 0.045}] 0.8 [expr {$bar_y1 + 1.2}] 5

    # Sources of tail and sinks down to VSS
    foreach k {1 3} {
        set x [strip_x $tail_center $tail_l $tail_nf $k]
        via_pad via1 $x [expr {[dict get $tail bottom] + 0.3}]
        vertical metal2 $x 1.0 [expr {[dict get $tail bottom] + 0.3}] 0.32
    }
    foreach k {0 2 4 6 8} {
        set x [strip_x $x0 $sink_l 8 $k]
        via_pad via1 $x [expr {[dict get $sink bottom] + 0.3}]
        vertical metal2 $x 1.0 [expr {[dict get $sink bottom] + 0.3}] 0.32
    }

    # Tail node up to the resistors
    set tail_bus_y [expr {$s1_y + $bus / 2.0}]
    foreach k {0 2} {
        set x [strip_x $tail_center $tail_l $tail_nf $k]
        vertical metal1 $x [dict get $tail top] $tail_bus_y 0.23
        via_pad via1 $x $tail_bus_y
    }
    horizontal metal2 [strip_x $tail_center $tail_l $tail_nf 0] $column(2) $tail_bus_y $bus

    # Sink drains up to n1 and n2
    set n1_bus [expr {$n1_y + $bus / 2.0}]
    set n2_bus [expr {$n2_y + $bus / 2.0}]
    set s1_bus $tail_bus_y
    set s2_bus [expr {$s2_y + $bus / 2.0}]
    foreach k {1 3 5 7} bus_y [list $n1_bus $n2_bus $n2_bus $n1_bus] {
        set x [strip_x $x0 $sink_l 8 $k]
        vertical metal1 $x [dict get $sink top] $bus_y 0.23
        via_pad via1 $x $bus_y
    }

    # Pair gates: VREFI on the outer halves, FB on the inner pair
    set vrefi_bus [expr {$vrefi_y + $bus / 2.0}]
    set fb_bus [expr {$fb_y + $bus / 2.0}]
    foreach name {pair_a_left pair_a_right} {
        lassign [gate_pad $frame($name) $pair_l 1 0 bottom $nfet_pad] x1 x2 y1 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        vertical metal1 $xm $vrefi_bus $y2 0.32
        via_pad via1 $xm $vrefi_bus
    }
    horizontal metal2 0 [expr {$xm + 0.16}] $vrefi_bus $bus
    lassign [gate_pad $frame(pair_b) $pair_l 2 0 bottom $nfet_pad] x1 x2 y1 y2
    lassign [gate_pad $frame(pair_b) $pair_l 2 1 bottom $nfet_pad] x3 x4
    paint_box metal1 $x1 $y1 $x4 $y2
    set xm [dict get $frame(pair_b) center]
    vertical metal1 $xm $fb_bus $y2 0.32
    via_pad via1 $xm $fb_bus
    horizontal metal2 0 $xm $fb_bus $bus
    port_label VREFI metal2 0 [expr {$vrefi_bus - $bus / 2.0}] 1.0 [expr {$vrefi_bus + $bus / 2.0}] 3
    port_label FB metal2 0 [expr {$fb_bus - $bus / 2.0}] 1.0 [expr {$fb_bus + $bus / 2.0}] 4

    # Pair drains and sources up into the n1, n2, s1, s2 buses
    set pair_strips [list \
        pair_a_left 1 0 $s1_bus  pair_b 2 0 $s2_bus  pair_b 2 1 $n2_bus \
        pair_b 2 2 $s2_bus  pair_a_right 1 1 $s1_bus]
    foreach {name nf k bus_y} $pair_strips {
        set x [strip_x [dict get $frame($name) center] $pair_l $nf $k]
        vertical metal1 $x [expr {[dict get $frame($name) top] - 0.1}] $bus_y 0.23
        via_pad via1 $x $bus_y
    }

    # Each Md1 drain lands 0.29 um from an Md3 source, too close for a via of its own.
    foreach name {pair_a_left pair_a_right} k {1 0} cascode {cascode_a_left cascode_a_right} j {2 0} {
        set x [strip_x [dict get $frame($name) center] $pair_l 1 $k]
        set xc [strip_x [dict get $frame($cascode) center] $cascode_l 2 $j]
        vertical metal1 $x [expr {[dict get $frame($name) top] - 0.1}] $n1_bus 0.23
        paint_box metal1 $x [expr {$n1_bus - 0.16}] $xc [expr {$n1_bus + 0.16}]
    }

    # Cascode sources down into n1 and n2
    set cascode_strips [list \
        cascode_a_left 2 0 $n1_bus  cascode_a_left 2 2 $n1_bus \
        cascode_b 4 0 $n2_bus  cascode_b 4 2 $n2_bus  cascode_b 4 4 $n2_bus \
        cascode_a_right 2 0 $n1_bus  cascode_a_right 2 2 $n1_bus]
    foreach {name nf k bus_y} $cascode_strips {
        set x [strip_x [dict get $frame($name) center] $cascode_l $nf $k]
        vertical metal1 $x $bus_y [expr {[dict get $frame($name) bottom] + 0.1}] 0.23
        via_pad via1 $x $bus_y
    }

    # Buses between pair and cascodes, n1 on to Cc
    set cc_stub [expr {($cc_x1 + $cc_x2) / 2.0 - 0.73}]
    horizontal metal2 [strip_x $x0 $sink_l 8 1] [expr {$cc_stub - 0.55}] $n1_bus $bus
    horizontal metal2 [strip_x $x0 $sink_l 8 3] [strip_x $x0 $sink_l 8 5] $n2_bus $bus
    horizontal metal2 [expr {$column(4) - 0.16}] [strip_x [dict get $frame(pair_a_right) center] $pair_l 1 1] $s1_bus $bus
    horizontal metal2 [expr {$column(3) - 0.16}] [strip_x [dict get $frame(pair_b) center] $pair_l 2 2] $s2_bus $bus

    # Resistor heads down to tail, s1 and s2
    lassign $head_low ya yb
    foreach i {1 2 3 4} bus_y [list $tail_bus_y $tail_bus_y $s2_bus $s1_bus] {
        vertical metal1 $column($i) $bus_y [expr {$ya + 0.2}] 0.25
        via_pad via1 $column($i) $bus_y
    }

    # NC gate bar of the cascodes
    set first [gate_pad $frame(cascode_a_left) $cascode_l 2 0 top $nfet_pad]
    set last [gate_pad $frame(cascode_a_right) $cascode_l 2 1 top $nfet_pad]
    lassign $first x1 x2 y1 y2
    paint_box metal1 0 $y1 [lindex $last 1] $y2
    set outside [expr {[dict get $frame(cascode_a_left) ring_left] - 0.6}]
    paint_box metal1 0 $y1 $outside [expr {$y1 + $bus}]
    port_label NC metal1 0 $y1 1.0 [expr {$y1 + $bus}] 6

    # Cascode drains up to n3 and EAO
    set n3_bus [expr {$n3_y + $bus / 2.0}]
    set eao_bus [expr {$eao_y + $bus / 2.0}]
    foreach {name nf k bus_y} [list \
            cascode_a_left 2 1 $n3_bus  cascode_b 4 1 $eao_bus  cascode_b 4 3 $eao_bus \
            cascode_a_right 2 1 $n3_bus] {
        set x [strip_x [dict get $frame($name) center] $cascode_l $nf $k]
        set y [expr {[dict get $frame($name) top] - 0.3}]
        via_pad via1 $x $y
        vertical metal2 $x $y $bus_y 0.32
        via_pad via1 $x $bus_y
    }

    # Load drains down to n3 and EAO
    # The n3 drains also drop a via onto a tab under the load gate bar (diode).
    lassign [gate_pad $load $load_l 10 1 bottom $pfet_pad] x1 x2 y1 y2
    lassign [gate_pad $load $load_l 10 8 bottom $pfet_pad] x3 x4
    paint_box metal1 $x1 $y1 $x4 $y2
    foreach k {2 4 6 8} bus_y [list $n3_bus $eao_bus $eao_bus $n3_bus] {
        set x [strip_x $x0 $load_l 10 $k]
        set y [expr {[dict get $load bottom] + 0.3}]
        via_pad via1 $x $y
        vertical metal2 $x $y $bus_y 0.32
        via_pad via1 $x $bus_y
        if {$k == 2 || $k == 8} {
            set tap [expr {$y1 - 0.2}]
            paint_box metal1 [expr {$x - 0.16}] [expr {$tap - 0.16}] [expr {$x + 0.16}] $y2
            via_pad via1 $x $tap
        }
    }
    horizontal metal1 [strip_x $x0 $load_l 10 2] [strip_x $x0 $load_l 10 8] $n3_bus $bus

    # Load sources up to VIN
    set ring_metal [dict get $load ring_top]
    foreach k {0 1 3 5 7 9 10} {
        set x [strip_x $x0 $load_l 10 $k]
        vertical metal1 $x [expr {[dict get $load top] - 0.1}] $ring_metal 0.23
    }
    foreach k {1 5 9} {
        vertical metal1 [strip_x $x0 $load_l 10 $k] [expr {$ring_metal - 0.1}] [expr {$height - 1.0}] 3.0
    }

    # EAO out to the right edge and up to the C_EAO top plates
    set eao_x [expr {$ce_x2 + 2.2}]
    horizontal metal1 [strip_x $x0 $load_l 10 4] [expr {$eao_x + 0.16}] $eao_bus $bus
    via_pad via1 $eao_x $eao_bus
    set eao_port [expr {$eao_bus + 3.0}]
    vertical metal2 $eao_x [expr {$eao_bus - 0.16}] [expr {$eao_port + 0.3}] $bus
    horizontal metal2 [expr {$eao_x - 0.25}] $width $eao_port 0.6
    via_pad via2 [expr {$eao_x + 0.6}] $eao_port
    paint_box metal3 [expr {$eao_x + 0.3}] [expr {$eao_port - 0.3}] [expr {$eao_x + 1.8}] [expr {$eao_port + 1.4}]
    via_pad via3 [expr {$eao_x + 1.3}] [expr {$eao_port + 1.0}]
    set eao_column [expr {$eao_x + 1.3}]
    vertical metal4 $eao_column [expr {$eao_port + 0.6}] [expr {$ce_y2 + 1.8}] 1.2
    port_label EAO metal2 [expr {$width - 1.0}] [expr {$eao_port - 0.3}] $width [expr {$eao_port + 0.3}] 8

    # C_EAO top plates joined above the array, bottom plates below
    set ce_center [expr {($ce_x1 + $ce_x2) / 2.0}]
    set pitch [expr {$ce_w + 3.06}]
    for {set i 0} {$i < $ce_columns} {incr i} {
        set offset [expr {($i - ($ce_columns - 1) / 2.0) * $pitch}]
        set top_stub [expr {$ce_center + $offset - 0.73}]
        set bottom_stub [expr {$ce_center + $offset - 0.73 + $ce_w / 2.0 + 1.4}]
        vertical metal4 $top_stub [expr {$ce_y2 - 0.5}] [expr {$ce_y2 + 1.8}] 0.52
        vertical metal4 $bottom_stub 0.6 [expr {$ce_y1 + 0.5}] 0.52
        if {$i == 0} {
            set strap_left [expr {$top_stub - 0.26}]
        }
    }
    paint_box metal4 $strap_left [expr {$ce_y2 + 0.6}] [expr {$eao_column + 0.6}] [expr {$ce_y2 + 1.8}]
    paint_box metal4 $ce_x1 0.6 $ce_x2 1.8
    for {set x 8.0} {$x < $ce_x2 - 2.0} {set x [expr {$x + 24.0}]} {
        paint_box metal3 [expr {$x - 0.3}] 0.6 [expr {$x + 1.1}] 1.8
        via_pad via3 $x 1.2
        via_pad via2 [expr {$x + 0.8}] 1.2
    }

    # Cc: top plate to n1, bottom plate to VOUT
    # The landing islands on met3 keep 1.2 um clear of the bottom plate (capm.2b).
    set island [expr {$cc_y2 + 1.0}]
    set cc_top [expr {$island + 0.95}]
    set cc_low [expr {$island + 0.35}]
    vertical metal4 $cc_stub [expr {$cc_y2 - 0.5}] [expr {$cc_top + 0.3}] 0.6
    paint_box metal3 [expr {$cc_stub - 1.2}] $island [expr {$cc_stub + 0.6}] [expr {$cc_top + 0.3}]
    via_pad via3 $cc_stub $cc_top
    via_pad via2 [expr {$cc_stub - 0.8}] $cc_low
    vertical metal2 [expr {$cc_stub - 0.8}] $n1_bus $cc_low $bus

    set vout_stub [expr {$cc_x2 - 0.26}]
    vertical metal4 $vout_stub [expr {$cc_y2 - 0.5}] [expr {$cc_top + 0.3}] 0.52
    paint_box metal3 [expr {$vout_stub - 1.0}] $island [expr {$vout_stub + 0.3}] [expr {$cc_top + 0.3}]
    via_pad via3 $vout_stub $cc_top
    via_pad via2 [expr {$vout_stub - 0.7}] $cc_low
    port_label VOUT metal2 [expr {$vout_stub - 1.0}] [expr {$cc_low - 0.3}] $width [expr {$cc_low + 0.3}] 7

    # Supply rails
    port_label VIN metal1 0 [expr {$height - $rail}] $width $height 1
    port_label VSS metal1 0 0 $width $rail 2

    select top cell
    file mkdir build/layout
    gds write build/layout/ldo_ea.gds
}

# Pass-gate driver ldo_drv

proc draw_ldo_drv {} {
    # Mb1
    set driver_w 3
    set driver_l 1.5
    # Mb2
    set diode_w 2
    set diode_l 0.5
    # Mhp
    set pg_hold_w 1
    set pg_hold_l 0.5
    # Mhe
    set eao_hold_w 1
    set eao_hold_l 0.5
    # Rpg in an even number of segments, so that both ends are at the top
    set rpg_l 220
    set rpg_segments 10

    set rail 3.0
    set bus 0.5
    set nfet_pad 0.16
    set pfet_pad 0.205

    load ldo_drv
    units microns
    box values 0 0 0 0

    # NMOS row: Mhe, then Mb1
    set row_y [expr {$rail - 0.35}]
    set box [place_device sky130_fd_pr__nfet_01v8 eao_hold 1.2 $row_y \
        [list w $eao_hold_w l $eao_hold_l nf 1 topc 1 botc 0 viagl 100]]
    set eao_hold [mos_frame $box $eao_hold_w top]
    set box [place_device sky130_fd_pr__nfet_01v8 driver [expr {[lindex $box 2] + 0.3}] $row_y \
        [list w $driver_w l $driver_l nf 1 topc 0 botc 1 viagb 100]]
    set driver [mos_frame $box $driver_w bottom]
    set driver_top [lindex $box 3]

    # Enable rails and the PG strap above them
    set enb_y [on_grid [expr {$driver_top + 0.8}]]
    set en_y [expr {$enb_y + 1.0}]
    set pg_y [expr {$en_y + 0.9}]

    # PMOS row: Mhp, then Mb2
    set pmos_y [expr {$pg_y + 0.5}]
    set box [place_device sky130_fd_pr__pfet_01v8 pg_hold 3.0 $pmos_y \
        [list w $pg_hold_w l $pg_hold_l nf 1 topc 0 botc 1 viagt 100]]
    set pg_hold [mos_frame $box $pg_hold_w bottom]
    set box [place_device sky130_fd_pr__pfet_01v8 diode [lindex $box 2] $pmos_y \
        [list w $diode_w l $diode_l nf 1 topc 0 botc 1 viagt 100]]
    set diode [mos_frame $box $diode_w bottom]
    set pmos_right [lindex $box 2]

    # Rpg array with a dummy column at each end
    # Columns of the 1.41 um resistor sit 1.89 apart, heads 0.595 to 2.7 inside the ring.
    set columns [expr {$rpg_segments + 2}]
    set segment [expr {double($rpg_l) / $rpg_segments}]
    set rpg_box [place_device sky130_fd_pr__res_high_po_1p41 rpg [expr {$pmos_right + 1.0}] $row_y \
        [list l $segment nx $columns viagb 100]]
    lassign $rpg_box rx1 ry1 rx2 ry2
    set rpg_center [expr {($rx1 + $rx2) / 2.0}]
    set ring_bottom [expr {$ry1 + 0.265}]
    set ring_top [expr {$ry2 - 0.265}]
    for {set i 0} {$i < $columns} {incr i} {
        set column($i) [expr {$rpg_center + ($i - ($columns - 1) / 2.0) * 1.89}]
    }
    set head(bottom) [list [expr {$ring_bottom + 0.595}] [expr {$ring_bottom + 2.7}]]
    set head(top) [list [expr {$ring_top - 2.7}] [expr {$ring_top - 0.595}]]
    set last [expr {$columns - 1}]
    foreach side {bottom top} {
        lassign $head($side) ya yb
        set ym [expr {($ya + $yb) / 2.0}]
        paint_box locali [expr {$rx1 + 0.265}] [expr {$ym - 0.3}] $column(0) [expr {$ym + 0.3}]
        paint_box locali $column($last) [expr {$ym - 0.3}] [expr {$rx2 - 0.265}] [expr {$ym + 0.3}]
    }

    # Segments in series, alternating bottom and top joins
    for {set i 1} {$i < $rpg_segments} {incr i} {
        set side [expr {$i % 2 ? "bottom" : "top"}]
        lassign $head($side) ya yb
        paint_box metal1 $column($i) [expr {$ya + 0.5}] $column([expr {$i + 1}]) [expr {$yb - 0.5}]
    }

    set width [expr {$rx2 + 0.3}]
    set height [expr {$ry2 + 0.4 + $rail}]

    # Rails
    paint_box metal1 0 0 $width $rail
    paint_box metal2 0 0 $width $rail
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 4.0}]} {
        via_pad via1 $x 1.0
    }

    # EAO bar from the Mhe drain to the Mb1 gate
    lassign [gate_pad $driver $driver_l 1 0 bottom $nfet_pad] x1 x2 y1 y2
    set drain_x [strip_x [dict get $eao_hold center] $eao_hold_l 1 1]
    paint_box metal1 [expr {$drain_x - 0.115}] $y1 $x2 $y2
    vertical metal1 $drain_x $y1 [expr {[dict get $eao_hold bottom] + 0.1}] 0.23
    set eao_x [expr {($drain_x + $x1) / 2.0}]
    set eao_y [expr {$y1 + 0.115}]
    via_pad via1 $eao_x $eao_y
    horizontal metal2 0 $eao_x $eao_y $bus
    port_label EAO metal2 0 [expr {$eao_y - $bus / 2.0}] 0.8 [expr {$eao_y + 1.2}] 3

    # Sources to VSS
    set source_x [strip_x [dict get $eao_hold center] $eao_hold_l 1 0]
    vertical metal1 $source_x [expr {$rail - 0.5}] [expr {[dict get $eao_hold bottom] + 0.1}] 0.23
    set source_x [strip_x [dict get $driver center] $driver_l 1 0]
    set y [expr {[dict get $driver bottom] + 0.3}]
    via_pad via1 $source_x $y
    vertical metal2 $source_x [expr {$rail - 0.5}] $y 0.32

    # ENB and EN rails across the cell
    horizontal metal2 0 $width $enb_y $bus
    horizontal metal2 0 $width $en_y $bus
    port_label ENB metal2 0 [expr {$enb_y - $bus / 2.0}] 1.0 [expr {$enb_y + $bus / 2.0}] 6
    port_label EN metal2 0 [expr {$en_y - $bus / 2.0}] 1.0 [expr {$en_y + $bus / 2.0}] 5

    # Hold gate stubs across both rails
    lassign [gate_pad $eao_hold $eao_hold_l 1 0 top $nfet_pad] x1 x2 y1 y2
    set mhe_x [on_grid [expr {($x1 + $x2) / 2.0}]]
    vertical metal1 $mhe_x $y1 [expr {$en_y + $bus / 2.0}] 0.32
    lassign [gate_pad $pg_hold $pg_hold_l 1 0 bottom $pfet_pad] x1 x2 y1 y2
    set mhp_x [on_grid [expr {($x1 + $x2) / 2.0}]]
    vertical metal1 $mhp_x [expr {$enb_y - $bus / 2.0}] $y2 0.32

    # Each hold gate reaches its rail through one via
    paint_box via1 [expr {$mhe_x - 0.13}] [expr {$enb_y - 0.13}] [expr {$mhe_x + 0.13}] [expr {$enb_y + 0.13}] ;# Mhe gate on ENB
    paint_box via1 [expr {$mhp_x - 0.13}] [expr {$en_y - 0.13}] [expr {$mhp_x + 0.13}] [expr {$en_y + 0.13}] ;# Mhp gate on EN

    # PG from the Mb1 drain to the Mb2 gate, the hold and diode drains and Rpg
    lassign [gate_pad $diode $diode_l 1 0 bottom $pfet_pad] x1 x2 y1 y2
    set riser_x [strip_x [dict get $driver center] $driver_l 1 1]
    vertical metal1 $riser_x [expr {[dict get $driver top] - 0.1}] $y2 0.23
    paint_box metal1 $riser_x $y1 $x2 $y2
    via_pad via1 $riser_x $pg_y
    set hold_drain [strip_x [dict get $pg_hold center] $pg_hold_l 1 1]
    set diode_drain [strip_x [dict get $diode center] $diode_l 1 1]
    set y [expr {[dict get $pg_hold bottom] + 0.3}]
    via_pad via1 $hold_drain $y
    vertical metal2 $hold_drain $pg_y $y 0.32
    set rpg_y [expr {([lindex $head(top) 0] + [lindex $head(top) 1]) / 2.0}]
    via_pad via1 $diode_drain [expr {[dict get $diode bottom] + 0.3}]
    vertical metal2 $diode_drain $pg_y $rpg_y 0.32
    horizontal metal2 $hold_drain $diode_drain $pg_y $bus
    horizontal metal2 $diode_drain $width $rpg_y $bus
    via_pad via1 $column(1) $rpg_y

    # VIN to the PMOS sources and the far end of Rpg
    foreach frame [list $pg_hold $diode] l [list $pg_hold_l $diode_l] {
        set x [strip_x [dict get $frame center] $l 1 0]
        vertical metal1 $x [expr {[dict get $frame top] - 0.1}] [dict get $frame ring_top] 0.23
        vertical metal1 $x [dict get $frame ring_top] [expr {$height - 1.0}] 0.5
    }
    vertical metal1 $column($rpg_segments) [lindex $head(top) 0] [expr {$height - 1.0}] 1.31

    port_label VIN metal1 0 [expr {$height - $rail}] $width $height 1
    port_label VSS metal1 0 0 $width $rail 2
    port_label PG metal2 [expr {$width - 1.0}] [expr {$rpg_y - $bus / 2.0}] $width [expr {$rpg_y + $bus / 2.0}] 4

    select top cell
    file mkdir build/layout
    gds write build/layout/ldo_drv.gds
}

# Layout of ldo_pass: pass device MP, well clamp MC, well resistor R1 and well capacitor C1

# Turn a placed device a quarter clockwise, keeping its lower-left corner at x y
proc pass_turn_device {name x y} {
    select cell $name
    clockwise 90
    move to ${x}um ${y}um
    units microns
    set bbox [box values]
    select clear
    return $bbox
}

# Tap ring of 0.4 um sides whose outer edge is the given box. The contact
# strips stop short of the corners so that no cut array is L-shaped.
proc pass_tap_ring {diffusion contact x1 y1 x2 y2} {
    set side 0.4
    set inset 0.115
    set xi1 [expr {$x1 + $side}]
    set yi1 [expr {$y1 + $side}]
    set xi2 [expr {$x2 - $side}]
    set yi2 [expr {$y2 - $side}]
    foreach {a b c d} [list $x1 $y1 $x2 $yi1  $x1 $yi2 $x2 $y2] {
        paint_box $diffusion $a $b $c $d
        paint_box li $a $b $c $d
        paint_box $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
    foreach {a b c d} [list $x1 $y1 $xi1 $y2  $xi2 $y1 $x2 $y2] {
        paint_box $diffusion $a $b $c $d
        paint_box li $a $b $c $d
        paint_box $contact [expr {$a + $inset}] [expr {$yi1 + 0.2}] [expr {$c - $inset}] [expr {$yi2 - 0.2}]
    }
}

proc draw_ldo_pass {} {
    # device sizes
    set mp_w 5
    set mp_l 0.18
    set mp_columns 9
    set mp_fingers 40            ;# per column, 9 x 40 = 360 fingers
    set mc_w 5
    set mc_l 0.15
    set mc_fingers 40
    set r1_length 250
    set r1_segments 10
    set c1_size 30               ;# four units as a 2 x 2 array

    # The generator places 5 um fingers at this pitch for L up to 0.18 um,
    # with poly contacts alternating between the two ends of the fingers.
    set pitch 0.48

    units microns
    snap internal
    cellname create ldo_pass
    load ldo_pass

    # floor plan
    set cell_width 66.0
    set vss_top 3.0
    set vout_bottom 3.5
    set column_width [expr {$mp_w + 1.0}]
    set column_pitch 6.4
    set column_height [expr {$mp_fingers * $pitch + 0.65}]
    set array_x 3.5
    set array_y 8.3
    set array_right [expr {$array_x + ($mp_columns - 1) * $column_pitch + $column_width}]
    set array_top [expr {$array_y + $column_height}]
    set half [expr {$mp_w / 2.0}]

    # The generator draws the 2 x 2 MIM array about its centre, with metal3
    # c1_size + 2.46 um to either side and metal4 stubs c1_size + 1.6 um above
    # and below. The stubs reach down to the VOUT rail.
    set mim_x [expr {$cell_width / 2.0}]
    set mim_reach [expr {$c1_size + 2.46}]
    set mim_stub [expr {$c1_size + 1.6}]
    set mim_y [expr {$vout_bottom + $mim_stub}]
    set bar_y1 [expr {$mim_y + $mim_stub + 0.5}]
    set bar_y2 [expr {$bar_y1 + 0.8}]
    set vin_bottom [expr {$bar_y2 + 0.5}]
    set cell_height [expr {$vin_bottom + 6.0}]

    # pass device columns
    for {set k 0} {$k < $mp_columns} {incr k} {
        set x [expr {$array_x + $k * $column_pitch}]
        place_device sky130_fd_pr__pfet_01v8 mp$k $x $array_y \
            [list w $mp_w l $mp_l nf $mp_fingers guard 0]
        pass_turn_device mp$k $x $array_y
    }

    # NW well and its tap ring
    set ring_x1 [expr {$array_x - 1.3}]
    set ring_y1 [expr {$array_y - 2.5}]
    set ring_x2 [expr {$array_right + 1.2}]
    set ring_y2 [expr {$array_top + 1.05}]
    paint_box nwell [expr {$ring_x1 - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$ring_x2 + 0.2}] [expr {$ring_y2 + 0.2}]
    pass_tap_ring nsubdiff nsubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set strap_y1 [expr {$array_y + 2.7}]
    paint_box metal1 $ring_x1 $strap_y1 [expr {$ring_x1 + 0.4}] $ring_y2
    paint_box mcon [expr {$ring_x1 + 0.115}] [expr {$strap_y1 + 0.2}] [expr {$ring_x1 + 0.285}] [expr {$ring_y2 - 0.6}]
    paint_box metal1 $ring_x1 [expr {$ring_y2 - 0.4}] $ring_x2 $ring_y2
    paint_box mcon [expr {$ring_x1 + 0.6}] [expr {$ring_y2 - 0.285}] [expr {$ring_x2 - 0.2}] [expr {$ring_y2 - 0.115}]

    # substrate ring on VSS
    set sub_x1 [expr {$ring_x1 - 1.4}]
    set sub_x2 [expr {$ring_x2 + 1.2}]
    set sub_y2 [expr {$ring_y2 + 1.2}]
    pass_tap_ring psubdiff psubdiffcont $sub_x1 1.3 $sub_x2 $sub_y2
    paint_box mcon [expr {$sub_x1 + 0.6}] 1.415 [expr {$sub_x2 - 0.6}] 1.585

    # rails
    foreach layer {metal1 metal2} {
        paint_box $layer 0 0 $cell_width $vss_top
        paint_box $layer 0 $vin_bottom $cell_width $cell_height
    }
    paint_box via1 0.3 0.3 [expr {$cell_width - 0.3}] 0.8
    paint_box via1 0.3 2.2 [expr {$cell_width - 0.3}] 2.7
    paint_box via1 0.3 [expr {$vin_bottom + 0.5}] [expr {$cell_width - 0.3}] [expr {$vin_bottom + 1.0}]
    paint_box via1 0.3 [expr {$cell_height - 1.0}] [expr {$cell_width - 0.3}] [expr {$cell_height - 0.5}]
    set vout_top [expr {$array_y + 0.2}]
    paint_box metal2 0 $vout_bottom $cell_width $vout_top

    # Source and drain bands on metal2. Each column has its sources on one
    # half and its drains on the other, mirrored from column to column, so
    # neighbouring halves of the same net share one band 6 um wide. Sources
    # rise into the VIN plate above the array and drains fall onto the VOUT rail.
    set plate_y [expr {$array_top + 0.25}]
    paint_box metal2 [expr {$array_x - 0.3}] $plate_y $cell_width $vin_bottom
    for {set band 0} {$band <= $mp_columns} {incr band} {
        if {$band == 0} {
            set left [expr {$array_x - 0.3}]
        } else {
            set left [expr {$array_x + $column_width / 2.0 + ($band - 1) * $column_pitch + 0.15}]
        }
        if {$band == $mp_columns} {
            set right [expr {$array_right + 0.3}]
        } else {
            set right [expr {$array_x + $column_width / 2.0 + $band * $column_pitch - 0.15}]
        }
        if {$band % 2 == 0} {
            paint_box metal2 $left [expr {$array_y + 0.5}] $right $plate_y
        } else {
            paint_box metal2 $left $vout_bottom $right [expr {$array_top - 0.05}]
        }
    }

    # Via1 rows: odd stripes are sources, even stripes (both ends) drains
    for {set k 0} {$k < $mp_columns} {incr k} {
        set cx [expr {$array_x + $column_width / 2.0 + $k * $column_pitch}]
        for {set stripe 0} {$stripe <= $mp_fingers} {incr stripe} {
            set y [expr {$array_y + 0.325 + $stripe * $pitch}]
            if {($stripe + $k) % 2 == 1} {
                paint_box via1 [expr {$cx - $half + 0.05}] [expr {$y - 0.13}] [expr {$cx - 0.3}] [expr {$y + 0.13}]
            } else {
                paint_box via1 [expr {$cx + 0.3}] [expr {$y - 0.13}] [expr {$cx + $half - 0.05}] [expr {$y + 0.13}]
            }
        }
    }

    # Gate straps on both sides of every column, down to the PG bus
    set pg_y1 [expr {$array_y - 1.4}]
    set pg_y2 [expr {$array_y - 0.8}]
    set pad_bottom [expr {$array_y + 0.42}]
    set pad_top [expr {$array_y + 0.71 + ($mp_fingers - 1) * $pitch}]
    for {set k 0} {$k < $mp_columns} {incr k} {
        set cx [expr {$array_x + $column_width / 2.0 + $k * $column_pitch}]
        foreach sign {-1 1} {
            set inner [expr {$cx + $sign * ($half + 0.205)}]
            set outer [expr {$cx + $sign * ($half + 0.435)}]
            paint_box metal1 [expr {min($inner, $outer)}] $pg_y1 [expr {max($inner, $outer)}] $pad_top
            set inner [expr {$cx + $sign * ($half + 0.235)}]
            set outer [expr {$cx + $sign * ($half + 0.405)}]
            paint_box li [expr {min($inner, $outer)}] $pad_bottom [expr {max($inner, $outer)}] $pad_top
        }
    }
    set pg_right [expr {$array_right - ($column_width / 2.0 - $half) + 0.435}]
    paint_box metal1 0 $pg_y1 $pg_right $pg_y2

    # NW well clamp in its own well on VIN, hvt so that it does not clip NW
    # when the overshoot lifts NW above VIN (same finger pitch as the standard device)
    set mc_x 4.0
    set mc_y [expr {$sub_y2 + 1.8}]
    set bbox [place_device sky130_fd_pr__pfet_01v8_hvt mc $mc_x $mc_y \
        [list w $mc_w l $mc_l nf $mc_fingers guard 0 viagate 0]]
    set mc_right [lindex $bbox 2]
    set mc_top [lindex $bbox 3]
    paint_box nwell [expr {$mc_x - 1.6}] [expr {$mc_y - 1.2}] [expr {$mc_right + 1.6}] [expr {$mc_top + 1.0}]
    pass_tap_ring nsubdiff nsubdiffcont [expr {$mc_x - 1.2}] [expr {$mc_y - 1.0}] [expr {$mc_right + 1.2}] [expr {$mc_top + 0.8}]
    paint_box mcon $mc_x [expr {$mc_top + 0.515}] $mc_right [expr {$mc_top + 0.685}]
    paint_box metal1 [expr {$mc_x - 1.2}] [expr {$mc_top + 0.4}] [expr {$mc_right + 1.2}] [expr {$mc_top + 0.8}]
    paint_box via1 $mc_x [expr {$mc_top + 0.45}] $mc_right [expr {$mc_top + 0.75}]

    # MC gate EN on li around the row, out on metal1 to the left edge
    set gate_left [expr {$mc_x - 0.35}]
    set gate_right [expr {$mc_x + 0.73 + ($mc_fingers - 1) * $pitch}]
    paint_box li $gate_left [expr {$mc_y + 0.095}] $gate_right [expr {$mc_y + 0.265}]
    paint_box li $gate_left [expr {$mc_y + 5.735}] $gate_right [expr {$mc_y + 5.905}]
    paint_box li $gate_left [expr {$mc_y + 0.095}] [expr {$mc_x - 0.1}] [expr {$mc_y + 5.905}]
    set en_y [expr {$mc_y + 3.0}]
    paint_box mcon [expr {$mc_x - 0.31}] [expr {$en_y - 0.085}] [expr {$mc_x - 0.14}] [expr {$en_y + 0.085}]

    # MC sources up to VIN, drains down to the NW bar
    set nw_bar_y1 [expr {$sub_y2 + 0.5}]
    set nw_bar_y2 [expr {$sub_y2 + 1.2}]
    for {set stripe 0} {$stripe <= $mc_fingers} {incr stripe} {
        set x [expr {$mc_x + 0.325 + $stripe * $pitch}]
        if {$stripe % 2 == 1} {
            paint_box via1 [expr {$x - 0.13}] [expr {$mc_y + 0.6}] [expr {$x + 0.13}] [expr {$mc_y + 5.4}]
        } else {
            paint_box metal1 [expr {$x - 0.115}] [expr {$nw_bar_y2 - 0.2}] [expr {$x + 0.115}] [expr {$mc_y + 0.6}]
        }
    }

    # R1 as straight segments in series, joined on li at alternate ends
    set r1_x 27.0
    set r1_step 1.5
    set r1_piece [expr {double($r1_length) / $r1_segments}]
    for {set i 0} {$i < $r1_segments} {incr i} {
        set bbox [place_device sky130_fd_pr__res_high_po_0p35 r1_$i [expr {$r1_x + $i * $r1_step}] $mc_y \
            [list l $r1_piece guard 0]]
    }
    set r1_top [lindex $bbox 3]
    for {set i 0} {$i < $r1_segments - 1} {incr i} {
        set x1 [expr {$r1_x + $i * $r1_step}]
        set x2 [expr {$x1 + $r1_step + 0.35}]
        if {$i % 2 == 0} {
            paint_box li $x1 [expr {$r1_top - 1.0}] $x2 [expr {$r1_top - 0.4}]
        } else {
            paint_box li $x1 [expr {$mc_y + 0.4}] $x2 [expr {$mc_y + 1.0}]
        }
    }
    set r1_last [expr {$r1_x + ($r1_segments - 1) * $r1_step}]

    # R1 ends: li runs down off the poly contact, because mcon must not sit on it
    set mcon_y [expr {($nw_bar_y1 + $nw_bar_y2) / 2.0}]
    foreach x [list $r1_x $r1_last] {
        paint_box li $x $nw_bar_y1 [expr {$x + 0.35}] [expr {$mc_y + 1.0}]
        paint_box mcon [expr {$x + 0.09}] [expr {$mcon_y - 0.085}] [expr {$x + 0.26}] [expr {$mcon_y + 0.085}]
    }
    paint_box metal1 $r1_last $nw_bar_y1 [expr {$r1_last + 0.35}] $nw_bar_y2
    paint_box via1 $r1_last [expr {$nw_bar_y1 + 0.05}] [expr {$r1_last + 0.35}] [expr {$nw_bar_y2 - 0.05}]

    # NW net: bar under MC and R1, line down the left edge
    paint_box metal1 0.5 $nw_bar_y1 [expr {$r1_x + 0.35}] $nw_bar_y2
    paint_box metal2 0 [expr {$vout_top + 0.5}] [expr {$ring_x1 + 0.6}] [expr {$vin_bottom - 0.5}]
    paint_box via1 0.6 [expr {$nw_bar_y1 + 0.1}] [expr {$ring_x1 + 0.4}] [expr {$nw_bar_y2 - 0.1}]

    # Well tap strap: this via alone joins the NW tap ring to the NW line.
    paint_box via1 2.2 18.0 2.6 20.0

    # C1 over the array, bottom plates on VOUT, top plates on NW
    place_device sky130_fd_pr__cap_mim_m3_1 c1 [expr {$mim_x - $mim_reach}] [expr {$mim_y - $mim_stub}] \
        [list w $c1_size l $c1_size nx 2 ny 2]
    paint_box metal3 [expr {$mim_x - $mim_reach}] $vout_bottom [expr {$mim_x + $mim_reach}] [expr {$mim_y + $c1_size + 1.0}]
    paint_box via2 [expr {$mim_x - $mim_reach + 0.46}] [expr {$vout_bottom + 0.15}] [expr {$mim_x + $mim_reach - 0.46}] [expr {$vout_bottom + 0.45}]

    # The generator leaves the two columns of top plates apart. Their metal4
    # stubs are carried up past the ends of the bottom-plate straps (metal4 on
    # VOUT) and joined by one bar, which drops to the NW line at the left edge.
    foreach centre [list [expr {-$c1_size / 2.0 - 2.26}] [expr {$c1_size / 2.0 + 0.8}]] {
        paint_box metal4 [expr {$mim_x + $centre - 0.26}] [expr {$mim_y + $mim_stub - 0.1}] [expr {$mim_x + $centre + 0.26}] $bar_y2
    }
    paint_box metal4 0.2 $bar_y1 [expr {$mim_x + $c1_size / 2.0 + 1.06}] $bar_y2
    paint_box metal3 0.2 [expr {$bar_y1 + 0.1}] 2.6 $bar_y2
    paint_box via2 0.3 [expr {$bar_y1 + 0.2}] 1.2 [expr {$bar_y2 - 0.1}]
    paint_box via3 1.5 [expr {$bar_y1 + 0.2}] 2.5 [expr {$bar_y2 - 0.1}]

    # ports
    port_label VIN metal2 0 $vin_bottom $cell_width $cell_height 1
    port_label VSS metal2 0 0 $cell_width $vss_top 2
    port_label PG metal1 0 $pg_y1 1.0 $pg_y2 3
    port_label VOUT metal2 0 $vout_bottom $cell_width $vout_top 4
    port_label EN metal1 0 [expr {$en_y - 0.25}] [expr {$mc_x - 0.08}] [expr {$en_y + 0.25}] 5
    port_label NW metal2 0 [expr {$vout_top + 0.5}] [expr {$ring_x1 + 0.6}] [expr {$vin_bottom - 0.5}] 6

    file mkdir build/layout
    gds write build/layout/ldo_pass.gds
}

# Feedback divider ldo_fb

# Rectangle between lo and hi beyond the upper (s = 1) or lower (s = -1) heads
proc divider_band {yc head s lo hi} {
    set y1 [expr {$yc + $s * ($head + $lo)}]
    set y2 [expr {$yc + $s * ($head + $hi)}]
    return [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc draw_ldo_fb {} {
    set length 52.5
    set units 14
    set above 5

    set rail 2.0
    set pitch 1.89
    set band 0.6
    set via 0.26

    load ldo_fb
    units microns

    # Resistor array
    # Columns run dummy, a0, b0, a1, b1 ... and a dummy again. The kit draws
    # every unit 0.08 um short at each end, so the heads are found from that.
    set columns [expr {2 * $units + 2}]
    set bbox [place_device sky130_fd_pr__res_high_po_1p41 array 0 [expr {$rail - 0.3}] \
        [list l $length nx $columns m 1 viagb 100 viagt 100]]
    lassign $bbox left bottom right top
    set xc [expr {($left + $right) / 2.0}]
    set yc [expr {($bottom + $top) / 2.0}]
    set head [expr {$length / 2.0 - 0.08}]
    set first [expr {$xc - ($columns - 1) * $pitch / 2.0}]

    # Which head holds node j, counted from the VSNS end
    set side {}
    for {set j 0} {$j <= $units} {incr j} {
        lappend side [expr {($units - $j) % 2 == 0 ? -1 : 1}]
    }

    # Strap bands, string a outside and b inside
    foreach string {a b} offset {1 2} lo {1.4 0.2} {
        set bandlo($string) $lo
        set column($string) $offset
    }

    # Series straps on met2
    # Node j joins units j-1 and j of a string, so node 0 (VSNS) is a stub.
    foreach string {a b} {
        set lo $bandlo($string)
        for {set j 0} {$j < $units} {incr j} {
            set s [lindex $side $j]
            set x [expr {$first + ($column($string) + 2 * $j) * $pitch}]
            set xprev [expr {$j > 0 ? $x - 2 * $pitch : $x}]
            lassign [divider_band $yc $head $s $lo [expr {$lo + $band}]] y1 y2
            paint_box metal2 [expr {$xprev - 0.3}] $y1 [expr {$x + 0.3}] $y2
            lassign [divider_band $yc $head $s [expr {$lo + 0.17}] [expr {$lo + 0.17 + $via}]] y1 y2
            foreach xv [list $xprev $x] {
                paint_box via1 [expr {$xv - $via / 2}] $y1 [expr {$xv + $via / 2}] $y2
            }
        }
    }

    # Heads tied to the guard ring
    # Both dummies and the VSS end of each string reach the ring's met1 directly.
    set tied [list 0 [expr {$columns - 1}]]
    set ends [list 0 [expr {$columns - 1}] [expr {2 * $units - 1}] [expr {2 * $units}]]
    foreach col $ends {
        set x [expr {$first + $col * $pitch}]
        set sides [lindex $side $units]
        if {$col in $tied} {
            set sides {-1 1}
        }
        foreach s $sides {
            lassign [divider_band $yc $head $s 1.0 2.7] y1 y2
            paint_box metal1 [expr {$x - 0.655}] $y1 [expr {$x + 0.655}] $y2
        }
    }

    # VSNS and FB nodes
    set ports {}
    set s [lindex $side 0]
    set x1 [expr {$first + $pitch - 0.3}]
    set x2 [expr {$first + 2 * $pitch + 0.3}]
    lassign [divider_band $yc $head $s 0.2 2.0] y1 y2
    paint_box metal2 $x1 $y1 $x2 $y2
    lappend ports VSNS 1 $s $x1 $y1 $x2 $y2

    set s [lindex $side $above]
    set x [expr {$first + (2 * $above + 1) * $pitch}]
    set x1 [expr {$x - 0.3}]
    set x2 [expr {$x + 0.3}]
    lassign [divider_band $yc $head $s 0.2 2.0] y1 y2
    paint_box metal2 $x1 $y1 $x2 $y2
    lappend ports FB 2 $s $x1 $y1 $x2 $y2

    # Port pads above the array
    # A node on the lower heads climbs over the array on met3.
    set padlo [expr {$top + 0.2}]
    set padhi [expr {$padlo + 1.2}]
    foreach {name index s x1 y1 x2 y2} $ports {
        set xm [expr {($x1 + $x2) / 2.0}]
        set px1 [expr {min($x1, $xm - 0.6)}]
        set px2 [expr {max($x2, $xm + 0.6)}]
        if {$s > 0} {
            paint_box metal2 $x1 $y1 $x2 $padlo
        } else {
            paint_box metal3 [expr {$xm - 0.5}] [expr {$y1 + 0.2}] [expr {$xm + 0.5}] [expr {$padhi - 0.1}]
            paint_box via2 [expr {$xm - 0.2}] [expr {$y1 + 0.4}] [expr {$xm + 0.2}] [expr {$y1 + 0.8}]
            paint_box via2 [expr {$xm - 0.2}] [expr {$padlo + 0.3}] [expr {$xm + 0.2}] [expr {$padlo + 0.7}]
        }
        port_label $name metal2 $px1 $padlo $px2 $padhi $index
    }

    # VSS rail
    port_label VSS metal1 $left 0 $right $rail 3

    select top cell
    file mkdir build/layout
    gds write build/layout/ldo_fb.gds
}

# Top cell ldo

# Place a leaf with its lower-left corner at x y, upside down or mirrored
# left to right if asked, and return its bounding box
proc top_place {cell id x y {orient none}} {
    box values 0 0 0 0
    getcell $cell
    identify $id
    select cell $id
    switch $orient {
        flip {upsidedown}
        mirror {sideways}
    }
    move to [format %.3fum $x] [format %.3fum $y]
    select cell $id
    set bbox [box values]
    select clear
    return $bbox
}

proc top_via {via x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $via]
    foreach metal $metals {
        paint_box $metal [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    paint_box $via [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Wires 0.4 um wide along a centre line
proc top_across {layer y x1 x2} {
    paint_box $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc top_down {layer x y1 y2} {
    paint_box $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc top_net_label {name layer x y} {
    paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

proc draw_ldo {} {
    set channel 6.0
    set rail 3.0
    set strip 5.0
    set divider_width 57.88

    units microns
    cellname create ldo
    load ldo

    # Floor plan
    # The amplifier sits on the ground rail with the bias cell and the driver
    # upside down on top of it, so the three VIN rails meet in one. The pass
    # cell stands on the ground rail at the right and the divider above it.
    lassign [top_place ldo_ea xea $channel 0] - - ea_right ea_top
    lassign [top_place ldo_bias xbias $channel [expr {$ea_top + 0.5}] flip] - bias_y bias_right bias_top
    set drv_x [expr {$bias_right + 3.2}]
    lassign [top_place ldo_drv xdrv $drv_x $ea_top flip] - - drv_right drv_top
    set pass_x [expr {$drv_right + 5.4}]
    lassign [top_place ldo_pass xpass $pass_x 0] - - pass_right pass_top
    set fb_x [expr {$pass_right - $divider_width}]
    lassign [top_place ldo_fb xfb $fb_x [expr {$pass_top + 1.0}] mirror] - fb_y - fb_top
    set right [expr {$pass_right + $strip}]

    # Pin centres in each leaf's own frame, turned into ours
    foreach {name y} {VREF 11.57 VREFI 12.37 IBIAS 18.77 NB 19.57 NC 20.37 EN 21.17 ENB 21.97} {
        set bias_pin($name) [expr {$bias_top - $y}]
    }
    foreach {name y} {NC 41.53 VREFI 21.39 FB 20.39 NB 3.887 VOUT 45.55 EAO 47.17} {
        set ea_pin($name) $y
    }
    foreach {name y} {EAO 3.9 ENB 8.24 EN 9.24} {
        set drv_pin($name) [expr {$drv_top - $y}]
    }
    # PG leaves the driver 5.315 um below its VIN edge, wherever Rpg's length puts that edge
    set drv_pin(PG) [expr {$ea_top + 5.315}]
    set fb_pad [expr {$pass_right - 22.325}]
    set vsns_pad [expr {$pass_right - 4.37}]
    set drv_vss [expr {$drv_top - 3.0}]
    set bias_vss [expr {$bias_top - 2.0}]

    # Tracks
    set column(VSS) 0.25
    set column(NB) 1.2
    set column(FB) 2.0
    set column(VREFI) 2.8
    set column(NC) 3.6
    set column(ENB) 4.4
    set column(EN) 5.2
    set drop(EN) [expr {$bias_right + 0.6}]
    set drop(ENB) [expr {$bias_right + 1.4}]
    set drop(EAO) [expr {$bias_right + 2.2}]
    set lane(PG) [expr {$drv_right + 0.8}]
    set lane(EAO) [expr {$drv_right + 1.6}]
    set lane(EN) [expr {$drv_right + 2.4}]
    set lane(VSS) [expr {$drv_right + 3.9}]
    set top(ENB) [expr {$bias_top + 1.9}]
    set top(EAO) [expr {$fb_top + 0.6}]
    set top(FB) [expr {$fb_top + 1.4}]
    set top(EN) [expr {$fb_top + 2.1}]
    set vin_y1 [expr {$pass_top - 6.0}]
    set pass_en 35.2
    set pass_pg 7.2

    # Ground
    # The bias cell, the driver and the divider have their ground rails well
    # above the floor. The bias cell reaches it through a metal2 riser at the
    # left edge, the other two through one beside the pass cell.
    paint_box metal1 0 0 $channel $rail
    paint_box metal1 $ea_right 0 $pass_x $rail
    paint_box metal2 $ea_right 0 $pass_x $rail
    paint_box via1 [expr {$ea_right + 0.3}] 0.3 [expr {$pass_x - 0.3}] [expr {$rail - 0.3}]
    paint_box metal1 $pass_right 0 $right $rail
    paint_box metal2 $pass_right 0 $right $rail
    paint_box via1 [expr {$pass_right + 0.3}] 0.3 [expr {$right - 1.0}] [expr {$rail - 0.3}]
    paint_box metal2 0 0 0.5 $bias_top
    paint_box via1 0.05 0.3 0.45 [expr {$rail - 0.3}]
    paint_box metal1 0 $bias_vss [expr {$channel + 0.5}] $bias_top
    paint_box via1 0.05 [expr {$bias_vss + 0.3}] 0.45 [expr {$bias_top - 0.3}]
    paint_box metal2 [expr {$lane(VSS) - 0.75}] 0 [expr {$lane(VSS) + 0.75}] $drv_top
    paint_box metal1 [expr {$drv_right - 0.6}] $drv_vss [expr {$lane(VSS) + 0.75}] $drv_top
    paint_box via1 [expr {$lane(VSS) - 0.6}] [expr {$drv_vss + 0.3}] [expr {$lane(VSS) + 0.6}] [expr {$drv_top - 0.3}]
    paint_box metal1 [expr {$lane(VSS) - 0.75}] $fb_y [expr {$fb_x + 0.6}] [expr {$fb_y + 2.0}]
    paint_box via1 [expr {$lane(VSS) - 0.6}] [expr {$fb_y + 0.3}] [expr {$lane(VSS) + 0.6}] [expr {$fb_y + 1.7}]

    # Supply from the amplifier rail to the bias cell and the pass cell
    # The two rails are kept apart and joined at the ends only, because as
    # one 5 um rail they would need 0.28 um to the bias cell's own metal1.
    foreach x [list $channel [expr {$bias_right - 2.0}]] {
        paint_box metal1 $x [expr {$ea_top - 1.0}] [expr {$x + 2.0}] [expr {$bias_y + 1.0}]
    }
    set vin_x1 [expr {$ea_right + 1.2}]
    set vin_x2 [expr {$ea_right + 9.0}]
    paint_box metal1 [expr {$ea_right - 0.5}] [expr {$ea_top - $rail}] $vin_x2 $ea_top
    paint_box metal1 $vin_x1 $vin_y1 $vin_x2 $ea_top
    paint_box metal1 $vin_x1 $vin_y1 [expr {$pass_x + 1.0}] $pass_top

    # VOUT exit beside the pass cell
    # The C1 bottom plate on metal3 carries VOUT over the whole pass cell, so
    # the exit takes it on metal3 as well as from the 5 um metal2 rail.
    set vout_bottom 3.5
    set vout_top 27.0
    set vin_bottom 28.4
    set inner [expr {$pass_right + 0.3}]
    set outer [expr {$right - 1.0}]
    paint_box metal3 [expr {$pass_right - 1.0}] $vout_bottom $right $vout_top
    paint_box metal2 $pass_right $vout_bottom $right $vout_top
    paint_box metal1 $pass_right $vout_bottom $right $vout_top
    paint_box via2 $inner [expr {$vout_bottom + 0.3}] $outer [expr {$vout_top - 0.3}]
    paint_box via1 $inner [expr {$vout_bottom + 0.3}] $outer [expr {$vout_top - 0.3}]

    # VIN entry beside the pass cell
    paint_box metal1 $pass_right $vin_bottom $right $pass_top
    paint_box metal2 $pass_right $vin_bottom $right $pass_top
    paint_box via1 $inner [expr {$vin_bottom + 0.3}] $outer [expr {$pass_top - 0.3}]

    # VOUT to the bottom of Cc
    set y $ea_pin(VOUT)
    paint_box metal2 [expr {$ea_right - 0.5}] [expr {$y - 0.3}] [expr {$ea_right + 0.5}] [expr {$y + 0.3}]
    top_via via2 [expr {$ea_right + 0.3}] $y
    paint_box metal3 [expr {$ea_right + 0.05}] [expr {$y - 0.5}] [expr {$pass_x + 1.5}] [expr {$y + 0.5}]

    # EAO from the amplifier to the driver
    set y $ea_pin(EAO)
    paint_box metal2 [expr {$ea_right - 0.5}] [expr {$y - 0.3}] [expr {$ea_right + 0.5}] [expr {$y + 0.3}]
    top_via via1 [expr {$ea_right + 0.3}] $y
    top_across metal1 $y [expr {$ea_right + 0.3}] $lane(EAO)
    top_via via1 $lane(EAO) $y
    top_down metal2 $lane(EAO) $y $top(EAO)
    top_across metal2 $top(EAO) $lane(EAO) $drop(EAO)
    top_down metal2 $drop(EAO) $top(EAO) $drv_pin(EAO)
    top_across metal2 $drv_pin(EAO) $drop(EAO) [expr {$drv_x + 0.4}]
    top_net_label EAO metal2 $lane(EAO) [expr {$y + 10.0}]

    # PG from the driver to the pass cell
    set y $drv_pin(PG)
    top_across metal2 $y [expr {$drv_right - 0.5}] $lane(PG)
    top_down metal2 $lane(PG) $y $pass_pg
    top_via via1 $lane(PG) $pass_pg
    top_across metal1 $pass_pg $lane(PG) [expr {$pass_x + 0.8}]
    top_net_label PG metal2 $lane(PG) [expr {$pass_pg + 10.0}]

    # Bias outputs down the left channel to the amplifier
    foreach name {VREFI NB NC} {
        set x $column($name)
        top_across metal1 $bias_pin($name) $x [expr {$channel + 0.5}]
        top_via via1 $x $bias_pin($name)
        top_down metal2 $x $bias_pin($name) $ea_pin($name)
        top_net_label $name metal2 $x [expr {$ea_pin($name) + 5.0}]
    }
    foreach name {VREFI NB} {
        top_across metal2 $ea_pin($name) $column($name) [expr {$channel + 0.4}]
    }
    top_via via1 $column(NC) $ea_pin(NC)
    top_across metal1 $ea_pin(NC) $column(NC) [expr {$channel + 0.5}]

    # ENB over the bias cell to the driver
    set x $column(ENB)
    top_across metal1 $bias_pin(ENB) $x [expr {$channel + 0.5}]
    top_via via1 $x $bias_pin(ENB)
    top_down metal2 $x $bias_pin(ENB) $top(ENB)
    top_via via1 $x $top(ENB)
    top_across metal1 $top(ENB) $x $drop(ENB)
    top_via via1 $drop(ENB) $top(ENB)
    top_down metal2 $drop(ENB) $top(ENB) $drv_pin(ENB)
    top_across metal2 $drv_pin(ENB) $drop(ENB) [expr {$drv_x + 0.5}]
    top_net_label ENB metal2 $column(ENB) [expr {$bias_pin(ENB) + 5.0}]

    # EN along the top edge to the driver and the pass cell
    set x $column(EN)
    top_via via1 $x $bias_pin(EN)
    top_down metal2 $x $bias_pin(EN) $top(EN)
    top_across metal2 $top(EN) $x $lane(EN)
    top_down metal2 $drop(EN) $top(EN) $drv_pin(EN)
    top_across metal2 $drv_pin(EN) $drop(EN) [expr {$drv_x + 0.5}]
    top_down metal2 $lane(EN) $top(EN) $pass_en
    top_via via1 $lane(EN) $pass_en
    top_across metal1 $pass_en $lane(EN) [expr {$pass_x + 1.0}]

    # FB from the divider along the top edge and down the left channel
    paint_box metal2 [expr {$fb_pad - 0.4}] [expr {$fb_top - 0.4}] [expr {$fb_pad + 0.4}] [expr {$top(FB) + 0.25}]
    top_via via1 $fb_pad $top(FB)
    top_across metal1 $top(FB) $fb_pad $column(FB)
    top_via via1 $column(FB) $top(FB)
    top_down metal2 $column(FB) $top(FB) $ea_pin(FB)
    top_across metal2 $ea_pin(FB) $column(FB) [expr {$channel + 0.4}]
    top_net_label FB metal2 $column(FB) [expr {$ea_pin(FB) + 5.0}]

    # VSNS from the divider to the right edge
    set vsns_y [expr {$fb_top + 0.6}]
    paint_box metal2 [expr {$vsns_pad - 1.2}] [expr {$fb_top - 0.4}] [expr {$vsns_pad + 1.2}] [expr {$vsns_y + 0.4}]
    paint_box metal2 $vsns_pad [expr {$vsns_y - 0.4}] $right [expr {$vsns_y + 0.4}]

    # NW exists only inside the pass cell
    top_net_label NW metal2 [expr {$pass_x + 1.4}] 41.0

    # Ports
    set edge [expr {$right - 0.7}]
    port_label VIN metal2 $edge $vin_bottom $right $pass_top 1
    port_label VSS metal2 $edge 0 $right $rail 2
    port_label VOUT metal2 $edge $vout_bottom $right $vout_top 3
    port_label VSNS metal2 $edge [expr {$vsns_y - 0.4}] $right [expr {$vsns_y + 0.4}] 4
    foreach {name index} {VREF 5 IBIAS 6 EN 7} {
        set y $bias_pin($name)
        port_label $name metal1 0 [expr {$y - 0.2}] [expr {$channel + 0.5}] [expr {$y + 0.2}] $index
    }

    # Magic 8.3 drops the RPM layer from a resistor cell that is written a
    # second time in one Magic run. Extracting first clears the stale marks.
    file mkdir build/layout/extract
    extract path build/layout/extract
    extract all

    select top cell
    file mkdir build/layout
    gds write build/layout/ldo.gds

    # LEF view
    foreach {name class use} {
        VIN inout power  VSS inout ground  VOUT output power  VSNS input signal
        VREF input signal  IBIAS input signal  EN input signal
    } {
        port $name class $class
        port $name use $use
    }
    # With -pinonly the pins are the labelled port boxes alone, and the rest
    # of each net goes into OBS, so a router lands only on the edge strips.
    file mkdir build/lef
    lef write build/lef/ldo.lef -pinonly
}

draw_ldo_bias
draw_ldo_ea
draw_ldo_drv
draw_ldo_pass
draw_ldo_fb
draw_ldo
quit -noprompt
