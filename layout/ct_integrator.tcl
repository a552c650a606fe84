# CT integrator layout from the netlists in build/netlist, drawn with the kit's device generators (run in build/layout)

# Every device is a row of single-finger generator cells. Each row has a routing channel below it (gates,
# resistor bottoms, capacitor plates) and one above it (drains, sources, resistor tops, guard rings).
# Metal2 stubs reach metal3 tracks in the channels, and nets that leave a channel climb metal4 columns.

set netdir ../netlist
set top ct_integrator

# Geometry in internal units of 5 nm
proc u {value} { expr {int(round($value * 200.0))} }

proc paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Netlists
proc read_subckt {file} {
    set text [open $file]
    set lines {}
    foreach line [split [read $text] "\n"] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    close $text
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set ports [lrange $words 2 end]
            continue
        }
        if {[string toupper [string index $line 0]] ne "X"} { continue }
        set index [lsearch -regexp $words {^(sky130_fd_pr__|ct_ota$)}]
        if {$index < 0} { continue }
        set params {}
        foreach key {W L nf MF} {
            if {[regexp " $key=(\[0-9.eE+-\]+)" $line -> value]} { dict set params $key $value }
        }
        lappend devices [list [lindex $words 0] [lindex $words $index] [lrange $words 1 [expr {$index - 1}]] $params]
    }
    return [list $ports $devices]
}

lassign [read_subckt $netdir/$top.spice] ports top_devices
lassign [read_subckt $netdir/ct_ota.spice] ota_ports ota_devices

# Flat device table: name -> {model nets params}, the OTA's inner nets prefixed as in extraction
set devices [dict create]
foreach device $top_devices {
    lassign $device name model nets params
    if {$model ne "ct_ota"} {
        dict set devices $name [list $model $nets $params]
        continue
    }
    set map [dict create]
    foreach port $ota_ports net $nets { dict set map $port $net }
    foreach inner $ota_devices {
        lassign $inner iname imodel inets iparams
        set mapped {}
        foreach net $inets {
            lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : "${name}_$net"}]
        }
        dict set devices $name.$iname [list $imodel $mapped $iparams]
    }
}

proc model_of {name} { lindex [dict get $::devices $name] 0 }
proc nets_of {name} { lindex [dict get $::devices $name] 1 }
proc param {name key {default 1}} {
    set params [lindex [dict get $::devices $name] 2]
    expr {[dict exists $params $key] ? [dict get $params $key] : $default}
}

# Generator cells, one per parameter set, with their layout read back from the saved .mag
set made [dict create]
proc make_cell {generator args} {
    set key [list $generator {*}$args]
    if {[dict exists $::made $key]} { return [dict get $::made $key] }
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    load $cell
    save $cell
    load $::top
    set layers [dict create]
    set file [open $cell.mag]
    set layer ""
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    set info [list $cell $layers]
    dict set ::made $key $info
    return $info
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        if {$a < $x1} {set x1 $a}; if {$b < $y1} {set y1 $b}
        if {$c > $x2} {set x2 $c}; if {$d > $y2} {set y2 $d}
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc cell_bounds {layers} {
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint properties labels end}} { lappend all {*}$rects }
    }
    return [bounds $all]
}

# Touching metal1 pieces merged into shapes, each as its bounding box
proc shapes {rects} {
    set groups {}
    foreach r $rects {
        set merged [list $r]
        set rest {}
        foreach g $groups {
            lassign [bounds $g] gx1 gy1 gx2 gy2
            lassign $r x1 y1 x2 y2
            set touch 0
            foreach s $g {
                lassign $s a b c d
                if {$a <= $x2 && $c >= $x1 && $b <= $y2 && $d >= $y1} { set touch 1; break }
            }
            if {$touch} { lappend merged {*}$g } else { lappend rest $g }
        }
        set groups [concat $rest [list $merged]]
    }
    set result {}
    foreach g $groups { lappend result [bounds $g] }
    return $result
}

