# Run from the project root through make layout, which also adds the rhigh layers that Magic leaves out.

# SIZES (schematic values: w and l in um, ng fingers; nf where the drawing uses more fingers than ng)
set main_p   {w 11.2 l 0.13 ng 2}
set main_n   {w 6.4  l 0.13 ng 1 nf 2}
set foot_n   {w 12.8 l 0.13 ng 2 nf 4}
set hold_p   {w 0.3  l 0.13 ng 1}
set aux_p    {w 35.2 l 0.13 ng 2 nf 8}
set aux_n    {w 3.52 l 0.13 ng 1}
set cc_side  8.85
set unit_mim 1.88
set switch_n {w 0.24 l 0.13 ng 1}
set ra_len   20
set rb_len   40
set bias_w   0.5
set inv_n    {w 0.15 l 0.13 ng 1}
set inv_p    {w 0.3  l 0.13 ng 1}
set gate_w   0.3
set div_len  4
set cmid_side 14
set load_a   {0.6 1.2}
set load_b   {1.2 2.4}

# BANK ORDER
# Two rows of 16 units between dummy columns. Each bit is a block or a mirrored pair of blocks about the
# centre, so every bit is common-centroid in x. Blocks keep each inner node on plate-to-plate bridges instead
# of long lines: a unit's wiring is then nearly the same in every bit. The slot under bit 0 is left empty.
set order_a {4 4 4 4 3 3 1 2 2 0 3 3 4 4 4 4}
set order_b {4 4 4 4 3 3 1 2 2 e 3 3 4 4 4 4}

catch {random seed 7}
file mkdir build/layout
load core
tech unlock *
snap internal

# GEOMETRY HELPERS
proc um {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]}
proc vwire {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]}
proc cut {type x y {s 0.29}} {rect $type [expr {$x - $s / 2}] [expr {$y - $s / 2}] [expr {$x + $s / 2}] [expr {$y + $s / 2}]}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {cut via$level $x $y 0.4}
}
proc ptap {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
}
proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# DEVICES
# Each size is generated once and placed by its origin. pins() holds each definition's labels and box.
proc device {type params} {
    global pins
    set key "$type $params"
    if {[info exists pins($key)]} {return $key}
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$params
    select cell scratch
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    load $def
    select top cell
    set pins($key,box) [box values]
    set port [port first]
    while {$port != -1} {
        set name [port $port name]
        findlabel $name
        set pins($key,$name) [lrange [box values] 0 1]
        set port [port $port next]
    }
    load core
    set pins($key) $def
    return $key
}
proc place {key x y} {
    global pins serial
    box [um $x] [um $y] [um $x] [um $y]
    getcell $pins($key) child 0 0
    identify i[incr serial]
}
proc pin {key name} {
    global pins
    return $pins($key,$name)
}

