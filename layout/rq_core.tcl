# PITCHES
# All lengths in um. The array keeps the generator's own pitch (1.2 um between units' met3),
# centred under the OTA row, which spans x = 0 to 279.
set centre 139.5
set pitch_x 23.06
set pitch_y 21.6
set columns 10
set rows 4
set x_first [expr {$centre - ($columns - 1) * $pitch_x / 2.0}]
set y_first 10.2

# Unit MIM as the generator draws it, about its origin, unflipped (the bottom-plate contact strip on its right)
set plate_left -10.535
set plate_right 9.075
set bottom_half_x 10.93
set bottom_half_y 10.2

# Plate tracks on met4, in the gap on the open side of a unit or between plate and its own strip.
# A plate is wide metal, so a track keeps 0.4 um from it (met4.5b).
set track 0.5
set track_open 11.35
set track_strip 9.75
set stub 2.0

# Band above the top row: merge pieces, jumpers, two bars, trunks
set y_rows_top [expr {$y_first + ($rows - 1) * $pitch_y + $bottom_half_y}]
set y_merge [expr {$y_rows_top + 1.0}]
set y_merge_top [expr {$y_rows_top + 1.7}]
set y_bar_low [expr {$y_rows_top + 2.0}]
set y_bar_high [expr {$y_rows_top + 3.3}]
set bar 1.0
set y_top [expr {$y_rows_top + 6.0}]
set trunk 1.0
set strap 2.0
set stub_m2 0.4

# Precharge switches: three columns (inverter, lp gate, bp gate), nfet row under pfet row
set block_left 1.0
set block_width 13.0
set column_inv 3.0
set column_lp 7.0
set column_bp 11.0
set y_pfet [expr {$y_rows_top - 3.2}]
set y_nfet [expr {$y_pfet - 2.4}]

set trim_x 259.0

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via of the kit's minimum size (or larger) centred on x y, drawn by the kit's own procedure.
proc via {kind x y {size 0}} {
    set minimum [dict get {via1 0.26 via2 0.28 via3 0.32 mcon 0.17} $kind]
    if {$size < $minimum} {set size $minimum}
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# The generator places a new device by its bounding box, so we keep only the cell it makes and
# place copies by their origin.
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $cell
}

proc place {name cell x y {orient {}}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Port numbers follow rq_core's port order.
proc pin {name index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# make layout draws rq_ota first into a fresh build/layout. Loading it before any device is
# generated keeps the generator's new cell names clear of the unit's own subcells.
cd build/layout
drc off
load rq_ota
load rq_core
catch {cellname delete (UNNAMED)}
select top cell

# CAPACITOR ARRAY
# Checkerboard: C1 (bp) where row + column is even. The right half is mirrored, so the array is
# symmetric about the centre line with bp and lp exchanged.
set unit_cell [generate sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set count(bp) 0
set count(lp) 0
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$x_first + $c * $pitch_x}]
    set flip [expr {$c >= $columns / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y_first + $r * $pitch_y}]
        set net [expr {($r + $c) % 2 ? "lp" : "bp"}]
        set cap [expr {$net eq "bp" ? "XC1" : "XC2"}]
        incr count($net)
        place ${cap}_$count($net) $unit_cell $x $y [expr {$flip ? "h" : ""}]
    }
}

# BOTTOM PLATES
# One met3 sheet under the whole array joins every bottom plate to vssa.
set x_sheet_left [expr {$x_first - $bottom_half_x}]
set x_sheet_right [expr {$x_first + ($columns - 1) * $pitch_x + $bottom_half_x}]
rect m3 $x_sheet_left 0 $x_sheet_right $y_rows_top

