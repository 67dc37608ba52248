# Run from the build folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc comparator_core.tcl
# Coordinates are in um, always with the um suffix, because the kit's via
# procedures misread the box under `units microns`.
units internal
drc off
snap internal

# DEVICES
# A generated device is saved once per parameter set. Its contacts are read
# back from the saved file: diffusion contacts sorted by x, gate contacts by x.
array set contacts {}

proc device {type args} {
    set name [magic::gencell_makecell sky130::$type {*}$args]
    if {![info exists ::contacts($name,sd)]} {
        set current [cellname list self]
        load $name
        save $name
        if {$current ne "" && $current ne "(UNNAMED)"} { load $current }
        set sd {}
        set gate {}
        set top {}
        set bottom {}
        set tap {}
        set layer ""
        set handle [open $name.mag]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
            set box [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
            switch -regexp -- $layer {
                {^(mv)?[np]diffc$} { lappend sd $box }
                {^polycont$} { lappend gate $box }
                {^mimcapcontact$} { lappend top $box }
                {^metal3$} { lappend bottom $box }
                {^xpolycontact$} { lappend sd $box }
                {^(mv)?[np]subdiffcont$} { lappend tap $box }
            }
        }
        close $handle
        set ::contacts($name,sd) [lsort -real -index 0 [lsort -real -index 1 $sd]]
        set ::contacts($name,gate) [lsort -real -index 0 $gate]
        set ::contacts($name,top) $top
        set ::contacts($name,bottom) $bottom
        set ::contacts($name,tap) [lsort -real -index 1 $tap]
    }
    return $name
}

# Place a device cell with its origin at (x, y) and record the centres of its
# contacts as name.s0, name.s1 ... (diffusion, left to right) and name.g0 ...
array set pin {}

