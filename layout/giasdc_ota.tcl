# giasdc_ota: the drawn core (fully differential two-stage Miller OTA and its two-path CMFB).
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/giasdc_ota.tcl
# Writes build/layout/giasdc_ota.gds; layout/extblock.py then adds the EXTBlock that Magic
# leaves out of rppd and rhigh, and the nSD it leaves out of rhigh. Devices are the kit's
# Magic generators (sg13g2::*); this script only places them and draws straight wires:
#   - every device is split into units (a generator cell of nf fingers), placed in rows;
#   - every pin goes straight up (gates, resistor tops, upper caps) or down (sources, drains,
#     resistor bottoms, lower caps) in Metal1 to a Metal2 track of its net in the channel
#     above or below the row; the well net (vss in n rows, vdd in p rows) lands on the
#     Metal1 tap strip that closes each channel;
#   - a net that is in more than one channel gets one vertical Metal3 column with Via2 on
#     each of its tracks; tap strips of a well region are joined by Metal1 rails at both ends.
# To change the circuit, edit the two tables below (devices, rows) and rerun make layout.

# Any error (a device table that does not add up, no free column, ...) ends Magic with status 1.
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
#   rppd, rhigh: w, l = one straight segment; units = segments in series; nets = a b
#              (segment 1 runs up from a, segment 2 down, ...; the last ends on b)
#   cmim:      w l of the plate; nf, units unused; nets = top bottom (top plate first)
# Units against the schematic (build/netlist/giasdc_ota.spice), and why:
#   MT, M23, M7P, M7N, M13A/B, MBN: the schematic's 2/1 um units, two to a cell where the
#     count is even (shared source), one where it is odd;
#   M1, M2 (60/1, 16 fingers of 3.75 um): 4 units of 4 fingers, the four a cross-quad needs;
#   M11, M12 (20/1, 8 fingers of 2.5 um) and M21, M22 (40/1, 8 fingers of 5 um): 4 units of
#     2 fingers each, a cross-quad for each pair;
#   MK1, MK2 (1/8): one finger each; M6P, M6N (40/0.13, 8 fingers of 5 um): 4 units of 2
#     fingers; M3, M4, M14, M15: the schematic's units;
#   RCP, RCN (150 um): 3 segments of 50 um, RDG (60 um) 2 of 30 um, RLP (rhigh, 150 um) 4 of
#     37.5 um: no longer than the low-pass cap CLP they stand beside; caps as in the schematic.
# ------------------------------------------------------------------------------------------
set devices {
    MBN   nmos 2    1    1 1  {ibn ibn vss}
    MT    nmos 2    1    2 6  {tail ibn vss}
    M23   nmos 2    1    2 2  {sc ibn vss}
    M1    nmos 3.75 1    4 4  {o1n vip tail}
    M2    nmos 3.75 1    4 4  {o1p vin tail}
    M7P   nmos 2    1    2 15 {vop ibn vss}
    M7N   nmos 2    1    2 15 {von ibn vss}
    M13A  nmos 2    1    1 2  {sa ibn vss}
    M13B  nmos 2    1    1 2  {sb ibn vss}
    M11   nmos 2.5  1    2 4  {cmfb_o vcms sa}
    M12   nmos 2.5  1    2 4  {dd vocm sb}
    M21   nmos 5    1    2 4  {cmfb_o vcmsl sc}
    M22   nmos 5    1    2 4  {dd vocm sc}
    MK1   nmos 1    8    1 1  {o1n ibn vss}
    MK2   nmos 1    8    1 1  {o1p ibn vss}
    MBP   pmos 4    1    1 1  {ibp ibp vdd}
    M3    pmos 1.5  0.5  1 6  {o1n cmfb_i vdd}
    M4    pmos 1.5  0.5  1 6  {o1p cmfb_i vdd}
    M6P   pmos 5    0.13 2 4  {vop o1n vdd}
    M6N   pmos 5    0.13 2 4  {von o1p vdd}
    M14   pmos 1.5  0.5  1 4  {cmfb_o cmfb_o vdd}
    M15   pmos 1.5  0.5  1 4  {dd dd vdd}
    RZP   rppd  1   3    1 1  {o1n zp}
    RZN   rppd  1   3    1 1  {o1p zn}
    RCP   rppd  1   50   1 3  {vop vcms}
    RCN   rppd  1   50   1 3  {von vcms}
    RDG   rppd  1   30   1 2  {sa sb}
    RLP   rhigh 0.5 37.5 1 4  {vcms vcmsl}
    CCP   cmim 14   14   - -  {zp vop}
    CCN   cmim 14   14   - -  {zn von}
    CCMP  cmim 20   20   - -  {vop vcms}
    CCMN  cmim 20   20   - -  {von vcms}
    CLP   cmim 50   50   - -  {vcmsl vss}
}

