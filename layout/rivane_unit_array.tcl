# rivane_unit_array: the drawn current-source array of the offset DAC and the vernier.
# Run by `make layout` in Magic (batch, kit's magicrc); writes build/layout/rivane_unit_array.{mag,gds}.
#
# Plan. Every current source is the same finger: sg13_lv_nmos W 1.5 um, L 10 um (1 LSB), drawn by the
# kit's generator, one device per finger, stacked in columns at a 2.5 um pitch (drain left, source
# right). A site is 16 fingers of a column. 13 x 5 sites hold the 65 sites of the schematic:
#   - the 14 unary cells take four sites each, two point-symmetric pairs about the centre site, one pair
#     near the centre and one far out (pair k with pair 27-k by distance), so a linear gradient cancels
#     and each cell sees about the same share of a centre-to-edge bowl;
#   - b5 (two sites, point-symmetric), b4 (the centre), the 8/4/2/1 site, the anchor and the four
#     vernier sites fill the 3 x 3 sites about the centre, where the gradient is smallest;
#   - two dummy fingers end each column and a dummy column stands at each side (all nodes on VSS).
# Wiring, no router: each column has a band of metal-2 drain tracks on its left (one a net), a VSS rail
# of metal 1-3 and a substrate tap strip on its right, and a metal-1 VBN line over the gate centres.
# Tracks run down to metal-3 drain buses under the array; the VBN lines rise to a metal-3 bus over it.
# Metal-4 straps across each site row and metal-5 straps along each column tie the rails into a mesh,
# so the sources' VSS drop stays small (S1). The taps have their own metal and meet VSS at one point.

set here [file dirname [file normalize [info script]]]
set out [file normalize $here/../build/layout]
file mkdir $out

# ---- site table: rows from the top (row 4) down to row 0; columns 0 to 12 -------------------------------
set plan {
    {u1  u6  u10 u14 u11 u7  u5  u6  u10 u13 u11 u7  u2 }
    {u3  u8  u13 u9  u3  V4  AN  V3  u2  u8  u14 u9  u4 }
    {u5  u12 u12 u4  u1  B5  B4  B5  u1  u4  u12 u12 u5 }
    {u4  u9  u14 u8  u2  V1  BX  V2  u3  u9  u13 u8  u3 }
    {u2  u7  u11 u13 u10 u6  u5  u7  u11 u14 u10 u6  u1 }
}
# Mixed sites, fingers from the bottom up: NET a finger, NET/b and NET/t the lower and upper finger of a
# 0.5-LSB series pair, "-" a dummy finger on VBN with drain and source on VSS.
set mixed {
    B5 {b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5}
    B4 {b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4}
    BX {b3 b2 b3 b1 b3 b2 b3 b0 -  b3 b2 b3 b1 b3 b2 b3}
    AN {-  -  -  -  -  anc anc anc anc anc anc -  -  -  -  - }
    V1 {v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3 v5_3}
    V2 {v4_3 v5_2 v4_3 v5_2 v4_3 v5_2 v4_3 v5_2 v5_2 v4_3 v5_2 v4_3 v5_2 v4_3 v5_2 v4_3}
    V3 {v3_3 v4_2 v5_1 v4_1 v3_3 v4_2 v5_1 v5_0 v5_0 v5_1 v4_2 v3_3 v4_1 v5_1 v4_2 v3_3}
    V4 {v0_3/b v0_3/t v2_3 v1_3 v1_2/b v1_2/t v3_2 v2_2 v3_1 v3_2 v2_1/b v2_1/t v4_0 v2_3 v3_0/b v3_0/t}
}
# Ports in the schematic's order; the drain buses stack in this order under the array.
set drains {u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0
            v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc}

