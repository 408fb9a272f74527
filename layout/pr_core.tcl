# fixed MIM side, as XCp and XCn in spice/pr_stage.spice (change both together)
set mim_side 38.9

# loss resistor halves and Rs, rsil 637u and rhigh 20.35u each
set rsil_nx 14
set rhigh_len 20.35

# Magic reads fourteen 45.29 um segments of the generator's snake as 637 um (bends included)
set rsil_seg 45.29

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

# Fingers follow the schematic. The tails, loads and CMFB share mirror devices in pr_bias, so they
# keep their finger width, and the input pair has two 4u fingers a side to be interdigitated.
device_cell pair   sg13g2::sg13_lv_nmos w 4 l 4 nf 1 guard 0 topc 1 botc 0
device_cell tail   sg13g2::sg13_lv_nmos w 8 l 2 nf 1 guard 0 topc 1 botc 0
device_cell cmtail sg13g2::sg13_lv_nmos w 4 l 2 nf 1 guard 0 topc 1 botc 0
device_cell cmpair sg13g2::sg13_lv_nmos w 2 l 2 nf 1 guard 0 topc 1 botc 0
device_cell load   sg13g2::sg13_lv_pmos w 4 l 3 nf 1 guard 0 topc 0 botc 1
device_cell share  sg13g2::sg13_lv_pmos w 6 l 3 nf 1 guard 0 topc 0 botc 1
device_cell rsil   sg13g2::rsil w 0.5 l $rsil_seg nx $rsil_nx snake 1 guard 0 bar 0
device_cell rhigh  sg13g2::rhigh w 2.5 l $rhigh_len guard 0 bar 0
device_cell mim    sg13g2::cap_cmim w $mim_side l $mim_side

cellname create pr_core
load pr_core
units microns
snap internal

proc cw {key} { global cells; return [dict get $cells $key w] }
proc ch {key} { global cells; return [dict get $cells $key h] }

