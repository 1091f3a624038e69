drc off
units microns
load enable_comparator
box values 0 0 0 0

proc device_cell {type params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$params viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

# a label's centre inside a device cell
proc pin {def label} {
    load $def
    box values 0 0 0 0
    findlabel $label
    lassign [box values] x0 y0 x1 y1
    load enable_comparator
    box values 0 0 0 0
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# every edge on the 5 nm grid, or the kit's via procs see 0.195 um
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc setbox {x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    rect $layer [expr {$x0 - $h}] [expr {$y - $h}] [expr {$x1 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer [expr {$x - $h}] [expr {$y0 - $h}] [expr {$x + $h}] [expr {$y1 + $h}]
}

proc via1 {x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via1_draw vert
    units microns
}

proc via2 {x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via2_draw
    units microns
}

# m1 stub from a contact to an m2 bus, kept inside the contact's own metal at the near end
proc drop {x y ybus} {
    if {$ybus > $y} {set y [expr {$y + 0.07}]} else {set y [expr {$y - 0.07}]}
    vwire m1 $x $y $ybus
    via1 $x $ybus
}

proc strap {x y ybus} {
    if {$ybus > $y} {set y [expr {$y + 0.07}]} else {set y [expr {$y - 0.07}]}
    vwire m1 $x $y $ybus
}

# substrate or well tie along a box of contact, with m1 over it
proc tap {kind x0 y0 x1 y1} {
    rect ${kind}sc $x0 $y0 $x1 $y1
    rect ${kind}sd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
}

proc port_label {name index layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# devices
set tail_def [device_cell sg13_lv_pmos {w 1 l 4 nf 4 conn_gates 1 topc 1 botc 0}]
set stage_def [device_cell sg13_lv_pmos {w 1 l 4 nf 2 conn_gates 1 topc 1 botc 0}]
set pmos_logic_def [device_cell sg13_lv_pmos {w 0.5 l 0.13 nf 1 topc 1 botc 0}]
set pair_def [device_cell sg13_lv_pmos {w 5 l 1 nf 1 topc 1 botc 0}]
set mirror_def [device_cell sg13_lv_nmos {w 0.5 l 10 nf 1 topc 1 botc 0}]
set sink_def [device_cell sg13_lv_nmos {w 0.3 l 3 nf 1 topc 1 botc 0}]
set nmos_logic_def [device_cell sg13_lv_nmos {w 0.3 l 0.13 nf 1 topc 1 botc 0}]

# rows
set y_bias 20.0
set y_pair 12.3
set y_mirror 6.2
set y_stage 12.3

set x_tail 9.3
set x_stage 23.3
set x_pmos_logic 28.9
set x_pair 9.3
set x_mirror 22.5
set x_sink 24.0
set x_nmos_logic 28.5

# buses, minimum width and wider spacing on the high-impedance nets x and d1
set thin 0.2
set y_pbias [expr {$y_bias + 1.5}]
set y_drain_top [expr {$y_bias - 1.2}]
set y_out_top [expr {$y_bias - 1.8}]
set y_vdd [expr {$y_bias - 2.5}]
set y_inp [expr {$y_pair + 3.5}]
set y_inn [expr {$y_pair + 4.1}]
set y_tail [expr {$y_pair - 3.3}]
set y_x [expr {$y_pair - 4.1}]
set y_d1 [expr {$y_pair - 4.9}]
set y_d1_low [expr {$y_mirror - 1.0}]
set y_x_low [expr {$y_mirror - 1.8}]
set y_vss [expr {$y_mirror - 2.6}]
set y_stage_gate [expr {$y_stage + 1.0}]
set y_o2_low [expr {$y_stage - 1.0}]
set y_out_low [expr {$y_stage - 1.6}]
set y_vss_stage [expr {$y_stage - 2.3}]

set x_o2 30.0
set x_out 31.0
set x_tail_trunk 16.8
set x_x_link 21.2
set x_x_trunk 20.0
set x_d1_trunk 18.5
set x_vss_trunk 27.0

# tail sources and second stage load
place $tail_def xt $x_tail $y_bias
place $stage_def xo $x_stage $y_bias
place $pmos_logic_def xn1 $x_pmos_logic $y_bias

lassign [pin $tail_def D0] dx dy
set tail_pitch [expr {-$dx / 2.0}]
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x_tail + $dx + $k * $tail_pitch}]
    if {$k % 2 == 0} {
        drop $x [expr {$y_bias + $dy}] $y_drain_top
    } else {
        strap $x [expr {$y_bias + $dy}] $y_vdd
    }
}
lassign [pin $tail_def G] gx gy
for {set k 0} {$k < 4} {incr k} {
    drop [expr {$x_tail + $gx + $k * $tail_pitch}] [expr {$y_bias + $gy}] $y_pbias
}

lassign [pin $stage_def D0] dx dy
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$x_stage + $dx + $k * $tail_pitch}]
    if {$k % 2 == 0} {
        drop $x [expr {$y_bias + $dy}] $y_drain_top
    } else {
        strap $x [expr {$y_bias + $dy}] $y_vdd
    }
}
lassign [pin $stage_def G] gx gy
for {set k 0} {$k < 2} {incr k} {
    drop [expr {$x_stage + $gx + $k * $tail_pitch}] [expr {$y_bias + $gy}] $y_pbias
}
set stage_left [expr {$x_stage + $dx}]