# ---- geometry (um) ---------------------------------------------------------------------------------
set W    1.5    ;# finger width: the schematic's, see spice/rivane_unit_array.spice
set P    [expr {$W + 1.0}]  ;# finger pitch: 0.26 poly space, 0.4 metal-1 space between gate contacts
set GE   [expr {$W / 2 + 0.3}]  ;# outer edge of a finger's gate-contact strip
set CP   22.4   ;# column pitch: 10.68 finger, 14 drain tracks at 0.6, the 2 um rail, spaces
set NDUM 2      ;# dummy fingers at each end of a column
set NJ   [expr {16 * 5 + 2 * $NDUM}]
set TRK0 5.96   ;# first drain track left of the finger centre; tracks at 0.6 um steps leftwards
set RL   5.75   ;# VSS rail, metal 1-3, from RL to RR right of the finger centre
set RR   7.15
set TL   7.6    ;# substrate tap strip with its own metal 1, from TL to TR
set TR   8.1
set XL   -8.0   ;# left edge of the buses, where the ports are
set XR   [expr {14 * $CP + 8.0}]
set YBB  -4.52  ;# bottom tap bus (metal 1 over a tap) from YBB to YBT
set YBT  -1.52
set YTB  [expr {($NJ - 1) * $P + $W / 2 + 0.37 + 0.78}]  ;# top tap bus
set YTT  [expr {$YTB + 3.0}]
set YV   [expr {$YTT + 1.5}]                    ;# VBN bus centre (1 um high)

