# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gamil_core.tcl
# with GAMIL_ROOT set to the project and GAMIL_LAYOUT to the output folder.

set root $env(GAMIL_ROOT)
set out $env(GAMIL_LAYOUT)
file mkdir $out
cd $out

# Internal units are 5 nm (magscale 1 2); every coordinate below is in them.
snap internal
set nm 5
proc u {microns} { return [expr {int(round($microns * 200.0))}] }

# NETLIST
# Every device of the schematic is drawn, with the sizes read from it.
proc read_netlist {path cell} {
    set devices [dict create]
    set inside 0
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            dict set devices _ports [lrange $words 2 end]
            continue
        }
        if {[lindex $words 0] eq ".ends"} { set inside 0 }
        if {!$inside || [string toupper [string index $line 0]] ne "X"} { continue }
        set parameters [dict create]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[string match sky130_* $word]} {
                set model $word
            } else {
                lappend nodes $word
            }
        }
        dict set devices [lindex $words 0] [dict create model $model nodes $nodes parameters $parameters]
    }
    close $handle
    return $devices
}

set devices [read_netlist $root/circuits/gamil_core.spice gamil_core]
set ports [dict get $devices _ports]
dict unset devices _ports

# The tail is repeated vbn units in the netlist and is drawn as one device of as many fingers.
set tail_names [lsort [lsearch -all -inline -glob [dict keys $devices] XMJT*]]
set tail [dict get $devices [lindex $tail_names 0]]
set tail_width 0.0
foreach name $tail_names {
    set tail_width [expr {$tail_width + [dict get $devices $name parameters w]}]
    dict unset devices $name
}
dict set tail parameters w $tail_width
dict set tail parameters nf [llength $tail_names]
dict set devices XMJT $tail
set drawn [dict create]

# PRIMITIVES
proc paint_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# A via with its landing pads, centred on x y.
proc via {kind x y} {
    switch $kind {
        via1 { set cut 52; set lower m1; set upper m2; set pad 32 }
        via2 { set cut 56; set lower m2; set upper m3; set pad 38 }
        via3 { set cut 64; set lower m3; set upper m4; set pad 40 }
    }
    paint_rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_rect $kind [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

# Rectangles of one layer in a generated cell, read back from its .mag file.
proc mag_rects {cell layer} {
    set rects {}
    set handle [open $cell.mag]
    set current ""
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} { set current $name; continue }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
    }
    close $handle
    return $rects
}

proc mag_bbox {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> a b c d
    return [list $a $b $c $d]
}

# DEVICE GENERATION
# Each device cell is generated once at the origin of a scratch cell, written out and measured.
set generated [dict create]
proc generate {generator parameters} {
    global generated
    set key [list $generator $parameters]
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set scratch scratch[dict size $generated]
    cellname create $scratch
    load $scratch
    box 0 0 0 0
    magic::gencell sky130::$generator gen {*}$parameters
    set cell [lindex [cellname list children $scratch] 0]
    writeall force $cell
    dict set generated $key $cell
    load gamil_core
    cellname delete $scratch
    return $cell
}

proc mos_cell {device fingers} {
    set parameters [dict get $device parameters]
    set width [expr {[dict get $parameters w] / double([dict get $parameters nf])}]
    set model [dict get $device model]
    return [generate $model [list w $width l [dict get $parameters l] nf $fingers full_metal 1 guard 1]]
}

proc res_cell {device} {
    set parameters [dict get $device parameters]
    set width [dict get $parameters w]
    set suffix [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $width]
    return [generate sky130_fd_pr__res_high_po_$suffix [list w $width l [dict get $parameters l] full_metal 1 guard 1]]
}

# The top plate's via array is a strip over the west fifth of the plate. Magic's deck puts the plate
# on a plane of its own, so metal 4 over the whole plate extracts about 38 fF to the metal 3 bottom
# plate of a 20.6 um cap, which the plate itself shields and the device model already holds.
proc cap_cell {device} {
    set parameters [dict get $device parameters]
    return [generate sky130_fd_pr__cap_mim_m3_1 [list w [dict get $parameters w] l [dict get $parameters l] ccov +20]]
}

# Strips and gate contacts of a MOS cell, from its li-to-m1 contacts.
proc mos_terminals {cell} {
    set strips {}
    set top {}
    set bottom {}
    foreach rect [mag_rects $cell viali] {
        lassign $rect x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {
            lappend strips [list $x1 $y1 $x2 $y2]
        } elseif {$y1 > 0} {
            lappend top $rect
        } else {
            lappend bottom $rect
        }
    }
    return [list [lsort -integer -index 0 $strips] $top $bottom]
}