# PLATE TRACKS
# Each column has one track on each side, one for rows 0 and 2 and one for rows 1 and 3, so every
# column gives bp and lp one track each. Rows 0 and 2 take the left track in the left half and the
# right track in the right half.
set tracks {}
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$x_first + $c * $pitch_x}]
    set flip [expr {$c >= $columns / 2}]
    if {$flip} {
        set left [expr {$x - $track_strip}]
        set right [expr {$x + $track_open}]
        set left_edge [expr {$x - $plate_right}]
        set right_edge [expr {$x - $plate_left}]
        set sides [list $left $left_edge {1 3} $right $right_edge {0 2}]
    } else {
        set left [expr {$x - $track_open}]
        set right [expr {$x + $track_strip}]
        set left_edge [expr {$x + $plate_left}]
        set right_edge [expr {$x + $plate_right}]
        set sides [list $left $left_edge {0 2} $right $right_edge {1 3}]
    }
    foreach {xt edge served} $sides {
        set net [expr {([lindex $served 0] + $c) % 2 ? "lp" : "bp"}]
        set y_low [expr {$y_first + [lindex $served 0] * $pitch_y - $stub / 2.0}]
        rect m4 [expr {$xt - $track / 2.0}] $y_low [expr {$xt + $track / 2.0}] $y_merge_top
        foreach r $served {
            set y [expr {$y_first + $r * $pitch_y}]
            set inner [expr {$edge < $xt ? $edge - 0.2 : $edge + 0.2}]
            rect m4 [expr {min($inner, $xt)}] [expr {$y - $stub / 2.0}] [expr {max($inner, $xt)}] [expr {$y + $stub / 2.0}]
        }
        lappend tracks [list $xt $net]
    }
}

# Tracks of one net on either side of a bottom-plate strip form a group.
set groups {}
foreach t [lsort -real -index 0 $tracks] {
    lassign $t xt net
    if {[llength $groups] > 0} {
        lassign [lindex $groups end] g_left g_right g_net
        if {$g_net eq $net && $xt - $g_right < 3.0} {
            lset groups end [list $g_left $xt $net]
            continue
        }
    }
    lappend groups [list $xt $xt $net]
}

# BAND
# Every group joins on a merge piece and climbs on met3 to its net's bar. bp has the lower bar in
# the left half and the upper one in the right half, lp the reverse, so the band is a mirror image
# with bp and lp exchanged. Each jumper runs under both bars.
proc bar_y {net x} {
    global centre y_bar_low y_bar_high
    return [expr {($x < $centre) == ($net eq "bp") ? $y_bar_low : $y_bar_high}]
}
set y_jumper [expr {$y_bar_high + 0.55}]
set reach(bp) 0
set reach(lp) 0
foreach g $groups {
    lassign $g g_left g_right net
    set x1 [expr {$g_left - $track / 2.0}]
    set x2 [expr {$g_right + $track / 2.0}]
    set middle [expr {($g_left + $g_right) / 2.0}]
    set reach($net) [expr {max($reach($net), $x2)}]
    rect m4 $x1 $y_merge $x2 $y_merge_top
    rect m3 [expr {$middle - 0.3}] [expr {$y_merge + 0.2}] [expr {$middle + 0.3}] $y_jumper
    via via3 $middle [expr {$y_merge + 0.41}]
    via via3 $middle [expr {[bar_y $net $middle] + $bar / 2.0}]
}

# Bars, and the crossing at the centre line: bp rises on met4, lp passes under it on met3.
set y_low_middle [expr {$y_bar_low + $bar / 2.0}]
set y_high_middle [expr {$y_bar_high + $bar / 2.0}]
set x_rise [expr {$centre - 0.3}]
set x_under_left [expr {$centre - 0.9}]
set x_under_right [expr {$centre + 0.9}]
rect m4 [expr {$column_bp + 0.5}] $y_bar_low [expr {$x_rise + 0.6}] [expr {$y_bar_low + $bar}]
rect m4 $x_rise $y_bar_low [expr {$x_rise + 0.6}] [expr {$y_bar_high + $bar}]
rect m4 $x_rise $y_bar_high $reach(bp) [expr {$y_bar_high + $bar}]
rect m4 [expr {$column_lp + 0.5}] $y_bar_high [expr {$x_rise - 0.3}] [expr {$y_bar_high + $bar}]
rect m4 [expr {$x_rise + 0.9}] $y_bar_low $reach(lp) [expr {$y_bar_low + $bar}]
via via3 $x_under_left $y_high_middle
rect m3 [expr {$x_under_left - 0.21}] [expr {$y_low_middle - 0.21}] [expr {$x_under_left + 0.21}] [expr {$y_high_middle + 0.21}]
rect m3 [expr {$x_under_left - 0.21}] [expr {$y_low_middle - 0.21}] [expr {$x_under_right + 0.21}] [expr {$y_low_middle + 0.21}]
via via3 $x_under_right $y_low_middle

