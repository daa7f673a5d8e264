proc q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Via n joins metal n and metal n+1 with one cut; TopVia1 pads follow TopMetal1
proc via {n x y} {
    set pad [expr {$n == 5 ? 0.42 : 0.2}]
    set top [expr {$n == 5 ? 1.0 : 0.2}]
    rect metal$n [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    set hi [expr {$n + 1}]
    rect metal$hi [expr {$x - $top}] [expr {$y - $top}] [expr {$x + $top}] [expr {$y + $top}]
    set cut [expr {$n == 5 ? 0.31 : 0.1}]
    rect via$n [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Tap strip: diffusion with metal1 over it, contacts 0.07 um inside so that
# the cuts of crossing strips keep their spacing at the corners
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    set inset [expr {$horizontal ? 0.07 : 0.6}]
    set endx [expr {$horizontal ? 0.6 : 0.07}]
    rect $cont [expr {$x1 + $endx}] [expr {$y1 + $inset}] [expr {$x2 - $endx}] [expr {$y2 - $inset}]
}

proc vstack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# Each parameter set is generated once, then placed by its origin
proc devdef {args} {
    global defcache
    if {[info exists defcache($args)]} {
        return $defcache($args)
    }
    box 0 0 0 0
    set type [lindex $args 0]
    magic::gencell sg13g2::$type scratch {*}[lrange $args 1 end]
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    set defcache($args) $def
    return $def
}

proc place {def name x y {orient 0}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $def $orient child 0 0 parent [q $x]um [q $y]um
    identify $name
    select clear
}

# Generator sizes must be plain numbers: "5.250" comes out as 5 um
proc num {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc fingerw {dev} {
    global size
    lassign $size($dev) type w l nf
    return [num [expr {double($w) / $nf}]]
}

# Records where each net can be reached on metal3: bus y and x span
proc addreach {net y x1 x2} {
    global reach
    lappend reach($net) [list $y $x1 $x2]
}

# A metal2 landing on a metal3 bus
proc land {net x y} {
    global busx
    via 2 $x $y
    lappend busx($net,$y) $x
}

# Units of two devices in the order of a code such as ABBA
proc pattern {code a b} {
    set units {}
    foreach c [split $code ""] {
        lappend units [expr {$c eq "A" ? $a : $b}]
    }
    return $units
}

# ROW OF DEVICES
# Units are {device fingers source drain gate}; an rppd unit is {device - end1 end2 -}.
# Even diffusion columns go to the source, odd ones to the drain. Sources drop
# on metal2 to metal3 buses below the row, drains and gates rise to buses above.
# A tap strip runs under the buses; -ring 1 closes it into a ring around the row.
# A row narrower than the trunk span still gets buses that reach every trunk.
proc row {name ybase units args} {
    global size bulk xright trunkspan buspitch gap rows busx
    array set opt {-ring 0}
    array set opt $args

    # NETS AND WELL SEGMENTS
    set snets {}
    set dnets {}
    set gnets {}
    set segments {}
    set x 1.5
    set wmax 0
    set placed {}
    foreach unit $units {
        lassign $unit dev nf s d g
        lassign $size($dev) type
        if {$type eq "rppd"} {
            lassign $size($dev) type rw rl
            set width [expr {$rl + 1.3}]
            set w 1.0
            set b VSS
        } else {
            set l [lindex $size($dev) 2]
            set w [fingerw $dev]
            set pitch [expr {$l + 0.38}]
            set width [expr {$nf * $pitch + 0.3}]
            if {$type eq "pmos"} {
                set b [expr {[info exists bulk($dev)] ? $bulk($dev) : "VDDA"}]
            } else {
                set b VSS
            }
        }
        set kind [expr {$type eq "pmos" ? "n" : "p"}]
        if {[llength $segments] == 0 || [lindex $segments end 0] ne $b} {
            if {[llength $segments] > 0} {
                set x [expr {$x + 3.5}]
            }
            lappend segments [list $b $kind $x $x]
        }
        lset segments end 3 [expr {$x + $width}]
        lappend placed [list $dev $nf $s $d $g $type $x $width $w]
        set wmax [expr {max($wmax, $w)}]
        set x [expr {$x + $width + $gap}]
        foreach {list net} [list snets $s dnets $d gnets $g] {
            if {$net ne "-" && [lsearch -exact [set $list] $net] < 0} {
                lappend $list $net
            }
        }
    }

    # right-align the row so that its buses end at the trunks
    set shift [expr {$xright - $x - 1.0}]
    set xstart [expr {min($shift, $xright - $trunkspan - 1.0)}]
    set xend $xright
    for {set i 0} {$i < [llength $placed]} {incr i} {
        lset placed $i 6 [expr {[lindex $placed $i 6] + $shift}]
    }
    for {set i 0} {$i < [llength $segments]} {incr i} {
        lset segments $i 2 [expr {[lindex $segments $i 2] + $shift}]
        lset segments $i 3 [expr {[lindex $segments $i 3] + $shift}]
    }
    foreach seg $segments {
        set b [lindex $seg 0]
        if {[lsearch -exact $snets $b] < 0} {
            lappend snets $b
        }
    }

    # VERTICAL PLAN
    set ytap $ybase
    set ys0 [expr {$ybase + 0.5 + 0.5}]
    set yd [expr {$ys0 + ([llength $snets] - 1) * $buspitch + 0.7}]
    set ystrap [expr {$yd + $wmax + 0.44}]
    set yb0 [expr {$ystrap + 0.7}]
    array set busy {}
    set k 0
    foreach net $snets {
        set busy(s,$net) [expr {$ys0 + $k * $buspitch}]
        incr k
    }
    set k 0
    foreach net [concat $dnets $gnets] {
        if {$k < [llength $dnets]} {
            set busy(d,$net) [expr {$yb0 + $k * $buspitch}]
        } else {
            set busy(g,$net) [expr {$yb0 + $k * $buspitch}]
        }
        incr k
    }
    set ytop [expr {$yb0 + ($k - 1) * $buspitch + 0.6}]

    # BUSES
    # drawn once the trunks are placed, from the first landing to the trunk
    foreach key [array names busy] {
        set net [lindex [split $key ,] 1]
        addreach $net $busy($key) $xstart $xend
        set busx($net,$busy($key)) {}
    }

    # DEVICES
    foreach p $placed {
        lassign $p dev nf s d g type x width w
        if {$type eq "rppd"} {
            lassign $size($dev) type rw rl
            set def [devdef rppd w $rw l $rl bar 0 guard 0]
            set ox [expr {$x + $width / 2.0}]
            set oy [expr {$yd + 0.5}]
            place $def ${dev}_[q $x] $ox $oy 90
            set xt [expr {$rl / 2.0 + 0.24}]
            foreach {xc net side} [list [expr {$ox - $xt}] $s s [expr {$ox + $xt}] $d d] {
                set yb $busy($side,$net)
                if {$side eq "s"} {
                    rect metal2 [expr {$xc - 0.1}] [expr {$yb - 0.2}] [expr {$xc + 0.1}] $oy
                } else {
                    rect metal2 [expr {$xc - 0.1}] $oy [expr {$xc + 0.1}] [expr {$yb + 0.2}]
                }
                land $net $xc $yb
            }
            continue
        }
        set l [lindex $size($dev) 2]
        set pitch [expr {$l + 0.38}]
        set def [devdef sg13_lv_$type w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
                     guard 0 viasrc 100 viadrn 100 viagate 0]
        set ox [expr {$x + $width / 2.0}]
        set oy [expr {$yd + $w / 2.0 + 0.095}]
        place $def ${dev}_[q $x] $ox $oy
        set xc0 [expr {$ox - $nf * $pitch / 2.0}]

        # source and drain columns
        for {set i 0} {$i <= $nf} {incr i} {
            set xc [expr {$xc0 + $i * $pitch}]
            if {$i % 2 == 0} {
                set yb $busy(s,$s)
                rect metal2 [expr {$xc - 0.1}] [expr {$yb - 0.2}] [expr {$xc + 0.1}] [expr {$yd + 0.2}]
            } else {
                set yb $busy(d,$d)
                rect metal2 [expr {$xc - 0.1}] [expr {$yd + $w - 0.3}] [expr {$xc + 0.1}] [expr {$yb + 0.2}]
            }
            land [expr {$i % 2 == 0 ? $s : $d}] $xc $yb
        }

        # gate strap and tab
        set ys [expr {$yd + $w + 0.14}]
        rect metal1 $xc0 $ys [expr {$xc0 + $nf * $pitch}] [expr {$ys + 0.3}]
        set xg [expr {$xc0 + $pitch / 2.0}]
        set yg $busy(g,$g)
        rect metal1 [expr {$xg - 0.15}] $ys [expr {$xg + 0.15}] $yg
        via 1 $xg $yg
        land $g $xg $yg
    }

    # TAPS AND WELLS
    foreach seg $segments {
        lassign $seg b kind xs1 xs2
        set xl [expr {$xs1 - 1.2}]
        set xr [expr {$xs2 + 1.0}]
        tap $kind $xl $ytap $xr [expr {$ytap + 0.5}]
        if {$opt(-ring)} {
            set yt [expr {$ytop + 0.3}]
            tap $kind $xl $ytap [expr {$xl + 0.5}] [expr {$yt + 0.5}]
            tap $kind [expr {$xr - 0.5}] $ytap $xr [expr {$yt + 0.5}]
            tap $kind $xl $yt $xr [expr {$yt + 0.5}]
            set ytop [expr {$yt + 0.5 + 0.6}]
        }
        set xv [expr {$xs1 - 0.6}]
        rect metal2 [expr {$xv - 0.1}] [expr {$ytap + 0.25}] [expr {$xv + 0.1}] $busy(s,$b)
        via 1 $xv [expr {$ytap + 0.25}]
        land $b $xv $busy(s,$b)
        if {$kind eq "n"} {
            set ywell [expr {$opt(-ring) ? $ytop + 0.4 : $ystrap + 0.6}]
            rect nwell [expr {$xl - 0.4}] [expr {$ytap - 0.4}] [expr {$xr + 0.4}] $ywell
        }
    }

    # free metal3 between the source and drain buses, for long tracks
    set rows($name) [list $xstart $xend [expr {$yd - 0.1}] [expr {$ystrap + 0.1}]]
    return [expr {$ytop + 0.8}]
}

# CAPACITOR GROUPS
# n x n cap_cmim units per capacitor (the generator stops at 30 um),
# bottom plates merged on metal5, top plates bridged on TopMetal1.
# Pins leave on the left or right side toward their own metal4 drop.
proc capgroup {dev top bot x y side drops} {
    global size
    set side_um [lindex $size($dev) 1]
    set n [expr {int(ceil($side_um / 30.0))}]
    set u [num [expr {double($side_um) / $n}]]
    set def [devdef cap_cmim w $u l $u]
    set plate [expr {$u + 1.2}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            place $def ${dev}_${top}_${i}_$j [expr {$x + ($i + 0.5) * $plate}] [expr {$y + ($j + 0.5) * $plate}]
        }
    }
    set span [expr {$n * $plate}]
    rect metal5 $x $y [expr {$x + $span}] [expr {$y + $span}]
    rect metal6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $span - 0.8}] [expr {$y + $span - 0.8}]

    # pins
    lassign $drops xtop xbot
    set ytp [expr {$y + 0.75 * $span}]
    set ybp [expr {$y + 0.25 * $span}]
    if {$side eq "left"} {
        set edge_t [expr {$x + 1.5}]
        set edge_b [expr {$x + 0.5}]
    } else {
        set edge_t [expr {$x + $span - 1.5}]
        set edge_b [expr {$x + $span - 0.5}]
    }
    rect metal6 [expr {min($xtop, $edge_t)}] [expr {$ytp - 1.0}] [expr {max($xtop, $edge_t)}] [expr {$ytp + 1.0}]
    vstack 4 6 $xtop $ytp
    rect metal5 [expr {min($xbot, $edge_b)}] [expr {$ybp - 0.5}] [expr {max($xbot, $edge_b)}] [expr {$ybp + 0.5}]
    via 4 $xbot $ybp
    return [list [list $top $xtop $ytp] [list $bot $xbot $ybp] [expr {$y + $span}]]
}

