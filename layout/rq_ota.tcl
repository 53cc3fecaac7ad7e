# PITCHES
# All lengths in um, from the unit's lower-left corner. Vertical wires run on met3, so met1 and
# met2 cross them freely: the tails in a channel on the left, out on the right, and the nets
# between the quad and the cascodes straight up over the quad.
set width 25.6
set rail 1.2
set track 0.4
set centre 13.3
set x_ib 11.6

# Tail group: six slots, bottom to top
set y_tail 3.0
set slot_pitch 3.1

# Quad: four rows A B B A; the first source strip of every row
set x_quad 5.8
# 1 um gm fingers keep the gm devices' drains clear of the triode edge (cells/rq_ota.spice).
set gm_finger_width 1.0
set row_pitch 3.6

# Cascode row: a diffusion break where the drain net changes
set cascode_break 0.7

# Mirror: the source pair above the cascode pair, dummies beside the source pair
set mirror_lift 2.7
set mirror_shift 0.3
set mirror_break 0.8
# The 4.5 um mirror sits 0.5 um right of the unit's centre, so its diode drain and the cascode row
# stay where the pins are.
set mirror_centre [expr {$centre + 0.5}]
# Gate centre to gate contact centre, as the generator draws this pfet's contacts
set mirror_contact_depth 0.53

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

# met1 up to a met3 track
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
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

# Extent of one layer in a generated cell, about the cell's origin
proc extent {cell layer} {
    load $cell
    box -100um -100um 100um 100um
    select area $layer
    set values [lmap value [select bbox] {magic::i2u $value}]
    select clear
    load rq_ota
    return $values
}

proc middle {cell layer axis} {
    lassign [extent $cell $layer] x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

# Every device is placed by the centre of its gates.
proc place {name cell x y} {
    global gate
    box 0 0 0 0
    set layer [dict get $gate $cell]
    set dx [middle $cell $layer x]
    set dy [middle $cell $layer y]
    getcell $cell child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    identify $name
    select clear
}

# Height of a cell's poly contacts above its gate centre
proc contact {cell} {
    global gate
    return [expr {[middle $cell pc y] - [middle $cell [dict get $gate $cell] y]}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc ptap {x1 x2 y} {
    box [um $x1] [um $y] [um $x2] [um [expr {$y + 0.17}]]
    sky130::subconn_draw
    box [um [expr {$x1 + 0.2}]] [um $y] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.17}]]
    sky130::mcon_draw
    rect m1 $x1 [expr {$y - 0.06}] $x2 [expr {$y + 0.23}]
}

# A poly contact as the generator draws one: poly and li around a 0.17 um licon
proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# A gate bus on li, tapped to met2 through a contact over a strip that runs the other way.
proc tap {x y} {
    via mcon $x $y
    via via1 $x $y
}

