# PITCHES
# All lengths in um, from the block's lower-left corner. The pfet rows run across the top, the
# first stage's nfets and the switches stand in a column on the left below them, and the Miller
# cap and the zero resistor fill the lower right. Vertical nets between rows run on met3, clear of
# the cap's met3 plate.
# XMP7's eight 8 um fingers set the width.
set width 70.0
set rail 1.2
# met2 lines under a row, one via1 pad (0.36 um) and met2 spacing apart
set line_pitch 0.7
# A diffusion break between islands adds two end strips and the 0.27 um diffusion spacing.
set break 0.56

# Left edge: the vssa trunk on met1, en and enb on met3, then the switch column
set x_trunk_left 0.2
set x_trunk_right 0.6
set x_en 1.0
set x_enb 1.8
set x_switch 4.2

# Nfet column: the mirror's outer strips lie under the cascodes' drains; the tap strips end short
# of the resistor.
set x_mirror 8.0
set x_column_right 28.0

# Rows from the bottom, gate centres. The bias row, the quad and the cascodes hang from the pfet
# rows, which clear the cap; the gap this leaves above the mirror row holds the enable inverter.
set y_second 2.3
set tap_gap 0.55
set y_inverter 12.0

# Cap and resistor: the plate 0.5 um inside the block and 0.5 um under the lowest met2 line
set cap_margin 0.5
set y_cap 1.0
# Resistor 2.7 um clear of the column's diffusion and 2.4 um clear of the plate
set x_resistor 30.2
# The out riser lands on XMP7's out line between its third and fourth drains.
set x_riser 50.0

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via of the kit's minimum size centred on x y, drawn by the kit's own procedure.
proc via {kind x y} {
    set half [expr {[dict get {via1 0.26 via2 0.28 via3 0.32 mcon 0.17} $kind] / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# met1 up to met3
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# A gate bus on li, tapped to met2
proc tap {x y} {
    via mcon $x $y
    via via1 $x $y
}

proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc line {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc bar {x1 x2 y} {
    rect li [expr {min($x1, $x2)}] [expr {$y - 0.085}] [expr {max($x1, $x2)}] [expr {$y + 0.085}]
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
    load rq_buf
    return $values
}

proc middle {cell layer axis} {
    lassign [extent $cell $layer] x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

# Every transistor is placed by the centre of its gates.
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

proc place_origin {name cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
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

# A p-tap strip on li. With metal, met1 covers it; without, only its left end reaches the trunk, so
# that met1 strips may cross it.
proc ptap {x1 x2 y {metal 1}} {
    box [um $x1] [um $y] [um $x2] [um [expr {$y + 0.17}]]
    sky130::subconn_draw
    set x_mcon_end [expr {$metal ? $x2 - 0.2 : $x1 + 0.6}]
    box [um [expr {$x1 + 0.2}]] [um $y] [um $x_mcon_end] [um [expr {$y + 0.17}]]
    sky130::mcon_draw
    set x_metal_end [expr {$metal ? $x2 : $x1 + 0.8}]
    rect m1 $x1 [expr {$y - 0.06}] $x_metal_end [expr {$y + 0.23}]
}

proc ntap {x1 x2 y} {
    rect nsc $x1 $y $x2 [expr {$y + 0.17}]
    rect li [expr {$x1 - 0.08}] $y [expr {$x2 + 0.08}] [expr {$y + 0.17}]
    rect nsd [expr {$x1 - 0.12}] $y [expr {$x2 + 0.12}] [expr {$y + 0.17}]
    box [um [expr {$x1 + 0.2}]] [um $y] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.17}]]
    sky130::mcon_draw
}

# One n-tap contact for a small well, on li only
proc well_tap {x y} {
    rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect nsd [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
}

cd build/layout
drc off
load rq_buf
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
# Gate contacts on li only; the rows join them on li and tap them where no strip leaves.
device output_source pfet sky130_fd_pr__pfet_01v8 w 2 l 8 nf 8 topc 1 botc 0 viagate 0
device fold_pair pfet sky130_fd_pr__pfet_01v8 w 2 l 8 nf 2 topc 0 botc 1 viagate 0
device fold_single pfet sky130_fd_pr__pfet_01v8 w 2 l 8 nf 1 topc 0 botc 1 viagate 0
device fold_dummy pfet sky130_fd_pr__pfet_01v8 w 2 l 8 nf 1 topc 0 botc 1 viagate 100
device inverter_p pfet sky130_fd_pr__pfet_01v8 w 0.84 l 0.5 nf 1 topc 0 botc 1 viagate 0
device switch_p pfet sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 topc 0 botc 1 viagate 0
device cascode pfet sky130_fd_pr__pfet_01v8 w 2 l 1 nf 1 topc 0 botc 1 viagate 0
device quad_top nmoslvt sky130_fd_pr__nfet_01v8_lvt w 10 l 2 nf 1 topc 1 botc 0 viagate 0
device quad_bottom nmoslvt sky130_fd_pr__nfet_01v8_lvt w 10 l 2 nf 1 topc 0 botc 1 viagate 0
device quad_dummy nmoslvt sky130_fd_pr__nfet_01v8_lvt w 10 l 2 nf 1 topc 0 botc 1 viagate 100
device bias nfet sky130_fd_pr__nfet_01v8 w 2 l 4 nf 4 topc 1 botc 0 viagate 0
device mirror nfet sky130_fd_pr__nfet_01v8 w 2 l 8 nf 2 topc 1 botc 0 viagate 0
device second nfet sky130_fd_pr__nfet_01v8 w 1 l 2 nf 8 topc 1 botc 0 viagate 0
device switch_n nfet sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 topc 1 botc 0 viagate 0
foreach {kind cell} $cells {set $kind $cell}
# The generator stops a MIM at 30 um a side; no rule or model of the kit does, so its limit is
# raised to draw XCC at the schematic's 35 um.
set miller [generate sky130_fd_pr__cap_mim_m3_1 w 35 l 35 wmax 35 lmax 35]
set zero_resistor [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l 26 guard 0]
lassign [extent $miller m3] cap_x1 cap_y1 cap_x2 cap_y2
set x_cap [expr {$width - $cap_margin - ($cap_x2 - $cap_x1)}]
set y_cap_top [expr {$y_cap + $cap_y2 - $cap_y1}]

# Strip pitches: one gate and one contacted strip
proc pitch {length} {return [expr {$length + 0.29}]}
set finger8 [pitch 8]
set finger4 [pitch 4]
set finger2 [pitch 2]
set finger_switch [pitch 0.5]

# ROWS FROM THE BOTTOM
# A via pad 0.6 um past a gate bus clears it; a row's diffusion starts 0.5 um above its tap strip.
set y_ptap_low 0.5
set y_second_bar [expr {$y_second + [contact $second]}]
set y_second_out [expr {$y_second_bar + 0.6}]
set y_tap_second [expr {$y_second_out + $tap_gap}]
set y_mirror [expr {$y_tap_second + 1.7}]
set y_mirror_bar [expr {$y_mirror + [contact $mirror]}]
set y_mirror_stack [expr {$y_mirror_bar + 0.6}]

# ROWS FROM THE TOP
# The lowest line runs over the cascodes, whose sources reach it.
set y_line_fold2 [expr {$y_cap_top + $cap_margin + 0.15}]
set y_cascode [expr {$y_line_fold2 - 0.55}]
set y_line_fold1 [expr {$y_line_fold2 + $line_pitch}]
set y_line_pbias [expr {$y_line_fold1 + $line_pitch}]
set y_line_enb [expr {$y_line_fold2 - $line_pitch}]
# The cascode wells keep 1.3 um from the pfet rows' well (nwell.2a, 1.27 um). The vdda bus lies
# between the rows, and XMP7's drains stop on the out line above it.
set y_fold [expr {$y_cascode + 4.5}]
set y_well_low [expr {$y_fold - 1.6}]
set y_bus [expr {$y_fold + 1.5}]
set y_out_line [expr {$y_bus + 0.75}]
set y_output [expr {$y_out_line + 1.6}]
set y_ntap [expr {$y_output + 2.0}]
set y_rail_high [expr {$y_ntap - 0.06}]
set height [expr {$y_rail_high + $rail}]

# The tap strip under the cascodes ties their gates; the quad's drain lines lie under it, its
# gate buses at each end and the tail line below, and the bias row's drains stop under the tail line.
set y_tap_cascode [expr {$y_cascode - 2.27}]
set y_quad_d1 [expr {$y_tap_cascode - 0.6}]
set y_quad_d2 [expr {$y_quad_d1 - $line_pitch}]
set y_quad_inn [expr {$y_quad_d2 - $line_pitch}]
set y_quad [expr {$y_quad_inn - [contact $quad_top]}]
set y_quad_inp [expr {$y_quad + [contact $quad_bottom]}]
set y_tail [expr {$y_quad_inp - 0.7}]
set y_bias_bar [expr {$y_tail - 1.0}]
set y_bias [expr {$y_bias_bar - [contact $bias]}]
set y_bias_drain [expr {$y_bias_bar + 0.6}]
set y_tap_bias [expr {$y_bias - 1.7}]

# RAILS AND TAPS
rect m1 0 0 $width $rail
rect m1 0 $y_rail_high $width $height
ptap 0.4 [expr {$width - 0.4}] $y_ptap_low
ptap $x_trunk_left $x_column_right $y_tap_second
ptap $x_trunk_left $x_column_right $y_tap_bias
ptap $x_trunk_left $x_column_right $y_tap_cascode 0
rect m1 $x_trunk_left 0 $x_trunk_right [expr {$y_tap_cascode + 0.23}]
ntap 1.1 [expr {$width - 1.1}] $y_ntap
rect nwell 0.4 $y_well_low [expr {$width - 0.4}] [expr {$height - 0.3}]

# SECOND STAGE
# XMN6's eight fingers share strips: sources even, drains odd.
set x_second [expr {$x_mirror + 4 * $finger2}]
place XMN6 $second $x_second $y_second
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$x_mirror + $k * $finger2}]
    if {$k % 2 == 0} {
        strip $x $y_second $rail
    } else {
        strip $x $y_second [expr {$y_second_out + 0.18}]
        via via1 $x $y_second_out
    }
}
set x_second_last [expr {$x_mirror + 8 * $finger2}]
bar [expr {$x_mirror + 0.145}] [expr {$x_second_last + 0.2}] $y_second_bar
tap $x_second_last $y_second_bar

# MIRROR
# XMN3 on the left strip as a diode, XMN4 on the right, the shared source in the middle.
set x_first [expr {$x_mirror + 2 * $finger8}]
set x_mirror_source [expr {$x_mirror + $finger8}]
place XMN3_XMN4 $mirror $x_mirror_source $y_mirror
strip $x_mirror_source $y_mirror $y_tap_second
bar [expr {$x_mirror - 0.1}] [expr {$x_first - 0.3}] $y_mirror_bar
foreach x [list $x_mirror $x_first] {
    strip $x $y_mirror [expr {$y_mirror_stack + 0.18}]
    stack $x $y_mirror_stack
}
via mcon $x_mirror $y_mirror_bar

# BIAS
# XMB, the two fingers of XMT, XMBP: the tail's strip in the middle lies under the quad's right
# source strip.
set x_quad [expr {$x_mirror + $finger8}]
set x_tail_strip [expr {$x_quad + $finger2}]
place XMB_XMT_XMBP $bias $x_tail_strip $y_bias
set x_ib [expr {$x_tail_strip - 2 * $finger4}]
set x_pbias [expr {$x_tail_strip + 2 * $finger4}]
foreach x [list [expr {$x_tail_strip - $finger4}] [expr {$x_tail_strip + $finger4}]] {
    strip $x $y_bias $y_tap_bias
}
bar [expr {$x_ib - 0.1}] [expr {$x_pbias - 0.3}] $y_bias_bar
via mcon $x_ib $y_bias_bar
foreach x [list $x_ib $x_pbias] {
    strip $x $y_bias [expr {$y_bias_drain + 0.18}]
}
via via1 $x_ib $y_bias_drain
stack $x_pbias $y_bias_drain

# QUAD
# D1 A T B D2 B T A D1: XM1 (A, gate inn) on the outer fingers, XM2 (B, gate inp) on the inner
# ones, both centred on the middle strip. The end dummies sit on fold1 with their gates.
set quad {XM1_0 quad_top XM2_0 quad_bottom XM2_1 quad_bottom XM1_1 quad_top}
set k 0
foreach {name kind} $quad {
    place $name [set $kind] [expr {$x_quad + ($k - 1.5) * $finger2}] $y_quad
    incr k
}
foreach {name sign} {XDUMMY_quad_left -1 XDUMMY_quad_right 1} {
    set x [expr {$x_quad + $sign * 2.5 * $finger2}]
    place $name $quad_dummy $x $y_quad
    set y [expr {$y_quad + [contact $quad_dummy]}]
    # One met1 plate over the gate contact and both strips' lower ends
    rect m1 [expr {$x - $finger2 / 2.0 - 0.115}] [expr {$y - 0.145}] [expr {$x + $finger2 / 2.0 + 0.115}] [expr {$y_quad - 4.9}]
}

# Gate buses: inn joins the outer fingers above, inp the inner ones below.
set x_a_left [expr {$x_quad - 1.5 * $finger2}]
set x_a_right [expr {$x_quad + 1.5 * $finger2}]
bar [expr {$x_a_left - 0.92}] [expr {$x_a_right + 0.92}] $y_quad_inn
bar [expr {$x_quad - 0.5 * $finger2 - 0.92}] [expr {$x_quad + 0.5 * $finger2 + 0.92}] $y_quad_inp
set x_inn_tap [expr {$x_quad - $finger2}]
tap $x_inn_tap $y_quad_inn
line m2 0 $x_inn_tap $y_quad_inn
tap $x_quad $y_quad_inp
line m2 0 $x_quad $y_quad_inp

# Sources down to the tail line, which the bias row's tail strip joins
foreach sign {-1 1} {strip [expr {$x_quad + $sign * $finger2}] $y_quad $y_tail}
rect m1 [expr {$x_quad - $finger2 - 0.115}] [expr {$y_tail - 0.15}] [expr {$x_quad + $finger2 + 0.115}] [expr {$y_tail + 0.15}]
strip $x_tail_strip $y_bias $y_tail

# Drains up: fold1 on the outer strips, fold2 on the middle one
foreach sign {-2 2} {
    set x [expr {$x_quad + $sign * $finger2}]
    strip $x $y_quad [expr {$y_quad_d1 + 0.18}]
    via via1 $x $y_quad_d1
}
strip $x_quad $y_quad [expr {$y_quad_d2 + 0.18}]
via via1 $x_quad $y_quad_d2

# CASCODES
# Each pfet in its own well tied to its source. The drains sit over the mirror's outer strips and
# the sources inward, so the two wells are mirror images at the column's ends.
set cascode_finger [pitch 1]
set cascodes [list XMC1 $x_mirror 1 XMC2 $x_first -1]
foreach {name x_drain sign} $cascodes {
    set x_gate [expr {$x_drain + $sign * $cascode_finger / 2.0}]
    set x_source [expr {$x_drain + $sign * $cascode_finger}]
    # Tap 0.45 um clear of the source diffusion
    set x_well_tap [expr {$x_source + $sign * 0.8}]
    place $name $cascode $x_gate $y_cascode
    # Gate to vssa through the tap strip below
    set y_gate [expr {$y_cascode + [contact $cascode]}]
    rect li [expr {$x_gate - 0.2}] [expr {$y_tap_cascode + 0.1}] [expr {$x_gate + 0.2}] [expr {$y_gate + 0.085}]
    # Source to the well tap
    well_tap $x_well_tap $y_cascode
    rect li [expr {min($x_source, $x_well_tap) - 0.085}] [expr {$y_cascode - 0.085}] [expr {max($x_source, $x_well_tap) + 0.085}] [expr {$y_cascode + 0.085}]
    # Well 0.3 um past the diffusion and the tap
    set x1 [expr {min($x_drain, $x_well_tap) - 0.6}]
    set x2 [expr {max($x_drain, $x_well_tap) + 0.6}]
    rect nwell $x1 [expr {$y_cascode - 1.6}] $x2 [expr {$y_cascode + 1.6}]
    # Drain down on met3
    set y_stack [expr {$y_cascode - 0.55}]
    stack $x_drain $y_stack
    riser $x_drain $y_stack $y_mirror_stack
    set source($name) $x_source
}
# Sources up to the fold lines and down to the quad's drain lines
strip $source(XMC1) [expr {$y_quad_d1 - 0.18}] [expr {$y_line_fold1 + 0.18}]
via via1 $source(XMC1) $y_quad_d1
via via1 $source(XMC1) $y_line_fold1
strip $source(XMC2) [expr {$y_quad_d2 - 0.18}] [expr {$y_line_fold2 + 0.18}]
via via1 $source(XMC2) $y_quad_d2
via via1 $source(XMC2) $y_line_fold2
line m2 $source(XMC1) [expr {$x_quad + 2 * $finger2}] $y_quad_d1
line m2 $x_quad $source(XMC2) $y_quad_d2

# FIRST NODE
# XMN6's gate, the mirror's output strip and the resistor's lower end meet on met2 at XMN6's gate bus.
riser $x_first $y_mirror_stack $y_second_bar
via via2 $x_first $y_second_bar
set y_resistor [expr {$y_second_bar + 14.0}]
line m2 $x_first $x_resistor $y_second_bar
via via1 $x_resistor $y_second_bar

# FOLD ROW
# From the left: XMIP and XSP on en, then a dummy, 1A 2A, PB, 2B 1B, a dummy, each group its own
# island. XMPB sits at the centre, so fold1, fold2 and the diode share one centroid.
set x_centre [expr {$width / 2.0}]
set island [expr {$finger8 + $break}]
set finger(PB) $x_centre
set finger(2A) [expr {$x_centre - $island}]
set finger(1A) [expr {$finger(2A) - $finger8}]
set finger(dL) [expr {$finger(1A) - $island}]
set finger(2B) [expr {$x_centre + $island}]
set finger(1B) [expr {$finger(2B) + $finger8}]
set finger(dR) [expr {$finger(1B) + $island}]
place XMP1A_XMP2A $fold_pair [expr {($finger(1A) + $finger(2A)) / 2.0}] $y_fold
place XMP2B_XMP1B $fold_pair [expr {($finger(2B) + $finger(1B)) / 2.0}] $y_fold
place XMPB $fold_single $finger(PB) $y_fold
place XDUMMY_fold_left $fold_dummy $finger(dL) $y_fold
place XDUMMY_fold_right $fold_dummy $finger(dR) $y_fold
set half8 [expr {$finger8 / 2.0}]
set y_fold_bar [expr {$y_fold + [contact $fold_pair]}]

# Sources up to the vdda bus
foreach x [list [expr {($finger(1A) + $finger(2A)) / 2.0}] [expr {($finger(2B) + $finger(1B)) / 2.0}] [expr {$finger(PB) + $half8}]] {
    strip $x $y_fold [expr {$y_bus + 0.2}]
}
foreach kind {dL dR} {
    set x $finger($kind)
    rect m1 [expr {$x - $half8 - 0.115}] [expr {$y_fold_bar - 0.145}] [expr {$x + $half8 + 0.115}] [expr {$y_bus + 0.2}]
}

# Drains down to their lines
set drains [list \
    [expr {$finger(1A) - $half8}] $y_line_fold1 \
    [expr {$finger(1B) + $half8}] $y_line_fold1 \
    [expr {$finger(2A) + $half8}] $y_line_fold2 \
    [expr {$finger(2B) - $half8}] $y_line_fold2 \
    [expr {$finger(PB) - $half8}] $y_line_pbias]
foreach {x y} $drains {
    strip $x $y_fold [expr {$y - 0.18}]
    via via1 $x $y
}

# Gate bus on pbias, tapped under the left pair's source
bar [expr {$finger(1A) - $half8 + 0.145}] [expr {$finger(1B) + $half8 - 0.145}] $y_fold_bar
set x_fold_tap [expr {($finger(1A) + $finger(2A)) / 2.0}]
via mcon $x_fold_tap $y_fold_bar
strip $x_fold_tap $y_fold_bar [expr {$y_line_pbias - 0.18}]
rect m1 [expr {$x_fold_tap - 0.145}] [expr {$y_fold_bar - 0.145}] [expr {$x_fold_tap + 0.145}] [expr {$y_fold_bar + 0.145}]
via via1 $x_fold_tap $y_line_pbias

# ENABLE PFETS
# XMIP and XSP on their own islands left of the fold row, their gate buses level on en.
# XSP's drain diffusion 0.27 um from the fold row's, XMIP one island further
set x_fold_left [expr {$finger(dL) - $half8 - 0.145}]
set x_switch_p [expr {$x_fold_left - 0.27 - 0.29 - 0.25}]
set x_inverter_p [expr {$x_switch_p - $finger_switch - $break}]
set y_inverter_p $y_fold
set y_en_bar [expr {$y_inverter_p + [contact $inverter_p]}]
set y_switch_p [expr {$y_en_bar - [contact $switch_p]}]
place XMIP $inverter_p $x_inverter_p $y_inverter_p
place XSP $switch_p $x_switch_p $y_switch_p
set half_switch [expr {$finger_switch / 2.0}]
foreach {x y} [list [expr {$x_inverter_p - $half_switch}] $y_inverter_p [expr {$x_switch_p - $half_switch}] $y_switch_p] {
    strip $x $y [expr {$y_bus + 0.2}]
}
bar $x_en [expr {$x_switch_p + 0.17}] $y_en_bar
tap $x_en $y_en_bar
via via2 $x_en $y_en_bar
set x_enb_drain [expr {$x_inverter_p + $half_switch}]
strip $x_enb_drain $y_inverter_p $y_line_enb
via via1 $x_enb_drain $y_line_enb
line m2 $x_enb $x_enb_drain $y_line_enb
via via2 $x_enb $y_line_enb
set x_pbias_switch [expr {$x_switch_p + $half_switch}]
strip $x_pbias_switch $y_switch_p [expr {$y_line_pbias - 0.18}]
via via1 $x_pbias_switch $y_line_pbias

# OUTPUT SOURCE
# XMP7's eight fingers: sources on even strips up to the rail and down to the vdda bus, drains on
# odd strips down to the out line.
place XMP7 $output_source $x_centre $y_output
set y_output_bar [expr {$y_output + [contact $output_source]}]
set x_output_first [expr {$x_centre - 4 * $finger8}]
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$x_output_first + $k * $finger8}]
    if {$k % 2 == 0} {
        strip $x [expr {$y_bus - 0.2}] $y_rail_high
    } else {
        strip $x $y_output [expr {$y_out_line - 0.18}]
        via via1 $x $y_out_line
    }
}
set x_output_last [expr {$x_output_first + 8 * $finger8}]
# The vdda bus joins both rows' sources between XMP7's outer strips.
rect m1 [expr {$x_output_first - 0.14}] [expr {$y_bus - 0.2}] [expr {$x_output_last + 0.14}] [expr {$y_bus + 0.2}]
bar [expr {$x_output_first + 0.145}] [expr {$x_output_last - 0.145}] $y_output_bar
# Gate bus to pbias on met2 left of the first drain
set x_output_tap $x_pbias_switch
tap $x_output_tap $y_output_bar
rect m2 [expr {$x_output_tap - 0.15}] $y_line_pbias [expr {$x_output_tap + 0.15}] $y_output_bar
line m2 [expr {$x_output_first + $finger8 - 0.13}] [expr {$x_output_first + 7 * $finger8 + 0.13}] $y_out_line