# TRUNKS
# Mirror images about the centre line, each rising from its net's lower bar on met3 as the jumpers do.
set x_trunk(bp) [expr {$centre - $pitch_x / 2.0}]
set x_trunk(lp) [expr {$centre + $pitch_x / 2.0}]
set y_trunk [expr {$y_bar_high + $bar + 0.3}]
foreach {net index} {bp 9 lp 10} {
    set x $x_trunk($net)
    via via3 $x $y_low_middle
    rect m3 [expr {$x - 0.3}] [expr {$y_bar_low + 0.2}] [expr {$x + 0.3}] [expr {$y_trunk + 0.42}]
    via via3 $x [expr {$y_trunk + 0.21}]
    rect m4 [expr {$x - $trunk / 2.0}] $y_trunk [expr {$x + $trunk / 2.0}] $y_top
    pin $net $index m4 [expr {$x - $trunk / 2.0}] [expr {$y_top - 0.5}] [expr {$x + $trunk / 2.0}] $y_top
}

# VSSA STRAPS
# Set in from the sheet's ends, clear of the outer lp jumper.
set x_strap_left [expr {$x_sheet_left + 0.5}]
set x_strap_right [expr {$x_sheet_right - 0.5}]
rect m3 $x_strap_left [expr {$y_rows_top - 0.5}] [expr {$x_strap_left + $strap}] $y_top
rect m3 [expr {$x_strap_right - $strap}] [expr {$y_rows_top - 0.5}] $x_strap_right $y_top
pin vssa 2 m3 $x_strap_left [expr {$y_top - 0.5}] [expr {$x_strap_left + $strap}] $y_top
pin vssa 2 m3 [expr {$x_strap_right - $strap}] [expr {$y_top - 0.5}] $x_strap_right $y_top

# TRIM UNIT
# XC2_TRIM hangs on the outer lp track beside row 3, its bottom plate joined to the sheet.
set trim_cell [generate sky130_fd_pr__cap_mim_m3_1 w 6.1 l 6.1]
set y_trim [expr {$y_first + ($rows - 1) * $pitch_y}]
place XC2_TRIM $trim_cell $trim_x $y_trim
set x_outer [expr {$x_first + ($columns - 1) * $pitch_x + $track_open}]
# The join covers the space between the two bottom plates, which sit closer than capm.2b allows.
rect m3 [expr {$x_sheet_right - 0.1}] [expr {$y_trim - 5.0}] [expr {$trim_x - 3.9}] [expr {$y_trim + 5.0}]
rect m4 $x_outer [expr {$y_trim - $stub / 2.0}] [expr {$trim_x - 3.4}] [expr {$y_trim + $stub / 2.0}]

# PRECHARGE SWITCHES
set inverter_n [generate sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0]
set inverter_p [generate sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0]
set gate_n [generate sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0]
set gate_p [generate sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0]
place XMINVN $inverter_n $column_inv $y_nfet
place XMINVP $inverter_p $column_inv $y_pfet
place XMLPN $gate_n $column_lp $y_nfet
place XMLPP $gate_p $column_lp $y_pfet
place XMBPN $gate_n $column_bp $y_nfet
place XMBPP $gate_p $column_bp $y_pfet
set block_right [expr {$block_left + $block_width}]
set y_middle [expr {($y_nfet + $y_pfet) / 2.0}]

