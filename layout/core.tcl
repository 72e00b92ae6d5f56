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
set bias_w   0.5
set seg_len  10         ;# ra is two segments in series and rb four, folded under their own unit
set seg_pitch 0.68      ;# rhigh width and the least poly space
set inv_n    {w 0.15 l 0.13 ng 1}
set inv_p    {w 0.3  l 0.13 ng 1}
set gate_w   0.3
set div_len  4
set cmid_side 14
set load_a   {0.6 1.2}
set load_b   {1.2 2.4}

# BANK ORDER
# Two rows of 16 units between dummy columns. Bits 2 to 4 are mirrored pairs of blocks about the centre. Bit 1
# takes one diagonal of the centre four slots, bit 0 and a dummy (d) the other, so every bit's centroid is within
# half a column of the bank's centre. A unit's own wiring is the same in every bit.
set order_a {4 4 4 4 3 3 2 1 0 2 3 3 4 4 4 4}
set order_b {4 4 4 4 3 3 2 d 1 2 3 3 4 4 4 4}

catch {random seed 7}
file mkdir build/layout
load core
tech unlock *
snap internal

# GEOMETRY HELPERS
proc um {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}
set oy 0.0
proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::oy}]
    set y2 [expr {$y2 + $::oy}]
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
    box [um $x1] [um [expr {$y1 + $::oy}]] [um $x2] [um [expr {$y2 + $::oy}]]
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
    set y [expr {$y + $::oy}]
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
set seg [device rhigh [list w $bias_w l $seg_len bar 0 guard 0 vias 0]]
set switch [lindex [mos nmos $switch_n] 0]
proc size {w} {return [list w $w l 0.13 ng 1]}
proc fingers {count} {
    if {$count == 1} {return [size $::gate_w]}
    return [list w [expr {$::gate_w * $count}] l 0.13 ng 1 nf $count]
}

# UNIT GEOMETRY
# y is measured from the bank's centre line, upward for row A and downward (mirrored) for row B. The top
# capacitors (TOP to na) sit under one TopMetal1 strip about the centre line, their plates 0.24 um apart so that
# the diagonal slots can hold different bits. The bottom capacitor (nb to VSS) lies further out, with the switch
# between them and nb's landing beyond. The resistor segments stand under the bottom capacitor, six to a column
# at the least poly pitch, which sets the column pitch.
set pitch [expr {6 * $seg_pitch}]
set yc [expr {$unit_mim / 2 + 0.72}]    ;# top capacitor
set yb 7.8              ;# bottom capacitor
set ysw 3.3             ;# switch
set yi [expr {$yb + $unit_mim / 2 + 1.2}]   ;# nb landing, clear of the bottom plate
set yh 4.3              ;# inner heads of the resistor segments
set yo [expr {$yh + $seg_len + 0.56}]   ;# outer heads
set ydt 3.2             ;# a dummy's top plate onto TOP, 1.64 um of TopMetal1 space from the bottom capacitor
set lane 0.95           ;# na via stack left and nb line right of the column centre
set half [expr {$unit_mim / 2 + 0.6}]
set strip [expr {$unit_mim / 2 + 0.095}]   ;# half width of TopMetal1, as wide as the units' squares
set columns [expr {[llength $order_a] + 2}]
set bank_w [expr {$columns * $pitch}]
set s_track [expr {$yo + 1.05}]         ;# first S track beyond the outer heads
set bank_h [expr {2 * ($s_track + 0.5 * 4 + 0.15)}]
# segment x from the column centre: ra from na out and back to S, rb from nb out, in, out and back to S
set segs {-1.7 -1.02 -0.34 0.34 1.02 1.7}

proc my {s v} {return [expr {$s * $v}]}
proc jumper {x1 x2 y {h 0.26}} {rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - $h / 2}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $h / 2}]}

