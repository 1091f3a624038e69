set cell sample_hold
set pitch 20.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_port {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# device cells
array set made {}
proc device {type params} {
    global made
    set key "$type $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$type {*}$params]
    }
    return $made($key)
}

# place a device so that its guard ring centre line meets yring on the side given
array set pins {}
proc place {name type params x side yring} {
    global cell pins
    set master [device $type $params]
    load $master
    select top cell
    lassign [property FIXED_BBOX] rx1 ry1 rx2 ry2
    foreach pin {D S G} {
        findlabel $pin
        set at($pin) [lrange [box values] 0 1]
    }
    load $cell
    set y [expr {$side eq "bottom" ? $yring - $ry1 : $yring - $ry2}]
    box values 0 0 0 0
    getcell $master child 0 0 parent ${x}um ${y}um
    identify $name
    foreach pin {D S G} {
        lassign $at($pin) px py
        set pins($name.$pin) [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    set pins($name.ring) [list [expr {$x + $rx1}] [expr {$y + $ry1}] [expr {$x + $rx2}] [expr {$y + $ry2}]]
}

# drain or source, Metal2 jog sideways to a Metal3 column
proc jog {pin dx} {
    global pins
    lassign $pins($pin) x y
    set xs [expr {$x + $dx}]
    if {$dx < 0} {
        rect m2 [expr {$xs - 0.15}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    } else {
        rect m2 $x [expr {$y - 0.13}] [expr {$xs + 0.15}] [expr {$y + 0.13}]
    }
    via via2 $xs $y
    return [list $xs $y]
}

# gate pad, grown along its column to meet the Metal2 minimum area
proc gate {pin dir} {
    global pins
    lassign $pins($pin) x y
    if {$dir > 0} {
        rect m2 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.5}]
    } else {
        rect m2 [expr {$x - 0.115}] [expr {$y - 0.5}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
    via via2 $x $y
    return [list $x $y]
}

# source tied to its own guard ring on Metal1
proc bridge {name} {
    global pins
    lassign $pins($name.S) x y
    lassign $pins($name.ring) rx1 ry1 rx2 ry2
    rect m1 $x [expr {$y - 0.1}] $rx2 [expr {$y + 0.1}]
}

# narrow drain, Metal1 grown away from the gate contact to meet its minimum area
proc widen {pin dir} {
    global pins
    lassign $pins($pin) x y
    rect m1 [expr {$x - 0.15}] [expr {min($y, $y + 0.45 * $dir)}] [expr {$x + 0.15}] [expr {max($y, $y + 0.45 * $dir)}]
}

# Metal3 column from a terminal to a Metal2 track
array set tracks {}
proc column {from net ytrack} {
    global tracks
    lassign $from x y
    if {$ytrack > $y} {
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$ytrack + 0.15}]
    } else {
        rect m3 [expr {$x - 0.15}] [expr {$ytrack - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    via via2 $x $ytrack
    lappend tracks($net) $x $ytrack
}

load $cell

# capacitor array, C1 (A) and C2 (B) in a common-centroid core inside a ring of dummies
set unit [device cap_cmim {w 18.2 l 18.2 doports 0}]
set core {{A B B A} {B A A B}}
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set kind D
        if {$j >= 1 && $j <= 2 && $i >= 1 && $i <= 4} {
            set kind [lindex $core [expr {$j - 1}] [expr {$i - 1}]]
        }
        set kinds($i,$j) $kind
        box values 0 0 0 0
        getcell $unit child 0 0 parent [expr {$i * $pitch}]um [expr {$j * $pitch}]um
    }
}

# TopMetal1 straps join every top plate
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$i < 5} { rect m6 [expr {$x + 8.9}] [expr {$y - 3}] [expr {$x + $pitch - 8.9}] [expr {$y + 3}] }
        if {$j < 3} { rect m6 [expr {$x - 3}] [expr {$y + 8.9}] [expr {$x + 3}] [expr {$y + $pitch - 8.9}] }
    }
}