# A transistor from schematic values, drawn with nf fingers when given. The generator draws no vias, and hookup
# puts one above each strip instead: the generator's Metal2 on every strip coupled drain to source along the
# whole finger, and on narrow devices its contacts broke Metal1 and Via1 spacing.
proc mos {type size} {
    set w [dict get $size w]; set l [dict get $size l]; set ng [dict get $size ng]
    if {[dict exists $size nf]} {set ng [dict get $size nf]}
    set finger [expr {$w / $ng}]
    set params [list w $finger l $l nf $ng topc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    return [list [device sg13_lv_$type $params] $ng]
}

# CHANNEL ROUTING
# A row of devices between two channels of Metal3 tracks: source and drain stubs in Metal2 go up to the
# upper channel, gate stubs down to the lower one. Each net has one track in a channel.
proc track_y {side net} {
    global tracks
    set index [lsearch -exact $tracks($side,nets) $net]
    if {$index < 0} {error "net $net has no $side track"}
    return [expr {$tracks($side,y0) + $tracks($side,step) * $index}]
}
proc touch {side net x} {
    global reach
    lappend reach($side,$net) $x
}
# Short stubs keep 0.29 um for the Metal2 area rule. Longer ones are 0.2 um, which leaves more space to the
# next strip's stub and cuts their coupling by a third.
proc stub {side net x ypin} {
    set y [track_y $side $net]
    if {abs($y - $ypin) < 0.25} {set ypin [expr {$y + ($ypin < $y ? -0.25 : 0.25)}]}
    vwire m2 $x $ypin $y [expr {abs($y - $ypin) < 0.7 ? 0.29 : 0.2}]
    cut via2 $x $y
    touch $side $net $x
}
proc hookup {mos x y nets} {
    global pins
    lassign $mos key ng
    lassign $pins($key,box) bx1 by1 bx2 by2
    if {$ng == 1} {
        set strips [list [lindex $pins($key,D) 0] [lindex $pins($key,S) 0]]
        set ystrip [lindex $pins($key,D) 1]
    } else {
        set first [lindex $pins($key,D0) 0]
        set pitch [expr {[lindex $pins($key,S1) 0] - $first}]
        set strips {}
        for {set i 0} {$i <= $ng} {incr i} {lappend strips [expr {$first + $i * $pitch}]}
        set ystrip [lindex $pins($key,D0) 1]
    }
    lassign $nets drain gate source
    set i 0
    foreach sx $strips {
        set net [expr {$i % 2 ? $source : $drain}]
        set px [expr {$x + $sx}]
        set py [expr {$y + $ystrip}]
        set vy [expr {$y + $by2 + 0.4}]
        rect m1 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$vy + 0.145}]
        cut via1 $px $vy
        stub up $net $px $vy
        incr i
    }
    set gx [expr {$x + [lindex $pins($key,G) 0]}]
    set gy [expr {$y + [lindex $pins($key,G) 1]}]
    set vy [expr {$y + $by1 - 0.4}]
    rect m1 [expr {$gx - 0.145}] $gy [expr {$gx + 0.145}] [expr {$vy - 0.145}]
    cut via1 $gx $vy
    stub down $gate $gx $vy
}
# Row of transistors: items are {type size nets}, an empty item leaves a gap; returns the x after the last one.
proc row {x y items {gap 0.6}} {
    global pins
    foreach item $items {
        lassign $item type size nets
        set mos [mos $type $size]
        lassign $pins([lindex $mos 0],box) bx1 by1 bx2 by2
        set x [expr {$x - $bx1}]
        if {$nets ne ""} {
            place [lindex $mos 0] $x $y
            hookup $mos $x $y $nets
        }
        set x [expr {$x + $bx2 + $gap}]
    }
    return $x
}
# Each channel is a side name, the first track's y, the signed step and its nets.
proc channels {args} {
    global tracks reach
    array unset reach
    array unset tracks
    foreach {side y0 step nets} $args {
        set tracks($side,y0) $y0
        set tracks($side,step) $step
        set tracks($side,nets) $nets
    }
}
proc draw_tracks {} {
    global reach tracks
    foreach key [array names reach] {
        lassign [split $key ,] side net
        set xs [lsort -real $reach($key)]
        hwire m3 [track_y $side $net] [lindex $xs 0] [lindex $xs end] 0.2
    }
}
# Metal4 line from a track to a point on a vertical line, with the via on the track.
proc drop {side net x} {
    cut via3 $x [track_y $side $net]
    touch $side $net $x
}
# Vertical Metal4 lines: each net gathers the y of its drops and is drawn between the lowest and highest.
proc line_touch {net y} {
    global spans
    lappend spans($net) $y
}
proc draw_lines {xs} {
    global spans
    foreach {net x} $xs {
        if {![info exists spans($net)]} continue
        set ys [lsort -real $spans($net)]
        vwire m4 $x [lindex $ys 0] [lindex $ys end]
    }
}

# Metal5 landing for a top plate: TopVia1 at x, reached by a Via4 at via_x
proc island {x y {via_x ""} {via_y ""}} {
    if {$via_x eq ""} {
        rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        rect m5 [expr {min($x, $via_x) - 0.31}] [expr {min($y, $via_y) - 0.31}] [expr {max($x, $via_x) + 0.31}] [expr {max($y, $via_y) + 0.31}]
        cut via4 $via_x $via_y
    }
    cut via5 $x $y 0.62
}

