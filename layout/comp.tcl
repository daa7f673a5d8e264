# Comparator, placed from the kit's device generators and wired by hand.

# DEVICE SIZES
# MOS: type, total width, length, fingers (as in the schematic, um)
array set size {
    XMPB {pmos 20 1 4}
    XMPM {pmos 4 1 1}
    XMNB {nmos 1.25 2 1}
    XMNT {nmos 5 2 4}
    XMA  {nmos 16 1 4}
    XMB  {nmos 16 1 4}
    XM1  {nmos 8 0.13 2}
    XM2  {nmos 8 0.13 4}
    XM3  {nmos 8 0.13 4}
    XM4  {nmos 2 0.13 1}
    XM5  {nmos 2 0.13 1}
    XM6  {pmos 2 0.13 1}
    XM7  {pmos 2 0.13 1}
    XM8  {pmos 1 0.13 1}
    XM9  {pmos 1 0.13 1}
    XM10 {pmos 1 0.13 1}
    XM11 {pmos 1 0.13 1}
    XM12 {pmos 1 0.13 1}
    XM13 {nmos 0.5 0.13 1}
    XM14 {pmos 1 0.13 1}
    XM15 {nmos 0.5 0.13 1}
    XM16 {pmos 2 0.13 1}
    XM17 {pmos 2 0.13 1}
    XM18 {nmos 0.5 0.13 1}
    XM19 {nmos 0.5 0.13 1}
    XM20 {pmos 2 0.13 1}
    XM21 {pmos 2 0.13 1}
    XM22 {nmos 0.5 0.13 1}
    XM23 {nmos 0.5 0.13 1}
}

# load resistors: width, total length, series segments
set load {0.5 146 10}

# PMOS on the analog supply; every other PMOS sits in the VDDD well
array set bulk {XMPB VDDA XMPM VDDA}

# FLOORPLAN CONSTANTS
set axis 20.0       ;# mirror axis of every row
set buspitch 0.8    ;# metal3 buses
set trunkpitch 0.9  ;# metal4 trunks
set gap 0.6         ;# diffusion gap between units
set respitch 1.4    ;# resistor segments

# TRUNK SLOTS
# From the axis outward, left and right. The two nets of a pair face each
# other across the axis, latch nets nearest to it.
set slots {
    CK {VSS VSS} {LO1 LO2} {VDDD VDDD} {DI1 DI2} {S1 S2} {D DB} {PD1 PD2}
    {TS TS} {OM OP} {VSS VSS} {INP INN} {TAIL TAIL} {IB NB} {VDDA VDDA}
}
set k 0
foreach slot $slots {
    if {$k == 0} {
        lappend trunk($slot) $axis
    } else {
        lassign $slot left right
        lappend trunk($left) [expr {$axis - $k * $trunkpitch}]
        lappend trunk($right) [expr {$axis + $k * $trunkpitch}]
    }
    incr k
}

# Half-width of a bus: its row's, or out to the nearest trunk of its net
proc busspan {net rowhalf} {
    global trunk axis
    set nearest {}
    foreach x $trunk($net) {
        set distance [expr {abs($x - $axis)}]
        if {$nearest eq {} || $distance < $nearest} {
            set nearest $distance
        }
    }
    return [expr {max($rowhalf, $nearest + 0.5)}]
}

drc off
snap internal
cellname rename (UNNAMED) comp

# DRAWING HELPERS
source layout/draw.tcl