proc line {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

cd build/layout
drc off
load rq_ota
catch {cellname delete (UNNAMED)}
select top cell

# DEVICES
set gate [dict create]
proc device {kind gate_layer device args} {
    global gate cells
    set cell [generate $device guard 0 {*}$args]
    dict set gate $cell $gate_layer
    dict set cells $kind $cell
}
device gm_top nfet sky130_fd_pr__nfet_01v8 w $gm_finger_width l 0.5 nf 2 topc 1 botc 0 viagate 0
device gm_bottom nfet sky130_fd_pr__nfet_01v8 w $gm_finger_width l 0.5 nf 2 topc 0 botc 1 viagate 0
device gm_dummy nfet sky130_fd_pr__nfet_01v8 w $gm_finger_width l 0.5 nf 1 topc 1 botc 0 viagate 0
device cascode_bottom nmoslvt sky130_fd_pr__nfet_01v8_lvt w 2 l 0.5 nf 2 topc 0 botc 1 viagate 0
# The mirror group's drains take no met1, and contacts over the middle 40% of each strip, so the
# input's gates lie beside less of the mirror node's li.
device cascode_mirror nmoslvt sky130_fd_pr__nfet_01v8_lvt w 2 l 0.5 nf 2 topc 0 botc 1 viagate 0 viadrn 0 diffcov 40
device cascode_single_mirror nmoslvt sky130_fd_pr__nfet_01v8_lvt w 2 l 0.5 nf 1 topc 0 botc 1 viagate 0 viadrn 0 diffcov 40
device tail_wide nfet sky130_fd_pr__nfet_01v8 w 2 l 20 nf 1 topc 1 botc 0 viagate 20
device tail_narrow nfet sky130_fd_pr__nfet_01v8 w 1 l 20 nf 1 topc 1 botc 0 viagate 20
# Gate contacts drawn below (MIRROR)
device mirror_source pfet sky130_fd_pr__pfet_01v8 w 0.42 l 4.5 nf 2 topc 0 botc 0 viagate 0
device mirror_dummy pfet sky130_fd_pr__pfet_01v8 w 0.42 l 4.5 nf 1 topc 1 botc 0 viagate 0
device mirror_cascode pfet sky130_fd_pr__pfet_01v8 w 1 l 0.25 nf 1 topc 1 botc 0 viagate 0
foreach {kind cell} $cells {set $kind $cell}

# Strip pitches: one gate and one contacted strip
set finger 0.79
set tail_end 10.145
set mirror_finger 4.79
set mirror_cascode_finger 0.54

# Cascode strips from the left: the mirror group (XMAW2 XMAW2 XMBN2), a diffusion break, the out
# group (XMAN2 and four XMBW2). The mirror's diode drain sits over strip 2.
set x_mirror_drain [expr {$mirror_centre - $mirror_finger - $mirror_shift - $mirror_cascode_finger}]
set s(0) [expr {$x_mirror_drain - 2 * $finger}]
for {set k 1} {$k <= 5} {incr k} {set s($k) [expr {$s(0) + $k * $finger}]}
set s(6) [expr {$s(5) + $cascode_break}]
for {set k 7} {$k <= 16} {incr k} {set s($k) [expr {$s(6) + ($k - 6) * $finger}]}

# Tracks. Over the quad each lands on a cascode strip, and in every quad row on its net's bus or
# over a strip clear of it (inp over unit 2's drain, inn over the sixth source strip).
# stackan keeps clear of stackbn, whose signal is in antiphase, and reaches its strip on met2.
set track_x [dict create tailb 1.0 taila 1.8 stackaw $s(1) inp $s(4) stackbn $s(5) \
    stackbw $s(8) inn $s(9) stackan [expr {$s(11) + 1.0}] out [expr {$width - 1.0}]]

# RAILS AND TAPS
set y_tail_top [expr {$y_tail + 5 * $slot_pitch}]
set y_ptap_low 0.5
set y_ptap_middle [expr {$y_tail_top + 1.5}]
set y_quad [expr {$y_ptap_middle + 2.2}]
set y_quad_top [expr {$y_quad + 3 * $row_pitch}]
set y_ptap_high [expr {$y_quad_top + 2.1}]
set y_cascode [expr {$y_ptap_high + 2.6}]
set y_mirror_cascode [expr {$y_cascode + $mirror_lift}]
set y_contact [expr {$y_mirror_cascode + [contact $mirror_cascode]}]
set y_mirror [expr {$y_contact + $mirror_contact_depth}]
set y_ntap [expr {$y_mirror + 0.21 + 0.6}]
set y_rail_high [expr {$y_ntap - 0.06}]
set height [expr {$y_rail_high + $rail}]

rect m1 0 0 $width $rail
rect m1 0 $y_rail_high $width $height
ptap 0.4 [expr {$width - 0.4}] $y_ptap_low
ptap 0.4 [expr {$width - 0.4}] $y_ptap_middle
ptap 0.4 [expr {$width - 0.4}] $y_ptap_high
# vssa joins the taps along the left edge, clear of every jog into the left channel.
rect m1 0.2 0 0.6 [expr {$y_ptap_high + 0.23}]

# n-tap under the upper rail, and one n-well for the mirror kept 0.7 um inside the sides, so
# neighbouring units' wells keep their spacing.
set x_ntap_left 1.1
set x_ntap_right [expr {$width - 1.1}]
rect nsc $x_ntap_left $y_ntap $x_ntap_right [expr {$y_ntap + 0.17}]
rect li [expr {$x_ntap_left - 0.08}] $y_ntap [expr {$x_ntap_right + 0.08}] [expr {$y_ntap + 0.17}]
rect nsd [expr {$x_ntap_left - 0.12}] $y_ntap [expr {$x_ntap_right + 0.12}] [expr {$y_ntap + 0.17}]
box [um [expr {$x_ntap_left + 0.2}]] [um $y_ntap] [um [expr {$x_ntap_right - 0.2}]] [um [expr {$y_ntap + 0.17}]]
sky130::mcon_draw
rect nwell 0.7 [expr {$y_cascode + 1.5}] [expr {$width - 0.7}] [expr {$height - 0.3}]

# TAIL GROUP
# Each stack's two devices sit at mirror slots about the group's centre (A at 0 and 5, B at 1
# and 4, the diode at 2 and 3), so the three stacks share one centroid.
set x_left [expr {$centre - $tail_end}]
set x_right [expr {$centre + $tail_end}]
set slots {
    XMTAU tail_wide taila tailastack
    XMTBU tail_wide tailb tailbstack
    XMDU tail_wide ib diode
    XMDL tail_narrow vssa diode
    XMTBL tail_narrow vssa tailbstack
    XMTAL tail_narrow vssa tailastack
}
set slot 0
foreach {name kind left right} $slots {
    set y [expr {$y_tail + $slot * $slot_pitch}]
    set y_slot($slot) $y
    set cell [set $kind]
    place $name $cell $centre $y
    set y_gate($slot) [expr {$y + [contact $cell]}]
    set half($slot) [expr {$kind eq "tail_wide" ? 1.0 : 0.5}]
    incr slot
}

# Gates on ib, and the diode's drain to its gate
foreach slot {0 1 2 3 4 5} {via via1 $x_ib $y_gate($slot)}
rect m2 [expr {$x_ib - 0.15}] 0 [expr {$x_ib + 0.15}] [expr {$y_gate(5) + 0.18}]
strip $x_left [expr {$y_slot(2) + $half(2)}] [expr {$y_gate(2) + 0.115}]
rect m1 [expr {$x_left - 0.115}] [expr {$y_gate(2) - 0.115}] [expr {$centre - 1.9}] [expr {$y_gate(2) + 0.115}]

# Left ends: the two tails to the channel, the lower devices to the middle p-tap
foreach {slot net} {0 taila 1 tailb} {
    set x [dict get $track_x $net]
    line m1 [expr {$x - 0.2}] $x_left $y_slot($slot)
    stack $x $y_slot($slot)
}
strip $x_left [expr {$y_slot(3) - $half(3)}] $y_ptap_middle

# Right ends: the middle nodes
strip $x_right $y_slot(2) $y_slot(3)
foreach {net offset low high} {tailastack 0.7 0 5 tailbstack 1.4 1 4} {
    set x [expr {$x_right + $offset}]
    foreach slot [list $low $high] {
        line m1 $x_right [expr {$x + 0.2}] $y_slot($slot)
        via via1 $x $y_slot($slot)
    }
    rect m2 [expr {$x - 0.15}] $y_slot($low) [expr {$x + 0.15}] $y_slot($high)
}

# QUAD
# Rows A B B A of ten two-finger units on shared source strips; the narrow device holds units 2
# and 7 of each row, so both devices of a pair share the row's centre. Gates on inp take their
# contacts above the row, gates on inn below, each row of contacts joined on li.
set rows {
    A taila XMAW1 stackaw inp XMAN1 stackan inn
    B tailb XMBW1 stackbw inn XMBN1 stackbn inp
    B tailb XMBW1 stackbw inn XMBN1 stackbn inp
    A taila XMAW1 stackaw inp XMAN1 stackan inn
}
set narrow_units {2 7}
set units 10
set x_source_last [expr {$x_quad + 2 * $finger * $units}]
set y_gate_top [contact $gm_top]
set y_gate_bottom [contact $gm_bottom]
set row 0
foreach {side tail wide wide_drain wide_gate narrow narrow_drain narrow_gate} $rows {
    set yc [expr {$y_quad + $row * $row_pitch}]
    set y_diffusion_top [expr {$yc + $gm_finger_width / 2.0}]
    set y_diffusion_bottom [expr {$yc - $gm_finger_width / 2.0}]
    set inp_units {}
    set inn_units {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$x_quad + (2 * $unit + 1) * $finger}]
        set is_narrow [expr {$unit in $narrow_units}]
        set name [expr {$is_narrow ? $narrow : $wide}]
        set net [expr {$is_narrow ? $narrow_gate : $wide_gate}]
        place ${name}_${row}_$unit [expr {$net eq "inp" ? $gm_top : $gm_bottom}] $x $yc
        lappend ${net}_units $unit
        if {!$is_narrow} {strip $x [expr {$yc - 1.3}] $y_diffusion_bottom}
    }

    # Dummies share the end source strips, with the gate on the tail too.
    foreach {dummy x} [list left [expr {$x_quad - $finger / 2.0}] right [expr {$x_source_last + $finger / 2.0}]] {
        place XDUMMY_${row}_$dummy $gm_dummy $x $yc
        via mcon $x [expr {$yc + [contact $gm_dummy]}]
        rect m1 [expr {$x - $finger / 2.0 - 0.115}] $y_diffusion_bottom [expr {$x + $finger / 2.0 + 0.115}] [expr {$yc + 1.3}]
    }

    # Sources up to the tail bus
    for {set unit 0} {$unit <= $units} {incr unit} {
        strip [expr {$x_quad + 2 * $unit * $finger}] $y_diffusion_top [expr {$yc + 1.3}]
    }
    set x_tail [dict get $track_x $tail]
    rect m1 [expr {$x_tail - 0.2}] [expr {$yc + 1.3}] [expr {$x_source_last + $finger + 0.115}] [expr {$yc + 1.6}]
    stack $x_tail [expr {$yc + 1.45}]

    # Wide device's drains down to their bus, narrow device's on met2
    rect m1 [expr {$x_quad + $finger - 0.115}] [expr {$yc - 1.6}] [expr {$x_source_last - $finger + 0.115}] [expr {$yc - 1.3}]
    stack [dict get $track_x $wide_drain] [expr {$yc - 1.45}]
    set x_first [expr {$x_quad + (2 * [lindex $narrow_units 0] + 1) * $finger}]
    set x_last [expr {$x_quad + (2 * [lindex $narrow_units end] + 1) * $finger}]
    foreach x [list $x_first $x_last] {via via1 $x $yc}
    line m2 [expr {$x_first - 0.13}] [expr {$x_last + 0.13}] $yc
    via via2 [dict get $track_x $narrow_drain] $yc

    # Gate buses: inp above, inn below, each tapped under its track
    foreach {net y_offset units_of_net} [list inp $y_gate_top $inp_units inn $y_gate_bottom $inn_units] {
        set first [lindex $units_of_net 0]
        set last [lindex $units_of_net end]
        set y [expr {$yc + $y_offset}]
        set x1 [expr {$x_quad + 2 * $first * $finger + $finger / 2.0 - 0.25}]
        set x2 [expr {$x_quad + 2 * ($last + 1) * $finger - $finger / 2.0 + 0.25}]
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        set x [dict get $track_x $net]
        tap $x $y
        via via2 $x $y
    }
    incr row
}