# Taps and well
set y_ptap [expr {$y_nfet - 1.9}]
box [um $block_left] [um $y_ptap] [um $block_right] [um [expr {$y_ptap + 0.17}]]
sky130::subconn_draw
box [um [expr {$block_left + 0.2}]] [um $y_ptap] [um [expr {$block_right - 0.2}]] [um [expr {$y_ptap + 0.17}]]
sky130::mcon_draw
rect m1 $block_left [expr {$y_ptap - 0.06}] $block_right [expr {$y_ptap + 0.23}]
set y_ntap [expr {$y_pfet + 1.25}]
rect nsc $block_left $y_ntap $block_right [expr {$y_ntap + 0.17}]
rect li [expr {$block_left - 0.08}] $y_ntap [expr {$block_right + 0.08}] [expr {$y_ntap + 0.17}]
rect nsd [expr {$block_left - 0.12}] $y_ntap [expr {$block_right + 0.12}] [expr {$y_ntap + 0.17}]
box [um [expr {$block_left + 0.2}]] [um $y_ntap] [um [expr {$block_right - 0.2}]] [um [expr {$y_ntap + 0.17}]]
sky130::mcon_draw
rect m1 $block_left [expr {$y_ntap - 0.06}] $block_right [expr {$y_ntap + 0.23}]
rect nwell [expr {$block_left - 0.4}] [expr {$y_pfet - 0.8}] [expr {$block_right + 0.4}] [expr {$y_ntap + 0.6}]

# Gate lines on li: pre under the nfets, pre_n over the pfets
set y_pre [expr {$y_nfet - 1.0}]
rect li [expr {$column_inv + 0.7}] $y_pre [expr {$column_bp + 0.3}] [expr {$y_pre + 0.17}]
rect li [expr {$column_inv - 0.3}] [expr {$y_pfet + 0.5}] [expr {$column_bp + 0.3}] [expr {$y_pfet + 0.75}]
foreach column [list $column_lp $column_bp] {
    rect li [expr {$column - 0.085}] [expr {$y_pre + 0.1}] [expr {$column + 0.085}] [expr {$y_nfet - 0.45}]
}
rect li [expr {$column_inv - 0.085}] [expr {$y_nfet + 0.45}] [expr {$column_inv + 0.085}] [expr {$y_pfet - 0.5}]

# Inverter: sources to the rails, drains to pre
rect m1 [expr {$column_inv - 1.05}] [expr {$y_nfet - 0.21}] [expr {$column_inv - 0.4}] [expr {$y_nfet + 0.21}]
rect m1 [expr {$column_inv - 1.05}] [expr {$y_ptap - 0.06}] [expr {$column_inv - 0.75}] [expr {$y_nfet + 0.21}]
rect m1 [expr {$column_inv - 1.05}] [expr {$y_pfet - 0.21}] [expr {$column_inv - 0.4}] [expr {$y_pfet + 0.21}]
rect m1 [expr {$column_inv - 1.05}] [expr {$y_pfet - 0.21}] [expr {$column_inv - 0.75}] [expr {$y_ntap + 0.23}]
foreach y [list $y_nfet $y_pfet] {
    rect m1 [expr {$column_inv + 0.4}] [expr {$y - 0.21}] [expr {$column_inv + 1.05}] [expr {$y + 0.21}]
}
rect m1 [expr {$column_inv + 0.75}] [expr {$y_pre - 0.06}] [expr {$column_inv + 1.05}] [expr {$y_pfet + 0.21}]
via mcon [expr {$column_inv + 0.9}] [expr {$y_pre + 0.085}]