proc center_x {b} { expr {([lindex $b 0] + [lindex $b 2]) / 2} }
proc center_y {b} { expr {([lindex $b 1] + [lindex $b 3]) / 2} }

# Terminal records: net side x y, with the paint that joins the device to its stub.
# A stub starts at y and runs up or down to its track.
proc via1_up {net x top} {
    list $net up $x [expr {$top - 64}] [list \
        [list metal1 [expr {$x - 26}] [expr {$top - 64}] [expr {$x + 26}] $top] \
        [list via1 [expr {$x - 26}] [expr {$top - 58}] [expr {$x + 26}] [expr {$top - 6}]]]
}
proc via1_down {net x top} {
    list $net down $x $top [list \
        [list metal1 [expr {$x - 26}] [expr {$top - 64}] [expr {$x + 26}] $top] \
        [list via1 [expr {$x - 26}] [expr {$top - 58}] [expr {$x + 26}] [expr {$top - 6}]]]
}
proc via1_bottom_down {net x bottom} {
    list $net down $x [expr {$bottom + 64}] [list \
        [list metal1 [expr {$x - 26}] $bottom [expr {$x + 26}] [expr {$bottom + 64}]] \
        [list via1 [expr {$x - 26}] [expr {$bottom + 6}] [expr {$x + 26}] [expr {$bottom + 58}]]]
}

# One transistor finger: drain and source up, gate down, guard ring (bulk) up from its left side
proc mos_finger {model w l nets} {
    lassign $nets drain gate source bulk
    set generator sky130_fd_pr__$model
    lassign [make_cell $generator w $w l $l nf 1 topc 0 botc 1 viagl 100 viagt 0] cell layers
    set metal [lsort -integer -index 0 [shapes [dict get $layers metal1]]]
    set guard [lindex $metal 0]
    set rest [lsort -integer -index 1 [lrange $metal 1 end]]
    set poly [lindex $rest 0]
    lassign [lsort -integer -index 0 [lrange $rest 1 end]] left right
    set terminals [list \
        [via1_up $drain [center_x $left] [lindex $left 3]] \
        [via1_up $source [center_x $right] [lindex $right 3]] \
        [via1_down $gate [center_x $poly] [lindex $poly 3]] \
        [via1_up $bulk [center_x $guard] [lindex $guard 3]]]
    return [list $cell [cell_bounds $layers] $terminals]
}

# A resistor array: each unit's first net on top, second at the bottom
proc res_array {w l units} {
    lassign [make_cell sky130_fd_pr__res_high_po_0p35 w $w l $l nx [llength $units] \
        guard 1 viagl 100 viagt 0] cell layers
    set metal [lsort -integer -index 0 [shapes [dict get $layers metal1]]]
    set guard [lindex $metal 0]
    set tops {}; set bottoms {}
    foreach shape [lrange $metal 1 end] {
        if {[center_y $shape] > 0} { lappend tops $shape } else { lappend bottoms $shape }
    }
    set terminals [list [via1_up VSS [center_x $guard] [lindex $guard 3]]]
    foreach unit $units t [lsort -integer -index 0 $tops] b [lsort -integer -index 0 $bottoms] {
        lassign $unit upper lower
        lappend terminals [via1_up $upper [center_x $t] [lindex $t 3]]
        lappend terminals [via1_bottom_down $lower [center_x $b] [lindex $b 1]]
    }
    return [list $cell [cell_bounds $layers] $terminals]
}