# CASCODES
# Grouped by drain net, so the mirror node's strips lie within 3.2 um, right under the mirror's
# diode device. Each cascode carries about 25 times the current density of its gm device, so its
# mismatch reaches the stack's current only weakly. All gate contacts are below the row, clear of
# the mirror drains.
set yc $y_cascode
place XMAW2_0 $cascode_mirror $s(1) $yc
place XMAW2_1 $cascode_mirror $s(3) $yc
place XMBN2 $cascode_single_mirror [expr {($s(4) + $s(5)) / 2.0}] $yc
# The out group's cascodes are twice the mirror group's: only the out node's stacks set the gain.
place XMAN2 $cascode_bottom $s(7) $yc
foreach unit {0 1 2 3} {place XMBW2_$unit $cascode_bottom $s([expr {9 + 2 * $unit}]) $yc}

# Mirror drains up to an li bus. The mirror node sets the OTA's pole, so it carries no met1: its
# drains are drawn without vias, and the bus clears the source strips' li by li spacing.
set y_mirror_bus [expr {$yc + 1.2}]
foreach k {0 2 4} {rect li [expr {$s($k) - 0.085}] [expr {$yc + 0.1}] [expr {$s($k) + 0.085}] [expr {$y_mirror_bus + 0.17}]}
rect li [expr {$s(0) - 0.085}] $y_mirror_bus [expr {$s(4) + 0.085}] [expr {$y_mirror_bus + 0.17}]

