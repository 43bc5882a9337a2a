# run from the project root, as make layout does: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out

# load reads a cell from disk when its .mag is there, so cells of an earlier run must go first
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
snap internal
drc off

proc um {value} {return "[format %.3f $value]um"}

proc place_cell {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# rectangles of one layer in a saved cell, in um
proc mag_rects {cell layer} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} {set scale 0.005}
    set rects {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $rects
}

proc bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# MRC pairs

proc mrc_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc mrc_rect {layer x1 y1 x2 y2} {
    box values [mrc_um $x1] [mrc_um $y1] [mrc_um $x2] [mrc_um $y2]
    paint $layer
}

proc mrc_via {x y} {
    mrc_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    mrc_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mrc_clear {cell} {
    load $cell
    box values -10000um -10000um 10000um 10000um
    select area
    delete
    select clear
}

# one chain of five series fingers in shared diffusion, gate horizontal, l along x.
# the generator centres the device, so w lands on a 10 nm step (1.535 is drawn as
# 1.54 and 0.805 as 0.81, both within the 1 % that lvs allows).
proc mrc_chain {w} {
    set cell mrc_chain_w[string map {. p} $w]
    if {[cellname list exists $cell] eq "0"} {
        mrc_clear $cell
        box 0 0 0 0
        sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge \
            [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] [list w $w l 18 nf 5 guard 0]]
        save $cell
    }
    load $cell
    select top cell
    set bbox [box values]
    return [list $cell [expr {[lindex $bbox 2] * 0.005}] [expr {[lindex $bbox 3] * 0.005}]]
}