proc place {cell instance x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
    foreach kind {sd gate tap} prefix {s g t} {
        set index 0
        foreach box $::contacts($cell,$kind) {
            lassign $box x1 y1 x2 y2
            set ::pin($instance.$prefix$index) [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
            incr index
        }
    }
    set taps $::contacts($cell,tap)
    if {[llength $taps]} {
        set leftmost [lindex [lsort -real -index 0 $taps] 0]
        foreach end {tb tt tl} box [list [lindex $taps 0] [lindex $taps end] $leftmost] {
            lassign $box x1 y1 x2 y2
            set ::pin($instance.$end) [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
        }
    }
}

proc px {name} { return [lindex $::pin($name) 0] }
proc py {name} { return [lindex $::pin($name) 1] }

# WIRES
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Straight segment of the given width, centred on the line between two points
# that share x or y.
proc wire {layer width x1 y1 x2 y2} {
    if {$x1 != $x2 && $y1 != $y2} { error "wire $x1 $y1 $x2 $y2 is not straight" }
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    } else {
        if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    }
}

# Via centred on a point, with its landing pads.
proc via {kind x y} {
    set size [dict get {mcon 0.23 via1 0.26 via2 0.32 via3 0.32} $kind]
    set half [expr {$size / 2.0}]
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

array set cellpin {}
set current_cell ""

proc label_pin {name layer x y {index ""}} {
    set ::cellpin($::current_cell,$name) [list $x $y $layer]
    box [expr {$x - 0.07}]um [expr {$y - 0.07}]um [expr {$x + 0.07}]um [expr {$y + 0.07}]um
    paint $layer
    label $name c $layer
    if {$index ne ""} { port make $index }
}

proc tap_of {cell end} {
    set taps $::contacts($cell,tap)
    lassign [lindex $taps [expr {$end eq "tb" ? 0 : "end"}]] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# CELL ROWS
# Devices keep their own guard rings, which double as the well and substrate
# ties. Each ring is tied by a contact to the rail it overlaps, the ground rail
# on y = 0 and the supply rail on y = height. A row of cells abuts on both
# rails and on one n-well band.
set row_height 5.6
set pitch 2.1

# Centre of device column i, the gap right of it, and a cell n columns wide.
proc col {i} { return [expr {1.2 + $::pitch * $i}] }
proc gap {i} { return [expr {1.2 + $::pitch * ($i + 0.5)}] }
proc cell_width {n} { return [expr {2.4 + $::pitch * ($n - 1)}] }
proc right_edge {n} { return [expr {[cell_width $n] - 0.35}] }

proc rails {width} {
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 [expr {$::row_height - 0.24}] $width [expr {$::row_height + 0.24}]
}

proc tie {instance end} {
    set x [px $instance.$end]
    set y [py $instance.$end]
    via mcon $x $y
}

# One NMOS below one PMOS, both centred on x, rings on the rails.
proc pair {nmos pmos x} {
    set yn [expr {-[tap_of $nmos tb]}]
    set yp [expr {$::row_height - [tap_of $pmos tt]}]
    place $nmos xn $x $yn
    place $pmos xp $x $yp
    tie xn tb
    tie xp tt
    return [list $yn $yp]
}

# Gate contact grown to the minimum metal 1 area.
proc gate_pad {contact} {
    set x [px $contact]
    set y [py $contact]
    rect metal1 [expr {$x - 0.24}] [expr {$y - 0.1}] [expr {$x + 0.24}] [expr {$y + 0.1}]
}

# Diffusion contact to a vertical strap beside the device, on metal 1.
proc side_strap {contact xstrap ytop} {
    wire metal1 0.23 [px $contact] [py $contact] $xstrap [py $contact]
    wire metal1 0.17 $xstrap [py $contact] $xstrap $ytop
}

proc nmos_cell {w l} { return [device sky130_fd_pr__nfet_01v8 w $w l $l nf 1 m 1 topc 1 botc 0 guard 1] }
proc pmos_cell {w l} { return [device sky130_fd_pr__pfet_01v8 w $w l $l nf 1 m 1 topc 0 botc 1 guard 1] }

proc begin_cell {name width {well 1}} {
    set ::current_cell $name
    set ::cellwidth($name) $width
    load $name
    select top cell
    erase
    rails $width
    if {$well} {
        rect nwell 0 [expr {$::row_height / 2.0}] $width [expr {$::row_height + 0.3}]
    }
}

proc end_cell {name} {
    save $name
}

# TRANSMISSION GATE
# Cells with a pin on each side are 0.4 um wider, so that side pins of
# neighbouring cells stay a stub's spacing apart.
proc draw_tgate {{name cmp_tgate} {w 0.42}} {
    begin_cell $name 2.8
    bands [list [list xn $w 0.15]] [list [list xp $w 0.15]] 0.4
    side_strap xn.s0 0.75 [py xp.s0]
    side_strap xp.s0 0.75 [py xp.s0]
    side_strap xn.s1 2.45 [py xp.s1]
    side_strap xp.s1 2.45 [py xp.s1]
    gate_pad xn.g0
    gate_pad xp.g0
    label_pin a metal1 0.75 2.8 1
    label_pin b metal1 2.45 2.8 2
    label_pin on metal1 [px xn.g0] [py xn.g0] 3
    label_pin on_n metal1 [px xp.g0] [py xp.g0] 4
    label_pin vdd metal1 0.3 $::row_height 5
    label_pin vss metal1 0.3 0 6
    end_cell $name
}

# Place NMOS devices along the lower band and PMOS devices along the upper
# band, one column each. Each entry is {instance w l}.
proc bands {nlist plist {offset 0}} {
    set index 0
    foreach entry $nlist {
        lassign $entry instance w l
        set cell [nmos_cell $w $l]
        place $cell $instance [expr {[col $index] + $offset}] [expr {-[tap_of $cell tb]}]
        tie $instance tb
        incr index
    }
    set index 0
    foreach entry $plist {
        lassign $entry instance w l
        set cell [pmos_cell $w $l]
        place $cell $instance [expr {[col $index] + $offset}] [expr {$::row_height - [tap_of $cell tt]}]
        tie $instance tt
        incr index
    }
}

# Gate contacts of an NMOS and the PMOS above it, joined on metal 1.
proc gate_strap {nmos pmos} {
    gate_pad $nmos.g0
    gate_pad $pmos.g0
    wire metal1 0.17 [px $nmos.g0] [py $nmos.g0] [px $pmos.g0] [py $pmos.g0]
}

# Two diffusion contacts in one band, joined on metal 1 at the first one's height.
proc band_strap {from to} {
    wire metal1 0.23 [px $from] [py $from] [px $to] [py $from]
}

# Contact to a rail through a vertical strap at x.
proc to_rail {contact x rail} {
    set y [expr {$rail eq "vdd" ? $::row_height : 0}]
    wire metal1 0.23 [px $contact] [py $contact] $x [py $contact]
    wire metal1 0.17 $x [py $contact] $x $y
}

# Metal 2 jumper between two metal 1 points, up at the first x and across at y.
proc jumper {x1 y1 x2 y2 ymid} {
    via via1 $x1 $y1
    via via1 $x2 $y2
    wire metal2 0.14 $x1 $y1 $x1 $ymid
    wire metal2 0.14 $x1 $ymid $x2 $ymid
    wire metal2 0.14 $x2 $ymid $x2 $y2
}

proc ports {cell names} {
    set index 1
    foreach {name x y} $names {
        label_pin $name metal1 $x $y $index
        incr index
    }
    label_pin vdd metal1 0.3 $::row_height $index
    label_pin vss metal1 0.3 0 [incr index]
}

# INVERTERS
proc draw_inverter {name l} {
    begin_cell $name 2.4
    bands [list [list xn 0.42 $l]] [list [list xp 0.84 $l]]
    gate_strap xn xp
    to_rail xn.s0 0.35 vss
    to_rail xp.s0 0.35 vdd
    side_strap xn.s1 2.05 [py xp.s1]
    side_strap xp.s1 2.05 [py xp.s1]
    ports $name [list a [px xn.g0] 2.8 y 2.05 2.8]
    end_cell $name
}

# Two inverters in parallel, outputs joined in the middle gap and gates on
# a metal 2 jumper.
proc draw_inverter2 {} {
    begin_cell cmp_inv2 [cell_width 2]
    bands {{xn1 0.42 0.15} {xn2 0.42 0.15}} {{xp1 0.84 0.15} {xp2 0.84 0.15}}
    gate_strap xn1 xp1
    gate_strap xn2 xp2
    jumper [px xn1.g0] [py xn1.g0] [px xn2.g0] [py xn2.g0] [py xn1.g0]
    to_rail xn1.s0 0.35 vss
    to_rail xn2.s1 [right_edge 2] vss
    to_rail xp1.s0 0.35 vdd
    to_rail xp2.s1 [right_edge 2] vdd
    band_strap xn1.s1 xn2.s0
    band_strap xp1.s1 xp2.s0
    wire metal1 0.17 [gap 0] [py xn1.s1] [gap 0] [py xp1.s1]
    ports cmp_inv2 [list a [px xn1.g0] 2.8 y [gap 0] 2.8]
    end_cell cmp_inv2
}

# ARBITER FILTER
proc draw_mefilter {} {
    begin_cell cmp_mefilter 2.8
    bands {{xn 0.42 0.15}} {{xp 0.84 0.15}} 0.4
    gate_strap xn xp
    to_rail xn.s0 0.75 vss
    side_strap xp.s0 0.75 2.8
    side_strap xn.s1 2.45 [py xp.s1]
    side_strap xp.s1 2.45 [py xp.s1]
    ports cmp_mefilter [list g [px xn.g0] 2.8 other 0.75 2.8 w 2.45 2.8]
    end_cell cmp_mefilter
}

# PLATE SWITCHES
# Two NMOS switches that take a step capacitor's bottom plate to ground or to
# vcom. No PMOS, so the cell leaves the n-well band open.
proc draw_plate_switch {} {
    begin_cell cmp_plate_switch [cell_width 2] 0
    bands {{xgnd 0.42 0.15} {xcom 0.42 0.15}} {}
    to_rail xgnd.s0 0.35 vss
    band_strap xgnd.s1 xcom.s0
    side_strap xcom.s1 [right_edge 2] 2.8
    gate_pad xgnd.g0
    gate_pad xcom.g0
    ports cmp_plate_switch [list plate [gap 0] [py xgnd.s1] to_ground [px xgnd.g0] [py xgnd.g0] to_vcom [px xcom.g0] [py xcom.g0] vcom [right_edge 2] 2.8]
    end_cell cmp_plate_switch
}

# NAND AND NOR
# The NMOS stack runs left to right from the output to ground.
proc draw_nand2 {} {
    begin_cell cmp_nand2 [cell_width 2]
    bands {{xna 0.84 0.15} {xnb 0.84 0.15}} {{xpa 0.84 0.15} {xpb 0.84 0.15}}
    gate_strap xna xpa
    gate_strap xnb xpb
    band_strap xna.s1 xnb.s0
    to_rail xnb.s1 [right_edge 2] vss
    to_rail xpa.s0 0.35 vdd
    to_rail xpb.s1 [right_edge 2] vdd
    band_strap xpa.s1 xpb.s0
    side_strap xna.s0 0.35 [py xna.s0]
    jumper 0.35 [py xna.s0] [gap 0] [py xpa.s1] 2.8
    ports cmp_nand2 [list a [col 0] 2.2 b [col 1] 2.2 y [gap 0] [py xpa.s1]]
    end_cell cmp_nand2
}

proc draw_nand3 {} {
    begin_cell cmp_nand3 [cell_width 3]
    bands {{xna 1.26 0.15} {xnb 1.26 0.15} {xnc 1.26 0.15}} {{xpa 0.84 0.15} {xpb 0.84 0.15} {xpc 0.84 0.15}}
    gate_strap xna xpa
    gate_strap xnb xpb
    gate_strap xnc xpc
    band_strap xna.s1 xnb.s0
    band_strap xnb.s1 xnc.s0
    to_rail xnc.s1 [right_edge 3] vss
    to_rail xpa.s0 0.35 vdd
    band_strap xpa.s1 xpb.s0
    band_strap xpb.s1 xpc.s0
    to_rail xpb.s1 [gap 1] vdd
    side_strap xpc.s1 [right_edge 3] [py xpc.s1]
    side_strap xna.s0 0.35 [py xna.s0]
    jumper 0.35 [py xna.s0] [gap 0] [py xpa.s1] 2.8
    jumper [gap 0] [py xpa.s1] [right_edge 3] [py xpc.s1] [expr {[py xpa.s1] + 0.55}]
    ports cmp_nand3 [list a [col 0] 2.2 b [col 1] 2.2 c [col 2] 2.2 y [gap 0] [py xpa.s1]]
    end_cell cmp_nand3
}

# The PMOS stack runs left to right from the supply to the output.
proc draw_nor2 {} {
    begin_cell cmp_nor2 [cell_width 2]
    bands {{xna 0.42 0.15} {xnb 0.42 0.15}} {{xpa 1.68 0.15} {xpb 1.68 0.15}}

    # The wide PMOS wells reach below the band; fill the gap to the next cell.
    rect nwell 0 2.2 [cell_width 2] 3.0
    gate_strap xna xpa
    gate_strap xnb xpb
    to_rail xpa.s0 0.35 vdd
    band_strap xpa.s1 xpb.s0
    to_rail xna.s0 0.35 vss
    to_rail xnb.s1 [right_edge 2] vss
    band_strap xna.s1 xnb.s0
    side_strap xpb.s1 [right_edge 2] [py xpb.s1]
    jumper [gap 0] [py xna.s1] [right_edge 2] [py xpb.s1] 2.8
    ports cmp_nor2 [list a [col 0] 2.2 b [col 1] 2.2 y [gap 0] [py xna.s1]]
    end_cell cmp_nor2
}

# DYNAMIC FLIP-FLOP
# Output inverter on the left, then the columns gated by a, c and r.
proc draw_tspc {} {
    set shift 2.4
    begin_cell cmp_tspc [expr {$shift + [cell_width 3]}]
    box 0 0 0 0
    getcell cmp_inv child 0 0 parent 0um 0um
    identify xout
    foreach {instance w l band column} {xpre 0.84 0.15 p 0 xclk 0.84 0.15 p 1 xarm 0.84 0.15 p 2 xeva 0.84 0.15 n 0 xevc 0.84 0.15 n 1 xdis 0.42 0.15 n 2} {
        set x [expr {$shift + [col $column]}]
        if {$band eq "n"} {
            set cell [nmos_cell $w $l]
            place $cell $instance $x [expr {-[tap_of $cell tb]}]
            tie $instance tb
        } else {
            set cell [pmos_cell $w $l]
            place $cell $instance $x [expr {$::row_height - [tap_of $cell tt]}]
            tie $instance tt
        }
    }
    set right [expr {$shift + [right_edge 3]}]
    set left [expr {$shift + 0.35}]
    gate_strap xeva xpre
    gate_strap xevc xclk
    gate_strap xdis xarm

    # supply and ground
    to_rail xpre.s1 [px xpre.s1] vdd
    to_rail xarm.s1 $right vdd
    to_rail xeva.s0 $left vss
    to_rail xdis.s1 $right vss

    # m and k
    band_strap xclk.s1 xarm.s0
    band_strap xeva.s1 xevc.s0

    # b: precharged node to the output inverter
    side_strap xpre.s0 $left 2.4
    via via1 [px xevc.s1] [py xevc.s1]
    via via1 $left 2.4
    via via1 1.2 2.4
    wire metal2 0.14 [px xevc.s1] [py xevc.s1] [px xevc.s1] 2.4
    wire metal2 0.14 1.2 2.4 [px xevc.s1] 2.4

    # a: first stage to the gate of the second
    set agap [expr {$shift + [gap 0]}]
    side_strap xclk.s0 $agap 3.1
    side_strap xdis.s0 [expr {$shift + [gap 1]}] 3.1
    via via1 $agap 3.1
    via via1 [expr {$shift + [gap 1]}] 3.1
    via via1 [px xeva.g0] 3.1
    wire metal2 0.14 [px xeva.g0] 3.1 [expr {$shift + [gap 1]}] 3.1

    ports cmp_tspc [list c [px xevc.g0] [expr {[py xclk.g0] - 0.15}] r [px xdis.g0] [expr {[py xarm.g0] - 0.15}] q 2.05 3.4]
    end_cell cmp_tspc
}

proc draw_cells {} {
    draw_tgate
    draw_tgate cmp_tgate_hold 1
    draw_inverter cmp_inv 0.15
    draw_inverter cmp_inv_slow 0.5
    draw_inverter2
    draw_mefilter
    draw_nand2
    draw_nand3
    draw_nor2
    draw_tspc
    draw_plate_switch
    draw_dff
    draw_pfd
}

# COMPOSITE CELLS
# Leaf cells abut in one row. Nets run on metal 4 tracks over the row, and each
# pin rises to its track on a metal 3 stub, so the leaf cells keep metal 1 and
# metal 2 to themselves.
proc leaf {cell instance x {y 0} {flip 0} {vflip 0}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
    lassign [box values] x1 y1 x2 y2
    set mirror [expr {($x1 + $x2) / 200.0}]
    set vmirror [expr {($y1 + $y2) / 200.0}]
    if {$flip} { sideways }
    if {$vflip} { upsidedown }
    foreach key [array names ::cellpin $cell,*] {
        set name [lindex [split $key ,] 1]
        if {$name in {vdd vss}} continue
        lassign $::cellpin($key) px py layer edge
        set xp [expr {$x + $px}]
        set yp [expr {$y + $py}]
        if {$flip} { set xp [expr {$mirror - $xp}] }
        if {$vflip} {
            set yp [expr {$vmirror - $yp}]
            set edge [dict get {top bottom bottom top "" ""} $edge]
        }
        set ::pin($instance.$name) [list $xp $yp $layer]
        set ::pinedge($instance.$name) [expr {$edge eq "" ? "any" : $edge}]
    }
}

# Pins placed in a row from left to right, returning the x after the last.
proc row {x items} {
    foreach {cell instance} $items {
        leaf $cell $instance $x
        set x [expr {$x + $::cellwidth($cell)}]
    }
    return $x
}

array set stubs {}
array set tracks {}
set shields 900

# A net on one metal 4 track at height track, reaching each pin through a
# metal 3 stub. Stubs and tracks of other nets may not come too close.
proc net {name track pins} {
    set base [regsub {\.[0-9]+$} $name ""]
    set xs {}
    foreach pinname $pins {
        lassign $::pin($pinname) x y
        set low [expr {min($y, $track)}]
        set high [expr {max($y, $track)}]
        foreach key [array names ::stubs] {
            lassign $::stubs($key) other sx slow shigh
            if {$other ne $base && abs($sx - $x) < 0.75 && $slow < $high + 0.75 && $shigh > $low - 0.75} {
                error "net $name: stub of $pinname comes too close to the stub of $key ($other)"
            }
        }
        set ::stubs($pinname) [list $base $x $low $high]
        lappend xs $x
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {$right - $left < 0.6} { set right [expr {$left + 0.6}] }
    foreach key [array names ::tracks] {
        lassign $::tracks($key) ty tleft tright
        if {[regsub {\.[0-9]+$} $key ""] ne $base && abs($ty - $track) < 0.62 && $tleft < $right + 0.65 && $tright > $left - 0.65} {
            error "net $name: track at $track comes too close to the track of $key"
        }
    }
    set ::tracks($name) [list $track $left $right]
    # Stubs of this net that come closer than the metal 3 spacing are joined.
    set spans {}
    foreach pinname $pins {
        lassign $::pin($pinname) x y
        lappend spans [list $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
    }
    foreach first $spans {
        foreach second $spans {
            lassign $first x1 low1 high1
            lassign $second x2 low2 high2
            if {$x1 < $x2 && $x2 - $x1 < 0.75} {
                rect metal3 [expr {$x1 - 0.21}] [expr {max(min($low1, $low2), $track - 0.8)}] \
                    [expr {$x2 + 0.21}] [expr {min(max($high1, $high2), $track + 0.8)}]
            }
        }
    }
    foreach pinname $pins {
        lassign $::pin($pinname) x y layer
        if {$layer eq "locali"} { via mcon $x $y }
        if {$layer in {locali metal1}} { via via1 $x $y }
        if {$layer in {locali metal1 metal2}} { via via2 $x $y }
        set low [expr {min($y, $track)}]
        set high [expr {max($y, $track, $low + 0.8)}]
        wire metal3 0.42 $x $low $x $high
        via via3 $x $track
    }
    wire metal4 0.34 $left $track $right $track
}

# Start a composite cell: clear the records of the last one.
proc begin_block {name} {
    array unset ::stubs
    array unset ::tracks
    array set ::stubs {}
    array set ::tracks {}
    set ::current_cell $name
    load $name
    select top cell
    erase
}

# A port of a composite cell: a metal 3 stub from one pin to the top or the
# bottom edge, labelled there.
proc block_port {name pinname edge index} {
    lassign $::pin($pinname) x y layer
    set end [expr {$edge eq "top" ? $::block_top : $::block_bottom}]
    if {$layer eq "locali"} { via mcon $x $y }
    foreach key [array names ::stubs] {
        lassign $::stubs($key) other sx slow shigh
        if {$other ne $name && abs($sx - $x) < 0.75 && $slow < max($y, $end) + 0.75 && $shigh > min($y, $end) - 0.75} {
            error "port $name: stub of $pinname comes too close to the stub of $key ($other)"
        }
    }
    set ::stubs(port.$name) [list $name $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
    if {$layer in {locali metal1}} { via via1 $x $y }
    if {$layer in {locali metal1 metal2}} { via via2 $x $y }
    wire metal3 0.42 $x $y $x $end
    box [expr {$x - 0.15}]um [expr {$end - 0.15}]um [expr {$x + 0.15}]um [expr {$end + 0.15}]um
    label $name c metal3
    port make $index
    set ::cellpin($::current_cell,$name) [list $x $end metal3 $edge]
}

proc supply_ports {index {vdd vdd} {vss vss}} {
    box 0um -0.24um 0.3um 0.24um
    label $vss c metal1
    port make $index
    box 0um [expr {$::row_height - 0.24}]um 0.3um [expr {$::row_height + 0.24}]um
    label $vdd c metal1
    port make [incr index]
}

# TWO-PHASE FLIP-FLOP OF NAND GATES
proc draw_dff {} {
    set ::block_top 7.0
    set ::block_bottom -1.4
    begin_block cmp_dff
    set width [row 0 {cmp_nand2 xs1 cmp_nand2 xs2 cmp_nand3 xr1 cmp_nand2 xr2 cmp_nand2 xq cmp_nand2 xqb}]
    set ::cellwidth(cmp_dff) $width
    net n1 3.0 {xs1.y xs2.a}
    net n2 1.0 {xs1.b xs2.y xr1.a xq.a}
    net n3 3.7 {xr1.y xr2.a xqb.b}
    net n4 0.3 {xs1.a xr1.c xr2.y}
    net c 1.7 {xs2.b xr1.b}
    net q 5.9 {xq.y xqb.a}
    net qb 5.2 {xq.b xqb.y}
    block_port c xs2.b bottom 1
    block_port d xr2.b bottom 2
    block_port q xqb.a top 3
    supply_ports 4
    set ::cellbox(cmp_dff) [list $::block_bottom $::block_top]
    save cmp_dff
}

# PHASE DETECTOR
proc draw_pfd {} {
    set ::block_top 7.0
    set ::block_bottom -2.6
    begin_block pfd
    set width [row 0 {cmp_tspc xffp cmp_tspc xffn cmp_nand2 xboth cmp_inv_slow xdel1 cmp_inv_slow xdel2
        cmp_nand2 xrst cmp_nand2 xmutp cmp_nand2 xmutn cmp_mefilter xfilp cmp_mefilter xfiln cmp_nand2 xsetp
        cmp_nand2 xsetn cmp_nand2 xlatp cmp_nand2 xlatn cmp_inv2 xdecbuf cmp_nand2 xdoneset cmp_nand2 xdoneclr}]
    set ::cellwidth(pfd) $width
    net rst 0.3 {xffp.r xffn.r xrst.y}
    net gn 0.3 {xmutn.y xmutp.b xfiln.g xfilp.other}
    net set_n 0.3 {xsetp.y xlatp.a}
    net decb 0.3 {xlatn.y xlatp.b xdecbuf.a}
    net done_n 0.3 {xdoneset.b xdoneclr.y}
    net up 1.0 {xffp.q xboth.a xmutp.a}
    net winn 1.0 {xfiln.w xsetn.a}
    net clr_n 1.0 {xsetn.y xlatn.a}
    net done 1.0 {xdoneset.y xdoneclr.b}
    net dn -0.4 {xffn.q xboth.b xmutn.a}
    net winp -0.4 {xfilp.w xsetp.a}
    net decq -0.4 {xlatp.y xlatn.b}
    net both_n -1.1 {xboth.y xdel1.a}
    net d1 -1.1 {xdel1.y xdel2.a}
    net lock_n -1.1 {xdel2.y xrst.b xsetp.b xsetn.b xdoneset.a}
    net clk -1.8 {xrst.a xdoneclr.a}
    net gp 5.9 {xmutp.y xmutn.b xfilp.g xfiln.other}
    block_port tp xffp.c top 1
    block_port tn xffn.c top 2
    block_port clk xrst.a bottom 3
    block_port up xffp.q top 4
    block_port dn xffn.q top 5
    block_port dec xdecbuf.y top 6
    block_port done xdoneclr.b top 7
    supply_ports 8 vdda vssa
    set ::cellbox(pfd) [list $::block_bottom $::block_top]
    save pfd
}

# MIM capacitor centred on (x, y). Both plates are brought below the
# capacitor to metal 3 pins: the top plate by a metal 4 lead and a via, the
# bottom plate by a metal 3 lead off its lower edge.
proc mim {instance w l x y} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    place $cell $instance $x $y
    lassign [lindex $::contacts($cell,top) 0] tx1 ty1 tx2 ty2
    set bottom_edge 0
    set right_edge 0
    foreach box $::contacts($cell,bottom) {
        lassign $box bx1 by1 bx2 by2
        set bottom_edge [expr {min($bottom_edge, $by1)}]
        set right_edge [expr {max($right_edge, $bx2)}]
    }
    set ylow [expr {$y + $bottom_edge - 1.7}]
    set tx [expr {$x + ($tx1 + $tx2) / 2.0}]
    wire metal4 0.34 $tx [expr {$y + $ty1 + 0.3}] $tx $ylow
    via via3 $tx $ylow
    set ::pin($instance.top) [list $tx $ylow metal3]
    set ::pinedge($instance.top) bottom
    set bx [expr {$x + $right_edge - 0.4}]
    wire metal3 0.42 $bx [expr {$y + $bottom_edge + 0.2}] $bx $ylow
    set ::pin($instance.bot) [list $bx $ylow metal3]
    set ::pinedge($instance.bot) bottom
}

# STEP GROUP
proc step_group_row {} {
    row 0 {cmp_inv xgoi cmp_inv_slow xgod1 cmp_inv_slow xgod2 cmp_nand2 xconn cmp_inv xconni cmp_nor2 xrest
        cmp_inv xresti cmp_inv_slow xswd1 cmp_inv_slow xswd2 cmp_inv xswi cmp_nand2 xselc cmp_inv xselci
        cmp_nand2 xself cmp_inv xselfi cmp_tgate xuprest cmp_tgate_hold xupc cmp_tgate_hold xupf cmp_tgate xdnrest
        cmp_tgate_hold xdnc cmp_tgate_hold xdnf cmp_plate_switch xpup cmp_plate_switch xpdn}
}

# Tracks below were picked so that no two stubs or tracks of different nets
# come closer than the metal 3 and metal 4 spacing. The step capacitors sit
# past the end of the row, so that their leads meet no pin.
proc draw_step_group {} {
    set ::block_top 12.5
    set ::block_bottom -3.2
    begin_block cmp_step_group
    set width [step_group_row]
    mim xcup $::step_cap $::step_cap [expr {$width + 2.5}] 9.9
    mim xcdn $::step_cap $::step_cap [expr {$width + 7.0}] 9.9
    set ::cellwidth(cmp_step_group) [expr {$width + 9.5}]
    net conn 3.0 {xconni.y xrest.b xswd1.a xselc.a xself.a}
    net conn_n 3.7 {xconn.y xconni.a}
    net connc 0.2 {xselci.y xupc.on xdnc.on}
    net connc_n 3.7 {xselc.y xselci.a xupc.on_n xdnc.on_n}
    net connf -0.5 {xselfi.y xupf.on xdnf.on}
    net connf_n 6.5 {xself.y xselfi.a xupf.on_n xdnf.on_n}
    net dnb 6.5 {xpdn.plate xcdn.bot}
    net dnt 5.8 {xdnrest.a xdnc.a xdnf.a xcdn.top}
    net go 2.3 {xgoi.a xgod1.a xconn.a xrest.a}
    net god 3.0 {xgod2.y xconn.b}
    net god1 3.0 {xgod1.y xgod2.a}
    net rest 2.3 {xrest.y xresti.a xuprest.on xdnrest.on}
    net rest_n 4.4 {xresti.y xuprest.on_n xdnrest.on_n}
    net swd1 3.7 {xswd1.y xswd2.a}
    net swing 1.6 {xswd2.y xswi.a xpup.to_vcom xpdn.to_ground}
    net swing_n 0.9 {xswi.y xpup.to_ground xpdn.to_vcom}
    net upb 4.4 {xpup.plate xcup.bot}
    net upt 5.1 {xuprest.a xupc.a xupf.a xcup.top}
    net vcom 3.0 {xuprest.b xdnrest.b xpup.vcom xpdn.vcom}
    block_port go xgoi.a bottom 1
    block_port csel xselc.b bottom 2
    block_port csel_n xself.b bottom 3
    block_port holdcu xupc.b bottom 4
    block_port holdfu xupf.b bottom 5
    block_port holdcd xdnc.b bottom 6
    block_port holdfd xdnf.b bottom 7
    block_port vcom xpdn.vcom bottom 8
    supply_ports 9 vdda vssa
    set ::cellbox(cmp_step_group) [list $::block_bottom $::block_top]
    save cmp_step_group
}
set step_cap 1.4

# COMMON-MODE CORRECTION
proc draw_cm_fix {} {
    set ::block_top 14
    set ::block_bottom -3.2
    begin_block cmp_cm_fix
    set width [row 0 {cmp_tgate xsa1 cmp_tgate xsa2 cmp_tgate xsa3 cmp_tgate xsa4 cmp_tgate xsb1 cmp_tgate xsb2 cmp_tgate xsb3 cmp_tgate xsb4}]
    mim xcma $::cm_cap $::cm_cap [expr {$width + 3.0}] 11.0
    mim xcmb $::cm_cap $::cm_cap [expr {$width + 9.5}] 11.0
    set ::cellwidth(cmp_cm_fix) [expr {$width + 12.5}]
    net ph1 -0.5 {xsa1.on xsa2.on xsb1.on xsb2.on}
    net ph2 0.2 {xsa3.on xsa4.on xsb3.on xsb4.on}
    net holdp 1.6 {xsa4.b xsb1.b}
    net holdn 2.3 {xsa1.b xsb4.b}
    net cma1 4.4 {xsa1.a xsa3.a xcma.top}
    net cma2 5.1 {xsa2.a xsa4.a xcma.bot}
    net cmb1 5.8 {xsb1.a xsb3.a xcmb.top}
    net cmb2 6.5 {xsb2.a xsb4.a xcmb.bot}
    net vcom 7.2 {xsa2.b xsa3.b xsb2.b xsb3.b}
    net ph2_n 7.9 {xsa3.on_n xsa4.on_n xsb3.on_n xsb4.on_n}
    net ph1_n 8.6 {xsa1.on_n xsa2.on_n xsb1.on_n xsb2.on_n}
    block_port holdp xsa4.b bottom 1
    block_port holdn xsa1.b bottom 2
    block_port vcom xsa2.b bottom 3
    block_port ph1 xsa1.on bottom 4
    block_port ph1_n xsa2.on_n top 5
    block_port ph2 xsa3.on bottom 6
    block_port ph2_n xsa4.on_n top 7
    supply_ports 8 vdda vssa
    set ::cellbox(cmp_cm_fix) [list $::block_bottom $::block_top]
    save cmp_cm_fix
}
set cm_cap 3

# DEVICE CELLS
# A cell of one generated device or resistor, drawn from empty.
proc begin_device_cell {name} {
    array unset ::stubs
    array set ::stubs {}
    set ::current_cell $name
    load $name
    select top cell
    erase
}

# MULTI-FINGER DEVICES
# A device of nf fingers in its own cell, with its gates joined on metal 1
# above, its drains on a metal 1 bar below and its sources on a metal 2 bar
# further below. Each terminal leaves the cell on a metal 3 stem at the top
# (gate) or the bottom edge (drain, source, body), so that a parent reaches it
# from outside the cell.
proc comb {name type w l nf} {
    set device [device $type w $w l $l nf $nf m 1 topc 1 botc 0 guard 1]
    begin_device_cell $name
    place $device xd 0 0
    set count [llength $::contacts($device,sd)]
    set left [px xd.s0]
    set right [px xd.s[expr {$count - 1}]]
    set gy [expr {[py xd.g0] + 0.4}]
    for {set index 0} {$index < $nf} {incr index} {
        wire metal1 0.17 [px xd.g$index] [py xd.g$index] [px xd.g$index] $gy
    }
    wire metal1 0.23 [px xd.g0] $gy [px xd.g[expr {$nf - 1}]] $gy
    set dbar [expr {[py xd.tb] - 0.5}]
    set sbar [expr {$dbar - 0.6}]
    for {set index 0} {$index < $count} {incr index} {
        set x [px xd.s$index]
        set y [py xd.s$index]
        if {$index % 2} {
            wire metal1 0.17 $x $y $x $dbar
        } else {
            via via1 $x $y
            wire metal2 0.14 $x $y $x $sbar
        }
    }
    set dleft [expr {$left - 1.6}]
    set last_drain [expr {($count - 1) % 2 ? $count - 1 : $count - 2}]
    wire metal1 0.23 $dleft $dbar [px xd.s$last_drain] $dbar
    wire metal2 0.26 $left $sbar [expr {$right + 1.6}] $sbar
    set ::block_top [expr {[py xd.tt] + 0.8}]
    set ::block_bottom [expr {$sbar - 1.0}]
    set ::pin(xd.gate) [list [px xd.g[expr {$nf - 1}]] $gy metal1]
    set ::pin(xd.drain) [list $dleft $dbar metal1]
    set ::pin(xd.source) [list [expr {$right + 1.6}] $sbar metal2]
    set ::pin(xd.body) [list [px xd.tl] [py xd.tl] locali]
    block_port g xd.gate top 1
    block_port d xd.drain bottom 2
    block_port s xd.source bottom 3
    block_port b xd.body top 4
    set ::cellwidth($name) [expr {$right - $left + 6.0}]
    set ::cellbox($name) [list $::block_bottom $::block_top]
    save $name
    return $name
}

# One single-finger device in its own cell, with the same edge stems: source
# left and drain right on straps beside the guard ring.
proc single {name type w l} {
    set device [device $type w $w l $l nf 1 m 1 topc 1 botc 0 guard 1]
    begin_device_cell $name
    place $device xd 0 0
    set half [expr {[px xd.s1] + 1.3}]
    side_strap xd.s0 [expr {-$half}] [py xd.s0]
    side_strap xd.s1 $half [py xd.s1]
    gate_pad xd.g0
    set ::block_top [expr {[py xd.tt] + 0.8}]
    set ::block_bottom [expr {[py xd.tb] - 0.8}]
    set ::pin(xd.gate) [list [px xd.g0] [py xd.g0] metal1]
    set ::pin(xd.drain) [list $half [py xd.s1] metal1]
    set ::pin(xd.source) [list [expr {-$half}] [py xd.s0] metal1]
    set ::pin(xd.body) [list [px xd.tb] [py xd.tb] locali]
    block_port g xd.gate top 1
    block_port d xd.drain bottom 2
    block_port s xd.source bottom 3
    block_port b xd.body bottom 4
    set ::cellwidth($name) [expr {2 * $half + 1.0}]
    set ::cellbox($name) [list $::block_bottom $::block_top]
    save $name
    return $name
}

# A net that spans several channels: one metal 4 track in each channel, joined
# by a metal 3 riser in a lane beside the blocks. Groups are {track pins}.
proc riser {name lane groups} {
    set tracks {}
    set index 0
    foreach {track pins} $groups {
        set ::pin(lane.$name.$index) [list $lane $track metal3]
        net $name.$index $track [concat $pins [list lane.$name.$index]]
        lappend tracks $track
        incr index
    }
    wire metal3 0.42 $lane [tcl::mathfunc::min {*}$tracks] $lane [tcl::mathfunc::max {*}$tracks]
}


# A ground track with no pins, from a supply lane to x2, that screens a hold
# track from its switching neighbours.
proc shield {name track lane x2} {
    foreach key [array names ::tracks] {
        lassign $::tracks($key) ty tleft tright
        if {[regsub {\.[0-9]+$} $key ""] ne $name && abs($ty - $track) < 0.62 && $tleft < $x2 + 0.65 && $tright > $lane - 0.65} {
            error "shield at $track comes too close to the track of $key"
        }
    }
    set ::tracks($name.[incr ::shields]) [list $track $lane $x2]
    via via3 $lane $track
    wire metal4 0.34 $lane $track $x2 $track
}


# High-resistance poly in its own cell, long ones folded into segments. The two
# heads leave on stems toward the nearer edge, the body from a stub of local
# interconnect off the ring's left side.
proc resistor {name l {segments 1}} {
    if {$segments > 1} {
        set device [device sky130_fd_pr__res_high_po_0p35 w 0.35 l [expr {double($l) / $segments}] nx $segments snake 1]
    } else {
        set device [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $l]
    }
    begin_device_cell $name
    place $device xr 0 0
    set ::block_top [expr {[py xr.tt] + 1.0}]
    set ::block_bottom [expr {[py xr.tb] - 1.0}]
    set xb [expr {[px xr.tl] - 0.6}]
    rect locali $xb [expr {[py xr.tl] - 0.085}] [px xr.tl] [expr {[py xr.tl] + 0.085}]
    set ::pin(xr.body) [list $xb [py xr.tl] locali]
    set heads [lsort -real -index 0 $::contacts($device,sd)]
    set first [lindex $heads 0]
    set last [lindex $heads end]
    if {$segments > 1 && [llength $heads] > 2} {
        set last [lindex [lsort -real -index 1 [lrange $heads end-1 end]] [expr {$segments % 2 ? "end" : 0}]]
    }
    foreach box [list $first $last] port {a b} index {1 2} {
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set ::pin(xr.$port) [list $x $y [expr {$segments > 1 ? "locali" : "metal1"}]]
        block_port $port xr.$port [expr {$y < 0 ? "bottom" : "top"}] $index
    }
    block_port body xr.body [expr {$segments > 1 ? "top" : "bottom"}] 3
    set ::cellwidth($name) [expr {2 * abs([px xr.tl]) + 2.0}]
    set ::cellbox($name) [list $::block_bottom $::block_top]
    save $name
    return $name
}

# Cells centred on their own origin (device, resistor and composite cells with
# edge stems) placed left to right with their lower edges on y0.
proc centred_row {x y0 gap items} {
    foreach {cell instance} $items {
        lassign $::cellbox($cell) bottom top
        set width $::cellwidth($cell)
        if {[string index $instance end] eq "!"} {
            leaf $cell [string range $instance 0 end-1] [expr {$x + $width / 2.0}] [expr {$y0 - $bottom}] 0 1
        } else {
            leaf $cell $instance [expr {$x + $width / 2.0}] [expr {$y0 - $bottom}]
        }
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# V2T DEVICE CELLS
# Sizes follow circuit/v2t.spice. The native units of the input and
# compensation pairs are split for a common centroid: each input device into
# two halves of 14 fingers, each coarse device into two halves of 3.
set native {sky130_fd_pr__nfet_03v3_nvt 0.84 0.5}

proc v2t_cells {} {
    lassign $::native type w l
    comb nat_half_input $type $w $l 14
    comb nat_half_coarse $type $w $l 3
    single nat_unit $type $w $l
    resistor r_degeneration 2
    resistor r_bias 450 10
    comb tail_units sky130_fd_pr__nfet_01v8 0.42 0.5 26
    comb tail_diode sky130_fd_pr__nfet_01v8 0.42 0.5 2
    single tail_switch sky130_fd_pr__nfet_01v8 6 0.15
    single precharge sky130_fd_pr__pfet_01v8 2 0.15
    single detector sky130_fd_pr__pfet_01v8 6 0.15
    single detector_reset sky130_fd_pr__nfet_01v8 0.42 0.15
    single follower sky130_fd_pr__pfet_01v8_lvt 4 0.35
    comb mirror_lvt sky130_fd_pr__nfet_01v8_lvt 2 2 4
    single pullup_long sky130_fd_pr__pfet_01v8 0.42 15
    single startup_sink sky130_fd_pr__nfet_01v8_lvt 4 0.5
    single startup sky130_fd_pr__nfet_01v8 0.42 1
    single mirror_p sky130_fd_pr__pfet_01v8 2 2
    single copy_p sky130_fd_pr__pfet_01v8 4 2
}

# Placement record of a block, read back when its tracks are chosen.
proc dump_pins {file} {
    set handle [open $file w]
    foreach key [lsort [array names ::pin]] {
        set edge [expr {[info exists ::pinedge($key)] ? $::pinedge($key) : "any"}]
        puts $handle "$key $::pin($key) $edge"
    }
    close $handle
}

# Lower and upper edge of a row of centred cells.
proc row_extent {items} {
    set low 1e9
    set high -1e9
    foreach {cell instance} $items {
        lassign $::cellbox($cell) bottom top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    return [list $low $high]
}

# V2T BLOCK
# Rows from the bottom: the native pair, the tail and the precharge devices,
# the bias, the timing and bias capacitors, and the logic cells. Each row has
# a routing channel above it; nets that span channels rise in lanes on the left.
proc v2t_rows {} {
    set rows {}
    # Natives upside down: gates and bodies below, drains and sources above.
    lappend rows {nat_unit xdummyl! nat_half_coarse xcoarsep1! nat_half_input xinputn1! nat_half_input xinputp1!
        nat_half_coarse xcoarsen1! nat_unit xfinep! nat_unit xfinen! nat_half_coarse xcoarsen2! nat_half_input xinputp2!
        nat_half_input xinputn2! nat_half_coarse xcoarsep2! nat_unit xdummyr!}
    # Degeneration, precharge, detectors (upside down: gate below) and resets.
    lappend rows {r_degeneration xdegp r_degeneration xdegn precharge xprep precharge xpren
        detector xdetp! detector xdetn! detector_reset xclrp! detector_reset xclrn!}
    lappend rows {tail_units xtail tail_diode xtdio tail_switch xtclk tail_switch xtstop tail_diode xtdio2
        detector xref follower xfol mirror_lvt xdio mirror_lvt xsink mirror_lvt xnmir
        pullup_long xsup1 pullup_long xsup2 startup_sink xsdn startup xstart mirror_p xpdio copy_p xpcopy}
    return $rows
}

# MIM whose lead pins land on y = base.
proc mim_at {instance w l x base} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set bottom_edge 0
    foreach box $::contacts($cell,bottom) {
        set bottom_edge [expr {min($bottom_edge, [lindex $box 1])}]
    }
    mim $instance $w $l $x [expr {$base - $bottom_edge + 1.7}]
}

set v2t_channel 14.0

proc place_v2t {} {
    set y 0
    set ::v2t_channels [list [list -14.0 0.0]]
    set index 0
    foreach items [v2t_rows] {
        lassign [row_extent $items] low high
        set x [centred_row 0 $y 1.0 $items]
        if {$index == 1} {
            # detector buffers and clock inverter beside the detectors
            set ::v2t_logic_y $y
            set ::pin(rail.vss) [list [expr {$x + 0.3}] $y metal1]
            set ::pinedge(rail.vss) bottom
            set ::pin(rail.vdd) [list [expr {$x + 0.3}] [expr {$y + $::row_height}] metal1]
            set ::pinedge(rail.vdd) top
            foreach {cell instance} {cmp_inv xbufp1 cmp_inv2 xbufp2 cmp_inv xbufn1 cmp_inv2 xbufn2 cmp_nand2 xboth cmp_inv xclkinv} {
                leaf $cell $instance $x $y
                set x [expr {$x + $::cellwidth($cell)}]
            }
            # timing pair between dummies, leads down into the channel below
            set x [expr {$x + 8.0}]
            foreach instance {xcapdl xcapp xcapn xcapdr} {
                mim_at $instance 11 11 $x $y
                set x [expr {$x + 17.0}]
            }
            set high [expr {$low + 17.0}]
        }
        set y [expr {$y + $high - $low}]
        lappend ::v2t_channels [list $y [expr {$y + $::v2t_channel}]]
        set y [expr {$y + $::v2t_channel}]
        incr index
    }

    # bias resistor and capacitors
    set x [centred_row 0 $y 1.0 {r_bias xrbias}]
    mim_at xcdref 5 5 [expr {$x + 6.0}] $y
    mim_at xcnbias 20 20 [expr {$x + 26.0}] $y
    set y [expr {$y + [lindex $::cellbox(r_bias) 1] - [lindex $::cellbox(r_bias) 0]}]
    lappend ::v2t_channels [list $y [expr {$y + $::v2t_channel}]]
    set ::v2t_top [expr {$y + $::v2t_channel}]

    # input ports on the lower edge, beside the input gates
    foreach name {inp inn} instance {xinputp1 xinputn2} {
        set ::pin(port.$name) [list [expr {[lindex $::pin($instance.g) 0] - 3.0}] -14.0 metal3]
        set ::pinedge(port.$name) top
    }
}

# A lane continued to the top or bottom edge of the block and labelled there
# as a port.
proc lane_port {name lane index {edge top}} {
    set heights [lsort -real [lmap key [array names ::tracks $name.*] {lindex $::tracks($key) 0}]]
    if {$edge eq "top"} {
        set from [lindex $heights 0]
        set end $::block_top
    } else {
        set from [lindex $heights end]
        set end $::block_bottom
    }
    wire metal3 0.42 $lane $from $lane $end
    box [expr {$lane - 0.15}]um [expr {$end - 0.15}]um [expr {$lane + 0.15}]um [expr {$end + 0.15}]um
    label $name c metal3
    port make $index
    set ::cellpin($::current_cell,$name) [list $lane $end metal3 $edge]
}

# A port labelled on its lane's lowest track, for the top cell, whose ports
# need no edge.
proc lane_label {name lane index} {
    set low [lindex [lsort -real [lmap key [array names ::tracks $name.*] {lindex $::tracks($key) 0}]] 0]
    box [expr {$lane - 0.15}]um [expr {$low - 0.15}]um [expr {$lane + 0.15}]um [expr {$low + 0.15}]um
    label $name c metal3
    port make $index
}

# Rails of a row taken to the supply lanes on the left.
proc rails_to_lanes {y vss_lane vdd_lane {x 0}} {
    wire metal1 0.48 $vss_lane $y $x $y
    via via1 $vss_lane $y
    via via2 $vss_lane $y
    set top [expr {$y + $::row_height}]
    wire metal1 0.48 $vdd_lane $top $x $top
    via via1 $vdd_lane $top
    via via2 $vdd_lane $top
}

# A supply lane from its lowest rail to the top edge, labelled there.
proc supply_lane {name lane low index} {
    wire metal3 0.42 $lane $low $lane $::block_top
    box [expr {$lane - 0.15}]um [expr {$::block_top - 0.15}]um [expr {$lane + 0.15}]um [expr {$::block_top + 0.15}]um
    label $name c metal3
    port make $index
    set ::cellpin($::current_cell,$name) [list $lane $::block_top metal3 top]
}

proc draw_v2t_block {} {
    set ::block_top 140.0
    set ::block_bottom -14.0
    begin_block v2t_block
    place_v2t
    set ::block_top [expr {$::v2t_top + 2.0}]
    # TRACKS OF THE V2T BLOCK
    net an 10.01 {xcoarsen1.d xinputn1.d xfinen.d xinputn2.d xcoarsen2.d xpren.d xcapn.top xdetn.g}
    net ap 8.61 {xcoarsep1.d xinputp1.d xfinep.d xinputp2.d xcoarsep2.d xprep.d xcapp.top xdetp.g}
    net clkb 18.41 {xclkinv.y xclrp.g xclrn.g}
    net en 31.4 {xdetn.d xclrn.d xbufn1.a}
    net enb 36.81 {xbufn1.y xbufn2.a}
    net ep 30.0 {xdetp.d xclrp.d xbufp1.a}
    net epb 36.81 {xbufp1.y xbufp2.a}
    net inn -1.65 {xinputn1.g xinputn2.g port.inn}
    net inp -2.35 {xinputp1.g xinputp2.g port.inp}
    net sn 11.41 {xcoarsen1.s xinputn1.s xfinen.s xinputn2.s xcoarsen2.s xdegn.a}
    net sp 7.21 {xcoarsep1.s xinputp1.s xfinep.s xinputp2.s xcoarsep2.s xdegp.a}
    net supm 46.61 {xsup1.d xsup2.s}
    net tail 38.91 {xdegp.b xdegn.b xtclk.d}
    net tdrain 48.71 {xtstop.s xtail.d}
    net tmid 43.11 {xtclk.s xtstop.d}
    net tdmid 39.61 {xtdio.s xtdio2.d}
    riser both_n -15.5 {41.71 {xboth.y} 64.62 {xtstop.g}}
    riser clk -14.5 {38.21 {xclkinv.a xprep.g xpren.g} 65.32 {xtclk.g}}
    riser dref -3.5 {47.31 {xref.d xsink.d xstart.d} 70.22 {xcdref.top} 60.42 {xfol.g}}
    riser gref -2.5 {45.21 {xfol.s xfol.b} 69.52 {xrbias.b} 62.52 {xref.g}}
    riser holdcn -11.5 {-4.45 {xcoarsen1.g xcoarsen2.g}}
    riser holdcp -8.5 {-3.75 {xcoarsep1.g xcoarsep2.g}}
    riser holdfn -10.5 {-5.85 {xfinen.g}}
    riser holdfp -9.5 {-5.15 {xfinep.g}}
    riser mdio -4.5 {46.61 {xfol.d xdio.d} 61.12 {xdio.g xsink.g xsdn.g xnmir.g}}
    riser nbias -7.5 {48.01 {xtdio.d xpcopy.d} 70.92 {xcnbias.top} 63.92 {xtail.g xtdio.g xtdio2.g}}
    riser pbias -5.5 {45.91 {xnmir.d xpdio.d} 61.82 {xpdio.g xpcopy.g}}
    riser sup -6.5 {44.51 {xsup2.d xsdn.d} 63.22 {xstart.g}}
    riser tn -16.5 {42.41 {xbufn2.y xboth.b}}
    riser tp -13.5 {41.01 {xbufp2.y xboth.a}}
    riser vdda -12.5 {18.41 {xprep.s xprep.b xpren.s xpren.b} 49.41 {xref.s xref.b xsup1.s xsup1.b xsup2.b xpdio.s xpdio.b xpcopy.s xpcopy.b} 36.81 {xdetp.s xdetp.b xdetn.s xdetn.b rail.vdd} 72.32 {xrbias.a}}
    riser vssa -1.5 {-0.95 {xdummyl.g xdummyr.g xcoarsep1.b xinputn1.b xinputp1.b xcoarsen1.b xcoarsen2.b xinputp2.b xinputn2.b xcoarsep2.b} 17.71 {xdegp.body xdegn.body xcapp.bot xcapn.bot xcapdl.top xcapdl.bot xcapdr.top xcapdr.bot rail.vss} 5.81 {xdummyl.d xdummyl.s xdummyl.b xdummyr.d xdummyr.s xdummyr.b xfinep.b xfinen.b} 43.81 {xtail.s xtdio2.s xtstop.b xtclk.b xdio.s xsink.s xnmir.s xsdn.s xsdn.b xstart.s xstart.b} 37.51 {xclrp.s xclrp.b xclrn.s xclrn.b} 71.62 {xcdref.bot xcnbias.bot} 59.72 {xtail.b xtdio.b xtdio2.b xdio.b xsink.b xnmir.b xsup1.g xsup2.g} 121.85 {xrbias.body}}
    set index 1
    edge_label inp port.inp bottom $index
    incr index
    edge_label inn port.inn bottom $index
    incr index
    # Ports leave the lower edge, which faces the phase detector once the core
    # places the block upside down.
    foreach {name lane} {holdcp -8.5 holdcn -11.5 holdfp -9.5 holdfn -10.5 clk -14.5 tp -13.5 tn -16.5 vdda -12.5 vssa -1.5} {
        lane_port $name $lane $index bottom
        incr index
    }
    # END OF TRACKS
    set ::cellbox(v2t_block) [list $::block_bottom $::block_top]
    save v2t_block
}

# PUMP BLOCK
# Rows from the bottom: the pump's logic cells and hold presets, the two step
# groups mirrored about the block's centre line, and the two common-mode
# correctors with the coarse flip-flop. Nets that span rows rise in lanes on
# the left.
proc pump_logic_row {} {
    return {cmp_inv xcseli cmp_inv xdeci cmp_nand3 xgoa cmp_inv xgoai cmp_nand3 xgob cmp_inv xgobi cmp_inv xrsti
        cmp_tgate xpresetcp cmp_tgate xpresetcn cmp_tgate xpresetfp cmp_tgate xpresetfn cmp_inv xclkb cmp_nand2 xcka
        cmp_nand2 xckb cmp_nor2 xph1 cmp_nor2 xph2 cmp_inv xph1d1 cmp_inv xph1d2 cmp_inv xph2d1 cmp_inv xph2d2
        cmp_inv xph1i cmp_inv xph2i cmp_nor2 xph1c cmp_nor2 xph2c cmp_inv xph1ci cmp_inv xph2ci}
}

set pump_channel {24.0 14.0 10.0}

proc place_pump {} {
    set ::pump_rows {}
    set x 0
    foreach {cell instance} [pump_logic_row] {
        leaf $cell $instance $x 0
        set x [expr {$x + $::cellwidth($cell)}]
    }
    lappend ::pump_rows 0
    lassign $::pump_channel first second third
    set ::pump_channels [list [list $::row_height [expr {$::row_height + $first}]]]

    # step groups, the second one mirrored
    lassign $::cellbox(cmp_step_group) bottom top
    set y [expr {$::row_height + $first - $bottom}]
    leaf cmp_step_group xgroupa 0 $y
    leaf cmp_step_group xgroupb [expr {$::cellwidth(cmp_step_group) + 4.0}] $y 1
    lappend ::pump_rows $y
    set y [expr {$y + $top}]
    lappend ::pump_channels [list $y [expr {$y + $second}]]

    # correctors and the flip-flop
    lassign $::cellbox(cmp_cm_fix) bottom top
    set y [expr {$y + $second - $bottom}]
    leaf cmp_cm_fix xcmcoarse 0 $y
    leaf cmp_cm_fix xcmfine [expr {$::cellwidth(cmp_cm_fix) + 4.0}] $y
    leaf cmp_dff xcreg [expr {2 * $::cellwidth(cmp_cm_fix) + 8.0}] [expr {$y}]
    lappend ::pump_rows $y
    set y [expr {$y + $top}]
    lappend ::pump_channels [list $y [expr {$y + $third}]]
    set ::pump_top [expr {$y + $third}]
}

proc draw_pump_block {} {
    set ::block_top 100.0
    set ::block_bottom -12.0
    begin_block pump_block
    place_pump
    set ::block_top [expr {$::pump_top + 2.0}]
    set right [expr {2 * $::cellwidth(cmp_step_group) + 4.0}]
    foreach y $::pump_rows {
        rails_to_lanes $y -1.5 -7.5 $right
    }
    # TRACKS OF THE PUMP BLOCK
    net cka_n 6.05 {xcka.y xph1.a}
    net ckb_n 6.75 {xckb.y xph2.a}
    net clkb 6.75 {xclkb.y xckb.a}
    net dec_n 6.75 {xdeci.y xgoa.c}
    net goa_n 21.45 {xgoa.y xgoai.a}
    net gob_n 6.75 {xgob.y xgobi.a}
    net hold_rst_n 6.05 {xrsti.y xpresetcp.on_n xpresetcn.on_n xpresetfp.on_n xpresetfn.on_n}
    net ph1d 6.75 {xph1d2.y xph2.b}
    net ph1x 8.15 {xph1d1.y xph1d2.a}
    net ph2d 6.05 {xph2d2.y xph1.b}
    net ph2x 6.75 {xph2d1.y xph2d2.a}
    riser clk -15.5 {14.45 {xclkb.a xcka.a} 52.75 {xcreg.c}}
    riser coarse -25.5 {50.65 {xcreg.d}}
    riser csel -13.5 {22.85 {xgroupa.csel xgroupb.csel} 6.75 {xcseli.a} 76.95 {xcreg.q}}
    riser csel_n -14.5 {22.15 {xgroupa.csel_n xgroupb.csel_n} 7.45 {xcseli.y xph1c.b xph2c.b}}
    riser dec -21.5 {18.65 {xdeci.a xgob.c}}
    riser done -24.5 {20.75 {xgoa.a xgob.a}}
    riser goa -22.5 {23.55 {xgroupa.go} 19.35 {xgoai.y}}
    riser gob -8.5 {29.15 {xgroupb.go} 6.05 {xgobi.y}}
    riser hold_rst -23.5 {-1.05 {xpresetcp.on xpresetcn.on xpresetfp.on xpresetfn.on} 20.05 {xrsti.a}}
    riser holdcn -3.5 {27.75 {xgroupa.holdcd xgroupb.holdcu} 10.25 {xpresetcn.a} 58.35 {xcmcoarse.holdn}}
    riser holdcp -2.5 {27.05 {xgroupa.holdcu xgroupb.holdcd} 9.55 {xpresetcp.a} 57.65 {xcmcoarse.holdp}}
    riser holdfn -6.5 {25.65 {xgroupa.holdfd xgroupb.holdfu} 8.85 {xpresetfn.a} 56.25 {xcmfine.holdn}}
    riser holdfp -5.5 {24.95 {xgroupa.holdfu xgroupb.holdfd} 8.15 {xpresetfp.a} 55.55 {xcmfine.holdp}}
    riser ph1 -19.5 {17.25 {xph1.y xph1d1.a xph1i.a} 52.05 {xcmfine.ph1}}
    riser ph1_n -17.5 {15.85 {xph1i.y xph1c.a} 79.05 {xcmfine.ph1_n}}
    riser ph1c -9.5 {13.05 {xph1c.y xph1ci.a} 54.15 {xcmcoarse.ph1}}
    riser ph1c_n -10.5 {13.75 {xph1ci.y} 77.65 {xcmcoarse.ph1_n}}
    riser ph2 -20.5 {17.95 {xph2.y xph2d1.a xph2i.a} 51.35 {xcmfine.ph2}}
    riser ph2_n -18.5 {16.55 {xph2i.y xph2c.a} 79.75 {xcmfine.ph2_n}}
    riser ph2c -11.5 {11.65 {xph2c.y xph2ci.a} 53.45 {xcmcoarse.ph2}}
    riser ph2c_n -12.5 {12.35 {xph2ci.y} 78.35 {xcmcoarse.ph2_n}}
    riser refine -16.5 {15.15 {xgoa.b xgob.b xcka.b xckb.b}}
    riser vcom -4.5 {26.35 {xgroupa.vcom xgroupb.vcom} 10.95 {xpresetcp.b xpresetcn.b xpresetfp.b xpresetfn.b} 56.95 {xcmcoarse.vcom xcmfine.vcom}}
    set index 1
    # The phase detector's nets leave the lower edge, which faces it.
    foreach {name lane edge} {done -24.5 bottom dec -21.5 bottom refine -16.5 bottom coarse -25.5 top clk -15.5 bottom
        holdcp -2.5 top holdcn -3.5 top holdfp -5.5 top holdfn -6.5 top vcom -4.5 top hold_rst -23.5 bottom} {
        lane_port $name $lane $index $edge
        incr index
    }
    # END OF TRACKS
    # ground tracks beside the hold tracks
    foreach y {24.25 28.45 54.85} {
        shield vssa $y -1.5 $right
    }
    supply_lane vssa -1.5 0 12
    supply_lane vdda -7.5 $::row_height 13
    set ::cellbox(pump_block) [list $::block_bottom $::block_top]
    set ::cellwidth(pump_block) $right
    save pump_block
}

# COMPARATOR CORE
# Blocks from the bottom: V2T, phase detector, pump, and the four hold
# capacitors between dummies. Each block's ports leave its top edge (the
# detector's clock its bottom edge) into the channel above it, and nets that
# span channels rise in lanes on the left.
set core_x 60.0
set core_channel {16.0 14.0 30.0}

proc place_core {} {
    lassign $::core_channel first second third
    set ::core_channels {}
    lassign $::cellbox(v2t_block) bottom top
    # V2T upside down, so that tp, tn and the hold lines start next to the
    # phase detector
    leaf v2t_block xv2t $::core_x [expr {-$bottom}] 0 1
    set y [expr {$top - $bottom}]
    lappend ::core_channels [list $y [expr {$y + $first}]]
    set y [expr {$y + $first}]

    lassign $::cellbox(pfd) bottom top
    set ::pfd_y [expr {$y - $bottom}]
    leaf pfd xpfd $::core_x $::pfd_y
    set y [expr {$y + $top - $bottom}]
    lappend ::core_channels [list $y [expr {$y + $second}]]
    set y [expr {$y + $second}]

    lassign $::cellbox(pump_block) bottom top
    leaf pump_block xpump $::core_x [expr {$y - $bottom}]
    set y [expr {$y + $top - $bottom}]
    lappend ::core_channels [list $y [expr {$y + $third}]]
    set y [expr {$y + $third}]

    # hold capacitors, dummies at both ends
    set x [expr {$::core_x + 14.0}]
    foreach instance {xholddl xholdcp xholdcn xholdfp xholdfn xholddr} {
        mim_at $instance 22 22 $x $y
        set x [expr {$x + 30.0}]
    }
    set ::core_top [expr {$y + 30.0}]
}

proc draw_core {} {
    set ::block_top 600.0
    set ::block_bottom -10.0
    begin_block comparator_core
    place_core
    set ::block_top $::core_top
    rails_to_lanes $::pfd_y 31.0 26.0 $::core_x
    # TRACKS OF THE CORE
    riser clk_cmp 20.0 {166.55 {xpfd.clk} 152.55 {xv2t.clk} 183.05 {xpump.clk}}
    riser coarse 23.0 {294.75 {xpump.coarse}}
    riser dec 22.0 {181.65 {xpfd.dec xpump.dec}}
    net done 180.25 {xpfd.done xpump.done}
    riser hold_rst 25.0 {184.45 {xpump.hold_rst}}
    riser holdcn 28.0 {154.65 {xv2t.holdcn} 317.85 {xholdcn.top} 298.25 {xpump.holdcn}}
    riser holdcp 27.0 {155.35 {xv2t.holdcp} 317.15 {xholdcp.top} 297.55 {xpump.holdcp}}
    riser holdfn 30.0 {156.75 {xv2t.holdfn} 319.25 {xholdfn.top} 299.65 {xpump.holdfn}}
    riser holdfp 29.0 {156.05 {xv2t.holdfp} 318.55 {xholdfp.top} 298.95 {xpump.holdfp}}
    riser refine 24.0 {183.75 {xpump.refine}}
    riser tn 19.0 {151.85 {xv2t.tn} 178.85 {xpfd.tn}}
    riser tp 17.0 {153.25 {xv2t.tp} 177.45 {xpfd.tp}}
    riser vcom 18.0 {296.15 {xpump.vcom}}
    riser vdda 26.0 {153.95 {xv2t.vdda} 296.85 {xpump.vdda}}
    riser vssa 31.0 {157.45 {xv2t.vssa} 319.95 {xholdcp.bot xholdcn.bot xholdfp.bot xholdfn.bot xholddl.top xholddl.bot xholddr.top xholddr.bot} 300.35 {xpump.vssa}}
    set index 1
    edge_label inp xv2t.inp bottom $index
    incr index
    edge_label inn xv2t.inn bottom $index
    incr index
    foreach {name lane} {vcom 18.0 clk_cmp 20.0 refine 24.0 coarse 23.0 hold_rst 25.0 dec 22.0 vdda 26.0 vssa 31.0} {
        lane_label $name $lane $index
        incr index
    }
    # END OF TRACKS
    save comparator_core
}


# A port labelled at the lower or upper end of a stub that the net's track
# already brings to the edge.
proc edge_label {name pinname edge index} {
    lassign $::pin($pinname) x y
    box [expr {$x - 0.21}]um [expr {$y - 0.21}]um [expr {$x + 0.21}]um [expr {$y + 0.21}]um
    paint metal3
    label $name c metal3
    port make $index
    set ::cellpin($::current_cell,$name) [list $x $y metal3 $edge]
}

# MAIN
# Sourced with library_only set, the script only defines its procedures.
if {![info exists library_only]} {
    draw_cells
    draw_pfd
    draw_step_group
    draw_cm_fix
    draw_pump_block
    v2t_cells
    draw_v2t_block
    draw_core
    quit -noprompt
}