# Sources onto their tracks: stackaw joined on met1 below the row, stackbw on met2
foreach k {1 3} {strip $s($k) [expr {$yc - 1.7}] [expr {$yc + 0.3}]}
rect m1 [expr {$s(1) - 0.115}] [expr {$yc - 2.0}] [expr {$s(3) + 0.115}] [expr {$yc - 1.7}]
set y_cascode_stackaw [expr {$yc - 1.85}]
stack $s(1) $y_cascode_stackaw
set y_cascode_stackbw [expr {$yc - 0.55}]
foreach k {9 11 13 15} {via via1 $s($k) $y_cascode_stackbw}
line m2 [expr {$s(8) - 0.13}] [expr {$s(15) + 0.13}] $y_cascode_stackbw
via via2 $s(8) $y_cascode_stackbw
stack $s(5) $yc
set x [dict get $track_x stackan]
via via1 $s(7) $yc
line m2 [expr {$s(7) - 0.13}] [expr {$x + 0.14}] $yc
via via2 $x $yc

# Out drains on met2
set y_cascode_out [expr {$yc + 0.55}]
foreach k {6 8 10 12 14 16} {via via1 $s($k) $y_cascode_out}
set x [dict get $track_x out]
line m2 [expr {$s(6) - 0.13}] [expr {$x + 0.2}] $y_cascode_out
via via2 $x $y_cascode_out

