# trim capacitor, square side in um
set trim_side 3.65

set out_dir build/layout
units microns
snap internal

# geometry
set track_pitch 0.6
set track_width 0.3
set spine_pitch 0.8
set spine_width 0.3
set device_gap 0.6
set unit_side 14.0
set unit_gap 6.0

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# device cells and their terminals
array set cell_of {}
proc device_cell {model w l nf} {
    global cell_of
    set key "$model $w $l $nf"
    if {[info exists cell_of($key)]} {
        return $cell_of($key)
    }
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf botc 0 topc 1 viagate 0]
    load $name
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        set first D
        set second S
        set gate G
    } else {
        set first D0
        set second S1
        set gate G0
    }
    findlabel $first
    set x0 [lindex [box values] 0]
    set ystrip [lindex [box values] 1]
    findlabel $second
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel $gate
    set xgate [lindex [box values] 0]
    set ygate [lindex [box values] 1]
    set cell_of($key) [list $name $bbox $x0 $pitch $ystrip $xgate $ygate]
    return $cell_of($key)
}

# terminals: net x y layer channel cover
set terminals {}
set jumpers {}

# one row of devices; a segment is {well_net device ...}, a device is {model w l nf d g s}
proc row {name kind flip segments} {
    global rows device_gap
    set x 0.0
    set height 0.0
    set placed {}
    set wells {}
    foreach segment $segments {
        set well [lindex $segment 0]
        set x [expr {$x + 1.6}]
        set start $x
        foreach device [lrange $segment 1 end] {
            if {[lindex $device 0] eq "at"} {
                set x [expr {max($x, [lindex $device 1])}]
                continue
            }
            lassign $device model w l nf d g s
            set info [device_cell $model $w $l $nf]
            lassign [lindex $info 1] bx0 by0 bx1 by1
            lappend placed [list $x $info $d $g $s $nf]
            set x [expr {$x + $bx1 - $bx0 + $device_gap}]
            set height [expr {max($height, $by1 - $by0)}]
        }
        lappend wells [list $well [expr {$start - 1.6}] [expr {$x - $device_gap + 1.6}]]
        set x [expr {$x + 4.0}]
    }
    lappend rows [list $name $kind $flip $placed $wells $height]
}

# x of strip k and of gate k of a device placed with its left edge at x
proc strip_x {x info k} {
    lassign $info name bbox x0 pitch
    return [expr {$x - [lindex $bbox 0] + $x0 + $k * $pitch}]
}

proc gate_x {x info k} {
    lassign $info name bbox x0 pitch ystrip xgate
    return [expr {$x - [lindex $bbox 0] + $xgate + $k * $pitch}]
}

# source array: two rows of eight units and the slow unit, vbp (1 to 8) and vbp_hi (9 to 16)
# interleaved, every pattern symmetric about the array's centre
set dummy_source {sg13_lv_pmos 1 9 1 vdd vdd vdd}
set dummy_cascode {sg13_lv_pmos 1 1 1 vdd vdd vdd}
proc unit_pair {unit} {
    global dummy_source dummy_cascode
    if {$unit eq "s"} {
        return [list {sg13_lv_pmos 1 9 1 s_slow_cascode vbp vdd} {sg13_lv_pmos 1 1 1 s_slow_tail vbpc s_slow_cascode}]
    } elseif {$unit eq "d"} {
        return [list $dummy_source $dummy_cascode]
    }
    set gate [expr {$unit <= 8 ? "vbp" : "vbp_hi"}]
    return [list [list sg13_lv_pmos 1 9 1 r_c$unit $gate vdd] [list sg13_lv_pmos 1 1 1 r_tail vbpc r_c$unit]]
}

# cascodes face their own sources, so each drain reaches its cascode by a straight strap
proc array_rows {order} {
    global rows
    set sources {}
    set cascodes {}
    foreach unit [concat d $order d] {
        lassign [unit_pair $unit] source cascode
        lappend sources $source
        lappend cascodes $cascode
    }
    set rows {}
    row probe p 0 [list [list vdd {at 12.0} {*}$sources]]
    set aligned {}
    foreach placed [lindex $rows 0 3] cascode $cascodes {
        lassign $placed x info
        lassign $cascode model w l nf
        set at [expr {[strip_x $x $info 0] - [strip_x 0 [device_cell $model $w $l $nf] 1]}]
        lappend aligned [list at $at] $cascode
    }
    return [list [linsert $sources 0 {at 12.0}] $aligned]
}
lassign [array_rows {9 1 10 2 s 3 11 4 12}] upper_sources upper_cascodes
lassign [array_rows {5 13 6 14 d 15 7 16 8}] lower_sources lower_cascodes
set rows {}
set jumper_nets {s_slow_cascode}
foreach unit {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
    lappend jumper_nets r_c$unit
}