# One unit of bit (or dummy d under the TOP strip, or end dummy v) in column centre xm, row sign s; cross joins
# nb to the other row
proc unit {xm s bit {cross 0}} {
    global unit switch seg segs yc yb ysw yi yh yo ydt lane half strip pins seg_len
    place $unit $xm [my $s $yc]
    place $unit $xm [my $s $yb]
    rect m6 [expr {$xm - $strip}] [my $s [expr {$yb - $strip}]] [expr {$xm + $strip}] [my $s [expr {$yi + 0.65}]]
    if {$bit eq "v"} {
        # End dummy: all four plates on VSS, clear of the TOP strip
        rect m5 [expr {$xm - 0.31}] [my $s [expr {$yb + $half - 0.01}]] [expr {$xm + 0.31}] [my $s [expr {$yi + 0.31}]]
        cut via5 $xm [my $s $yi] 0.62
        rect m5 [expr {$xm - 0.31}] [my $s [expr {$yc + $half - 0.01}]] [expr {$xm + 0.31}] [my $s [expr {$yb - $half + 0.01}]]
        rect m6 [expr {$xm - $strip}] [expr {$strip - $yb}] [expr {$xm + $strip}] [expr {$yb - $strip}]
        return
    }
    if {$bit eq "d"} {
        # Dummy: the bottom capacitor's plates are both VSS and the top capacitor's are both TOP, so both drop
        # out of the netlist.
        rect m5 [expr {$xm - 0.31}] [my $s [expr {$yb + $half - 0.01}]] [expr {$xm + 0.31}] [my $s [expr {$yi + 0.31}]]
        cut via5 $xm [my $s $yi] 0.62
        rect m5 [expr {$xm - 0.31}] [my $s [expr {$yc + $half - 0.01}]] [expr {$xm + 0.31}] [my $s [expr {$ydt + 0.31}]]
        cut via5 $xm [my $s $ydt] 0.62
        rect m6 [expr {$xm - $strip}] [my $s [expr {$yc + $strip - 0.01}]] [expr {$xm + $strip}] [my $s [expr {$ydt + 0.65}]]
        return
    }

    # switch and its pins, flipped in row B so that its gate faces the centre line in both rows
    place $switch $xm [my $s $ysw]
    if {$s < 0} {upsidedown}
    lassign [pin $switch D] dx dy
    lassign [pin $switch S] sx sy
    lassign [pin $switch G] gx gy
    lassign $pins($switch,box) bx1 by1 bx2 by2
    set yd [my $s [expr {$ysw + $dy}]]
    set yg [my $s [expr {$ysw + $gy}]]
    set yin [my $s $yh]
    set yout [my $s $yo]

    # na: drain to the first ra segment, and up to a tab of the top capacitor's plate
    set xa [expr {$xm - $lane}]
    set xr [expr {$xm + [lindex $segs 0]}]
    hwire m1 $yd [expr {$xm + $dx}] $xr 0.2
    vwire m1 $xr $yd $yin 0.2
    stack $xa $yd 1 5
    rect m5 [expr {$xa - 0.2}] [my $s [expr {$yc + $half - 0.01}]] [expr {$xa + 0.2}] [expr {$yd + $s * 0.2}]

    # nb: source to the first rb segment, and up to the landing of the bottom capacitor's top plate
    set xb [expr {$xm + $lane}]
    set xr [expr {$xm + [lindex $segs 5]}]
    hwire m1 $yd [expr {$xm + $sx}] $xr 0.2
    vwire m1 $xr $yd $yin 0.2
    cut via1 $xb $yd
    vwire m2 $xb [expr {$cross ? 0 : $yd}] [my $s $yi] 0.2
    stack $xb [my $s $yi] 2 5
    rect m5 [expr {$xm - 0.31}] [my $s [expr {$yi - 0.31}]] [expr {$xm + 1.15}] [my $s [expr {$yi + 0.31}]]
    cut via5 $xm [my $s $yi] 0.62

    # gate, with its via beyond the device on the side the gate contact faces
    set yv [my $s [expr {$gy < 0 ? $ysw + $by1 - 0.4 : $ysw + $by2 + 0.4}]]
    rect m1 [expr {$xm + $gx - 0.145}] $yg [expr {$xm + $gx + 0.145}] [expr {$yv + ($yv < $yg ? -0.145 : 0.145)}]
    cut via1 [expr {$xm + $gx}] $yv
    stub [expr {$s > 0 ? "bA" : "bB"}] B$bit [expr {$xm + $gx}] $yv

    # resistor segments, joined at alternate ends; both S ends meet on one bar at the inner heads
    foreach dx $segs {place $seg [expr {$xm + $dx}] [my $s [expr {$yh + $seg_len / 2 + 0.28}]]}
    lassign [lmap dx $segs {expr {$xm + $dx}}] r0 r1 r2 r3 r4 r5
    jumper $r0 $r1 $yout
    jumper $r5 $r4 $yout
    jumper $r4 $r3 $yin
    jumper $r3 $r2 $yout
    jumper $r1 $r2 $yin 0.4
    set xs [expr {($r1 + $r2) / 2}]
    cut via1 $xs $yin
    stub [expr {$s > 0 ? "sA" : "sB"}] S$bit $xs $yin
}