# MIM unit: top plate through a metal4 tab and a via stack below the bottom plate, bottom plate
# through via2 in its wide right margin. Both leave downward on metal2.
proc mim_unit {side top bottom {dummy 0}} {
    lassign [make_cell sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1] cell layers
    set cap [bounds [dict get $layers mimcap]]
    set plate [bounds [dict get $layers metal3]]
    lassign $cap cx1 cy1 cx2 cy2
    lassign $plate px1 py1 px2 py2
    set terminals {}
    set bx [expr {$cx2 + 45 + 28}]
    lappend terminals [list $bottom down $bx [expr {$py1 + 85}] [list \
        [list via2 [expr {$bx - 28}] [expr {$py1 + 20}] [expr {$bx + 28}] [expr {$py1 + 76}]]]]
    if {!$dummy} {
        set tx [expr {($cx1 + $cx2) / 2}]
        set padtop [expr {$cy1 - 280}]
        lappend terminals [list $top down $tx [expr {$padtop - 119}] [list \
            [list metal4 [expr {$tx - 60}] [expr {$padtop - 90}] [expr {$tx + 60}] [expr {$cy1 + 200}]] \
            [list metal3 [expr {$tx - 60}] [expr {$padtop - 200}] [expr {$tx + 60}] $padtop] \
            [list via3 [expr {$tx - 32}] [expr {$padtop - 76}] [expr {$tx + 32}] [expr {$padtop - 12}]] \
            [list via2 [expr {$tx - 28}] [expr {$padtop - 184}] [expr {$tx + 28}] [expr {$padtop - 128}]]]]
    }
    lassign [cell_bounds $layers] bx1 by1 bx2 by2
    if {!$dummy} { set by1 [expr {min($by1, $cy1 - 480)}] }
    return [list $cell [list $bx1 $by1 $bx2 $by2] $terminals $cap $plate]
}

# Rows
proc fingers {name} {
    set model [string map {sky130_fd_pr__ ""} [model_of $name]]
    set nf [param $name nf 1]
    set w [expr {double([param $name W]) / $nf}]
    set result {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend result [list mos $model $w [param $name L] [nets_of $name]]
    }
    set ::taken($name) 1
    return $result
}

proc pick {pattern {test {}}} {
    set result {}
    foreach name [dict keys $::devices] {
        if {[info exists ::taken($name)] || ![string match $pattern $name]} { continue }
        if {$test ne {} && ![{*}$test $name]} { continue }
        lappend result $name
    }
    return $result
}

proc is_model {model name} { expr {[model_of $name] eq "sky130_fd_pr__$model"} }
proc is_on {net model name} { expr {[is_model $model $name] && $net in [nets_of $name]} }
proc is_pfet {name} { string match *pfet* [model_of $name] }

proc row_of {names} {
    set items {}
    foreach name $names { lappend items {*}[fingers $name] }
    return $items
}

# Input pair as a common-centroid quad: half of each side in each row, crossed, with dummies at the ends
set pair_a [fingers x1.XM7]
set pair_b [fingers x1.XM8]
set pair_dummy [list mos nfet_01v8_lvt 8.0 1 {VSS VSS VSS VSS}]
set quad_lower [list $pair_dummy {*}[lrange $pair_a 0 3] {*}[lrange $pair_b 0 3] $pair_dummy]
set quad_upper [list $pair_dummy {*}[lrange $pair_b 4 7] {*}[lrange $pair_a 4 7] $pair_dummy]

# First-stage pairs of the OTA and the two tails of its CMFB amplifier, their fingers interleaved ABBA. The output
# stage stays side by side, which keeps the two outputs' stubs apart.
proc interleave {a b} {
    set first [fingers $a]
    set second [fingers $b]
    set result {}
    for {set i 0} {$i < [llength $first]} {incr i} {
        set pair [list [lindex $first $i] [lindex $second $i]]
        lappend result {*}[expr {$i % 2 ? [lreverse $pair] : $pair}]
    }
    return $result
}
set ota_n [interleave x1.XM10 x1.XM11]
lappend ota_n {*}[interleave x1.XM18 x1.XM25]
lappend ota_n {*}[row_of [pick x1.* {is_model nfet_01v8}]]
lappend ota_n {*}[row_of [pick x1.* {is_model nfet_01v8_lvt}]]
set ota_p [interleave x1.XM12 x1.XM13]
lappend ota_p {*}[row_of [pick x1.* is_pfet]]