# DEVICES USED
set unit [device cap_cmim [list w $unit_mim l $unit_mim wmin 1.14 lmin 1.14 cap_surround 0]]
set cc [device cap_cmim [list w $cc_side l $cc_side]]
set ra [device rhigh [list w $bias_w l $ra_len bar 0 guard 0]]
set rb [device rhigh [list w $bias_w l $rb_len bar 0 guard 0]]
set switch [lindex [mos nmos $switch_n] 0]
proc size {w} {return [list w $w l 0.13 ng 1]}

# UNIT GEOMETRY
# y is measured from the bank's centre line, upward for row A and downward (mirrored) for row B.
# The top capacitors (TOP to na) of both rows sit at the least MIM space about the centre line, under one
# TOP strip in TopMetal1, the bottom capacitor (nb to VSS) further out, with the switch between them and
# nb's landing beyond. TopMetal1 needs 1.64 um of space, which sets the column pitch. One strip for both
# rows has half the edges of two, and the edges carry most of its capacitance.
set pitch 3.85             ;# the bottom capacitors' TopMetal1 squares 1.64 um apart, the spines clear of the bias row's stubs
set yc [expr {$unit_mim / 2 + 0.3}]     ;# top capacitor
set yb 6.55             ;# bottom capacitor
set ysw 3.3             ;# switch
set yi [expr {max(8.45, 6.55 + $unit_mim / 2 + 1.2)}]   ;# nb landing, clear of the bottom plate
set yh 4.3              ;# resistor heads
set lane 0.95           ;# resistor lanes, na left and nb right of the column centre
set half [expr {$unit_mim / 2 + 0.6}]
set strip [expr {$unit_mim / 2 + 0.095}]   ;# half width of TopMetal1, as wide as the units' squares
set columns [expr {[llength $order_a] + 2}]
set bank_w [expr {$columns * $pitch}]
set s_ra [expr {$yh + $ra_len + 1.2}]
set s_rb [expr {$yh + $rb_len + 1.2}]

proc my {s v} {return [expr {$s * $v}]}

# One unit of bit (or dummy d, or empty e) in column centre xm, row sign s; cross joins nb to the other row
proc unit {xm s bit {cross 0}} {
    global unit switch ra rb yc yb ysw yi yh lane half strip pins
    if {$bit eq "e"} return
    place $unit $xm [my $s $yc]
    place $unit $xm [my $s $yb]
    rect m6 [expr {$xm - $strip}] [my $s [expr {$yb - $strip}]] [expr {$xm + $strip}] [my $s [expr {$yi + 0.65}]]
    if {$bit eq "d"} {
        # Dummy: the bottom capacitor's plates are both VSS (its top plate lands on the VSS plate); the top
        # capacitor's bottom plate joins TOP at the bank's end, so both drop out of the netlist.
        rect m5 [expr {$xm - 0.31}] [my $s [expr {$yb + $half - 0.01}]] [expr {$xm + 0.31}] [my $s [expr {$yi + 0.31}]]
        cut via5 $xm [my $s $yi] 0.62
        return
    }

    # switch and its pins
    place $switch $xm [my $s $ysw]
    lassign [pin $switch D] dx dy
    lassign [pin $switch S] sx sy
    lassign [pin $switch G] gx gy
    lassign $pins($switch,box) bx1 by1 bx2 by2
    set yd [expr {[my $s $ysw] + $dy}]
    set yg [expr {[my $s $ysw] + $gy}]

    # na: drain to the ra head, and up to a tab of the top capacitor's plate
    set xa [expr {$xm - $lane}]
    hwire m1 $yd [expr {$xm + $dx}] $xa 0.2
    vwire m1 $xa $yd [my $s $yh] 0.2
    vwire m2 $xa $yd [my $s $yh] 0.2
    stack $xa $yd 1 5
    rect m5 [expr {$xa - 0.2}] [my $s [expr {$yc + $half - 0.01}]] [expr {$xa + 0.2}] [expr {$yd + $s * 0.2}]

    # nb: source to the rb head and up to the landing of the bottom capacitor's top plate
    set xb [expr {$xm + $lane}]
    hwire m1 $yd [expr {$xm + $sx}] $xb 0.2
    vwire m1 $xb $yd [my $s $yh] 0.2
    cut via1 $xb $yd
    vwire m2 $xb [expr {$cross ? 0 : $yd}] [my $s $yi] 0.2
    stack $xb [my $s $yi] 2 5
    rect m5 [expr {$xm - 0.31}] [my $s [expr {$yi - 0.31}]] [expr {$xm + 1.15}] [my $s [expr {$yi + 0.31}]]
    cut via5 $xm [my $s $yi] 0.62

    # gate, with its via beyond the device on the side the gate contact faces
    set yv [expr {$gy < 0 ? [my $s $ysw] + $by1 - 0.4 : [my $s $ysw] + $by2 + 0.4}]
    rect m1 [expr {$xm + $gx - 0.145}] $yg [expr {$xm + $gx + 0.145}] [expr {$yv + ($yv < $yg ? -0.145 : 0.145)}]
    cut via1 [expr {$xm + $gx}] $yv
    stub [expr {$s > 0 ? "bA" : "bB"}] B$bit [expr {$xm + $gx}] $yv

    # resistors from the inner nodes outward, far ends on the S channels
    foreach {key x length side} [list $ra $xa $::ra_len sa $rb $xb $::rb_len sb] {
        set head [expr {$s > 0 ? "R2" : "R1"}]
        set far [expr {$s > 0 ? "R1" : "R2"}]
        set ry [expr {[my $s $yh] - [lindex [pin $key $head] 1]}]
        place $key $x $ry
        stub $side[expr {$s > 0 ? "A" : "B"}] S$bit $x [expr {$ry + [lindex [pin $key $far] 1]}]
    }
}