proc mrc_pair {name w_master w_slave units} {
    set gap 0.36
    set ring 0.17
    set clearance 0.6
    set pitch 18.29
    snap internal

    # device cells
    set slave [mrc_chain $w_slave]
    set half_length [lindex $slave 1]
    if {$w_master > 0} {
        set master [mrc_chain $w_master]
        set sides {m s}
    } else {
        set master $slave
        set sides {s}
    }

    mrc_clear $name

    # rows, bottom to top
    # every chain spans the same x, so a gradient along x adds equally to all of them.
    # each group of four rows runs m s s m, and the g1 and g2 chains of one side take
    # mirrored rows in the two groups of a unit. master and slave, and g1 and g2 within
    # each, then share one centroid in y and a linear gradient along y cancels between
    # them. tap strips fall only between groups, which keeps each group symmetric.
    if {$w_master > 0} {
        set unit {{m ax} {s ax} {s ay} {m ay} {m bx} {s bx} {s by} {m by}}
    } else {
        set unit {{s ax} {s ay} {s bx} {s by}}
    }
    set cells [dict create m [lindex $master 0] s [lindex $slave 0]]
    set rows [list [list dummy [dict get $cells [lindex $unit 0 0]]]]
    for {set copy 0} {$copy < $units} {incr copy} {
        foreach chain $unit {
            lappend rows [list $chain [dict get $cells [lindex $chain 0]]]
            if {[llength $rows] % 5 == 0 && !($copy == $units - 1 && $chain eq [lindex $unit end])} {
                lappend rows tap
            }
        }
    }
    lappend rows [list dummy [dict get $cells [lindex $unit end 0]]]

    set center_x [expr {$ring + $clearance + $half_length}]
    set width [expr {2 * $center_x}]
    set contacts {}
    for {set j 0} {$j < 6} {incr j} {
        lappend contacts [expr {$center_x + ($j - 2.5) * $pitch}]
    }

    # metal2 tracks: ends in the outer fingers, gates and vss in the middle one,
    # inner chain nodes beside their own contacts
    set track [dict create \
        ma -43.5 mb -41.0 sa -38.5 sb -36.0 \
        mg1 -5.0 mg2 -2.5 vss 0.0 sg1 2.5 sg2 5.0 \
        mx 36.0 my 38.5 sx 41.0 sy 43.5]
    set strap_start {-28.4 -10.0 10.0 28.4}
    set strap_step {-0.6 -0.6 0.6 0.6}
    set chain_index [dict create ax 0 by 1 ay 2 bx 3]
    set ends [dict create ax {a x g1} by {b y g1} ay {a y g2} bx {b x g2}]

    set vias [dict create]
    set bottom [expr {$ring + 0.3}]
    set y [expr {$bottom + $ring + 0.5}]
    set strips {}
    foreach row $rows {
        # a tap strip after every four rows keeps all diffusion within the 15 um
        # latch-up distance (LU.2) of a tap
        if {$row eq "tap"} {
            set strip [expr {$y - $gap + 0.3}]
            lappend strips $strip
            set y [expr {$strip + $ring + 0.3 + $gap}]
            continue
        }
        lassign $row chain cell
        load $cell
        select top cell
        set half_height [expr {[lindex [box values] 3] * 0.005}]
        set half_diffusion [expr {$half_height - 0.44}]
        load $name
        set center_y [expr {$y + $half_height}]
        set y [expr {$center_y + $half_height + $gap}]

        box values [mrc_um $center_x] [mrc_um $center_y] [mrc_um $center_x] [mrc_um $center_y]
        getcell $cell child 0 0 parent [mrc_um $center_x] [mrc_um $center_y]
        select clear

        # gate fingers joined on metal1
        set gate_y [expr {$center_y + $half_diffusion + 0.275}]
        mrc_rect metal1 [expr {$center_x - $half_length + 0.31}] [expr {$gate_y - 0.115}] \
            [expr {$center_x + $half_length - 0.31}] [expr {$gate_y + 0.115}]

        if {$chain eq "dummy"} {
            # dummy row: every terminal on vss
            mrc_rect metal1 [expr {[lindex $contacts 0] - 0.115}] [expr {$center_y - 0.16}] \
                [expr {[lindex $contacts 5] + 0.115}] [expr {$center_y + 0.16}]
            mrc_rect metal1 [expr {$center_x - 0.16}] $center_y [expr {$center_x + 0.16}] $gate_y
            mrc_via $center_x $center_y
            dict lappend vias vss $center_y
            continue
        }

        lassign $chain side type
        lassign [dict get $ends $type] first last gate
        set first_net $side$first
        set last_net $side$last
        set gate_net $side$gate
        dict lappend vias $first_net $center_y
        dict lappend vias $last_net $center_y
        dict lappend vias $gate_net $gate_y

        # chain ends and gate to their tracks
        set first_x [expr {$center_x + [dict get $track $first_net]}]
        set last_x [expr {$center_x + [dict get $track $last_net]}]
        set gate_x [expr {$center_x + [dict get $track $gate_net]}]
        mrc_rect metal1 [expr {[lindex $contacts 0] - 0.115}] [expr {$center_y - 0.16}] \
            $first_x [expr {$center_y + 0.16}]
        mrc_via $first_x $center_y
        mrc_rect metal1 $last_x [expr {$center_y - 0.16}] \
            [expr {[lindex $contacts 5] + 0.115}] [expr {$center_y + 0.16}]
        mrc_via $last_x $center_y
        mrc_via $gate_x $gate_y

        # inner nodes of parallel units tied on straps
        if {$units > 1} {
            set index [expr {[dict get $chain_index $type] + ($side eq "s" ? 4 : 0)}]
            for {set node 1} {$node <= 4} {incr node} {
                set contact_x [lindex $contacts $node]
                set strap_x [expr {$center_x + [lindex $strap_start [expr {$node - 1}]] \
                    + $index * [lindex $strap_step [expr {$node - 1}]]}]
                mrc_rect metal1 [expr {min($contact_x, $strap_x) - 0.115}] [expr {$center_y - 0.16}] \
                    [expr {max($contact_x, $strap_x) + 0.115}] [expr {$center_y + 0.16}]
                mrc_via $strap_x $center_y
                dict lappend vias [list strap $strap_x] $center_y
            }
        }
    }
    set top [expr {$y - $gap + 0.5}]
    set height [expr {$top + $ring}]

    # substrate ring
    foreach layer {psubdiff locali} {
        mrc_rect $layer 0 $bottom $width [expr {$bottom + $ring}]
        mrc_rect $layer 0 $top $width $height
        mrc_rect $layer 0 $bottom $ring $height
        mrc_rect $layer [expr {$width - $ring}] $bottom $width $height
    }

    # contacts stop short of the corners, where the tap could not enclose them
    set inset [expr {$ring + 0.31}]
    mrc_rect psubdiffcont $inset $bottom [expr {$width - $inset}] [expr {$bottom + $ring}]
    mrc_rect psubdiffcont $inset $top [expr {$width - $inset}] $height
    mrc_rect psubdiffcont 0 [expr {$bottom + $inset}] $ring [expr {$height - $inset}]
    mrc_rect psubdiffcont [expr {$width - $ring}] [expr {$bottom + $inset}] $width [expr {$height - $inset}]
    foreach strip $strips {
        mrc_rect psubdiff 0 $strip $width [expr {$strip + $ring}]
        mrc_rect locali 0 $strip $width [expr {$strip + $ring}]
        mrc_rect psubdiffcont $inset $strip [expr {$width - $inset}] [expr {$strip + $ring}]
    }
    set tap_y [expr {$bottom + $ring / 2}]
    mrc_rect locali [expr {$center_x - 0.25}] [expr {$tap_y - 0.2}] [expr {$center_x + 0.25}] [expr {$tap_y + 0.2}]
    mrc_rect viali [expr {$center_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$center_x + 0.085}] [expr {$tap_y + 0.085}]
    mrc_rect metal1 [expr {$center_x - 0.25}] [expr {$tap_y - 0.2}] [expr {$center_x + 0.25}] [expr {$tap_y + 0.2}]
    mrc_rect via1 [expr {$center_x - 0.13}] [expr {$tap_y - 0.13}] [expr {$center_x + 0.13}] [expr {$tap_y + 0.13}]

    # straps
    dict for {net levels} $vias {
        if {[lindex $net 0] eq "strap"} {
            set x [lindex $net 1]
            mrc_rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$levels] - 0.25}] \
                [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$levels] + 0.25}]
        }
    }

    # ports: tracks run down to pins on the bottom edge
    set pins {}
    set names {}
    foreach side $sides {
        foreach node {a b x y g1 g2} {
            lappend names $side$node
        }
    }
    lappend names vss
    foreach net $names {
        set x [expr {$center_x + [dict get $track $net]}]
        set reach [tcl::mathfunc::max {*}[dict get $vias $net]]
        mrc_rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$reach + 0.25}]
        mrc_rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0
        label $net c metal2
        port make
        lappend pins $net [expr {round($x * 200.0) / 200.0}]
    }

    select clear
    save $name
    return [dict create width [expr {round($width * 200.0) / 200.0}] \
        height [expr {round($height * 200.0) / 200.0}] pins $pins]
}

