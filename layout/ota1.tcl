# First integrator OTA, placed from the kit's device generators and wired by hand.

# DEVICE SIZES
# MOS: type, total width, length, fingers (as in the schematic, um)
# cap_cmim: side; resistors: width, length
array set size {
    XMB   {pmos 5 0.5 1}
    XMT   {pmos 27.5 0.5 6}
    XMS1  {pmos 5 0.5 1}
    XMS2  {pmos 5 0.5 1}
    XMS3  {pmos 5 0.5 1}
    XMRX  {nmos 1.45 0.3 1}
    XMRL  {nmos 30 4 6}
    XMRC  {nmos 62 0.7 14}
    XMIP  {pmos 100 1.5 20}
    XMIN  {pmos 100 1.5 20}
    XMPCP {pmos 90 0.5 18}
    XMPCN {pmos 90 0.5 18}
    XMNCP {nmos 84 0.7 16}
    XMNCN {nmos 84 0.7 16}
    XMLP  {nmos 96 4 24}
    XMLN  {nmos 96 4 24}
    XM2P  {nmos 15 0.3 10}
    XM2N  {nmos 15 0.3 10}
    XMP2P {pmos 62.5 0.5 14}
    XMP2N {pmos 62.5 0.5 14}
    XSN   {nmos 1 1 1}
    XSP   {pmos 2 1 1}
    XRSP  {rppd 1 7.5}
    XRSN  {rppd 1 7.5}
    XRSR  {rppd 1 24.6}
    XRA   {rppd 1 1.9}
    XRB   {rppd 1 81}
    XCC   {cmim 30.5}
    XC1   {cmim 20}
    XC2   {cmim 14.1}
    XC3   {cmim 11.5}
    XC4   {cmim 8.1}
}

# well of each PMOS that does not sit in the VDDA well
array set bulk {XMPCP AP XMPCN AN}

# FLOORPLAN CONSTANTS
set xright 120.0    ;# right edge of every row
set trunkspan 38.0  ;# width kept for the trunks
set buspitch 0.8    ;# metal3 buses
set trunkpitch 0.9  ;# metal4 trunks
set gap 0.6         ;# diffusion gap between units

drc off
snap internal
cellname rename (UNNAMED) ota1

# DRAWING HELPERS
source layout/draw.tcl

# ROWS, BOTTOM TO TOP
set y 0.0
set y [row resistors_a $y {{XRB - VCP VSS -}}]
set y [row resistors_b $y {
    {XRSR - SR VSS -} {XRA - NCS VCP -} {XRSP - SP VSS -} {XRSN - SN VSS -}
}]

# loads: two rows, common centroid over the array
set loadp {XMLP 2 SP TRIMN CMC1}
set loadn {XMLN 2 SN TRIMP CMC1}
set y [row loads_a $y [pattern ABBAABBAABBA $loadp $loadn]]
set y [row loads_b $y [pattern BAABBAABBAAB $loadp $loadn]]

set y [row ncascodes $y [concat \
    [pattern ABBAABBAABBAABBA {XMNCP 2 TRIMN XP VCN} {XMNCN 2 TRIMP XN VCN}] \
    [pattern ABBAABBAAB {XM2P 2 VSS OUTP XP} {XM2N 2 VSS OUTN XN}]]]

# CMFB switches: fixed node on the source side, sampling capacitor node on the drain side
set switches {
    {CMC1 FK1 P1} {XP FXP P1} {XN FXN P1} {VX1R FXP P2} {VX1R FXN P2} {VB1 FK1 P2}
    {CMC2 FK2 P1} {OUTP FOP P1} {OUTN FON P1} {VCM FOP P2} {VCM FON P2} {IB FK2 P2}
}
set nswitch {}
set pswitch {}
foreach sw $switches {
    lassign $sw fixed node phase
    lappend nswitch [list XSN 1 $fixed $node $phase]
    lappend pswitch [list XSP 1 $fixed $node ${phase}B]
}
set y [row nswitches $y [concat {
    {XMRX 1 VSS VX1R VX1R} {XMRL 6 SR VB1 VB1} {XMRC 14 NCS VCN VCN}
} $nswitch]]
set y [row pswitches $y [concat {
    {XMPCP 18 AP XP VCP} {XMPCN 18 AN XN VCP}
} $pswitch]]

set y [row pstage2 $y [concat {
    {XMB 1 VDDA IB IB} {XMS1 1 VDDA VX1R IB} {XMS2 1 VDDA VB1 IB}
    {XMS3 1 VDDA VCN IB} {XMT 6 VDDA TAIL IB}
} [pattern ABBAABBAABBAAB {XMP2P 2 VDDA OUTP CMC2} {XMP2N 2 VDDA OUTN CMC2}]]]

# input pair: two rows in common centroid, a dummy at each end, each row in a tap ring
set dummy {XMIP 2 VDDA VDDA VDDA}
set inp {XMIP 2 TAIL AP INP}
set inn {XMIN 2 TAIL AN INN}
set y [row pair_a $y [concat [list $dummy] [pattern ABBAABBAAB $inp $inn] [list $dummy]] -ring 1]
set y [row pair_b $y [concat [list $dummy] [pattern BAABBAABBA $inp $inn] [list $dummy]] -ring 1]
set ytop $y

# CAPACITORS
# The capacitors sit over the rows, P side left and N side right of a channel
# of metal4 drops, one for each pin, left of the trunks. The input pair stays
# clear of them.
set caps {
    {XCC OUTP TRIMN OUTN TRIMP}
    {XC1 XP CMC1 XN CMC1}
    {XC2 FXP FK1 FXN FK1}
    {XC3 OUTP CMC2 OUTN CMC2}
    {XC4 FOP FK2 FON FK2}
}
set ndrops [expr {2 * [llength $caps]}]
set widest [expr {2 * ([lindex $size(XCC) 1] / 2.0 + 1.2)}]
set channel1 [expr {$xright - $trunkspan - 1.2 * (2 * $ndrops - 1) - 1.0}]
set xn [expr {$channel1 + 1.2 * (2 * $ndrops - 1) + 2.5}]
set pins {}
set yc 1.0
set k 0
foreach cap $caps {
    lassign $cap dev topp botp topn botn
    set side_um [lindex $size($dev) 1]
    set n [expr {int(ceil($side_um / 30.0))}]
    set span [expr {$n * ([num [expr {double($side_um) / $n}]] + 1.2)}]
    set dp [list [expr {$channel1 + 1.2 * (2 * $k)}] [expr {$channel1 + 1.2 * (2 * $k + 1)}]]
    set dn [list [expr {$channel1 + 1.2 * ($ndrops + 2 * $k)}] [expr {$channel1 + 1.2 * ($ndrops + 2 * $k + 1)}]]
    set left [capgroup $dev $topp $botp [expr {$channel1 - 2.5 - $span}] $yc right $dp]
    set right [capgroup $dev $topn $botn $xn $yc left $dn]
    lappend pins {*}[lrange $left 0 1] {*}[lrange $right 0 1]
    set yc [expr {$yc + $span + 3.0}]
    incr k
}

# TRACKS
# The pair rows get no track, so no capacitor net crosses the input pair
tracks {pstage2 pswitches nswitches ncascodes loads_b loads_a}

# TRUNKS AND PORTS
trunks {INP INN OUTP OUTN VCM IB TRIMP TRIMN P1 P1B P2 P2B VDDA VDDD VSS}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/ota1.gds
quit -noprompt