# steering
set steering {
    {sg13_lv_pmos 2 0.2 1 vin r_gate_on r_tail}
    {sg13_lv_pmos 2 0.2 1 r_dump r_gate_off r_tail}
    {sg13_lv_pmos 0.5 0.2 1 v0 s_gate_rd s_slow_tail}
    {sg13_lv_pmos 0.5 0.2 1 s_slow_dump s_gate_idle s_slow_tail}
}

# integrator, switches and drivers, p side
set p_devices {
    {sg13_lv_pmos 11 2 4 t_nb vbpl vdd}
    {sg13_lv_pmos 5 1 4 vout vbplc t_nb}
    {sg13_lv_pmos 2 2 1 t_tn vbpl vdd}
    {sg13_lv_pmos 0.5 0.5 1 t_gn t_na t_tn}
    {sg13_lv_pmos 0.5 0.5 1 t_dn vbnc t_tn}
    {sg13_lv_pmos 4 0.5 1 t_plate t_s12_b vref}
    {sg13_lv_pmos 8 0.5 2 t_plate t_s0_b vout}
    {sg13_lv_pmos 1 0.13 1 t_rst_b rst vdd}
    {sg13_lv_pmos 1 0.13 1 t_rst_i t_rst_b vdd}
    {sg13_lv_pmos 0.3 1 1 t_dly1 t_rst_i vdd}
    {sg13_lv_pmos 0.3 1 1 t_dly2 t_dly1 vdd}
    {sg13_lv_pmos 1 0.13 1 t_s12_b t_rst_i vdd}
    {sg13_lv_pmos 1 0.13 1 t_s12_b t_dly2 vdd}
    {sg13_lv_pmos 1 0.13 1 t_s12 t_s12_b vdd}
    {sg13_lv_pmos 2 0.13 1 t_nor t_rst_i vdd}
    {sg13_lv_pmos 2 0.13 1 t_s0 t_dly2 t_nor}
    {sg13_lv_pmos 1 0.13 1 t_s0_b t_s0 vdd}
    {sg13_lv_pmos 1 0.13 1 r_on_b ramp_on vdd}
    {sg13_lv_pmos 1 0.13 1 r_on_x r_on_b vdd}
    {sg13_lv_pmos 4 0.13 1 r_stack_on r_on_x vdd}
    {sg13_lv_pmos 4 0.13 1 r_gate_on r_gate_off r_stack_on}
    {sg13_lv_pmos 4 0.13 1 r_stack_off r_on_b vdd}
    {sg13_lv_pmos 4 0.13 1 r_gate_off r_gate_on r_stack_off}
    {sg13_lv_pmos 1 0.13 1 s_smp_b w_smp_track vdd}
    {sg13_lv_pmos 1 0.13 1 s_rd_b rd vdd}
    {sg13_lv_pmos 1 0.13 1 s_rd_x s_rd_b vdd}
    {sg13_lv_pmos 1 0.13 1 s_gate_bottom s_smp_b vdd}
    {sg13_lv_pmos 1 0.13 1 s_gate_bottom s_rd_b vdd}
    {sg13_lv_pmos 0.6 0.5 1 s_delay_1 s_smp_b vdd}
    {sg13_lv_pmos 0.6 0.5 1 s_delay_2 s_delay_1 vdd}
    {sg13_lv_pmos 0.6 0.5 1 s_delay_3 s_delay_2 vdd}
    {sg13_lv_pmos 0.3 1 1 s_gate_p s_delay_3 vdd}
    {sg13_lv_pmos 0.3 1 1 s_gate_n s_gate_p vdd}
    {sg13_lv_pmos 2 0.13 1 s_stack_rd s_rd_x vdd}
    {sg13_lv_pmos 2 0.13 1 s_gate_rd s_gate_idle s_stack_rd}
    {sg13_lv_pmos 2 0.13 1 s_stack_idle s_rd_b vdd}
    {sg13_lv_pmos 2 0.13 1 s_gate_idle s_gate_rd s_stack_idle}
    {sg13_lv_pmos 1 0.13 1 w_stack smp vdd}
    {sg13_lv_pmos 1 0.13 1 w_track_b rst w_stack}
    {sg13_lv_pmos 1 0.13 1 w_smp_track w_track_b vdd}
}

