# hp_poly layout: three-stage RC polyphase, output capacitors, trim banks and switches
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hp_poly.tcl

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/hp_poly.gds"}]

# internal units of 5 nm
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# MIM of side w, lower left of the capm at (x, y): bottom plate on m3, top plate on m4
proc mim {x y w} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $w + 0.14}] [expr {$y + $w + 0.14}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $w}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $w - 0.2}]
    rect m4 [expr {$x + 0.14}] [expr {$y + 0.14}] [expr {$x + $w - 0.14}] [expr {$y + $w - 0.14}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# devices from the kit's generators
set res_stage [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 5.31 guard 0]
set res_load [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 20.5 guard 0]
foreach width {6.8 3.4 1.7 0.85 0.43} {
    set switch($width) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $width l 0.35 nf 1 guard 0 topc 0 botc 1]
}
foreach cell [list $res_stage $res_load] name {stage load} {
    load $cell
    select top cell
    set bbox [box values]
    set res_half($name) [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 400.0}]
}

load hp_poly -silent
box values 0 0 0 0

# floorplan
set left -2.5
set slot_x0 24.0
set slot_pitch 34.0
set cap_side {19.3 14.9 11.5}
set cap_gap 2.5
set output_right [expr {$slot_x0 + 4 * $slot_pitch}]
set track_width 0.3
# 1.7 um to each shield: closer, the sidewall to the shields costs more than the fringe they take away
set track_pitch 2.0
set margin 1.6
set resistor_x {2.0 6.0 10.0 14.0 18.0 22.0}
set dummy_x {2.0 22.0}
set branches {0 90 180 270}

# full-width m2 tracks, one per net, each between two vss shields
# Every node then has the same length and the same neighbours along its track, and every stub crosses
# its whole channel, so each node crosses the others alike whatever its place in the order (DR41).
proc channel {top names {shielded 1} {extent ""}} {
    global track left right track_width track_pitch margin dummy_x span
    if {$extent ne ""} { set right $extent }
    set half [expr {$track_width / 2.0}]
    set y [expr {$top - $margin - $half}]
    set entries {}
    foreach name $names {
        if {$shielded} { lappend entries "" }
        lappend entries $name
    }
    if {$shielded} { lappend entries "" }
    foreach name $entries {
        rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        if {$name eq ""} {
            foreach x $dummy_x { via1 $x $y }
        } else {
            lappend track($name) $y
        }
        lappend levels $y
        set y [expr {$y - $track_pitch}]
    }
    foreach name $names { set span($name) [list [lindex $levels 0] [lindex $levels end]] }
    return [expr {$y + $track_pitch - $half - $margin}]
}

proc track_y {name} {
    global track
    return [lindex $track($name) end]
}

proc channel_top {name} { global span; return [expr {[lindex $span($name) 0] + 0.15}] }
proc channel_bottom {name} { global span; return [expr {[lindex $span($name) 1] - 0.15}] }

# resistor with m1 stubs from its end contacts to two tracks
proc resistor {cell half x ycenter net_top net_bottom} {
    place $cell $x $ycenter
    set top [expr {$ycenter + $half - 0.5}]
    set bottom [expr {$ycenter - $half + 0.5}]
    set yt [track_y $net_top]
    rect m1 [expr {$x - 0.25}] $top [expr {$x + 0.25}] [channel_top $net_top]
    via1 $x $yt
    if {$net_bottom ne ""} {
        set yb [track_y $net_bottom]
        rect m1 [expr {$x - 0.25}] [channel_bottom $net_bottom] [expr {$x + 0.25}] $bottom
        via1 $x $yb
    }
}

# output capacitor: bottom plate up to its s3 track, top plate out on m4 to the output line
# The bottom plate and its fringe sit on s3, where a femtofarad moves the trim reach about a tenth as
# much as on the output, which the high-impedance R_L node would otherwise carry.
proc output_cap {x ytop w net_s3 line_x} {
    set y [expr {$ytop - 0.14 - $w}]
    mim $x $y $w
    set yt [track_y $net_s3]
    rect m3 [expr {$x + 0.65}] [expr {$y + $w}] [expr {$x + 1.25}] [channel_top $net_s3]
    via2 [expr {$x + 0.95}] $yt
    set tab_y [expr {$y + 1.0}]
    rect m4 [expr {$x + $w - 0.5}] [expr {$tab_y - 0.3}] [expr {$line_x + 0.25}] [expr {$tab_y + 0.3}]
    via3 $line_x $tab_y
    return $y
}