# capacitor array, band switches and decode

# coordinates in magic internal units (0.005 um), under snap internal

proc caps_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc caps_square {layer x y half} {
    caps_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc caps_clear {cell} {
    load $cell
    box -10000000 -10000000 10000000 10000000
    select area
    delete
    select clear
}

proc caps_device {cell device params} {
    caps_clear $cell
    box 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $cell
}

# device terminals: via1 points, well extent and stub heights of an nf=1 generator cell
proc caps_terminals {width pmos} {
    set half [expr {int(round($width * 100))}]
    if {$pmos} {
        set mid -36; set gate [expr {$half + 28}]; set guard [expr {-$half - 131}]; set well [expr {$half + 184}]
    } else {
        set mid -31; set gate [expr {$half + 24}]; set guard [expr {-$half - 126}]; set well [expr {$half + 179}]
    }
    dict create mid $mid gate $gate guard $guard well $well \
        g [expr {$gate + 150}] d [expr {$mid + 60}] b $guard s [expr {$guard - 150}]
}

# a kit transistor at (x, y); returns {net stub_y ...} for met3 stubs that start at x + 300
proc caps_place_device {cell width pmos x y nets} {
    getcell $cell child 0 0 parent $x $y
    set t [caps_terminals $width $pmos]
    set mid [expr {$y + [dict get $t mid]}]
    set gate [expr {$y + [dict get $t gate]}]
    set guard [expr {$y + [dict get $t guard]}]
    set right [expr {$x + 300}]
    lassign $nets drain gatenet source body

    # gate: pad on top, lead up then right
    caps_rect metal1 [expr {$x - 32}] [expr {$gate - 26}] [expr {$x + 32}] [expr {$gate + 26}]
    caps_square via1 $x $gate 26
    set gy [expr {$y + [dict get $t g]}]
    caps_rect metal2 [expr {$x - 30}] [expr {$gate - 36}] [expr {$x + 30}] [expr {$gy + 30}]
    caps_rect metal2 [expr {$x - 30}] [expr {$gy - 30}] [expr {$right + 40}] [expr {$gy + 30}]

    # drain strip
    set dy [expr {$y + [dict get $t d]}]
    caps_rect metal1 [expr {$x + 18}] [expr {$dy - 32}] [expr {$x + 70}] [expr {$dy + 32}]
    caps_square via1 [expr {$x + 44}] $dy 26
    caps_rect metal2 [expr {$x + 8}] [expr {$dy - 30}] [expr {$right + 40}] [expr {$dy + 30}]

    # body from the guard ring's metal1 side
    caps_rect metal1 [expr {$x - 32}] [expr {$guard - 26}] [expr {$x + 32}] [expr {$guard + 26}]
    caps_square via1 $x $guard 26
    caps_rect metal2 [expr {$x - 36}] [expr {$guard - 30}] [expr {$right + 40}] [expr {$guard + 30}]

    # source strip, led round the left side to a stub below the guard ring
    set sy [expr {$mid - 60}]
    set sb [expr {$y + [dict get $t s]}]
    caps_rect metal1 [expr {$x - 70}] [expr {$sy - 32}] [expr {$x - 18}] [expr {$sy + 32}]
    caps_square via1 [expr {$x - 44}] $sy 26
    caps_rect metal2 [expr {$x - 300}] [expr {$sy - 30}] [expr {$x - 8}] [expr {$sy + 30}]
    caps_rect metal2 [expr {$x - 300}] [expr {$sb - 30}] [expr {$x - 240}] [expr {$sy + 30}]
    caps_rect metal2 [expr {$x - 300}] [expr {$sb - 30}] [expr {$right + 40}] [expr {$sb + 30}]

    set stubs {}
    foreach net [list $gatenet $drain $body $source] sy [list $gy $dy $guard $sb] {
        caps_rect metal2 [expr {$right - 40}] [expr {$sy - 30}] [expr {$right + 40}] [expr {$sy + 30}]
        caps_square via2 $right $sy 30
        lappend stubs $net $sy
    }
    return $stubs
}

proc caps_extent {width pmos} {
    set t [caps_terminals $width $pmos]
    set well [dict get $t well]
    list [expr {min(-$well, [dict get $t s] - 40)}] [expr {max($well, [dict get $t g] + 40)}]
}

proc cap_array {name} {
    snap internal
    drc off
    # quads of each group: the integrating capacitors, then the shifter-load copy, eight quads a row
    set plan {integrator {o 28 a 8 b 12 c 16} load {o 7 a 2 b 3 c 4} per_row 8}
    set per_row [dict get $plan per_row]
    set columns [expr {4 * $per_row + 2}]

    # unit and device cells
    set unit ${name}_unit
    caps_device $unit sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}
    # each w=10 nf=2 switch is two 5 um devices in parallel, which the extraction gives for nf=2 too
    set kinds {
        wide {sky130_fd_pr__nfet_01v8 5 0}
        hold {sky130_fd_pr__nfet_01v8 2 0}
        ngate {sky130_fd_pr__nfet_01v8 1 0}
        pgate {sky130_fd_pr__pfet_01v8 2 1}
    }
    dict for {kind spec} $kinds {
        lassign $spec device width pmos
        caps_device ${name}_$kind $device [list w $width l 0.15 nf 1 botc 0 viagb 100]
    }

    # quads of one group along a row, m s s m (or p n n p for the load copy)
    set blocks {}
    foreach stage {a b} {
        foreach pol {p n} {
            set opp [expr {$pol eq "p" ? "n" : "p"}]
            set quads {}
            dict for {band count} [dict get $plan integrator] {
                foreach side {m s} {
                    set top ${side}_${stage}_$pol
                    set plate [expr {$band eq "o" ? "${side}_x${stage}_$opp" : "${stage}${side}${pol}${band}_t"}]
                    set unitnet($side) [list $top $plate]
                }
                for {set i 0} {$i < $count} {incr i} {
                    lappend quads [list $unitnet(m) $unitnet(s) $unitnet(s) $unitnet(m)]
                }
            }
            dict set blocks $stage$pol $quads
        }
    }
    set quads {}
    dict for {band count} [dict get $plan load] {
        foreach pol {p n} {
            set unitnet($pol) [list s_s_$pol [expr {$band eq "o" ? "vcm" : "d${pol}${band}_t"}]]
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend quads [list $unitnet(p) $unitnet(n) $unitnet(n) $unitnet(p)]
        }
    }
    dict set blocks load $quads

    # rows, bottom to top; the load copy sits on the middle rows
    set dummy {vss vss}
    set ring [lrepeat $columns $dummy]
    set rows [list $ring]
    foreach block {ap an load bp bn} {
        set quads [dict get $blocks $block]
        for {set i 0} {$i < [llength $quads]} {incr i $per_row} {
            set row [list $dummy]
            foreach quad [lrange $quads $i [expr {$i + $per_row - 1}]] {
                lappend row {*}$quad
            }
            while {[llength $row] < $columns - 1} {
                lappend row $dummy
            }
            lappend row $dummy
            lappend rows $row
        }
    }
    lappend rows $ring

    # Every quad holds two master and two slave units at mirrored positions, so
    # a linear gradient in x or y shifts both centroids alike and cancels.

    # buses of each row: bottom plates on metal3 below the row, top plates on metal5 over it
    set pitch_x 6640
    set y 0
    set centres {}
    set tops {}
    set bottoms {}
    set first 1
    foreach row $rows {
        set top_nets {}
        set bottom_nets {}
        foreach cap $row {
            lassign $cap top bottom
            if {$top ni $top_nets} { lappend top_nets $top }
            if {$bottom ni $bottom_nets} { lappend bottom_nets $bottom }
        }
        set depth [expr {3300 + 240 * ([llength $bottom_nets] - 1) + 120}]
        set y [expr {$first ? $depth : $y + 3000 + 280 + $depth}]
        set first 0
        lappend centres $y
        lappend tops $top_nets
        lappend bottoms $bottom_nets
    }
    set ytop [expr {[lindex $centres end] + 3040 + 600}]

    # switches and band decode, stacked at the left edge beside the rows
    set devices {}
    foreach stage {a b} {
        foreach pol {p n} {
            set opp [expr {$pol eq "p" ? "n" : "p"}]
            foreach side {m s} {
                foreach band {a b c} {
                    set plate ${stage}${side}${pol}${band}_t
                    set ground ${side}_x${stage}_$opp
                    lappend devices [list wide $plate en_$band $ground vss]
                    lappend devices [list wide $plate en_$band $ground vss]
                    lappend devices [list hold $plate dis_$band ${side}_${stage}_$pol vss]
                }
            }
        }
    }
    foreach pol {p n} {
        foreach band {a b c} {
            lappend devices [list wide d${pol}${band}_t en_$band vcm vss]
            lappend devices [list wide d${pol}${band}_t en_$band vcm vss]
            lappend devices [list hold d${pol}${band}_t dis_$band s_s_$pol vss]
        }
    }
    lappend devices {ngate en_a band0 gam vss} {ngate gam band1 vss vss} \
        {ngate en_b band1 vss vss} {ngate en_c band0 vss vss} {ngate en_c band1 vss vss} \
        {ngate dis_a en_a vss vss} {ngate dis_b en_b vss vss} {ngate dis_c en_c vss vss} \
        {pgate en_a band0 vdd vdd} {pgate en_a band1 vdd vdd} {pgate en_b band1 vdd vdd} \
        {pgate en_c band0 gcm vdd} {pgate gcm band1 vdd vdd} \
        {pgate dis_a en_a vdd vdd} {pgate dis_b en_b vdd vdd} {pgate dis_c en_c vdd vdd}

    caps_clear $name
    set taps {}
    set stubs {}
    set band 0
    set cursor [expr {[lindex $centres 0] - 2900}]
    foreach device $devices {
        lassign $device kind drain gatenet source body
        lassign [dict get $kinds $kind] - width pmos
        lassign [caps_extent $width $pmos] low high
        # beside a row only, clear of the bottom-plate buses; above the top row when the rows are full
        while {1} {
            if {$band >= [llength $centres]} {
                set origin [expr {max($cursor, [lindex $centres end] + 3400) - $low}]
                break
            }
            set yc [lindex $centres $band]
            set origin [expr {max($cursor, $yc - 2900) - $low}]
            if {$origin + $high <= $yc + 2900} { break }
            incr band
            if {$band < [llength $centres]} {
                set cursor [expr {[lindex $centres $band] - 2900}]
            }
        }
        foreach {net sy} [caps_place_device ${name}_$kind $width $pmos 300 $origin \
                              [list $drain $gatenet $source $body]] {
            lappend stubs [list $net $sy]
            dict lappend taps $net [list $sy 3]
        }
        set cursor [expr {$origin + $high + 200}]
    }
    set ytop [expr {max($ytop, $cursor + 600)}]

    foreach top_nets $tops bottom_nets $bottoms yc $centres {
        foreach net $bottom_nets k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [llength $bottom_nets]-1] {
            dict lappend taps $net [list [expr {$yc - 3360 - 240 * $k}] 3]
        }
        set n [llength $top_nets]
        foreach net $top_nets j [lrange {0 1 2} 0 $n-1] {
            dict lappend taps $net [list [expr {$yc + 1800 * (2 * $j - $n + 1) / 2}] 5]
        }
    }

    # vertical metal4 tracks, ports first (2.5 um apart for the pins)
    set ports {m_a_p m_a_n m_xa_p m_xa_n m_b_p m_b_n m_xb_p m_xb_n s_a_p s_a_n s_xa_p s_xa_n
               s_b_p s_b_n s_xb_p s_xb_n s_s_p s_s_n vcm band0 band1 vdd vss}
    set track {}
    set x 900
    foreach net $ports {
        dict set track $net $x
        incr x 500
    }
    foreach net [lsort [dict keys $taps]] {
        if {$net ni $ports} {
            dict set track $net $x
            incr x 280
        }
    }
    set left [expr {$x + 400 + 3186}]
    set right [expr {$left + ($columns - 1) * $pitch_x + 3300}]

    dict for {net list} $taps {
        if {![dict exists $track $net]} { error "cap_array: no track for $net" }
        set tx [dict get $track $net]
        set lows {}
        set highs {}
        foreach tap $list {
            lassign $tap ty layer
            set reach [expr {$layer == 5 ? 140 : 60}]
            lappend lows [expr {$ty - $reach}]
            lappend highs [expr {$ty + $reach}]
            if {$layer == 5} {
                caps_square metal4 $tx $ty 140
                caps_square via4 $tx $ty 120
            } else {
                caps_square via3 $tx $ty 32
            }
        }
        set low [tcl::mathfunc::min {*}$lows]
        set high [expr {$net in $ports ? $ytop - 100 : [tcl::mathfunc::max {*}$highs]}]
        caps_rect metal4 [expr {$tx - 60}] $low [expr {$tx + 60}] $high
    }

    foreach stub $stubs {
        lassign $stub net sy
        caps_rect metal3 560 [expr {$sy - 36}] [expr {[dict get $track $net] + 100}] [expr {$sy + 36}]
    }

    # units, plate taps and row buses
    foreach row $rows top_nets $tops bottom_nets $bottoms yc $centres {
        set n [llength $top_nets]
        foreach net $bottom_nets k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [llength $bottom_nets]-1] {
            set by [expr {$yc - 3360 - 240 * $k}]
            caps_rect metal3 [expr {[dict get $track $net] - 100}] [expr {$by - 60}] $right [expr {$by + 60}]
        }
        foreach net $top_nets j [lrange {0 1 2} 0 $n-1] {
            set ty [expr {$yc + 1800 * (2 * $j - $n + 1) / 2}]
            caps_rect metal5 [expr {[dict get $track $net] - 160}] [expr {$ty - 160}] $right [expr {$ty + 160}]
        }
        set column 0
        foreach cap $row {
            lassign $cap top bottom
            set ux [expr {$left + $column * $pitch_x}]
            getcell $unit child 0 0 parent $ux $yc
            set by [expr {$yc - 3360 - 240 * [lsearch -exact $bottom_nets $bottom]}]
            caps_rect metal4 [expr {$ux + 3074}] [expr {$by - 60}] [expr {$ux + 3194}] [expr {$yc - 3028}]
            caps_square via3 [expr {$ux + 3134}] $by 32
            set j [lsearch -exact $top_nets $top]
            set ty [expr {$yc + 1800 * (2 * $j - $n + 1) / 2}]
            caps_square via4 [expr {$ux - 146}] $ty 120
            incr column
        }
    }

    # pins on metal2 at the top edge
    set pins {}
    foreach net $ports {
        set tx [dict get $track $net]
        caps_square via3 $tx [expr {$ytop - 150}] 32
        caps_rect metal3 [expr {$tx - 50}] [expr {$ytop - 200}] [expr {$tx + 50}] $ytop
        caps_square via2 $tx [expr {$ytop - 60}] 30
        caps_rect metal2 [expr {$tx - 50}] [expr {$ytop - 200}] [expr {$tx + 50}] $ytop
        box [expr {$tx - 50}] [expr {$ytop - 200}] [expr {$tx + 50}] $ytop
        label $net c metal2
        port make
        lappend pins $net [expr {$tx / 200.0}]
    }

    save $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    if {$x0 != 0 || $y0 != 0 || $y1 != $ytop} {
        error "cap_array: bounding box $x0 $y0 $x1 $y1, expected the origin and top $ytop"
    }
    dict create width [expr {$x1 / 200.0}] height [expr {$y1 / 200.0}] pins $pins
}

