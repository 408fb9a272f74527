# fixed MIM side, as XCp and XCn in spice/pr_stage.spice (change both together)
set mim_side 38.9

# resistor unit: rsil 637u and rhigh 20.35u, half a loss resistor's 40 kOhm
set rsil_nx 14
set rhigh_len 20.35

# Magic reads fourteen 45.29 um segments of the generator's snake as 637 um (bends included)
set rsil_seg 45.29

# the three-quarter Rs is two half units, each 424.65u rsil (ten segments, read as 424.62u) and
# 13.565u rhigh
set rsil_half_nx 10
set rsil_half_seg 42.30
set rhigh_half_len 13.565

set out_dir build/layout
file mkdir $out_dir
units microns
snap internal

# DEVICE CELLS

# each generated cell once, with its size and pin offsets from its lower-left corner
proc device_cell {key gencell args} {
    global cells
    set name [magic::gencell_makecell $gencell {*}$args]
    load $name
    units microns
    select top cell
    lassign [box values] x0 y0 x1 y1
    set pins {}
    foreach label {D S G R1 R2 C1 C2} {
        if {![catch {findlabel $label}]} {
            lassign [box values] px py
            dict set pins $label [list [expr {$px - $x0}] [expr {$py - $y0}]]
        }
    }
    dict set cells $key [dict create name $name w [expr {$x1 - $x0}] h [expr {$y1 - $y0}] pins $pins]
}

# Every MOS is drawn as single fingers of the schematic's unit, so a slice is its own fingers.
device_cell pair   sg13g2::sg13_lv_nmos w 2 l 4 nf 1 guard 0 topc 1 botc 0
device_cell tail   sg13g2::sg13_lv_nmos w 2 l 2 nf 1 guard 0 topc 1 botc 0
device_cell cmtail sg13g2::sg13_lv_nmos w 4 l 2 nf 1 guard 0 topc 1 botc 0
device_cell gaten  sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
device_cell cmsw   sg13g2::sg13_lv_nmos w 4 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
device_cell load   sg13g2::sg13_lv_pmos w 3 l 3 nf 1 guard 0 topc 0 botc 1
device_cell share  sg13g2::sg13_lv_pmos w 1.5 l 3 nf 1 guard 0 topc 0 botc 1
device_cell diode  sg13g2::sg13_lv_pmos w 6 l 3 nf 1 guard 0 topc 0 botc 1
device_cell gatep  sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0
device_cell gatep2 sg13g2::sg13_lv_pmos w 0.5 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0
device_cell bypn   sg13g2::sg13_lv_nmos w 3 l 0.13 nf 1 guard 0 topc 1 botc 0
device_cell bypp   sg13g2::sg13_lv_pmos w 6 l 0.13 nf 1 guard 0 topc 0 botc 1
device_cell rsil   sg13g2::rsil w 0.5 l $rsil_seg nx $rsil_nx snake 1 guard 0 bar 0
device_cell rhigh  sg13g2::rhigh w 2.5 l $rhigh_len guard 0 bar 0
device_cell rsilh  sg13g2::rsil w 0.5 l $rsil_half_seg nx $rsil_half_nx snake 1 guard 0 bar 0
device_cell rhighh sg13g2::rhigh w 2.5 l $rhigh_half_len guard 0 bar 0
device_cell mim    sg13g2::cap_cmim w $mim_side l $mim_side

cellname create pr_core
load pr_core
units microns
snap internal

proc cw {key} { global cells; return [dict get $cells $key w] }
proc ch {key} { global cells; return [dict get $cells $key h] }
proc pin {key label} { global cells; return [dict get $cells $key pins $label] }

# place a cell by its lower-left corner (flip v turns it upside down, h mirrors it left to right),
# return its pin positions
proc place {key x y {flip ""}} {
    global cells
    set c [dict get $cells $key]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq ""} {
        getcell [dict get $c name]
    } else {
        getcell [dict get $c name] $flip
    }
    set pins {}
    dict for {label p} [dict get $c pins] {
        lassign $p px py
        if {$flip eq "v"} { set py [expr {[dict get $c h] - $py}] }
        if {$flip eq "h"} { set px [expr {[dict get $c w] - $px}] }
        dict set pins $label [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    return $pins
}

# PAINT PROCS

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc hwire {layer y x0 x1 {w 0.3}} { rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}] }
proc vwire {layer x y0 y1 {w 0.3}} { rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1 }