# polyphase capacitor: top plate up to the track above, bottom plate down to the track below
proc stage_cap {x ytop w net_top net_bottom} {
    set y [expr {$ytop - 0.14 - $w}]
    mim $x $y $w
    set yt [track_y $net_top]
    rect m4 [expr {$x + 0.6}] [expr {$y + $w - 0.5}] [expr {$x + 1.2}] [channel_top $net_top]
    via3 [expr {$x + 0.9}] $yt
    rect m3 [expr {$x + 0.65}] [expr {$yt - 0.22}] [expr {$x + 1.92}] [expr {$yt + 0.22}]
    via2 [expr {$x + 1.7}] $yt
    if {$net_bottom ne ""} {
        set yb [track_y $net_bottom]
        rect m3 [expr {$x + $w - 1.2}] [channel_bottom $net_bottom] [expr {$x + $w - 0.6}] $y
        via2 [expr {$x + $w - 0.9}] $yb
    }
    return $y
}

# each stage's capacitors at their own pitch, so a stage channel ends where its row ends
# The 2.5 um gap keeps the coupling between neighbouring nodes near that of the old 22.5 um pitch.
proc stage_x {stage index} {
    global slot_x0 cap_side cap_gap
    return [expr {$slot_x0 + $index * ([lindex $cap_side [expr {$stage - 1}]] + $cap_gap) + 1.0}]
}

proc stage_right {stage} {
    global cap_side
    return [expr {[stage_x $stage 3] + [lindex $cap_side [expr {$stage - 1}]] + 0.5}]
}
set right [stage_right 1]

proc node {stage branch} {
    if {$stage == 0} {
        return [dict get {0 inp 90 vcm_a 180 inn 270 vcm_b} $branch]
    }
    return "s${stage}_$branch"
}

# input channel: vcm twice, so it matches the stage channels
set top 0.0
set y [channel $top {inp vcm_a inn vcm_b}]

# polyphase stages: resistors grouped with dummies at both ends, capacitors one per slot
foreach stage {1 2 3} side $cap_side {
    set height [expr {$side + 0.28}]
    set row_top $y
    set channel_top [expr {$row_top - $height}]
    set names {}
    foreach branch $branches { lappend names [node $stage $branch] }
    if {$stage == 3} { lappend names vcm }
    set y [channel $channel_top $names 1 [expr {$stage == 3 ? $output_right : [stage_right $stage]}]]
    set row_center [expr {$row_top - $height / 2.0}]
    foreach branch $branches index {1 2 3 4} {
        resistor $res_stage $res_half(stage) [lindex $resistor_x $index] $row_center \
            [node [expr {$stage - 1}] $branch] [node $stage $branch]
        set from [expr {($branch + 270) % 360}]
        stage_cap [stage_x $stage [expr {$index - 1}]] $row_top $side \
            [node [expr {$stage - 1}] $from] [node $stage $branch]
    }
    foreach x $dummy_x { place $res_stage $x $row_center }
}

# vcm: both input tracks and the load track joined at the left edge
rect m1 -1.75 [track_y vcm] -1.25 [track_y vcm_a]
foreach name {vcm_a vcm_b vcm} { via1 -1.5 [track_y $name] }

# output row: every slot alike, with I at both ends and Q in the middle so the centroids coincide
set outputs {ip qp qn in}
set output_node {ip s3_0 qp s3_270 qn s3_90 in s3_180}
set output_side 15.2
set output_cap_x 16.0
set row_top $y
set row_bottom [expr {$row_top - 2 * $res_half(load)}]
foreach output $outputs index {0 1 2 3} {
    set slot [expr {$slot_x0 + $index * $slot_pitch}]
    set out_x($output) [expr {$slot + 33.3}]
    set cap_y($output) [output_cap [expr {$slot + $output_cap_x}] $row_top $output_side [dict get $output_node $output] $out_x($output)]

    # R_L under the output line, its lower end stacked straight up into it
    resistor $res_load $res_half(load) $out_x($output) [expr {$row_top - $res_half(load)}] vcm ""
    set yr [expr {$row_bottom + 1.0}]
    via1 $out_x($output) $yr
    via2 $out_x($output) [expr {$yr + 0.6}]
    rect m2 [expr {$out_x($output) - 0.2}] $yr [expr {$out_x($output) + 0.2}] [expr {$yr + 0.6}]
}
set y [expr {$row_bottom - 1.5}]