# resistors

# stage s summing resistors: twelve high-poly snakes and a dummy at each end, in one row
proc res_row {name master slave} {
    # ten segments of 46.78 um extract as l = 460 with their bends
    set device res_unit
    load $device
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        {w 1 l 46.78 nx 10 snake 1 guard 0}]
    save $device
    lassign [bounds [concat [mag_rects $device ppolyres] [mag_rects $device xpolycontact]]] left bottom right top
    set contacts [lsort -real -index 0 [mag_rects $device xpolycontact]]

    # m s s m along x: master and slave centroids coincide, so a linear gradient cancels between them
    set order {{d 0}}
    foreach k {0 2 4} {
        lappend order [list m $k] [list s $k] [list s [expr {$k + 1}]] [list m [expr {$k + 1}]]
    }
    lappend order {d 0}

    load $name
    set pitch [expr {$right - $left + 2.0}]
    set base 6.0
    set pins {}
    set x 3.0
    foreach item $order {
        lassign $item kind index
        switch $kind {
            m {lassign [lindex $master $index] net_a net_b}
            s {lassign [lindex $slave $index] net_a net_b}
            d {set net_a vss; set net_b vss}
        }
        set dx [expr {$x - $left}]
        set dy [expr {$base - $bottom}]
        place_cell $device $dx $dy
        foreach contact $contacts net [list $net_a $net_b] {
            lassign $contact x1 y1 x2 y2
            set cx [expr {$dx + ($x1 + $x2) / 2}]
            set cy [expr {$dy + ($y1 + $y2) / 2}]
            box [um [expr {$cx - 0.3}]] [um [expr {$cy - 0.6}]] [um [expr {$cx + 0.3}]] [um [expr {$cy + 0.6}]]
            sky130::mcon_draw
            box [um [expr {$cx - 0.15}]] [um [expr {$cy - 0.15}]] [um [expr {$cx + 0.15}]] [um [expr {$cy + 0.15}]]
            sky130::via1_draw
            if {$kind eq "d"} {
                lappend dummy $cx
            }
            paint_box metal2 [expr {$cx - 0.25}] 0 [expr {$cx + 0.25}] $cy
            if {$kind ne "d"} {
                lappend pins [list $net $cx]
            } else {
                lappend pins [list vss $cx]
            }
        }
        set x [expr {$x + $pitch}]
    }
    set width [expr {$x + 1.0}]

    # substrate tap strip under the row, on vss through the first dummy's pin
    box [um 1.0] [um 2.5] [um [expr {$width - 1.0}]] [um 2.9]
    sky130::subconn_draw
    box [um 1.0] [um 2.5] [um [expr {$width - 1.0}]] [um 2.9]
    sky130::mcon_draw
    set tap [lindex $dummy 0]
    box [um [expr {$tap - 0.15}]] [um 2.55] [um [expr {$tap + 0.15}]] [um 2.85]
    sky130::via1_draw
    save $name
    return [dict create width $width height [expr {$base + $top - $bottom + 1.0}] pins $pins]
}