# Transmission gates: sources on vcm, drains on bp or lp
# The gate pads of a 0.15 um device are under met1's minimum area, so each grows away from the device.
foreach column [list $column_lp $column_bp] {
    rect m1 [expr {$column - 0.145}] [expr {$y_nfet + 0.37}] [expr {$column + 0.145}] [expr {$y_nfet + 0.67}]
    rect m1 [expr {$column - 0.145}] [expr {$y_nfet - 0.67}] [expr {$column + 0.145}] [expr {$y_nfet - 0.37}]
    rect m1 [expr {$column - 0.145}] [expr {$y_pfet + 0.415}] [expr {$column + 0.145}] [expr {$y_pfet + 0.715}]
    rect m1 [expr {$column - 0.145}] [expr {$y_pfet - 0.715}] [expr {$column + 0.145}] [expr {$y_pfet - 0.415}]
    foreach y [list $y_nfet $y_pfet] {
        rect m1 [expr {$column - 0.95}] [expr {$y - 0.21}] [expr {$column - 0.2}] [expr {$y + 0.21}]
        rect m1 [expr {$column + 0.2}] [expr {$y - 0.21}] [expr {$column + 0.95}] [expr {$y + 0.21}]
    }
    rect m1 [expr {$column - 0.95}] [expr {$y_nfet - 0.21}] [expr {$column - 0.65}] [expr {$y_pfet + 0.21}]
    rect m1 [expr {$column + 0.65}] [expr {$y_nfet - 0.21}] [expr {$column + 0.95}] [expr {$y_pfet + 0.21}]
    via via1 [expr {$column - 0.8}] $y_middle
    set x [expr {$column + 0.8}]
    via via1 $x $y_pfet
    via via2 $x $y_pfet
    rect m3 [expr {$x - 0.3}] [expr {$y_pfet - 0.3}] [expr {$x + 0.3}] [expr {$y_pfet + 0.3}]
    via via3 $x $y_pfet
}

# Drops from the bars
set x_lp_drop [expr {$column_lp + 0.8}]
set x_bp_drop [expr {$column_bp + 0.8}]
rect m4 [expr {$x_lp_drop - 0.3}] [expr {$y_pfet - 0.2}] [expr {$x_lp_drop + 0.3}] [expr {$y_bar_high + $bar}]
rect m4 [expr {$x_bp_drop - 0.3}] [expr {$y_pfet - 0.2}] [expr {$x_bp_drop + 0.3}] [expr {$y_bar_low + $bar}]