# BANK
# Columns 0 and the last are dummies. x0 is the left edge and exit the end where TOP leaves (left or right);
# returns the x of the TOP landing, which has a Via4 on the centre line.
proc bank {x0 exit} {
    global order_a order_b pitch yc yb yi half strip columns bank_w s_ra s_rb
    set bits {0 1 2 3 4}
    set ss {}
    foreach bit $bits {lappend ss S$bit}
    set bs {}
    foreach bit $bits {lappend bs B$bit}
    channels bA 5.5 0.5 $bs bB -5.5 -0.5 $bs \
        saA $s_ra 0.6 $ss sbA $s_rb 0.6 $ss saB -$s_ra -0.6 $ss sbB -$s_rb -0.6 $ss
    set slots_a [concat d $order_a d]
    set slots_b [concat d $order_b d]
    for {set col 0} {$col < $columns} {incr col} {
        set xm [expr {$x0 + ($col + 0.5) * $pitch}]
        set a [lindex $slots_a $col]
        set b [lindex $slots_b $col]
        set cross [expr {$a eq $b && $a ne [lindex $slots_a $col-1]}]
        unit $xm 1 $a $cross
        unit $xm -1 $b $cross

        # bridges to the right neighbour of the same bit, and between the rows
        foreach s {1 -1} bit [list $a $b] next [list [lindex $slots_a $col+1] [lindex $slots_b $col+1]] {
            if {$bit ne $next || $bit eq "d"} continue
            rect m5 [expr {$xm + $half - 0.01}] [my $s [expr {$yc - 0.5}]] [expr {$xm + $pitch - $half + 0.01}] [my $s [expr {$yc + 0.5}]]
            rect m6 $xm [my $s [expr {$yb - $strip}]] [expr {$xm + $pitch}] [my $s [expr {$yb + $strip}]]
        }
        if {$a eq $b && $a ne "d"} {
            rect m5 [expr {$xm - 1.25}] [expr {-$yc + $half - 0.01}] [expr {$xm + 0.5}] [expr {$yc - $half + 0.01}]
        }
    }

    # long joins of the mirrored blocks: na under the plates' inner edges, nb on Metal4 beyond the landings
    # The two na joins take different metals, because side by side on one they coupled by 3 fF.
    foreach bit {4 3} y {0.55 -0.55} metal {m3 m4} {
        set cols {}
        for {set col 1} {$col < $columns - 1} {incr col} {
            if {[lindex $slots_a $col] eq $bit} {lappend cols $col}
        }
        set first [lindex $cols [expr {[llength $cols] / 2 - 1}]]
        set last [lindex $cols [expr {[llength $cols] / 2}]]
        set s [expr {$y > 0 ? 1 : -1}]
        set xa1 [expr {$x0 + ($first + 0.5) * $pitch - 0.95}]
        set xa2 [expr {$x0 + ($last + 0.5) * $pitch - 0.95}]
        hwire $metal $y $xa1 $xa2 0.2
        foreach x [list $xa1 $xa2] {
            if {$metal eq "m3"} {cut via3 $x $y 0.4}
            cut via4 $x $y 0.4
        }
        set yj [my $s [expr {$yi + 0.75}]]
        set xb1 [expr {$xa1 + 1.9}]
        set xb2 [expr {$xa2 + 1.9}]
        hwire m4 $yj $xb1 $xb2 0.2
        vwire m4 $xb1 [my $s $yi] $yj 0.2
        vwire m4 $xb2 [my $s $yi] $yj 0.2
    }

    # TOP strips, VSS plates and the centre substrate tie
    # TOP leaves at the exit end. The far end's dummy column is tied to VSS, so the strips stop at the
    # last real column and no TOP metal lies over the dummy there.
    set dir [expr {$exit eq "right" ? 1 : -1}]
    set xc [expr {$x0 + $bank_w / 2}]
    set xd [expr {$xc + $dir * ($bank_w - $pitch) / 2}]
    set xe [expr {$xd + $dir * ($pitch / 2 + 1.2)}]
    set xf [expr {$xc - $dir * (($bank_w - $pitch) / 2 - $pitch + $strip)}]
    set xv [expr {$xc - $dir * ($bank_w / 2 - $pitch / 2 + 0.95)}]
    rect m6 $xe [expr {-$yc - $strip}] $xf [expr {$yc + $strip}]
    foreach s {1 -1} {
        rect m5 [expr {$x0 + $pitch / 2 - $half}] [my $s [expr {$yb - $half}]] [expr {$x0 + $bank_w - $pitch / 2 + $half}] [my $s [expr {$yb + $half}]]
    }
    ptap [expr {$x0 + 0.3}] -0.15 [expr {$x0 + $bank_w - 0.3}] 0.15
    foreach s {1 -1} {cut via4 $xv [my $s $yb] 0.4}
    vwire m4 $xv [expr {-$yb}] $yb 0.3
    stack $xv 0 1 4

    # far end: the dummy's top capacitor joins its bottom one on VSS
    set xg [expr {$xc - $dir * ($bank_w - $pitch) / 2}]
    rect m6 [expr {$xg - $strip}] [expr {$strip - $yb}] [expr {$xg + $strip}] [expr {$yb - $strip}]
    foreach s {1 -1} {
        rect m5 [expr {$xg - 0.31}] [my $s [expr {$yc + $half - 0.01}]] [expr {$xg + 0.31}] [my $s [expr {$yb - $half + 0.01}]]
    }

    # exit end: the dummies' plates join TOP, and the TOP strips join each other over a landing for Metal4
    foreach s {1 -1} {
        rect m5 $xd [my $s [expr {$yc - 0.5}]] [expr {$xe + $dir * 0.4}] [my $s [expr {$yc + 0.5}]]
        cut via5 $xe [my $s $yc] 0.62
    }
    rect m5 [expr {$xe - 0.31}] [expr {-$yc - 0.31}] [expr {$xe + 0.31}] [expr {$yc + 0.31}]
    rect m6 [expr {$xe - $strip}] [expr {-$yc - $strip}] [expr {$xe + $strip}] [expr {$yc + $strip}]
    cut via4 $xe 0 0.4
    return $xe
}