# Inner column pair of a mirrored bit: the two blocks' facing ends
proc inner_pair {slots bit} {
    set cols {}
    for {set col 0} {$col < [llength $slots]} {incr col} {
        if {[lindex $slots $col] eq $bit} {lappend cols $col}
    }
    set count [llength $cols]
    return [list [lindex $cols [expr {$count / 2 - 1}]] [lindex $cols [expr {$count / 2}]]]
}
proc xcol {x0 col} {return [expr {$x0 + ($col + 0.5) * $::pitch}]}

# BANK
# Columns 0 and the last are end dummies, with every plate on VSS and no TOP metal over them, because a dummy
# column under the TOP strip added about 2 fF of wiring to its ring node. x0 is the left edge and exit the end
# where TOP leaves (left or right); returns the x of the TopMetal2 exit, on the centre line.
proc bank {x0 exit} {
    global order_a order_b pitch yc yb yi half strip columns bank_w s_track lane
    set bits {0 1 2 3 4}
    set ss {}
    set bs {}
    foreach bit $bits {
        lappend ss S$bit
        lappend bs B$bit
    }
    channels bA 5.5 0.5 $bs bB -5.5 -0.5 $bs sA $s_track 0.5 $ss sB -$s_track -0.5 $ss
    set slots_a [concat v $order_a v]
    set slots_b [concat v $order_b v]
    for {set col 0} {$col < $columns} {incr col} {
        set xm [xcol $x0 $col]
        set a [lindex $slots_a $col]
        set b [lindex $slots_b $col]
        set cross [expr {$a eq $b && $a ne [lindex $slots_a $col-1]}]
        unit $xm 1 $a $cross
        unit $xm -1 $b $cross

        # bridges to the right neighbour of the same bit, and between the rows
        foreach s {1 -1} bit [list $a $b] next [list [lindex $slots_a $col+1] [lindex $slots_b $col+1]] {
            if {$bit ne $next || $bit in {d v}} continue
            rect m5 [expr {$xm + $half - 0.01}] [my $s [expr {$yc - 0.5}]] [expr {$xm + $pitch - $half + 0.01}] [my $s [expr {$yc + 0.5}]]
            rect m6 $xm [my $s [expr {$yb - $strip}]] [expr {$xm + $pitch}] [my $s [expr {$yb + $strip}]]
        }
        if {$a eq $b && $a ni {d v}} {
            rect m5 [expr {$xm - $half}] [expr {-$yc + $half - 0.01}] [expr {$xm + $half}] [expr {$yc - $half + 0.01}]
        }
    }

    # na joins of the mirrored blocks, under the top plates on Metal3, one bit on each side of the centre
    # line or a row apart, because side by side they couple the bits' inner nodes
    foreach {bit y} {4 1.4 3 -1.4 2 -2.6} {
        lassign [inner_pair $slots_a $bit] first last
        set x1 [expr {[xcol $x0 $first] - $lane}]
        set x2 [expr {[xcol $x0 $last] - $lane}]
        hwire m3 $y $x1 $x2 0.2
        foreach x [list $x1 $x2] {
            cut via3 $x $y 0.4
            cut via4 $x $y 0.4
        }
    }

    # nb joins beyond the landings
    set yj [expr {$yi + 0.75}]
    foreach {bit metal y} [list 4 m4 $yj 3 m4 [expr {-$yj}] 2 m3 [expr {$yj + 0.6}]] {
        lassign [inner_pair $slots_a $bit] first last
        set s [expr {$y > 0 ? 1 : -1}]
        set x1 [expr {[xcol $x0 $first] + $lane}]
        set x2 [expr {[xcol $x0 $last] + $lane}]
        hwire $metal $y $x1 $x2 0.2
        vwire $metal $x1 [my $s $yi] $y 0.2
        vwire $metal $x2 [my $s $yi] $y 0.2
    }

    # bit 1 on the diagonal: na on Metal4 down and Metal3 across the centre line, nb on Metal4 down the column
    set upper [lsearch -exact $slots_a 1]
    set lower [lsearch -exact $slots_b 1]
    set xu [expr {[xcol $x0 $upper] + 0.3}]
    set xl [expr {[xcol $x0 $lower] - 0.5}]
    cut via4 $xu 1.0 0.4
    vwire m4 $xu 1.0 -0.6 0.2
    cut via3 $xu -0.6 0.4
    hwire m3 -0.6 $xu $xl 0.2
    cut via3 $xl -0.6 0.4
    cut via4 $xl -0.6 0.4
    set xn1 [expr {[xcol $x0 $upper] + $lane}]
    set xn2 [expr {[xcol $x0 $lower] + $lane}]
    vwire m4 $xn1 $yi [expr {-$yi}] 0.2
    hwire m4 [expr {-$yi}] $xn1 $xn2 0.2

    # TOP strip over the units, VSS plates and the centre substrate tie
    set dir [expr {$exit eq "right" ? 1 : -1}]
    set xc [expr {$x0 + $bank_w / 2}]
    set xg [expr {$xc - $dir * ($bank_w - $pitch) / 2}]
    set first [expr {$xc - $dir * ($bank_w / 2 - 1.5 * $pitch)}]
    set last [expr {$xc + $dir * ($bank_w / 2 - 1.5 * $pitch)}]
    rect m6 [expr {$first - $dir * $strip}] [expr {-$yc - $strip}] [expr {$last + $dir * $strip}] [expr {$yc + $strip}]
    foreach s {1 -1} {
        rect m5 [expr {$x0 + $pitch / 2 - $half}] [my $s [expr {$yb - $half}]] [expr {$x0 + $bank_w - $pitch / 2 + $half}] [my $s [expr {$yb + $half}]]
    }
    ptap [expr {$x0 + 0.3}] -0.15 [expr {$x0 + $bank_w - 0.3}] 0.15

    # the VSS plates reach the spine's VSS line beyond the far end, so no VSS line runs under the TOP strip
    set xs [expr {$xg - $dir * ($pitch / 2 + 3.0)}]
    foreach s {1 -1} {
        hwire m5 [my $s $yb] $xg $xs 1.0
        cut via4 $xs [my $s $yb] 0.4
    }

    # TOP leaves on TopMetal2 from over the last unit column, above the exit dummy
    cut via6 $last 0 1.9
    return $last
}

