# PITCHES
# All lengths in um. Every array row, from its bottom: a tap under a met1 rail, the units' node
# lines on li, the devices on one diffusion bottom with their gate contacts on top, and the gate
# tracks on met2. Drain tracks run on met3 over the devices. 0.5 um at each end of a unit keeps
# neighbouring units' diffusions 1 um apart.
set rail 0.42
set tap 0.125
# li spacing above the tap's li, and the strips' li 0.21 above the line
set node_line 0.5
set diffusion_bottom 0.9

# Sink unit: the long bottom device, the switch, the lvt top device, left to right
set sink_gap 0.6
# The lvt implant keeps its spacing from the std-Vt switch.
set lvt_gap 0.8
# Drain tracks 0.65 apart, so via2's met3 keeps 0.3 from the next track; en clears the highest
# stack's met2 by 0.16, and the trim riser's via1 clears the next row's rail by 0.17.
set sink_drain_y [dict create iref 1.2 sum 1.85 pbuf 2.5]
set sink_enable_y 3.0
set sink_trim_y 3.6
set sink_height 3.9

# Source unit: bottom device, switch (switched units only), top device. The diffusions' tops are
# aligned, so every width variant shares the row's gate bar; the widest (4.48) sets the top.
set source_gap 0.6
set source_top 5.38
set source_drain_y [dict create sum 1.6 ib1 2.25 ib2 2.9 ib3 3.55]
# mode runs over the bottom devices, clear of the drain stacks and of the pdac jumper.
set source_mode_y 4.4
# The bottom device's gate pads keep met1 spacing from the next row's rail.
set source_height 6.0

# Trunks beside the arrays
set trunk 0.4
set trunk_pitch 1.0
set strap 1.0

# Channel: met4 tracks 0.5 wide at a 1 um pitch
set channel_pitch 1.0
set channel_track 0.5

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

# met1 up to met3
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
    load rq_bias
    return $values
}