# Spine of a bank: vertical Metal4 lines of VSS, B and S at x, from the lowest S track up to the trim bias
proc spine {x dir} {
    global spine_x reach
    set nets {VSS B0 B1 B2 B3 B4 S0 S1 S2 S3 S4}
    set i 0
    foreach net $nets {
        set xs [expr {$x + $dir * 0.6 * $i}]
        lappend spine_x($net) $xs
        foreach side {bA bB saA sbA saB sbB} {
            if {[info exists reach($side,$net)]} {drop $side $net $xs}
        }
        incr i
    }
    set xv $x
    stack $xv 0 1 4
    hwire m1 0 $xv [expr {$xv - $dir * 3.6}] 0.3
}

# FLOORPLAN
# The three Miller cells are stacked in one cluster, bank 1 to its left and banks 2 and 3 to its right, so the
# ring nodes stay short. P3 reaches bank 3 over bank 2 on Metal5. The ring lines run next to the cells, the
# supplies further out.
set cell_pitch 15.1
set cell_w 29.0
set bank1_x 0.0
set cluster_x [expr {$bank1_x + $bank_w + 5.0}]
set left_lines {EN VDD VSS P1}
set right_lines {P2 P3 VREP}
proc left_x {net} {
    set i [lsearch -exact $::left_lines $net]
    return [expr {$::cluster_x + 1.0 + 2.0 * $i}]
}
proc right_x {net} {
    set i [lsearch -exact $::right_lines $net]
    return [expr {$::cluster_x + 9.0 + $::cell_w + 2.0 * $i}]
}
proc line_x {net} {
    if {[lsearch -exact $::left_lines $net] >= 0} {return [left_x $net]}
    return [right_x $net]
}
set cells_x [expr {[left_x P1] + 2.0}]
set bank2_x [expr {[right_x VREP] + 5.0}]
set bank3_x [expr {$bank2_x + $bank_w + 12.0}]