# sampler top switch, in its own well on vout
set vout_well {
    {sg13_lv_pmos 12 0.5 1 v0 s_gate_p vout}
}

# n side
set n_devices {
    {sg13_lv_nmos 5 0.5 4 t_na vin vss}
    {sg13_lv_nmos 8 0.5 2 vout t_gn t_na}
    {sg13_lv_nmos 1 2 1 t_dn t_dn vss}
    {sg13_lv_nmos 1 2 1 t_gn t_dn vss}
    {sg13_lv_nmos 1 0.5 1 vin t_s12 vout}
    {sg13_lv_nmos 0.5 0.5 1 vin t_s12_b vin}
    {sg13_lv_nmos 2 0.5 1 t_plate t_s12 vref}
    {sg13_lv_nmos 4 0.5 2 t_plate t_s0 vout}
    {sg13_lv_nmos 6 0.5 1 vout s_gate_n v0}
    {sg13_lv_nmos 2 0.13 1 s_plate s_gate_bottom vss}
    {sg13_lv_nmos 0.5 0.13 1 t_rst_b rst vss}
    {sg13_lv_nmos 0.5 0.13 1 t_rst_i t_rst_b vss}
    {sg13_lv_nmos 0.3 1 1 t_dly1 t_rst_i vss}
    {sg13_lv_nmos 0.3 1 1 t_dly2 t_dly1 vss}
    {sg13_lv_nmos 1 0.13 1 t_s12_b t_rst_i t_nand}
    {sg13_lv_nmos 1 0.13 1 t_nand t_dly2 vss}
    {sg13_lv_nmos 0.5 0.13 1 t_s12 t_s12_b vss}
    {sg13_lv_nmos 0.5 0.13 1 t_s0 t_rst_i vss}
    {sg13_lv_nmos 0.5 0.13 1 t_s0 t_dly2 vss}
    {sg13_lv_nmos 0.5 0.13 1 t_s0_b t_s0 vss}
    {sg13_lv_nmos 4 2 1 r_dump r_dump vss}
    {sg13_lv_nmos 0.5 0.13 1 r_on_b ramp_on vss}
    {sg13_lv_nmos 0.5 0.13 1 r_on_x r_on_b vss}
    {sg13_lv_nmos 1.5 0.13 1 r_gate_on r_on_x vss}
    {sg13_lv_nmos 1.5 0.13 1 r_gate_on r_gate_off vss}
    {sg13_lv_nmos 1.5 0.13 1 r_gate_off r_on_b vss}
    {sg13_lv_nmos 1.5 0.13 1 r_gate_off r_gate_on vss}
    {sg13_lv_nmos 0.3 9 1 s_slow_dump s_slow_dump vss}
    {sg13_lv_nmos 0.5 0.13 1 s_smp_b w_smp_track vss}
    {sg13_lv_nmos 0.5 0.13 1 s_rd_b rd vss}
    {sg13_lv_nmos 0.5 0.13 1 s_rd_x s_rd_b vss}
    {sg13_lv_nmos 1 0.13 1 s_gate_bottom s_smp_b s_stack_bottom}
    {sg13_lv_nmos 1 0.13 1 s_stack_bottom s_rd_b vss}
    {sg13_lv_nmos 0.3 0.5 1 s_delay_1 s_smp_b vss}
    {sg13_lv_nmos 0.3 0.5 1 s_delay_2 s_delay_1 vss}
    {sg13_lv_nmos 0.3 0.5 1 s_delay_3 s_delay_2 vss}
    {sg13_lv_nmos 0.3 1 1 s_gate_p s_delay_3 vss}
    {sg13_lv_nmos 0.3 1 1 s_gate_n s_gate_p vss}
    {sg13_lv_nmos 0.5 0.13 1 s_gate_rd s_rd_x vss}
    {sg13_lv_nmos 0.5 0.13 1 s_gate_rd s_gate_idle vss}
    {sg13_lv_nmos 0.5 0.13 1 s_gate_idle s_rd_b vss}
    {sg13_lv_nmos 0.5 0.13 1 s_gate_idle s_gate_rd vss}
    {sg13_lv_nmos 0.5 0.13 1 w_track_b smp vss}
    {sg13_lv_nmos 0.5 0.13 1 w_track_b rst vss}
    {sg13_lv_nmos 0.5 0.13 1 w_smp_track w_track_b vss}
}