# place a cell by its lower-left corner (flip v turns it upside down), return its pin positions
proc place {key x y {flip ""}} {
    global cells
    set c [dict get $cells $key]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq "v"} {
        getcell [dict get $c name] v
    } else {
        getcell [dict get $c name]
    }
    set pins {}
    dict for {label p} [dict get $c pins] {
        lassign $p px py
        if {$flip eq "v"} { set py [expr {[dict get $c h] - $py}] }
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
proc via {n x y} {
    global metal_names via_names
    set lo [lindex $metal_names [expr {$n - 1}]]
    set hi [lindex $metal_names $n]
    rect $lo [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $hi [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $via_names [expr {$n - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# two terminals joined on Metal3 along a channel at y, through Metal2 risers
proc channel_link {xa ya xb yb y} {
    vwire m2 $xa $ya $y
    vwire m2 $xb $yb $y
    via 2 $xa $y
    via 2 $xb $y
    hwire m3 $y [expr {$xa - 0.2}] [expr {$xb + 0.2}]
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# FLOORPLAN (um, bottom to top)

set pitch_track 0.7
set core_x0 0.5
set core_x1 371.5
set stage_x0 30.0
set stage_pitch 78.0
set stage_gap 6.0
set device_gap 0.8

# resistor array: channel B (n2), rhigh row, rsil row (upside down), channel M (n1)
set y_chan_b 1.0
set y_rhigh 8.0
set y_rsil 33.0
set y_jog 31.0
set col_pitch 11.5
set n_cols 22
set x_res0 [expr {($core_x0 + $core_x1) / 2.0 - ($n_cols - 1) / 2.0 * $col_pitch}]
set y_rsil_top [expr {$y_rsil + [ch rsil]}]
set y_chan_m [expr {$y_rsil_top + 1.5}]

# channel L under the NMOS row, top track first
# Every output runs between two vss shields, so each sees the same neighbours and none couples to
# another phase.
set outputs {o1p o1n o2p o2n o3p o3n o4p o4n}
set shields {}
set l_nets {cmo d1 shield0}
set i 1
foreach net $outputs {
    lappend l_nets $net shield$i
    lappend shields shield$i
    incr i
}
set shields [linsert $shields 0 shield0]
lappend l_nets vtail vcmb vcmref vss cs cm1 cm2 cm3 cm4 sp1 sp2 sp3 sp4 sn1 sn2 sn3 sn4
set y_chan_l0 [expr {$y_chan_m + 8 * $pitch_track + 1.5}]
set y_chan_l_top [expr {$y_chan_l0 + ([llength $l_nets] - 1) * $pitch_track}]
set i 0
foreach net $l_nets {
    set track_l($net) [expr {$y_chan_l_top - $i * $pitch_track}]
    incr i
}

# NMOS row, ptap rail, nwell with ntap rail and PMOS row
set y_nrow [expr {$y_chan_l_top + 2.0}]
set y_ptap [expr {$y_nrow + max([ch pair], [ch tail]) + 1.2}]
set y_nwell [expr {$y_ptap + 1.0 + 1.5}]
set y_ntap [expr {$y_nwell + 1.0}]
set y_prow [expr {$y_ntap + 1.0 + 1.2}]
set y_nwell_top [expr {$y_prow + max([ch load], [ch share]) + 0.6}]

# channel U over the PMOS row, bottom track first, outputs between two quiet tracks
set u_nets {d1 cmo vload outn outp vdd}
set y_chan_u0 [expr {$y_nwell_top + 1.5}]
set i 0
foreach net $u_nets {
    set track_u($net) [expr {$y_chan_u0 + $i * $pitch_track}]
    incr i
}
set y_chan_u_top $track_u(vdd)

# MIM row, lead pads under the bottom plates
set mim_gap 3.0
set mim_pitch [expr {[cw mim] + $mim_gap}]
set y_mim_pad [expr {$y_chan_u_top + 2.0}]
set y_mim [expr {$y_mim_pad + 2.5}]
set x_mim0 [expr {($core_x0 + $core_x1) / 2.0 - (8 * [cw mim] + 7 * $mim_gap) / 2.0}]

# M4 VERTICALS
# Verticals that come down into channel L (stage links, MIM leads) must keep clear of the ones that
# come up from the resistor array to the output tracks.
set m4_taken {}
# The spacing test is against 0.79 because two verticals placed 0.8 apart can come out 0.7999..
# apart in floating point, and a test against 0.8 would then move them for ever.
proc m4_claim {x} {
    global m4_taken
    set moved 1
    while {$moved} {
        set moved 0
        foreach t $m4_taken {
            if {abs($x - $t) < 0.79} { set x [expr {$t + 0.8}]; set moved 1 }
        }
    }
    lappend m4_taken $x
    return $x
}

# RESISTOR ARRAY
# Twenty units in a row between two dummy columns, each unit an rsil snake over an rhigh. Loss
# resistor m takes columns m + 1 and 20 - m (common centroid), and the four Rs the middle columns.
set loss_res {s1p s2p s3p s4p s4n s3n s2n s1n}
for {set c 0} {$c < $n_cols} {incr c} {
    set x_col($c) [expr {$x_res0 + $c * $col_pitch}]
    set rs($c) [place rsil [expr {$x_col($c) - [cw rsil] / 2.0}] $y_rsil v]
    set rh($c) [place rhigh [expr {$x_col($c) - [cw rhigh] / 2.0}] $y_rhigh]

    # The generator leaves the snake's last end 0.05 um short of its body, so a poly patch closes it.
    lassign [dict get $rs($c) R2] px py
    rect poly [expr {$px - 0.25}] [expr {$py - 0.20}] [expr {$px + 0.25}] [expr {$py + 0.15}]
}

proc term {c label} {
    global rs rh
    if {$label in {R1 R2}} { return [dict get $rs($c) $label] }
    if {$label eq "top"} { return [dict get $rh($c) R1] }
    return [dict get $rh($c) R2]
}

# a unit's rsil R2 on Metal2 down over the snake, along y_jog, to its rhigh top
proc rsil_to_rhigh {unit} {
    global y_jog
    lassign [term $unit R2] xa ya
    lassign [term $unit top] xb yb
    stack $xa $ya 1 2
    vwire m2 $xa $ya $y_jog
    hwire m2 $y_jog $xb $xa
    vwire m2 $xb $y_jog $yb
}

# stage nets of each unit
for {set m 0} {$m < 8} {incr m} {
    set name [lindex $loss_res $m]
    set stage [string index $name 1]
    set side [string index $name 2]
    set unit_i [expr {$m + 1}]
    set unit_j [expr {20 - $m}]

    # output onto rsil(i) R1, on M4 up to channel L
    lassign [term $unit_i R1] x y
    stack $x $y 1 4
    set x [m4_claim $x]
    vwire m4 $x $y $track_l(o$stage$side)
    via 3 $x $track_l(o$stage$side)

    # n1: rsil(i) R2 to rsil(j) R1 on channel M
    set y_n1 [expr {$y_chan_m + $m * $pitch_track}]
    lassign [term $unit_i R2] xa ya
    lassign [term $unit_j R1] xb yb
    stack $xa $ya 1 2
    stack $xb $yb 1 2
    channel_link $xa $ya $xb $yb $y_n1

    # rp: rsil(j) R2 down over the snake to rhigh(j) top
    rsil_to_rhigh $unit_j

    # n2: rhigh(j) bottom to rhigh(i) bottom on channel B
    set y_n2 [expr {$y_chan_b + $m * $pitch_track}]
    lassign [term $unit_i bottom] xa ya
    lassign [term $unit_j bottom] xb yb
    channel_link $xa $ya $xb $yb $y_n2

    # midpoint: rhigh(i) top on M4 up to channel L
    lassign [term $unit_i top] x y
    stack $x $y 2 4
    vwire m4 $x $y $track_l(cm$stage)
    via 3 $x $track_l(cm$stage)
}

# Rs of stage s: sp onto rsil R1, rsil R2 to rhigh top, rhigh bottom is sn
for {set s 1} {$s <= 4} {incr s} {
    set unit [expr {8 + $s}]
    lassign [term $unit R1] x y
    stack $x $y 1 4
    vwire m4 $x $y $track_l(sp$s)
    via 3 $x $track_l(sp$s)

    rsil_to_rhigh $unit

    lassign [term $unit bottom] x y
    stack $x $y 2 4
    vwire m4 $x $y $track_l(sn$s)
    via 3 $x $track_l(sn$s)
}

# dummies, every end on a ptap strip outside the array
foreach {c side} {0 -1 21 1} {
    set x_strip [expr {$x_col($c) + $side * ([cw rsil] / 2.0 + 1.2)}]
    rect psd [expr {$x_strip - 0.5}] [expr {$y_rhigh - 0.5}] [expr {$x_strip + 0.5}] [expr {$y_rsil_top + 0.5}]
    rect psc [expr {$x_strip - 0.2}] [expr {$y_rhigh - 0.2}] [expr {$x_strip + 0.2}] [expr {$y_rsil_top + 0.2}]
    rect m1 [expr {$x_strip - 0.3}] [expr {$y_rhigh - 0.3}] [expr {$x_strip + 0.3}] [expr {$y_rsil_top + 0.3}]
    foreach label {R1 R2 top bottom} {
        lassign [term $c $label] x y
        hwire m1 $y $x $x_strip
    }
    foreach label {R1 R2} {
        lassign [term $c $label] x y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# STAGES
# PMOS row: loads ABBAAB, CMFB share, CMFB diodes, all pins up to channel U.
# NMOS row: tails either side of the input pair ABBA, then the CMFB amplifier, all pins down to channel L.
# Each entry: cell, drain, gate, source.
set prow {
    {load outp vload vdd} {load outn vload vdd} {load outn vload vdd}
    {load outp vload vdd} {load outp vload vdd} {load outn vload vdd}
    {share outp cmo vdd} {share outn cmo vdd} {share cmo cmo vdd} {share d1 d1 vdd}
}
set nrow {
    {tail sp vtail vss}
    {pair outn inp sp} {pair outp inn sn} {pair outp inn sn} {pair outn inp sp}
    {tail sn vtail vss}
    {cmpair d1 cm cs} {cmtail cs vcmb vss} {cmpair cmo vcmref cs}
}

proc row_width {row} {
    global device_gap
    set w 0
    foreach d $row { set w [expr {$w + [cw [lindex $d 0]] + $device_gap}] }
    return [expr {$w - $device_gap}]
}

# stage net names onto core nets
proc core_net {stage net} {
    set prev [expr {$stage == 1 ? 4 : $stage - 1}]
    switch -- $net {
        outp { return o${stage}p }
        outn { return o${stage}n }
        inp { return [expr {$stage == 1 ? "o${prev}n" : "o${prev}p"}] }
        inn { return [expr {$stage == 1 ? "o${prev}p" : "o${prev}n"}] }
        sp - sn - cm { return $net$stage }
        default { return $net }
    }
}

set local_u {outp outn cmo d1}
set local_l {cmo d1 cs}

for {set s 1} {$s <= 4} {incr s} {
    set xs [expr {$stage_x0 + ($s - 1) * $stage_pitch}]
    set x_row [expr {$xs + $stage_gap}]
    set w_prow [row_width $prow]
    set x_nrow [expr {$x_row + ($w_prow - [row_width $nrow]) / 2.0}]

    # PMOS row
    set x $x_row
    foreach d $prow {
        lassign $d key drain gate source
        set pins [place $key $x $y_prow]
        foreach {label net} [list D $drain G $gate S $source] {
            lassign [dict get $pins $label] px py
            set y_track $track_u($net)
            vwire m2 $px $py $y_track [expr {$label eq "G" ? 0.3 : 0.2}]
            via 2 $px $y_track
        }
        set x [expr {$x + [cw $key] + $device_gap}]
    }

    # NMOS row
    set x $x_nrow
    foreach d $nrow {
        lassign $d key drain gate source
        set pins [place $key $x $y_nrow]
        foreach {label net} [list D $drain G $gate S $source] {
            lassign [dict get $pins $label] px py
            set y_track $track_l([core_net $s $net])
            vwire m2 $px $py $y_track [expr {$label eq "G" ? 0.3 : 0.2}]
            via 2 $px $y_track
        }
        set x [expr {$x + [cw $key] + $device_gap}]
    }

    # local tracks
    set xl0 [expr {$xs + 0.5}]
    set xl1 [expr {$xs + $stage_pitch - 0.5}]
    foreach net $local_u { hwire m3 $track_u($net) $xl0 $xl1 }
    foreach net $local_l { hwire m3 $track_l($net) $xl0 $xl1 }

    # links from channel U down to channel L in the stage's gap
    set x_link [expr {$xs + 1.5}]
    foreach {net_u net_l} [list outp o${s}p outn o${s}n cmo cmo d1 d1] {
        set x [m4_claim $x_link]
        via 3 $x $track_u($net_u)
        vwire m4 $x $track_u($net_u) $track_l($net_l)
        via 3 $x $track_l($net_l)
        set x_link [expr {$x_link + 1.0}]
    }
}

# global tracks
foreach net [concat $outputs $shields {vtail vcmb vcmref vss cm1 cm2 cm3 cm4 sp1 sp2 sp3 sp4 sn1 sn2 sn3 sn4}] {
    hwire m3 $track_l($net) $core_x0 $core_x1
}
foreach net {vload vdd} {
    hwire m3 $track_u($net) $core_x0 $core_x1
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
vwire m2 $x_supply [expr {$y_ntap + 0.5}] $track_u(vdd)
via 2 $x_supply $track_u(vdd)
via 1 $x_supply [expr {$y_ptap + 0.5}]
vwire m2 $x_supply [expr {$y_ptap + 0.5}] $track_l(vss)
foreach net [concat $shields vss] { via 2 $x_supply $track_l($net) }

# MIM ROW
# Outputs left to right: 1p 2p 3p 4p 4n 3n 2n 1n, so each stage's two capacitors share the row's centre.
# Top plates to the outputs by a TopMetal1 lead and an M4 vertical, bottom plates joined on M5 to vss.
set mim_order {o1p o2p o3p o4p o4n o3n o2n o1n}
for {set k 0} {$k < 8} {incr k} {
    set net [lindex $mim_order $k]
    set xm [expr {$x_mim0 + $k * $mim_pitch}]
    set pins [place mim $xm $y_mim]
    set xc [expr {$xm + [cw mim] / 2.0}]
    set x [m4_claim $xc]
    set y_plate [expr {$y_mim + 0.6 + 0.2}]
    rect m6 [expr {$x - 0.82}] [expr {$y_mim_pad - 0.82}] [expr {$x + 0.82}] [expr {$y_plate + 1.0}]
    rect m5 [expr {$x - 0.41}] [expr {$y_mim_pad - 0.41}] [expr {$x + 0.41}] [expr {$y_mim_pad + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y_mim_pad - 0.31}] [expr {$x + 0.31}] [expr {$y_mim_pad + 0.31}]
    via 4 $x $y_mim_pad
    vwire m4 $x $y_mim_pad $track_l($net)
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
hwire m3 $track_l(vss) $core_x0 [expr {$x_mim_vss + 0.2}]

# PORTS
set x_label [expr {$core_x0 + 0.3}]
port_label vdd metal3 $x_label $track_u(vdd)
port_label vss metal3 $x_label $track_l(vss)
foreach net {o1p o1n o2p o2n o3p o3n o4p o4n vtail} {
    port_label $net metal3 $x_label $track_l($net)
}
port_label vload metal3 $x_label $track_u(vload)
port_label vcmb metal3 $x_label $track_l(vcmb)
port_label vcmref metal3 $x_label $track_l(vcmref)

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