proc cell_extent {cell} {
    set x1 0; set y1 0; set x2 0; set y2 0
    foreach layer {pwell psubdiff locali metal1 metal3 metal4 mimcap xpolycontact} {
        foreach rect [mag_rects $cell $layer] {
            lassign $rect a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Bottom side of a guard ring: the widest substrate contact below the centre.
proc ring_bottom {cell} {
    set best {}
    foreach rect [mag_rects $cell psubdiffcont] {
        lassign $rect x1 y1 x2 y2
        if {$y2 < 0 && ($x2 - $x1) > ($y2 - $y1)} { set best $rect }
    }
    return $best
}

proc ring_left {cell} {
    set left 0
    foreach rect [mag_rects $cell psubdiffcont] {
        lassign $rect x1 y1 x2 y2
        if {$x2 < 0 && ($y2 - $y1) > ($x2 - $x1)} { set left $x1 }
    }
    return $left
}

# PLACEMENT
# The cell's own origin lands on x y.
proc place {cell name x y} {
    box $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# COLUMNS
# Every connection to the bus runs up or down in metal 3 in a column of its own, so no two
# columns of different nets can touch. The pitch leaves metal 3 spacing between via pads.
set column_pitch 140
set columns [dict create]
proc take_column {from to net {prefer ""}} {
    global columns column_pitch
    if {$prefer eq ""} { set prefer [expr {($from + $to) / 2}] }
    set first [expr {int(ceil(double($from) / $column_pitch))}]
    set last [expr {int(floor(double($to) / $column_pitch))}]
    set candidates {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend candidates [list [expr {abs($index * $column_pitch - $prefer)}] $index]
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        set index [lindex $candidate 1]
        if {![dict exists $columns $index]} {
            dict set columns $index $net
            return [expr {$index * $column_pitch}]
        }
    }
    error "no free column between $from and $to for $net"
}

# A riser joins a net to its bus line through one column, chosen later anywhere from xfrom to xto.
# Its kind says where it starts: an m2 track or an m1 pad at y, or a capacitor plate above the bus.
set risers {}
proc riser {net xfrom xto y kind} {
    global risers
    lappend risers [list $net $xfrom $xto $y $kind]
}

# MOS GROUPS
# Entries are DEVICE or DEVICE:half. A split device is drawn as two halves of half its fingers,
# which the extraction merges back, so pairs can be placed A B B A about their centre.
set spacing 200
proc entry_cell {entry} {
    global devices
    lassign [split $entry :] name half
    set device [dict get $devices $name]
    set fingers [dict get $device parameters nf]
    if {$half ne ""} {
        if {$fingers % 2} { error "$name has $fingers fingers and cannot be split in halves" }
        set fingers [expr {$fingers / 2}]
    }
    return [list $name [mos_cell $device $fingers]]
}

proc group_width {entries kind} {
    global spacing devices
    set width 0
    foreach entry $entries {
        if {$entry eq "dummy"} {
            set cell [res_cell [dict get $devices [dummy_of $entries]]]
        } elseif {$kind eq "res"} {
            set cell [res_cell [dict get $devices $entry]]
        } else {
            set cell [lindex [entry_cell $entry] 1]
        }
        lassign [cell_extent $cell] x1 y1 x2 y2
        incr width [expr {$x2 - $x1 + $spacing}]
    }
    return [expr {$width - $spacing}]
}

proc dummy_of {entries} {
    foreach entry $entries { if {$entry ne "dummy"} { return $entry } }
}

proc draw_mos_group {entries left bottom} {
    global spacing devices drawn
    set placed {}
    set x $left
    set gate_nets {}
    foreach entry $entries {
        lassign [entry_cell $entry] name cell
        lassign [cell_extent $cell] x1 y1 x2 y2
        set originx [expr {$x - $x1}]
        set originy [expr {$bottom - $y1}]
        place $cell [string tolower [string map {: _} $entry]] $originx $originy
        dict set drawn $name 1
        lassign [dict get $devices $name nodes] drain gate source
        if {[lsearch $gate_nets $gate] < 0} { lappend gate_nets $gate }
        lappend placed [list $name $cell $originx $originy $drain $gate $source]
        set x [expr {$x + $x2 - $x1 + $spacing}]
    }
    if {[llength $gate_nets] > 2} { error "a group takes two gate nets at most: $gate_nets" }
    # Tracks run the whole group, which leaves room for their columns.
    set right [expr {$x - $spacing}]

    # gate bars, one above and one below the fingers, joined at the left over the ring
    set gate_pads [dict create]
    foreach item $placed {
        lassign $item name cell ox oy drain gate source
        lassign [mos_terminals $cell] strips top bottom
        set side_x [expr {$ox + [ring_left $cell] + 5}]
        set top_low [expr {$oy + [lindex [lindex $top 0] 1] - 6}]
        set bottom_high [expr {$oy + [lindex [lindex $bottom 0] 3] + 6}]
        set xs {}
        foreach rect [concat $top $bottom] { lappend xs [lindex $rect 0] [lindex $rect 2] }
        set bar_right [expr {$ox + [tcl::mathfunc::max {*}$xs] + 6}]
        paint_rect m1 $side_x $top_low $bar_right [expr {$top_low + 64}]
        paint_rect m1 $side_x [expr {$bottom_high - 64}] $bar_right $bottom_high
        paint_rect m1 $side_x [expr {$bottom_high - 64}] [expr {$side_x + 30}] [expr {$top_low + 64}]
        set pad_x [expr {$ox + ([lindex [lindex $top 0] 0] + [lindex [lindex $top 0] 2]) / 2}]
        if {$gate eq [lindex $gate_nets 0]} {
            dict lappend gate_pads $gate [list $pad_x [expr {$top_low + 32}]]
        } else {
            set pad_x [expr {$ox + ([lindex [lindex $bottom 0] 0] + [lindex [lindex $bottom 0] 2]) / 2}]
            dict lappend gate_pads $gate [list $pad_x [expr {$bottom_high - 32}]]
        }
    }
    dict for {net pads} $gate_pads {
        set xs {}
        foreach pad $pads {
            lassign $pad px py
            via via1 $px $py
            lappend xs $px
        }
        paint_rect m2 $left [expr {$py - 32}] $right [expr {$py + 32}]
        riser $net $left $right $py m2
    }

    # source and drain tracks across the fingers, one net each
    set tracks {}
    foreach item $placed {
        lassign $item name cell ox oy drain gate source
        foreach net [list $drain $source] { if {[lsearch $tracks $net] < 0} { lappend tracks $net } }
    }
    set strip_bottom [expr {[lindex $placed 0 3] + [lindex [lindex [mos_terminals [lindex $placed 0 1]] 0 0] 1]}]
    set index 0
    foreach net $tracks {
        set y [expr {$strip_bottom + 150 + $index * 120}]
        set xs {}
        foreach item $placed {
            lassign $item name cell ox oy drain gate source
            set strips [lindex [mos_terminals $cell] 0]
            for {set strip 0} {$strip < [llength $strips]} {incr strip} {
                set strip_net [expr {$strip % 2 ? $source : $drain}]
                if {$strip_net ne $net} { continue }
                lassign [lindex $strips $strip] sx1 sy1 sx2 sy2
                set sx [expr {$ox + ($sx1 + $sx2) / 2}]
                via via1 $sx $y
                lappend xs $sx
            }
        }
        paint_rect m2 $left [expr {$y - 32}] $right [expr {$y + 32}]
        riser $net $left $right $y m2
        incr index
    }

    substrate_rail $placed
    return $x
}

# Guard rings of a group joined on metal 1 along their bottom sides, to VSSA.
proc substrate_rail {placed} {
    set xs {}
    foreach item $placed {
        lassign $item name cell ox oy
        lassign [ring_bottom $cell] x1 y1 x2 y2
        paint_rect mcon [expr {$ox + $x1 + 20}] [expr {$oy + $y1}] [expr {$ox + $x2 - 20}] [expr {$oy + $y2}]
        lappend xs [expr {$ox + $x1}] [expr {$ox + $x2}]
        set low [expr {$oy + $y1 - 6}]
        set high [expr {$oy + $y2 + 6}]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    paint_rect m1 $x1 $low $x2 $high
    # The via sits below the rail, clear of the gate bars above it.
    paint_rect m1 $x1 [expr {$low - 100}] $x2 $low
    riser VSSA [expr {$x1 + 40}] [expr {$x2 - 40}] [expr {$low - 50}] m1
}

# RESISTOR GROUPS
set dummies 0
# Dummies take the size of the first resistor and are shorted to VDDA on both ends.
proc draw_res_group {entries left bottom} {
    global spacing devices drawn
    set x $left
    set placed {}
    set top_pads {}
    set index 0
    foreach entry $entries {
        if {$entry eq "dummy"} {
            set device [dict get $devices [dummy_of $entries]]
            set nodes {VDDA VDDA}
            set name dummy
        } else {
            set device [dict get $devices $entry]
            set nodes [dict get $device nodes]
            set name $entry
            dict set drawn $entry 1
        }
        set cell [res_cell $device]
        lassign [cell_extent $cell] x1 y1 x2 y2
        set ox [expr {$x - $x1}]
        set oy [expr {$bottom - $y1}]
        place $cell [string tolower [expr {$name eq "dummy" ? "xdummy[incr ::dummies]" : $name}]] $ox $oy
        lappend placed [list $name $cell $ox $oy]
        set pads [mag_rects $cell viali]
        lassign [lsort -integer -index 1 $pads] low high
        lassign $high hx1 hy1 hx2 hy2
        lassign $low lx1 ly1 lx2 ly2
        set top_y [expr {$oy + ($hy1 + $hy2) / 2}]
        set bottom_y [expr {$oy + ($ly1 + $ly2) / 2}]
        set center [expr {$ox + ($hx1 + $hx2) / 2}]
        if {[lindex $nodes 0] ne "VDDA"} { error "$name: its first node must be VDDA" }
        via via1 $center $top_y
        lappend top_pads $center
        if {[lindex $nodes 1] eq "VDDA"} {
            paint_rect m1 [expr {$ox + $lx1}] [expr {$oy + $ly1}] [expr {$ox + $lx2}] [expr {$oy + $hy2}]
        } else {
            riser [lindex $nodes 1] [expr {$ox + $lx1 + 40}] [expr {$ox + $lx2 - 40}] $bottom_y m1
        }
        set x [expr {$x + $x2 - $x1 + $spacing}]
        incr index
    }
    set x1 [expr {[tcl::mathfunc::min {*}$top_pads] - 32}]
    set x2 [expr {[tcl::mathfunc::max {*}$top_pads] + 32}]
    paint_rect m2 $x1 [expr {$top_y - 32}] $x2 [expr {$top_y + 32}]
    riser VDDA $x1 $x2 $top_y m2
    substrate_rail $placed
    return $x
}

# CAPACITORS
# Top plate (first node) on metal 4, bottom plate on metal 3. Both leave downwards, the top plate
# through a via 3 placed more than 1.34 um below the cap layer, as the rules ask of loose metal 3.
proc draw_caps {names left bottom} {
    global spacing devices drawn
    set x $left
    foreach name $names {
        set device [dict get $devices $name]
        dict set drawn $name 1
        set cell [cap_cell $device]
        lassign [cell_extent $cell] x1 y1 x2 y2
        set ox [expr {$x - $x1}]
        set oy [expr {$bottom - $y1}]
        place $cell [string tolower $name] $ox $oy
        set capm_left 0
        set capm_bottom 0
        foreach rect [mag_rects $cell mimcap] {
            set capm_left [expr {min($capm_left, [lindex $rect 0])}]
            set capm_bottom [expr {min($capm_bottom, [lindex $rect 1])}]
        }
        lassign [dict get $device nodes] top plate
        set capm_left [expr {$ox + $capm_left}]
        set capm_bottom [expr {$oy + $capm_bottom}]
        riser $top [expr {$capm_left + 200}] [expr {$capm_left + 700}] $capm_bottom mim_top
        riser $plate [expr {$capm_left + 2200}] [expr {$capm_left + 3800}] [expr {$oy + $y1}] mim_plate
        set x [expr {$x + $x2 - $x1 + 2 * $spacing}]
    }
    return $x
}

# FLOORPLAN
# Rows from the bottom: injection tail, injection pair, input pairs, cross pairs, loads, the bus,
# then the integrating plates. The Q stage is the mirror image of the I stage about x = 0.
proc mirror {entries} {
    set mirrored {}
    foreach entry [lreverse $entries] {
        lassign [split $entry :] name half
        set name [string map {I Q} $name]
        if {$half eq "a"} { set half b } elseif {$half eq "b"} { set half a }
        lappend mirrored [expr {$half eq "" ? $name : "$name:$half"}]
    }
    return $mirrored
}

set half_gap 800
set row_gap 600
cellname create gamil_core
load gamil_core

set y 0
proc row_height {entries kind} {
    global devices
    set height 0
    foreach entry $entries {
        if {$entry eq "dummy"} { set entry [dummy_of $entries] }
        if {$kind eq "res"} {
            set cell [res_cell [dict get $devices $entry]]
        } else {
            set cell [lindex [entry_cell $entry] 1]
        }
        lassign [cell_extent $cell] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

foreach entries {{XMJT} {XMJI:a XMJQ:a XMJQ:b XMJI:b}} {
    draw_mos_group $entries [expr {-[group_width $entries mos] / 2}] $y
    set y [expr {$y + [row_height $entries mos] + $row_gap}]
}
foreach entries {{XMXIP:a XMXIN:a XMXIN:b XMXIP:b} {XMLIP:a XMLIN:a XMLIN:b XMLIP:b}} {
    draw_mos_group $entries [expr {-$half_gap - [group_width $entries mos]}] $y
    draw_mos_group [mirror $entries] $half_gap $y
    set y [expr {$y + [row_height $entries mos] + $row_gap}]
}
set loads {dummy XRLIP XRLIN dummy}
draw_res_group $loads [expr {-$half_gap - [group_width $loads res]}] $y
draw_res_group [mirror $loads] $half_gap $y
set y [expr {$y + [row_height $loads res] + $row_gap}]

# BUS
# One metal 2 line a net, ordered so that the outputs sit between the supplies.
set bus_order {VSSA vbn inject_tail gate_i gate_q tune_i tune_q tail_i tail_q VSSA_top oip oin oqp oqn VDDA}
set bus_y [dict create]
foreach net $bus_order {
    set width [expr {$net in {VSSA VDDA} ? 200 : 80}]
    if {$net eq "VSSA_top"} { set y [expr {$y + 120}]; continue }
    dict set bus_y $net [expr {$y + $width / 2}]
    dict set bus_width $net $width
    set y [expr {$y + $width + 100}]
}
set y [expr {$y + $row_gap}]

set caps {XCIP XCIN}
set cap_cell [cap_cell [dict get $devices XCIP]]
lassign [cell_extent $cap_cell] cx1 cy1 cx2 cy2
set cap_pitch [expr {$cx2 - $cx1 + 2 * $spacing}]
draw_caps $caps [expr {-$half_gap - [llength $caps] * $cap_pitch + 2 * $spacing}] [expr {$y + 400}]
draw_caps [lreverse [string map {I Q} $caps]] $half_gap [expr {$y + 400}]

dict for {name device} $devices {
    if {![dict exists $drawn $name]} { error "$name is in the schematic but not in the floorplan" }
}

# COLUMNS AND RISERS
# The narrowest ranges choose first.
set ordered {}
foreach item $risers {
    lassign $item net xfrom xto
    lappend ordered [list [expr {$xto - $xfrom}] $item]
}
set bus_columns [dict create]
foreach entry [lsort -integer -index 0 $ordered] {
    lassign [lindex $entry 1] net xfrom xto ystart kind
    if {![dict exists $bus_y $net]} { error "net $net has no bus line" }
    set x [take_column $xfrom $xto $net]
    set ybus [dict get $bus_y $net]
    dict lappend bus_columns $net $x
    switch $kind {
        m2 { via via2 $x $ystart }
        m1 { via via1 $x $ystart; via via2 $x $ystart }
        mim_top {
            set yvia [expr {$ystart - 330}]
            paint_rect m4 [expr {$x - 40}] [expr {$ystart + 40}] [expr {$x + 40}] $yvia
            via via3 $x $yvia
            set ystart $yvia
        }
        mim_plate { set ystart [expr {$ystart + 20}] }
    }
    paint_rect m3 [expr {$x - 30}] $ystart [expr {$x + 30}] $ybus
    via via2 $x $ybus
}

dict for {net xs} $bus_columns {
    set half [expr {[dict get $bus_width $net] / 2}]
    set ybus [dict get $bus_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 60}]
    paint_rect m2 $x1 [expr {$ybus - $half}] $x2 [expr {$ybus + $half}]
}

# PORTS
set index 0
foreach net $ports {
    if {![dict exists $bus_columns $net]} { error "port $net is not connected" }
    set xs [dict get $bus_columns $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
    set ybus [dict get $bus_y $net]
    set half [expr {[dict get $bus_width $net] / 2}]
    box $x1 [expr {$ybus - $half}] [expr {$x1 + 60}] [expr {$ybus + $half}]
    label $net c metal2
    port make [incr index]
}

# OUTPUT
load gamil_core
writeall force
gds write gamil_core.gds
quit -noprompt
