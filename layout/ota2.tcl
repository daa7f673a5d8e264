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

# ROWS, BOTTOM TO TOP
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
    lappend pins {*}[lrange [capgroup $dev $topp $botp [expr {$channel1 - 2.5 - $span}] $yc right $dp] 0 1]
    lappend pins {*}[lrange [capgroup $dev $topn $botn $xn $yc left $dn] 0 1]
    set yc [expr {$yc + $span + 3.0}]
    incr k
}

# TRACKS
tracks {resistors_a resistors_b nswitches sinks pswitches psources}

# TRUNKS AND PORTS
trunks {INP INN OUTP OUTN VCM IB P1 P1B P2 P2B VDDA VDDD VSS}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/ota2.gds
quit -noprompt