# TRUNKS AND PORTS
# One metal4 trunk per net, those of the capacitor nets nearest the capacitors.
# The buses and capacitor tracks are drawn out to the trunks, and each port is
# labelled at the top of its trunk.
proc trunks {ports} {
    global reach track trunk xright trunkpitch trunkspan busx pins
    set nets [lsort [array names reach]]
    set capnets [lsort [array names track]]
    set k 0
    foreach net [concat $capnets $nets VDDD] {
        if {![info exists trunk($net)]} {
            set trunk($net) [expr {$xright - 1.5 - $k * $trunkpitch}]
            incr k
        }
    }
    if {$xright - 1.5 - $k * $trunkpitch < $xright - $trunkspan} {
        error "$k trunks do not fit in $trunkspan um"
    }

    foreach net $nets {
        set x $trunk($net)
        set ys {}
        foreach r $reach($net) {
            lassign $r yr rx1 rx2
            if {$x < $rx1 + 0.5 || $x > $rx2 - 0.5} {
                error "net $net: trunk at $x misses its bus at $yr"
            }
            lappend ys $yr
        }
        if {[info exists track($net)]} {
            lappend ys $track($net)
        }
        set ys [lsort -real $ys]
        if {[llength $ys] < 2 && [lsearch -exact $ports $net] < 0} {
            continue
        }
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        if {$y2 - $y1 < 1.0} {
            set y2 [expr {$y1 + 1.0}]
        }
        rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        foreach yv $ys {
            via 3 $x $yv
        }
        set ylabel($net) $y2
    }

    # buses from their first landing to the trunk
    foreach key [array names busx] {
        lassign [split $key ,] net y
        set xs $busx($key)
        if {[info exists ylabel($net)]} {
            lappend xs $trunk($net)
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    }

    # capacitor drops to their tracks
    foreach pin $pins {
        lassign $pin net xd yp
        set yt $track($net)
        rect metal4 [expr {$xd - 0.2}] [expr {min($yp, $yt) - 0.2}] [expr {$xd + 0.2}] [expr {max($yp, $yt) + 0.2}]
        via 3 $xd $yt
        set xt $trunk($net)
        rect metal3 [expr {min($xt, $xd) - 0.2}] [expr {$yt - 0.2}] [expr {max($xt, $xd) + 0.2}] [expr {$yt + 0.2}]
    }

    # VDDD reaches no device in ota1 or ota2, so its pin is a bare metal4 stub
    rect metal4 [expr {$trunk(VDDD) - 0.2}] 0.5 [expr {$trunk(VDDD) + 0.2}] 3.0
    set ylabel(VDDD) 2.8
    foreach net $ports {
        set x $trunk($net)
        set yl [expr {$ylabel($net) - 0.1}]
        box [q [expr {$x - 0.1}]]um [q $yl]um [q [expr {$x + 0.1}]]um [q [expr {$yl + 0.2}]]um
        label $net c metal4
        port make
    }
}

# TRACKS
# Each capacitor net gets one metal3 track in the free band of the named rows
# nearest its pins.
proc tracks {names} {
    global rows pins track
    set slots {}
    foreach name $names {
        lassign $rows($name) rx1 rx2 yf1 yf2
        for {set yt [expr {$yf1 + 0.05}]} {$yt <= $yf2 - 0.05} {set yt [expr {$yt + 0.8}]} {
            lappend slots $yt
        }
    }
    array set track {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[info exists track($net)]} {
            continue
        }
        set best {}
        foreach slot $slots {
            foreach other $pins {
                if {[lindex $other 0] ne $net} {
                    continue
                }
                set distance [expr {abs($slot - [lindex $other 2])}]
                if {$best eq {} || $distance < [lindex $best 1]} {
                    set best [list $slot $distance]
                }
            }
        }
        set track($net) [lindex $best 0]
        set slots [lsearch -all -inline -exact -not -real $slots [lindex $best 0]]
    }
}