# Switch rows: the dummy input switch of each side beside that side's R-DAC leg switches
proc switch_row {model} {
    set row [row_of [concat [pick X* [list is_on inp_r $model]] [pick X* [list is_on legp $model]]]]
    lappend row {*}[row_of [concat [pick X* [list is_on legn $model]] [pick X* [list is_on inn_r $model]]]]
    lappend row {*}[row_of [pick X* [list is_model $model]]]
    return $row
}

# The resonator's switches get rows of their own under the capacitors, so C_g's plates stay short
proc resonator_row {model} {
    set names {}
    foreach net {gtp gbp gtn gbn} { lappend names {*}[pick X* [list is_on $net $model]] }
    return [row_of [lsort -unique -dictionary $names]]
}
set resonator_n [resonator_row nfet_01v8_lvt]
set resonator_p [resonator_row pfet_01v8_lvt]
set switch_n [switch_row nfet_01v8_lvt]
set switch_p [switch_row pfet_01v8_lvt]
set logic_n [row_of [pick X* {is_model nfet_01v8}]]
set logic_p [row_of [pick X* {is_model pfet_01v8}]]

# Resistors: chains of ten interleaved unit by unit, a dummy at each end. Alternate units turn over so
# that the joint of two units stays on one side.
proc chain_units {names} {
    set units {}
    set index 0
    foreach name $names {
        lassign [nets_of $name] first second
        set units_of($name) [expr {$index % 2 ? [list $second $first] : [list $first $second]}]
        lappend units $units_of($name)
        set ::taken($name) 1
        incr index
    }
    return $units
}
set res_names [pick X* {is_model res_high_po}]
set chains {}
for {set i 0} {$i < [llength $res_names]} {incr i 10} {
    lappend chains [chain_units [lrange $res_names $i [expr {$i + 9}]]]
}
set res_units [list {VSS VSS}]
for {set k 0} {$k < 10} {incr k} {
    foreach chain $chains { lappend res_units [lindex $chain $k] }
}
lappend res_units {VSS VSS}
set res_l [param [lindex $res_names 0] L]

# The OTA's sense resistors as eight series units each, interleaved
proc split_units {name count} {
    lassign [nets_of $name] first second
    set nodes [list $first]
    for {set k 1} {$k < $count} {incr k} { lappend nodes ${name}_$k }
    lappend nodes $second
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $nodes $k]; set b [lindex $nodes [expr {$k + 1}]]
        lappend units [expr {$k % 2 ? [list $a $b] : [list $b $a]}]
    }
    set ::taken($name) 1
    return $units
}
set sense_a [split_units x1.XR3 8]
set sense_b [split_units x1.XR4 8]
set sense_units [list {VSS VSS}]
foreach a $sense_a b $sense_b { lappend sense_units $a $b }
lappend sense_units {VSS VSS}
set sense_l [expr {[param x1.XR3 L] / 8.0}]
set zero_units [list {VSS VSS} [lrange [nets_of x1.XR1] 0 1] [lrange [nets_of x1.XR2] 0 1] {VSS VSS}]
set ::taken(x1.XR1) 1
set ::taken(x1.XR2) 1

foreach name [dict keys $devices] {
    if {![info exists taken($name)] && ![string match *cap_mim* [model_of $name]]} {
        error "device $name has no place"
    }
}

# Capacitors: C_int units common-centroid in the middle row of a ring of dummies, the rest beside it
set cap_names [pick X* {is_model cap_mim_m3_1}]
lappend cap_names {*}[pick x1.* {is_model cap_mim_m3_1}]
set int_units {}
set other_caps {}
foreach name $cap_names {
    if {[param $name MF] == 2} { lappend int_units $name } else { lappend other_caps $name }
    set taken($name) 1
}
if {[llength $int_units] != 2} { error "C_int is not two pairs of units: $int_units" }
set int_side [param [lindex $int_units 0] W]

