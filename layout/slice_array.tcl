# Slice array layout

# device sizes from the slice schematic: total w, l, ng
set size(mi)   {200 0.5  40}
set size(mci)  {100 0.5  20}
set size(mf)   {160 0.75 32}
set size(mcf)  {60  0.5  12}
set size(ml)   {60  6    12}
set size(msp)  {80  0.13 16}
set size(msn)  {20  0.13 4}
set size(invp) {1   0.13 1}
set size(invn) {0.5 0.13 1}
set size(mcg)  {4   0.13 1}
set size(mcu)  {0.5 1    1}
set rs_w 2
set rs_l 108

# rs in straight segments, side by side
# LVS adds the series segments back into one rs. A bent rsil that no PCell
# drew extracts longer than drawn, so every segment is kept straight.
set rs_parts 8
set rs_pitch 3.0

set order {6 4 2 0 1 3 5 7}
set gds build/layout/slice_array.gds

drc off
units microns

# paint helpers, coordinates in um on the 5 nm grid
proc snap {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y {w 0.6} {h 0.6}} {
    rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# vias from metal $from up to metal $to, with pads on every metal
proc stack {x y from to} {
    for {set m $from} {$m <= $to} {incr m} { pad m$m $x $y }
    for {set m $from} {$m < $to} {incr m} { pad via$m $x $y 0.2 0.2 }
}

# vertical Metal4 line, run 0.3 um past both ends to enclose its vias
proc vline {x y1 y2 {w 0.4}} {
    rect m4 [expr {$x - $w/2}] [expr {min($y1, $y2) - 0.3}] [expr {$x + $w/2}] [expr {max($y1, $y2) + 0.3}]
}

proc trunk {y {h 0.8}} {
    global pitch
    rect m3 0 [expr {$y - $h/2}] $pitch [expr {$y + $h/2}]
}

proc ntie {y} {
    global pitch
    rect nsd 0.3 [expr {$y - 0.22}] [expr {$pitch - 0.3}] [expr {$y + 0.22}]
    rect nsc 0.37 [expr {$y - 0.15}] [expr {$pitch - 0.37}] [expr {$y + 0.15}]
    rect m1 0.32 [expr {$y - 0.15}] [expr {$pitch - 0.32}] [expr {$y + 0.15}]
}

proc ptie {y} {
    global pitch
    box [snap 0.4]um [snap [expr {$y - 0.15}]]um [snap [expr {$pitch - 0.4}]]um [snap [expr {$y + 0.15}]]um
    sg13g2::subconn_draw
}

# make one transistor cell from a size entry, split into $parts devices
proc device {type key {parts 1} {via 80}} {
    global size
    lassign $size($key) w l ng
    set nf [expr {$ng / $parts}]
    set fw [expr {double($w) / $ng}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $fw l $l nf $nf \
        conn_gates 1 viasrc $via viadrn $via]
}

proc place {cell x y} { getcell $cell child 0 0 parent [snap $x] [snap $y] }

# finger geometry of a placed device
proc fingers {key {parts 1}} {
    global size
    lassign $size($key) w l ng
    set nf [expr {$ng / $parts}]
    return [list [expr {$l + 0.38}] $nf [expr {double($w) / $ng}]]
}

# strap even and odd source/drain strips on Metal3, even above the
# centre line, odd below; each strap reaches out to the x values given
proc straps {key x y {reach_even {}} {reach_odd {}} {parts 1}} {
    lassign [fingers $key $parts] p nf fw
    set x0 [expr {$x - $nf * $p / 2.0}]
    set top [expr {0.3 * $fw}]
    foreach side {0 1} reach [list $reach_even $reach_odd] sign {1 -1} {
        set xs {}
        for {set k $side} {$k <= $nf} {incr k 2} { lappend xs [expr {$x0 + $k * $p}] }
        set ends [concat $xs $reach]
        set lo [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
        rect m3 $lo [expr {$y + $sign * 0.3}] $hi [expr {$y + $sign * $top}]
        foreach xv $xs {
            rect via2 [expr {$xv - 0.1}] [expr {$y + $sign * 0.4}] \
                [expr {$xv + 0.1}] [expr {$y + $sign * ($top - 0.1)}]
        }
    }
}

# via3 from a strap or trunk onto a vertical Metal4 line
proc tap {x y} { pad via3 $x $y 0.2 0.2 }

# cover a gate bar and its contact tabs in Metal2, or a stub on the bar
# leaves 5 nm notches; returns the bar's centre
proc cover {key x y side {parts 1}} {
    lassign [fingers $key $parts] p nf fw
    set bar [expr {$y + $side * ($fw / 2 + 0.27)}]
    set x0 [expr {$x - $nf * $p / 2.0}]
    rect m2 $x0 [expr {$bar - 0.15}] [expr {$x0 + $nf * $p}] [expr {$bar + 0.15}]
    return $bar
}

# Metal2 stubs, spread along a gate bar, down or up to a trunk at yt
proc gate {key x y count yt {parts 1}} {
    lassign [fingers $key $parts] p nf fw
    set bar [cover $key $x $y [expr {$yt > $y ? 1 : -1}] $parts]
    set x0 [expr {$x - $nf * $p / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set xv [expr {$x0 + ($i + 0.5) * $nf * $p / $count}]
        rect m2 [expr {$xv - 0.15}] $bar [expr {$xv + 0.15}] $yt
        pad m2 $xv $yt 0.3 0.6
        pad via2 $xv $yt 0.2 0.2
    }
}

# wire a single finger drawn without the generator's source and drain vias:
# Metal2 over its gate bar, and a stack to Metal4 on each side at left and right
proc finger {x0 y bar cover left right} {
    rect m2 [expr {$x0 - $cover}] [expr {$y + $bar - 0.1}] [expr {$x0 + $cover}] [expr {$y + $bar + 0.1}]
    foreach x [list $left $right] side {-1 1} {
        pad via1 $x $y 0.2 0.2
        rect m2 [expr {$x - $side * 0.15}] [expr {$y - 0.1}] [expr {$x + $side * 0.7}] [expr {$y + 0.1}]
        pad via2 $x $y 0.2 0.2
        pad m3 $x $y 0.2 0.8
        pad via3 $x $y 0.2 0.2
    }
}

# device cells
set c_mi   [device nmos mi]
set c_mci  [device nmos mci]
set c_mf   [device pmos mf]
set c_mcf  [device pmos mcf]
set c_ml   [device nmos ml 2]
set c_msp  [device pmos msp]
set c_msn  [device nmos msn]
set c_invp [device pmos invp 1 0]
set c_invn [device nmos invn 1 0]
set c_mcg  [device nmos mcg 1 0]
set c_mcu  [device pmos mcu 1 0]
set rs_seg [expr {double($rs_l) / $rs_parts}]
set c_rs   [magic::gencell_makecell sg13g2::rsil w $rs_w l $rs_seg bar 0 guard 0]

# slice pitch from the widest row, ML drawn as two half devices
set widest 0
foreach {key parts} {mi 1 mci 1 mf 1 mcf 1 ml 2} {
    lassign [fingers $key $parts] p nf fw
    set widest [expr {max($widest, $nf * $p + 0.3)}]
}
set pitch [expr {ceil($widest + 1.5)}]
set xc [expr {$pitch / 2.0}]

# row heights
foreach key {mi mci mf mcf ml msp msn} {
    lassign [fingers $key] p nf fw
    set half($key) [expr {$fw / 2 + 0.37}]
}
set half(rs) [expr {$rs_seg / 2 + 0.5}]
set half(f) [expr {max($half(msn), $half(rs))}]
set channel 2.2

# rows from the top edge down
set y_vdd  -0.8
set y_a    [expr {-2.2 - $half(msp)}]
set y_b    [expr {$y_a - $half(msp) - $channel - $half(mf)}]
set y_vbp  [expr {$y_b - $half(mf) - $channel / 2}]
set y_c    [expr {$y_b - $half(mf) - $channel - $half(mcf)}]
set y_vcg  [expr {$y_c - $half(mcf) - $channel / 2}]
set y_nt   [expr {$y_c - $half(mcf) - $channel - 0.2}]
set y_well [expr {$y_nt - 0.6}]
set y_out  [expr {$y_well - 1.4}]
set y_pt1  [expr {$y_out - 1.3}]
set y_d    [expr {$y_pt1 - 0.9 - $half(ml)}]
set y_vbn  [expr {$y_d - $half(ml) - $channel / 2}]
set y_e    [expr {$y_d - 2 * $half(ml) - $channel}]
set y_pt2  [expr {$y_e - $half(ml) - 0.8}]
set y_f    [expr {$y_pt2 - 1.2 - $half(f)}]
set y_g    [expr {$y_f - $half(f) - $channel - $half(mci)}]
set y_vcn  [expr {$y_g - $half(mci) - $channel / 2}]
set y_pt3  [expr {$y_vcn - 1.6}]
set y_h    [expr {$y_pt3 - 1.0 - $half(mi)}]
set y_in   [expr {$y_h - $half(mi) - $channel / 2}]
set y_pt4  [expr {$y_in - 2.4}]
set height [expr {-$y_pt4 + 0.5}]

# vertical Metal4 lines, x from the slice's left edge
set x_vdd   0.6
set x_en    1.5
set x_inv   3.0
set x_small 9.0
set x_lsrc  6.0
set x_vsw   [expr {$x_small + 1.0 + max([lindex [fingers msp] 1] * [lindex [fingers msp] 0], \
    [lindex [fingers msn] 1] * [lindex [fingers msn] 0]) / 2 + 0.44}]
set x_rs    [expr {$x_vsw + 2.5}]
set x_src   [expr {$x_rs + ($rs_parts - 1) * $rs_pitch}]
set x_dri   [expr {$xc - 2}]
set x_fold  [expr {$xc + 2}]
set x_out   [expr {$xc + 4}]
set x_vss   [expr {$pitch - 1.5}]
set x_s     [expr {$x_inv - 0.255}]
set x_d     [expr {$x_inv + 0.255}]
set x_sw    10.0
set x_vcg   [expr {$x_sw - 0.255}]
set x_cg    [expr {$x_sw + 0.255}]
set x_pu    [expr {$x_cg + [lindex $size(mcu) 1] / 2.0 + 0.19}]
set x_pus   [expr {$x_pu + [lindex $size(mcu) 1] / 2.0 + 0.19}]

load slice

# place devices
place $c_invp $x_inv $y_a
place $c_msp $x_small $y_a
place $c_mf $xc $y_b
place $c_mcf $xc $y_c
place $c_ml $xc $y_d
place $c_ml $xc $y_e
place $c_invn $x_inv $y_f
place $c_msn $x_small $y_f
for {set i 0} {$i < $rs_parts} {incr i} {
    place $c_rs [expr {$x_rs + $i * $rs_pitch}] $y_f
}
place $c_mci $xc $y_g
place $c_mcu $x_pu $y_c
place $c_mcg $x_sw $y_g
place $c_mi $xc $y_h

# row centres above the slice centre, read by the gradient bench
foreach {key y} [list msp $y_a invp $y_a mf $y_b mcf $y_c mcu $y_c \
        ml [expr {($y_d + $y_e) / 2}] msn $y_f invn $y_f rs $y_f mci $y_g mcg $y_g mi $y_h] {
    puts [format "row %s %.3f" $key [expr {$y + $height / 2}]]
}

# wells and ties
rect nwell 0 0 $pitch $y_well
ntie $y_vdd
ntie $y_nt
foreach y [list $y_pt1 $y_pt2 $y_pt3 $y_pt4] { ptie $y }

# trunks
trunk $y_vdd 1.0
foreach y [list $y_vbp $y_vcg $y_vbn $y_vcn] { trunk $y }

# keep the input trunk narrow and 1.5 um from its shield, against input load
trunk $y_in 0.4
trunk $y_out 1.0
foreach y [list $y_pt2 $y_pt3 $y_pt4] { trunk $y 1.0 }
foreach x [list 5 $xc [expr {$pitch - 5}]] {
    stack $x $y_vdd 1 3
    foreach y [list $y_pt2 $y_pt3 $y_pt4] { stack $x $y 1 3 }
}
stack $x_vdd $y_nt 1 4
vline $x_vdd $y_nt $y_vdd
tap $x_vdd $y_vdd
stack $x_vss $y_pt1 1 4
vline $x_vss $y_pt4 $y_pt1
foreach y [list $y_pt2 $y_pt3 $y_pt4] { tap $x_vss $y }

# strap the transistors
straps msp $x_small $y_a {} [list $x_vsw]
straps mf $xc $y_b [list $x_src] [list $x_fold]
straps mcf $xc $y_c [list $x_fold] [list $x_out]
straps ml $xc $y_d [list $x_lsrc] [list $x_out] 2
straps ml $xc $y_e [list $x_lsrc] [list $x_out] 2
straps msn $x_small $y_f {} [list $x_lsrc]
straps mci $xc $y_g [list $x_fold] [list $x_dri]
straps mi $xc $y_h [list $x_vss] [list $x_dri]

# gates onto their trunks
gate mf $xc $y_b 2 $y_vbp
gate ml $xc $y_d 2 $y_vbn 2
gate ml $xc $y_e 2 $y_vbn 2
gate mci $xc $y_g 1 $y_vcn
gate mi $xc $y_h 2 $y_in

# supply connections of the switches
vline $x_small $y_vdd [expr {$y_a + 0.9}]
tap $x_small $y_vdd
tap $x_small [expr {$y_a + 0.9}]
vline $x_small $y_pt2 [expr {$y_f + 0.9}]
tap $x_small $y_pt2
tap $x_small [expr {$y_f + 0.9}]

# inverter: sources to the supplies, drains on the enb line
# The generator's own source and drain vias sit 0.14 um from the gate bar at
# these widths (M2.b), so the inverter is drawn without them and wired here.
foreach y [list $y_a $y_f] bar {0.72 0.47} {
    finger $x_inv $y $bar 0.6 $x_s $x_d
}
vline $x_s $y_a $y_vdd 0.2
tap $x_s $y_vdd
vline $x_s $y_f $y_pt2 0.2
tap $x_s $y_pt2
vline $x_d $y_a [expr {$y_f - 0.4}] 0.2

# enable: pin at the top edge, inverter and MSN gates
vline $x_en -0.3 [expr {$y_f - $half(msn) - 0.7}]
foreach {x y bar} [list $x_inv $y_a 0.72 $x_inv $y_f 0.47] {
    set yj [expr {$y - $bar - 0.6}]
    rect m2 [expr {$x - 0.15}] [expr {$y - $bar}] [expr {$x + 0.15}] [expr {$yj - 0.15}]
    rect m2 $x_en [expr {$yj - 0.15}] [expr {$x + 0.15}] [expr {$yj + 0.15}]
    stack $x_en $yj 2 4
}
set yj [expr {$y_f - $half(msn) - 0.5}]
cover msn $x_small $y_f -1
rect m2 [expr {$x_small - 0.15}] [expr {$y_f - $half(msn) + 0.1}] [expr {$x_small + 0.15}] [expr {$yj - 0.15}]
rect m2 $x_en [expr {$yj - 0.15}] [expr {$x_small + 0.15}] [expr {$yj + 0.15}]
stack $x_en $yj 2 4

# MSP gate on enb
set yj [expr {$y_a - $half(msp) - 0.5}]
cover msp $x_small $y_a -1
rect m2 [expr {$x_small - 0.15}] [expr {$y_a - $half(msp) + 0.1}] [expr {$x_small + 0.15}] [expr {$yj - 0.15}]
rect m2 $x_d [expr {$yj - 0.15}] [expr {$x_small + 0.15}] [expr {$yj + 0.15}]
stack $x_d $yj 2 4

# resistor between vsw and src
# Join the segment heads on Metal2, bottom and top in turn, so that both ends
# of the chain come out on top, under the vsw and src lines.
set r_top [expr {$y_f + $rs_seg / 2 + 0.2}]
set r_bot [expr {$y_f - $rs_seg / 2 - 0.2}]
for {set i 0} {$i < $rs_parts - 1} {incr i} {
    set x [expr {$x_rs + $i * $rs_pitch}]
    set y [expr {$i % 2 ? $r_top : $r_bot}]
    rect m2 [expr {$x - 0.93}] [expr {$y - 0.15}] [expr {$x + $rs_pitch + 0.93}] [expr {$y + 0.15}]
}
foreach x [list $x_rs $x_src] {
    pad m2 $x $r_top
    pad via2 $x $r_top 0.2 0.2
    pad m3 $x $r_top
}
rect m3 [expr {$x_vsw - 0.3}] [expr {$r_top - 0.3}] $x_rs [expr {$r_top + 0.3}]
tap $x_vsw $r_top
tap $x_src $r_top

# local nets on Metal4
vline $x_vsw [expr {$y_a - 0.9}] $r_top
tap $x_vsw [expr {$y_a - 0.9}]
vline $x_src [expr {$y_b + 0.9}] $r_top
tap $x_src [expr {$y_b + 0.9}]
vline $x_lsrc [expr {$y_d + 0.9}] [expr {$y_f - 0.9}]
foreach y [list $y_d $y_e] { tap $x_lsrc [expr {$y + 0.9}] }
tap $x_lsrc [expr {$y_f - 0.9}]
vline $x_fold [expr {$y_b - 0.9}] [expr {$y_g + 0.9}]
foreach y [list [expr {$y_b - 0.9}] [expr {$y_c + 0.9}] [expr {$y_g + 0.9}]] { tap $x_fold $y }
vline $x_out [expr {$y_c - 0.9}] [expr {$y_e - 0.9}]
foreach y [list [expr {$y_c - 0.9}] $y_out [expr {$y_d - 0.9}] [expr {$y_e - 0.9}]] { tap $x_out $y }
vline $x_dri [expr {$y_g - 0.9}] [expr {$y_h - 0.9}]
foreach y [list $y_g $y_h] { tap $x_dri [expr {$y - 0.9}] }
tap $x_vss [expr {$y_h + 0.9}]

# cascode gate switch: mcu pulls cg to vdd, mcg passes vcg
# Both are single fingers drawn like the inverter, without the generator's
# source and drain vias. mcu's drain and mcg's source share the cg line.
set bar_c [expr {[lindex $size(mcu) 0] / 2.0 + 0.22}]
set bar_g [expr {[lindex $size(mcg) 0] / 2.0 + 0.22}]
set cover_c [expr {max(0.6, [lindex $size(mcu) 1] / 2.0 + 0.1)}]
finger $x_pu $y_c $bar_c $cover_c $x_cg $x_pus
finger $x_sw $y_g $bar_g 0.6 $x_vcg $x_cg
vline $x_pus $y_c $y_vdd 0.2
tap $x_pus $y_vdd
vline $x_vcg $y_vcg $y_g 0.2
tap $x_vcg $y_vcg
vline $x_cg $y_c $y_g 0.2

# MCF gate bar onto the cg line
lassign [fingers mcf] p nf fw
set bar [cover mcf $xc $y_c -1]
rect m2 $x_cg [expr {$bar - 0.15}] [expr {$xc - $nf * $p / 2.0}] [expr {$bar + 0.15}]
pad m2 $x_cg $bar
pad via2 $x_cg $bar 0.2 0.2
pad m3 $x_cg $bar
tap $x_cg $bar

# switch gates on en
vline $x_en [expr {$y_f - $half(msn) - 0.7}] [expr {$y_g - $bar_g - 0.6}]
foreach {x y bar} [list $x_pu $y_c $bar_c $x_sw $y_g $bar_g] {
    set yj [expr {$y - $bar - 0.6}]
    rect m2 [expr {$x - 0.15}] [expr {$y - $bar}] [expr {$x + 0.15}] [expr {$yj - 0.15}]
    rect m2 $x_en [expr {$yj - 0.15}] [expr {$x + 0.15}] [expr {$yj + 0.15}]
    stack $x_en $yj 2 4
}

# array of eight slices, centre out
load slice_array
for {set i 0} {$i < 8} {incr i} {
    getcell slice child 0 0 parent [expr {$i * $pitch}] 0
}

# pins
set width [expr {8 * $pitch}]
set port 0
foreach {name y layer} [list in $y_in m3 out $y_out m3 vbp $y_vbp m3 vcg $y_vcg m3 \
        vcn $y_vcn m3 vbn $y_vbn m3] {
    rect $layer 0 [expr {$y - 0.3}] 1 [expr {$y + 0.3}]
    label $name c $layer
    select area label
    port make [incr port]
}
foreach slice $order i {0 1 2 3 4 5 6 7} {
    set x [expr {$i * $pitch + $x_en}]
    rect m4 [expr {$x - 0.2}] -1 [expr {$x + 0.2}] 0
    set pin($slice) $x
}
foreach slice {0 1 2 3 4 5 6 7} {
    set x $pin($slice)
    box [snap [expr {$x - 0.2}]]um -1um [snap [expr {$x + 0.2}]]um 0um
    label en$slice c m4
    select area label
    port make [incr port]
}
foreach {name y} [list vdd $y_vdd vss $y_pt4] {
    rect m3 0 [expr {$y - 0.3}] 1 [expr {$y + 0.3}]
    label $name c m3
    select area label
    port make [incr port]
}

puts "slice pitch $pitch um, height $height um, array [expr {8 * $pitch}] x $height um"
file mkdir [file dirname $gds]
gds write $gds
puts "wrote $gds"
quit -noprompt
