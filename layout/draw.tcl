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