# core

set ports {m_ip m_in m_xa_p m_xa_n m_a_p m_a_n m_xb_p m_xb_n m_b_p m_b_n m_xs_p m_xs_n m_s_p m_s_n m_xg_p m_xg_n m_g_p m_g_n
    s_ip s_in s_xa_p s_xa_n s_a_p s_a_n s_xb_p s_xb_n s_b_p s_b_n s_xs_p s_xs_n s_s_p s_s_n s_xg_p s_xg_n s_g_p s_g_n
    vcf vcfs vcg vcq vcb vcm band0 band1 vdd vss}

# MRC pairs: master width, slave width, units, then the master's and the slave's a b x y g1 g2
set pairs {
    {rin 1.54 3 1 {m_ip m_in m_xa_n m_xa_p vcf vcg} {s_ip s_in s_xa_n s_xa_p vcfs vcg}}
    {r1 3 3 1 {m_a_p m_a_n m_xa_n m_xa_p vcf vcg} {s_a_p s_a_n s_xa_n s_xa_p vcfs vcg}}
    {r2 0.42 0.42 9 {m_g_p m_g_n m_xa_n m_xa_p vcq vcg} {s_g_p s_g_n s_xa_n s_xa_p vcq vcg}}
    {r3i 3 3 1 {m_a_p m_a_n m_xb_n m_xb_p vcf vcg} {s_a_p s_a_n s_xb_n s_xb_p vcfs vcg}}
    {r3f 3 3 1 {m_b_p m_b_n m_xb_n m_xb_p vcf vcg} {s_b_p s_b_n s_xb_n s_xb_p vcfs vcg}}
    {ra 3 3 1 {m_s_p m_s_n m_xg_n m_xg_p vcg vcf} {s_s_p s_s_n s_xg_n s_xg_p vcg vcfs}}
    {rb 0.42 0.42 5 {m_g_p m_g_n m_xg_n m_xg_p vcb vcg} {s_g_p s_g_n s_xg_n s_xg_p vcb vcg}}
    {rd 0 0.81 1 {} {s_s_p s_s_n vcm vcm vcfs vcg}}
}