# ------------------------------------------------------------------------------------------
# 2. Rows, bottom to top: name well pattern. Well n: p substrate, ptap strips (vss);
# well p: n-well, ntap strips (vdd). Pattern tokens, left to right:
#   DEV      the next unit of DEV
#   -DEV     a dummy unit shaped like DEV, all its pins on the well net; -DEV:N with N fingers
#   A/B      cap A below cap B, stacked
#   |        a wider gap between groups
# Every unit of every device must be used exactly once.
# ------------------------------------------------------------------------------------------
proc rep {n args} { set r {}; for {set i 0} {$i < $n} {incr i} { set r [concat $r $args] }; return $r }

set rows [list \
    [list sink_a n [concat -M7P [rep 7 M7P M7N] M7P -M7P]] \
    [list sink_b n [concat -M7N [rep 7 M7N M7P] M7N -M7N]] \
    [list tail   n {MK1 | -M13A M13A M13B | -MT MT MT M23 MT MBN MT M23 MT MT -MT | M13B M13A -M13A | MK2}] \
    [list pair_b n {-M21:1 M22 M21 | -M11:1 M12 M11 | -M1:1 M2 M1 M1 M2 -M1:1 | M11 M12 -M11:1 | M21 M22 -M21:1}] \
    [list pair_a n {-M21:1 M21 M22 | -M11:1 M11 M12 | -M1:1 M1 M2 M2 M1 -M1:1 | M12 M11 -M11:1 | M22 M21 -M21:1}] \
    [list lp     n {RZP RCP RCN RCP RDG | RLP RLP | CLP | RLP RLP | RDG RCN RCP RCN RZN}] \
    [list caps   n {CCP CCMP | CCMN CCN}] \
    [list second p [concat -MBP MBP | -M6P [rep 4 M6P M6N] -M6N | -MBP -MBP]] \
    [list loads  p [concat -M14 M14 M15 M14 M15 | -M3 [rep 6 M3 M4] -M4 | M15 M14 M15 M14 -M14]] \
]

set ports {vip vin vop von vocm cmfb_o cmfb_i ibn ibp vdd vss}

# ------------------------------------------------------------------------------------------
# 3. Dimensions (um)
# ------------------------------------------------------------------------------------------
set GAP     0.40   ;# between unit cells in a row
set GAPR    0.50   ;# between resistor segments
set GAPG    1.50   ;# between groups (|)
set TW      0.30   ;# Metal2 track and Metal3 column width
set TP      0.60   ;# track pitch
set CP      0.80   ;# column pitch
set CH1     0.50   ;# device edge to first track
set CH2     0.45   ;# last track to tap strip
set TAPH    0.40   ;# tap strip diffusion height
set RW      0.26   ;# Metal1 riser width
set NPGAP   1.60   ;# ptap strip to ntap strip across the n-well edge
set NWOV    0.60   ;# n-well beyond the ntap strips
set EDGE    1.20   ;# outer units to the rails
set RAILW   0.60   ;# Metal1 rail width

# ------------------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------------------
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
# pads hold 0.144 um2 (M2.d..M5.d): 0.5 along a track or column
proc via1 {x y} { rect metal1 [expr $x-0.13] [expr $y-0.15] [expr $x+0.13] [expr $y+0.15]
                  rect metal2 [expr $x-0.25] [expr $y-0.15] [expr $x+0.25] [expr $y+0.15]
                  rect via1   [expr $x-0.10] [expr $y-0.10] [expr $x+0.10] [expr $y+0.10] }