# rows from the bottom up
row n_side n 1 [list [list vss {*}$n_devices]]
row p_side p 0 [list [list vdd {*}$p_devices] [list vout {*}$vout_well]]
row lower_sources p 1 [list [list vdd {*}$lower_sources]]
row lower_cascodes p 0 [list [list vdd {*}$lower_cascodes]]
row upper_cascodes p 1 [list [list vdd {*}$steering {*}$upper_cascodes]]
row upper_sources p 0 [list [list vdd {*}$upper_sources]]

# capacitor array: C0 on the corners, CF in the centre, dummies between, all in a ring of
# dummies; the trim takes the ring's place beside CF
set unit_pitch [expr {$unit_side + 1.2 + $unit_gap}]
set row_pitch [expr {$unit_side + 1.2 + 2.0}]
set cap_x0 4.0
set units {
    {1 1 v0 s_plate} {2 1 vss vss} {3 1 v0 s_plate}
    {1 2 vss vss} {2 2 vin t_plate} {3 2 vss vss}
    {1 3 v0 s_plate} {2 3 vss vss} {3 3 v0 s_plate}
}
foreach column {0 1 2 3 4} {
    foreach unit_row {0 1 2 3 4} {
        if {$column in {0 4} || $unit_row in {0 4}} {
            if {$column != 4 || $unit_row != 2} {
                lappend units [list $column $unit_row vss vss]
            }
        }
    }
}

# metal4 lines in the gap left of each column, a grounded one between the plates
array set gap_nets {0 {vss} 1 {v0 vss s_plate} 2 {vin vss t_plate} 3 {v0 vss s_plate} 4 {vin vss t_plate}}
proc line_x {column net} {
    global cap_x0 unit_pitch gap_nets
    return [expr {$cap_x0 + $column * $unit_pitch + 2.2 + [lsearch $gap_nets($column) $net] * 1.0}]
}

# channel contents and the x of every terminal
proc channel_add {channel net x} {
    global channel_nets span
    lappend span($channel,$net) $x
    if {![info exists channel_nets($channel)] || $net ni $channel_nets($channel)} {
        lappend channel_nets($channel) $net
    }
}

array set channel_nets {}
array set span {}
set channel_order {}
foreach r $rows {
    lassign $r name kind flip placed wells
    lappend channel_order {*}[expr {$flip ? [list $name.gate $name.sd] : [list $name.sd $name.gate]}]
    foreach p $placed {
        lassign $p x info d g s nf
        for {set k 0} {$k < $nf} {incr k} {
            channel_add $name.gate $g [gate_x $x $info $k]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $s : $d}]
            if {$net ni $jumper_nets} {
                channel_add $name.sd $net [strip_x $x $info $k]
            }
        }
    }
    foreach w $wells {
        channel_add $name.gate [lindex $w 0] [expr {[lindex $w 1] + 0.8}]
    }
}
lappend channel_order caps
foreach column {0 1 2 3 4} {
    foreach net $gap_nets($column) {
        channel_add caps $net [line_x $column $net]
    }
}

# nets that set the gain keep a supply track or an empty one between them and their neighbours
set sensitive {vin vout v0 t_plate}

# the steering tails stay bare, because their charge at each switch bends the ramp
set lonely {r_tail s_slow_tail}
proc order_channel {nets} {
    global sensitive lonely
    set quiet {}
    set loud {}
    set bare {}
    set supplies {}
    foreach net [lsort $nets] {
        if {$net in $sensitive} {
            lappend loud $net
        } elseif {$net in $lonely} {
            lappend bare $net
        } elseif {$net in {vdd vss}} {
            lappend supplies $net
        } else {
            lappend quiet $net
        }
    }
    set result $quiet
    foreach net $loud {
        set supplies [lassign $supplies separator]
        lappend result $separator $net
    }
    foreach net $bare {
        lappend result "" $net ""
    }
    return [concat $result $supplies]
}
foreach channel [array names channel_nets] {
    set channel_nets($channel) [order_channel $channel_nets($channel)]
}