# Spine of a bank: vertical Metal4 lines of VSS, B and S at x, dropped onto the bank's channels
proc spine {x dir} {
    global spine_x reach
    set nets {VSS B0 B1 B2 B3 B4 S0 S1 S2 S3 S4}
    set i 0
    foreach net $nets {
        set xs [expr {$x + $dir * 0.6 * $i}]
        if {![info exists spine_x($net)] || $xs ni $spine_x($net)} {lappend spine_x($net) $xs}
        foreach side {bA bB sA sB} {
            if {[info exists reach($side,$net)]} {drop $side $net $xs}
        }
        incr i
    }
    stack $x 0 1 4
    hwire m1 0 $x [expr {$x - $dir * 3.6}] 0.3
}

# FLOORPLAN
# The three banks are stacked left of the Miller cells, bank 2 at the top, bank 3 in the middle and bank 1 at
# the bottom, and every TOP leaves at its bank's right end. With the stages stacked 1, 2 and 3 from the bottom,
# each ring line then runs about 35 um from its bank to the two rows that it joins, so P3 is drawn like P1 and
# P2. The ring lines run left of the cells and the supplies right of them.
set cell_pitch 15.1
set cell_w 29.0
set bank_x 0.0
set bank_pitch [expr {ceil($bank_h + 0.5)}]
array set bank_y [list 1 [expr {-$bank_pitch}] 2 $bank_pitch 3 0.0]
set left_lines {P3 P1 P2}
set right_lines {VREP VDD VSS EN}
set lines_x [expr {$bank_x + $bank_w + $pitch / 2 + 3.0}]
proc left_x {net} {return [expr {$::lines_x + 2.0 * [lsearch -exact $::left_lines $net]}]}
set cells_x [expr {[left_x [lindex $left_lines end]] + 2.0}]
proc right_x {net} {return [expr {$::cells_x + $::cell_w + 2.0 * [lsearch -exact $::right_lines $net]}]}
proc line_x {net} {
    if {[lsearch -exact $::left_lines $net] >= 0} {return [left_x $net]}
    return [right_x $net]
}