proc via2 {x y} { rect metal2 [expr $x-0.25] [expr $y-0.15] [expr $x+0.25] [expr $y+0.15]
                  rect metal3 [expr $x-0.15] [expr $y-0.25] [expr $x+0.15] [expr $y+0.25]
                  rect via2   [expr $x-0.10] [expr $y-0.10] [expr $x+0.10] [expr $y+0.10] }
proc via3 {x y} { rect metal3 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
                  rect metal4 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
                  rect via3   [expr $x-0.10] [expr $y-0.10] [expr $x+0.10] [expr $y+0.10] }
proc via4 {x y} { rect metal4 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
                  rect metal5 [expr $x-0.4] [expr $y-0.4] [expr $x+0.4] [expr $y+0.4]
                  rect via4   [expr $x-0.10] [expr $y-0.10] [expr $x+0.10] [expr $y+0.10] }
proc via5 {x y} { rect metal6 [expr $x-0.82] [expr $y-0.82] [expr $x+0.82] [expr $y+0.82]
                  rect via5   [expr $x-0.40] [expr $y-0.40] [expr $x+0.40] [expr $y+0.40] }
proc label_at {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make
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
    return [list [list [list $cn 0 0]] [list $llx $lly $urx $ury] $pins]
}

proc resunit {type w l anet bnet up} {
    lassign [unitcell $type $w $l] cn llx lly urx ury
    set yh [expr {$l / 2.0 + 0.28}]
    if {$up} { set pins [list [list $anet s 0 -$yh m1] [list $bnet n 0 $yh m1]] } \
    else     { set pins [list [list $anet n 0 $yh m1] [list $bnet s 0 -$yh m1]] }
    return [list [list [list $cn 0 0]] [list $llx $lly $urx $ury] $pins]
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
# Build the unit list of each row and place it in x (rows centred on x = 0).
# ------------------------------------------------------------------------------------------
proc wellnet {well} { return [expr {$well eq "p" ? "vdd" : "vss"}] }

set rowunits {}
foreach r $rows {
    lassign $r rname well pattern
    set wn [wellnet $well]
    set ulist {}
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
            if {![info exists dev($dn)]} { error "row $rname: unknown device $dn" }
            lassign $dev($dn) type w l nf units nets
            if {$dummy && $dnf ne ""} { set nf $dnf }
            if {$type eq "cmim"} { set units 1 }
            if {!$dummy} {
                set k [incr used($dn)]
                if {$k > $units} { error "row $rname: more units of $dn than the $units in the table" }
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
                    set u [resunit $type $w $l $na $nb [expr {$k % 2}]]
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
            if {$gapnext} { set gap $::GAPG }
            set x [expr {$x + $gap}]
        }
        set ox [expr {$x - $llx}]
        lappend ulist [list $ox $u]
        set x [expr {$ox + $urx}]
        set prevkind $kind
        set gapnext 0
    }
    # centre the row on x = 0
    set shift [expr {-$x / 2.0}]
    set cl {}
    foreach e $ulist {
        lassign $e ox u
        set ox [expr {$ox + $shift}]
        # caps right of the axis take their tabs mirrored, so both halves are mirror images
        if {$ox > 0 && [lindex $u 2 0 4] ne "m1"} {
            set pins {}
            foreach pin [lindex $u 2] { lset pin 2 [expr {-[lindex $pin 2]}]; lappend pins $pin }
            lset u 2 $pins
        }
        lappend cl [list $ox $u]
    }
    lappend rowunits [list $rname $well $cl [expr {$shift}] [expr {$x + $shift}]]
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
set XL [expr {$XL - $EDGE - $RAILW}]
set XR [expr {$XR + $EDGE + $RAILW}]

# ------------------------------------------------------------------------------------------
# Channels, bottom to top: row ri has channel 2*ri (below it) and 2*ri+1 (above it); its
# tap strips sit at 2*ri-0.5 and 2*ri+1.5 (rows of one well share a strip). The well net
# of a row lands on its tap strips, every other net on a Metal2 track of its channel.
# ------------------------------------------------------------------------------------------
array set netch {}    ;# net -> channels
array set chpins {}   ;# channel -> {{net x} ...}
set capobs {}         ;# {channel x net}: cap via stacks (Metal3 pads); x.5: on a tap strip
set ri 0
foreach r $rowunits {
    lassign $r rname well cl
    set wn [wellnet $well]
    foreach e $cl {
        lassign $e ox u
        foreach pin [lindex $u 2] {
            lassign $pin net side px py kind
            if {$net eq $wn} {
                # a cap plate on the well net: its via stack stands on the tap strip
                if {$kind ne "m1"} {
                    lappend capobs [list [expr {$side eq "n" ? 2 * $ri + 1.5 : 2 * $ri - 0.5}] [expr {$ox + $px}] $net]
                }
                continue
            }
            set ch [expr {2 * $ri + ($side eq "n")}]
            lappend chpins($ch) [list $net [expr {$ox + $px}]]
            if {![info exists netch($net)] || [lsearch $netch($net) $ch] < 0} { lappend netch($net) $ch }
            if {$kind ne "m1"} { lappend capobs [list $ch [expr {$ox + $px}] $net] }
        }
    }
    incr ri
}
set nch [expr {2 * [llength $rowunits]}]

# Columns: a net in more than one channel, a port, or vdd/vss off their own well, gets one
# Metal3 column over the channels it spans (vdd/vss: down or up to their nearest tap strip),
# at the free slot nearest the middle of its pins.
array set col {}      ;# net -> {x chlo chhi tapch}
set colx_all {}
set order {}
foreach net [array names netch] {
    if {[llength $netch($net)] > 1 || $net in $ports} {
        lappend order [list $net [expr {[tcl::mathfunc::max {*}$netch($net)] - [tcl::mathfunc::min {*}$netch($net)]}]]
    }
}
foreach o [lsort -decreasing -integer -index 1 [lsort -index 0 $order]] {
    set net [lindex $o 0]
    set lo [tcl::mathfunc::min {*}$netch($net)]
    set hi [tcl::mathfunc::max {*}$netch($net)]
    set tapch ""
    if {$net in {vss vdd}} {
        set bd 1e9
        set ri 0
        foreach r $rowunits {
            if {[wellnet [lindex $r 1]] eq $net} {
                foreach t [list [expr {2 * $ri - 0.5}] [expr {2 * $ri + 1.5}]] {
                    foreach c $netch($net) { if {abs($t - $c) < $bd} { set bd [expr {abs($t - $c)}]; set tapch $t } }
                }
            }
            incr ri
        }
        set lo [expr {min($lo, $tapch)}]; set hi [expr {max($hi, $tapch)}]
    }
    set xs {}
    foreach c $netch($net) { foreach pv $chpins($c) { if {[lindex $pv 0] eq $net} { lappend xs [lindex $pv 1] } } }
    set pref [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set slots {}
    for {set x [expr {$XL + $RAILW + 0.8}]} {$x < $XR - $RAILW - 0.8} {set x [expr {$x + 0.1}]} {
        lappend slots [list [g $x] [expr {abs($x - $pref)}]]
    }
    set colx ""
    foreach sl [lsort -real -index 1 $slots] {
        set x [lindex $sl 0]
        set ok 1
        foreach n2 [array names col] {
            lassign $col($n2) x2 lo2 hi2
            if {abs($x - $x2) < $CP - 0.001 && $lo <= $hi2 && $lo2 <= $hi} { set ok 0; break }
        }
        if {$ok} {
            foreach ob $capobs {
                lassign $ob c xo n2
                if {$n2 ne $net && $c >= $lo && $c <= $hi && abs($x - $xo) < 0.7} { set ok 0; break }
            }
        }
        if {$ok} { set colx $x; break }
    }
    if {$colx eq ""} { error "no free column for $net" }
    set col($net) [list $colx $lo $hi $tapch]
}

# Tracks: in each channel, each net spans its pins (and its column); spans are packed on
# levels left edge first, level 0 nearest the devices.
array set tracks {}   ;# channel -> {{net level xmin xmax} ...}
for {set ch 0} {$ch < $nch} {incr ch} {
    set ext {}
    if {[info exists chpins($ch)]} {
        foreach pv $chpins($ch) {
            lassign $pv net x
            if {[dict exists $ext $net]} {
                lassign [dict get $ext $net] a b
                dict set ext $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else { dict set ext $net [list $x $x] }
        }
    }
    set spans {}
    dict for {net ab} $ext {
        lassign $ab a b
        if {[info exists col($net)]} {
            set cx [lindex $col($net) 0]
            set a [expr {min($a, $cx)}]; set b [expr {max($b, $cx)}]
        }
        lappend spans [list $net $a $b]
    }
    set ends {}
    set lev {}
    foreach sp [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $sp net a b
        set put -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.8 < $a} { set put $i; break }
        }
        if {$put < 0} { lappend ends $b; set put [expr {[llength $ends] - 1}] } \
        else { lset ends $put $b }
        lappend lev [list $net $put $a $b]
    }
    set tracks($ch) $lev
}
proc nlevels {ch} {
    set n 0
    if {[info exists ::tracks($ch)]} {
        foreach t $::tracks($ch) { set n [expr {max($n, [lindex $t 1] + 1)}] }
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

# y of a net's track in a channel, or of a tap strip (channel index ending in .5)
proc chy {ch net} {
    if {$ch != int($ch)} {
        set ri [expr {int(floor(($ch + 0.5) / 2.0))}]
        if {$ri < [llength $::rowy]} { return [lindex [lindex $::rowy $ri] 0] }
        return [lindex [lindex $::rowy end] 4]
    }
    set ri [expr {$ch / 2}]
    lassign [lindex $::rowy $ri] tapb t0 yc t1 tapt
    foreach t $::tracks($ch) {
        if {[lindex $t 0] eq $net} {
            set lv [lindex $t 1]
            return [expr {$ch % 2 ? $t1 + $lv * $::TP : $t0 - $lv * $::TP}]
        }
    }
    error "no track for $net in channel $ch"
}

# ------------------------------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------------------------------
load $topcell -silent
select top cell

# units, risers and vias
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
            if {$net eq $wn} {
                set ty [expr {$side eq "s" ? $tapb : $tapt}]
                set onstrip 1
            } else {
                set ty [chy [expr {2 * $ri + ($side eq "n")}] $net]
                set onstrip 0
            }
            set ya [expr {min($y0, $ty)}]; set yb [expr {max($y0, $ty)}]
            switch $kind {
                m1 {
                    rect metal1 [expr {$x - $RW / 2}] [expr {$ya - ($side eq "s" ? 0.15 : 0)}] \
                                [expr {$x + $RW / 2}] [expr {$yb + ($side eq "n" ? 0.15 : 0)}]
                    if {!$onstrip} { via1 $x $ty }
                }
                m5 {
                    rect metal5 [expr {$x - 0.3}] [expr {$ya - 0.3}] [expr {$x + 0.3}] [expr {$yb + 0.3}]
                    via4 $x $ty; via3 $x $ty; via2 $x $ty
                    if {$onstrip} { via1 $x $ty }
                }
                m6 {
                    rect metal6 [expr {$x - 0.82}] [expr {$ya - 0.82}] [expr {$x + 0.82}] [expr {$yb + 0.82}]
                    via5 $x $ty
                    via4 $x $ty; via3 $x $ty; via2 $x $ty
                    if {$onstrip} { via1 $x $ty }
                }
            }
        }
    }
    incr ri
}

