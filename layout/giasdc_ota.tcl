# giasdc_ota: the drawn core (fully differential two-stage Miller OTA and its two-path CMFB).
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/giasdc_ota.tcl
# Writes build/layout/giasdc_ota.gds and build/layout/giasdc_ota.twins (the mirror twins of
# the nets, read by benches/symmetry.py); layout/extblock.py then adds the EXTBlock that
# Magic leaves out of rppd and rhigh, and the nSD it leaves out of rhigh. Devices are the
# kit's Magic generators (sg13g2::*); this script places them and draws straight wires:
#   - every device is split into units (a generator cell of nf fingers), placed in rows that
#     are mirror images about the core's vertical axis x = 0 (the P half on the left); a unit
#     right of the axis takes its pins mirrored;
#   - every pin goes straight up (gates, resistor tops, upper caps) or down (sources, drains,
#     resistor bottoms, lower caps) in Metal1 to a Metal2 track of its net in the channel
#     above or below the row; the well net (vss in n rows, vdd in p rows) lands on the
#     tap strip that closes each channel;
#   - the wiring is routed for the left half and drawn mirrored, a net becoming its mirror
#     twin (list twins below; every other net is common to both halves). A twin net's tracks
#     and Metal3 columns lie in its half, and its image in the other half is its twin's; a
#     twin pair whose devices sit in both halves is joined across the axis once, by two
#     crossing tracks between a well-net shield and the tap strip. A common net's tracks straddle the axis or
#     come in mirrored pairs, its columns on the axis or in mirrored pairs;
#   - supply: Metal2 over every tap strip (Via1 all along), two Metal3 straps (2 um) for
#     each supply across its rows with a Via2 array at each of its tap strips, and a 2 um
#     Metal3 bar along the bottom (vss) and the top (vdd) edge, where the ports are labelled.
# To change the circuit, edit the tables below (devices, rows, and the lists of section 3)
# and rerun make layout. The script stops (status 1) when the rows are not mirror images.

