# Second integrator OTA, placed from the kit's device generators and wired by hand.

# DEVICE SIZES
# MOS: type, total width, length, fingers (as in the schematic, um)
# cap_cmim: side; resistors: width, length of one segment
array set size {
    XMPB {pmos 20 1 4}
    XMPM {pmos 10 1 2}
    XMPD {pmos 10 1 2}
    XMPT {pmos 24 1 4}
    XMP1 {pmos 10 0.5 2}
    XMP2 {pmos 10 0.5 2}
    XMP3 {pmos 8 0.5 2}
    XMP4 {pmos 8 0.5 2}
    XMP5 {pmos 16 1 4}
    XMP6 {pmos 16 1 4}
    XMNB {nmos 2.5 2 1}
    XMNS {nmos 2.5 2 1}
    XMN1 {nmos 7 2 2}
    XMN2 {nmos 7 2 2}
    XMN3 {nmos 4 1 1}
    XMN4 {nmos 4 1 1}
    XS1N {nmos 1 1 1}
    XS2N {nmos 1 1 1}
    XS5N {nmos 1 1 1}
    XS6N {nmos 1 1 1}
    XS3  {nmos 0.5 0.13 1}
    XS4  {nmos 0.5 0.13 1}
    XS7  {nmos 0.5 0.13 1}
    XS8  {nmos 0.5 0.13 1}
    XS1P {pmos 2 1 1}
    XS2P {pmos 2 1 1}
    XS5P {pmos 2 1 1}
    XS6P {pmos 2 1 1}
    XR1  {rppd 0.5 21.665}
    XR2  {rppd 0.5 24}
    XCC  {cmim 8}
    XCS  {cmim 4.4}
}

# the input pair sits in its own well on TAIL
array set bulk {XMP1 TAIL XMP2 TAIL}

# FLOORPLAN CONSTANTS
set xright 58.0     ;# right edge of every row
set trunkspan 31.0  ;# width kept for the trunks
set buspitch 0.8    ;# metal3 buses
set trunkpitch 0.9  ;# metal4 trunks
set gap 0.6         ;# diffusion gap between units

drc off
snap internal
cellname rename (UNNAMED) ota2

# DRAWING HELPERS
source layout/draw.tcl

# ROW OF DEVICES
# The row of ota1: units are {device fingers source drain gate}, an rppd unit
# is {device - end1 end2 -}. Sources drop to metal3 buses below the row,
# drains and gates rise to buses above, and a tap strip runs under the buses.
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
# One cap_cmim unit per capacitor, bottom plate on metal5 and top plate on
# TopMetal1, pins leaving on the left or right side toward their metal4 drops
proc capgroup {dev top bot x y side drops} {
    global size
    set u [lindex $size($dev) 1]
    set def [devdef cap_cmim w $u l $u]
    set span [expr {$u + 1.2}]
    place $def ${dev}_$top [expr {$x + 0.5 * $span}] [expr {$y + 0.5 * $span}]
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
    return [list [list $top $xtop $ytp] [list $bot $xbot $ybp]]
}

# ROWS, BOTTOM TO TOP
proc pattern {code a b} {
    set units {}
    foreach c [split $code ""] {
        lappend units [expr {$c eq "A" ? $a : $b}]
    }
    return $units
}

# Each resistor is drawn as straight segments in series, four of XR2 and
# three of XR1, because whole they would set the cell's width. LVS merges
# the segments, and the extra heads add about 0.9 % to each resistor.
set y 0.0
set y [row resistors_a $y {{XR2 - PD R2A -} {XR2 - R2A R2B -}}]
set y [row resistors_b $y {{XR2 - R2B R2C -} {XR2 - R2C VCP -}}]

# CMFB switches: fixed node on the source side, sampling capacitor node on the drain side
set y [row nswitches $y {
    {XR1 - R1B VBN -}
    {XS1N 1 VCM AP P1} {XS2N 1 OUTP AP P2} {XS3 1 VBN BP P1} {XS4 1 CMC BP P2}
    {XS8 1 CMC BN P2} {XS7 1 VBN BN P1} {XS6N 1 OUTN AN P2} {XS5N 1 VCM AN P1}
}]