# Metal2 tracks
for {set ch 0} {$ch < $nch} {incr ch} {
    foreach t $tracks($ch) {
        lassign $t net lv a b
        set ty [chy $ch $net]
        rect metal2 [expr {$a - 0.25}] [expr {$ty - $TW / 2}] [expr {$b + 0.25}] [expr {$ty + $TW / 2}]
    }
}

# Metal3 columns, Via2 on each of their tracks (and Via1 + Via2 on a tap strip)
set cols {}
foreach net [lsort [array names col]] {
    lassign $col($net) cx lo hi tapch
    set ys {}
    foreach c $netch($net) {
        set ty [chy $c $net]
        lappend ys $ty
        via2 $cx $ty
    }
    if {$tapch ne ""} {
        set ty [chy $tapch $net]
        lappend ys $ty
        via1 $cx $ty; via2 $cx $ty
    }
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0] - 0.25}]
    set y1 [expr {[lindex $ys end] + 0.25}]
    if {[llength $ys] > 1} {
        set ylab [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    } else {
        # a port in one channel: a stub beyond its Via2 carries the label
        set c [lindex $netch($net) 0]
        set d [expr {$c % 2 ? 0.8 : -0.8}]
        set y0 [expr {min($y0, [lindex $ys 0] + $d)}]
        set y1 [expr {max($y1, [lindex $ys 0] + $d)}]
        set ylab [expr {[lindex $ys 0] + 0.75 * $d}]
    }
    rect metal3 [expr {$cx - $TW / 2}] $y0 [expr {$cx + $TW / 2}] $y1
    lappend cols [list $net $cx $ylab]
}

