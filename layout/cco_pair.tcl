# device sizes of xschem/cco_pair.sch: total width and length in um, fingers
set size {
    tail    {w 90 l 3   nf 18}
    cascode {w 80 l 0.5 nf 10}
    input   {w 20 l 0.5 nf 4}
    sink    {w 48 l 8   nf 8}
    ring_p  {w 16 l 0.3 nf 2}
    ring_n  {w 8  l 0.3 nf 2}
    degeneration {w 4 l 16}
}

set stages 5
set bus_pitch 0.8
set shield_gap 0.4
set ring_pitch 3.0
set tap_width 1.0
set out build/layout

proc snap {x} {
    return [expr {round($x * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {cut x y} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y cuts} {
    foreach cut $cuts {
        via $cut $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# tap band of diffusion, contacts and metal1
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
    rect m1 [expr {min($x1, $x2) + 0.02}] [expr {min($y1, $y2) + 0.02}] \
        [expr {max($x1, $x2) - 0.02}] [expr {max($y1, $y2) - 0.02}]
}

proc tap_ring {diffusion contact x1 y1 x2 y2 width} {
    tap $diffusion $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $diffusion $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap $diffusion $contact $x1 $y1 [expr {$x1 + $width}] $y2
    tap $diffusion $contact [expr {$x2 - $width}] $y1 $x2 $y2
}

# generated device cell and the places of its terminals
proc device {type w l nf gate} {
    set topc [expr {$gate eq "top"}]
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf \
        topc $topc botc [expr {!$topc}] viagate 0 doports 1 conn_gates [expr {$nf > 1}]]]
    set cell [magic::gencell_makecell sg13g2::$type {*}$params]
    load $cell
    select top cell
    set bbox [box values]
    findlabel [expr {$nf > 1 ? "D0" : "D"}]
    set drain [box values]
    set x [lindex $drain 0]
    box values [expr {$x - 0.01}] [lindex $bbox 1] [expr {$x + 0.01}] [lindex $bbox 3]
    select clear
    select area m2
    set strip [select bbox]
    findlabel [expr {$nf > 1 ? "S1" : "S"}]
    set source [box values]
    findlabel G
    set gate_y [lindex [box values] 1]
    load cco_pair
    return [dict create cell $cell bottom [lindex $bbox 1] top [lindex $bbox 3] \
        left [lindex $bbox 0] right [lindex $bbox 2] \
        dx [lindex $drain 0] sx [lindex $source 0] y [lindex $drain 1] gy $gate_y \
        strip_bottom [lindex $strip 1] strip_top [lindex $strip 3]]
}

# place a cell with its origin at x y
proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

# common-centroid order: from the centre outwards A B B A A B B A ..., mirrored
proc centroid {n} {
    if {$n % 2} {
        error "common-centroid rows need an even finger count, got $n"
    }
    set half {}
    for {set k 0} {$k < $n} {incr k} {
        lappend half [expr {(($k + 1) / 2) % 2 ? "B" : "A"}]
    }
    return [concat D [lreverse $half] $half D]
}

# side of a net: -1 for side P, 1 for side N, 0 for a supply
proc side {net} {
    if {$net in {vdd vss}} {
        return 0
    }
    return [expr {[string index $net end] eq "p" ? -1 : 1}]
}

# whether the source of one unit and the drain of the next belong to opposite sides
proc facing {nets left right} {
    set source [lindex [dict get $nets $left] 1]
    set drain [lindex [dict get $nets $right] 0]
    return [expr {[side $source] * [side $drain] < 0}]
}

# unit places along a row, centred, with a wider gap where side P meets side N
proc positions {unit order nets} {
    global shield_gap
    set pitch [expr {[dict get $unit sx] - [dict get $unit dx] + 0.7}]
    set x 0.0
    set xs [list $x]
    foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
        set x [expr {$x + $pitch}]
        if {[facing $nets $left $right]} {
            set x [expr {$x + $shield_gap}]
        }
        lappend xs $x
    }
    return [lmap x $xs {expr {$x - [lindex $xs end] / 2.0}}]
}

# one row of single-finger units whose top edge is at ytop, dummies shorted to their supply
proc row {unit order nets ytop} {
    set y [expr {$ytop - [dict get $unit top]}]
    set diffusion_y [expr {$y + [dict get $unit y]}]
    set gate_y [expr {$y + [dict get $unit gy]}]
    set strip_bottom [expr {$y + [dict get $unit strip_bottom]}]
    set strip_top [expr {$y + [dict get $unit strip_top]}]
    set supply [lindex [dict get $nets D] 0]
    set terminals {}
    set centres [positions $unit $order $nets]
    set previous {}
    foreach letter $order x $centres {
        place [dict get $unit cell] $x $y
        lassign [dict get $nets $letter] drain source
        set drain_x [expr {$x + [dict get $unit dx]}]
        set source_x [expr {$x + [dict get $unit sx]}]
        lappend terminals [list $drain $drain_x] [list $source $source_x]
        if {$letter eq "D"} {
            rect m1 [expr {$drain_x - 0.15}] $diffusion_y [expr {$source_x + 0.15}] [expr {$gate_y + ($gate_y > $diffusion_y ? 0.08 : -0.08)}]
        }

        # supply shield on metal1 and metal2 between the terminals of the two sides
        # its metal1 ends 0.04 um inside the strip, as the device's own does, to keep clear of the gate strap
        if {$previous ne "" && [facing $nets $previous $letter]} {
            set shield_x [expr {($previous_x + $drain_x) / 2.0}]
            rect m1 [expr {$shield_x - 0.08}] [expr {$strip_bottom + 0.04}] [expr {$shield_x + 0.08}] [expr {$strip_top - 0.04}]
            rect m2 [expr {$shield_x - 0.1}] $strip_bottom [expr {$shield_x + 0.1}] $strip_top
            via via1 $shield_x $diffusion_y
            lappend terminals [list $supply $shield_x]
        }
        set previous $letter
        set previous_x $source_x
    }
    return [dict create terminals $terminals centres $centres y $diffusion_y gate $gate_y \
        bottom [expr {$y + [dict get $unit bottom]}] half [row_half $unit $order $nets]]
}

proc row_half {unit order nets} {
    return [expr {[lindex [positions $unit $order $nets] end] + [dict get $unit right]}]
}

# gate strap along a row, between the dummies
proc gate_strap {row name} {
    set x1 [lindex [dict get $row centres] 1]
    set x2 [lindex [dict get $row centres] end-1]
    set y [dict get $row gate]
    pin $name m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# metal3 buses from ystart downwards (dir -1) or upwards (dir 1), reached by the row's bars
proc channel {row buses ystart dir} {
    global bus_pitch bus_left bus_right
    set ys {}
    set reach {}
    set index 0
    foreach net $buses {
        dict set ys $net [expr {$ystart + $dir * ($index + 0.5) * $bus_pitch}]
        incr index
    }
    foreach terminal [dict get $row terminals] {
        lassign $terminal net x
        set y [dict get $ys $net]
        rect m2 [expr {$x - 0.1}] [dict get $row y] [expr {$x + 0.1}] $y
        via via2 $x $y
        dict lappend reach $net $x
    }

    # a bus of one side ends at its last bar, clear of the other side's link and strap
    foreach net $buses {
        set y [dict get $ys $net]
        set left $bus_left
        set right $bus_right
        switch -- [side $net] {
            -1 {set right [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.2}]}
            1 {set left [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.2}]}
        }
        rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
    dict set ys end [expr {$ystart + $dir * [llength $buses] * $bus_pitch}]
    return $ys
}

# vertical metal2 link between two buses of one net
proc link {x y1 y2} {
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via via2 $x $y1
    via via2 $x $y2
}

# metal4 strap with vias to the buses at ys
proc strap {name x y1 y2 ys} {
    rect m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    foreach y $ys {
        via via3 $x $y
    }
    set y [expr {($y1 + $y2) / 2.0}]
    pin $name m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# metal4 from y1 down or up to a bus at y2
proc strap_only {x y1 y2} {
    via via3 $x $y1
    via via3 $x $y2
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# five-stage ring below ytop, stage 1 at x0 and later stages towards dir
proc ring {side x0 dir ytop node_y} {
    global stages ring_pitch pmos nmos tap_width
    set yp [expr {$ytop - [dict get $pmos top]}]
    set gate_p [expr {$yp + [dict get $pmos gy]}]
    set gate_n [expr {$gate_p - 2.1}]
    set yn [expr {$gate_n - [dict get $nmos gy]}]
    set track1 [expr {$gate_p - 0.7}]
    set track2 [expr {$gate_p - 1.4}]
    set dp [expr {-[dict get $pmos dx]}]
    if {abs($dp + [dict get $nmos dx]) > 0.001} {
        error "ring devices need equal finger pitch"
    }
    set diff_p [expr {$yp + [dict get $pmos y]}]
    set diff_n [expr {$yn + [dict get $nmos y]}]
    set vss_y [expr {$yn + [dict get $nmos bottom] - 0.3 - $tap_width / 2.0}]
    for {set k 1} {$k <= $stages} {incr k} {
        set x [expr {$x0 + $dir * ($k - 1) * $ring_pitch}]
        place [dict get $pmos cell] $x $yp
        place [dict get $nmos cell] $x $yn

        # output on both drains of both devices
        foreach drain_x [list [expr {$x - $dp}] [expr {$x + $dp}]] {
            rect m2 [expr {$drain_x - 0.1}] $diff_p [expr {$drain_x + 0.1}] $diff_n
            via via2 $drain_x $diff_p
        }
        rect m3 [expr {$x - $dp}] [expr {$diff_p - 0.2}] [expr {$x + $dp}] [expr {$diff_p + 0.2}]

        # sources to the ring node and to vss
        rect m2 [expr {$x - 0.1}] $diff_p [expr {$x + 0.1}] $node_y
        via via2 $x $node_y
        rect m2 [expr {$x - 0.1}] $diff_n [expr {$x + 0.1}] $vss_y
        via via2 $x $vss_y

        # joined gates, reached from the previous stage
        rect m1 [expr {$x - 0.15}] $gate_n [expr {$x + 0.15}] $gate_p
        stack $x [expr {$k == 1 ? $track2 : $track1}] {via1 via2}
        set out_x [expr {$x + $dir * $dp}]
        if {$k < $stages} {
            via via2 $out_x $track1
            rect m3 $out_x [expr {$track1 - 0.2}] [expr {$x + $dir * $ring_pitch}] [expr {$track1 + 0.2}]
        } else {
            via via2 $out_x $track2
        }
    }

    # closing track, the tap
    pin out$side m3 $x0 [expr {$track2 - 0.2}] $out_x [expr {$track2 + 0.2}]

    # well of the ring, tied to its node
    set far [expr {$x0 + $dir * ($stages - 1) * $ring_pitch}]
    set xl [expr {min($x0, $far) - $ring_pitch / 2.0}]
    set xr [expr {max($x0, $far) + $ring_pitch / 2.0}]
    set half_tap [expr {$tap_width / 2.0}]
    rect nwell $xl [expr {$yp + [dict get $pmos bottom]}] $xr [expr {$node_y + $half_tap + 0.4}]
    tap nsd nsc [expr {$xl + 0.4}] [expr {$node_y - $half_tap}] [expr {$xr - 0.4}] [expr {$node_y + $half_tap}]
    for {set k 1} {$k < $stages} {incr k} {
        stack [expr {$x0 + $dir * ($k - 0.5) * $ring_pitch}] $node_y {via1 via2}
    }
    return [dict create vss $vss_y left $xl right $xr]
}

cellname create cco_pair
load cco_pair

array set nets {
    tail {A {tp sp} B {tn sn} D {vdd vdd}}
    cascode {A {ringp tp} B {ringn tn} D {vdd vdd}}
    input {A {ringp inp} B {ringn inn} D {vss vss}}
    sink {A {inp vss} B {inn vss} D {vss vss}}
}
foreach {name type gate} {tail sg13_lv_pmos top cascode sg13_lv_pmos bottom
        input sg13_lv_nmos top sink sg13_lv_nmos bottom} {
    dict with size $name {
        set unit($name) [device $type [expr {double($w) / $nf}] $l 1 $gate]
        set order($name) [centroid $nf]
    }
}
dict with size ring_p {set pmos [device sg13_lv_pmos [expr {double($w) / $nf}] $l $nf bottom]}
dict with size ring_n {set nmos [device sg13_lv_nmos [expr {double($w) / $nf}] $l $nf top]}

# columns of links, guard rings, straps and bus ends
set half 0
foreach name {tail cascode input sink} {
    set half [expr {max($half, [row_half $unit($name) $order($name) $nets($name)])}]
}
set link_x [expr {$half + 0.8}]
set guard_in [expr {$half + 1.6}]
set guard_out [expr {$guard_in + $tap_width}]
set supply_x [expr {$guard_in + $tap_width / 2.0}]
set node_x [expr {$supply_x + 1.8}]
set bus_right [expr {$node_x + 0.6}]
set bus_left [expr {-$bus_right}]

# pmos block: tails over cascodes in an n-well tied to vdd
set top 0.0
set tails [row $unit(tail) $order(tail) $nets(tail) [expr {$top - $tap_width - 0.6}]]
gate_strap $tails vbp

# each channel keeps side P and side N apart across a supply track, and side N next to side N where two meet
set buses {sp tp vdd tn sn}
set bus_a [channel $tails $buses [expr {[dict get $tails bottom] - 0.3}] -1]
set y [expr {[dict get $bus_a end] - 0.4}]
set buses {ringp tp vdd tn ringn}
set cascode_top [expr {$y - [llength $buses] * $bus_pitch - 0.3}]
set cascodes [row $unit(cascode) $order(cascode) $nets(cascode) $cascode_top]
gate_strap $cascodes vbc
set bus_b [channel $cascodes $buses [expr {$cascode_top + 0.3}] 1]
link [expr {-$link_x}] [dict get $bus_a tp] [dict get $bus_b tp]
link $link_x [dict get $bus_a tn] [dict get $bus_b tn]

# degeneration resistors above the n-well, vdd end down to the guard ring
dict with size degeneration {
    set params [dict merge [sg13g2::rppd_defaults] [list w $w l $l guard 0 bar 0 doports 1]]
}
set resistor [magic::gencell_makecell sg13g2::rppd {*}$params]
load $resistor
select top cell
lassign [box values] - res_bottom - res_top
findlabel R1
set head [expr {[lindex [box values] 1] - $res_top}]
load cco_pair
set res_y [expr {$top + 1.6 - $res_bottom}]
set res_x [expr {[dict get $size degeneration w] / 2.0 + 0.6}]
foreach {net x} [list sp -$res_x sn $res_x] {
    place $resistor $x $res_y
    rect m1 [expr {$x - 0.45}] [expr {$res_y - $res_top - $head}] [expr {$x + 0.45}] [expr {$top - $tap_width / 2.0}]
    set y [expr {$res_y + $res_top + $head}]
    via via2 $x $y
    strap_only $x $y [dict get $bus_a $net]
}

set pmos_bottom [expr {[dict get $cascodes bottom] - 0.6 - $tap_width}]
tap_ring nsd nsc -$guard_out $pmos_bottom $guard_out $top $tap_width
rect nwell [expr {-$guard_out - 0.4}] [expr {$pmos_bottom - 0.4}] [expr {$guard_out + 0.4}] [expr {$top + 0.4}]

# nmos block: input cascodes over sinks
set nmos_top [expr {$pmos_bottom - 1.6}]
set inputs [row $unit(input) $order(input) $nets(input) [expr {$nmos_top - $tap_width - 0.6}]]
gate_strap $inputs vbs
set bus_c [channel $inputs {ringp inp vss inn ringn} [expr {[dict get $inputs bottom] - 0.3}] -1]
set y [expr {[dict get $bus_c end] - 0.4}]
set buses {inp vss inn}
set sink_top [expr {$y - [llength $buses] * $bus_pitch - 0.3}]
set sinks [row $unit(sink) $order(sink) $nets(sink) $sink_top]
gate_strap $sinks vbn
set bus_d [channel $sinks $buses [expr {$sink_top + 0.3}] 1]
link [expr {-$link_x}] [dict get $bus_c inp] [dict get $bus_d inp]
link $link_x [dict get $bus_c inn] [dict get $bus_d inn]
foreach net {inp inn} {
    set y [dict get $bus_c $net]
    pin $net m3 -1 [expr {$y - 0.2}] 1 [expr {$y + 0.2}]
}

# rings mirrored about the centre line, stage 1 outermost
set node_y [expr {[dict get $sinks bottom] - 1.2}]
set ring_x [expr {$half - 1.5}]
set ring_top [expr {$node_y - $tap_width / 2.0 - 1.0}]
set ring_p [ring p [expr {-$ring_x}] 1 $ring_top $node_y]
set ring_n [ring n $ring_x -1 $ring_top $node_y]
rect m3 $bus_left [expr {$node_y - 0.2}] [dict get $ring_p right] [expr {$node_y + 0.2}]
rect m3 [dict get $ring_n left] [expr {$node_y - 0.2}] $bus_right [expr {$node_y + 0.2}]
set vss_y [dict get $ring_p vss]
set bottom [expr {$vss_y - $tap_width / 2.0}]
tap_ring psd psc -$guard_out $bottom $guard_out $nmos_top $tap_width
rect m3 $bus_left [expr {$vss_y - 0.2}] $bus_right [expr {$vss_y + 0.2}]
foreach x [list 0 [expr {-$half / 2.0}] [expr {$half / 2.0}]] {
    stack $x $vss_y {via1 via2}
}

# supply and ring-node straps on metal4
foreach x [list -$supply_x $supply_x] {
    set ys [list [dict get $tails y] [dict get $cascodes y]]
    foreach y $ys {
        stack $x $y {via1 via2}
    }
    strap vdd $x $pmos_bottom $top [concat $ys [dict get $bus_a vdd] [dict get $bus_b vdd]]
    set ys [list [dict get $inputs y] [dict get $sinks y]]
    foreach y $ys {
        stack $x $y {via1 via2}
    }
    strap vss $x $bottom $nmos_top [concat $ys [dict get $bus_c vss] [dict get $bus_d vss] $vss_y]
}
strap ringp -$node_x $node_y [dict get $bus_b ringp] \
    [list [dict get $bus_b ringp] [dict get $bus_c ringp] $node_y]
strap ringn $node_x $node_y [dict get $bus_b ringn] \
    [list [dict get $bus_b ringn] [dict get $bus_c ringn] $node_y]

select top cell
file mkdir $out
gds write $out/cco_pair.gds
quit -noprompt