# trim banks: one 10 x 10 array per output, the ring of units around the 63 real ones is dummies
# Bits run in rows from the bottom (b2 b1 b0 and a dummy, b3, b4 two rows, b5 four rows), the same in
# every slot, so the slot order ip qp qn in keeps the I and Q centroids of every bit together.
set unit 1.25
set unit_pitch 3.2
set real_rows 8
set bank_top [expr {$y - 0.5}]
set bank_y0 [expr {$bank_top - ($real_rows + 1) * $unit_pitch - $unit}]
set tap_y [expr {$bank_y0 - 3.5}]
set trim_top [expr {$tap_y - 1.5}]
set trim_names {}
foreach side {trim_i trim_q} { foreach bit {5 4 3 2 1 0} { lappend trim_names "$side\[$bit\]" } }
set bottom_right [expr {$slot_x0 + 4 * $slot_pitch}]
channel $trim_top $trim_names 0 $bottom_right

# each run: row, first and last column, bit, switch width, and the x of its gate line from the bank's edge
# A switch sits in the gap above its own run, so a bit node is its units, one via stack and the
# switch's drain, and every bit keeps its binary weight (DR40). Bit 4's two rows get half its width each.
# The switches sit toward the output line so the source lines stay short, and each gate line drops in a
# column gap clear of the others. Bit 5 gets two switches of half its width, above rows 4 and 6, each
# also feeding the row above through one via stack, because a switch a row gave every output 2.5 fF
# more of source line. Its gate line drops on m2 under the m4 spine, the nearest free gap to the output.
set runs {
    {6 0 7 5 6.8 15.0}
    {4 0 7 5 6.8 15.0}
    {3 0 7 4 3.4 24.6}
    {2 0 7 4 3.4 24.6}
    {1 0 7 3 3.4 21.4}
    {0 0 3 2 1.7 11.8}
    {0 4 5 1 0.85 18.2}
    {0 6 6 0 0.43 20.7}
}

proc capm_x {bank_x column} { global unit_pitch; return [expr {$bank_x + ($column + 1) * $unit_pitch}] }
proc unit_side {row column} { global unit; return $unit }
proc capm_y {row} { global bank_y0 unit_pitch; return [expr {$bank_y0 + ($row + 1) * $unit_pitch}] }