# ROW OF TRANSISTORS
# This row replaces the shared one of layout/draw.tcl.
# Units are {device fingers source drain gate ?m?}. Even diffusion columns go
# to the source, odd ones to the drain, and the other way round in a unit
# marked m, which mirrors a one-finger device. Sources drop on metal2 to
# metal3 buses below the row, drains and gates rise to buses above. A tap
# strip runs under the buses, one well segment for each bulk net.
# -below and -above give the bus order, bottom to top, as NET, d:NET, g:NET
# or sh:NET. A shield (sh) is a supply bus with no landing. The row and every
# bus are centred on the axis, so that the two sides of a pair see the same
# neighbours.
proc row {ybase units args} {
    global size bulk axis buspitch gap busx
    array set opt {-below {} -above {}}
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
        lassign $unit dev nf s d g flip
        lassign $size($dev) type
        set l [lindex $size($dev) 2]
        set w [fingerw $dev]
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        if {$type eq "pmos"} {
            set b [expr {[info exists bulk($dev)] ? $bulk($dev) : "VDDD"}]
        } else {
            set b VSS
        }
        set kind [expr {$type eq "pmos" ? "n" : "p"}]
        if {[llength $segments] == 0 || [lindex $segments end 0] ne $b} {
            if {[llength $segments] > 0} {
                set x [expr {$x + 3.5}]
            }
            lappend segments [list $b $kind $x $x]
        }
        lset segments end 3 [expr {$x + $width}]
        lappend placed [list $dev $nf $s $d $g $type $x $width $w $flip]
        set wmax [expr {max($wmax, $w)}]
        set x [expr {$x + $width + $gap}]
        foreach {list net} [list snets $s dnets $d gnets $g] {
            if {[lsearch -exact [set $list] $net] < 0} {
                lappend $list $net
            }
        }
    }

    # centre the row on the axis
    set shift [expr {$axis - (1.5 + $x - $gap) / 2.0}]
    set rowhalf [expr {($x - $gap - 1.5) / 2.0 + 1.5}]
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

    # BUS ORDER
    set below $opt(-below)
    if {$below eq {}} {
        set below $snets
    }
    set above $opt(-above)
    if {$above eq {}} {
        foreach net $dnets {
            lappend above d:$net
        }
        foreach net $gnets {
            lappend above g:$net
        }
    }
    foreach key [concat $snets [lmap n $dnets {string cat d: $n}] [lmap n $gnets {string cat g: $n}]] {
        if {[lsearch -exact [concat $below $above] $key] < 0} {
            error "row at $ybase: no bus $key"
        }
    }

    # VERTICAL PLAN
    set ytap $ybase
    set ys0 [expr {$ybase + 1.0}]
    set yd [expr {$ys0 + ([llength $below] - 1) * $buspitch + 0.7}]
    set ystrap [expr {$yd + $wmax + 0.44}]
    set yb0 [expr {$ystrap + 0.7}]
    array set busy {}
    set k 0
    foreach key $below {
        lassign [split $key :] side net
        set name [expr {$side eq "sh" ? "sh,$net,s$k" : "s,$key"}]
        set busy($name) [expr {$ys0 + $k * $buspitch}]
        incr k
    }
    set k 0
    foreach key $above {
        lassign [split $key :] side net
        set name [expr {$side eq "sh" ? "sh,$net,$k" : "$side,$net"}]
        set busy($name) [expr {$yb0 + $k * $buspitch}]
        incr k
    }
    set ytop [expr {$yb0 + ($k - 1) * $buspitch + 0.6}]

    # A short-channel gate tab lies within a via pad of its own drain column,
    # so the gate bus must sit above the drain bus.
    foreach p $placed {
        lassign $p dev nf s d g
        if {$busy(g,$g) < $busy(d,$d)} {
            error "$dev: gate bus $g below drain bus $d"
        }
    }

    # BUSES
    # drawn once the trunks are placed
    foreach key [array names busy] {
        set net [lindex [split $key ,] 1]
        set span [busspan $net $rowhalf]
        addreach $net $busy($key) [expr {$axis - $span}] [expr {$axis + $span}]
        set busx($net,$busy($key)) [list [expr {$axis - $span + 0.3}] [expr {$axis + $span - 0.3}]]
    }

    # DEVICES
    foreach p $placed {
        lassign $p dev nf s d g type x width w flip
        set l [lindex $size($dev) 2]
        set pitch [expr {$l + 0.38}]
        set def [devdef sg13_lv_$type w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
                     guard 0 viasrc 100 viadrn 100 viagate 0]
        set ox [expr {$x + $width / 2.0}]
        set oy [expr {$yd + $w / 2.0 + 0.095}]
        place $def ${dev}_[q $x] $ox $oy
        set xc0 [expr {$ox - $nf * $pitch / 2.0}]

        # source and drain columns
        set parity [expr {$flip eq "m" ? 1 : 0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xc [expr {$xc0 + $i * $pitch}]
            if {$i % 2 == $parity} {
                set yb $busy(s,$s)
                rect metal2 [expr {$xc - 0.1}] [expr {$yb - 0.2}] [expr {$xc + 0.1}] [expr {$yd + 0.2}]
            } else {
                set yb $busy(d,$d)
                rect metal2 [expr {$xc - 0.1}] [expr {$yd + $w - 0.3}] [expr {$xc + 0.1}] [expr {$yb + 0.2}]
            }
            land [expr {$i % 2 == $parity ? $s : $d}] $xc $yb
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
        set xr [expr {$xs2 + 1.2}]
        tap $kind $xl $ytap $xr [expr {$ytap + 0.5}]
        foreach xv [list [expr {$xs1 - 0.6}] [expr {$xs2 + 0.6}]] {
            rect metal2 [expr {$xv - 0.1}] [expr {$ytap + 0.25}] [expr {$xv + 0.1}] $busy(s,$b)
            via 1 $xv [expr {$ytap + 0.25}]
            land $b $xv $busy(s,$b)
        }
        if {$kind eq "n"} {
            rect nwell [expr {$xl - 0.4}] [expr {$ytap - 0.4}] [expr {$xr + 0.4}] [expr {$ystrap + 0.6}]
        }
    }

    return [expr {$ytop + 0.8}]
}

# LOAD RESISTORS
# Each load is a chain of rppd segments standing side by side, joined head to
# head on metal2, XRA on the left and XRB mirrored on the right. The chains
# start at VDDA on the outer segments and end at OM and OP in the middle.
proc loads {ybase} {
    global load respitch axis busx
    lassign $load rw rl n
    set segment [num [expr {double($rl) / $n}]]
    set def [devdef rppd w $rw l $segment bar 0 guard 0]
    set x0 [expr {$axis - ($n - 0.5) * $respitch}]

    set bus(VDDA) [expr {$ybase + 0.5}]
    set bus(OM) [expr {$ybase + 1.3}]
    set bus(OP) [expr {$ybase + 2.1}]
    foreach net {VDDA OM OP} {
        set span [busspan $net [expr {$axis - $x0 + 0.5}]]
        addreach $net $bus($net) [expr {$axis - $span}] [expr {$axis + $span}]
        set busx($net,$bus($net)) [list [expr {$axis - $span + 0.3}] [expr {$axis + $span - 0.3}]]
    }
    set oy [expr {$bus(OP) + 1.0 + $segment / 2.0}]
    set yhead [expr {$segment / 2.0 + 0.24}]

    foreach {dev out side} {XRA OM 0 XRB OP 1} {
        for {set i 0} {$i < $n} {incr i} {
            set column [expr {$side ? 2 * $n - 1 - $i : $i}]
            set xs($i) [expr {$x0 + $column * $respitch}]
            place $def ${dev}_$i $xs($i) $oy
        }

        # head-to-head joints, top then bottom in turn
        for {set i 0} {$i < $n - 1} {incr i} {
            set yj [expr {$i % 2 == 0 ? $oy + $yhead : $oy - $yhead}]
            set xa [expr {min($xs($i), $xs([expr {$i + 1}]))}]
            set xb [expr {max($xs($i), $xs([expr {$i + 1}]))}]
            rect metal2 [expr {$xa - 0.18}] [expr {$yj - 0.18}] [expr {$xb + 0.18}] [expr {$yj + 0.18}]
        }

        # chain ends down to their buses
        set ybottom [expr {$oy - $yhead}]
        foreach {i net} [list 0 VDDA [expr {$n - 1}] $out] {
            rect metal2 [expr {$xs($i) - 0.1}] [expr {$bus($net) - 0.2}] [expr {$xs($i) + 0.1}] $ybottom
            land $net $xs($i) $bus($net)
        }
    }
    return [expr {$oy + $yhead + 1.2}]
}

# ROWS, BOTTOM TO TOP
set y 0.0
set y [loads $y]

# analog bias
set y [row $y {
    {XMNB 1 VSS NB NB} {XMNT 4 VSS TAIL NB} {XMPM 1 VDDA NB IB} {XMPB 4 VDDA IB IB}
}]

# preamplifier pair, common centroid, a grounded dummy finger at each end
set dummy {XMA 1 VSS VSS VSS}
set y [row $y [concat [list $dummy] [pattern ABBA {XMA 2 TAIL OM INP} {XMB 2 TAIL OP INN}] [list $dummy]] \
    -above {d:VSS d:OM d:OP g:VSS g:INP g:INN sh:VSS}]

# latch input pair, the same way
set dummy {XM2 1 VSS VSS VSS}
set y [row $y [concat [list $dummy] [pattern ABBA {XM2 2 TS DI1 OP} {XM3 2 TS DI2 OM}] [list $dummy]] \
    -above {d:VSS d:DI1 d:DI2 g:VSS g:OP g:OM sh:VSS}]

# NMOS cross-coupled pair between the halves of the latch tail
set y [row $y {
    {XM1 1 VSS TS CK} {XM4 1 DI1 LO1 LO2} {XM5 1 DI2 LO2 LO1 m} {XM1 1 VSS TS CK m}
} -below {sh:VSS DI1 DI2 VSS} -above {d:TS g:CK sh:VSS d:LO1 d:LO2 g:LO1 g:LO2 sh:VSS}]

# PMOS cross-coupled pair between its reset devices
set y [row $y {
    {XM10 1 VDDD DI1 CK} {XM8 1 VDDD LO1 CK} {XM6 1 VDDD LO1 LO2}
    {XM7 1 VDDD LO2 LO1 m} {XM9 1 VDDD LO2 CK m} {XM11 1 VDDD DI2 CK m}
} -above {sh:VDDD d:DI1 d:DI2 sh:VDDD d:LO1 d:LO2 g:LO1 g:LO2 sh:VDDD g:CK}]

# buffers
set y [row $y {
    {XM12 1 VDDD S1 LO1} {XM13 1 VSS S1 LO1} {XM15 1 VSS S2 LO2 m} {XM14 1 VDDD S2 LO2 m}
} -above {d:S1 d:S2 sh:VSS g:LO1 g:LO2 sh:VSS}]

# SR latch
set y [row $y {
    {XM16 1 VDDD PD1 S2} {XM17 1 PD1 D DB}
    {XM18 1 VSS D S2} {XM19 1 VSS D DB} {XM23 1 VSS DB D m} {XM22 1 VSS DB S1 m}
    {XM21 1 PD2 DB D m} {XM20 1 VDDD PD2 S1 m}
} -below {PD1 VDDD VSS PD2} -above {d:PD1 d:D d:DB d:PD2 g:DB g:S2 g:S1 g:D}]

# TRUNKS
# each trunk joins the buses of its net that reach its slot
set ports {INP INN CK D DB IB VDDA VDDD VSS}

set nets [lsort [array names trunk]]
if {$nets ne [lsort [array names reach]]} {
    error "trunks for $nets, buses for [lsort [array names reach]]"
}

foreach net $nets {
    set count [llength $reach($net)]
    set joined {}
    foreach x $trunk($net) {
        set ys {}
        foreach r $reach($net) {
            lassign $r yr rx1 rx2
            if {$x >= $rx1 + 0.5 && $x <= $rx2 - 0.5} {
                lappend ys $yr
            }
        }
        set ys [lsort -real $ys]
        if {[llength $ys] == 0 || ($count < 2 && $net ni $ports)} {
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
        if {![info exists ylabel($net)]} {
            set ylabel($net) $y2
            set xlabel($net) $x
        }
        set joined [lsort -unique -real [concat $joined $ys]]
    }
    if {($count > 1 || $net in $ports) && [llength $joined] < $count} {
        error "net $net: [expr {$count - [llength $joined]}] buses reach no trunk"
    }
}

# buses
foreach key [array names busx] {
    lassign [split $key ,] net y
    set xs [lsort -real $busx($key)]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# PORTS
foreach net $ports {
    set x $xlabel($net)
    set yl [expr {$ylabel($net) - 0.1}]
    box [q [expr {$x - 0.1}]]um [q $yl]um [q [expr {$x + 0.1}]]um [q [expr {$yl + 0.2}]]um
    label $net c metal4
    port make
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/comp.gds
quit -noprompt