proc on_leg {name} {
    expr {$name ne {} && ([lsearch -exact [nets_of $name] legp] >= 0 || [lsearch -exact [nets_of $name] legn] >= 0)}
}
proc place_caps {} {
    global int_units int_side other_caps
    lassign $int_units a b
    set sample [mim_unit $int_side VSS VSS 1]
    lassign [lindex $sample 4] px1 py1 px2 py2
    lassign [lindex $sample 3] cx1 cy1 cx2 cy2
    set pitch_x [expr {$px2 - $px1 + [u 1.5]}]
    set pitch_up [expr {$py2 - $py1 + [u 1.5]}]
    set pitch_down [expr {$cy2 - $cy1 + 760}]
    set pattern [list D D D D D D  D A B B A D  D D D D D D]
    set items {}
    set bridges {}
    for {set row 0} {$row < 3} {incr row} {
        set y [lindex [list $pitch_up 0 [expr {-$pitch_down}]] $row]
        for {set col 0} {$col < 6} {incr col} {
            set x [expr {$col * $pitch_x}]
            set kind [lindex $pattern [expr {$row * 6 + $col}]]
            if {$kind eq "D"} {
                set unit [mim_unit $int_side VSS VSS 1]
                if {!($row == 2 && $col == 0)} { lset unit 2 {} }
                set dummy($row,$col) [list $x $y]
                lappend bridges [list metal4 [expr {$x + $cx2 - 100}] [expr {$y - 200}] [expr {$x + $px2 - 14}] [expr {$y + 200}]]
            } else {
                set name [expr {$kind eq "A" ? $a : $b}]
                set unit [mim_unit $int_side {*}[nets_of $name]]
            }
            lappend items [list $x $y $unit]
        }
    }

    # Dummies tied top to bottom and to each other on metal4, so the ring is one net on VSS
    foreach key [array names dummy] {
        lassign [split $key ,] row col
        lassign $dummy($key) x y
        if {[info exists dummy($row,[expr {$col + 1}])]} {
            lappend bridges [list metal4 [expr {$x + $px2 - 100}] [expr {$y - 200}] \
                [expr {$x + $pitch_x + $cx1 + 100}] [expr {$y + 200}]]
        }
        if {[info exists dummy([expr {$row + 1}],$col)]} {
            lassign $dummy([expr {$row + 1}],$col) x2 y2
            set mid [expr {$x + ($cx1 + $cx2) / 2}]
            lappend bridges [list metal4 [expr {$mid - 200}] [expr {$y2 + $cy2 - 100}] \
                [expr {$mid + 200}] [expr {$y + $cy1 + 100}]]
        }
    }

    # Other capacitors left of the ring, above their switches and level with its lowest row, which keeps their
    # stubs and tracks short. C_g is the smallest and the most sensitive to parallel wiring, so it goes outermost.
    # The leg capacitors keep 8 um from their neighbours, whose plates would otherwise take the legs' swing.
    set x [expr {$px1 - [u 2.0]}]
    set previous {}
    foreach name [lreverse $other_caps] {
        if {[on_leg $previous] || [on_leg $name]} { set x [expr {$x - [u 6.0]}] }
        set previous $name
        set unit [mim_unit [param $name W] {*}[nets_of $name]]
        lassign [lindex $unit 4] qx1 qy1 qx2 qy2
        set x [expr {$x - $qx2}]
        lappend items [list $x [expr {-$pitch_down}] $unit]
        set x [expr {$x + $qx1 - [u 2.0]}]
    }
    return [list $items $bridges]
}
lassign [place_caps] cap_items cap_bridges

# Rows from bottom to top: items are placed left to right with their bottoms aligned
set gap [u 0.8]
proc build_item {item} {
    switch [lindex $item 0] {
        mos { return [mos_finger {*}[lrange $item 1 end]] }
        res { return [res_array {*}[lrange $item 1 end]] }
    }
}
set rows [list \
    [list logic_p p $logic_p] [list logic_n n $logic_n] [list switch_p p $switch_p] [list switch_n n $switch_n] \
    [list resistors r [list [list res 1 $res_l $res_units]]] \
    [list ota_resistors r [list [list res 0.35 $sense_l $sense_units] [list res 1 [param x1.XR1 L] $zero_units]]] \
    [list ota_p p $ota_p] [list quad_upper n $quad_upper] [list quad_lower n $quad_lower] [list ota_n n $ota_n] \
    [list resonator_n n $resonator_n] [list resonator_p p $resonator_p]]