proc place {name cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc pin {name index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# A vertical piece as wide as a contacted strip's met1 or li
proc strip {layer x y1 y2} {
    set half [dict get {m1 0.115 li 0.085} $layer]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc line {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc column {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A substrate tap (psc) or well tap (nsc) along a row, with its mcon, under a met1 rail at y
proc row_tap {kind x1 x2 y} {
    global tap
    set y1 [expr {$y + $tap}]
    set y2 [expr {$y1 + 0.17}]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "psc"} {
        sky130::subconn_draw
    } else {
        rect nsc $x1 $y1 $x2 $y2
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect nsd [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    }
    box [um [expr {$x1 + 0.2}]] [um $y1] [um [expr {$x2 - 0.2}]] [um $y2]
    sky130::mcon_draw
}

cd build/layout
drc off
load rq_bias
catch {cellname delete (UNNAMED)}
select top cell

# DEVICES
# Each kind keeps its cell, its diffusion's extent, its gate length and its strip pitch (one gate
# and one contacted strip).
proc device {kind nf l device args} {
    global cells diffusion pitch lengths
    set cell [generate $device guard 0 nf $nf l $l {*}$args]
    set type [expr {[string match *pfet* $device] ? "pdiff" : "ndiff"}]
    dict set cells $kind $cell
    dict set diffusion $kind [extent $cell $type]
    dict set lengths $kind $l
    lassign [dict get $diffusion $kind] x1 y1 x2 y2
    dict set pitch $kind [expr {$l + ($x2 - $x1 - $nf * $l) / ($nf + 1)}]
}

# x of strip k (from the left) of a device placed at x
proc strip_x {kind x k} {
    global diffusion pitch lengths
    set p [dict get $pitch $kind]
    return [expr {$x + [lindex [dict get $diffusion $kind] 0] + ($p - [dict get $lengths $kind]) / 2.0 + $k * $p}]
}

# Origin y that puts a device's diffusion bottom (or top) at y
proc bottom_at {kind y} {
    global diffusion
    return [expr {$y - [lindex [dict get $diffusion $kind] 1]}]
}
proc top_at {kind y} {
    global diffusion
    return [expr {$y - [lindex [dict get $diffusion $kind] 3]}]
}
proc half_width {kind} {
    global diffusion
    return [lindex [dict get $diffusion $kind] 2]
}
proc height {kind} {
    global diffusion
    lassign [dict get $diffusion $kind] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Centre of a device's gate contacts above its origin
proc contact_y {kind} {
    global cells
    lassign [extent [dict get $cells $kind] pc] - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Contacts on 20% of the long gates, as in the core's tails
device sink_bottom 4 20 sky130_fd_pr__nfet_01v8 w 2 topc 1 botc 0 viagate 20
device sink_switch 1 0.15 sky130_fd_pr__nfet_01v8 w 0.42 topc 1 botc 0
device sink_top 4 0.5 sky130_fd_pr__nfet_01v8_lvt w 2 topc 1 botc 0
foreach {kind w} {unit 4 narrow 3.5 wide 4.48 ib3 4.16} {
    device source_bottom_$kind 1 20 sky130_fd_pr__pfet_01v8 w $w topc 1 botc 0 viagate 20
    device source_top_$kind 2 0.5 sky130_fd_pr__pfet_01v8 w [expr {$w / 2.0}] topc 1 botc 0
}
device source_switch 1 0.5 sky130_fd_pr__pfet_01v8 w 0.42 topc 1 botc 0

# SINK UNIT
# The bottom device's drains reach the switch, and the switch the top device's sources, on li
# lines under the row; the bottom device's sources go down to the rail. One li bar over the gate
# contacts carries nref along the row, above the switch's own contact.
set x_sink_bottom [expr {0.5 + [half_width sink_bottom]}]
set x_sink_switch [expr {$x_sink_bottom + [half_width sink_bottom] + $sink_gap + [half_width sink_switch]}]
set x_sink_top [expr {$x_sink_switch + [half_width sink_switch] + $lvt_gap + [half_width sink_top]}]
set sink_width [expr {$x_sink_top + [half_width sink_top] + 0.5}]
set y_sink_device [bottom_at sink_bottom $diffusion_bottom]
set y_sink_switch [bottom_at sink_switch $diffusion_bottom]
set y_sink_diffusion_top [expr {$diffusion_bottom + [height sink_bottom]}]
set y_sink_bar [expr {$y_sink_device + [contact_y sink_bottom]}]
set y_sink_switch_gate [expr {$y_sink_switch + [contact_y sink_switch]}]
set x_sink_bar_left [expr {[strip_x sink_bottom $x_sink_bottom 0] + 0.145}]
set x_sink_bar_right [expr {[strip_x sink_top $x_sink_top 4] - 0.145}]

proc sink_unit {name dummy} {
    global cells diffusion_bottom node_line x_sink_bottom x_sink_switch x_sink_top
    global y_sink_device y_sink_switch y_sink_bar y_sink_switch_gate y_sink_diffusion_top
    global x_sink_bar_left x_sink_bar_right
    load $name
    place XBOTTOM [dict get $cells sink_bottom] $x_sink_bottom $y_sink_device
    place XSWITCH [dict get $cells sink_switch] $x_sink_switch $y_sink_switch
    place XTOP [dict get $cells sink_top] $x_sink_top $y_sink_device
    set up [expr {$diffusion_bottom + 0.1}]
    set line_top [expr {$node_line + 0.17}]

    # Sources to the rail
    foreach k {0 2 4} {strip m1 [strip_x sink_bottom $x_sink_bottom $k] 0.2 $up}

    # Node lines
    set x_switch_source [strip_x sink_switch $x_sink_switch 0]
    set x_switch_drain [strip_x sink_switch $x_sink_switch 1]
    set x_top_last [strip_x sink_top $x_sink_top 4]
    foreach k {1 3} {strip li [strip_x sink_bottom $x_sink_bottom $k] $node_line $up}
    foreach x [list $x_switch_source $x_switch_drain] {strip li $x $node_line $up}
    foreach k {0 2 4} {strip li [strip_x sink_top $x_sink_top $k] $node_line $up}
    rect li [expr {[strip_x sink_bottom $x_sink_bottom 1] - 0.085}] $node_line [expr {$x_switch_source + 0.085}] $line_top
    rect li [expr {$x_switch_drain - 0.085}] $node_line [expr {$x_top_last + 0.085}] $line_top

    # nref bar
    rect li $x_sink_bar_left [expr {$y_sink_bar - 0.085}] $x_sink_bar_right [expr {$y_sink_bar + 0.085}]

    # A dummy ties every node to vssa: the drains and the top device's strips to the rail, the
    # switch's gate up to the bar, and the bar to the middle source strip through a gate pad.
    if {$dummy} {
        foreach k {1 3} {strip m1 [strip_x sink_bottom $x_sink_bottom $k] 0.2 $up}
        foreach k {0 1 2 3 4} {strip m1 [strip_x sink_top $x_sink_top $k] 0.2 $up}
        strip li $x_sink_switch [expr {$y_sink_switch_gate + 0.085}] $y_sink_bar
        # The switch's gate pad alone is under met1's minimum area.
        rect m1 [expr {$x_sink_switch - 0.145}] [expr {$y_sink_switch_gate - 0.115}] [expr {$x_sink_switch + 0.145}] [expr {$y_sink_switch_gate + 0.25}]
        set x [strip_x sink_bottom $x_sink_bottom 2]
        strip m1 $x [expr {$y_sink_diffusion_top - 0.1}] [expr {$y_sink_bar + 0.115}]
        rect m1 [expr {$x - 0.115}] [expr {$y_sink_bar - 0.115}] [expr {$x + 8.3}] [expr {$y_sink_bar + 0.115}]
    }
    load rq_bias
}
sink_unit bias_sink_unit 0
sink_unit bias_sink_dummy 1

# ARRAYS
# One array from its map: units, taps and rails, each switch gate up to its gate track, drains to
# their drain tracks, the gate bar joined over the live units and led out on a met2 jumper, and
# every track to its trunk. Gate tracks run from their trunks to the last switch on them, drain
# tracks from the first unit on them. Returns the tracks' heights on each trunk.
proc unit_array {prefix map x0 y0 spec} {
    global rail
    dict with spec {}
    set columns [string length [lindex $map 0]]
    set tracks [dict create]
    set row 0
    foreach units [lreverse $map] {
        set y [expr {$y0 + $row * $height}]
        rect m1 [lindex $rail_span 0] $y [lindex $rail_span 1] [expr {$y + $rail}]
        row_tap $tap_kind [expr {$x0 + 0.3}] [expr {$x0 + $columns * $width - 0.3}] $y
        set live {}
        set gate_ends [dict create]
        set drain_ends [dict create]
        for {set c 0} {$c < $columns} {incr c} {
            set unit [string index $units $c]
            set x [expr {$x0 + $c * $width}]
            place X${prefix}_${row}_$c [dict get $cell $unit] $x $y
            if {$unit eq "D"} continue
            lappend live $x
            if {[dict exists $gate $unit]} {
                set net [dict get $gate $unit]
                set y_track [expr {$y + [dict get $gate_y $net]}]
                strip m1 [expr {$x + $x_gate}] [expr {$y + $y_gate - 0.1}] $y_track
                via via1 [expr {$x + $x_gate}] $y_track
                dict lappend gate_ends $net [expr {$x + $x_gate}]
            }
            set net [dict get $drain $unit]
            foreach xd $x_drains {stack [expr {$x + $xd}] [expr {$y + [dict get $drain_y $net]}]}
            dict lappend drain_ends $net [expr {$x + [lindex $x_drains 0]}]
        }
        incr row
        if {[llength $live] == 0} continue

        lassign $bar left right y_bar
        foreach x [lrange $live 0 end-1] {
            rect li [expr {$x + $right - 0.1}] [expr {$y + $y_bar - 0.085}] [expr {$x + $width + $left + 0.1}] [expr {$y + $y_bar + 0.085}]
        }
        set x_jumper [expr {[lindex $live end] + $x_pad}]
        via via1 $x_jumper [expr {$y + $y_bar}]
        line m2 [expr {$x_jumper - 0.13}] [expr {[dict get $trunks $jumper] + 0.2}] [expr {$y + $y_bar}]
        dict lappend tracks $jumper [expr {$y + $y_bar}]

        dict for {net ends} $gate_ends {
            set y_track [expr {$y + [dict get $gate_y $net]}]
            set x_trunk [dict get $trunks $net]
            line m2 [expr {$x_trunk - 0.2}] [expr {[lindex $ends end] + 0.13}] $y_track
            via via2 $x_trunk $y_track
            dict lappend tracks $net $y_track
        }
        dict for {net ends} $drain_ends {
            set y_track [expr {$y + [dict get $drain_y $net]}]
            set x_trunk [dict get $trunks $net]
            line m3 [expr {[lindex $ends 0] - 0.2}] [expr {$x_trunk + 0.2}] $y_track
            via via2 $x_trunk $y_track
            dict lappend tracks $net $y_track
        }
    }
    return $tracks
}

# SINK ARRAY
# One character per unit: R reference (iref), A always-on DAC unit, 4 to 0 the trim bits, B the
# buffer's bias (pbuf), D a dummy. Every group is point-symmetric about the centre unit (trim0),
# so a linear gradient in either axis moves the reference and every DAC bit alike. Each row holds
# at most one trim bit, so it carries two gate tracks, en and its bit.
set sink_map {
    "DDDDDDD"
    "DDABADD"
    "DD3A3DD"
    "D4ARA4D"
    "DBRARBD"
    "DR2R2RD"
    "DARARRD"
    "DR4R4RD"
    "DAR1RAD"
    "DRRRARD"
    "DA4A4AD"
    "DRABARD"
    "D3RAR3D"
    "DRARARD"
    "D4RAR4D"
    "DRA0ARD"
    "D4RAR4D"
    "DRARARD"
    "D3RAR3D"
    "DRABARD"
    "DA4A4AD"
    "DRARRRD"
    "DAR1RAD"
    "DR4R4RD"
    "DRRARAD"
    "DR2R2RD"
    "DBRARBD"
    "D4ARA4D"
    "DD3A3DD"
    "DDABADD"
    "DDDDDDD"
}
set sink_drain [dict create R iref A sum B pbuf 0 sum 1 sum 2 sum 3 sum 4 sum]
set sink_gate [dict create R en A en B en 0 trim0 1 trim1 2 trim2 3 trim3 4 trim4]
set sink_columns [string length [lindex $sink_map 0]]
set sink_array_width [expr {$sink_columns * $sink_width}]
set sink_array_height [expr {[llength $sink_map] * $sink_height}]

# Trunks: gate nets on met3 left of the array, nref and the drain nets on met2 right of it, nref
# nearest, so that its met2 jumpers cross no other trunk. The vssa straps stand outside them.
set k 0
foreach net {en trim4 trim3 trim2 trim1 trim0} {
    dict set x_sink_trunk $net [expr {-1.0 - $k * $trunk_pitch}]
    incr k
}
set k 0
foreach net {nref iref sum pbuf} {
    dict set x_sink_trunk $net [expr {$sink_array_width + 1.0 + $k * $trunk_pitch}]
    incr k
}
set x_sink_strap_left [expr {-1.0 - 6 * $trunk_pitch - 0.5 - $strap}]
set x_sink_strap_right [expr {$sink_array_width + 1.0 + 4 * $trunk_pitch}]

set sink_cell [dict create D bias_sink_dummy]
set sink_gate_y [dict create en $sink_enable_y]
dict for {unit net} $sink_gate {
    dict set sink_cell $unit bias_sink_unit
    if {$net ne "en"} {dict set sink_gate_y $net $sink_trim_y}
}
set sink_spec [dict create width $sink_width height $sink_height cell $sink_cell \
    drain $sink_drain gate $sink_gate drain_y $sink_drain_y gate_y $sink_gate_y \
    x_gate $x_sink_switch y_gate $y_sink_switch_gate \
    x_drains [list [strip_x sink_top $x_sink_top 1] [strip_x sink_top $x_sink_top 3]] \
    x_pad [expr {[strip_x sink_top $x_sink_top 3] + [dict get $pitch sink_top] / 2.0}] \
    bar [list $x_sink_bar_left $x_sink_bar_right $y_sink_bar] jumper nref trunks $x_sink_trunk \
    rail_span [list $x_sink_strap_left [expr {$x_sink_strap_right + $strap}]] tap_kind psc]
set sink_tracks [unit_array SINK $sink_map 0 0 $sink_spec]
foreach x [list $x_sink_strap_left $x_sink_strap_right] {
    rect m1 $x 0 [expr {$x + $strap}] $sink_array_height
}

# SOURCE UNIT
# The sink unit's plan in pfets: bottom device, switch, top device, node lines under the row,
# pdac on one li bar over the gate contacts. The width variants keep the unit's positions, so
# they take its place in the array.
set x_source_bottom [expr {0.5 + [half_width source_bottom_unit]}]
set x_source_switch [expr {$x_source_bottom + [half_width source_bottom_unit] + $source_gap + [half_width source_switch]}]
set x_source_top [expr {$x_source_switch + [half_width source_switch] + $source_gap + [half_width source_top_unit]}]
set source_width [expr {$x_source_top + [half_width source_top_unit] + 0.5}]
set y_source_switch [bottom_at source_switch $diffusion_bottom]
set y_source_bar [expr {[top_at source_bottom_unit $source_top] + [contact_y source_bottom_unit]}]
set y_source_switch_gate [expr {$y_source_switch + [contact_y source_switch]}]
set y_source_drain_low [expr {[tcl::mathfunc::min {*}[dict values $source_drain_y]] - 0.2}]
set x_source_bar_left [expr {[strip_x source_bottom_unit $x_source_bottom 0] + 0.145}]
set x_source_bar_right [expr {[strip_x source_top_unit $x_source_top 2] - 0.145}]

proc source_unit {name kind switched dummy} {
    global cells diffusion_bottom node_line source_top x_source_bottom x_source_switch x_source_top
    global y_source_switch y_source_bar y_source_drain_low x_source_bar_left x_source_bar_right
    load $name
    set bottom source_bottom_$kind
    set top source_top_$kind
    place XBOTTOM [dict get $cells $bottom] $x_source_bottom [top_at $bottom $source_top]
    place XTOP [dict get $cells $top] $x_source_top [top_at $top $source_top]
    if {$switched} {place XSWITCH [dict get $cells source_switch] $x_source_switch $y_source_switch}
    set bottom_low [expr {$source_top - [height $bottom] + 0.1}]
    set top_low [expr {$source_top - [height $top] + 0.1}]
    set line_top [expr {$node_line + 0.17}]

    # Source to the rail
    strip m1 [strip_x $bottom $x_source_bottom 0] 0.2 $bottom_low

    # Node lines, through the switch where there is one
    set x_drain [strip_x $bottom $x_source_bottom 1]
    set x_last [strip_x $top $x_source_top 2]
    strip li $x_drain $node_line $bottom_low
    foreach k {0 2} {strip li [strip_x $top $x_source_top $k] $node_line $top_low}
    if {$switched} {
        set x_switch_source [strip_x source_switch $x_source_switch 0]
        set x_switch_drain [strip_x source_switch $x_source_switch 1]
        foreach x [list $x_switch_source $x_switch_drain] {strip li $x $node_line [expr {$diffusion_bottom + 0.1}]}
        rect li [expr {$x_drain - 0.085}] $node_line [expr {$x_switch_source + 0.085}] $line_top
        rect li [expr {$x_switch_drain - 0.085}] $node_line [expr {$x_last + 0.085}] $line_top
    } else {
        rect li [expr {$x_drain - 0.085}] $node_line [expr {$x_last + 0.085}] $line_top
    }

    # pdac bar
    rect li $x_source_bar_left [expr {$y_source_bar - 0.085}] $x_source_bar_right [expr {$y_source_bar + 0.085}]

    # The top device's drain reaches down past the drain tracks. A dummy's goes to the rail with
    # every other node, and its bar reaches vdda through the bottom device's gate pad.
    if {$dummy} {
        strip m1 $x_drain 0.2 $bottom_low
        foreach k {0 1 2} {strip m1 [strip_x $top $x_source_top $k] 0.2 $top_low}
        set x [strip_x $bottom $x_source_bottom 0]
        strip m1 $x [expr {$source_top - 0.1}] [expr {$y_source_bar + 0.115}]
        rect m1 [expr {$x - 0.115}] [expr {$y_source_bar - 0.115}] [expr {$x_source_bottom - 1.8}] [expr {$y_source_bar + 0.115}]
    } else {
        strip m1 [strip_x $top $x_source_top 1] $y_source_drain_low $top_low
    }
    load rq_bias
}
source_unit bias_source_unit unit 0 0
source_unit bias_source_switched unit 1 0
source_unit bias_source_dummy unit 0 1
source_unit bias_source_narrow narrow 0 0
source_unit bias_source_wide wide 1 0
source_unit bias_source_ib3 ib3 0 0

# SOURCE ARRAY MAP
# S the sum diode's units, M its mode-switched units, W and X its narrow always-on and wide
# switched unit (a pair about the centre), 1 and 2 the ib1 and ib2 units, C ib3's unit at the
# centre, D a dummy. Every group is point-symmetric about the centre.
set source_map {
    "DDDDDDDDDDD"
    "DS2S1XMS2SD"
    "DDS1MCM1SDD"
    "DS2SMW1S2SD"
    "DDDDDDDDDDD"
}
set source_cell [dict create S bias_source_unit M bias_source_switched W bias_source_narrow \
    X bias_source_wide 1 bias_source_unit 2 bias_source_unit C bias_source_ib3 D bias_source_dummy]
set source_drain [dict create S sum M sum W sum X sum 1 ib1 2 ib2 C ib3]
set source_columns [string length [lindex $source_map 0]]
set source_array_width [expr {$source_columns * $source_width}]
set source_array_height [expr {[llength $source_map] * $source_height}]

# CHANNEL
# Every net between the arrays, the support row, the resistors and the ports runs on a met4
# track over the sink array, and every trunk or riser steps up to its track. Ports are labelled
# at the tracks' left ends.
set channel_nets {vssa trim0 trim1 trim2 trim3 trim4 en mode iref nref pbuf sum pdac ib1 ib2 ib3 ibuf vdda enb helpn helpp}
set y_channel [expr {$sink_array_height + 1.0}]
set k 0
foreach net $channel_nets {
    dict set y_track $net [expr {$y_channel + 0.6 + $k * $channel_pitch}]
    incr k
}
set y_band [expr {$y_channel + [llength $channel_nets] * $channel_pitch + 1.0}]

# A riser on met1, met2 or met3 stepping up to its net's track. A stack from below met3 takes a
# met3 pad of met3's minimum area.
proc drop {layer x net} {
    global y_track
    set y [dict get $y_track $net]
    if {$layer eq "m1"} {via via1 $x $y}
    if {$layer in {m1 m2}} {
        via via2 $x $y
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    via via3 $x $y
}

# A terminal's via1 at x y on to met3, and down on met3 to its track
proc riser {x y net} {
    global y_track
    via via2 $x $y
    column m3 $x [expr {[dict get $y_track $net] - 0.2}] [expr {$y + 0.19}] 0.15
    drop m3 $x $net
}

# Sink trunks and straps up to the channel
dict for {net x} $x_sink_trunk {
    set layer [expr {$net in {nref iref sum pbuf} ? "m2" : "m3"}]
    column $layer $x [expr {[tcl::mathfunc::min {*}[dict get $sink_tracks $net]] - 0.2}] [expr {[dict get $y_track $net] + 0.2}] [expr {$trunk / 2.0}]
    drop $layer $x $net
}
foreach x [list $x_sink_strap_left $x_sink_strap_right] {
    rect m1 $x $sink_array_height [expr {$x + $strap}] [expr {[dict get $y_track vssa] + 0.3}]
    drop m1 [expr {$x + $strap / 2.0}] vssa
}

# SOURCE ARRAY
# In the band over the channel, at its right end, with its trunks clear of the sink trunks that
# rise into the channel below it. mode's trunk stands on the left on met3, the others on met2.
set x_source [expr {$sink_array_width - 7.0 - $source_array_width}]
set x_source_trunk [dict create mode [expr {$x_source - 1.0}]]
set k 0
foreach net {pdac sum ib1 ib2 ib3} {
    dict set x_source_trunk $net [expr {$x_source + $source_array_width + 1.0 + $k * $trunk_pitch}]
    incr k
}
set x_source_strap_left [expr {$x_source - 2.0 - $strap}]
set x_source_strap_right [expr {$x_source + $source_array_width + 6.0}]
set source_spec [dict create width $source_width height $source_height cell $source_cell \
    drain $source_drain gate [dict create M mode X mode] drain_y $source_drain_y \
    gate_y [dict create mode $source_mode_y] x_gate $x_source_switch y_gate $y_source_switch_gate \
    x_drains [list [strip_x source_top_unit $x_source_top 1]] \
    x_pad [expr {[strip_x source_top_unit $x_source_top 1] + [dict get $pitch source_top_unit] / 2.0}] \
    bar [list $x_source_bar_left $x_source_bar_right $y_source_bar] jumper pdac \
    trunks $x_source_trunk rail_span [list $x_source_strap_left [expr {$x_source_strap_right + $strap}]] \
    tap_kind nsc]
rect nwell [expr {$x_source - 0.6}] [expr {$y_band - 0.5}] [expr {$x_source + $source_array_width + 0.6}] [expr {$y_band + $source_array_height + 0.3}]
set source_tracks [unit_array SOURCE $source_map $x_source $y_band $source_spec]

# Source trunks and straps down to the channel
dict for {net x} $x_source_trunk {
    set layer [expr {$net eq "mode" ? "m3" : "m2"}]
    column $layer $x [expr {[dict get $y_track $net] - 0.2}] [expr {[tcl::mathfunc::max {*}[dict get $source_tracks $net]] + 0.2}] [expr {$trunk / 2.0}]
    drop $layer $x $net
}
foreach x [list $x_source_strap_left $x_source_strap_right] {
    rect m1 $x [expr {[dict get $y_track vdda] - 0.3}] [expr {$x + $strap}] [expr {$y_band + $source_array_height}]
    drop m1 [expr {$x + $strap / 2.0}] vdda
}

# SUPPORT ROW
# The enable inverter, the start-up diodes and followers, the power-down switches and the
# buffer's bias mirror in one row at the band's bottom: nfets on a substrate tap, then pfets on
# a well tap. Every terminal drops on met3 straight to its track. Strips of one net in a device
# join on a met2 bar at level A, or at level B once A holds a bar; strips on a rail reach the tap
# on li. Gates leave on li beside the last strip. pbufmid and ibufmid join their two devices on
# level A and need no track.
set support {
    XENN     sky130_fd_pr__nfet_01v8     0.42 0.5 1  en   {vssa enb}
    XSHELPP  sky130_fd_pr__nfet_01v8     1    0.5 1  en   {vssa helpp}
    XSIREF   sky130_fd_pr__nfet_01v8     0.42 0.5 1  enb  {vssa iref}
    XSNREF   sky130_fd_pr__nfet_01v8     0.42 0.5 1  enb  {vssa nref}
    XSIB1    sky130_fd_pr__nfet_01v8     0.42 0.5 1  enb  {vssa ib1}
    XSIB2    sky130_fd_pr__nfet_01v8     0.42 0.5 1  enb  {vssa ib2}
    XSIB3    sky130_fd_pr__nfet_01v8     0.42 0.5 1  enb  {vssa ib3}
    XSIBUF   sky130_fd_pr__nfet_01v8     0.42 0.5 1  enb  {vssa ibuf}
    XCLAMPN  sky130_fd_pr__nfet_01v8_lvt 0.5  1   1  iref {nref iref}
    XHELPN   sky130_fd_pr__nfet_01v8_lvt 2    1   1  iref {nref helpn}
    XRETURNN sky130_fd_pr__nfet_01v8_lvt 4    1   1  nref {iref nref}
    XENP     sky130_fd_pr__pfet_01v8     0.84 0.5 1  en   {vdda enb}
    XSHELPN  sky130_fd_pr__pfet_01v8     1    0.5 1  enb  {vdda helpn}
    XSSUM    sky130_fd_pr__pfet_01v8     0.42 0.5 1  en   {vdda sum}
    XSPDAC   sky130_fd_pr__pfet_01v8     0.42 0.5 1  en   {vdda pdac}
    XSPBUF   sky130_fd_pr__pfet_01v8     0.42 0.5 1  en   {vdda pbuf}
    XCLAMPP  sky130_fd_pr__pfet_01v8     1    0.5 1  sum  {pdac sum}
    XHELPP   sky130_fd_pr__pfet_01v8     6    0.5 1  sum  {pdac helpp}
    XPBUFB   sky130_fd_pr__pfet_01v8     2    4   1  pbuf {vdda pbufmid}
    XPBUFT   sky130_fd_pr__pfet_01v8     2    0.2 2  pbuf {pbufmid pbuf pbufmid}
    XIBUFB   sky130_fd_pr__pfet_01v8     2    4   7  pbuf {vdda ibufmid vdda ibufmid vdda ibufmid vdda ibufmid}
    XIBUFT   sky130_fd_pr__pfet_01v8     2    0.2 14 pbuf {ibufmid ibuf ibufmid ibuf ibufmid ibuf ibufmid ibuf ibufmid ibuf ibufmid ibuf ibufmid ibuf ibufmid}
}
set local_nets {pbufmid ibufmid}
# Right of the resistors
set x_support 160.0
# A gate's via stack sits this far beside the last strip, and the next device this far beyond
# it, so their met3 risers keep 0.45 um apart.
set support_gate_side 0.9
set support_gap 1.05
# Between the nfets and the well
set well_gap 3.0
set y_support_rail [expr {$y_band + 0.3}]
set y_support_diffusion [expr {$y_band + 1.5}]
# Level A fits the narrowest device's 0.42 um strip, level B the 2 um ones.
set y_level(A) [expr {$y_support_diffusion + 0.21}]
set y_level(B) [expr {$y_support_diffusion + 0.81}]

set x $x_support
set previous n
set group_left(n) [expr {$x - 1.2}]
set bars [dict create]
foreach {name device w l nf gate nets} $support {
    set type [expr {[string match *pfet* $device] ? "p" : "n"}]
    set kind ${device}_${w}_${l}_$nf
    if {![dict exists $cells $kind]} {device $kind $nf $l $device w $w topc 1 botc 0}
    if {$type ne $previous} {
        set group_right($previous) [expr {$x - $support_gap + 0.5}]
        set x [expr {$x + $well_gap}]
        set group_left($type) [expr {$x - 1.2}]
        set previous $type
    }
    set xd [expr {$x + [half_width $kind]}]
    set yd [bottom_at $kind $y_support_diffusion]
    place $name [dict get $cells $kind] $xd $yd

    # Strips
    set level [dict create]
    set counts [dict create]
    foreach net $nets {dict incr counts $net}
    set k 0
    foreach net $nets {
        set xs [strip_x $kind $xd $k]
        incr k
        if {$net in {vssa vdda}} {
            strip li $xs [expr {$y_support_rail + 0.2}] [expr {$y_support_diffusion + 0.1}]
            continue
        }
        if {![dict exists $level $net]} {
            set taken 0
            dict for {other at} $level {if {$at eq "A" && [dict get $counts $other] > 1} {set taken 1}}
            dict set level $net [expr {$taken ? "B" : "A"}]
        }
        set y $y_level([dict get $level $net])
        via via1 $xs $y
        dict lappend bars $net [list $xs $y $name]
    }

    # Gate contacts joined on li, on top and, where the generator alternates them, below too
    lassign [extent [dict get $cells $kind] pc] - y1 - y2
    set x_first [expr {[strip_x $kind $xd 0] + 0.145}]
    set x_last [strip_x $kind $xd $nf]
    set x_gate [expr {$x_last + $support_gate_side}]
    if {$y1 + $yd < $y_support_diffusion} {
        # The alternated pads are under met1's minimum area, so met1 joins each row of them too.
        set y_bar [expr {$yd + $y2 - 0.085}]
        set y_low [expr {$yd + $y1 + 0.085}]
        rect li $x_first [expr {$y_low - 0.085}] [expr {$x_gate + 0.085}] [expr {$y_low + 0.085}]
        strip li $x_gate $y_low $y_bar
        foreach y [list $y_low $y_bar] {
            rect m1 $x_first [expr {$y - 0.115}] [expr {$x_last - 0.145}] [expr {$y + 0.115}]
        }
    } else {
        set y_bar [expr {$yd + ($y1 + $y2) / 2.0}]
    }
    rect li $x_first [expr {$y_bar - 0.085}] [expr {$x_gate + 0.165}] [expr {$y_bar + 0.085}]
    rect li [expr {$x_gate - 0.165}] [expr {$y_bar - 0.165}] [expr {$x_gate + 0.165}] [expr {$y_bar + 0.165}]
    via mcon $x_gate $y_bar
    via via1 $x_gate $y_bar
    riser $x_gate $y_bar $gate
    set x [expr {$x_gate + $support_gap}]
}
set group_right($previous) [expr {$x - $support_gap + 0.5}]

# Bars, one per net in each device or across devices for the local nets, each dropping from its
# first strip
dict for {net points} $bars {
    set groups {}
    foreach point $points {
        set name [lindex $point 2]
        if {[llength $groups] && ($net in $local_nets || [lindex $groups end 0 2] eq $name)} {
            lset groups end [concat [lindex $groups end] [list $point]]
        } else {
            lappend groups [list $point]
        }
    }
    foreach group $groups {
        set xs [lmap point $group {lindex $point 0}]
        set y [lindex $group 0 1]
        if {[llength $group] > 1} {line m2 [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] $y}
        if {$net ni $local_nets} {riser [lindex $xs 0] $y $net}
    }
}

# Taps, rails and the well
foreach {type net} {n vssa p vdda} {
    set x1 $group_left($type)
    set x2 $group_right($type)
    rect m1 $x1 $y_support_rail $x2 [expr {$y_support_rail + $rail}]
    row_tap [expr {$type eq "n" ? "psc" : "nsc"}] [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y_support_rail
    set x [expr {$x1 + 0.4}]
    set y [expr {$y_support_rail + $rail / 2.0}]
    via via1 $x $y
    riser $x $y $net
}
rect nwell [expr {$group_left(p) - 0.6}] [expr {$y_support_rail - 0.4}] [expr {$group_right(p) + 0.6}] [expr {$y_support_diffusion + 7.0}]

# RESISTORS
# Serpentines of the kit's res_high_po_0p35 with an even count of segments, so both ends sit at
# the bottom and drop straight to the channel. The segments' total is the schematic's l, and
# 25 um segments keep them inside the band.
set resistor_segment 25
set x_resistor 2.0
foreach {name length net_left net_right} {XRREF 3300 iref nref XRSUM 1100 sum pdac} {
    set segments [expr {int(round($length / $resistor_segment))}]
    set cell [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $resistor_segment nx $segments snake 1 guard 0]
    lassign [extent $cell xpc] x1 y1 x2 y2
    set xr [expr {$x_resistor - $x1}]
    set yr [expr {$y_band + 1.0 - $y1}]
    place $name $cell $xr $yr
    set y_end [expr {$yr + ($y1 + $y2) / 2.0}]
    foreach {x net} [list [expr {$xr + $x1 + 0.175}] $net_left [expr {$xr + $x2 - 0.175}] $net_right] {
        rect li [expr {$x - 0.175}] [expr {$yr + $y1}] [expr {$x + 0.175}] [expr {$yr + $y2}]
        via mcon $x $y_end
        via via1 $x $y_end
        riser $x $y_end $net
    }
    set x_resistor [expr {$xr + $x2 + 3.0}]
}

# CHANNEL TRACKS AND PORTS
set x_channel_left [expr {$x_sink_strap_left - 1.0}]
set x_channel_right [expr {$x_sink_strap_right + $strap + 1.0}]
dict for {net y} $y_track {
    rect m4 $x_channel_left [expr {$y - $channel_track / 2.0}] $x_channel_right [expr {$y + $channel_track / 2.0}]
}
set index 1
foreach net {vdda vssa iref en mode trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf} {
    set y [dict get $y_track $net]
    pin $net $index m4 $x_channel_left [expr {$y - $channel_track / 2.0}] [expr {$x_channel_left + 1.0}] [expr {$y + $channel_track / 2.0}]
    incr index
}

# OUTPUT
set y_top [expr {$y_band + $source_array_height + 0.3}]
puts [format "rq_bias: width %.2f, height %.2f" [expr {$x_channel_right - $x_channel_left}] $y_top]
select top cell
gds write rq_bias
quit -noprompt