# MILLER CELLS
# A stage's row: the enable foot and main NMOS, the auxiliary NMOS, the dummy-load inverters on stages 1 and 2
# (stage 3 keeps their place empty), then the main PMOS well and the auxiliary PMOS well on VREP. OUT, aux and
# IN take the tracks nearest the row with a free track beside each, so their stubs are the shortest and no other
# track runs at the least space beside them.
for {set stage 1} {$stage <= 3} {incr stage} {
    set yr [expr {($stage - 2) * $cell_pitch}]
    set out P$stage
    set in P[expr {$stage == 1 ? 3 : $stage - 1}]
    set load [expr {$stage < 3 ? {da db} : {}}]
    ptap [expr {[left_x EN] + 1.0}] [expr {$yr - 7.45}] [expr {[right_x P2] - 1.0}] [expr {$yr - 7.15}]
    stack [left_x VSS] [expr {$yr - 7.3}] 1 4
    line_touch VSS [expr {$yr - 7.3}]

    channels up [expr {$yr + 2.7}] 0.6 {OUT - aux - foot VSS VDD VREP da db} down [expr {$yr - 2.7}] -0.6 {IN - EN - OUT - da}
    proc pick {nets} {return [expr {$::stage < 3 ? $nets : ""}]}
    set x [row $cells_x $yr [list \
        [list nmos $aux_n {aux IN VSS}] [list nmos $main_n {OUT IN foot}] [list nmos $foot_n {foot EN VSS}] \
        [list nmos [size [lindex $load_a 0]] [pick {da OUT VSS}]] [list nmos [size [lindex $load_b 0]] [pick {db da VSS}]]]]
    set well [expr {$x + 0.6}]
    set x [row [expr {$well + 0.5}] $yr [list [list pmos $main_p {OUT IN VDD}] [list pmos $hold_p {OUT EN VDD}] \
        [list pmos [size [lindex $load_a 1]] [pick {da OUT VDD}]] [list pmos [size [lindex $load_b 1]] [pick {db da VDD}]]]]
    ntap $x [expr {$yr - 1.0}] [expr {$x + 0.3}] [expr {$yr + 1.0}]
    cut via1 [expr {$x + 0.15}] [expr {$yr + 0.8}]
    stub up VDD [expr {$x + 0.15}] [expr {$yr + 0.8}]
    rect nwell $well [expr {$yr - 2.4}] [expr {$x + 0.8}] [expr {$yr + 2.4}]
    set well [expr {$x + 2.8}]
    set x [row [expr {$well + 0.5}] $yr [list [list pmos $aux_p {aux IN VREP}]]]
    ntap $x [expr {$yr - 1.0}] [expr {$x + 0.3}] [expr {$yr + 1.0}]
    cut via1 [expr {$x + 0.15}] [expr {$yr + 0.8}]
    stub up VREP [expr {$x + 0.15}] [expr {$yr + 0.8}]
    rect nwell $well [expr {$yr - 2.4}] [expr {$x + 0.8}] [expr {$yr + 2.4}]
    if {$stage == 1} {puts "CELL END $x LIMIT [expr {$cells_x + $cell_w}]"}

    # Miller capacitor over the row: aux on its bottom plate, OUT through a landing on its right
    set ccx [expr {$cells_x + 6.0}]
    set ccy [expr {$yr + 3.2}]
    place $cc $ccx $ccy
    set aux_x [expr {$ccx - $cc_side / 2 - 0.3}]
    drop up aux $aux_x
    cut via4 $aux_x [track_y up aux] 0.4
    set out_x [expr {$ccx + $cc_side / 2 + 1.2}]
    rect m6 $ccx [expr {$ccy - 0.82}] [expr {$out_x + 0.73}] [expr {$ccy + 0.82}]
    island $out_x $ccy $out_x [expr {$ccy - 0.3}]
    drop up OUT $out_x
    vwire m4 $out_x [track_y up OUT] [expr {$ccy - 0.3}]
    if {$load ne ""} {
        set x [expr {$x - 1.5}]
        drop up da $x
        drop down da $x
        vwire m4 $x [track_y down da] [track_y up da]
        drop down OUT $out_x
        vwire m4 $out_x [track_y down OUT] [track_y up OUT]
    }

    foreach {side net line} [list up VSS VSS up VDD VDD up VREP VREP up OUT $out down IN $in \
            down EN [expr {$stage == 1 ? "EN" : "VDD"}]] {
        drop $side $net [line_x $line]
        line_touch $line [track_y $side $net]
    }
    draw_tracks
}