set placed {}
set row_boxes {}
set right 0
foreach row $rows {
    lassign $row name kind items
    set x 0
    set cells {}
    set height 0
    foreach item $items {
        lassign [build_item $item] cell bbox terminals
        lassign $bbox bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        lappend cells [list $cell $ox [expr {-$by1}] $terminals]
        set x [expr {$ox + $bx2 + $gap}]
        if {$by2 - $by1 > $height} { set height [expr {$by2 - $by1}] }
    }
    if {$x > $right} { set right $x }
    lappend placed [list $name $kind $cells $height [expr {$x - $gap}]]
}

# The capacitor row, its origin at the lower left of its bounds
set cap_cells {}
set cx1 1e9; set cy1 1e9; set cx2 -1e9; set cy2 -1e9
foreach item $cap_items {
    lassign $item x y unit
    lassign $unit cell bbox terminals
    lassign $bbox bx1 by1 bx2 by2
    set cx1 [expr {min($cx1, $x + $bx1)}]; set cy1 [expr {min($cy1, $y + $by1)}]
    set cx2 [expr {max($cx2, $x + $bx2)}]; set cy2 [expr {max($cy2, $y + $by2)}]
    lappend cap_cells [list $cell $x $y $terminals]
}
set cx1 [expr {int($cx1)}]; set cy1 [expr {int($cy1)}]; set cx2 [expr {int($cx2)}]; set cy2 [expr {int($cy2)}]
set shifted {}
foreach c $cap_cells {
    lassign $c cell x y terminals
    lappend shifted [list $cell [expr {$x - $cx1}] [expr {$y - $cy1}] $terminals]
}
set cap_bridges_local {}
foreach b $cap_bridges {
    lassign $b layer x1 y1 x2 y2
    lappend cap_bridges_local [list $layer [expr {$x1 - $cx1}] [expr {$y1 - $cy1}] [expr {$x2 - $cx1}] [expr {$y2 - $cy1}]]
}
lappend placed [list capacitors c $shifted [expr {$cy2 - $cy1}]]
if {$cx2 - $cx1 > $right} { set right [expr {$cx2 - $cx1}] }