# LINES UNDER THE FOLD ROW
line m2 $source(XMC1) [expr {$finger(1B) + $half8 + 0.13}] $y_line_fold1
line m2 $source(XMC2) [expr {$finger(2B) - $half8 + 0.13}] $y_line_fold2
line m2 [expr {$x_pbias_switch - 0.13}] [expr {$finger(PB) - $half8 + 0.13}] $y_line_pbias
riser $x_pbias $y_bias_drain $y_line_pbias
via via2 $x_pbias $y_line_pbias

# SWITCHES
# Left of the rows whose nets they cut; sources to the trunk, gates on li to the en and enb risers.
set switches [list \
    XSO $switch_n $y_second enb out \
    XSF $switch_n $y_mirror enb first \
    XMIN $switch_n $y_inverter en enb \
    XSB $switch_n $y_bias enb ib]
set y_switch_bar [contact $switch_n]
foreach {name cell y gate_net drain_net} $switches {
    place $name $cell $x_switch $y
    set x_source [expr {$x_switch - $half_switch}]
    set x_drain [expr {$x_switch + $half_switch}]
    rect m1 $x_trunk_left [expr {$y - 0.115}] [expr {$x_source + 0.115}] [expr {$y + 0.115}]
    set y_bar [expr {$y + $y_switch_bar}]
    set x_gate [expr {$gate_net eq "en" ? $x_en : $x_enb}]
    bar $x_gate [expr {$x_switch + 0.17}] $y_bar
    tap $x_gate $y_bar
    via via2 $x_gate $y_bar
    set gate_y($name) $y_bar
    switch $drain_net {
        out {
            strip $x_drain $y [expr {$y_second_out + 0.18}]
            via via1 $x_drain $y_second_out
        }
        first {
            via via1 $x_drain $y
            line m2 $x_drain $x_first $y
            via via1 $x_first $y
        }
        enb {
            via via1 $x_drain $y
            line m2 $x_enb $x_drain $y
            via via2 $x_enb $y
        }
        ib {
            strip $x_drain $y [expr {$y_bias_drain + 0.18}]
            via via1 $x_drain $y_bias_drain
        }
    }
}
riser $x_en $gate_y(XMIN) $y_en_bar
riser $x_enb $gate_y(XSO) $y_line_enb
line m2 0 $x_ib $y_bias_drain