# Any error (a device table that does not add up, rows that are no mirror images, no free
# column, ...) ends Magic with status 1.
if {[catch {

drc off
set root [pwd]
set outdir $root/build/layout
set topcell giasdc_ota

# ------------------------------------------------------------------------------------------
# 1. Devices. One entry a device:
#   name type w l nf units nets
#   nmos/pmos: w = finger width, nf = fingers in one unit, units = unit cells drawn;
#              total width w*nf*units = schematic w*ng*m; nets = drain gate source
#              (body: vss for nmos, vdd for pmos). Unit fingers: drain, source, drain, ...
#              (mirrored right of the axis)
#   rppd, rhigh: w, l = one straight segment; units = segments in series; nets = a b
#              (segment 1 runs up from a, segment 2 down, ...; the last ends on b)
#   cmim:      w l of the plate; nf, units unused; nets = top bottom (top plate first)
# Units against the schematic (build/netlist/giasdc_ota.spice), and why:
#   MBN (2 units), MT (12), M13A/B (4 each), M23 (2), MF1 (1): the schematic's 8/1 um units,
#     one finger a cell, interdigitated in the tail row (each device's units mirror images
#     about the axis; M13A M13B M23 M13B M13A on each side, so that M13A's and M13B's
#     centroids meet); MF1, the single one, on the axis; MT, M13A/B, M23, MF1, MK1, MK2 have
#     their gates on ibf, MBN (the diode) on ibn;
#   M1, M2 (80/2, 4 fingers of 20 um): 4 one-finger units each, M1 M2 M2 M1 | M2 M1 M1 M2;
#   M11, M12, M21, M22 (20/1, 8 fingers of 2.5 um): 4 units of 2 fingers, a cross-quad for
#     each pair over the tail and pair rows;
#   M7P, M7N (200/2, 40 fingers of 5 um): 20 units of 2 fingers each, over three sink rows:
#     six of each in the outer rows (each the other's mirror image with P and N exchanged),
#     eight of each in the middle one, drawn there as four units of 4 fingers (M7P:4) placed
#     so that its own P and N centroids sit on the axis; M8 (65/2, 13 fingers of 5 um, M7's
#     finger): one-finger units, three of 2 fingers (M8:2) in each outer row's middle and
#     the odd one on the axis of the middle row;
#   M6P, M6N (142.8/0.35, 34 fingers of 4.2 um): one-finger units, 17 of each device in each
#     second-stage row: four cells of 4 (M6P:4) in the pattern P N N P (second_a) or N P P N
#     (second_b) on each side, whose centroids lie on the axis row by row, and one single
#     finger at the rows' outer ends, M6P's on the left in second_a and on the right in
#     second_b (so the two rows' single fingers cancel); M5 (42/0.35, 10 fingers of 4.2 um,
#     M6's finger) 5 units of 2 in the middle, three in second_a, two in second_b beside a
#     dummy on the axis that keeps the two rows' cells one above the other; M3, M4 (56/0.7,
#     8 fingers of 7 um) 4 units of 2 beside them, a common centroid over the two rows;
#     MF2, MF3 (4/1, m=2): one unit each side, MF2 in second_a and MF3 in second_b, between
#     M3/M4 and M5; MK1, MK2 (1/8), MXP, MXN, M14, M24, M25 (one finger each), M15 (2),
#     M26 (4), M6CP, M6CN (6 each): the schematic's units;
#   RA1, RA2 (rhigh, 300 um): 6 segments of 50 um; RCP, RCN (rhigh, 150 um) 3 of 50 um;
#     RLP, RLR and RBF (rhigh, 150 um each) 4 of 37.5 um: shorter than RA1's and RCP's 50 um
#     segments, which set the row's height; RLP (vcms to vcmsl) and its twin RLR (vocm to
#     vocml), the low-pass on each gate of the slow path's pair, a mirrored pair on the two
#     sides of CLP (35.4 um, between vcmsl and vocml), RLP left, RLR right, each with its
#     far end (vcmsl, vocml) on the segment next to CLP and a shield line (|) on each side of
#     its two middle segments: the middle node (RLP_2, facing RLR_2) then has no resistor end
#     beside it (vcms on the left, vocm in its image on the right: no mirror images of each
#     other for the symmetry bench, which pairs RLP_2 with RLR_2 and each common net with
#     itself); RDG (rppd 2/2 um, one square) as two parallel halves of 1/2 um,
#     RDGA left and RDGB right (netgen adds parallel widths at equal length), each with sa
#     below and sb above, so each end faces itself across the axis (two segments of 2/1 um
#     in series would add two heads, 35 ohm against 294); caps as in the schematic (CBF 42 um
#     on the axis of the caps row, CA1 and CA2 at the ends of the cmfbp row).
# ------------------------------------------------------------------------------------------
set devices {
    MBN   nmos 8    1    1 2  {ibn ibn vss}
    MT    nmos 8    1    1 12 {tail ibf vss}
    M13A  nmos 8    1    1 4  {sa ibf vss}
    M13B  nmos 8    1    1 4  {sb ibf vss}
    M23   nmos 8    1    1 2  {sc ibf vss}
    M1    nmos 20   2    1 4  {o1n vip tail}
    M2    nmos 20   2    1 4  {o1p vin tail}
    MK1   nmos 1    8    1 1  {o1n ibf vss}
    MK2   nmos 1    8    1 1  {o1p ibf vss}
    M7P   nmos 5    2    2 20 {vop nbf vss}
    M7N   nmos 5    2    2 20 {von nbf vss}
    M8    nmos 5    2    1 13 {nbf nbf vss}
    M11   nmos 2.5  1    2 4  {dd vcms sa}
    M12   nmos 2.5  1    2 4  {cmfb_o vocm sb}
    M21   nmos 2.5  1    2 4  {so vcmsl sc}
    M22   nmos 2.5  1    2 4  {sd vocml sc}
    M3    pmos 7    0.7  2 4  {o1n vcm1 vdd}
    M4    pmos 7    0.7  2 4  {o1p vcm1 vdd}
    M6P   pmos 4.2  0.35 1 34 {vop o1n vdd}
    M6N   pmos 4.2  0.35 1 34 {von o1p vdd}
    M5    pmos 4.2  0.35 2 5  {nbf vcm1 vdd}
    MF1   nmos 8    1    1 1  {pf ibf vss}
    MF2   pmos 4    1    1 2  {pf pf vdd}
    MF3   pmos 4    1    1 2  {nbf pf vdd}
    MXP   pmos 1    0.5  1 1  {o1n o1p vdd}
    MXN   pmos 1    0.5  1 1  {o1p o1n vdd}
    M6CP  pmos 2    0.5  1 6  {vop cmfb_i vdd}
    M6CN  pmos 2    0.5  1 6  {von cmfb_i vdd}
    M14   pmos 2    0.5  1 1  {cmfb_o cmfb_o vdd}
    M15   pmos 2    0.5  1 2  {dd dd vdd}
    M25   pmos 2    0.5  1 1  {sd sd vdd}
    M24   pmos 2    0.5  1 1  {so sd vdd}
    M26   pmos 2    0.5  1 4  {cmfb_o so vdd}
    RZP   rppd  1   3    1 1  {o1n zp}
    RZN   rppd  1   3    1 1  {o1p zn}
    RDGA  rppd  1   2    1 1  {sa sb}
    RDGB  rppd  1   2    1 1  {sa sb}
    RA1   rhigh 0.5 50   1 6  {o1n vcm1}
    RA2   rhigh 0.5 50   1 6  {o1p vcm1}
    RCP   rhigh 0.5 50   1 3  {vop vcms}
    RCN   rhigh 0.5 50   1 3  {von vcms}
    RBF   rhigh 0.5 37.5 1 4  {ibn ibf}
    RLP   rhigh 0.5 37.5 1 4  {vcms vcmsl}
    RLR   rhigh 0.5 37.5 1 4  {vocm vocml}
    CA1   cmim 12   12   - -  {o1n vcm1}
    CA2   cmim 12   12   - -  {o1p vcm1}
    CCP   cmim 14   14   - -  {zp vop}
    CCN   cmim 14   14   - -  {zn von}
    CCMP  cmim 20   20   - -  {vop vcms}
    CCMN  cmim 20   20   - -  {von vcms}
    CBF   cmim 42   42   - -  {ibf vss}
    CLP   cmim 35.4 35.4 - -  {vcmsl vocml}
}

# ------------------------------------------------------------------------------------------
# 2. Rows, bottom to top: name well pattern. Well n: p substrate, ptap strips (vss);
# well p: n-well, ntap strips (vdd). Pattern tokens, left to right:
#   DEV      the next unit of DEV; DEV.K its unit K (a resistor's segment K)
#   DEV:N    one cell of N fingers that takes N / nf of DEV's units (N a multiple of its nf)
#   -DEV     a dummy unit shaped like DEV, all its pins on the well net; -DEV:N with N fingers
#   A/B      cap A below cap B, stacked
#   |        a wider gap between groups, with a well-net Metal1 line from tap strip to tap
#            strip in it (a shield between the groups' risers)
# Every unit of every device must be used exactly once. Each row must be its own mirror
# image about its middle, a device of the P half facing its twin (M1 facing M2, M7P facing
# M7N, ...) and a common device facing itself; the script checks it pin by pin.
# ------------------------------------------------------------------------------------------
proc rep {n args} { set r {}; for {set i 0} {$i < $n} {incr i} { set r [concat $r $args] }; return $r }

set rows [list \
    [list sink_a n {-M7P:1 M7P M7N M7P M7N M7P M7N M8:2 M8:2 M8:2 M7P M7N M7P M7N M7P M7N -M7P:1}] \
    [list sink_b n {-M7P:1 M7N:4 M7P:4 M7P:4 M7N:4 M8 M7P:4 M7N:4 M7N:4 M7P:4 -M7P:1}] \
    [list sink_c n {-M7P:1 M7N M7P M7N M7P M7N M7P M8:2 M8:2 M8:2 M7N M7P M7N M7P M7N M7P -M7P:1}] \
    [list tail   n {-M21:1 M21 M22 | -M11:1 M11 M12 | -MT M13A M13B M23 M13B M13A MT MT MT MBN MT MT MT MF1 MT MT MT MBN MT MT MT M13A M13B M23 M13B M13A -MT | M12 M11 -M11:1 | M22 M21 -M21:1}] \
    [list pair   n {MK1 | -M21:1 M22 M21 | -M11:1 M12 M11 | -M1 M1 M2 M2 M1 | M2 M1 M1 M2 -M1 | M11 M12 -M11:1 | M21 M22 -M21:1 | MK2}] \
    [list lp     n {RZP | RDGA | RA1 RA1 RA1 RA1 RA1 RA1 RCP RCP RCP RBF.2 RBF.1 RLP.1 | RLP.2 RLP.3 | RLP.4 | CLP | RLR.4 | RLR.3 RLR.2 | RLR.1 RBF.4 RBF.3 RCN.3 RCN.2 RCN.1 RA2.6 RA2.5 RA2.4 RA2.3 RA2.2 RA2.1 | RDGB | RZN}] \
    [list caps n {CCP/CCMP | CBF | CCN/CCMN}] \
    [list second_a p {-M6P:2 M6P M6P:4 M6N:4 M6N:4 M6P:4 M3 M4 MF2 M5 M5 M5 MF2 M3 M4 M6N:4 M6P:4 M6P:4 M6N:4 M6N -M6P:2}] \
    [list second_b p {-M6P:2 M6N M6N:4 M6P:4 M6P:4 M6N:4 M4 M3 MF3 M5 -M5 M5 MF3 M4 M3 M6P:4 M6N:4 M6N:4 M6P:4 M6P -M6P:2}] \
    [list cmfbp p {CA1 MXP | -M6CP M6CP M6CP M6CP M6CP M6CP M6CP | -M26 M26 M15 M26 | M25 M14 M24 | M26 M15 M26 -M26 | M6CN M6CN M6CN M6CN M6CN M6CN -M6CP | MXN CA2}] \
]

set ports {vip vin vop von vocm cmfb_o cmfb_i ibn vdd vss}

# ------------------------------------------------------------------------------------------
# 3. Symmetry, output current and shields
#   twins:      pairs of nets that are each other's mirror image, P half (left) first. Every
#               net not listed is common to both halves. The segment nodes of resistors are
#               paired by the script, from where they are drawn.
#   wide:       nets that carry the output stage's current: 0.7 um tracks and columns and at
#               least two cuts at every via.
#   shielded, aggressors: in a channel where both have tracks, a well-net track runs
#               between them, and their columns keep a column pitch apart where there is
#               room (Tcl string match patterns).
#   guarded:    each entry a set of nets (patterns) that may lie next to each other, and
#               to nothing else: in each channel their tracks come next after the common
#               nets that face another net, each set between well-net shield tracks (or a
#               shield and the tap strip's Metal2), and a column of theirs over more than
#               one channel has a supply column on each side (vss where it crosses a
#               substrate row), a column pitch away. The CMFB's output and input (the
#               ends of the CM loop's probe) against the mirrors' gate ibf behind its
#               low-pass and the first stage's CM node vcm1 behind its averaging
#               resistors: high-impedance nodes through which the CM loop would find a
#               path around its probe.
# ------------------------------------------------------------------------------------------
set twins      {vip vin  vop von  o1n o1p  zp zn}
set wide       {vop von}
set shielded   {o1n o1p}
set aggressors {tail cmfb_o cmfb_i dd sa sb sc so sd vcms vcmsl vocm vocml RLP_* RLR_*}
set guarded    {cmfb_o cmfb_i ibf vcm1}

# ------------------------------------------------------------------------------------------
# 4. Dimensions (um)
# ------------------------------------------------------------------------------------------
set GAP     0.40   ;# between unit cells in a row
set GAPR    0.50   ;# between resistor segments
set GAPG    1.50   ;# between groups (|)
set TW      0.30   ;# Metal2 track and Metal3 column width
set WW      0.70   ;# the same for the nets in wide (two Via1 cuts in its height)
set TP      0.60   ;# track pitch (a wide track takes two)
set CSP     0.50   ;# space between columns
set CH1     0.50   ;# device edge to first track
set CH2     0.45   ;# last track to tap strip
set TAPH    0.40   ;# tap strip diffusion height
set RW      0.26   ;# Metal1 riser width
set NPGAP   1.60   ;# ptap strip to ntap strip across the n-well edge
set NWOV    0.60   ;# n-well beyond the ntap strips
set EDGE    1.20   ;# outer units to the rails
set RAILW   0.60   ;# Metal1 rail width
set OVW     0.70   ;# Metal2 over each tap strip (0.3 um from the outer tracks, as a shield is)
set STRAPW  2.00   ;# Metal3 supply straps and edge bars
set EPS     0.003  ;# two places closer than this are one

# ------------------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------------------
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
# Vias. A plain via has one cut; with w 1 (a net in wide) Via1 has two cuts one above the
# other (the 0.7 um track holds them), Via2 to Via4 two by two and TopVia1 two side by side.
# Pads hold 0.144 um2 (M2.d..M5.d): 0.5 along a track or column.
proc via1 {x y {w 0}} {
    if {$w} {
        rect metal1 [expr {$x-0.13}] [expr {$y-0.375}] [expr {$x+0.13}] [expr {$y+0.375}]
        rect metal2 [expr {$x-0.25}] [expr {$y-0.35}] [expr {$x+0.25}] [expr {$y+0.35}]
        rect via1   [expr {$x-0.10}] [expr {$y-0.325}] [expr {$x+0.10}] [expr {$y+0.325}]
    } else {
        rect metal1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
        rect metal2 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
        rect via1   [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
    }
}
proc via2 {x y {w 0}} {
    if {$w} {
        rect metal2 [expr {$x-0.4}] [expr {$y-0.35}] [expr {$x+0.4}] [expr {$y+0.35}]
        rect metal3 [expr {$x-0.35}] [expr {$y-0.4}] [expr {$x+0.35}] [expr {$y+0.4}]
        rect via2   [expr {$x-0.325}] [expr {$y-0.325}] [expr {$x+0.325}] [expr {$y+0.325}]
    } else {
        rect metal2 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
        rect metal3 [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
        rect via2   [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
    }
}
proc via3 {x y {w 0}} {
    set h [expr {$w ? 0.4 : 0.2}]; set c [expr {$w ? 0.325 : 0.10}]
    rect metal3 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect metal4 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect via3   [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
proc via4 {x y {w 0}} {
    set h [expr {$w ? 0.4 : 0.2}]; set c [expr {$w ? 0.325 : 0.10}]; set h5 [expr {$w ? 0.5 : 0.4}]
    rect metal4 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect metal5 [expr {$x-$h5}] [expr {$y-$h5}] [expr {$x+$h5}] [expr {$y+$h5}]
    rect via4   [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
proc via5 {x y {w 0}} {
    if {$w} {
        rect metal5 [expr {$x-0.8}] [expr {$y-0.4}] [expr {$x+0.8}] [expr {$y+0.4}]
        rect metal6 [expr {$x-1.1}] [expr {$y-0.82}] [expr {$x+1.1}] [expr {$y+0.82}]
        rect via5   [expr {$x-0.73}] [expr {$y-0.31}] [expr {$x+0.73}] [expr {$y+0.31}]
    } else {
        rect metal6 [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
        rect via5   [expr {$x-0.40}] [expr {$y-0.40}] [expr {$x+0.40}] [expr {$y+0.40}]
    }
}
proc label_at {name layer x y {port 1}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    if {$port} { port make }
}

# A generator cell, made once for each parameter set and renamed after it.
# Returns {cellname llx lly urx ury} in the cell's own coordinates.
array set cellcache {}
proc unitcell {type w l} {
    global cellcache topcell
    set key "$type/$w/$l"
    if {[info exists cellcache($key)]} { return $cellcache($key) }
    lassign [split $type :] dtype nf
    set nm [string map {. p} "ota_${dtype}_w${w}_l${l}"]
    if {$nf ne ""} { append nm "_nf$nf" }
    box 0 0 0 0
    switch $dtype {
        nmos - pmos {
            magic::gencell sg13g2::sg13_lv_$dtype tmpinst w $w l $l nf $nf m 1 guard 0 \
                topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
        }
        rppd - rhigh {
            magic::gencell sg13g2::$dtype tmpinst w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0
        }
        cmim {
            # the generator stops at 30 um a side unless told otherwise; the deck allows
            # 5625 um2 a MIM (MIM.g)
            magic::gencell sg13g2::cap_cmim tmpinst w $w l $l nx 1 ny 1 doports 0 \
                wmax [expr {max(30, $w)}] lmax [expr {max(30, $l)}]
        }
    }
    select cell tmpinst
    set gen [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    cellname rename $gen $nm
    set inst [getcell $nm child 0 0 parent 0 0]
    select cell $inst
    set bb [box values]
    delete
    set cellcache($key) [concat $nm $bb]
    return $cellcache($key)
}

# ------------------------------------------------------------------------------------------
# Units: each unit is {subcells bbox pins}; subcells = {{cell dx dy} ...}, bbox = llx lly
# urx ury, pins = {{net side x y kind} ...} relative to the unit origin. side n or s;
# kind m1 (Metal1 riser), m5 (bottom plate tab) or m6 (top plate tab).
# ------------------------------------------------------------------------------------------
array set dev {}
foreach {name type w l nf units nets} $devices {
    if {$type eq "cmim"} { set units 1 }
    set dev($name) [list $type $w $l $nf $units $nets]
    set used($name) 0
}

proc mosunit {type w l nf nets} {
    lassign [unitcell $type:$nf $w $l] cn llx lly urx ury
    lassign $nets d gnet s
    set p [expr {$l + 0.38}]
    set pins {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $p}]
        set net [expr {$k % 2 == 0 ? $d : $s}]
        lappend pins [list $net s $x [expr {-0.095 - ($w / 2.0 - 0.07) + 0.10}] m1]
    }
    lappend pins [list $gnet n 0 [expr {$w / 2.0 + 0.125}] m1]
    # the cell's box, made symmetric about the gate so that mirrored units line up
    set hw [expr {max(-$llx, $urx)}]
    return [list [list [list $cn 0 0]] [list -$hw $lly $hw $ury] $pins]
}

proc resunit {type w l anet bnet up} {
    lassign [unitcell $type $w $l] cn llx lly urx ury
    set yh [expr {$l / 2.0 + 0.28}]
    if {$up} { set pins [list [list $anet s 0 -$yh m1] [list $bnet n 0 $yh m1]] } \
    else     { set pins [list [list $anet n 0 $yh m1] [list $bnet s 0 -$yh m1]] }
    set hw [expr {max(-$llx, $urx)}]
    return [list [list [list $cn 0 0]] [list -$hw $lly $hw $ury] $pins]
}

# caps: list of {name topside botside} stacked bottom to top: the channel (n or s) that
# the top plate's and the bottom plate's tabs run to
proc capunit {caps} {
    global dev
    set MARG 1.0
    set sub {}; set pins {}
    set hw 0; set htot 0
    foreach c $caps {
        lassign $dev([lindex $c 0]) t w l
        set hw [expr {max($hw, $w / 2.0 + 0.6)}]
        set htot [expr {$htot + $l + 1.2}]
    }
    set htot [expr {$htot + 1.2 * ([llength $caps] - 1)}]
    set y [expr {-$htot / 2.0}]
    foreach c $caps {
        lassign $c name tside bside
        lassign $dev($name) t w l nf units nets
        lassign [unitcell cmim $w $l] cn
        set cy [expr {$y + $l / 2.0 + 0.6}]
        lappend sub [list $cn 0 $cy]
        # top plate tab on the left quarter, bottom plate tab on the right quarter
        set sgn [expr {$tside eq "n" ? 1 : -1}]
        lappend pins [list [lindex $nets 0] $tside [expr {-$w / 4.0}] [expr {$cy + $sgn * ($l / 2.0 - 1.0)}] m6]
        set sgn [expr {$bside eq "n" ? 1 : -1}]
        lappend pins [list [lindex $nets 1] $bside [expr { $w / 4.0}] [expr {$cy + $sgn * ($l / 2.0 + 0.3)}] m5]
        set y [expr {$y + $l + 1.2 + 1.2}]
    }
    return [list $sub [list -$hw [expr {-$htot / 2.0 - $MARG}] $hw [expr {$htot / 2.0 + $MARG}]] $pins]
}

# ------------------------------------------------------------------------------------------
# Build the unit list of each row and place it in x (rows centred on x = 0). A unit right
# of the axis takes its pins mirrored (x -> -x): a MOS unit's drains and sources change
# places, a cap's tabs change quarters. A cap on the axis gets its tabs in both quarters.
# ------------------------------------------------------------------------------------------
proc wellnet {well} { return [expr {$well eq "p" ? "vdd" : "vss"}] }

set resnodes {}       ;# the segment nodes of the resistors
set bodies {}         ;# {name type row x}: the resistor segments' bodies, named on the layout
set rowunits {}
foreach r $rows {
    lassign $r rname well pattern
    set wn [wellnet $well]
    set ulist {}
    set gaps {}
    set x 0.0
    set prevkind ""
    set gapnext 0
    foreach tok $pattern {
        if {$tok eq "|"} { set gapnext 1; continue }
        if {[string first / $tok] >= 0} {
            lassign [split $tok /] a b
            foreach c [list $a $b] {
                if {[incr used($c)] > 1} { error "cap $c used twice" }
            }
            set u [capunit [list [list $a s s] [list $b n n]]]
            set kind cap
        } else {
            set dummy [string match -* $tok]
            lassign [split [string trimleft $tok -] :] dn dnf
            lassign [split $dn .] dn k
            if {![info exists dev($dn)]} { error "row $rname: unknown device $dn" }
            lassign $dev($dn) type w l nf units nets
            if {$type eq "cmim"} { set units 1 }
            # DEV:N, a unit of N fingers: for a dummy any N; for a device a multiple of its
            # table's nf, counted as that many of its units
            set take 1
            if {$dnf ne "" && !$dummy} {
                if {$type ni {nmos pmos} || $dnf % $nf} { error "row $rname: $tok is no multiple of the $nf fingers of a $dn unit" }
                set take [expr {$dnf / $nf}]
            }
            if {$dnf ne ""} { set nf $dnf }
            if {!$dummy} {
                if {[incr used($dn) $take] > $units} { error "row $rname: more units of $dn than the $units in the table" }
                for {set t 0} {$t < $take} {incr t} {
                    if {$k eq "" || $t > 0} {
                        for {set k 1} {[info exists unitdone($dn,$k)]} {incr k} {}
                    }
                    if {$k < 1 || $k > $units || [info exists unitdone($dn,$k)]} { error "row $rname: unit $k of $dn" }
                    set unitdone($dn,$k) 1
                }
            }
            switch $type {
                nmos - pmos {
                    if {$dummy} { set nets [list $wn $wn $wn] }
                    set u [mosunit $type $w $l $nf $nets]
                    set kind mos
                }
                rppd - rhigh {
                    if {$dummy} { error "no dummy resistors" }
                    # segment k runs from node k-1 to node k (node 0 = a, node units = b)
                    lassign $nets a b
                    set na [expr {$k == 1 ? $a : "${dn}_[expr {$k - 1}]"}]
                    set nb [expr {$k == $units ? $b : "${dn}_$k"}]
                    foreach n [list $na $nb] {
                        if {$n ni [list $a $b] && $n ni $resnodes} { lappend resnodes $n }
                    }
                    set u [resunit $type $w $l $na $nb [expr {$k % 2}]]
                    lappend u [list ${dn}_b$k [expr {$type eq "rppd" ? "pres" : "xres"}]]
                    set kind res
                }
                cmim {
                    set u [capunit [list [list $dn n s]]]
                    set kind cap
                }
            }
        }
        lassign [lindex $u 1] llx lly urx ury
        if {$prevkind ne ""} {
            set gap [expr {($kind eq "res" && $prevkind eq "res") ? $::GAPR : $::GAP}]
            if {$gapnext} { set gap $::GAPG; lappend gaps [expr {$x + $gap / 2.0}] }
            set x [expr {$x + $gap}]
        }
        set ox [expr {$x - $llx}]
        lappend ulist [list $ox $u $kind]
        set x [expr {$ox + $urx}]
        set prevkind $kind
        set gapnext 0
    }
    # centre the row on x = 0
    set shift [expr {-$x / 2.0}]
    set cl {}
    foreach e $ulist {
        lassign $e ox u kind
        set ox [expr {$ox + $shift}]
        set pins {}
        foreach pin [lindex $u 2] {
            set px [lindex $pin 2]
            if {$ox > $EPS} {
                lset pin 2 [expr {-$px}]
            } elseif {$ox > -$EPS && $kind eq "cap" && abs($px) > $EPS} {
                set mp $pin
                lset mp 2 [expr {-$px}]
                lappend pins $mp
            }
            lappend pins $pin
        }
        lset u 2 $pins
        lappend cl [list $ox $u]
        if {$kind eq "res"} { lappend bodies [concat [lindex $u 3] [llength $rowunits] $ox] }
    }
    set gl {}
    foreach gx $gaps { lappend gl [expr {$gx + $shift}] }
    lappend rowunits [list $rname $well $cl [expr {$shift}] [expr {$x + $shift}] $gl]
}
foreach {name type w l nf units nets} $devices {
    set want [lindex $dev($name) 4]
    if {$used($name) != $want} { error "device $name: $used($name) units placed, $want in the table" }
}

# core x extent
set XL 1e9; set XR -1e9
foreach r $rowunits {
    set XL [expr {min($XL, [lindex $r 3])}]
    set XR [expr {max($XR, [lindex $r 4])}]
}
set XL [expr {min($XL, -$XR) - $EDGE - $RAILW}]
set XR [expr {-$XL}]

# ------------------------------------------------------------------------------------------
# Pins, each {ri side x net kind}: every pin of every unit, the well net's included.
# ------------------------------------------------------------------------------------------
set allpins {}
set ri 0
foreach r $rowunits {
    foreach e [lindex $r 2] {
        lassign $e ox u
        foreach pin [lindex $u 2] {
            lassign $pin net side px py kind
            lappend allpins [list $ri $side [expr {$ox + $px}] $net $kind]
        }
    }
    incr ri
}

# ------------------------------------------------------------------------------------------
# The mirror check and the twin map. Each pin at x must face, at -x on the same side of the
# same row, a pin of its twin net (a common net: of itself). A resistor's segment node takes
# as its twin the node that faces it. Two common nets may face each other (the two ends of
# a common resistor drawn across the axis, a common unit on the axis with its drain and
# source on its two sides, a device beside a dummy): those places are counted and drawn,
# but a twin net or a segment node out of place stops the script.
# ------------------------------------------------------------------------------------------
array set twin {}
foreach {a b} $twins { set twin($a) $b; set twin($b) $a }
proc istwin {n} { return [info exists ::twin($n)] }
proc twinof {n} { return [expr {[info exists ::twin($n)] ? $::twin($n) : $n}] }
proc isnode {n} { return [expr {$n in $::resnodes}] }
set asym {}
set asympins {}      ;# {ri x}: pins of common nets that face another net (no mirror image)
array set asymch {}   ;# ch,net: a common net with a pin that faces another net in channel ch
array set nodetwin {}
foreach p $allpins {
    lassign $p ri side x net kind
    set m ""
    foreach q $allpins {
        if {[lindex $q 0] == $ri && [lindex $q 1] eq $side && abs([lindex $q 2] + $x) < 0.01} { set m $q; break }
    }
    set rn [lindex [lindex $rowunits $ri] 0]
    set ch [expr {2 * $ri + ($side eq "n")}]
    set wn [wellnet [lindex [lindex $rowunits $ri] 1]]
    if {$m eq ""} {
        if {[istwin $net] || [isnode $net]} {
            error "row $rn: pin of $net at x = [g $x] has no pin facing it at x = [g [expr {-$x}]]"
        }
        if {$x < 0} { lappend asym "$rn:$net/-" }
        if {$net ne $wn} { set asymch($ch,$net) 1; lappend asympins [list $ri $x] }
        continue
    }
    set mnet [lindex $m 3]
    if {[isnode $net] || [isnode $mnet]} {
        if {!([isnode $net] && [isnode $mnet])} {
            error "row $rn: resistor node $net faces $mnet at x = [g [expr {-$x}]]"
        }
        if {[info exists nodetwin($net)] && $nodetwin($net) ne $mnet} {
            error "resistor node $net faces both $nodetwin($net) and $mnet"
        }
        set nodetwin($net) $mnet
        continue
    }
    if {$mnet eq [twinof $net]} { continue }
    if {[istwin $net] || [istwin $mnet]} {
        error "row $rn: pin of $net at x = [g $x] faces $mnet, not [twinof $net]"
    }
    if {$x < -$EPS} { lappend asym "$rn:$net/$mnet" }
    if {$net ne $wn} { set asymch($ch,$net) 1; lappend asympins [list $ri $x] }
}
foreach n [array names nodetwin] {
    if {$nodetwin($n) ne $n} { set twin($n) $nodetwin($n) }
}
foreach {a b} $twins {
    foreach n [list $a $b] {
        set seen 0
        foreach p $allpins { if {[lindex $p 3] eq $n} { set seen 1; break } }
        if {!$seen} { error "twin net $n is on no pin" }
    }
}
proc matches {net pats} {
    foreach pt $pats { if {[string match $pt $net]} { return 1 } }
    return 0
}
proc iswide {n} { return [expr {$n in $::wide}] }
# the set of guarded nets that n belongs to (its index in guarded), or -1
proc guardset {n} {
    set i 0
    foreach gs $::guarded {
        if {[matches $n $gs]} { return $i }
        incr i
    }
    return -1
}
proc widthof {n} { return [expr {[iswide $n] ? $::WW : $::TW}] }

# ------------------------------------------------------------------------------------------
# Channels, bottom to top: row ri has channel 2*ri (below it) and 2*ri+1 (above it); its
# tap strips sit at 2*ri-0.5 and 2*ri+1.5 (rows of one well share a strip). The well net
# of a row lands on its tap strips, every other net on a Metal2 track of its channel.
# For the left half's routing: a twin net's pins left of the axis; a common net's pins of
# both halves folded onto the left (x -> -|x|), so that its tracks cover both.
# ------------------------------------------------------------------------------------------
array set netL {}     ;# net -> channels with a pin of it left of the axis
array set netS {}     ;# net -> channels with a pin of it
array set leftx {}    ;# ch,net -> x of its pins left of the axis (twin nets)
array set foldx {}    ;# ch,net -> -|x| of its pins (common nets)
array set chnets {}   ;# ch -> nets with pins in it
set capobs {}         ;# {channel x net wide}: cap via stacks (Metal3 pads); x.5: on a tap strip
set offwell {}        ;# vdd or vss on pins of rows of the other well
foreach p $allpins {
    lassign $p ri side x net kind
    set wn [wellnet [lindex [lindex $rowunits $ri] 1]]
    set ch [expr {2 * $ri + ($side eq "n")}]
    if {$net eq $wn} {
        if {$kind ne "m1"} {
            lappend capobs [list [expr {$side eq "n" ? 2 * $ri + 1.5 : 2 * $ri - 0.5}] $x $net [iswide $net]]
        }
        continue
    }
    if {$net in {vdd vss} && $net ni $offwell} { lappend offwell $net }
    if {$kind ne "m1"} { lappend capobs [list $ch $x $net [iswide $net]] }
    if {![info exists netS($net)] || $ch ni $netS($net)} { lappend netS($net) $ch }
    if {![info exists chnets($ch)] || $net ni $chnets($ch)} { lappend chnets($ch) $net }
    if {[istwin $net]} {
        if {$x < 0} {
            lappend leftx($ch,$net) $x
            if {![info exists netL($net)] || $ch ni $netL($net)} { lappend netL($net) $ch }
        }
    } else {
        lappend foldx($ch,$net) [expr {-abs($x)}]
    }
}
set nch [expr {2 * [llength $rowunits]}]
proc isport {n} { return [expr {$n in $::ports || [twinof $n] in $::ports}] }

# Well regions: {well first_row last_row}; one region a well
set regions {}
set ri 0
foreach r $rowunits {
    set well [lindex $r 1]
    if {[llength $regions] && [lindex $regions end 0] eq $well} { lset regions end 2 $ri } \
    else {
        foreach reg $regions { if {[lindex $reg 0] eq $well} { error "rows of well $well in two regions: put them together" } }
        lappend regions [list $well $ri $ri]
    }
    incr ri
}

# ------------------------------------------------------------------------------------------
# Supply straps: a mirrored pair of Metal3 straps for each well region, over all its rows,
# as near a quarter of the core's width as the cap via stacks allow.
# ------------------------------------------------------------------------------------------
set straps {}         ;# {x lo hi net}: the left strap; its mirror is drawn at -x
foreach reg $regions {
    lassign $reg well r0 r1
    set net [wellnet $well]
    set lo [expr {2 * $r0 - 0.5}]; set hi [expr {2 * $r1 + 1.5}]
    set target [expr {$XL / 2.0}]
    set best ""
    for {set d 0.0} {$d < -$XL} {set d [expr {$d + 0.1}]} {
        foreach x [list [expr {$target - $d}] [expr {$target + $d}]] {
            if {$x < $XL + $RAILW + 0.5 + $STRAPW / 2 || $x > -$STRAPW / 2 - 1.0} { continue }
            set ok 1
            foreach ob $capobs {
                lassign $ob c xo n2 w2
                if {$n2 ne $net && $c >= $lo && $c <= $hi &&
                    abs(abs($xo) - abs($x)) < $STRAPW / 2 + ($w2 ? 0.8 : 0.25) + 0.3} { set ok 0; break }
            }
            if {$ok} { set best $x; break }
        }
        if {$best ne ""} { break }
    }
    if {$best eq ""} { error "no room for the $net straps" }
    lappend straps [list [g $best] $lo $hi $net]
}

# ------------------------------------------------------------------------------------------
# Columns. A twin net that is in more than one channel of its half, is a port (or its twin
# is), or has pins in both halves gets one Metal3 column in the left half (its twin's column
# is its mirror image). A common net in more than one channel, a port, or vdd/vss off their
# own well (down or up to their nearest tap strip) gets a column on the axis or a mirrored
# pair. A twin pair with pins in both halves crosses the axis once, in a channel both nets
# are in: crossing[N] = channel.
# ------------------------------------------------------------------------------------------
array set crossing {}
array set xcount {}
set xpairs {}
foreach n [lsort [array names netL]] {
    set t [twinof $n]
    if {[info exists crossing($n)] || ![info exists netL($t)]} { continue }
    set both {}
    foreach c $netL($n) { if {$c in $netL($t)} { lappend both $c } }
    set union [lsort -unique -integer [concat $netL($n) $netL($t)]]
    if {![llength $both]} { set both $union }
    set mid [expr {([lindex $union 0] + [lindex $union end]) / 2.0}]
    set best ""; set bk ""
    foreach c $both {
        set k [list [expr {[info exists xcount($c)] ? $xcount($c) : 0}] [expr {abs($c - $mid)}] $c]
        if {$best eq "" || [lindex $k 0] < [lindex $bk 0] ||
            ([lindex $k 0] == [lindex $bk 0] && [lindex $k 1] < [lindex $bk 1])} { set best $c; set bk $k }
    }
    set crossing($n) $best; set crossing($t) $best
    incr xcount($best)
    # P half's net first, as in the twin list
    if {[lsearch $twins $n] % 2 == 1 || ([lsearch $twins $n] < 0 && [lsearch $twins $t] >= 0 && [lsearch $twins $t] % 2 == 0)} {
        lappend xpairs [list $t $n $best]
    } else { lappend xpairs [list $n $t $best] }
}

array set colch {}    ;# net -> channels its column joins (tap strips as x.5)
foreach net [lsort [array names netS]] {
    if {[istwin $net]} {
        if {![info exists netL($net)]} { continue }
        set chs $netL($net)
        if {[info exists crossing($net)] && $crossing($net) ni $chs} { lappend chs $crossing($net) }
        if {[llength $chs] > 1 || [isport $net] || [info exists crossing($net)]} { set colch($net) $chs }
    } else {
        set chs $netS($net)
        if {$net in $offwell} {
            # its nearest tap strip of its own well
            set bd 1e9; set tapch ""
            set ri 0
            foreach r $rowunits {
                if {[wellnet [lindex $r 1]] eq $net} {
                    foreach t [list [expr {2 * $ri - 0.5}] [expr {2 * $ri + 1.5}]] {
                        foreach c $chs { if {abs($t - $c) < $bd} { set bd [expr {abs($t - $c)}]; set tapch $t } }
                    }
                }
                incr ri
            }
            lappend chs $tapch
        }
        if {[llength $chs] > 1 || $net in $ports} { set colch($net) $chs }
    }
}

set physcols {}       ;# {x w lo hi net}: every column drawn
proc colconflict {x w lo hi net soft} {
    foreach pc $::physcols {
        lassign $pc x2 w2 lo2 hi2 n2
        if {$lo > $hi2 || $lo2 > $hi} { continue }
        set need [expr {($w + $w2) / 2.0 + $::CSP}]
        if {$soft && (([matches $net $::shielded] && [matches $n2 $::aggressors]) ||
                      ([matches $net $::aggressors] && [matches $n2 $::shielded]))} {
            set need [expr {$need + 0.8}]
        }
        if {abs($x - $x2) < $need - 0.001} { return 1 }
    }
    # a twin net's column keeps 1 um from the unmatched pins of the rows it crosses (the
    # ends of a common resistor drawn across the axis, a common unit on the axis): what it
    # would couple to there has no image beside its twin's column
    if {$soft && [istwin $net]} {
        foreach ap $::asympins {
            lassign $ap ri xa
            if {$lo > 2 * $ri + 1 || $hi < 2 * $ri} { continue }
            if {abs($x - $xa) < $w / 2.0 + 1.0} { return 1 }
        }
    }
    foreach s $::straps {
        lassign $s xs lo2 hi2
        if {$lo > $hi2 || $lo2 > $hi} { continue }
        foreach xx [list $xs [expr {-$xs}]] {
            if {abs($x - $xx) < ($w + $::STRAPW) / 2.0 + $::CSP - 0.001} { return 1 }
        }
    }
    foreach ob $::capobs {
        lassign $ob c xo n2 w2
        if {$n2 ne $net && $c >= $lo && $c <= $hi && abs($x - $xo) < $w / 2.0 + ($w2 ? 0.4 : 0.25) + 0.3} { return 1 }
    }
    return 0
}
# the x of the two shield columns beside a column of width w at x
proc shieldxs {x w} {
    set d [expr {$w / 2.0 + $::CSP + $::TW / 2.0}]
    return [list [expr {$x - $d}] [expr {$x + $d}]]
}
# a column and, for a guarded net, its two shields
proc colfits {x w lo hi net soft} {
    if {[colconflict $x $w $lo $hi $net $soft]} { return 0 }
    if {[guardset $net] >= 0 && $hi > $lo} {
        foreach xs [shieldxs $x $w] {
            if {[colconflict $xs $::TW $lo $hi "" 0]} { return 0 }
        }
    }
    return 1
}

array set col {}      ;# net -> {x lo hi tapch}: x <= 0, its left column (0: on the axis)
set order {}
foreach net [array names colch] {
    set lo [tcl::mathfunc::min {*}$colch($net)]
    set hi [tcl::mathfunc::max {*}$colch($net)]
    lappend order [list $net [expr {$hi - $lo}] [iswide $net]]
}
foreach o [lsort -decreasing -integer -index 2 [lsort -decreasing -real -index 1 [lsort -index 0 $order]]] {
    set net [lindex $o 0]
    set w [widthof $net]
    set lo [tcl::mathfunc::min {*}$colch($net)]
    set hi [tcl::mathfunc::max {*}$colch($net)]
    set tapch ""
    foreach c $colch($net) { if {$c != int($c)} { set tapch $c } }
    set xs {}
    foreach c $colch($net) {
        if {[istwin $net]} {
            if {[info exists leftx($c,$net)]} { set xs [concat $xs $leftx($c,$net)] }
        } elseif {[info exists foldx($c,$net)]} { set xs [concat $xs $foldx($c,$net)] }
    }
    set pref [expr {[llength $xs] ? ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 : 0}]
    set slots {}
    set xmin [expr {$XL + $RAILW + 0.8 + $w / 2}]
    for {set x [expr {-($w + $CSP) / 2.0}]} {$x > $xmin} {set x [expr {$x - 0.1}]} {
        lappend slots [list [g $x] [expr {abs($x - $pref)}]]
    }
    if {![istwin $net]} { lappend slots [list 0.000 [expr {abs($pref)}]] }
    set colx ""
    foreach soft {1 0} {
        foreach sl [lsort -real -index 1 $slots] {
            set x [lindex $sl 0]
            if {![colfits $x $w $lo $hi $net $soft]} { continue }
            if {$x != 0 && ![colfits [expr {-$x}] $w $lo $hi [twinof $net] $soft]} { continue }
            # a guarded common net's pair of columns: its two inner shields apart
            if {$x != 0 && [guardset $net] >= 0 && $hi > $lo && [lindex [shieldxs $x $w] 1] > -($TW + $CSP) / 2.0 + $EPS} { continue }
            set colx $x; break
        }
        if {$colx ne ""} { break }
    }
    if {$colx eq ""} { error "no free column for $net" }
    set col($net) [list $colx $lo $hi $tapch]
    lappend physcols [list $colx $w $lo $hi $net]
    if {$colx != 0} { lappend physcols [list [expr {-$colx}] $w $lo $hi [twinof $net]] }
    if {[guardset $net] >= 0 && $hi > $lo} {
        foreach cx [expr {$colx != 0 ? [list $colx [expr {-$colx}]] : [list $colx]}] {
            foreach xs [shieldxs $cx $w] { lappend physcols [list $xs $TW $lo $hi "" $cx] }
        }
    }
}

# ------------------------------------------------------------------------------------------
# Tracks. In each channel, the left half's pieces, each {type net a b}:
#   L  a twin net's track left of the axis, or a common net's left piece (its columns a
#      pair): drawn at [a, b] and, as its twin, at [-b, -a];
#   S  a common net's track across the axis, drawn at [a, -a] (a common net with no column,
#      its column on the axis, its pins near the axis; and one channel of each common net
#      with a pair of columns, which joins the pair);
#   X  a crossing track of a twin pair, drawn as it is: N from its column to its twin's
#      mirrored column, its twin likewise, between a well-net shield and the tap strip;
#   W  a well-net shield across the axis, tied to the well net's risers and gap lines that
#      cross it (or by Metal1 jumpers to the tap strip).
# Levels from the devices outwards: the common nets with a pin that faces another net in
# this channel (their unmatched risers then cross no track; a shield after them if they
# are aggressors), the shielded nets, a shield, the other nets, the aggressors, then each
# crossing pair behind a shield (the tap strip's Metal2 on its other side). Pieces are packed on levels left edge first; a wide
# net takes two levels. Everything is mirrored, so only the left half is packed.
# ------------------------------------------------------------------------------------------
proc ext {n} { return [expr {[iswide $n] ? 0.4 : 0.25}] }
proc occupied {pc} {
    lassign $pc type net a b
    set e [ext $net]
    switch $type {
        L { return [list [list [expr {$a - $e}] [expr {$b + $e}]] [list [expr {-$b - $e}] [expr {-$a + $e}]]] }
        S - W { return [list [list [expr {$a - $e}] [expr {-$a + $e}]]] }
        X { return [list [list [expr {$a - $e}] [expr {$b + $e}]]] }
    }
}
proc clash {p1 p2} {
    foreach i1 [occupied $p1] {
        foreach i2 [occupied $p2] {
            if {[lindex $i1 1] + 0.3 > [lindex $i2 0] && [lindex $i2 1] + 0.3 > [lindex $i1 0]} { return 1 }
        }
    }
    return 0
}

array set pieces {}   ;# ch -> {{type net a b} ...}
array set straddle {}
for {set ch 0} {$ch < $nch} {incr ch} {
    set pieces($ch) {}
    if {![info exists chnets($ch)]} { continue }
    foreach net [lsort $chnets($ch)] {
        set cx ""
        if {[info exists col($net)]} {
            lassign $col($net) cx lo hi
            if {$ch < $lo || $ch > $hi} { set cx "" }
        }
        if {[istwin $net]} {
            if {![info exists leftx($ch,$net)]} { continue }
            set xs $leftx($ch,$net)
            if {$cx ne ""} { lappend xs $cx }
            set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
            if {$b + [ext $net] > -0.15} { error "twin net $net has a pin too near the axis in channel $ch (a wider gap, |, on the axis)" }
            lappend pieces($ch) [list L $net $a $b]
        } else {
            set xs $foldx($ch,$net)
            if {$cx ne ""} { lappend xs $cx }
            set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
            if {$cx eq "" || $cx == 0 || $b + [ext $net] > -0.15 - 0.3} {
                lappend pieces($ch) [list S $net $a $b]
                set straddle($net) 1
            } else {
                lappend pieces($ch) [list L $net $a $b]
            }
        }
    }
}
# a common net with a pair of columns straddles in at least one channel: the one where its
# left piece comes nearest the axis (vdd and vss are joined by their tap strips)
foreach net [lsort [array names col]] {
    if {[istwin $net] || [info exists straddle($net)] || $net in {vdd vss}} { continue }
    set best ""; set bb -1e9
    for {set ch 0} {$ch < $nch} {incr ch} {
        set i 0
        foreach pc $pieces($ch) {
            if {[lindex $pc 1] eq $net && [lindex $pc 3] > $bb} { set best [list $ch $i]; set bb [lindex $pc 3] }
            incr i
        }
    }
    lassign $best ch i
    lset pieces($ch) $i 0 S
}

# levels: the sequence of a channel outwards (list seq of the caller), G a group of pieces
# (packed) and SH a shield over the extent of the pieces it lists, at least m; a shield next
# to a shield is one shield, and one with nothing before it (unless always) is left out
proc seqG {pcs} {
    upvar seq seq
    if {[llength $pcs]} { lappend seq [list G $pcs] }
}
proc seqSH {pcs {m 0.5} {always 0}} {
    upvar seq seq
    if {![llength $seq] && !$always} { return }
    if {[llength $seq] && [lindex $seq end 0] eq "SH"} {
        lassign [lindex $seq end] k p0 m0
        lset seq end [list SH [concat $p0 $pcs] [expr {max($m0, $m)}]]
    } else { lappend seq [list SH $pcs $m] }
}
array set tracks {}   ;# ch -> {{type net a b level nlev} ...}
array set shieldlev {} ;# ch -> levels of its shields
for {set ch 0} {$ch < $nch} {incr ch} {
    # groups: 0 common nets with a pin that faces another net here (nearest the devices,
    # so that their unmatched risers cross no track), 1 shielded, 2 others, 3 aggressors;
    # the guarded nets' pieces (not in group 0) go by their set, next after group 0
    set groups {{} {} {} {}}
    set gpcs {}
    foreach gs $guarded { lappend gpcs {} }
    set aggasym 0
    set guardasym 0
    foreach pc $pieces($ch) {
        set net [lindex $pc 1]
        if {[info exists asymch($ch,$net)]} {
            set gi 0
            if {[matches $net $aggressors]} { set aggasym 1 }
            if {[guardset $net] >= 0} { set guardasym 1 }
        } elseif {[guardset $net] >= 0} {
            set k [guardset $net]
            lset gpcs $k [concat [lindex $gpcs $k] [list $pc]]
            continue
        } else {
            set gi [expr {[matches $net $shielded] ? 1 : ([matches $net $aggressors] ? 3 : 2)}]
        }
        lset groups $gi [concat [lindex $groups $gi] [list $pc]]
    }
    set wn [wellnet [lindex [lindex $rowunits [expr {$ch / 2}]] 1]]
    set placed {}
    set next 0
    # a shield with nothing beyond it is left out (the tap strip's Metal2 is there)
    set seq {}
    seqG [lindex $groups 0]
    set allg {}
    foreach gp $gpcs { set allg [concat $allg $gp] }
    if {[llength $allg]} { seqSH $allg }
    foreach gp $gpcs {
        if {![llength $gp]} { continue }
        seqG $gp
        seqSH $gp
    }
    if {$guardasym} { seqSH [lindex $groups 0] }
    set hasS [llength [lindex $groups 1]]
    if {$aggasym && $hasS} { seqSH [lindex $groups 1] }
    seqG [lindex $groups 1]
    if {$hasS && [llength [lindex $groups 3]]} { seqSH [lindex $groups 1] }
    seqG [lindex $groups 2]
    seqG [lindex $groups 3]
    foreach xp $xpairs {
        lassign $xp n t c
        if {$c != $ch} { continue }
        set xn [lindex $col($n) 0]; set xt [lindex $col($t) 0]
        seqSH {} [expr {max(abs($xn) + 0.5, abs($xt) + 0.5)}] 1
        seqG [list [list X $n $xn [expr {-$xt}]]]
        seqG [list [list X $t $xt [expr {-$xn}]]]
    }
    while {[llength $seq] && [lindex $seq end 0] eq "SH"} { set seq [lrange $seq 0 end-1] }
    foreach s $seq {
        if {[lindex $s 0] eq "SH"} {
            # a shield over the extent of the pieces it separates
            lassign $s k pcs m
            foreach pc $pcs {
                foreach i [occupied $pc] { set m [expr {max($m, abs([lindex $i 0]), abs([lindex $i 1]))}] }
            }
            set m [expr {$m + 0.3}]
            lappend placed [list W $wn [expr {-$m}] [expr {-$m}] $next 1]
            lappend shieldlev($ch) $next
            incr next
            continue
        }
        set base $next
        foreach pc [lsort -real -index 2 [lsort -index 1 [lindex $s 1]]] {
            set nl [expr {[iswide [lindex $pc 1]] ? 2 : 1}]
            for {set lv $base} {1} {incr lv} {
                set ok 1
                foreach tp $placed {
                    lassign $tp t2 n2 a2 b2 lv2 nl2
                    if {$lv2 + $nl2 - 1 < $lv || $lv + $nl - 1 < $lv2} { continue }
                    if {[clash $pc [lrange $tp 0 3]]} { set ok 0; break }
                }
                if {$ok} { break }
            }
            lappend placed [concat $pc $lv $nl]
            set next [expr {max($next, $lv + $nl)}]
        }
    }
    set tracks($ch) $placed
}
proc nlevels {ch} {
    set n 0
    if {[info exists ::tracks($ch)]} {
        foreach t $::tracks($ch) { set n [expr {max($n, [lindex $t 4] + [lindex $t 5])}] }
    }
    return $n
}

# ------------------------------------------------------------------------------------------
# Vertical placement
# ------------------------------------------------------------------------------------------
set y 0.0
set prevwell ""
set ri 0
set rowy {}
foreach r $rowunits {
    lassign $r rname well cl
    if {$prevwell ne "" && $prevwell ne $well} { set y [expr {$y + $TAPH + $NPGAP}] }
    set tapb [expr {$y + $TAPH / 2.0}]
    set nb [nlevels [expr {2 * $ri}]]
    set nt [nlevels [expr {2 * $ri + 1}]]
    set t0 [expr {$y + $TAPH + $CH2 + $TW / 2.0 + ($nb - 1) * $TP}]   ;# level 0, bottom channel
    set hmax 0
    foreach e $cl {
        lassign [lindex [lindex $e 1] 1] llx lly urx ury
        set hmax [expr {max($hmax, $ury - $lly)}]
    }
    set ydev0 [expr {$t0 + $TW / 2.0 + $CH1}]
    set yc [expr {$ydev0 + $hmax / 2.0}]
    set t1 [expr {$ydev0 + $hmax + $CH1 + $TW / 2.0}]                  ;# level 0, top channel
    set tapt [expr {$t1 + ($nt - 1) * $TP + $TW / 2.0 + $CH2 + $TAPH / 2.0}]
    lappend rowy [list $tapb $t0 $yc $t1 $tapt]
    set y [expr {$tapt - $TAPH / 2.0}]
    set prevwell $well
    incr ri
}
set YTOP [expr {$y + $TAPH}]

# y of a level in a channel (a wide track: of its two levels' middle), or of a tap strip
# (channel index ending in .5)
proc levy {ch lv {nl 1}} {
    set ri [expr {$ch / 2}]
    lassign [lindex $::rowy $ri] tapb t0 yc t1 tapt
    set l [expr {$lv + ($nl - 1) / 2.0}]
    return [expr {$ch % 2 ? $t1 + $l * $::TP : $t0 - $l * $::TP}]
}
proc stripy {ch} {
    set ri [expr {int(floor(($ch + 0.5) / 2.0))}]
    if {$ri < [llength $::rowy]} { return [lindex [lindex $::rowy $ri] 0] }
    return [lindex [lindex $::rowy end] 4]
}

# The tracks as drawn: {ch net x0 x1 y w}
set drawn {}
for {set ch 0} {$ch < $nch} {incr ch} {
    foreach t $tracks($ch) {
        lassign $t type net a b lv nl
        set y [levy $ch $lv $nl]
        set w [widthof $net]
        switch $type {
            L { lappend drawn [list $ch $net $a $b $y $w] [list $ch [twinof $net] [expr {-$b}] [expr {-$a}] $y $w] }
            S - W { lappend drawn [list $ch $net $a [expr {-$a}] $y $w] }
            X { lappend drawn [list $ch $net $a $b $y $w] }
        }
    }
}
proc trackat {ch net x} {
    foreach d $::drawn {
        lassign $d c n x0 x1 y
        if {$c == $ch && $n eq $net && $x >= $x0 - $::EPS && $x <= $x1 + $::EPS} { return $y }
    }
    error "no track of $net over x = [g $x] in channel $ch"
}

# ------------------------------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------------------------------
load $topcell -silent
select top cell

# units, risers and their vias; well-net risers that cross a shield get a Via1 on it
set ri 0
foreach r $rowunits {
    lassign $r rname well cl
    set wn [wellnet $well]
    lassign [lindex $rowy $ri] tapb t0 yc t1 tapt
    foreach e $cl {
        lassign $e ox u
        lassign $u sub bb pins
        lassign $bb llx lly urx ury
        set oy [expr {$yc - ($lly + $ury) / 2.0}]
        foreach sb $sub {
            lassign $sb cn dx dy
            box 0 0 0 0
            getcell $cn child 0 0 parent [g [expr {$ox + $dx}]]um [g [expr {$oy + $dy}]]um
        }
        foreach pin $pins {
            lassign $pin net side px py kind
            set x [expr {$ox + $px}]
            set y0 [expr {$oy + $py}]
            set ch [expr {2 * $ri + ($side eq "n")}]
            set wv [iswide $net]
            if {$net eq $wn} {
                set ty [expr {$side eq "s" ? $tapb : $tapt}]
                set onstrip 1
            } else {
                set ty [trackat $ch $net $x]
                set onstrip 0
            }
            set ya [expr {min($y0, $ty)}]; set yb [expr {max($y0, $ty)}]
            set over [expr {$wv && !$onstrip ? 0.375 : 0.15}]
            switch $kind {
                m1 {
                    rect metal1 [expr {$x - $RW / 2}] [expr {$ya - ($side eq "s" ? $over : 0)}] \
                                [expr {$x + $RW / 2}] [expr {$yb + ($side eq "n" ? $over : 0)}]
                    if {!$onstrip} { via1 $x $ty $wv }
                    if {$onstrip && [info exists shieldlev($ch)]} {
                        foreach d $drawn {
                            lassign $d c n x0 x1 y
                            if {$c == $ch && $n eq $wn && $x >= $x0 && $x <= $x1} { via1 $x $y }
                        }
                    }
                }
                m5 {
                    set h [expr {$wv ? 0.4 : 0.3}]
                    rect metal5 [expr {$x - $h}] [expr {$ya - $h}] [expr {$x + $h}] [expr {$yb + $h}]
                    via4 $x $ty $wv; via3 $x $ty $wv; via2 $x $ty $wv
                    if {$onstrip} { via1 $x $ty }
                }
                m6 {
                    set h [expr {$wv ? 1.1 : 0.82}]
                    rect metal6 [expr {$x - $h}] [expr {$ya - 0.82}] [expr {$x + $h}] [expr {$yb + 0.82}]
                    via5 $x $ty $wv
                    via4 $x $ty $wv; via3 $x $ty $wv; via2 $x $ty $wv
                    if {$onstrip} { via1 $x $ty }
                }
            }
        }
    }
    incr ri
}

# The well-net lines in the groups' gaps, tied to the shields they cross
set ri 0
foreach r $rowunits {
    set wn [wellnet [lindex $r 1]]
    lassign [lindex $rowy $ri] tapb t0 yc t1 tapt
    foreach x [lindex $r 5] {
        rect metal1 [expr {$x - $RW / 2}] [expr {$tapb - 0.15}] [expr {$x + $RW / 2}] [expr {$tapt + 0.15}]
        foreach d $drawn {
            lassign $d c n x0 x1 y
            if {($c == 2 * $ri || $c == 2 * $ri + 1) && $n eq $wn && $x >= $x0 && $x <= $x1} { via1 $x $y }
        }
    }
    incr ri
}

# Metal2 tracks
foreach d $drawn {
    lassign $d ch net x0 x1 y w
    set e [ext $net]
    rect metal2 [expr {$x0 - $e}] [expr {$y - $w / 2}] [expr {$x1 + $e}] [expr {$y + $w / 2}]
}

# Shields with no well-net riser across them: Metal1 jumpers to the tap strip at both ends,
# where no riser of a farther track passes
for {set ch 0} {$ch < $nch} {incr ch} {
    if {![info exists shieldlev($ch)]} { continue }
    set ri [expr {$ch / 2}]
    set wn [wellnet [lindex [lindex $rowunits $ri] 1]]
    set side [expr {$ch % 2 ? "n" : "s"}]
    set sy [expr {$ch % 2 ? [lindex [lindex $rowy $ri] 4] : [lindex [lindex $rowy $ri] 0]}]
    foreach t $tracks($ch) {
        lassign $t type net a b lv
        if {$type ne "W"} { continue }
        set y [levy $ch $lv]
        set tied 0
        set busy {}
        foreach p $allpins {
            lassign $p pri pside px pnet pkind
            if {$pri != $ri || $pside ne $side} { continue }
            if {$pnet eq $wn} {
                if {$pkind eq "m1" && $px >= $a && $px <= -$a} { set tied 1 }
                continue
            }
            # a riser to a track beyond the shield
            foreach u $tracks($ch) {
                lassign $u t2 n2 a2 b2 lv2
                if {$lv2 > $lv && ($n2 eq $pnet || $n2 eq [twinof $pnet])} { lappend busy $px }
            }
        }
        foreach gx [lindex [lindex $rowunits $ri] 5] { if {$gx >= $a && $gx <= -$a} { set tied 1 } }
        if {$tied} { continue }
        set xj ""
        for {set x [expr {$a + 0.2}]} {$x < -0.5} {set x [expr {$x + 0.1}]} {
            set ok 1
            foreach bx $busy { if {abs(abs($bx) - abs($x)) < 0.5} { set ok 0; break } }
            if {$ok} { set xj $x; break }
        }
        if {$xj eq ""} { error "no room for the jumpers of the shield in channel $ch" }
        foreach x [list $xj [expr {-$xj}]] {
            rect metal1 [expr {$x - $RW / 2}] [expr {min($y, $sy) - 0.15}] [expr {$x + $RW / 2}] [expr {max($y, $sy) + 0.15}]
            via1 $x $y
        }
    }
}

# Metal3 columns, Via2 on each track of their net that they cross in their channels (and
# Via1 + Via2 on a tap strip)
set cols {}
array set colext {}   ;# x -> {y0 y1}: a guarded net's column as drawn
foreach pc $physcols {
    lassign $pc cx w lo hi net
    if {$net eq ""} { continue }
    set wv [iswide $net]
    set ys {}
    foreach d $drawn {
        lassign $d ch n x0 x1 y
        if {$n eq $net && $ch >= $lo && $ch <= $hi && $cx >= $x0 - $EPS && $cx <= $x1 + $EPS} {
            lappend ys $y
            via2 $cx $y $wv
        }
    }
    set base $net
    if {![info exists col($base)]} { set base [twinof $net] }
    set tapch [lindex $col($base) 3]
    if {$tapch ne ""} {
        set ty [stripy $tapch]
        lappend ys $ty
        via1 $cx $ty; via2 $cx $ty
    }
    if {![llength $ys]} { error "column of $net at x = $cx joins nothing" }
    set ys [lsort -real $ys]
    set pad [expr {$wv ? 0.4 : 0.25}]
    set y0 [expr {[lindex $ys 0] - $pad}]
    set y1 [expr {[lindex $ys end] + $pad}]
    if {[llength $ys] > 1} {
        set ylab [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    } else {
        # a port in one channel: a stub beyond its Via2, towards the devices, carries the label
        set c $lo
        set d [expr {$c % 2 ? -0.8 : 0.8}]
        set y0 [expr {min($y0, [lindex $ys 0] + $d)}]
        set y1 [expr {max($y1, [lindex $ys 0] + $d)}]
        set ylab [expr {[lindex $ys 0] + 0.75 * $d}]
    }
    rect metal3 [expr {$cx - $w / 2}] $y0 [expr {$cx + $w / 2}] $y1
    lappend cols [list $net $cx $ylab]
    set colext([g $cx]) [list $y0 $y1]
}

# The shields of the guarded nets' columns: a supply column on each side, as long as the
# column, vss where the column crosses a substrate row (vdd where it lies in the n-well
# alone), with a Via2 on each tap strip of that supply and each shield track of it that it
# crosses
set strips {}         ;# {y net}: every tap strip
set ri 0
foreach r $rowunits {
    set wn [wellnet [lindex $r 1]]
    lassign [lindex $rowy $ri] tapb t0 yc t1 tapt
    lappend strips [list $tapb $wn] [list $tapt $wn]
    incr ri
}
set colshields {}     ;# {column x, shield x, net, Via2 ties}
foreach pc $physcols {
    lassign $pc xs w lo hi net cx
    if {$net ne ""} { continue }
    set sn vdd
    for {set c $lo} {$c <= $hi} {incr c} {
        if {[lindex [lindex $rowunits [expr {$c / 2}]] 1] eq "n"} { set sn vss }
    }
    lassign $colext([g $cx]) y0 y1
    set ys {}
    foreach st $strips {
        lassign $st y n
        if {$n eq $sn && $y >= $y0 - $EPS && $y <= $y1 + $EPS} { lappend ys $y }
    }
    foreach d $drawn {
        lassign $d ch n x0 x1 y
        if {$n eq $sn && $y >= $y0 && $y <= $y1 && $xs >= $x0 - $EPS && $xs <= $x1 + $EPS} { lappend ys $y }
    }
    if {![llength $ys]} { error "the shield of the column at x = [g $cx] crosses no $sn" }
    foreach y [lsort -real -unique $ys] { via2 $xs $y }
    rect metal3 [expr {$xs - $TW / 2}] $y0 [expr {$xs + $TW / 2}] $y1
    lappend colshields [list [g $cx] [g $xs] $sn [llength [lsort -real -unique $ys]]]
}

# Tap strips with Metal2 over them (Via1 all along), rails and the n-well
proc tapstrip {well x0 x1 yc} {
    set dh [expr {$::TAPH / 2.0}]
    if {$well eq "p"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d $x0 [expr {$yc - $dh}] $x1 [expr {$yc + $dh}]
    rect $c [expr {$x0 + 0.1}] [expr {$yc - 0.1}] [expr {$x1 - 0.1}] [expr {$yc + 0.1}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$yc - 0.15}] [expr {$x1 - 0.05}] [expr {$yc + 0.15}]
    rect metal2 [expr {$x0 + 0.05}] [expr {$yc - $::OVW / 2}] [expr {$x1 - 0.05}] [expr {$yc + $::OVW / 2}]
    rect via1 [expr {$x0 + 0.3}] [expr {$yc - 0.1}] [expr {$x1 - 0.3}] [expr {$yc + 0.1}]
}
set regy {}
foreach reg $regions {
    lassign $reg well r0 r1
    set yb [lindex [lindex $rowy $r0] 0]
    set yt [lindex [lindex $rowy $r1] 4]
    for {set ri $r0} {$ri <= $r1} {incr ri} {
        lassign [lindex $rowy $ri] tapb t0 yc t1 tapt
        tapstrip $well $XL $XR $tapb
        if {$ri == $r1} { tapstrip $well $XL $XR $tapt }
    }
    foreach xa [list $XL [expr {$XR - $RAILW}]] {
        set xb [expr {$xa + $RAILW}]
        if {$well eq "p"} { set d nsd; set c nsc } else { set d psd; set c psc }
        rect $d $xa [expr {$yb - $TAPH / 2}] $xb [expr {$yt + $TAPH / 2}]
        rect $c [expr {$xa + 0.1}] [expr {$yb - 0.1}] [expr {$xb - 0.1}] [expr {$yt + 0.1}]
        rect metal1 [expr {$xa + 0.05}] [expr {$yb - 0.15}] [expr {$xb - 0.05}] [expr {$yt + 0.15}]
    }
    if {$well eq "p"} {
        rect nwell [expr {$XL - $NWOV}] [expr {$yb - $TAPH / 2 - $NWOV}] [expr {$XR + $NWOV}] [expr {$yt + $TAPH / 2 + $NWOV}]
    }
    lappend regy [list $well $r0 $r1 $yb $yt]
}

# Supply: the straps (Via2 arrays onto the Metal2 of each tap strip they cross) and the
# edge bars (Via2 all along the outer tap strip), the ports labelled on the bars' middle
set ybot [expr {[lindex [lindex $rowy 0] 0] + 0.25 - $STRAPW}]
set ytop [expr {[lindex [lindex $rowy end] 4] - 0.25 + $STRAPW}]
set supplylab {}
foreach reg $regy s $straps {
    lassign $reg well r0 r1 yb yt
    lassign $s xs
    set net [wellnet $well]
    set y0 $yb; set y1 $yt
    if {$r0 == 0} {
        set y0 $ybot
        rect metal3 $XL $ybot $XR [expr {$ybot + $STRAPW}]
        rect via2 [expr {$XL + 0.3}] [expr {$yb - 0.15}] [expr {$XR - 0.3}] [expr {$yb + 0.15}]
        lappend supplylab [list $net [expr {$ybot + $STRAPW / 2}]]
    }
    if {$r1 == [llength $rowunits] - 1} {
        set y1 $ytop
        rect metal3 $XL [expr {$ytop - $STRAPW}] $XR $ytop
        rect via2 [expr {$XL + 0.3}] [expr {$yt - 0.15}] [expr {$XR - 0.3}] [expr {$yt + 0.15}]
        lappend supplylab [list $net [expr {$ytop - $STRAPW / 2}]]
    }
    foreach x [list $xs [expr {-$xs}]] {
        rect metal3 [expr {$x - $STRAPW / 2}] [expr {$y0}] [expr {$x + $STRAPW / 2}] [expr {$y1}]
        for {set ri $r0} {$ri <= $r1 + 1} {incr ri} {
            set ty [expr {$ri <= $r1 ? [lindex [lindex $rowy $ri] 0] : $yt}]
            rect via2 [expr {$x - $STRAPW / 2 + 0.05}] [expr {$ty - 0.15}] [expr {$x + $STRAPW / 2 - 0.05}] [expr {$ty + 0.15}]
        }
    }
}

# Port labels, on metal in the top cell; the resistors' segment nodes named on a track
foreach p $ports {
    if {$p in {vss vdd}} {
        set done 0
        foreach sl $supplylab {
            lassign $sl net y
            if {$net eq $p} { label_at $p metal3 0 $y; set done 1; break }
        }
        if {!$done} {
            foreach s $straps {
                lassign $s xs lo hi net
                if {$net eq $p} { label_at $p metal3 $xs [expr {[stripy $lo] + 1.0}]; set done 1 }
            }
        }
        if {!$done} { error "port $p has no strap" }
        continue
    }
    set best ""
    foreach c $cols {
        lassign $c net x ylab
        if {$net eq $p && ($best eq "" || $x < [lindex $best 1])} { set best $c }
    }
    if {$best eq ""} { error "port $p has no column" }
    label_at $p metal3 [lindex $best 1] [lindex $best 2]
}
# Magic extracts each resistor segment's body as a node of its own (wiring capacitance
# only). Its name and middle go to build/layout/giasdc_ota.bodies, and layout/extblock.py
# labels it there on PolyRes (Magic writes no label on a resistor body), so that
# benches/symmetry.py can pair it with its mirror image.
file mkdir $outdir
set f [open $outdir/$topcell.bodies w]
foreach b $bodies {
    lassign $b name type ri x
    puts $f "$name [g $x] [g [lindex [lindex $rowy $ri] 2]]"
}
close $f
foreach n $resnodes {
    foreach d $drawn {
        lassign $d ch net x0 x1 y
        if {$net eq $n} { label_at $n metal2 [expr {($x0 + $x1) / 2.0}] $y 0; break }
    }
}

# The twin map for benches/symmetry.py: the list's pairs and the resistor nodes' pairs
file mkdir $outdir
set f [open $outdir/$topcell.twins w]
puts $f "# $topcell: mirror twins (P half first), written by layout/giasdc_ota.tcl; every other net is common"
foreach {a b} $twins { puts $f "$a $b" }
proc leftmost {n} {
    set m 1e9
    foreach p $::allpins { if {[lindex $p 3] eq $n} { set m [expr {min($m, [lindex $p 2])}] } }
    return $m
}
foreach n [lsort $resnodes] {
    if {[info exists twin($n)] && [leftmost $n] < [leftmost $twin($n)]} { puts $f "$n $twin($n)" }
}
foreach b $bodies {
    lassign $b name type ri x
    if {$x >= 0} { continue }
    foreach b2 $bodies {
        lassign $b2 n2 t2 r2 x2
        if {$r2 == $ri && abs($x2 + $x) < 0.01} { puts $f "$name $n2"; break }
    }
}
close $f

# Summary for the log and docs
puts "core: [g [expr {$XR - $XL + 2 * $NWOV}]] um x [g [expr {max($ytop, $YTOP + $NWOV) - $ybot}]] um"
set ri 0
foreach r $rowunits {
    lassign [lindex $rowy $ri] tapb t0 yc t1 tapt
    puts "row [lindex $r 0]: [llength [lindex $r 2]] units, [g [expr {[lindex $r 4] - [lindex $r 3]}]] um wide,\
          tap strips at y = [g $tapb] and [g $tapt] um, tracks [nlevels [expr {2 * $ri}]] below, [nlevels [expr {2 * $ri + 1}]] above"
    incr ri
}
puts "mirror: [llength [array names twin]] twin nets, common nets facing other common nets at [llength $asym] places: [lsort -unique $asym]"
foreach xp $xpairs { puts "crossing: [lindex $xp 0] and [lindex $xp 1] in channel [lindex $xp 2]" }
foreach s $straps { puts "straps: [lindex $s 3] at x = +-[g [expr {abs([lindex $s 0])}]] um" }
set nsh 0
foreach ch [array names shieldlev] { incr nsh [llength $shieldlev($ch)] }
puts "shields: $nsh"
foreach cs $colshields { puts "column shield: [lindex $cs 2] at x = [lindex $cs 1] beside the column at x = [lindex $cs 0], [lindex $cs 3] Via2 ties" }
foreach net [lsort [array names col]] { puts "column: $net at x = [g [lindex $col($net) 0]], channels [lindex $col($net) 1] to [lindex $col($net) 2]" }

select top cell
gds write $outdir/$topcell.gds
puts "wrote $outdir/$topcell.gds"

} msg]} {
    puts stderr "giasdc_ota.tcl: $msg"
    exit 1
}
quit -noprompt