# Channels: which nets each one carries, and which nets need a column
set channel_terms [dict create]
set net_channels [dict create]
set r 0
foreach row $placed {
    lassign $row name kind cells height
    foreach side {down up} { dict set channel_terms $r,$side {} }
    foreach c $cells {
        lassign $c cell ox oy terminals
        foreach t $terminals {
            lassign $t net side x
            dict lappend channel_terms $r,$side [list $net [expr {$ox + $x}]]
            dict set net_channels $net $r,$side 1
        }
    }
    incr r
}
# Columns stand over the rows near their own stubs, apart from every column whose channels overlap.
# The loop's signal nets keep 2 um from their neighbours, so the two sides couple little.
set quiet [u 0.8]
set signal [u 2.0]
set signal_nets {OTA_OUTP OTA_OUTN legp legn inp_r inn_r prep pren CM_OUT CM_IN x1_sense x1_tail}
# The two plates of a capacitor keep 6 um between their columns, with others in between
set plates [dict create]
foreach name $cap_names {
    lassign [nets_of $name] first second
    foreach net [list $first $second] {
        if {$net ni {VDD VSS}} { lappend signal_nets $net }
    }
    dict lappend plates $first $second
    dict lappend plates $second $first
}
# The R-DAC legs swing the full reference at every change of the bit. Their columns keep 8 um from those of
# high-impedance nets, because 9 fF from legn to the CMFB sense at 2 um read as 31 ps of DAC skew at tt.
set loud_nets {legp legn}
set loud [u 8.0]
proc sensitive {net} {
    expr {($net in $::signal_nets && $net ni $::loud_nets) || [string match x1_* $net]}
}
proc channel_index {channel} {
    lassign [split $channel ,] r side
    expr {2 * $r + ($side eq "up")}
}
set wanted {}
dict for {net channels} $net_channels {
    if {[dict size $channels] < 2 && $net ni $ports} { continue }
    set indices [lmap channel [dict keys $channels] {channel_index $channel}]
    set sum 0; set count 0
    dict for {channel terms} $channel_terms {
        foreach t $terms {
            if {[lindex $t 0] eq $net} { incr sum [lindex $t 1]; incr count }
        }
    }
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    lappend wanted [list $net [expr {$sum / $count}] $low $high]
}
set column_x [dict create]
set standing {}
foreach entry [lsort -integer -decreasing -command {apply {{a b} {
        expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}}}} $wanted] {
    lassign $entry net x low high
    set x [expr {$x / 40 * 40}]
    set mine [expr {$net in $signal_nets ? $signal : $quiet}]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 40}]
        if {$candidate < 0} { continue }
        set free 1
        foreach other $standing {
            lassign $other ox olow ohigh oneed
            if {$olow > $high || $ohigh < $low} { continue }
            set need [expr {max($mine, $oneed)}]
            if {[dict exists $plates $net] && [lindex $other 4] in [dict get $plates $net]} { set need [u 6.0] }
            set neighbour [lindex $other 4]
            if {($net in $loud_nets && [sensitive $neighbour]) || ($neighbour in $loud_nets && [sensitive $net])} {
                set need [expr {max($need, $loud)}]
            }
            if {abs($candidate - $ox) < $need} { set free 0; break }
        }
        if {$free} { break }
    }
    dict set column_x $net $candidate
    lappend standing [list $candidate $low $high $mine $net]
}
foreach port $ports {
    if {![dict exists $column_x $port]} { error "port $port reaches no device" }
}