foreach output $outputs index {0 1 2 3} {
    set slot [expr {$slot_x0 + $index * $slot_pitch}]
    set bank_x [expr {$slot + 1.0}]

    # units: capm and contact, the real rows' top plates strapped on m4 to the spine
    set spine_x [expr {$slot + 15.7}]
    for {set row -1} {$row <= $real_rows} {incr row} {
        set yy [capm_y $row]
        for {set column -1} {$column <= 8} {incr column} {
            set xx [capm_x $bank_x $column]
            set side [unit_side $row $column]
            rect mimcap $xx $yy [expr {$xx + $side}] [expr {$yy + $side}]
            rect mimcc [expr {$xx + 0.2}] [expr {$yy + 0.2}] [expr {$xx + $side - 0.2}] [expr {$yy + $side - 0.2}]
        }
        if {$row >= 0 && $row < $real_rows} {
            set last [expr {$row == 0 ? 6 : 7}]
            rect m4 [expr {[capm_x $bank_x 0] + 0.14}] [expr {$yy + 0.14}] [expr {[capm_x $bank_x $last] + $unit - 0.14}] [expr {$yy + $unit - 0.14}]
        }
    }

    # switches: in the gap above each run, turned so the width lies along the row
    # The gate contact is the device's left end, the drain the lower diffusion and the source the upper one.
    set side [expr {$output in {ip in} ? "trim_i" : "trim_q"}]
    set source_rows {}
    foreach run $runs {
        lassign $run row first last bit width gate_offset
        set yy [capm_y $row]
        set x1 [expr {[capm_x $bank_x $first] - 0.14}]
        set x2 [expr {[capm_x $bank_x $last] + [unit_side $row $last] + 0.14}]
        rect m3 $x1 [expr {$yy - 0.14}] $x2 [expr {$yy + [unit_side $row $last] + 0.14}]

        set gate_x [expr {$bank_x + $gate_offset}]
        set device_y [expr {$yy + 2.1}]
        set origin_x [expr {$gate_x + $width / 2.0 + 0.32}]
        box values 0 0 0 0
        getcell $switch($width) 90 child 0 0 parent [u $origin_x] [u $device_y]
        set diff_left [expr {$origin_x - $width / 2.0 + 0.155}]
        set diff_right [expr {$diff_left + $width}]
        set center_x [expr {($diff_left + $diff_right) / 2.0}]

        # drain: via1 on the stripe, via2 just above the plate and clear of the capm
        set drain_y [expr {$device_y - 0.32}]
        set plate_lo [expr {[capm_x $bank_x $first] + 0.3}]
        set plate_hi [expr {[capm_x $bank_x $last] + $unit - 0.3}]
        set drain_x [expr {min(max($center_x, $plate_lo), $plate_hi)}]
        if {$drain_x > $diff_right - 0.1} {
            rect m1 [expr {$diff_right - 0.2}] [expr {$drain_y - 0.115}] [expr {$drain_x + 0.2}] [expr {$drain_y + 0.115}]
        } elseif {$drain_x < $diff_left + 0.1} {
            rect m1 [expr {$drain_x - 0.2}] [expr {$drain_y - 0.115}] [expr {$diff_left + 0.2}] [expr {$drain_y + 0.115}]
        }
        set via_y [expr {$yy + [unit_side $row $last] + 0.24}]
        via1 $drain_x $drain_y
        via2 $drain_x $via_y
        rect m2 [expr {$drain_x - 0.2}] $via_y [expr {$drain_x + 0.2}] $drain_y
        set drain_of($row) [list $drain_x $via_y]

        # source up to the row's source line, 0.14 um clear of the stripe
        set source_y [expr {$device_y + 0.8}]
        rect m1 [expr {$center_x - 0.15}] [expr {$device_y + 0.32}] [expr {$center_x + 0.15}] $source_y
        dict lappend source_rows $source_y $center_x

        # gate down its column gap, then on m1 across the channel to its trim track
        via1 $gate_x $device_y
        set yt [track_y "$side\[$bit\]"]
        rect m2 [expr {$gate_x - 0.15}] [expr {$trim_top - 0.3}] [expr {$gate_x + 0.15}] $device_y
        via1 $gate_x [expr {$trim_top - 0.3}]
        rect m1 [expr {$gate_x - 0.15}] [expr {$yt - 0.2}] [expr {$gate_x + 0.15}] [expr {$trim_top - 0.3}]
        via1 $gate_x $yt
    }

    # bit 4's two rows and bit 5's four make one node each: their drain stacks joined on m2
    foreach {low high} {2 3 4 6} {
        lassign $drain_of($low) x_low y_low
        lassign $drain_of($high) x_high y_high
        rect m2 [expr {$x_low - 0.2}] $y_low [expr {$x_high + 0.2}] $y_high
    }

    # bit 5's rows 5 and 7 have no switch: their plates reach the same m2 stack
    lassign $drain_of(4) x_low y_low
    foreach row {5 7} {
        set yy [capm_y $row]
        rect m3 [expr {[capm_x $bank_x 0] - 0.14}] [expr {$yy - 0.14}] [expr {[capm_x $bank_x 7] + $unit + 0.14}] [expr {$yy + $unit + 0.14}]
        set via_y [expr {$yy + $unit + 0.24}]
        via2 $x_low $via_y
        rect m2 [expr {$x_low - 0.2}] $y_low [expr {$x_low + 0.2}] $via_y
    }

    # source lines: m1 along each row, out on m2 over the dummy column to the output line
    set exit_x [expr {[capm_x $bank_x 7] + $unit + 1.0}]
    dict for {source_y centers} $source_rows {
        set from [expr {[tcl::mathfunc::min {*}$centers] - 0.15}]
        rect m1 $from [expr {$source_y - 0.15}] [expr {$exit_x + 0.2}] [expr {$source_y + 0.15}]
        via1 $exit_x $source_y
        rect m2 $exit_x [expr {$source_y - 0.15}] $out_x($output) [expr {$source_y + 0.15}]
        via2 $out_x($output) $source_y
    }
    set lowest_source [tcl::mathfunc::min {*}[dict keys $source_rows]]
    set out_label($output) [expr {$lowest_source + 1.0}]

    # dummies: each one's plates tied together and to vss on an m1 ring, so LVS drops them and s3 does not carry them
    set ring_left [expr {[capm_x $bank_x -1] - 1.0}]
    set ring_right [expr {[capm_x $bank_x 8] + $unit + 1.0}]
    set ring_top [expr {[capm_y $real_rows] + $unit + 0.9}]
    set ring_bottom [expr {[capm_y -1] - 0.9}]
    rect m1 [expr {$ring_left - 0.15}] [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
    rect m1 [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_bottom + 0.15}]
    rect m1 [expr {$ring_left - 0.15}] [expr {$tap_y}] [expr {$ring_left + 0.15}] [expr {$ring_top + 0.15}]
    rect m1 [expr {$ring_right - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
    for {set row -1} {$row <= $real_rows} {incr row} {
        foreach column {-1 0 1 2 3 4 5 6 7 8} {
            set real [expr {$row >= 0 && $row < $real_rows && $column >= 0 && $column <= 7}]
            if {$real && !($row == 0 && $column == 7)} { continue }
            set xx [capm_x $bank_x $column]
            set yy [capm_y $row]
            set cx [expr {$xx + $unit / 2.0}]
            set cy [expr {$yy + $unit / 2.0}]
            rect m4 [expr {$xx + 0.14}] [expr {$yy + 0.14}] [expr {$xx + $unit - 0.14}] [expr {$yy + $unit - 0.14}]
            if {$column == -1} {
                rect m3 [expr {$xx - 0.5}] [expr {$yy - 0.14}] [expr {$xx + $unit + 0.14}] [expr {$yy + $unit + 0.14}]
                via3 [expr {$xx - 0.28}] [expr {$cy + 0.3}]
                rect m4 [expr {$xx - 0.5}] [expr {$cy + 0.05}] [expr {$xx + 0.14}] [expr {$cy + 0.55}]
                via2 [expr {$xx - 0.28}] [expr {$cy - 0.3}]
                rect m2 $ring_left [expr {$cy - 0.5}] [expr {$xx - 0.28}] [expr {$cy - 0.1}]
                via1 $ring_left [expr {$cy - 0.3}]
            } elseif {$column == 8} {
                rect m3 [expr {$xx - 0.14}] [expr {$yy - 0.14}] [expr {$xx + $unit + 0.5}] [expr {$yy + $unit + 0.14}]
                via3 [expr {$xx + $unit + 0.28}] [expr {$cy + 0.3}]
                rect m4 [expr {$xx + $unit - 0.14}] [expr {$cy + 0.05}] [expr {$xx + $unit + 0.5}] [expr {$cy + 0.55}]
                via2 [expr {$xx + $unit + 0.28}] [expr {$cy - 0.3}]
                rect m2 [expr {$xx + $unit + 0.28}] [expr {$cy - 0.5}] $ring_right [expr {$cy - 0.1}]
                via1 $ring_right [expr {$cy - 0.3}]
            } elseif {$row == $real_rows} {
                rect m3 [expr {$xx - 0.14}] [expr {$yy - 0.14}] [expr {$xx + $unit + 0.14}] [expr {$yy + $unit + 0.5}]
                via3 [expr {$cx - 0.3}] [expr {$yy + $unit + 0.28}]
                rect m4 [expr {$cx - 0.55}] $cy [expr {$cx - 0.05}] [expr {$yy + $unit + 0.5}]
                via2 [expr {$cx + 0.3}] [expr {$yy + $unit + 0.28}]
                rect m2 [expr {$cx + 0.1}] [expr {$yy + $unit + 0.28}] [expr {$cx + 0.5}] $ring_top
                via1 [expr {$cx + 0.3}] $ring_top
            } else {
                rect m3 [expr {$xx - 0.14}] [expr {$yy - 0.5}] [expr {$xx + $unit + 0.14}] [expr {$yy + $unit + 0.14}]
                via3 [expr {$cx - 0.3}] [expr {$yy - 0.28}]
                rect m4 [expr {$cx - 0.55}] [expr {$yy - 0.5}] [expr {$cx - 0.05}] $cy
                via2 [expr {$cx + 0.3}] [expr {$yy - 0.28}]
                rect m2 [expr {$cx + 0.1}] $ring_bottom [expr {$cx + 0.5}] [expr {$yy - 0.28}]
                via1 [expr {$cx + 0.3}] $ring_bottom
            }
        }
    }

    # substrate taps, so every switch lies within 15 um of one: in the empty gap above the bottom
    # dummies for rows 0 to 3, and left of bit 4's switch in the gap above row 3 for bit 5's rows
    set taps [list [expr {[capm_y -1] + $unit + 1.0}] $ring_right [expr {[capm_y 3] + 2.1}] [expr {$bank_x + 23.8}]]
    foreach {inner_tap_y tap_end} $taps {
        rect psubdiff $ring_left [expr {$inner_tap_y - 0.3}] $tap_end [expr {$inner_tap_y + 0.3}]
        rect psubdiffcont [expr {$ring_left + 0.2}] [expr {$inner_tap_y - 0.085}] [expr {$tap_end - 0.2}] [expr {$inner_tap_y + 0.085}]
        rect li [expr {$ring_left + 0.1}] [expr {$inner_tap_y - 0.2}] [expr {$tap_end - 0.1}] [expr {$inner_tap_y + 0.2}]
        rect viali [expr {$ring_left + 0.3}] [expr {$inner_tap_y - 0.085}] [expr {$tap_end - 0.3}] [expr {$inner_tap_y + 0.085}]
        rect m1 [expr {$ring_left - 0.15}] [expr {$inner_tap_y - 0.2}] [expr {$tap_end + 0.15}] [expr {$inner_tap_y + 0.2}]
    }

    # m4 spine in the middle column gap, up to a tab of the output capacitor's bottom plate
    set tab_y [expr {$cap_y($output) - 0.7}]
    rect m4 $spine_x [expr {[capm_y 0] + 0.14}] [expr {$spine_x + 0.6}] [expr {$tab_y + 0.25}]
    rect m3 [expr {$spine_x - 0.1}] [expr {$tab_y - 0.4}] [expr {$spine_x + 0.7}] $cap_y($output)
    via3 [expr {$spine_x + 0.3}] $tab_y

    # output line: m3 from the output capacitor's top-plate tab down to the lowest source line
    rect m3 [expr {$out_x($output) - 0.25}] [expr {$lowest_source - 0.25}] [expr {$out_x($output) + 0.25}] [expr {$cap_y($output) + 1.25}]
}

# substrate tap above the switches, vss, with the resistor dummies tied to it
set tap_right $bottom_right
rect psubdiff 0 [expr {$tap_y - 0.3}] $tap_right [expr {$tap_y + 0.3}]
rect psubdiffcont 0.2 [expr {$tap_y - 0.085}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.085}]
rect li 0.1 [expr {$tap_y - 0.2}] [expr {$tap_right - 0.1}] [expr {$tap_y + 0.2}]
rect viali 0.3 [expr {$tap_y - 0.085}] [expr {$tap_right - 0.3}] [expr {$tap_y + 0.085}]
rect m1 0 [expr {$tap_y - 0.2}] $tap_right [expr {$tap_y + 0.2}]
foreach x $dummy_x { rect m1 [expr {$x - 0.25}] $tap_y [expr {$x + 0.25}] [expr {$top - 1.0}] }

# ports
port_label vss m1 0 [expr {$tap_y - 0.2}] 1.0 [expr {$tap_y + 0.2}]
foreach name {inp inn} { port_label $name m2 $left [expr {[track_y $name] - 0.15}] [expr {$left + 1.0}] [expr {[track_y $name] + 0.15}] }
port_label vcm m2 $left [expr {[track_y vcm_a] - 0.15}] [expr {$left + 0.5}] [expr {[track_y vcm_a] + 0.15}]
foreach name $trim_names { port_label $name m2 $left [expr {[track_y $name] - 0.15}] [expr {$left + 1.0}] [expr {[track_y $name] + 0.15}] }
foreach name $outputs { port_label $name m3 [expr {$out_x($name) - 0.25}] $out_label($name) [expr {$out_x($name) + 0.25}] [expr {$out_label($name) + 1.0}] }

# stream out, then Magic's full rules
# The full DRC style loads its own CIF output style, which has no RPM layer, so the GDS goes first.
select top cell
puts "hp_poly bbox [box values]"
file mkdir [file dirname $out]
gds write $out
drc style drc(full)
drc check
drc catchup
puts "hp_poly Magic DRC errors: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why [llength $boxes] [lrange $boxes 0 2]" }
quit -noprompt