line_touch EN [expr {-$cell_pitch - 6.0}]

# BANKS
set x1 [bank $bank1_x right]
spine [expr {$bank1_x - 3.0}] -1
draw_tracks
set x2 [bank $bank2_x left]
spine [expr {$bank2_x + $bank_w + 3.0}] 1
draw_tracks
set x3 [bank $bank3_x left]
spine [expr {$bank3_x + $bank_w + 3.0}] 1
draw_tracks

# TOP CONNECTIONS
# Banks 1 and 2 reach their lines on Metal5 along the centre line, across the other lines. P3 crosses bank 2
# just beyond the nb landings, where only resistor bodies lie below it.
foreach x [list $x1 $x2] net {P1 P2} {
    hwire m5 0 $x [line_x $net]
    cut via4 [line_x $net] 0 0.4
    line_touch $net 0
}
set yp [expr {$yi + 3.5}]
vwire m5 $x3 $yp 0 0.3
hwire m5 $yp $x3 [right_x P3] 0.3
cut via4 [right_x P3] $yp 0.4
line_touch P3 $yp

# TRIM BIAS
set row_y [expr {$s_rb + 3.0 + 6.0 + 2.4}]
set bits {0 1 2 3 4}
set up {VSS VDD mid}
set down {}
foreach bit $bits {lappend up S$bit; lappend down B$bit}
foreach bit $bits {lappend up bn$bit; lappend down bn$bit}
channels up [expr {$row_y + 1.8}] 0.6 $up down [expr {$row_y - 1.8}] -0.6 $down
set tie_y [expr {$row_y - 1.8 - 0.6 * 10 - 0.4}]
ptap [expr {$bank1_x - 10.0}] [expr {$tie_y - 0.15}] [expr {$bank3_x + $bank_w}] [expr {$tie_y + 0.15}]
stack [left_x VSS] $tie_y 1 4
line_touch VSS $tie_y