# dummy bottom plates merged into one ring, with a strip on the left for the vss vias
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$i < 5 && $kinds($i,$j) eq "D" && $kinds([expr {$i + 1}],$j) eq "D"} {
            rect m5 [expr {$x + 9.7}] [expr {$y - 9.7}] [expr {$x + 10.3}] [expr {$y + 9.7}]
        }
        if {$j < 3 && $kinds($i,$j) eq "D" && $kinds($i,[expr {$j + 1}]) eq "D"} {
            rect m5 [expr {$x - 9.7}] [expr {$y + 9.7}] [expr {$x + 9.7}] [expr {$y + 10.3}]
        }
    }
}
rect m5 -13.7 -9.7 -9.7 69.7
for {set j 0} {$j < 4} {incr j} {
    set y [expr {$j * $pitch}]
    rect m6 -13.7 [expr {$y - 3}] -8.9 [expr {$y + 3}]
    rect via5 -13.2 [expr {$y - 2.4}] -10.5 [expr {$y + 2.4}]
}

# every core unit leaves through the dummy row beside it, so first and hold never run
# under each other's plates (first on Metal4, hold on Metal3)
set exit(1) {10.5 11.5 4.0 0.0}
set exit(2) {48.5 49.5 56.0 60.0}
for {set j 1} {$j <= 2} {incr j} {
    lassign $exit($j) y1 y2 y_first y_hold
    for {set i 1} {$i <= 4} {incr i} {
        set x [expr {$i * $pitch}]
        rect via4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        if {$kinds($i,$j) eq "A"} {
            set y $y_first
            set layer m4
        } else {
            set y $y_hold
            set layer m3
            rect via3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        }
        rect $layer [expr {$x - 0.5}] [expr {min($y1, $y - 0.5)}] [expr {$x + 0.5}] [expr {max($y2, $y + 0.5)}]
    }
    rect m4 -16.5 [expr {$y_first - 0.5}] [expr {4 * $pitch + 0.5}] [expr {$y_first + 0.5}]
    rect m3 -18.5 [expr {$y_hold - 0.5}] [expr {4 * $pitch + 0.5}] [expr {$y_hold + 0.5}]
}

# spines joining the two rows
rect m4 -16.5 3.5 -15.5 56.5
rect m3 -18.5 -0.5 -17.5 60.5

# vss stack from the strip down to Metal1
rect m1 -13.2 -8.5 -10.2 -5.5
foreach layer {via1 via2 via3 via4} { rect $layer -13.2 -8.5 -10.2 -5.5 }

# the kit's rings sit too close to the gate ends for the implant rules and its gate
# contacts too close to narrow drains for Metal1 spacing, so both are moved out
set spaced {guard 1 gate_to_polycont 0.4 set_y_to_guard 0.7}
set hvn_switch [concat $spaced {w 0.3 l 0.45 topc 1 botc 0}]
set hvn_driver [concat $spaced {w 2 l 0.45 topc 0 botc 1 viasrc 0}]
set hvp_load [concat $spaced {w 0.3 l 2 topc 0 botc 1 viasrc 0}]
set lv_inverter [concat $spaced {w 0.3 l 0.5 topc 1 botc 0 viasrc 0}]

# rows of hv nmos, hv pmos and lv inverters
foreach name {xd1a xd1b xd2a xd2b xs1 xs2} k {0 1 2 3 4 5} {
    set x [expr {-50 + 5.5 * $k}]
    if {[string match xs* $name]} {
        place $name sg13_hv_nmos $hvn_switch $x bottom 14.0
    } else {
        place $name sg13_hv_nmos $hvn_driver $x bottom 14.0
    }
}
foreach name {xp1a xp1b xp2a xp2b} k {0 1 2 3} {
    place $name sg13_hv_pmos $hvp_load [expr {-47.7 + 5.5 * $k}] top 24.94
}
foreach name {xi1p xi2p} k {0 1} {
    place $name sg13_lv_pmos $lv_inverter [expr {-46.5 + 5.5 * $k}] top 8.74
}
foreach name {xi1n xi2n} k {2 3} {
    place $name sg13_lv_nmos $lv_inverter [expr {-46.5 + 5.5 * $k}] bottom 7.26
}