# spines on metal4 for every net that leaves its channel, and for every port
set ports {vdd vss vbp vbp_hi vbpc vbnc vbpl vbplc vref ramp_on rst smp rd vout v0}
array set net_channels {}
foreach channel $channel_order {
    foreach net $channel_nets($channel) {
        if {$net ne ""} {
            lappend net_channels($net) [lsearch $channel_order $channel]
        }
    }
}
set spine_nets {}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] > 1 || $net in $ports} {
        lappend spine_nets $net
    }
}

# each spine as near the middle of its own terminals as the others let it
set occupied {}
foreach column {0 1 2 3 4} {
    foreach net $gap_nets($column) {
        lappend occupied [list [line_x $column $net] [expr {[llength $channel_order] - 1}] 1e9 0 $net]
    }
}

# A spine that reaches the capacitor channel either runs on its own net's line there or keeps metal4
# spacing from every line, because the lines start just above that channel's last track.
proc spine_free {x y0 y1 loud net} {
    global occupied spine_pitch spine_width
    foreach o $occupied {
        lassign [concat $o {{}}] ox oy0 oy1 oloud line
        set clear [expr {$line eq "" ? $spine_pitch * (1 + $loud + $oloud) : $spine_width + 0.22}]
        if {$line eq $net && abs($x - $ox) < 0.001} {
            continue
        }
        if {abs($x - $ox) < $clear && $y0 <= $oy1 && $oy0 <= $y1} {
            return 0
        }
    }
    return 1
}
set ordered [concat [lmap net $spine_nets {expr {$net in $sensitive ? $net : [continue]}}] \
    [lmap net $spine_nets {expr {$net in $sensitive ? [continue] : $net}}]]
array set spine_x {}
foreach net $ordered {
    set xs {}
    foreach key [array names span *,$net] {
        lappend xs {*}$span($key)
    }
    set xs [lsort -real $xs]
    set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.05) * 0.05}]
    set ys [lsort -integer $net_channels($net)]
    set y0 [lindex $ys 0]
    set y1 [lindex $ys end]
    set loud [expr {$net in $sensitive}]
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$middle + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * $spine_pitch / 2}]
        if {[spine_free $x $y0 $y1 $loud $net]} {
            break
        }
    }
    set spine_x($net) $x
    lappend occupied [list $x $y0 $y1 $loud]
    foreach key [array names span *,$net] {
        lappend span($key) $x
    }
}

# quiet tracks share a height where their spans leave room; the others keep their own
proc pack_channel {channel} {
    global channel_nets span sensitive lonely
    set quiet {}
    set slots {}
    foreach net $channel_nets($channel) {
        if {$net eq "" || $net in $sensitive || $net in $lonely || $net in {vdd vss}} {
            lappend slots [list $net]
        } else {
            set xs [lsort -real $span($channel,$net)]
            lappend quiet [list $net [lindex $xs 0] [lindex $xs end]]
        }
    }
    set heights {}
    foreach item [lsort -real -index 1 $quiet] {
        lassign $item net left right
        set placed 0
        for {set i 0} {$i < [llength $heights]} {incr i} {
            lassign [lindex $heights $i] nets end
            if {$left > $end + 1.0} {
                lset heights $i [list [concat $nets [list $net]] $right]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend heights [list [list $net] $right]
        }
    }
    return [concat [lmap height $heights {lindex $height 0}] $slots]
}

proc place_channel {channel} {
    global y channel_y track_pitch
    set y [expr {$y + 0.8}]
    foreach slot [pack_channel $channel] {
        foreach net $slot {
            set channel_y($channel,$net) $y
        }
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 0.5}]
}

# vertical plan
set y 0.0
set row_y {}
foreach r $rows {
    lassign $r name kind flip placed wells height
    if {$flip} {
        place_channel $name.gate
        set tap_y [expr {$y + 0.4}]
        set y [expr {$tap_y + 1.0 + 0.8}]
        set far_y [expr {$y + $height + 0.8}]
        lappend row_y [list $y $tap_y $far_y]
        set y [expr {$far_y + 1.0 + 0.6}]
        place_channel $name.sd
    } else {
        place_channel $name.sd
        set far_y [expr {$y + 0.6}]
        set y [expr {$far_y + 1.0 + 0.8}]
        set tap_y [expr {$y + $height + 0.8}]
        lappend row_y [list $y $tap_y $far_y]
        set y [expr {$tap_y + 1.0 + 0.4}]
        place_channel $name.gate
    }
}
place_channel caps
set cap_y0 [expr {$y + 1.0}]