# MILLER CAP AND ZERO RESISTOR
# The cap's plate on met3 is out, its top plate on met4 is zero.
place_origin XCC $miller [expr {$x_cap - $cap_x1}] [expr {$y_cap - $cap_y1}]
set x_cap_via [expr {$x_cap - 0.6}]
rect m3 [expr {$x_cap - 1.0}] [expr {$y_second_out - 0.3}] [expr {$x_cap + 0.1}] [expr {$y_second_out + 0.3}]
via via2 $x_cap_via $y_second_out
line m2 [expr {$x_switch + $half_switch - 0.13}] $x_cap_via $y_second_out
rect m3 [expr {$x_riser - 0.3}] [expr {$y_cap_top - 0.1}] [expr {$x_riser + 0.3}] [expr {$y_out_line + 0.2}]
via via2 $x_riser $y_out_line

place_origin XRZ $zero_resistor $x_resistor $y_resistor
set y_zero [expr {$y_resistor + 14.0}]
stack $x_resistor $y_zero
rect m3 [expr {$x_resistor - 0.3}] [expr {$y_zero - 0.3}] [expr {$x_resistor + 0.3}] [expr {$y_zero + 0.3}]
via via3 $x_resistor $y_zero
rect m4 [expr {$x_resistor - 0.3}] [expr {$y_zero - 0.3}] [expr {$x_cap + 2.0}] [expr {$y_zero + 0.3}]

# PINS
pin vdda 1 m1 0 $y_rail_high $width $height
pin vssa 2 m1 0 0 $width $rail
pin inp 3 m2 0 [expr {$y_quad_inp - 0.15}] 0.6 [expr {$y_quad_inp + 0.15}]
pin inn 4 m2 0 [expr {$y_quad_inn - 0.15}] 0.6 [expr {$y_quad_inn + 0.15}]
pin out 5 m2 [expr {$x_cap - 2.0}] [expr {$y_second_out - 0.15}] [expr {$x_cap - 1.4}] [expr {$y_second_out + 0.15}]
pin ib 6 m2 0 [expr {$y_bias_drain - 0.15}] 0.6 [expr {$y_bias_drain + 0.15}]
pin en 7 m3 [expr {$x_en - 0.2}] [expr {$gate_y(XMIN) - 0.2}] [expr {$x_en + 0.2}] [expr {$gate_y(XMIN) + 0.4}]

# OUTPUT
puts [format "rq_buf: width %.2f, height %.2f" $width $height]
select top cell
writeall force
gds write rq_buf
quit -noprompt
