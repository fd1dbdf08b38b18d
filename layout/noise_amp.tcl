# Noise amplifier core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]

proc um {value} {
    return [format %.3fum $value]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a straight wire whose ends reach half a width past both points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a via of minimum size centred on x y, with the kit's metal surrounds
proc via {kind x y} {
    set half [expr {[dict get {via1 0.26 via2 0.28 via3 0.32} $kind] / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Generate a kit device once and keep its contents for reading terminals
# Identical devices share one cell, which is saved at once so that its .mag can be read back.
proc kit_cell {kind args} {
    global kit
    set key [list $kind {*}$args]
    if {![info exists kit($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
        writeall force $cell
        set file [open $cell.mag]
        set text [read $file]
        close $file
        regexp {magscale (\d+) (\d+)} $text -> numerator denominator
        set kit($key) [list $cell [expr {0.01 * $numerator / $denominator}] $text]
    }
    return $kit($key)
}

# Return the centre lines of a kit cell's guard ring, or its bounding box, in its own microns
proc outline {kind args} {
    lassign [kit_cell $kind {*}$args] cell scale text
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2
    return [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
}

# Place a kit device with its own origin at x y
proc device {name x y kind args} {
    global placed
    lassign [kit_cell $kind {*}$args] cell
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set placed($name) [list $x $y $kind $args]
}

# List one layer's rectangles in a placed device, in top-cell microns, left to right
# The test sees x1 y1 x2 y2 in the device's own coordinates.
proc contacts {name layer {test 1}} {
    global placed
    lassign $placed($name) x0 y0 kind parameters
    lassign [kit_cell $kind {*}$parameters] cell scale text
    set current ""
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current ne $layer} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set x1 [expr {$a * $scale}]
        set y1 [expr {$b * $scale}]
        set x2 [expr {$c * $scale}]
        set y2 [expr {$d * $scale}]
        if {[expr $test]} {
            lappend found [list [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
        }
    }
    return [lsort -real -index 0 $found]
}

proc ring {name} {
    global placed
    lassign $placed($name) x0 y0 kind parameters
    lassign [outline $kind {*}$parameters] x1 y1 x2 y2
    return [list [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
}

proc center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Drop a metal 1 wire from a terminal to its net's metal 2 track and note the tap
proc drop {net x y track_y {width 0.23}} {
    global taps
    wire metal1 $width $x $y $x $track_y
    via via1 $x $track_y
    dict lappend taps [list $net $track_y] $x
}

# Tie a device's guard ring to a supply track from its left side
proc tie {name net track_y} {
    lassign [ring $name] x1 y1
    drop $net $x1 [expr {$y1 + 0.3}] $track_y
}

# Gate pads of a transistor joined into one bar
proc gate_bar {name} {
    set pads [contacts $name polycont]
    lassign [lindex $pads 0] x1 y1
    lassign [lindex $pads end] - - x2 y2
    return [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
}

# Wire a transistor: its gate up to a track above, each column down to a track below
# A column marked "ring" joins the guard ring side beside it instead.
proc mos {name gate columns} {
    global above below placed
    set x [lindex $placed($name) 0]
    lassign [gate_bar $name] bar_x1 bar_y1 bar_x2 bar_y2
    paint_rect metal1 $bar_x1 $bar_y1 $bar_x2 $bar_y2
    drop $gate $x $bar_y2 [dict get $above $gate]
    set diffusion [expr {[string match *pfet* [lindex $placed($name) 2]] ? "pdiffc" : "ndiffc"}]
    set found [contacts $name $diffusion]
    if {[llength $found] != [llength $columns]} {
        error "$name has [llength $found] diffusion columns, [llength $columns] nets given"
    }
    lassign [ring $name] ring_x1 - ring_x2
    foreach column $found net $columns index [lsearch -all $columns *] {
        lassign $column x1 y1 x2 y2
        set column_x [expr {($x1 + $x2) / 2.0}]
        if {$net eq "ring"} {
            set side [expr {$index == 0 ? $ring_x1 : $ring_x2}]
            set middle [expr {($y1 + $y2) / 2.0}]
            set half [expr {min(0.5, ($y2 - $y1) / 2.0)}]
            paint_rect metal1 $side [expr {$middle - $half}] $column_x [expr {$middle + $half}]
        } else {
            drop $net $column_x $y1 [dict get $below $net]
        }
    }
}

# Short a dummy transistor's gate, source and drain to its guard ring
proc dummy {name} {
    global placed
    lassign [gate_bar $name] - bar_y1 - bar_y2
    lassign [ring $name] ring_x1 - ring_x2
    paint_rect metal1 $ring_x1 $bar_y1 $ring_x2 $bar_y2
    set diffusion [expr {[string match *pfet* [lindex $placed($name) 2]] ? "pdiffc" : "ndiffc"}]
    foreach column [contacts $name $diffusion] {
        lassign $column x1 - x2 y2
        paint_rect metal1 [expr {$x1 - 0.03}] $y2 [expr {$x2 + 0.03}] $bar_y1
    }
}

# Strip centres and head centre lines of a resistor array
proc strips {name} {
    set tops [contacts $name xpolycontact {$y1 > 0}]
    set bottoms [contacts $name xpolycontact {$y2 < 0}]
    return [list [lmap rect $tops {lindex [center $rect] 0}] \
        [lindex [center [lindex $tops 0]] 1] [lindex [center [lindex $bottoms 0]] 1]]
}

# Tie both heads of the end strips to the ring
proc end_dummies {name} {
    lassign [strips $name] xs top_y bottom_y
    lassign [ring $name] ring_x1 - ring_x2
    foreach y [list $top_y $bottom_y] {
        wire metal1 0.3 $ring_x1 $y [lindex $xs 0] $y
        wire metal1 0.3 [lindex $xs end] $y $ring_x2 $y
    }
}

# Track positions, nearest the device first
proc tracks {start step nets} {
    set result {}
    foreach net $nets {
        dict set result $net $start
        set start [expr {$start + $step}]
    }
    return $result
}

# Label a port on metal in the top cell
proc pin {name layer x y use class} {
    paint_rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
    port use $use
    port class $class
}

# Place six identical units side by side from x, for a dummy, A, B, B, A, dummy row
proc unit_row {prefix x y args} {
    lassign [outline {*}$args] x1 - x2
    foreach index {0 1 2 3 4 5} {
        device $prefix$index [expr {$x - $x1 + $index * ($x2 - $x1)}] $y {*}$args
    }
}

# Place small switches in a row from x, each tied to its well or substrate net
proc switch_row {x y net track_y devices} {
    foreach {name parameters gate nets} $devices {
        lassign [outline {*}$parameters] x1 - x2
        device $name [expr {$x - $x1}] $y {*}$parameters
        mos $name $gate $nets
        tie $name $net $track_y
        set x [expr {$x + $x2 - $x1 + 2.5}]
    }
}

# Place a MIM capacitor with its lower left at x y, its top plate on a spine
# line and its bottom plate taken down and under it to tia_out. Keep metal 4
# routes 1.5 um clear of the capacitors to stay off capm's spacing rules.
proc capacitor {name x y top_net args} {
    global spine_x
    lassign [outline {*}$args] x1 y1
    device $name [expr {$x - $x1}] [expr {$y - $y1}] {*}$args
    set plate [lindex [contacts $name mimcapcontact] 0]
    set column [lindex [contacts $name via3] 0]
    set plate_y [lindex [center $plate] 1]
    wire metal4 1.0 [dict get $spine_x $top_net] $plate_y [expr {[lindex $plate 0] + 1.0}] $plate_y
    via via3 [dict get $spine_x $top_net] $plate_y
    lassign [center $column] column_x
    set under_y [expr {[lindex [ring $name] 1] - 1.5}]
    wire metal4 0.6 $column_x [lindex $column 1] $column_x $under_y
    wire metal4 0.6 [dict get $spine_x tia_out] $under_y $column_x $under_y
    via via3 [dict get $spine_x tia_out] $under_y
    return [list $plate_y $under_y]
}

proc draw {} {
    global build taps above below spine_x
    set taps {}
    file mkdir [file join $build cells]
    cd [file join $build cells]
    cellname create noise_amp
    load noise_amp

    set step 0.7
    set gap 0.8

    # Divider and bias resistors, ring bottoms on y = 0
    set divider {res_high_po_0p35 w 0.35 l 205 nx 4 viagl 100 viagr 100}
    set bias_strip {res_high_po_0p35 w 0.35 l 205 nx 12 viagl 100 viagr 100}
    lassign [outline {*}$divider] x1 y1 x2
    device divider [expr {-$x1}] [expr {-$y1}] {*}$divider
    set x [expr {[lindex [ring divider] 2] + 1.5}]
    lassign [outline {*}$bias_strip] x1
    device bias_strip [expr {$x - $x1}] [expr {-$y1}] {*}$bias_strip
    lassign [ring bias_strip] - low_y spine_left high_y
    set spine_left [expr {$spine_left + 2.0}]

    # Spine of vertical metal 3, one line a net
    set spine_nets {vss tap vref ota_in tia_fb inn vdd tia_out stage1 mirror_amp tail_amp ib_amp
        tail_ota ota_out mirror_ota hold hold_b iout}
    set pitch 1.2
    foreach net $spine_nets index [lsearch -all $spine_nets *] {
        dict set spine_x $net [expr {$spine_left + 0.5 + $index * $pitch}]
    }
    set row_x [expr {$spine_left + [llength $spine_nets] * $pitch + 1.5}]

    # Divider: dummy, R1, R2, dummy, with vref on top and tap below
    end_dummies divider
    lassign [strips divider] xs top_y bottom_y
    foreach strip {1 2} {
        drop vref [lindex $xs $strip] $top_y [expr {$high_y + $gap}]
        drop tap [lindex $xs $strip] $bottom_y [expr {$low_y - $gap}]
    }
    tie divider vss [expr {$low_y - $gap - $step}]

    # RB in ten strips between vref and ota_in, joined alternately at the bottom and the top
    end_dummies bias_strip
    lassign [strips bias_strip] xs top_y bottom_y
    for {set strip 1} {$strip < 10} {incr strip} {
        set y [expr {$strip % 2 ? $bottom_y : $top_y}]
        wire metal1 0.3 [lindex $xs $strip] $y [lindex $xs [expr {$strip + 1}]] $y
    }
    drop vref [lindex $xs 1] $top_y [expr {$high_y + $gap}]
    drop ota_in [lindex $xs 10] $top_y [expr {$high_y + $gap + $step}]
    tie bias_strip vss [expr {$low_y - $gap - $step}]

    # Feedback array: dummy, R3 in 50 strips, R4, R3 in 50 strips, dummy
    set feedback {res_high_po_0p69 w 0.69 l 9.7 nx 103 viagl 100 viagr 100}
    lassign [outline {*}$feedback] x1 y1 x2 y2
    set base 2.0
    device feedback [expr {$row_x - $x1}] [expr {$base - $y1}] {*}$feedback
    end_dummies feedback
    lassign [strips feedback] xs top_y bottom_y
    lassign [ring feedback] - ring_y1 - ring_y2

    # Join each half of R3 in series, the left half entered from tia_fb at strip 1
    for {set strip 1} {$strip < 50} {incr strip} {
        set y [expr {$strip % 2 ? $bottom_y : $top_y}]
        wire metal1 0.3 [lindex $xs $strip] $y [lindex $xs [expr {$strip + 1}]] $y
    }
    for {set strip 52} {$strip < 101} {incr strip} {
        set y [expr {$strip % 2 ? $top_y : $bottom_y}]
        wire metal1 0.3 [lindex $xs $strip] $y [lindex $xs [expr {$strip + 1}]] $y
    }

    # Jump over R4 on metal 2, then take inn from strip 101 to the top of R4
    set jump_y [expr {$ring_y2 + $gap}]
    foreach strip {50 52} {
        wire metal1 0.3 [lindex $xs $strip] $top_y [lindex $xs $strip] $jump_y
        via via1 [lindex $xs $strip] $jump_y
    }
    wire metal2 0.3 [lindex $xs 50] $jump_y [lindex $xs 52] $jump_y
    drop inn [lindex $xs 51] $top_y [expr {$jump_y + $step}] 0.3
    drop inn [lindex $xs 101] $top_y [expr {$jump_y + $step}] 0.3
    drop tia_fb [lindex $xs 1] $top_y [expr {$jump_y + 2 * $step}] 0.3
    drop vref [lindex $xs 51] $bottom_y [expr {$ring_y1 - $gap}] 0.3
    tie feedback vss [expr {$ring_y1 - $gap - $step}]
    set floor [expr {$jump_y + 2 * $step}]

    # Amplifier input pair: dummy, MA1, MA2, MA2, MA1, dummy, each unit half a device
    set unit {nfet_01v8_lvt w 12.5 l 2.4 nf 2 topc 1 botc 0 viagl 100 viagr 100}
    set below [tracks [expr {$floor + $gap}] $step {vss mirror_amp stage1 tail_amp}]
    lassign [outline {*}$unit] x1 y1 x2 y2
    set y [expr {$floor + $gap + 3 * $step + $gap - $y1}]
    unit_row input $row_x $y {*}$unit
    set above [tracks [expr {$y + $y2 + $gap}] $step {tap inn}]
    foreach index {0 5} { dummy input$index }
    foreach index {1 4} { mos input$index tap {tail_amp stage1 tail_amp} }
    foreach index {2 3} { mos input$index inn {tail_amp mirror_amp tail_amp} }
    tie input0 vss [dict get $below vss]
    set floor [expr {$y + $y2 + $gap + $step}]

    # Bias mirror: MB0 diode, MB1 amplifier tail, MB2 second-stage sink, MB3 OTA tail
    set groups {
        mb0 {nfet_01v8 w 2 l 4 nf 5 topc 1 botc 0 viagl 100 viagr 100} {vss ib_amp vss ib_amp vss ib_amp}
        mb1 {nfet_01v8 w 2 l 4 nf 8 topc 1 botc 0 viagl 100 viagr 100} {vss tail_amp vss tail_amp vss tail_amp vss tail_amp vss}
        mb2 {nfet_01v8 w 2 l 4 nf 8 topc 1 botc 0 viagl 100 viagr 100} {vss tia_out vss tia_out vss tia_out vss tia_out vss}
        mb3 {nfet_01v8 w 3.5 l 4 nf 1 topc 1 botc 0 viagl 100 viagr 100} {vss tail_ota}
    }
    set half 0
    foreach {name parameters nets} $groups {
        lassign [outline {*}$parameters] - - - y2
        set half [expr {max($half, $y2)}]
    }
    set below [tracks [expr {$floor + $gap}] $step {vss tail_ota tia_out tail_amp ib_amp}]
    set y [expr {$floor + $gap + 4 * $step + $gap + $half}]
    set above [tracks [expr {$y + $half + $gap}] $step {ib_amp}]
    set x $row_x
    foreach {name parameters nets} $groups {
        lassign [outline {*}$parameters] x1 - x2
        device $name [expr {$x - $x1}] $y {*}$parameters
        mos $name ib_amp $nets
        tie $name vss [dict get $below vss]
        set x [expr {$x + $x2 - $x1 + 2.0}]
    }
    set floor [expr {$y + $half + $gap}]

    # OTA pair: dummy, MO1, MO2, MO2, MO1, dummy, then the hold switches and the output gate's NMOS
    set unit {nfet_01v8_lvt w 10 l 4 nf 2 topc 1 botc 0 viagl 100 viagr 100}
    set below [tracks [expr {$floor + $gap}] $step {vss iout hold_b vref ota_in mirror_ota ota_out tail_ota}]
    lassign [outline {*}$unit] x1 y1 x2 y2
    set y [expr {$floor + $gap + 7 * $step + $gap - $y1}]
    unit_row ota $row_x $y {*}$unit
    set above [tracks [expr {$y + $y2 + $gap}] $step {ota_in vref hold hold_b}]
    foreach index {0 5} { dummy ota$index }
    foreach index {1 4} { mos ota$index ota_in {tail_ota ota_out tail_ota} }
    foreach index {2 3} { mos ota$index vref {tail_ota mirror_ota tail_ota} }
    tie ota0 vss [dict get $below vss]
    set x [expr {[lindex [ring ota5] 2] + 2.5}]
    switch_row $x $y vss [dict get $below vss] {
        ms1 {nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0 viagl 100 viagr 100} hold {ota_in vref}
        ms4 {nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0 viagl 100 viagr 100} hold {ring hold_b}
        ms5 {nfet_01v8_lvt w 1 l 0.35 nf 1 topc 1 botc 0 viagl 100 viagr 100} hold_b {iout ota_out}
    }
    set floor [expr {$y + $y2 + $gap + 3 * $step}]

    # Amplifier mirror: dummy, MA3, MA4, MA4, MA3, dummy, with MA5 abutted on the right
    set unit {pfet_01v8_lvt w 5 l 8 nf 1 topc 1 botc 0 viagl 100 viagr 100}
    set below [tracks [expr {$floor + $gap + 0.6}] $step {vdd tia_out stage1 mirror_amp}]
    lassign [outline {*}$unit] x1 y1 x2 y2
    set y [expr {$floor + 0.6 + $gap + 3 * $step + $gap - $y1}]
    unit_row mirror $row_x $y {*}$unit
    set second {pfet_01v8_lvt w 5 l 2 nf 1 topc 1 botc 0 viagl 100 viagr 100}
    lassign [outline {*}$second] x1
    device ma5 [expr {[lindex [ring mirror5] 2] - $x1}] $y {*}$second
    set above [tracks [expr {$y + $y2 + $gap}] $step {mirror_amp stage1}]
    foreach index {0 5} { dummy mirror$index }
    foreach index {1 4} { mos mirror$index mirror_amp {ring mirror_amp} }
    foreach index {2 3} { mos mirror$index mirror_amp {ring stage1} }
    mos ma5 stage1 {ring tia_out}
    tie mirror0 vdd [dict get $below vdd]
    set floor [expr {$y + $y2 + $gap + $step}]

    # OTA mirror: dummy, MO3, MO4, MO4, MO3, dummy, then the output gate's PMOS and the hold switches
    set unit {pfet_01v8_lvt w 2 l 8 nf 1 topc 1 botc 0 viagl 100 viagr 100}
    set below [tracks [expr {$floor + $gap + 0.6}] $step {vdd vref ota_in hold_b iout ota_out mirror_ota}]
    lassign [outline {*}$unit] x1 y1 x2 y2
    set y [expr {$floor + 0.6 + $gap + 6 * $step + $gap - $y1}]
    unit_row load $row_x $y {*}$unit
    set switch {pfet_01v8_lvt w 2 l 0.35 nf 1 topc 1 botc 0 viagl 100 viagr 100}
    lassign [outline {*}$switch] x1
    device ms6 [expr {[lindex [ring load5] 2] - $x1}] $y {*}$switch
    set above [tracks [expr {$y + $y2 + $gap}] $step {mirror_ota hold hold_b}]
    foreach index {0 5} { dummy load$index }
    foreach index {1 4} { mos load$index mirror_ota {ring mirror_ota} }
    foreach index {2 3} { mos load$index mirror_ota {ring ota_out} }
    mos ms6 hold {ota_out iout}
    tie load0 vdd [dict get $below vdd]
    set x [expr {[lindex [ring ms6] 2] + 2.5}]
    switch_row $x $y vdd [dict get $below vdd] {
        ms3 {pfet_01v8 w 0.84 l 0.15 nf 1 topc 1 botc 0 viagl 100 viagr 100} hold {ring hold_b}
        ms2 {pfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0 viagl 100 viagr 100} hold_b {ota_in vref}
    }
    set floor [expr {$y + $y2 + $gap + 2 * $step}]

    # Draw every track on metal 2 out to its spine line
    set reach {}
    dict for {key xs} $taps {
        lassign $key net y
        set line_x [dict get $spine_x $net]
        set xs [lsort -real [concat $xs $line_x]]
        wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
        via via2 $line_x $y
        dict lappend reach $net $y
    }

    # Coupling capacitor, bottom plate taken down and under it to tia_out
    set coupling {cap_mim_m3_1 w 31 l 31}
    lassign [capacitor cc [expr {$row_x + 10.0}] [expr {$floor + 3.0}] ota_in {*}$coupling] plate_y under_y
    dict lappend reach ota_in $plate_y
    dict lappend reach tia_out $under_y

    # Miller capacitor above it, stage1 on the top plate
    set miller {cap_mim_m3_1 w 8.5 l 8.5}
    lassign [capacitor cm [expr {$row_x + 10.0}] [expr {[lindex [ring cc] 3] + 4.0}] stage1 {*}$miller] plate_y under_y
    dict lappend reach stage1 $plate_y
    dict lappend reach tia_out $under_y

    # Spine lines, and the ports at their top ends in the schematic's order
    set top [expr {$high_y + 3.0}]
    dict for {net ys} $reach {
        set ys [lsort -real $ys]
        set line_x [dict get $spine_x $net]
        set end_y [expr {[dict exists {vdd 1 vss 1 vref 1 ib_amp 1 hold 1 tia_out 1 tia_fb 1 iout 1} $net] ? $top : [lindex $ys end]}]
        wire metal3 0.5 $line_x [lindex $ys 0] $line_x $end_y
    }
    foreach {net use class} {
        vdd power inout vss ground inout vref signal input ib_amp signal input hold signal input
        tia_out signal output tia_fb signal inout iout signal output
    } {
        pin $net metal3 [dict get $spine_x $net] $top $use $class
    }

    # Save the cells and the GDS
    save noise_amp
    gds write [file join $build noise_amp.gds]
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set scale [cif scale out]
    puts [format "noise_amp: %.2f x %.2f um" [expr {($bx2 - $bx1) * $scale}] [expr {($by2 - $by1) * $scale}]]
    puts "wrote [file join $build noise_amp.gds]"
}

# Stop with an exit code on any error, because Magic's batch mode would carry on and exit 0
if {[catch draw]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