cellname create core
load core

# devices, wells and taps
foreach r $rows ry $row_y {
    lassign $r name kind flip placed wells height
    lassign $ry base tap_y far_y
    foreach p $placed {
        lassign $p x info d g s nf
        lassign $info cell bbox x0 pitch ystrip xgate ygate
        lassign $bbox bx0 by0 bx1 by1
        box values $x $base $x $base
        set ox [expr {$x - $bx0}]
        if {$flip} {
            getcell $cell v
            set oy [expr {$base + $by1}]
            set sign -1
        } else {
            getcell $cell
            set oy [expr {$base - $by0}]
            set sign 1
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $s : $d}]
            set tx [expr {$ox + $x0 + $k * $pitch}]
            set ty [expr {$oy + $sign * $ystrip}]
            rect metal1 [expr {$tx - 0.15}] [expr {min($ty, $ty - $sign * 0.45)}] [expr {$tx + 0.15}] [expr {max($ty, $ty - $sign * 0.45)}]
            if {$net in $jumper_nets} {
                lappend jumpers [list $net $tx $ty]
            } else {
                lappend terminals [list $net $tx $ty m2 $name.sd 0]
            }
        }

        # gate vias stand off the pad, clear of the strips' metal2
        for {set k 0} {$k < $nf} {incr k} {
            set tx [expr {$ox + $xgate + $k * $pitch}]
            set ty [expr {$oy + $sign * $ygate}]
            rect metal1 [expr {$tx - 0.15}] [expr {min($ty, $ty + $sign * 0.5)}] [expr {$tx + 0.15}] [expr {max($ty, $ty + $sign * 0.5)}]
            set ty [expr {$ty + $sign * 0.35}]
            via via1 $tx $ty
            lappend terminals [list $g $tx $ty m2 $name.gate 1]
        }
    }
    foreach w $wells {
        lassign $w net x0 x1
        if {$kind eq "p"} {
            set diffusion ntap
            set contact ntapc
            rect nwell [expr {$x0 - 0.4}] [expr {min($far_y, $tap_y) - 0.4}] [expr {$x1 + 0.4}] [expr {max($far_y, $tap_y) + 1.4}]
        } else {
            set diffusion ptap
            set contact ptapc
        }

        # guard ring, one micron wide
        set low [expr {min($tap_y, $far_y)}]
        set high [expr {max($tap_y, $far_y) + 1.0}]
        foreach side [list [list $x0 $tap_y $x1 [expr {$tap_y + 1.0}]] [list $x0 $far_y $x1 [expr {$far_y + 1.0}]] \
                [list $x0 $low [expr {$x0 + 1.0}] $high] [list [expr {$x1 - 1.0}] $low $x1 $high]] {
            lassign $side sx0 sy0 sx1 sy1
            rect $diffusion $sx0 $sy0 $sx1 $sy1
            rect $contact [expr {$sx0 + 0.3}] [expr {$sy0 + 0.3}] [expr {$sx1 - 0.3}] [expr {$sy1 - 0.3}]
            rect metal1 [expr {$sx0 + 0.2}] [expr {$sy0 + 0.2}] [expr {$sx1 - 0.2}] [expr {$sy1 - 0.2}]
        }
        set tx [expr {$x0 + 0.8}]
        via via1 $tx [expr {$tap_y + 0.5}]
        lappend terminals [list $net $tx [expr {$tap_y + 0.5}] m2 $name.gate 1]
    }
}

# capacitor units and their tabs
array set line_top {}

proc raise_line {column net y} {
    global line_top
    if {![info exists line_top($column,$net)] || $line_top($column,$net) < $y} {
        set line_top($column,$net) $y
    }
}