# Gate buses, tapped under their tracks
set y_cascode_gate [expr {$yc + [contact $cascode_bottom]}]
set y $y_cascode_gate
rect li [expr {$s(0) + $finger / 2.0 - 0.25}] [expr {$y - 0.085}] [expr {($s(4) + $s(5)) / 2.0 + 0.25}] [expr {$y + 0.085}]
rect li [expr {$s(6) + $finger / 2.0 - 0.25}] [expr {$y - 0.085}] [expr {$s(16) - $finger / 2.0 + 0.25}] [expr {$y + 0.085}]
foreach net {inp inn} {
    set x [dict get $track_x $net]
    tap $x $y
    via via2 $x $y
}

# MIRROR
# The source pair shares its vdda strip; each cascode device sits below its own source device.
# The pair's gates join through a poly bridge under the source strip, and each takes one contact
# at its outer end beside its cascode's gate, so the mirror node needs no li across the pair.
set x_source_left [expr {$mirror_centre - $mirror_finger}]
set x_source_right [expr {$mirror_centre + $mirror_finger}]
place XMPD1_XMPO1 $mirror_source $mirror_centre $y_mirror
set x_cascode_left [expr {$x_source_left - $mirror_shift - $mirror_cascode_finger / 2.0}]
set x_cascode_right [expr {$x_source_right + $mirror_shift + $mirror_cascode_finger / 2.0}]
place XMPD2 $mirror_cascode $x_cascode_left $y_mirror_cascode
place XMPO2 $mirror_cascode $x_cascode_right $y_mirror_cascode
set x_out_drain [expr {$mirror_centre + $mirror_finger + $mirror_shift + $mirror_cascode_finger}]

# Gates and the diode connection
set x_gate_end [expr {$mirror_finger - 0.145}]
set y_source_edge [expr {$y_mirror - 0.21}]
foreach sign {-1 1} {
    set x_pad [expr {$mirror_centre + $sign * ($x_gate_end - 0.165)}]
    gate_contact $x_pad $y_contact
    rect poly [expr {$x_pad - 0.165}] $y_contact [expr {$x_pad + 0.165}] [expr {$y_source_edge - 0.13}]
    set x_cascode [expr {$sign < 0 ? $x_mirror_drain - 0.085 : $x_cascode_right + 0.165}]
    rect li [expr {min($x_cascode, $x_pad)}] [expr {$y_contact - 0.085}] [expr {max($x_cascode, $x_pad)}] [expr {$y_contact + 0.085}]
}
# The bridge keeps poly's 0.075 um from the source diffusion.
rect poly [expr {$mirror_centre - 0.5}] [expr {$y_source_edge - 0.225}] [expr {$mirror_centre + 0.5}] [expr {$y_source_edge - 0.075}]
rect li [expr {$x_mirror_drain - 0.085}] $y_mirror_bus [expr {$x_mirror_drain + 0.085}] $y_contact