# hv pmos wells merged along their row
lassign $pins(xp1a.ring) x1 y1
lassign $pins(xp2b.ring) - - x2 y2
rect nwell [expr {$x1 - 0.77}] [expr {$y1 - 0.77}] [expr {$x2 + 0.77}] [expr {$y2 + 0.77}]

# rails along the guard rings
rect m1 -50.925 13.85 -18.2 14.15
rect m1 -49.4 24.79 -29.5 25.09
rect m1 -47.45 8.59 -40.05 8.89
rect m1 -36.45 7.11 -18.2 7.41
rect m1 -18.8 -8.5 -18.2 14.15
rect m1 -18.8 -8.5 -13.2 -7.9

foreach name {xd1a xd1b xd2a xd2b xp1a xp1b xp2a xp2b xi1p xi2p xi1n xi2n} {
    bridge $name
}
foreach pin {xs1.D xs1.S xs2.D xs2.S xi1p.D xi2p.D xi1n.D xi2n.D} {
    widen $pin -1
}
foreach pin {xp1a.D xp1b.D xp2a.D xp2b.D} {
    widen $pin 1
}

# level shifter gates, channel between the pmos loads and the drivers
set y_gate(gate1) 18.8
set y_gate(gate1n) 19.6
set y_gate(gate2) 20.4
set y_gate(gate2n) 21.2
foreach {name net} {xd1a gate1n xd1b gate1 xd2a gate2n xd2b gate2} {
    column [jog $name.D -1.6] $net $y_gate($net)
}
foreach {name drain gatenet} {xp1a gate1n gate1 xp1b gate1 gate1n xp2a gate2n gate2 xp2b gate2 gate2n} {
    column [jog $name.D -2.3] $drain $y_gate($drain)
    column [gate $name.G -1] $gatenet $y_gate($gatenet)
}
column [gate xs1.G 1] gate1 $y_gate(gate1)
column [gate xs2.G 1] gate2 $y_gate(gate2)

# inputs and their inverted copies, channel between the drivers and the inverters
set y_in(sample1) 9.9
set y_in(sample1n) 10.7
set y_in(sample2) 11.5
set y_in(sample2n) 12.3
foreach {name net} {xd1a sample1 xd1b sample1n xd2a sample2 xd2b sample2n} {
    column [gate $name.G -1] $net $y_in($net)
}
foreach {name input} {xi1p sample1 xi1n sample1 xi2p sample2 xi2n sample2} {
    column [jog $name.D -1.6] ${input}n $y_in(${input}n)
    column [gate $name.G 1] $input $y_in($input)
}

foreach net [array names tracks] {
    set xs {}
    foreach {x y} $tracks($net) { lappend xs $x }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# switch terminals, in and first up past the loads and hold across to its spine
lassign [jog xs1.D -1.6] x_in y_switch
lassign [jog xs1.S 1.6] x_first1
lassign [jog xs2.D -1.6] x_first2
lassign [jog xs2.S 1.6] x_hold
foreach x [list $x_in $x_first1 $x_first2] {
    rect m3 [expr {$x - 0.15}] [expr {$y_switch - 0.15}] [expr {$x + 0.15}] 36.15
}
foreach x [list $x_first1 $x_first2] {
    via via3 $x 36.0
}
rect m4 [expr {$x_first1 - 0.2}] 35.5 -15.5 36.5
rect m3 [expr {$x_hold - 0.15}] [expr {$y_switch - 0.15}] [expr {$x_hold + 0.15}] 30.8
rect m3 [expr {$x_hold - 0.15}] 29.2 -17.5 30.8

# ports in the order of the schematic
label_port in m3 $x_in 36.0 1
label_port hold m3 -18.0 30.0 2
label_port sample1 m2 -49.9 $y_in(sample1) 3
label_port sample2 m2 -40.9 $y_in(sample2) 4
label_port vhigh m1 -40.0 24.94 5
label_port vdd m1 -44.0 8.74 6
label_port vss m1 -18.5 10.0 7

select top cell
gds write build/layout/$cell.gds
quit -noprompt