set master_res {{m_a_p m_xs_n} {m_b_p m_xs_n} {m_s_p m_xs_n} {m_a_n m_xs_p} {m_b_n m_xs_p} {m_s_n m_xs_p}}
set slave_res {{s_a_p s_xs_n} {s_b_p s_xs_n} {s_s_p s_xs_n} {s_a_n s_xs_p} {s_b_n s_xs_p} {s_s_n s_xs_p}}

# blocks
set made {}
set row {}
foreach pair $pairs {
    lassign $pair role w_master w_slave units master slave
    set cell [string map {. p} "mrc_${w_master}_${w_slave}_${units}"]
    if {![dict exists $made $cell]} {
        dict set made $cell [mrc_pair $cell $w_master $w_slave $units]
    }
    set info [dict get $made $cell]
    set nets {}
    foreach pin {a b x y g1 g2} master_net $master slave_net $slave {
        if {$master_net ne ""} {lappend nets m$pin $master_net}
        lappend nets s$pin $slave_net
    }
    lappend nets vss vss
    lappend row [list $cell $info $nets]
}
set info [res_row res_s $master_res $slave_res]
set nets {}
foreach pin [dict get $info pins] {
    lassign $pin net x
    lappend nets $net $net
}
set res_pins {}
foreach pin [dict get $info pins] {lappend res_pins {*}$pin}
lappend row [list res_s [dict create width [dict get $info width] height [dict get $info height] pins $res_pins] $nets]
set caps [cap_array caps]