set items {}
foreach bit $bits {
    lappend items [list nmos $inv_n [list bn$bit B$bit VSS]]
    for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
        lappend items [list nmos [size $gate_w] [list S$bit B$bit VSS]] [list nmos [size $gate_w] [list mid bn$bit S$bit]]
    }
}
set x [row [expr {$bank1_x + 5.0}] $row_y $items]
set divider [device rhigh [list w $bias_w l $div_len bar 0 guard 0]]
proc pad_y {key name} {return [lindex [pin $key $name] 1]}
foreach {top bottom} {VDD mid mid VSS} {
    set x [expr {$x + 0.6}]
    place $divider $x $row_y
    stub up $top $x [expr {$row_y + [pad_y $divider R1]}]
    set py [expr {$row_y + [pad_y $divider R2]}]
    hwire m2 $py $x [expr {$x + 0.7}] 0.29
    stub up $bottom [expr {$x + 0.7}] $py
    set x [expr {$x + 1.6}]
}
set well [expr {$x + 0.6}]
# One well tie ahead of each bit, so that no PMOS is more than 20 um from one (LU.a)
set x [expr {$well + 0.5}]
foreach bit [concat $bits end] {
    ntap $x [expr {$row_y - 1.0}] [expr {$x + 0.3}] [expr {$row_y + 1.0}]
    cut via1 [expr {$x + 0.15}] [expr {$row_y + 0.8}]
    stub up VDD [expr {$x + 0.15}] [expr {$row_y + 0.8}]
    if {$bit eq "end"} break
    set items [list [list pmos $inv_p [list bn$bit B$bit VDD]]]
    for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
        lappend items [list pmos [size $gate_w] [list mid B$bit S$bit]]
    }
    set x [row [expr {$x + 0.8}] $row_y $items]
}
rect nwell $well [expr {$row_y - 1.6}] [expr {$x + 0.8}] [expr {$row_y + 1.6}]
set row_end $x
foreach bit $bits {
    set x [expr {$bank1_x + 0.5 + 0.8 * $bit}]
    drop up bn$bit $x
    drop down bn$bit $x
    vwire m4 $x [track_y down bn$bit] [track_y up bn$bit]
}

# Mid-supply capacitor
set cmid [device cap_cmim [list w $cmid_side l $cmid_side]]
set cx [expr {$row_end + $cmid_side / 2 + 4.0}]
set cy [expr {[track_y up bn4] + 2.0 + $cmid_side / 2 + 0.6}]
place $cmid $cx $cy
set ix [expr {$cx + $cmid_side / 2 + 1.5}]
island $ix $cy $ix [expr {$cy - 0.3}]
rect m6 $cx [expr {$cy - 0.82}] [expr {$ix + 0.73}] [expr {$cy + 0.82}]
drop up mid $ix
vwire m4 $ix [track_y up mid] [expr {$cy - 0.3}]
drop up VSS [expr {$cx - 2.0}]
vwire m4 [expr {$cx - 2.0}] [track_y up VSS] [expr {$cy - 2.0}]
cut via4 [expr {$cx - 2.0}] [expr {$cy - 2.0}]

# spines and supplies into the bias channels
foreach net {VSS B0 B1 B2 B3 B4 S0 S1 S2 S3 S4} {
    foreach xs $spine_x($net) {
        set side [expr {[string match B* $net] ? "down" : "up"}]
        drop $side $net $xs
        vwire m4 $xs [expr {-$s_rb - 2.6}] [track_y $side $net]
    }
}
foreach net {VSS VDD} {
    drop up $net [left_x $net]
    line_touch $net [track_y up $net]
}
draw_tracks

# GLOBAL LINES AND PORTS
set xs {}
foreach net [concat $left_lines $right_lines] {lappend xs $net [line_x $net]}
draw_lines $xs
foreach net [concat $left_lines $right_lines] {
    set ys [lsort -real $spans($net)]
    set y [lindex $ys end]
    box [um [expr {[line_x $net] - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {[line_x $net] + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal4
    if {$net ni {P1 P2}} {port make}
}
foreach bit $bits {
    set xs [lindex $spine_x(B$bit) 0]
    set y [track_y down B$bit]
    box [um [expr {$xs - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$xs + 0.1}]] [um [expr {$y + 0.1}]]
    label B$bit c metal4
    port make
}

select top cell
gds write build/layout/core.gds
quit -noprompt