# Stubs to the top edge on met2
set x_vssa 1.2
set x_vcm 5.0
set x_pre_n 9.0
set x_vdda 13.0
proc stub {name index x y} {
    global stub_m2 y_top
    set half [expr {$stub_m2 / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] $y_top
    pin $name $index m2 [expr {$x - $half}] [expr {$y_top - 0.5}] [expr {$x + $half}] $y_top
}
via via1 $x_vssa [expr {$y_ptap + 0.085}]
stub vssa 2 $x_vssa [expr {$y_ptap + 0.085}]
rect m2 [expr {$x_vcm - $stub_m2 / 2.0}] [expr {$y_middle - 0.18}] [expr {$column_bp - 0.67}] [expr {$y_middle + 0.18}]
stub vcm 4 $x_vcm $y_middle
rect m1 [expr {$x_pre_n - 0.25}] [expr {$y_pfet + 0.45}] [expr {$x_pre_n + 0.25}] [expr {$y_pfet + 0.85}]
via mcon $x_pre_n [expr {$y_pfet + 0.625}]
via via1 $x_pre_n [expr {$y_pfet + 0.65}]
stub pre_n 5 $x_pre_n [expr {$y_pfet + 0.65}]
via via1 $x_vdda [expr {$y_ntap + 0.085}]
stub vdda 1 $x_vdda [expr {$y_ntap + 0.085}]

# Switch ground to the array's sheet
set y_ground [expr {$y_top - 0.9}]
via via2 $x_vssa $y_ground
rect m3 [expr {$x_vssa - 0.2}] [expr {$y_ground - 0.3}] [expr {$x_strap_left + $strap}] [expr {$y_ground + 0.3}]

# OTA ROW
# Ten units at one pitch, OTA1 OTA2 OTA1 OTA2 OTA3 OTA3 OTA2 OTA1 OTA2 OTA1, so that the three
# OTAs share one centroid. The row starts right of the switch stubs, which rise past it on met2.
set unit_width 25.6
set unit_height 43.7
set unit_pitch 26.6
set row_x0 20.3
set pin_x [dict create inp 9.75 inn 13.61 out 24.6 ib 11.6]
set order {OTA1A OTA2A OTA1B OTA2B OTA3A OTA3B OTA2C OTA1C OTA2D OTA1D}
set nets [dict create \
    OTA1 [dict create inp vcm inn lp out bp ib ib1] \
    OTA2 [dict create inp bp inn vcm out lp ib ib2] \
    OTA3 [dict create inp vin inn bp out bp ib ib3]]

# Channel between the array's band and the row, from the bottom: a free band for the trunks'
# jogs on met4, the signal tracks on met3, then the bp and lp tracks on met4 under the row.
set y_channel [expr {$y_top + 2.0}]
set signal_track 0.6
set signal_pitch 1.4
set signals {vcm vin ib3 ib2 ib1}
set y_signal_first [expr {$y_channel + 2.5}]
foreach net $signals {
    set y_track($net) [expr {$y_signal_first + [lsearch $signals $net] * $signal_pitch}]
}
set y_track(bp) [expr {$y_signal_first + [llength $signals] * $signal_pitch + 0.8}]
set y_track(lp) [expr {$y_track(bp) + 2.0}]
set plate_track 1.0
set y_row [expr {$y_track(lp) + $plate_track / 2.0 + 2.0}]
set row_x1 [expr {$row_x0 + ([llength $order] - 1) * $unit_pitch + $unit_width}]

set column 0
foreach name $order {
    place X$name rq_ota [expr {$row_x0 + $column * $unit_pitch}] $y_row
    incr column
}

# Rails across the gaps between units
rect m1 $row_x0 $y_row $row_x1 [expr {$y_row + 1.2}]
rect m1 $row_x0 [expr {$y_row + $unit_height - 1.2}] $row_x1 [expr {$y_row + $unit_height}]

# SIGNAL AND PLATE TRACKS
set x_track_left [expr {$x_vcm - 0.3}]
set x_track_right [expr {$row_x1 - 0.5}]
foreach net $signals {
    set y $y_track($net)
    rect m3 $x_track_left [expr {$y - $signal_track / 2.0}] $x_track_right [expr {$y + $signal_track / 2.0}]
}
foreach net {bp lp} {
    set y $y_track($net)
    rect m4 $row_x0 [expr {$y - $plate_track / 2.0}] $row_x1 [expr {$y + $plate_track / 2.0}]
}

# DROPS
# Each unit pin continues down on met2 to its net's track. A plate net steps up to met4 through a
# small met3 pad, which the signal tracks below never reach.
set column 0
foreach name $order {
    set kind [string range $name 0 3]
    set x0 [expr {$row_x0 + $column * $unit_pitch}]
    dict for {port x} $pin_x {
        set net [dict get $nets $kind $port]
        set x [expr {$x0 + $x}]
        set y $y_track($net)
        rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y_row + 0.5}]
        via via2 $x $y
        if {$net eq "bp" || $net eq "lp"} {
            rect m3 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
            via via3 $x $y
        }
    }
    incr column
}