# Left-edge track assignment in each channel
set pitch [u 0.75]
set tracks [dict create]
set track_count [dict create]
dict for {channel terms} $channel_terms {
    set span [dict create]
    foreach t $terms {
        lassign $t net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set intervals {}
    dict for {net ab} $span {
        lassign $ab a b
        if {[dict exists $column_x $net]} {
            set a [expr {min($a, [dict get $column_x $net])}]
            set b [expr {max($b, [dict get $column_x $net])}]
        }
        set b [expr {max($b, $a + 100)}]
        lappend intervals [list $net $a $b]
    }
    # A signal net also keeps the tracks on either side empty along its length. So do the joints of the R-DAC
    # chains: the R-DAC is a distributed RC line, and packed joints slowed its settling at the sampling instant.
    set ends {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net a b
        set wide [expr {$net in $signal_nets || [string match rdac* $net]}]
        set slot 0
        while 1 {
            set free 1
            for {set i [expr {$slot - $wide}]} {$i <= $slot + $wide} {incr i} {
                if {$i >= 0 && $i < [llength $ends] && $a < [lindex $ends $i] + [u 0.8]} { set free 0 }
            }
            if {$free} { break }
            incr slot
        }
        while {[llength $ends] <= $slot + 1} { lappend ends -1000000 }
        lset ends $slot $b
        if {$wide} {
            foreach i [list [expr {$slot - 1}] [expr {$slot + 1}]] {
                if {$i >= 0} { lset ends $i [expr {max([lindex $ends $i], $b)}] }
            }
        }
        dict set tracks $channel $net [list $slot $a $b]
    }
    while {[llength $ends] > 0 && [lindex $ends end] == -1000000} { set ends [lrange $ends 0 end-1] }
    dict set track_count $channel [llength $ends]
}

# Vertical stack: channel below, row, channel above
set margin [u 1.0]
set y 0
set r 0
set row_y {}
set channel_y [dict create]
foreach row $placed {
    lassign $row name kind cells height
    set count [dict get $track_count $r,down]
    set top_margin [expr {$kind eq "c" ? [u 2.0] : $margin}]
    if {$count > 0 || $r == 0} {
        dict set channel_y $r,down [expr {$y + $margin}]
        set y [expr {$y + $margin + $count * $pitch + $top_margin}]
    }
    lappend row_y $y
    set y [expr {$y + $height}]
    set count [dict get $track_count $r,up]
    if {$count > 0} {
        dict set channel_y $r,up [expr {$y + $margin}]
        set y [expr {$y + $margin + $count * $pitch + $margin}]
    }
    incr r
}

# Drawing
snap internal
load $top
set column_span [dict create]
set r 0
foreach row $placed {
    lassign $row name kind cells height width
    set base [lindex $row_y $r]
    set row_x2 0
    foreach c $cells {
        lassign $c cell ox oy terminals
        set oy [expr {$oy + $base}]
        box values $ox $oy $ox $oy
        getcell $cell child 0 0
        foreach t $terminals {
            lassign $t net side x ystart paints
            set x [expr {$ox + $x}]
            set ystart [expr {$oy + $ystart}]
            foreach p $paints {
                lassign $p layer x1 y1 x2 y2
                paint_rect $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
            }
            set slot [lindex [dict get $tracks $r,$side $net] 0]
            set ty [expr {[dict get $channel_y $r,$side] + $slot * $pitch + $pitch / 2}]
            if {$side eq "up"} {
                paint_rect metal2 [expr {$x - 28}] $ystart [expr {$x + 28}] [expr {$ty + 37}]
            } else {
                paint_rect metal2 [expr {$x - 28}] [expr {$ty - 37}] [expr {$x + 28}] $ystart
            }
            paint_rect via2 [expr {$x - 28}] [expr {$ty - 28}] [expr {$x + 28}] [expr {$ty + 28}]
        }
    }
    if {$kind eq "p"} {
        paint_rect nwell 0 $base $width [expr {$base + $height}]
    }
    if {$kind eq "c"} {
        foreach b $cap_bridges_local {
            lassign $b layer x1 y1 x2 y2
            paint_rect $layer $x1 [expr {$y1 + $base}] $x2 [expr {$y2 + $base}]
        }
    }
    incr r
}

# Tracks and columns
dict for {channel nets} $tracks {
    dict for {net entry} $nets {
        lassign $entry slot a b
        set ty [expr {[dict get $channel_y $channel] + $slot * $pitch + $pitch / 2}]
        paint_rect metal3 [expr {$a - 40}] [expr {$ty - 40}] [expr {$b + 40}] [expr {$ty + 40}]
        if {[dict exists $column_x $net]} {
            set cx [dict get $column_x $net]
            paint_rect via3 [expr {$cx - 32}] [expr {$ty - 32}] [expr {$cx + 32}] [expr {$ty + 32}]
            if {[dict exists $column_span $net]} {
                lassign [dict get $column_span $net] lo hi
                dict set column_span $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
            } else {
                dict set column_span $net [list $ty $ty]
            }
        }
    }
}
dict for {net span} $column_span {
    lassign $span lo hi
    set hi [expr {max($hi, $lo + 240)}]
    dict set column_span $net [list $lo $hi]
    set cx [dict get $column_x $net]
    paint_rect metal4 [expr {$cx - 40}] [expr {$lo - 40}] [expr {$cx + 40}] [expr {$hi + 40}]
}

# Ports, labelled on their columns in the order of the schematic
set index 1
foreach port $ports {
    lassign [dict get $column_span $port] lo hi
    set cx [dict get $column_x $port]
    box values [expr {$cx - 40}] [expr {$hi - 40}] [expr {$cx + 40}] [expr {$hi + 40}]
    label $port c metal4
    port make $index
    incr index
}

select clear
save $top
gds write $top.gds
puts "cell $top: [expr {$y / 200.0}] um high, [expr {$right / 200.0}] um wide"
quit -noprompt