set y [row sinks $y [concat {
    {XR1 - R1A R1B -} {XMNB 1 VSS VBN VBN} {XMNS 1 VSS VCP VBN}
} [pattern ABBA {XMN1 1 VSS FN CMC} {XMN2 1 VSS FP CMC}] {
    {XMN3 1 FN OUTN VCN} {XMN4 1 FP OUTP VCN}
}]]

set y [row pswitches $y {
    {XR1 - VCN R1A -}
    {XS1P 1 VCM AP P1B} {XS2P 1 OUTP AP P2B} {XS6P 1 OUTN AN P2B} {XS5P 1 VCM AN P1B}
}]

set y [row psources $y [concat {
    {XMPB 4 VDDA IB IB} {XMPM 2 VDDA VCN IB} {XMPD 2 VDDA PD PD} {XMPT 4 VDDA TAIL IB}
} [pattern ABBA {XMP5 2 VDDA SN IB} {XMP6 2 VDDA SP IB}] \
  [pattern ABBA {XMP3 1 SN OUTN VCP} {XMP4 1 SP OUTP VCP}]]]

# input pair: one finger a unit in ABBA, a shorted dummy at each end, in a tap ring
set dummy {XMP1 1 TAIL TAIL TAIL}
set y [row pair $y [concat [list $dummy] \
    [pattern ABBA {XMP1 1 TAIL FN INP} {XMP2 1 TAIL FP INN}] [list $dummy]] -ring 1]

# CAPACITORS
# The capacitor pairs sit over the lower rows, P side left and N side right
# of a channel of metal4 drops, one for each pin, left of the trunks.
set caps {
    {XCC OUTP CMC OUTN CMC}
    {XCS AP BP AN BN}
}
set ndrops [expr {2 * [llength $caps]}]
set channel1 [expr {$xright - $trunkspan - 1.2 * (2 * $ndrops - 1) - 1.0}]
set xn [expr {$channel1 + 1.2 * (2 * $ndrops - 1) + 2.5}]
set pins {}
set yc 1.0
set k 0
foreach cap $caps {
    lassign $cap dev topp botp topn botn
    set span [expr {[lindex $size($dev) 1] + 1.2}]
    set dp [list [expr {$channel1 + 1.2 * (2 * $k)}] [expr {$channel1 + 1.2 * (2 * $k + 1)}]]
    set dn [list [expr {$channel1 + 1.2 * ($ndrops + 2 * $k)}] [expr {$channel1 + 1.2 * ($ndrops + 2 * $k + 1)}]]
    lappend pins {*}[capgroup $dev $topp $botp [expr {$channel1 - 2.5 - $span}] $yc right $dp]
    lappend pins {*}[capgroup $dev $topn $botn $xn $yc left $dn]
    set yc [expr {$yc + $span + 3.0}]
    incr k
}

# TRACKS
# Each capacitor net gets one metal3 track in the free band of the row
# nearest its pins, never across the input pair
set slots {}
foreach name {resistors_a resistors_b nswitches sinks pswitches psources} {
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

# TRUNKS
# one metal4 trunk per net, those of the capacitor nets nearest the capacitors
set ports {INP INN OUTP OUTN VCM IB P1 P1B P2 P2B VDDA VDDD VSS}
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

# PORTS
# VDDD reaches no device in this cell, so its pin is a bare metal4 stub
rect metal4 [expr {$trunk(VDDD) - 0.2}] 0.5 [expr {$trunk(VDDD) + 0.2}] 3.0
set ylabel(VDDD) 2.8
foreach net $ports {
    set x $trunk($net)
    set yl [expr {$ylabel($net) - 0.1}]
    box [q [expr {$x - 0.1}]]um [q $yl]um [q [expr {$x + 0.1}]]um [q [expr {$yl + 0.2}]]um
    label $net c metal4
    port make
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/ota2.gds
quit -noprompt