# TRUNKS TO THE TRACKS
# bp rises straight to its track. lp jogs on met4 in the free band to a point between pins, then
# passes under bp's track on met3.
proc clear_x {x_wanted} {
    global row_x0 unit_pitch pin_x order
    set pins {}
    for {set column 0} {$column < [llength $order]} {incr column} {
        dict for {port x} $pin_x {lappend pins [expr {$row_x0 + $column * $unit_pitch + $x}]}
    }
    set x $x_wanted
    while {1} {
        set near 0
        foreach p $pins {if {abs($p - $x) < 1.5} {set near 1}}
        if {!$near} {return $x}
        set x [expr {$x + 0.5}]
    }
}
set y_jog [expr {$y_channel + 0.8}]
foreach net {bp lp} {
    set x $x_trunk($net)
    set x_up [clear_x $x]
    rect m4 [expr {$x - $trunk / 2.0}] $y_top [expr {$x + $trunk / 2.0}] [expr {$y_jog + $trunk / 2.0}]
    rect m4 [expr {min($x, $x_up) - $trunk / 2.0}] [expr {$y_jog - $trunk / 2.0}] [expr {max($x, $x_up) + $trunk / 2.0}] [expr {$y_jog + $trunk / 2.0}]
    if {$net eq "bp"} {
        rect m4 [expr {$x_up - $trunk / 2.0}] $y_jog [expr {$x_up + $trunk / 2.0}] $y_track(bp)
    } else {
        set y_under [expr {$y_track(bp) - $plate_track / 2.0 - 0.6}]
        rect m4 [expr {$x_up - $trunk / 2.0}] $y_jog [expr {$x_up + $trunk / 2.0}] [expr {$y_under + 0.2}]
        via via3 $x_up $y_under
        rect m3 [expr {$x_up - 0.3}] [expr {$y_under - 0.3}] [expr {$x_up + 0.3}] [expr {$y_track(lp) + 0.3}]
        via via3 $x_up $y_track(lp)
    }
}

# SWITCH STUBS
# vcm joins its track; vdda rises past the row's left end to the upper rail.
rect m2 [expr {$x_vcm - 0.2}] $y_top [expr {$x_vcm + 0.2}] [expr {$y_track(vcm) + 0.3}]
via via2 $x_vcm $y_track(vcm)
set y_vdda_rail [expr {$y_row + $unit_height - 0.6}]
rect m2 [expr {$x_vdda - 0.2}] $y_top [expr {$x_vdda + 0.2}] [expr {$y_vdda_rail + 0.3}]
rect m1 [expr {$x_vdda - 0.3}] [expr {$y_vdda_rail - 0.6}] $row_x0 [expr {$y_vdda_rail + 0.6}]
via via1 $x_vdda $y_vdda_rail

# VSSA TO THE ROW
# Each of the array's straps steps down to met2 under the channel and rises to the lower rail in
# the nearest gap between units.
set y_ground_jog [expr {$y_top + 0.9}]
foreach x_strap [list [expr {$x_strap_left + $strap / 2.0}] [expr {$x_strap_right - $strap / 2.0}]] {
    set gap [expr {round(($x_strap - $row_x0 - $unit_width) / $unit_pitch)}]
    set gap [expr {max(0, min($gap, [llength $order] - 2))}]
    set x_gap [expr {$row_x0 + $gap * $unit_pitch + ($unit_width + $unit_pitch) / 2.0}]
    rect m3 [expr {$x_strap - 0.5}] [expr {$y_top - 0.5}] [expr {$x_strap + 0.5}] [expr {$y_ground_jog + 0.3}]
    via via2 $x_strap $y_ground_jog
    rect m2 [expr {min($x_strap, $x_gap) - 0.3}] [expr {$y_ground_jog - 0.3}] [expr {max($x_strap, $x_gap) + 0.3}] [expr {$y_ground_jog + 0.3}]
    rect m2 [expr {$x_gap - 0.3}] [expr {$y_ground_jog - 0.3}] [expr {$x_gap + 0.3}] [expr {$y_row + 0.6}]
    via via1 $x_gap [expr {$y_row + 0.6}]
}

# PORTS OF THE ROW
foreach {net index} {vin 3 ib1 6 ib2 7 ib3 8} {
    set y $y_track($net)
    pin $net $index m3 $x_track_left [expr {$y - $signal_track / 2.0}] [expr {$x_track_left + 0.6}] [expr {$y + $signal_track / 2.0}]
}

# OUTPUT
select top cell
writeall force
gds write rq_core
quit -noprompt