lassign [pin $pmos_logic_def D] dx dy
drop [expr {$x_pmos_logic + $dx}] [expr {$y_bias + $dy}] $y_out_top
strap [expr {$x_pmos_logic - $dx}] [expr {$y_bias + $dy}] $y_vdd
lassign [pin $pmos_logic_def G] gx gy
drop [expr {$x_pmos_logic + $gx}] [expr {$y_bias + $gy}] $y_pbias

set tail_left [expr {$x_tail - 2 * $tail_pitch}]
set tail_right [expr {$x_tail + 2 * $tail_pitch}]
hwire m2 $y_pbias [expr {$x_tail - 1.5 * $tail_pitch}] [expr {$x_stage + 0.5 * $tail_pitch}]
hwire m2 $y_drain_top $tail_left $tail_right
hwire m2 $y_drain_top $stage_left $x_o2
hwire m2 $y_pbias $x_pmos_logic $x_o2
hwire m2 $y_out_top [expr {$x_pmos_logic + $dx}] $x_out

# well tie and supply
tap n 0.6 [expr {$y_vdd - 0.08}] 29.2 [expr {$y_vdd + 0.08}]
hwire m2 $y_vdd 0.6 29.2
for {set x 1.0} {$x < 29.0} {set x [expr {$x + 2.0}]} {
    via1 $x $y_vdd
}
rect nwell 0.0 [expr {$y_vdd - 0.55}] 29.8 [expr {$y_bias + 0.715}]

# input pair, A B B A between dummies
set pair_pitch 2.0
set fingers {dummy a b b a dummy}
lassign [pin $pair_def D] dx dy
lassign [pin $pair_def G] gx gy
for {set k 0} {$k < 6} {incr k} {
    set xc [expr {$x_pair + ($k - 2.5) * $pair_pitch}]
    set role [lindex $fingers $k]
    place $pair_def xp$k $xc $y_pair
    set xd [expr {$xc + $dx}]
    set xs [expr {$xc - $dx}]
    set yc [expr {$y_pair + $dy}]
    drop $xs $yc $y_tail
    switch $role {
        a {
            drop $xd $yc $y_d1
            drop [expr {$xc + $gx}] [expr {$y_pair + $gy}] $y_inp
        }
        b {
            drop $xd $yc $y_x
            drop [expr {$xc + $gx}] [expr {$y_pair + $gy}] $y_inn
        }
        dummy {
            drop $xd $yc $y_tail
        }
    }
}
set pair_left [expr {$x_pair - 2.5 * $pair_pitch}]
set pair_right [expr {$x_pair + 2.5 * $pair_pitch}]
set y_dummy_gate [expr {$y_pair + $gy + 0.025}]
foreach {x_tap x_dummy} [list [expr {$pair_left - 1.5}] $pair_left [expr {$pair_right + 1.5}] $pair_right] {
    tap n [expr {$x_tap - 0.08}] [expr {$y_pair - 2.3}] [expr {$x_tap + 0.08}] [expr {$y_pair + 2.1}]
    vwire m1 $x_tap $y_tail $y_dummy_gate
    via1 $x_tap $y_tail
    hwire m1 $y_dummy_gate $x_tap $x_dummy 0.2
}
rect nwell [expr {$pair_left - 2.06}] [expr {$y_pair - 2.905}] [expr {$pair_right + 2.06}] [expr {$y_pair + 2.715}]
hwire m2 $y_inp [expr {$x_pair - 3.5}] [expr {$x_pair + 3.0}]
hwire m2 $y_inn [expr {$x_pair - 1.0}] [expr {$x_pair + 3.5}]
hwire m2 $y_tail [expr {$pair_left - 1.5}] $x_tail_trunk
hwire m2 $y_x [expr {$x_pair - 1.0 + $dx}] $x_x_link $thin
hwire m2 $y_d1 [expr {$x_pair - 3.0 + $dx}] [expr {$x_mirror + 19.5}] $thin