# Tap strips, rails and the n-well
proc tapstrip {well x0 x1 yc} {
    set dh [expr {$::TAPH / 2.0}]
    if {$well eq "p"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d $x0 [expr {$yc - $dh}] $x1 [expr {$yc + $dh}]
    rect $c [expr {$x0 + 0.1}] [expr {$yc - 0.1}] [expr {$x1 - 0.1}] [expr {$yc + 0.1}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$yc - 0.15}] [expr {$x1 - 0.05}] [expr {$yc + 0.15}]
}
set regions {}
set ri 0
foreach r $rowunits {
    set well [lindex $r 1]
    lassign [lindex $rowy $ri] tapb t0 yc t1 tapt
    tapstrip $well $XL $XR $tapb
    tapstrip $well $XL $XR $tapt
    if {[llength $regions] && [lindex $regions end 0] eq $well} {
        lset regions end 2 $tapt
    } else { lappend regions [list $well $tapb $tapt] }
    incr ri
}
foreach reg $regions {
    lassign $reg well yb yt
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
    set regy($well) [list $yb $yt]
}

# Port labels, on metal in the top cell
foreach p $ports {
    if {$p in {vss vdd}} {
        set w [expr {$p eq "vdd" ? "p" : "n"}]
        lassign $regy($w) yb yt
        set lx [expr {$XL + $RAILW / 2}]; set ly [expr {($yb + $yt) / 2}]
        rect metal2 [expr {$lx - 0.25}] [expr {$ly - 0.5}] [expr {$lx + 0.25}] [expr {$ly + 0.5}]
        via1 $lx $ly
        label_at $p metal2 $lx [expr {$ly + 0.4}]
        continue
    }
    set done 0
    foreach c $cols {
        lassign $c net x ylab
        if {$net eq $p} { label_at $p metal3 $x $ylab; set done 1; break }
    }
    if {!$done} { error "port $p has no column" }
}

# Summary for the log and docs
puts "core: [g [expr {$XR - $XL + 2 * $NWOV}]] um x [g [expr {$YTOP + $NWOV}]] um"
set ri 0
foreach r $rowunits {
    lassign [lindex $rowy $ri] tapb t0 yc t1 tapt
    puts "row [lindex $r 0]: [llength [lindex $r 2]] units, [g [expr {[lindex $r 4] - [lindex $r 3]}]] um wide,\
          tap strips at y = [g $tapb] and [g $tapt] um, tracks [nlevels [expr {2 * $ri}]] below, [nlevels [expr {2 * $ri + 1}]] above"
    incr ri
}

select top cell
file mkdir $outdir
gds write $outdir/$topcell.gds
puts "wrote $outdir/$topcell.gds"

} msg]} {
    puts stderr "giasdc_ota.tcl: $msg"
    exit 1
}
quit -noprompt