# MILLER CELLS
# A stage's row: the auxiliary NMOS, the main NMOS and the enable foot, the dummy-load inverters on stages 1 and 2
# (stage 3 keeps their place empty), then the main PMOS well and the auxiliary PMOS well on VREP. OUT, aux and
# IN take the tracks nearest the row with a free track beside each, so their stubs are the shortest and no other
# track runs at the least space beside them. Every OUT and IN leaves to the left for its ring line.
for {set stage 1} {$stage <= 3} {incr stage} {
    set yr [expr {($stage - 2) * $cell_pitch}]
    set out P$stage
    set in P[expr {$stage == 1 ? 3 : $stage - 1}]
    set load [expr {$stage < 3 ? {da db} : {}}]
    ptap [expr {$cells_x - 1.0}] [expr {$yr - 7.45}] [expr {[line_x VSS] + 0.6}] [expr {$yr - 7.15}]
    stack [line_x VSS] [expr {$yr - 7.3}] 1 4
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
# Each bank is drawn about its own centre line; oy moves everything that rect, place and ptap draw.
foreach k {1 2 3} {
    set ::oy $bank_y($k)
    set xe [bank $bank_x right]
    spine [expr {$bank_x - 3.0}] -1
    draw_tracks
    hwire m7 0 $xe [left_x P$k] 2.0
    cut via6 [left_x P$k] 0 1.9
    cut via5 [left_x P$k] 0 0.62
    cut via4 [left_x P$k] 0 0.4
    set ::oy 0.0
    line_touch P$k $bank_y($k)
}
set banks_bottom [expr {$bank_y(1) - $s_track - 2.0}]

# TRIM BIAS
# One row above bank 2. Each bit's pull-down and transmission gate are 2^k fingers of the LSB's device.
set row_y [expr {$bank_pitch + $bank_h / 2 + 9.0}]
set bits {0 1 2 3 4}
set up {VSS VDD mid}
set down {}
foreach bit $bits {lappend up S$bit; lappend down B$bit}
foreach bit $bits {lappend up bn$bit; lappend down bn$bit}
channels up [expr {$row_y + 1.8}] 0.6 $up down [expr {$row_y - 1.8}] -0.6 $down
set tie_y [expr {$row_y - 1.8 - 0.6 * 10 - 0.4}]
ptap [expr {$bank_x - 10.0}] [expr {$tie_y - 0.15}] [expr {[line_x VSS] + 0.6}] [expr {$tie_y + 0.15}]
stack [line_x VSS] $tie_y 1 4
line_touch VSS $tie_y

set items {}
foreach bit $bits {
    set count [expr {1 << $bit}]
    lappend items [list nmos $inv_n [list bn$bit B$bit VSS]] [list nmos [fingers $count] [list S$bit B$bit VSS]] \
        [list nmos [fingers $count] [list mid bn$bit S$bit]]
}
set x [row [expr {$bank_x + 5.0}] $row_y $items]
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
    set items [list [list pmos $inv_p [list bn$bit B$bit VDD]] [list pmos [fingers [expr {1 << $bit}]] [list mid B$bit S$bit]]]
    set x [row [expr {$x + 0.8}] $row_y $items]
}
rect nwell $well [expr {$row_y - 1.6}] [expr {$x + 0.8}] [expr {$row_y + 1.6}]
set row_end $x
puts "BIAS ROW END $row_end"
foreach bit $bits {
    set x [expr {$bank_x + 0.5 + 0.8 * $bit}]
    drop up bn$bit $x
    drop down bn$bit $x
    vwire m4 $x [track_y down bn$bit] [track_y up bn$bit]
}

# Mid-supply capacitor, right of bank 2 and above the Miller cells
set cmid [device cap_cmim [list w $cmid_side l $cmid_side]]
set cx [expr {$cells_x + $cmid_side / 2 + 4.0}]
set cy [expr {$tie_y - 2.0 - $cmid_side / 2 - 1.0}]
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
        vwire m4 $xs $banks_bottom [track_y $side $net]
    }
}
foreach net {VSS VDD} {
    drop up $net [line_x $net]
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