proc um {v} {return [format %.3fum $v]}
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# a single cut with 0.06 um of metal round it on both layers (endcap rules V1.c1, V2.c1)
proc via {cut lo hi x y} {
    rect $lo [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect $hi [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The finger: the kit's generator draws at the origin of its own cell, which is then placed.
# No vias or guard ring (the column's rail taps the substrate), no labels.
cd $out
file delete -force rivane_finger.mag rivane_unit_array.mag   ;# load would add to an old copy
load rivane_finger -force
box values 0 0 0 0
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    [list w $W l 10 nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
save rivane_finger
load rivane_unit_array -force
snap internal

# Column contents: column 0 and 14 are dummy columns, 1 to 13 hold the sites.
proc column_fingers {c} {
    global plan mixed NDUM
    set f {}
    for {set i 0} {$i < $NDUM} {incr i} {lappend f dummy}
    for {set r 0} {$r < 5} {incr r} {
        if {$c == 0 || $c == 14} {
            for {set k 0} {$k < 16} {incr k} {lappend f dummy}
            continue
        }
        set site [lindex [lindex $plan [expr {4 - $r}]] [expr {$c - 1}]]
        if {[dict exists $mixed $site]} {
            foreach t [dict get $mixed $site] {lappend f $t}
        } else {
            for {set k 0} {$k < 16} {incr k} {lappend f $site}
        }
    }
    for {set i 0} {$i < $NDUM} {incr i} {lappend f dummy}
    return $f
}

set busy {}
set i 0
foreach n $drains {dict set busy $n [expr {-6.0 - 0.6 * $i}]; incr i}

for {set c 0} {$c <= 14} {incr c} {
    set xc [expr {$c * $CP}]
    set fingers [column_fingers $c]
    set tracks {}
    for {set j 0} {$j < $NJ} {incr j} {
        set y [expr {$j * $P}]
        set t [lindex $fingers $j]
        box [um $xc] [um $y] [um $xc] [um $y]
        getcell rivane_finger child 0 0
        set net [lindex [split $t /] 0]
        set part [lindex [split $t /] 1]
        # source to the rail, except the upper finger of a series pair
        if {$part ne "t"} {rect metal1 [expr {$xc + 5.06}] [expr {$y - 0.48}] [expr {$xc + $RL + 0.05}] [expr {$y + 0.48}]}
        if {$t eq "dummy"} {
            rect metal1 [expr {$xc - 5.32}] [expr {$y - $GE}] [expr {$xc + 5.32}] [expr {$y + $GE}]
        } elseif {$t eq "-"} {
            via via1 metal1 metal2 [expr {$xc - 5.19}] $y
            rect metal2 [expr {$xc - 5.35}] [expr {$y - 0.16}] [expr {$xc + $RL + 0.05}] [expr {$y + 0.16}]
        } elseif {$part eq "b"} {
            via via1 metal1 metal2 [expr {$xc - 5.19}] $y
        } else {
            # drain to the net's track
            if {![dict exists $tracks $net]} {dict set tracks $net [dict size $tracks]}
            set xt [expr {$xc - $TRK0 - 0.6 * [dict get $tracks $net]}]
            rect metal1 [expr {$xt - 0.16}] [expr {$y - 0.16}] [expr {$xc - 5.06}] [expr {$y + 0.16}]
            via via1 metal1 metal2 $xt $y
            dict set top $c $net $y
            if {$part eq "t"} {
                # series pair: this source to the drain of the finger below
                via via1 metal1 metal2 [expr {$xc + 5.19}] $y
                rect metal2 [expr {$xc - 5.35}] [expr {$y - 0.16}] [expr {$xc + 5.35}] [expr {$y + 0.16}]
                rect metal2 [expr {$xc - 5.35}] [expr {$y - $P - 0.16}] [expr {$xc - 5.03}] [expr {$y + 0.16}]
            }
        }
    }
    # drain tracks down to their buses
    dict for {net k} $tracks {
        set xt [expr {$xc - $TRK0 - 0.6 * $k}]
        set yb [dict get $busy $net]
        rect metal2 [expr {$xt - 0.16}] [expr {$yb - 0.16}] [expr {$xt + 0.16}] [expr {[dict get $top $c $net] + 0.16}]
        via via2 metal2 metal3 $xt $yb
        dict lappend busx $net $xt
    }
    # VSS rail: metal 1-3 with via arrays. It stops short of the tap buses, except in the centre column,
    # where the taps join VSS: the substrate is one ideal node in the extraction, so taps along the
    # rails would short them together and hide their drop (S1).
    set y0 [expr {$c == 7 ? $YBB : $YBT + 0.4}]
    set y1 [expr {$YTB - 0.4}]
    foreach layer {metal1 metal2 metal3} {rect $layer [expr {$xc + $RL}] $y0 [expr {$xc + $RR}] $y1}
    rect via1 [expr {$xc + $RL + 0.05}] [expr {$y0 + 0.05}] [expr {$xc + $RR - 0.05}] [expr {$y1 - 0.05}]
    rect via2 [expr {$xc + $RL + 0.05}] [expr {$y0 + 0.05}] [expr {$xc + $RR - 0.05}] [expr {$y1 - 0.05}]
    # substrate tap strip beside it, on its own metal 1 into the tap buses (LU.b: every finger within 13 um)
    rect psd [expr {$xc + $TL}] [expr {$YBB + 0.22}] [expr {$xc + $TR}] [expr {$YTT - 0.22}]
    rect metal1 [expr {$xc + $TL}] $YBB [expr {$xc + $TR}] $YTT
    # (its contacts stop short of the buses' own, so the two cut grids never meet: Cnt.b)
    rect psc [expr {$xc + $TL + 0.17}] [expr {$YBT + 0.4}] [expr {$xc + $TR - 0.17}] [expr {$YTB - 0.4}]
    # VBN line over the gate centres of the active fingers, up to the VBN bus on metal 2
    if {$c > 0 && $c < 14} {
        set y0 [expr {$NDUM * $P}]
        set y1 [expr {($NJ - 1 - $NDUM) * $P}]
        rect metal1 [expr {$xc - 0.15}] [expr {$y0 - $GE}] [expr {$xc + 0.15}] [expr {$y1 + $GE}]
        via via1 metal1 metal2 $xc [expr {$y1 + $GE - 0.08}]
        rect metal2 [expr {$xc - 0.16}] [expr {$y1 + $GE - 0.24}] [expr {$xc + 0.16}] [expr {$YV + 0.5}]
        via via2 metal2 metal3 $xc $YV
    }
}

# tap buses (metal 1 over a tap) under and over the columns
foreach {y1 y2} [list $YBB $YBT $YTB $YTT] {
    rect metal1 $XL $y1 $XR $y2
    rect psd [expr {$XL + 0.22}] [expr {$y1 + 0.22}] [expr {$XR - 0.22}] [expr {$y2 - 0.22}]
    rect psc [expr {$XL + 0.32}] [expr {$y1 + 0.32}] [expr {$XR - 0.32}] [expr {$y2 - 0.32}]
}
# VSS mesh: metal-4 straps across each site row on the rails' metal 3, metal-5 straps along each column
set ys0 [expr {($NDUM + 7.5) * $P - 4.0}]
set ys1 [expr {($NDUM + 16 * 4 + 7.5) * $P + 4.0}]
for {set c 0} {$c <= 14} {incr c} {
    rect metal5 [expr {$c * $CP + 2.0}] $ys0 [expr {$c * $CP + 10.0}] $ys1
}
for {set r 0} {$r < 5} {incr r} {
    set ym [expr {($NDUM + 16 * $r + 7.5) * $P}]
    rect metal4 1.9 [expr {$ym - 4.0}] [expr {14 * $CP + 10.1}] [expr {$ym + 4.0}]
    for {set c 0} {$c <= 14} {incr c} {
        set xc [expr {$c * $CP}]
        rect via3 [expr {$xc + $RL + 0.05}] [expr {$ym - 3.95}] [expr {$xc + $RR - 0.05}] [expr {$ym + 3.95}]
        rect via4 [expr {$xc + 2.05}] [expr {$ym - 3.95}] [expr {$xc + 9.95}] [expr {$ym + 3.95}]
    }
}
# The VSS mesh as drawn, piece by piece, for the array's netlist (tools/array_pex.py): "wire LAYER LENGTH
# WIDTH A B" and "via CUT WIDTH HEIGHT A B" in um. Nodes sit where a site row's straps cross a column: on its
# rail (rail_C_R, metal 1 to 3 joined by via arrays along their length, taken in parallel), on the metal-4
# strap (m4_C_R) and on the metal-5 strap (m5_C_R). The rails' ends past rows 0 and 4 hold only dummies.
set mesh [open rivane_unit_array_vss.txt w]
puts $mesh "# VSS mesh of rivane_unit_array, written by layout/rivane_unit_array.tcl"
for {set c 0} {$c <= 14} {incr c} {
    for {set r 0} {$r < 5} {incr r} {
        set here "${c}_$r"
        if {$r < 4} {
            set up "${c}_[expr {$r + 1}]"
            foreach layer {metal1 metal2 metal3} {
                puts $mesh "wire $layer [format %.3f [expr {16 * $P}]] [format %.3f [expr {$RR - $RL}]] rail_$here rail_$up"
            }
            puts $mesh "wire metal5 [format %.3f [expr {16 * $P}]] 8.0 m5_$here m5_$up"
        }
        puts $mesh "via via3 [format %.3f [expr {$RR - $RL - 0.1}]] 7.9 rail_$here m4_$here"
        puts $mesh "via via4 7.9 7.9 m4_$here m5_$here"
        if {$c < 14} {puts $mesh "wire metal4 $CP 8.0 m4_$here m4_[expr {$c + 1}]_$r"}
    }
}
puts $mesh "port vss m4_7_2"
close $mesh

# drain buses, VBN bus and the ports
rect metal3 $XL [expr {$YV - 0.5}] $XR [expr {$YV + 0.5}]
set port 1
proc pin {name layer x y} {
    global port
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $port
    incr port
}
pin vbn metal3 [expr {$XL + 0.5}] $YV
pin vss metal4 [expr {7 * $CP + 6.45}] [expr {($NDUM + 16 * 2 + 7.5) * $P}]
foreach net $drains {
    set yb [dict get $busy $net]
    set xmax [tcl::mathfunc::max {*}[dict get $busx $net]]
    rect metal3 $XL [expr {$yb - 0.16}] [expr {$xmax + 0.16}] [expr {$yb + 0.16}]
    pin $net metal3 [expr {$XL + 0.5}] $yb
}

select top cell
puts "rivane_unit_array: [box width] x [box height] (internal units)"
save rivane_unit_array
gds write rivane_unit_array.gds
quit -noprompt