# mirror, A B B A
set mirror_pitch 11.0
set fingers {a b b a}
lassign [pin $mirror_def D] dx dy
lassign [pin $mirror_def G] gx gy
for {set k 0} {$k < 4} {incr k} {
    set xc [expr {$x_mirror + ($k - 1.5) * $mirror_pitch}]
    place $mirror_def xm$k $xc $y_mirror
    set yc [expr {$y_mirror + $dy}]
    # gate strap off centre, so that its via clears the pair's drain vias on the same bus
    drop [expr {$xc + $gx + 3.0}] [expr {$y_mirror + $gy}] $y_d1
    strap [expr {$xc - $dx}] $yc $y_vss
    if {[lindex $fingers $k] eq "a"} {
        drop [expr {$xc + $dx}] $yc $y_d1_low
    } else {
        drop [expr {$xc + $dx}] $yc $y_x_low
    }
}
set mirror_left [expr {$x_mirror - 1.5 * $mirror_pitch + $dx}]
set mirror_right [expr {$x_mirror + 1.5 * $mirror_pitch - $dx}]
hwire m2 $y_d1_low $mirror_left [expr {$x_mirror + 1.5 * $mirror_pitch + $dx}] $thin
hwire m2 $y_x_low [expr {$x_mirror - 0.5 * $mirror_pitch + $dx}] [expr {$x_mirror + 0.5 * $mirror_pitch + $dx}] $thin
tap p 0.0 [expr {$y_vss - 0.08}] [expr {$mirror_right + 1.0}] [expr {$y_vss + 0.08}]
hwire m2 $y_vss 0.0 [expr {$mirror_right + 1.0}]
for {set x 0.4} {$x < $mirror_right + 1.0} {set x [expr {$x + 2.0}]} {
    via1 $x $y_vss
}

# second stage sink and output inverter
place $sink_def xo3 $x_sink $y_stage
place $nmos_logic_def xn2 $x_nmos_logic $y_stage
lassign [pin $sink_def D] dx dy
lassign [pin $sink_def G] gx gy
drop [expr {$x_sink + $dx}] [expr {$y_stage + $dy}] $y_o2_low
strap [expr {$x_sink - $dx}] [expr {$y_stage + $dy}] $y_vss_stage
drop [expr {$x_sink + $gx}] [expr {$y_stage + $gy}] $y_stage_gate
set sink_left [expr {$x_sink + $dx}]
lassign [pin $nmos_logic_def D] dx dy
lassign [pin $nmos_logic_def G] gx gy
drop [expr {$x_nmos_logic + $dx}] [expr {$y_stage + $dy}] $y_out_low
strap [expr {$x_nmos_logic - $dx}] [expr {$y_stage + $dy}] $y_vss_stage
drop [expr {$x_nmos_logic + $gx}] [expr {$y_stage + $gy}] $y_stage_gate
hwire m2 $y_o2_low $sink_left $x_o2
hwire m2 $y_out_low [expr {$x_nmos_logic + $dx}] $x_out
hwire m2 $y_stage_gate $x_x_link $x_sink $thin
hwire m2 $y_stage_gate $x_nmos_logic $x_o2
vwire m2 $x_x_link $y_x $y_stage_gate $thin
tap p 21.8 [expr {$y_vss_stage - 0.08}] 29.3 [expr {$y_vss_stage + 0.08}]
hwire m2 $y_vss_stage 21.8 29.3
for {set x 22.2} {$x < 29.3} {set x [expr {$x + 2.0}]} {
    via1 $x $y_vss_stage
}

# trunks
vwire m3 $x_tail_trunk $y_tail $y_drain_top
via2 $x_tail_trunk $y_tail
via2 $x_tail_trunk $y_drain_top
vwire m3 $x_o2 $y_o2_low $y_pbias
foreach y [list $y_o2_low $y_stage_gate $y_drain_top $y_pbias] {
    via2 $x_o2 $y
}
vwire m3 $x_out $y_out_low $y_out_top
via2 $x_out $y_out_low
via2 $x_out $y_out_top
vwire m3 $x_x_trunk $y_x_low $y_x $thin
via2 $x_x_trunk $y_x_low
via2 $x_x_trunk $y_x
vwire m3 $x_d1_trunk $y_d1_low $y_d1 $thin
via2 $x_d1_trunk $y_d1_low
via2 $x_d1_trunk $y_d1
vwire m3 $x_vss_trunk $y_vss $y_vss_stage
via2 $x_vss_trunk $y_vss
via2 $x_vss_trunk $y_vss_stage

# ports
port_label inp 1 m2 [expr {$x_pair - 3.5}] $y_inp
port_label inn 2 m2 [expr {$x_pair + 3.5}] $y_inn
port_label out 3 m3 $x_out [expr {($y_out_low + $y_out_top) / 2.0}]
port_label vdd 4 m2 0.8 $y_vdd
port_label vss 5 m2 0.2 $y_vss
port_label pbias 6 m2 [expr {$x_tail - 1.5 * $tail_pitch}] $y_pbias

select top cell
file mkdir build/layout
gds write build/layout/enable_comparator.gds
quit -noprompt