proc cap_unit {column center_y side top bottom} {
    global unit_pitch unit_gap cap_x0
    set left [expr {$cap_x0 + $unit_gap + $column * $unit_pitch}]
    set half [expr {$side / 2.0 + 0.6}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    load core
    box values $left [expr {$center_y - $half}] $left [expr {$center_y - $half}]
    getcell $cell

    # bottom plate tab on metal5
    set line_x [line_x $column $bottom]
    set tab_y [expr {$center_y - min(3.0, $side / 2.0 - 0.15)}]
    rect metal5 [expr {$line_x - 0.3}] [expr {$tab_y - 0.3}] [expr {$left + 0.3}] [expr {$tab_y + 0.3}]
    via via4 $line_x $tab_y
    raise_line $column $bottom $tab_y

    # top plate tab on the top metal, down through an island of metal5
    set line_x [line_x $column $top]
    set tab_y [expr {$center_y + min(3.0, $side / 2.0 - 1.02)}]
    rect metal6 [expr {$line_x - 0.82}] [expr {$tab_y - 0.82}] [expr {$left + 1.2}] [expr {$tab_y + 0.82}]
    rect metal5 [expr {$line_x - 0.4}] [expr {$tab_y - 0.4}] [expr {$line_x + 0.4}] [expr {$tab_y + 0.4}]
    rect via5 [expr {$line_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$line_x + 0.31}] [expr {$tab_y + 0.31}]
    via via4 $line_x $tab_y
    raise_line $column $top $tab_y
}

foreach u $units {
    lassign $u column unit_row top bottom
    cap_unit $column [expr {$cap_y0 + $unit_row * $row_pitch + $unit_side / 2.0 + 0.6}] $unit_side $top $bottom
}
cap_unit 4 [expr {$cap_y0 + 2 * $row_pitch + $unit_side / 2.0 + 0.6}] $trim_side vin t_plate

foreach column {0 1 2 3 4} {
    foreach key [array names line_top $column,*] {
        raise_line $column vss $line_top($key)
    }
    foreach net $gap_nets($column) {
        lappend terminals [list $net [line_x $column $net] [expr {$line_top($column,$net) + 0.2}] m4 caps 0]
    }
}

# stubs from every terminal to its own track
array set track_span {}
foreach t $terminals {
    lassign $t net x ty layer channel cover
    set track [expr {$channel_y($channel,$net)}]
    set end [expr {$track > $ty ? $track + 0.15 : $track - 0.15}]
    if {$cover} {
        set ty [expr {$track > $ty ? $ty - 0.15 : $ty + 0.15}]
    }
    if {$layer eq "m2"} {
        rect metal2 [expr {$x - 0.1}] [expr {min($ty, $end)}] [expr {$x + 0.1}] [expr {max($ty, $end)}]
        via via2 $x $track
    } else {
        rect metal4 [expr {$x - 0.15}] [expr {min($ty, $end)}] [expr {$x + 0.15}] [expr {max($ty, $end)}]
        via via3 $x $track
    }
    lappend track_span($channel,$net) $x
}

# tracks, joined to the spines
array set spine_span {}
foreach key [array names track_span] {
    lassign [split $key ,] channel net
    set xs $track_span($key)
    set track $channel_y($channel,$net)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        via via3 $spine_x($net) $track
        lappend spine_span($net) $track
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$track - $track_width / 2}] [expr {[lindex $xs end] + 0.25}] [expr {$track + $track_width / 2}]
}

# straps from each source drain to its own cascode
foreach net $jumper_nets {
    set ends {}
    foreach j $jumpers {
        if {[lindex $j 0] eq $net} {
            lappend ends $j
        }
    }
    lassign [lindex $ends 0] name x0 y0
    lassign [lindex $ends 1] name x1 y1
    if {[llength $ends] != 2 || abs($x0 - $x1) > 0.001} {
        error "strap $net is not straight"
    }
    rect metal2 [expr {$x0 - 0.1}] [expr {min($y0, $y1)}] [expr {$x0 + 0.1}] [expr {max($y0, $y1)}]
}

# spines and port labels
set index 0
foreach net $spine_nets {
    set ys [lsort -real $spine_span($net)]
    set x $spine_x($net)
    set y0 [expr {[lindex $ys 0] - 0.25}]
    set y1 [expr {[lindex $ys end] + 0.25}]
    rect metal4 [expr {$x - $spine_width / 2}] $y0 [expr {$x + $spine_width / 2}] $y1
    if {$net in $ports} {
        box values [expr {$x - $spine_width / 2}] [expr {$y1 - 0.3}] [expr {$x + $spine_width / 2}] $y1
        label $net c metal4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
puts "core bbox [box values]"
file mkdir $out_dir
gds write $out_dir/core.gds
quit -noprompt