# Middle nodes between the rows
set y_low [expr {$y_mirror_cascode + 0.5}]
set y_high [expr {$y_mirror - 0.21}]
foreach sign {-1 1} {
    set x_outer [expr {$mirror_centre + $sign * ($mirror_finger + $mirror_shift)}]
    set x_inner [expr {$mirror_centre + $sign * $mirror_finger}]
    rect m1 [expr {min($x_outer, $x_inner) - 0.115}] $y_low [expr {max($x_outer, $x_inner) + 0.115}] $y_high
}

# vdda strip and the out drain
strip $mirror_centre [expr {$y_mirror + 0.21}] $y_rail_high
via via1 $x_out_drain $y_mirror_cascode
# Fills the notch between the last out strip's via and the riser
rect m2 $s(16) [expr {$y_cascode_out - 0.15}] $x_out_drain [expr {$y_cascode_out + 0.25}]
rect m2 [expr {$x_out_drain - 0.15}] [expr {$yc + 0.55}] [expr {$x_out_drain + 0.15}] [expr {$y_mirror_cascode + 0.18}]

# Dummies on vdda, on their own diffusions
set dummy_offset [expr {$mirror_finger + $mirror_break + $mirror_finger / 2.0}]
foreach {name sign} {left -1 right 1} {
    set x [expr {$mirror_centre + $sign * $dummy_offset}]
    place XDUMMY_mirror_$name $mirror_dummy $x $y_mirror
    via mcon $x [expr {$y_mirror + [contact $mirror_dummy]}]
    rect m1 [expr {$x - $mirror_finger / 2.0 - 0.115}] [expr {$y_mirror - 0.21}] [expr {$x + $mirror_finger / 2.0 + 0.115}] $y_rail_high
}

# TRACKS
set y_pin_via 1.7
set top [dict create \
    tailb [expr {$y_quad + 2 * $row_pitch + 1.45}] \
    taila [expr {$y_quad + 3 * $row_pitch + 1.45}] \
    stackaw $y_cascode_stackaw \
    inp $y_cascode_gate \
    stackbn $y_cascode \
    stackan $y_cascode \
    stackbw $y_cascode_stackbw \
    inn $y_cascode_gate \
    out $y_cascode_out]
set bottom [dict create \
    tailb $y_slot(1) \
    taila $y_slot(0) \
    stackaw [expr {$y_quad - 1.45}] \
    inp $y_pin_via \
    stackbn [expr {$y_quad + $row_pitch}] \
    stackan $y_quad \
    stackbw [expr {$y_quad + $row_pitch - 1.45}] \
    inn $y_pin_via \
    out $y_pin_via]
dict for {net x} $track_x {
    set x1 [expr {$x - $track / 2.0}]
    set x2 [expr {$x + $track / 2.0}]
    rect m3 $x1 [expr {[dict get $bottom $net] - 0.2}] $x2 [expr {[dict get $top $net] + 0.2}]
}

# PINS
# met2 stubs to the bottom edge, where the core's drops overlap them.
foreach net {inp inn out} {
    set x [dict get $track_x $net]
    via via2 $x $y_pin_via
    rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$y_pin_via + 0.2}]
}
rect m2 [expr {$x_ib - 0.3}] 0 [expr {$x_ib + 0.3}] [expr {$y_pin_via + 0.2}]
pin vdda 1 m1 0 $y_rail_high $width $height
pin vssa 2 m1 0 0 $width $rail
foreach {net index x} [list inp 3 [dict get $track_x inp] inn 4 [dict get $track_x inn] out 5 [dict get $track_x out] ib 6 $x_ib] {
    pin $net $index m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.5
}

# OUTPUT
puts [format "rq_ota: width %.2f, height %.2f" $width $height]
puts [format "rq_ota: pins inp %.2f inn %.2f out %.2f ib %.2f" [dict get $track_x inp] [dict get $track_x inn] [dict get $track_x out] $x_ib]
select top cell
writeall force
gds write rq_ota
quit -noprompt