# channel: one metal3 track a port, between the row above and the capacitor array below
set pitch 1.2
set caps_top [dict get $caps height]
set channel_bottom [expr {$caps_top + 4.0}]
set track {}
set index 0
foreach net $ports {
    dict set track $net [expr {$channel_bottom + $index * $pitch}]
    incr index
}
set row_bottom [expr {$channel_bottom + [llength $ports] * $pitch + 4.0}]

load core
set drops {}
set x 10.0
foreach block $row {
    lassign $block cell info nets
    place_cell $cell $x $row_bottom
    set pins [dict get $info pins]
    if {$cell eq "res_s"} {
        foreach {net px} $pins {lappend drops [list $net [expr {$x + $px}] $row_bottom]}
    } else {
        foreach {pin px} $pins {lappend drops [list [dict get $nets $pin] [expr {$x + $px}] $row_bottom]}
    }
    set x [expr {$x + [dict get $info width] + 10.0}]
}
set row_right $x

# the array sits where none of its pins meets a pin of the row above
set row_x [lsort -real [lmap drop $drops {lindex $drop 1}]]
set caps_x 10.0
while 1 {
    set clear 1
    foreach {net px} [dict get $caps pins] {
        foreach other $row_x {
            if {abs($caps_x + $px - $other) < 1.2} {set clear 0; break}
        }
        if {!$clear} break
    }
    if {$clear} break
    set caps_x [expr {$caps_x + 0.1}]
}
place_cell caps $caps_x 0
foreach {net px} [dict get $caps pins] {lappend drops [list $net [expr {$caps_x + $px}] $caps_top]}

set right [expr {max($row_right, $caps_x + [dict get $caps width] + 10.0)}]

# tracks, drops and vias
foreach net $ports {
    set y [dict get $track $net]
    paint_box metal3 0 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
}
foreach drop $drops {
    lassign $drop net px py
    set y [dict get $track $net]
    if {$py > $y} {
        paint_box metal2 [expr {$px - 0.25}] [expr {$y - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.5}]
    } else {
        paint_box metal2 [expr {$px - 0.25}] [expr {$py - 0.5}] [expr {$px + 0.25}] [expr {$y + 0.25}]
    }
    box [um [expr {$px - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$px + 0.15}]] [um [expr {$y + 0.15}]]
    sky130::via2_draw
}

# ports labelled on their tracks at the left edge, in the schematic's order
set index 1
foreach net $ports {
    set y [dict get $track $net]
    box [um 0.1] [um [expr {$y - 0.2}]] [um 0.9] [um [expr {$y + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

save core
gds write core.gds
puts "core drawn: [format %.1f $right] x [format %.1f [expr {$row_bottom + [lindex [lsort -real [lmap block $row {dict get [lindex $block 1] height}]] end]}]] um"
quit -noprompt