# one cut between metal n and n+1, with 0.4 um pads on both
set metal_names {m1 m2 m3 m4 m5}
set via_names {via1 via2 via3 via4}
# Two Metal3 pads closer than 0.62 um on one track would leave a notch, so they are bridged.
set m3_pads {}
proc via {n x y} {
    global metal_names via_names m3_pads
    set lo [lindex $metal_names [expr {$n - 1}]]
    set hi [lindex $metal_names $n]
    if {$n == 2 || $n == 3} {
        foreach p $m3_pads {
            lassign $p px py
            if {abs($py - $y) < 0.01 && abs($px - $x) > 0.001 && abs($px - $x) < 0.62} {
                rect m3 [expr {min($px, $x)}] [expr {$y - 0.2}] [expr {max($px, $x)}] [expr {$y + 0.2}]
            }
        }
        lappend m3_pads [list $x $y]
    }
    rect $lo [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $hi [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $via_names [expr {$n - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# CHANNELS
# A channel is a set of Metal3 tracks at a fixed pitch; a link takes the first track that is free
# over its span.
set pitch_track 0.7
proc channel_new {name y0 step count} {
    global channels
    dict set channels $name [dict create y0 $y0 step $step count $count used {}]
}
proc channel_take {name x0 x1} {
    global channels
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    set c [dict get $channels $name]
    set used [dict get $c used]
    for {set k 0} {$k < [dict get $c count]} {incr k} {
        set free 1
        foreach span [lindex [concat $used [list {}]] $k] {
            lassign $span a b
            if {$x0 < $b + 1.0 && $x1 > $a - 1.0} { set free 0; break }
        }
        if {$free} {
            while {[llength $used] <= $k} { lappend used {} }
            lset used $k [concat [lindex $used $k] [list [list $x0 $x1]]]
            dict set channels $name used $used
            return [expr {[dict get $c y0] + $k * [dict get $c step]}]
        }
    }
    error "channel $name is full at $x0 .. $x1"
}

# two terminals on Metal2 joined on a track of the channel
proc channel_link {name xa ya xb yb} {
    set y [channel_take $name $xa $xb]
    vwire m2 $xa $ya $y
    vwire m2 $xb $yb $y
    via 2 $xa $y
    via 2 $xb $y
    hwire m3 $y [expr {min($xa, $xb) - 0.2}] [expr {max($xa, $xb) + 0.2}]
    return $y
}

# M4 VERTICALS
# Every Metal4 shape is kept here; a new vertical moves sideways in 0.8 um steps until it keeps
# 0.5 um from the others.
set m4_shapes {}
proc m4_free {x0 y0 x1 y1 {margin 0.45}} {
    global m4_shapes
    foreach s $m4_shapes {
        lassign $s a0 b0 a1 b1
        if {$x0 < $a1 + $margin && $x1 > $a0 - $margin && $y0 < $b1 + 0.45 && $y1 > $b0 - 0.45} { return 0 }
    }
    return 1
}
proc m4_keep {x0 y0 x1 y1} {
    global m4_shapes
    lappend m4_shapes [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# a vertical from a terminal at (xt, yt), already stacked to Metal4, to height y1; returns its x.
# A long lead asks for a wider margin to keep its coupling down.
proc m4_riser {xt yt y1 {margin 0.45}} {
    set ylo [expr {min($yt, $y1) - 0.2}]
    set yhi [expr {max($yt, $y1) + 0.2}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8} {
        set x [expr {$xt + 0.8 * $step}]
        if {![m4_free [expr {$x - 0.2}] $ylo [expr {$x + 0.2}] $yhi $margin]} { continue }
        if {$step != 0 && ![m4_free [expr {min($x, $xt) - 0.2}] [expr {$yt - 0.2}] [expr {max($x, $xt) + 0.2}] [expr {$yt + 0.2}]]} { continue }
        m4_keep [expr {$x - 0.2}] $ylo [expr {$x + 0.2}] $yhi
        if {$step != 0} {
            m4_keep [expr {min($x, $xt) - 0.2}] [expr {$yt - 0.2}] [expr {max($x, $xt) + 0.2}] [expr {$yt + 0.2}]
            hwire m4 $yt [expr {min($x, $xt) - 0.15}] [expr {max($x, $xt) + 0.15}]
        }
        vwire m4 $x [expr {min($yt, $y1)}] [expr {max($yt, $y1)}]
        return $x
    }
    error "no room for a Metal4 vertical at $xt from $yt to $y1"
}

# a free vertical near x over y0 .. y1, with nothing attached yet; returns its x
proc m4_lane {x y0 y1 {margin 0.45}} {
    set ylo [expr {min($y0, $y1) - 0.2}]
    set yhi [expr {max($y0, $y1) + 0.2}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10} {
        set xl [expr {$x + 0.8 * $step}]
        if {[m4_free [expr {$xl - 0.2}] $ylo [expr {$xl + 0.2}] $yhi $margin]} {
            m4_keep [expr {$xl - 0.2}] $ylo [expr {$xl + 0.2}] $yhi
            vwire m4 $xl [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]
            return $xl
        }
    }
    error "no lane near $x from $y0 to $y1"
}

# a Metal2 terminal to a Metal4 lane over a track of a channel
proc lane_tap {name xt yt x_lane} {
    set y [channel_take $name $xt $x_lane]
    vwire m2 $xt $yt $y
    via 2 $xt $y
    hwire m3 $y [expr {min($xt, $x_lane) - 0.2}] [expr {max($xt, $x_lane) + 0.2}]
    via 3 $x_lane $y
}

# Tracks of the stage channels and spans of the shared ones grow as pins land on them.
proc track_reach {net x} {
    global reach
    if {[info exists reach($net)]} {
        lassign $reach($net) a b
        set reach($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set reach($net) [list $x $x]
    }
}

# FLOORPLAN (um, bottom to top)
# resistor rows R3b, R3a (3R segments), bypass row, R2 (quarter Rs), R1 (loss R and three-quarter
# Rs), channel L, NMOS row, ptap, nwell with ntap and PMOS row, channel U, MIM row

set col_pitch 11.5
set device_gap 0.5

# RESISTOR ROWS
# A row is a line of columns, each an rsil snake upside down over an rhigh, with a track channel
# under the rhighs (B), one between rhigh and rsil (J) and one over the rsil (M).
set n_b 11
set n_j 8
set n_m 11
proc row_height {} {
    global n_b n_j n_m pitch_track
    return [expr {($n_b - 1) * $pitch_track + 1.5 + [ch rhigh] + ($n_j + 1) * $pitch_track + 1.5 + [ch rsil] + 1.0 + ($n_m - 1) * $pitch_track + 1.0}]
}

# a row of unit or half columns at one pitch, kept in col(row,k)
proc res_row {row y_base x_centre kinds} {
    global col col_count n_b n_j n_m pitch_track col_pitch row_y
    set width [expr {[llength $kinds] * $col_pitch}]
    set x [expr {$x_centre - $width / 2.0}]
    set y_rhigh [expr {$y_base + ($n_b - 1) * $pitch_track + 1.5}]
    set y_j0 [expr {$y_rhigh + [ch rhigh] + 0.85}]
    set y_jog [expr {$y_j0 + $n_j * $pitch_track}]
    set y_rsil [expr {$y_jog + 1.5}]
    set y_top [expr {$y_rsil + [ch rsil]}]
    channel_new $row.b [expr {$y_rhigh - 1.0}] -$pitch_track $n_b
    channel_new $row.j $y_j0 $pitch_track $n_j
    channel_new $row.m [expr {$y_top + 1.0}] $pitch_track $n_m
    set row_y($row) [dict create rhigh $y_rhigh jog $y_jog rsil_top $y_top top [expr {$y_top + 1.0 + $n_m * $pitch_track}] bottom $y_base]
    set k 0
    foreach kind $kinds {
        set xc [expr {$x + $col_pitch / 2.0}]
        if {$kind eq "half"} {
            set ks rsilh; set kh rhighh
        } else {
            set ks rsil; set kh rhigh
        }
        set rs [place $ks [expr {$xc - [cw $ks] / 2.0}] [expr {$y_top - [ch $ks]}] v]
        set rh [place $kh [expr {$xc - [cw $kh] / 2.0}] $y_rhigh]

        # The generator leaves the snake's last end 0.05 um short of its body, so a poly patch closes it.
        lassign [dict get $rs R2] px py
        rect poly [expr {$px - 0.25}] [expr {$py - 0.20}] [expr {$px + 0.25}] [expr {$py + 0.15}]

        set col($row,$k) [dict create x $xc R1 [dict get $rs R1] R2 [dict get $rs R2] top [dict get $rh R1] bottom [dict get $rh R2]]
        set x [expr {$x + $col_pitch}]
        incr k
    }
    set col_count($row) $k
}

proc term {row k label} { global col; return [dict get $col($row,$k) $label] }

# A chain runs rsil R1 to R2 through every column in order, jogs down in the last column and
# comes back through the rhighs, which are joined bottom to bottom and top to top in turn.
# Returns the start (rsil R1, Metal1) and the end (an rhigh terminal, Metal2).
proc chain {row columns} {
    global row_y
    set n [llength $columns]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [term $row [lindex $columns $i] R2] xa ya
        lassign [term $row [lindex $columns [expr {$i + 1}]] R1] xb yb
        stack $xa $ya 1 2
        stack $xb $yb 1 2
        channel_link $row.m $xa $ya $xb $yb
    }

    # rsil R2 on Metal2 down over the snake to the jog, then to the rhigh's top
    set last [lindex $columns end]
    lassign [term $row $last R2] xa ya
    lassign [term $row $last top] xb yb
    set y_jog [dict get $row_y($row) jog]
    stack $xa $ya 1 2
    vwire m2 $xa $ya $y_jog
    hwire m2 $y_jog $xb $xa
    vwire m2 $xb $y_jog $yb

    set side bottom
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
        lassign [term $row [lindex $columns $i] $side] xa ya
        lassign [term $row [lindex $columns [expr {$i - 1}]] $side] xb yb
        channel_link [expr {$side eq "bottom" ? "$row.b" : "$row.j"}] $xa $ya $xb $yb
        set side [expr {$side eq "bottom" ? "top" : "bottom"}]
    }
    set end_side [expr {$side eq "bottom" ? "bottom" : "top"}]
    return [list [term $row [lindex $columns 0] R1] [term $row [lindex $columns 0] $end_side] [expr {$end_side eq "top" ? "$row.j" : "$row.b"}]]
}

# An Rs is two chains of as many columns, joined at their rhigh ends, so each source sees rsil
# and the rhighs sit in the middle. Returns both rsil starts (Metal1).
proc split_chain {row first second} {
    lassign [chain $row $first] start_a end_a channel
    lassign [chain $row $second] start_b end_b
    lassign $end_a xa ya
    lassign $end_b xb yb
    channel_link $channel $xa $ya $xb $yb
    return [list $start_a $start_b]
}

# dummy columns, every end on a ptap strip outside the row
proc dummy {row k side} {
    global row_y
    set x [dict get [set ::col($row,$k)] x]
    set y0 [dict get $row_y($row) rhigh]
    set y1 [dict get $row_y($row) rsil_top]
    set x_strip [expr {$x + $side * ([cw rsil] / 2.0 + 1.2)}]
    rect psd [expr {$x_strip - 0.5}] [expr {$y0 - 0.5}] [expr {$x_strip + 0.5}] [expr {$y1 + 0.5}]
    rect psc [expr {$x_strip - 0.2}] [expr {$y0 - 0.2}] [expr {$x_strip + 0.2}] [expr {$y1 + 0.2}]
    rect m1 [expr {$x_strip - 0.3}] [expr {$y0 - 0.3}] [expr {$x_strip + 0.3}] [expr {$y1 + 0.3}]
    foreach label {R1 R2 top bottom} {
        lassign [term $row $k $label] xt yt
        hwire m1 $yt $xt $x_strip
    }
    foreach label {R1 R2} {
        lassign [term $row $k $label] xt yt
        rect m2 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$xt + 0.2}] [expr {$yt + 0.2}]
    }
}

# STAGE ROWS
# Each entry: cell, drain, gate, source, flip. Slices of a pair of devices are ordered A B B a b A A B
# (capitals the three-quarter fingers, a and b the quarter), so each side's four fingers share a
# centroid and the quarters sit side by side in the middle. The right half is mirrored, so the
# group is symmetric with the two sides exchanged and a p output has the same neighbours as its
# n output. A gap entry spaces the groups.
proc slices {cell A B a b} {
    set group {}
    foreach {side flip} [list $A "" $B "" $B "" $a "" $b h $A h $A h $B h] {
        lappend group [list $cell {*}$side $flip]
    }
    return $group
}
set group_gap {gap - - - -}
set nrow [concat \
    [slices tail {tp vtail3 vss} {tn vtail3 vss} {sp vtail vss} {sn vtail vss}] [list $group_gap] \
    [slices pair {outn inp tp} {outp inn tn} {outn inp sp} {outp inn sn}] [list $group_gap] \
    [list {tail d1 cm cs} {cmtail cs vcmb ct} {tail cmo vcmref cs} {gaten cmo3 rngb cmo} {cmsw ct vcmref vss}]]
set prow [concat \
    [slices load {outp vload3 vdd} {outn vload3 vdd} {outp vload vdd} {outn vload vdd}] [list $group_gap] \
    [slices share {outp cmo3 vdd} {outn cmo3 vdd} {outp cmo vdd} {outn cmo vdd}] [list $group_gap] \
    [list {diode cmo cmo vdd} {diode d1 d1 vdd} {gatep cmo3 rng cmo} {gatep2 cmo3 rngb vdd}]]

# Short-channel cells have drain and source 0.51 um apart with the gate between them, so their
# gate is drawn without the generator's via (its Metal2 sits 0.1 um from the drain's) and leaves
# sideways on Metal2 before it turns to the channel.
set narrow {gaten gatep gatep2 cmsw}
set narrow_gap 1.6
set gap_width 1.5
proc cell_gap {key} {
    global narrow narrow_gap device_gap
    return [expr {$key in $narrow ? $narrow_gap : $device_gap}]
}
proc row_width {row} {
    global gap_width
    set w 0
    foreach d $row {
        set key [lindex $d 0]
        set w [expr {$w + ($key eq "gap" ? $gap_width : [cw $key] + [cell_gap $key])}]
    }
    return $w
}

set stage_gap 7.0
set stage_pitch [expr {max([row_width $nrow], [row_width $prow]) + $stage_gap}]
set core_x0 0.5
set stage_x0 12.0
set core_x1 [expr {$stage_x0 + 4 * $stage_pitch + 2.0}]
set x_centre [expr {($core_x0 + $core_x1) / 2.0}]

# channel L under the NMOS row, top track first
# Every output runs between two vss shields, so each sees the same neighbours and none couples to
# another phase or to a bias line.
set outputs {o1p o1n o2p o2n o3p o3n o4p o4n}
set l_nets {cmo d1 cmo3 cs ct rngb shield0}
set shields {shield0}
set i 1
foreach net $outputs {
    lappend l_nets $net shield$i
    lappend shields shield$i
    incr i
}
lappend l_nets vtail vtail3 vcmb vcmref vss
foreach base {cm sp sn tp tn} {
    for {set s 1} {$s <= 4} {incr s} { lappend l_nets $base$s }
}

# channel U over the PMOS row, bottom track first
# The outputs sit between vdd shields, and a shield keeps vload and vload3 off the nearer output.
set u_nets {d1 cmo cmo3 rng rngb vload3 vload vdd outn vdda outp vddb}

# bypass row: tracks A under the NMOS gates, tracks C over the PMOS gates
set n_a 6
set n_c 6

# heights
set h_row [row_height]
set y_r3b 1.0
set y_r3a [expr {$y_r3b + $h_row + 1.0}]
set y_sw [expr {$y_r3a + $h_row + 1.5}]
set y_sw_ptap $y_sw
set y_sw_a0 [expr {$y_sw_ptap + 1.0 + 1.0 + ($n_a - 1) * $pitch_track}]
set y_sw_n [expr {$y_sw_a0 + 1.2}]
set y_sw_nwell [expr {$y_sw_n + [ch bypn] + 1.5}]
set y_sw_p [expr {$y_sw_nwell + 1.2}]
set y_sw_c0 [expr {$y_sw_p + [ch bypp] + 1.2}]
set y_sw_ntap [expr {$y_sw_c0 + ($n_c - 1) * $pitch_track + 1.0}]
set y_sw_top [expr {$y_sw_ntap + 1.0 + 1.0}]
set y_r2 [expr {$y_sw_top + 1.5}]
set y_r1 [expr {$y_r2 + $h_row + 1.0}]
set y_chan_l_bottom [expr {$y_r1 + $h_row + 1.5}]
set y_chan_l_top [expr {$y_chan_l_bottom + ([llength $l_nets] - 1) * $pitch_track}]
set i 0
foreach net $l_nets {
    set track_l($net) [expr {$y_chan_l_top - $i * $pitch_track}]
    incr i
}
set y_nrow [expr {$y_chan_l_top + 2.0}]
set y_ptap [expr {$y_nrow + max([ch cmtail], [ch cmsw]) + 1.2}]
set y_nwell [expr {$y_ptap + 1.0 + 1.5}]
set y_ntap [expr {$y_nwell + 1.0}]
set y_prow [expr {$y_ntap + 1.0 + 1.2}]
set y_nwell_top [expr {$y_prow + [ch diode] + 0.6}]
set y_chan_u0 [expr {$y_nwell_top + 1.5}]
set i 0
foreach net $u_nets {
    set track_u($net) [expr {$y_chan_u0 + $i * $pitch_track}]
    incr i
}
set y_chan_u_top $track_u(vddb)

# MIM row, lead pads under the bottom plates
set mim_gap 3.0
set mim_pitch [expr {[cw mim] + $mim_gap}]
set y_mim_pad [expr {$y_chan_u_top + 2.0}]
set y_mim [expr {$y_mim_pad + 2.5}]
set x_mim0 [expr {$x_centre - (8 * [cw mim] + 7 * $mim_gap) / 2.0}]

# RESISTOR ARRAY
# R1: loss resistor of each output on a mirrored pair of columns (common centroid), with its
# output and xp end on every third column (1, 4, .. 22) in the order 1p 2p 3p 4p 4n 3n 2n 1n; the
# three-quarter Rs (two half units, at the full pitch) on the columns between. R2: each stage's
# quarter Rs on two pairs of columns in the order 1 2 3 4 4 3 2 1. R3a over R3b, on R1's
# columns: each output's 3R segment as a tower of three columns in R3a over the same three in
# R3b, straight under its xp end, so the eight segments and their xp leads are drawn alike.
set kinds_r1 [lrepeat 26 unit]
foreach k {2 5 8 11 14 17 20 23} { lset kinds_r1 $k half }
set kinds_r2 [lrepeat 18 unit]
set kinds_r3 [lrepeat 26 unit]
res_row r1 $y_r1 $x_centre $kinds_r1
# R2 sits half a column over, so no lead from R1 lands on its terminals.
res_row r2 $y_r2 [expr {$x_centre + $col_pitch / 2.0}] $kinds_r2
res_row r3a $y_r3a $x_centre $kinds_r3
res_row r3b $y_r3b $x_centre $kinds_r3
foreach {row last} {r1 25 r2 17 r3a 25 r3b 25} {
    dummy $row 0 -1
    dummy $row $last 1
}

# R1 columns: 0 and 25 dummies; output t of the list has its end on column 3 t + 1 and its other
# half on the mirror (25 less the end); stage s's three-quarter Rs on 6 s - 4 (tp) and 6 s - 1 (tn)
set loss_res {o1p o2p o3p o4p o4n o3n o2n o1n}
set rs3_cols {1 {2 5} 2 {8 11} 3 {14 17} 4 {20 23}}

# LOSS RESISTORS
# The output leaves R1 upwards, the loss resistor's far end (xp) downwards to its 3R tower.
for {set m 0} {$m < 8} {incr m} {
    set net [lindex $loss_res $m]
    set c_end [expr {3 * $m + 1}]
    lassign [chain r1 [list $c_end [expr {25 - $c_end}]]] start end
    lassign $start x y
    stack $x $y 1 4
    set xr [m4_riser $x $y $track_l($net)]
    via 3 $xr $track_l($net)

    lassign $end x y
    stack $x $y 2 4
    set x_xp($net) [m4_riser $x $y [expr {[dict get $row_y(r3a) rsil_top] + 0.6}] 1.5]
}

# 3R TOWERS
# rsil through R3a's three columns, over to R3b's and through them, then back through the rhighs
# of R3b and R3a; the two row changes are Metal4 verticals, the same in every tower
proc tower {t} {
    global row_y
    set c1 [expr {3 * $t + 1}]
    set c2 [expr {$c1 + 1}]
    set c3 [expr {$c1 + 2}]
    foreach row {r3a r3b} {
        foreach {a b} [list $c1 $c2 $c2 $c3] {
            lassign [term $row $a R2] xa ya
            lassign [term $row $b R1] xb yb
            stack $xa $ya 1 2
            stack $xb $yb 1 2
            channel_link $row.m $xa $ya $xb $yb
        }
    }

    # R3a's last rsil to R3b's first
    lassign [term r3a $c3 R2] xa ya
    lassign [term r3b $c1 R1] xb yb
    stack $xa $ya 1 4
    set x [m4_riser $xa $ya [expr {[dict get $row_y(r3b) rsil_top] + 0.6}]]
    stack $xb $yb 1 2
    lane_tap r3b.m $xb $yb $x

    # R3b's last rsil down to its rhigh, and the rhighs of R3b back to the first column
    lassign [term r3b $c3 R2] xa ya
    lassign [term r3b $c3 top] xb yb
    set y_jog [dict get $row_y(r3b) jog]
    stack $xa $ya 1 2
    vwire m2 $xa $ya $y_jog
    hwire m2 $y_jog $xb $xa
    vwire m2 $xb $y_jog $yb
    lassign [term r3b $c3 bottom] xa ya
    lassign [term r3b $c2 bottom] xb yb
    channel_link r3b.b $xa $ya $xb $yb
    lassign [term r3b $c2 top] xa ya
    lassign [term r3b $c1 top] xb yb
    channel_link r3b.j $xa $ya $xb $yb

    # R3b's first rhigh up to R3a's last
    lassign [term r3b $c1 bottom] xa ya
    lassign [term r3a $c3 bottom] xb yb
    stack $xa $ya 2 4
    set x [m4_riser $xa $ya [expr {[dict get $row_y(r3a) rhigh] - 0.7}]]
    lane_tap r3a.b $xb $yb $x

    lassign [term r3a $c3 top] xa ya
    lassign [term r3a $c2 top] xb yb
    channel_link r3a.j $xa $ya $xb $yb
    lassign [term r3a $c2 bottom] xa ya
    lassign [term r3a $c1 bottom] xb yb
    channel_link r3a.b $xa $ya $xb $yb
    return [list [term r3a $c1 R1] [term r3a $c1 top]]
}

# Every xp reaches its tower over a track of the same length: a shorter one runs on past its
# vertical.
for {set t 0} {$t < 8} {incr t} {
    set net [lindex $loss_res $t]
    lassign [tower $t] seg_start seg_end
    set seg_start_of($net) $seg_start
    set seg_end_of($net) $seg_end
}
set hop 0
foreach net $loss_res {
    set hop [expr {max($hop, abs([lindex $seg_start_of($net) 0] - $x_xp($net)))}]
}
foreach net $loss_res {
    lassign $seg_start_of($net) x y
    stack $x $y 1 2
    set x_lane $x_xp($net)
    set x_far [expr {$x_lane < $x ? $x - $hop : $x + $hop}]
    set y_track [channel_take r3a.m $x $x_far]
    vwire m2 $x $y $y_track
    via 2 $x $y_track
    hwire m3 $y_track [expr {min($x, $x_far) - 0.2}] [expr {max($x, $x_far) + 0.2}]
    via 3 $x_lane $y_track
}

# a source's rsil start up to its channel L track
proc rs_riser {net start} {
    global track_l
    lassign $start x y
    stack $x $y 1 4
    set xr [m4_riser $x $y $track_l($net)]
    via 3 $xr $track_l($net)
    track_reach $net $xr
}

# three-quarter Rs of each stage on R1, one half unit from each source
foreach {s cols} $rs3_cols {
    lassign [split_chain r1 [lindex $cols 0] [lindex $cols 1]] start_p start_n
    rs_riser tp$s $start_p
    rs_riser tn$s $start_n
}

# quarter Rs of each stage on R2: sp's rsil on columns 2 s - 1 and its mirror, sn's on 2 s and
# its mirror, so each side is a common-centroid pair and the two risers stand side by side
for {set s 1} {$s <= 4} {incr s} {
    set a [expr {2 * $s - 1}]
    lassign [split_chain r2 [list $a [expr {17 - $a}]] [list [expr {$a + 1}] [expr {16 - $a}]]] start_p start_n
    rs_riser sp$s $start_p
    rs_riser sn$s $start_n
}

# BYPASS ROW
# One group of gates per output beside its xp vertical: two 3u NMOS fingers under four 6u PMOS
# fingers. Gates are strapped along the row on Metal2 (rngb for the NMOS, rng for the
# PMOS), drains and sources leave on the side away from the gate.
set sw_order $loss_res
channel_new sw.a $y_sw_a0 -$pitch_track $n_a
channel_new sw.c $y_sw_c0 $pitch_track $n_c

# cm lane of each stage from channel L down to R3a's J channel, on the boundary of the p tower's
# second and third columns, and a track that joins both towers' ends
set y_cm_low [expr {[dict get $row_y(r3a) rhigh] + [ch rhigh] + 0.5}]
for {set s 1} {$s <= 4} {incr s} {
    lassign $seg_end_of(o${s}p) xa ya
    lassign $seg_end_of(o${s}n) xb yb
    set x_cm($s) [m4_lane [expr {$xa + 1.5 * $col_pitch}] $track_l(cm$s) $y_cm_low 1.5]
    via 3 $x_cm($s) $track_l(cm$s)
    track_reach cm$s $x_cm($s)
    set y [channel_link r3a.j $xa $ya $xb $yb]
    via 3 $x_cm($s) $y
}

set k 0
foreach net $sw_order {
    set s [string index $net 1]
    set xg [expr {$x_xp($net) + 1.2}]
    set xn_pins {}
    set xs_pins {}
    set xp_pins {}
    set xq_pins {}
    for {set f 0} {$f < 2} {incr f} {
        set pins [place bypn [expr {$xg + $f * ([cw bypn] + 0.6)}] $y_sw_n]
        lappend xn_pins [dict get $pins D]
        lappend xs_pins [dict get $pins S]
    }
    for {set f 0} {$f < 4} {incr f} {
        set pins [place bypp [expr {$xg + $f * ([cw bypp] + 0.6)}] $y_sw_p]
        lappend xp_pins [dict get $pins D]
        lappend xq_pins [dict get $pins S]
    }

    # xp: NMOS drains down to channel A, PMOS drains up to channel C, both onto the xp vertical
    foreach {name pinlist} [list sw.a $xn_pins sw.c $xp_pins] {
        set xs_all [list $x_xp($net)]
        foreach p $pinlist { lappend xs_all [lindex $p 0] }
        set y [channel_take $name [tcl::mathfunc::min {*}$xs_all] [tcl::mathfunc::max {*}$xs_all]]
        hwire m3 $y [expr {[tcl::mathfunc::min {*}$xs_all] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs_all] + 0.2}]
        foreach p $pinlist {
            lassign $p px py
            vwire m2 $px $py $y 0.2
            via 2 $px $y
        }
        via 3 $x_xp($net) $y
    }
    set sw_src($net) [list $xs_pins $xq_pins]
    incr k
}

# cm: sources of both outputs' gates onto the stage's cm lane
for {set s 1} {$s <= 4} {incr s} {
    foreach {name idx} {sw.a 0 sw.c 1} {
        set xs_all [list $x_cm($s)]
        set pinlist [concat [lindex $sw_src(o${s}p) $idx] [lindex $sw_src(o${s}n) $idx]]
        foreach p $pinlist { lappend xs_all [lindex $p 0] }
        set y [channel_take $name [tcl::mathfunc::min {*}$xs_all] [tcl::mathfunc::max {*}$xs_all]]
        hwire m3 $y [expr {[tcl::mathfunc::min {*}$xs_all] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs_all] + 0.2}]
        foreach p $pinlist {
            lassign $p px py
            vwire m2 $px $py $y 0.2
            via 2 $px $y
        }
        via 3 $x_cm($s) $y
    }
}

# gate straps, wells and taps of the bypass row, joined at the left end
set x_sw_vss [expr {$core_x0 + 6.0}]
set x_sw_vdd [expr {$core_x0 + 6.8}]
set x_sw_rngb [expr {$core_x0 + 7.6}]
set x_sw_rng [expr {$core_x0 + 8.4}]
set y_strap_n [expr {$y_sw_n + [lindex [pin bypn G] 1]}]
set y_strap_p [expr {$y_sw_p + [lindex [pin bypp G] 1]}]
set x_last [expr {$xg + 3 * ([cw bypp] + 0.6) + [cw bypp]}]
set x_sw0 [expr {$x_xp(o1p) - 3.0}]
set x_sw1 [expr {$x_last + 3.0}]
hwire m2 $y_strap_n [expr {$x_sw_rngb - 0.2}] $x_last 0.2
hwire m2 $y_strap_p [expr {$x_sw_rng - 0.2}] $x_last 0.2
rect nwell [expr {$x_sw0 - 1.0}] $y_sw_nwell [expr {$x_sw1 + 1.0}] $y_sw_top
rect nsd $x_sw0 $y_sw_ntap $x_sw1 [expr {$y_sw_ntap + 1.0}]
rect nsc [expr {$x_sw0 + 0.3}] [expr {$y_sw_ntap + 0.3}] [expr {$x_sw1 - 0.3}] [expr {$y_sw_ntap + 0.7}]
rect m1 [expr {$x_sw_vdd - 0.2}] [expr {$y_sw_ntap + 0.2}] [expr {$x_sw1 - 0.2}] [expr {$y_sw_ntap + 0.8}]
rect psd $x_sw0 $y_sw_ptap $x_sw1 [expr {$y_sw_ptap + 1.0}]
rect psc [expr {$x_sw0 + 0.3}] [expr {$y_sw_ptap + 0.3}] [expr {$x_sw1 - 0.3}] [expr {$y_sw_ptap + 0.7}]
rect m1 [expr {$x_sw_vss - 0.2}] [expr {$y_sw_ptap + 0.2}] [expr {$x_sw1 - 0.2}] [expr {$y_sw_ptap + 0.8}]

# STAGES
# stage net names onto core nets
proc core_net {stage net} {
    set prev [expr {$stage == 1 ? 4 : $stage - 1}]
    switch -- $net {
        outp { return o${stage}p }
        outn { return o${stage}n }
        inp { return [expr {$stage == 1 ? "o${prev}n" : "o${prev}p"}] }
        inn { return [expr {$stage == 1 ? "o${prev}p" : "o${prev}n"}] }
        sp - sn - tp - tn - cm { return $net$stage }
        default { return $net }
    }
}

set local_u {outp outn cmo d1 cmo3}
set local_l {cmo d1 cmo3 cs ct}

# a pin on Metal2 to its track; a narrow cell's gate first steps aside
proc pin_to_track {key label px py y_track} {
    global narrow
    if {$label eq "G" && $key in $narrow} {
        set dy [expr {$y_track < $py ? 0.45 : -0.45}]
        set xg [expr {$px - 0.95}]
        vwire m1 $px $py [expr {$py + $dy}] 0.3
        via 1 $px [expr {$py + $dy}]
        hwire m2 [expr {$py + $dy}] [expr {$xg - 0.15}] [expr {$px + 0.15}] 0.3
        vwire m2 $xg [expr {$py + $dy}] $y_track 0.3
        via 2 $xg $y_track
        return
    }
    vwire m2 $px $py $y_track [expr {$label eq "G" ? 0.3 : 0.2}]
    via 2 $px $y_track
}

for {set s 1} {$s <= 4} {incr s} {
    set xs [expr {$stage_x0 + ($s - 1) * $stage_pitch}]
    set x_row [expr {$xs + $stage_gap}]

    # PMOS row
    set x $x_row
    foreach d $prow {
        lassign $d key drain gate source flip
        if {$key eq "gap"} { set x [expr {$x + $gap_width}]; continue }
        if {$key in $narrow} { set x [expr {$x + $narrow_gap - $device_gap}] }
        set pins [place $key $x $y_prow $flip]
        foreach {label net} [list D $drain G $gate S $source] {
            lassign [dict get $pins $label] px py
            pin_to_track $key $label $px $py $track_u($net)
        }
        set x [expr {$x + [cw $key] + [cell_gap $key]}]
    }

    # NMOS row
    set x $x_row
    foreach d $nrow {
        lassign $d key drain gate source flip
        if {$key eq "gap"} { set x [expr {$x + $gap_width}]; continue }
        if {$key in $narrow} { set x [expr {$x + $narrow_gap - $device_gap}] }
        set pins [place $key $x $y_nrow $flip]
        foreach {label net} [list D $drain G $gate S $source] {
            lassign [dict get $pins $label] px py
            set cn [core_net $s $net]
            pin_to_track $key $label $px $py $track_l($cn)
            track_reach $cn $px
        }
        set x [expr {$x + [cw $key] + [cell_gap $key]}]
    }

    # local tracks
    set xl0 [expr {$xs + 0.5}]
    set xl1 [expr {$xs + $stage_pitch - 0.5}]
    foreach net $local_u { hwire m3 $track_u($net) $xl0 $xl1 }
    foreach net $local_l { hwire m3 $track_l($net) $xl0 $xl1 }

    # links from channel U down to channel L in the stage's gap
    # The order is symmetric, with cmo and cmo3 linked twice, so both outputs have the same
    # neighbours (outn beside a single cmo link coupled 2.4 fF to it against outp's 0.8 fF).
    set x_link [expr {$xs + 1.2}]
    foreach {net_u net_l} [list outp o${s}p cmo cmo cmo3 cmo3 d1 d1 cmo3 cmo3 cmo cmo outn o${s}n] {
        set x [m4_lane $x_link $track_u($net_u) $track_l($net_l)]
        via 3 $x $track_u($net_u)
        via 3 $x $track_l($net_l)
        set x_link [expr {$x_link + 0.9}]
    }
}

# TAPS AND WELL
rect nwell [expr {$core_x0 + 4.0}] $y_nwell [expr {$core_x1 - 1.0}] $y_nwell_top
rect nsd [expr {$core_x0 + 5.0}] $y_ntap [expr {$core_x1 - 2.0}] [expr {$y_ntap + 1.0}]
rect nsc [expr {$core_x0 + 5.3}] [expr {$y_ntap + 0.3}] [expr {$core_x1 - 2.3}] [expr {$y_ntap + 0.7}]
rect m1 [expr {$core_x0 + 0.5}] [expr {$y_ntap + 0.2}] [expr {$core_x1 - 2.2}] [expr {$y_ntap + 0.8}]
rect psd [expr {$core_x0 + 1.0}] $y_ptap [expr {$core_x1 - 1.0}] [expr {$y_ptap + 1.0}]
rect psc [expr {$core_x0 + 1.3}] [expr {$y_ptap + 0.3}] [expr {$core_x1 - 1.3}] [expr {$y_ptap + 0.7}]
rect m1 [expr {$core_x0 + 0.5}] [expr {$y_ptap + 0.2}] [expr {$core_x1 - 1.2}] [expr {$y_ptap + 0.8}]

# rails onto the supply tracks at the left end
set x_supply [expr {$core_x0 + 1.5}]
via 1 $x_supply [expr {$y_ntap + 0.5}]
vwire m2 $x_supply [expr {$y_ntap + 0.5}] $track_u(vddb)
foreach net {vdd vdda vddb} { via 2 $x_supply $track_u($net) }
via 1 $x_supply [expr {$y_ptap + 0.5}]
vwire m2 $x_supply [expr {$y_ptap + 0.5}] $track_l(vss)
foreach net [concat $shields vss] { via 2 $x_supply $track_l($net) }

# the bypass row's supplies and gate lines up the left end
stack $x_sw_vss [expr {$y_sw_ptap + 0.5}] 1 4
vwire m4 $x_sw_vss [expr {$y_sw_ptap + 0.5}] $track_l(vss)
via 3 $x_sw_vss $track_l(vss)
stack $x_sw_vdd [expr {$y_sw_ntap + 0.5}] 1 4
vwire m4 $x_sw_vdd [expr {$y_sw_ntap + 0.5}] $track_u(vdd)
via 3 $x_sw_vdd $track_u(vdd)
stack $x_sw_rngb $y_strap_n 2 4
vwire m4 $x_sw_rngb $y_strap_n $track_u(rngb)
via 3 $x_sw_rngb $track_l(rngb)
via 3 $x_sw_rngb $track_u(rngb)
stack $x_sw_rng $y_strap_p 2 4
vwire m4 $x_sw_rng $y_strap_p $track_u(rng)
via 3 $x_sw_rng $track_u(rng)
foreach x [list $x_sw_vss $x_sw_vdd $x_sw_rngb $x_sw_rng] { m4_keep [expr {$x - 0.2}] $y_sw_ptap [expr {$x + 0.2}] $track_u(vddb) }

# MIM ROW
# Outputs left to right: 1p 2p 3p 4p 4n 3n 2n 1n, so each stage's two capacitors share the row's centre.
# Top plates to the outputs by a TopMetal1 lead and an M4 vertical, bottom plates joined on M5 to vss.
set mim_order {o1p o2p o3p o4p o4n o3n o2n o1n}
for {set k 0} {$k < 8} {incr k} {
    set net [lindex $mim_order $k]
    set xm [expr {$x_mim0 + $k * $mim_pitch}]
    set pins [place mim $xm $y_mim]
    set xc [expr {$xm + [cw mim] / 2.0}]
    set x [m4_lane $xc $y_mim_pad $track_l($net)]
    set y_plate [expr {$y_mim + 0.6 + 0.2}]
    rect m6 [expr {$x - 0.82}] [expr {$y_mim_pad - 0.82}] [expr {$x + 0.82}] [expr {$y_plate + 1.0}]
    rect m5 [expr {$x - 0.41}] [expr {$y_mim_pad - 0.41}] [expr {$x + 0.41}] [expr {$y_mim_pad + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y_mim_pad - 0.31}] [expr {$x + 0.31}] [expr {$y_mim_pad + 0.31}]
    via 4 $x $y_mim_pad
    via 3 $x $track_l($net)
    if {$k < 7} {
        rect m5 [expr {$xm + [cw mim] - 0.1}] $y_mim [expr {$xm + $mim_pitch + 0.1}] [expr {$y_mim + [ch mim]}]
    }
}

# bottom plates to vss down the left end
set x_mim_vss [expr {$core_x0 + 3.5}]
rect m5 [expr {$x_mim_vss - 1.0}] [expr {$y_mim + [ch mim] - 4.0}] [expr {$x_mim0 + 0.1}] [expr {$y_mim + [ch mim]}]
vwire m5 $x_mim_vss $track_l(vss) [expr {$y_mim + [ch mim]}] 2.0
stack $x_mim_vss $track_l(vss) 3 5

# GLOBAL TRACKS
foreach net [concat $outputs $shields {rngb vtail vtail3 vcmb vcmref vss}] {
    hwire m3 $track_l($net) $core_x0 $core_x1
}
foreach net {rng rngb vload3 vload vdd vdda vddb} {
    hwire m3 $track_u($net) $core_x0 $core_x1
}
foreach base {cm sp sn tp tn} {
    for {set s 1} {$s <= 4} {incr s} {
        lassign $reach($base$s) a b
        hwire m3 $track_l($base$s) [expr {$a - 0.3}] [expr {$b + 0.3}]
    }
}

# PORTS
set x_label [expr {$core_x0 + 0.3}]
port_label vdd metal3 $x_label $track_u(vdd)
port_label vss metal3 $x_label $track_l(vss)
foreach net {o1p o1n o2p o2n o3p o3n o4p o4n vtail vtail3 vcmb vcmref rngb} {
    port_label $net metal3 $x_label $track_l($net)
}
foreach net {vload vload3 rng} {
    port_label $net metal3 $x_label $track_u($net)
}

# WRITE
select top cell
puts "pr_core bbox [box values]"
drc catchup
drc check
puts "magic drc count: [drc list count total]"
# Magic renames the cell when it saves to a path, so it saves from inside the folder.
cd $out_dir
gds write pr_core_raw.gds
save pr_core
quit -noprompt
