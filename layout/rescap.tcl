# rescap: the resonator's capacitor array (block 1b), drawn in Magic on the kit's cap_cmim
# generator. Run from the output folder (layout/Makefile):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc rescap.tcl
# Writes rescap.mag, the unit cells' .mag files and rescap.gds in the current folder.
#
# Floorplan (x east, y north):
#   main array, 8 columns x 9 rows of unit slots in a ring of dummies (10 x 11 slots):
#     CI, Ch1, Ch2a, Ch2b per side: 8 units each (CI/8 = 26.29 um square; Ch1 units 0.05 um
#     longer, which is the schematic's +15.6 fF); Cs per side: 2 units of 25.83 um, one in
#     the edge row 0 and one in the edge row 8 (Cs_p at (1, 0) and (6, 8), Cs_n at (5, 0) and
#     (2, 8)). Column pair (c, 7-c) holds two capacitors (and Cs), interleaved by row so that
#     each has the same centroid and the same second moments in x, y and xy as its partner
#     (common centroid under a half turn about the array centre): cols 0/7 Ch2a_p, Ch2b_p;
#     1/6 CI_p, Ch1_p, Cs_p; 2/5 CI_n, Ch1_n, Cs_n; 3/4 Ch2a_n, Ch2b_n; the centre row's
#     slots of columns 0, 3, 4 and 7 are dummies. Ch2a and Ch2b of a side share columns, row
#     by row. In a Cs column CI and Ch1 sit closer to the centre than in a Ch2 column (second
#     moment in y 22 against 30 pitch^2 a column): doc/notes/rescap-cs-coupling.md weighs it.
#   trim arrays, one per side, south of the main array: 4 x 4 slots (15 bank units Cu and Ct)
#     in a ring of Cu dummies; bit 3 on the checkerboard, bits 2, 1 and 0/Ct in half-turn pairs.
# Wiring, straight lines only:
#   top plates (TopMetal1 over each unit) -> TopVia2 -> one TopMetal2 track per net over the
#     column -> a TopMetal1 collector per net in the band north of the array (TopVia2);
#   bottom plates (Metal5) -> a Metal5 tab west into the column's gap -> Via4 -> one Metal4
#     bus per net in the gap -> a Metal5 collector per net in the same band (Via4);
#   trim: the tops of a side's 16 units are one TopMetal1 sheet (tx); its bottoms run on Metal4
#     buses south to Metal5 collectors.
# Cs's plates are kept from the other nets (doc/notes/rescap-cs-coupling.md): csl (driven, it
# must follow the input while the input switch tracks; unshielded, the extraction put 78 / 80 fF
# from rp / rn on it) and csr (it floats from ph1's fall, so what couples into it reaches csl
# through Cs):
#   - Cs's rows 0 and 8 sit 1.05 um further out, and a Metal5 vss strip runs in the gaps
#     between rows 0 and 1 and rows 7 and 8, ring side to ring side;
#   - in a Cs column csl's bus is the outer one, moved out to 3.59 um from the plates, between
#     two Metal4 vss shields that run from the ring's south side to csl's collector;
#   - each band starts with Cs's collectors, each between vss lines (vss, csl_p, vss, csl_n,
#     vss; vss, csr_p, vss, csr_n, vss), which drop to the ring's west side carried on north
#     under the bands;
#   - no TopMetal2 track runs over a Cs unit but its own, and csr's tracks run over no other
#     capacitor: from a unit in row 8 csr's track goes north over the dummy row to its
#     collector; from a unit in row 0 it goes south onto the dummy row -1, along it to the
#     ring's nearer side and north outside the ring (csr_n's collector goes on east past the
#     ring to meet it); in a Cs column the other tracks start north of a Cs unit in row 0, and
#     past a Cs unit in row 8 they step aside into the column gaps.
#   Each dummy's plates are tied together (Metal5 tab, TopVia1, TopMetal1) and to vss: Via4 to
#   Via1 stacked on the tab, then a Metal1 stub straight out to the nearest side of its array's
#   tap ring (the main array's four centre-row dummies: one Metal1 line under that row, from
#   the west side of the ring to the east side). A dummy is one device with both plates on vss.
# vss: p+ substrate tap rings (0.8 um, Metal1 over them) on the outer edge of the dummies'
#   slots, one round the main array and one round each trim array; the trim rings' north side
#   is the main ring's south side. The rings are the cell's only substrate contact, so the
#   plates' capacitance to the substrate extracts to vss. Cs's shields and strips tie to the
#   main ring too.
# Pins: every port of cells/rescap.spice is a label on its collector's metal (or the tx sheet);
#   vss on the main ring's Metal1, at the north end of its west side.

source [file join [file dirname [info script]] draw.tcl]

# one unit capacitor cell, drawn by the kit's cap_cmim generator, centred on its origin
proc mkunit {name w l} {
    file delete -force $name.mag
    load $name
    box values 0 0 0 0
    set p [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $l doports 0]]
    sg13g2::cap_cmim_draw $p
    save $name
}

proc place {cell x y} {
    box values [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
    getcell $cell child 0 0 parent [r2 $x]um [r2 $y]um
}

# unit sizes (w east-west, l north-south), um; C = 1.5 fF/um^2 A + 0.04 fF/um P
set U(u_main) {26.29 26.29}   ;# CI/8: 8 x 691.2 um^2 = the schematic's 74.36 um square
set U(u_c1)   {26.29 26.34}   ;# Ch1/8: 8 x 26.29 x 0.05 um more = 10.5 um^2 = +15.8 fF
set U(u_cs)   {25.83 25.83}   ;# Cs/2: 2 x 1004.6 fF, keeps k1 = Cs/CI of the schematic with the
                               ;# split units' perimeter (+0.4 % area against one 36.46 um square)
set U(u_ct)   {4.91 4.91}     ;# Ct, as the schematic
set U(u_cu)   {3.60 3.60}     ;# Cu, as the schematic
foreach c [array names U] { mkunit $c {*}$U($c) }

# a fresh cell: never paint over the rescap.mag of an earlier run
file delete -force rescap.mag
load rescap
box values 0 0 0 0

# ---------------- geometry ----------------
set M5S 0.60          ;# cap_cmim generator: Metal5 surround of the MIM
set TMI 0.20          ;# TopMetal1 (Vmim field) inset from the MIM edge
set GAP 4.60          ;# Metal5 plate to plate, east-west: three Metal4 buses and a dummy tab
set RGAP 0.66         ;# Metal5 plate to plate, north-south (Mn.f 0.60 for wide plates)
set PX [expr {26.29 + 2*$M5S + $GAP}]      ;# 32.09 main column pitch
set PY [expr {26.34 + 2*$M5S + $RGAP}]     ;# 28.20 main row pitch
set DS 1.05           ;# rows 0 and 8 (Cs's rows; and the dummies beyond) sit 1.05 um further out:
                       ;# the gaps rows 0/1 and 7/8 take a vss strip (see csstrips), Mn.f 0.60 both sides
set SSW 0.50          ;# the centre row's vss strip width (Metal5, 0.615 um or more from the plates)
set SHW 0.30          ;# csl's Metal4 bus shields (vss): 0.24 um (Mn.e) from the bus next to them,
                       ;# 0.45 um from csl's (extracted csl to vss: 195 fF, 305 fF with 0.24 um)
set BUSW 0.50         ;# Metal4 bus width
set BUSP 1.00         ;# Metal4 bus pitch; bus k centre at 1.1 + k um west of the plate
set TABH 1.00         ;# Metal5 tab height

# west edge of a unit's Metal5 plate, its centre being x
proc platew {cell x} { global U M5S; return [expr {$x - [lindex $U($cell) 0]/2.0 - $M5S}] }

# centre of main row r (-1..9): rows 1 to 7 stay, rows 0 and 8 (Cs's) and the dummy rows beyond
# move out by DS, which keeps the half turn about the array centre
proc rowy {r} {
    global PY DS
    if {$r < 1} { return [expr {$r*$PY - $DS}] }
    if {$r > 7} { return [expr {$r*$PY + $DS}] }
    return [expr {$r*$PY}]
}

# offset of bus k west of the plate edge: 1.1 + k um; in a Cs column the last bus (csl, k = 2)
# moves out to 3.59 um, between vss shields centred at 2.74 and 4.44 um (the outer one ends
# 0.01 um short of the edge of the next column's plates, a layer up on Metal5)
set CSLB 3.59
set CSLS {2.74 4.44}
proc busoff {k cs} {
    global BUSP CSLB
    if {$cs && $k == 2} { return $CSLB }
    return [expr {1.1 + $k*$BUSP}]
}

# bottom plate to the Metal4 bus off um west of the column's widest unit (ref), in the gap
# west of the unit
proc bottab {cell ref x y off} {
    global TABH
    set xw [platew $cell $x]
    set xb [expr {[platew $ref $x] - $off}]
    rect metal5 [expr {$xb - 0.5}] [expr {$y - $TABH/2}] [expr {$xw + 0.1}] [expr {$y + $TABH/2}]
    cut via4 $xb $y 0.15
}

# dummy: bottom plate to its own top plate (TopVia1 0.42 um cut, at least 0.78 um from the MIM)
# (Magic draws a via as its cut plus the border that cifout keeps: Via4 0.3 (a cut on any 5 nm grid),
# TopVia1 0.66, TopVia2 1.96 um for one cut)
proc dumtie {cell x y} {
    global M5S TMI
    set xw [platew $cell $x]
    rect metal5 [expr {$xw - 1.1}] [expr {$y - 0.9}] [expr {$xw + 0.1}] [expr {$y + 0.9}]
    cut via5 [expr {$xw - 0.51}] $y 0.33
    # TopMetal1 0.66 um round the drawn via: cifout may set the cut anywhere in it (TV1.d 0.42)
    rect metal6 [expr {$xw - 1.5}] [expr {$y - 1.0}] [expr {$xw + $M5S + $TMI + 0.5}] [expr {$y + 1.0}]
}

# TopVia2 column on a unit's top plate under a TopMetal2 track at x (cell height l)
proc topvias {cell x y} {
    global U
    set hl [expr {[lindex $U($cell) 1]/2.0 - 1.5}]
    for {set v [expr {-$hl}]} {$v <= $hl + 0.001} {set v [expr {$v + 2.5}]} {
        cut via6 $x [expr {$y + $v}] 0.98
    }
}

# ---------------- vss: substrate tap ring, tied dummies ----------------
set RW 0.80           ;# ring width: p+ 0.8 um with one 0.3 um contact row, as the OTA's tap strips
set SW 0.50           ;# Metal1 stub width, dummy to ring

# one side of a tap ring: p+ on the substrate, a contact row along its middle, Metal1 over it all
proc tapbar {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2)/2}]
    set yc [expr {($y1 + $y2)/2}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.2}] [expr {$yc - 0.15}] [expr {$x2 - 0.2}] [expr {$yc + 0.15}]
    } else {
        rect psc [expr {$xc - 0.15}] [expr {$y1 + 0.2}] [expr {$xc + 0.15}] [expr {$y2 - 0.2}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# a tap ring whose inner edge is the box x1 y1 x2 y2
proc tapring {x1 y1 x2 y2} {
    global RW
    tapbar [expr {$x1 - $RW}] [expr {$y1 - $RW}] [expr {$x2 + $RW}] $y1
    tapbar [expr {$x1 - $RW}] $y2 [expr {$x2 + $RW}] [expr {$y2 + $RW}]
    tapbar [expr {$x1 - $RW}] $y1 $x1 $y2
    tapbar $x2 $y1 [expr {$x2 + $RW}] $y2
}

# dummy to vss: Via4 to Via1 stacked on the dummy's tab, 0.55 um south of its TopVia1's centre
# (clear of that cut) and 0.3 um west of its plate (the Metal4 pad 0.3 um clear of bus 0 in the
# main array, 0.95 um in the trim arrays), 0.5 um pads on Metal2 to Metal4 (0.25 um^2, over the
# 0.144 um^2 minimum area), then a Metal1 stub straight to the ring's inner edge: west or east
# (edge is an x), south or north (edge is a y); "-" draws no stub
proc dumvss {cell x y side edge} {
    global SW
    set xs [expr {[platew $cell $x] - 0.3}]
    set ys [expr {$y - 0.55}]
    foreach m {metal2 metal3 metal4} {
        rect $m [expr {$xs - 0.25}] [expr {$ys - 0.25}] [expr {$xs + 0.25}] [expr {$ys + 0.25}]
    }
    foreach v {via1 via2 via3 via4} { cut $v $xs $ys 0.15 }
    set h [expr {$SW/2}]
    switch $side {
        W { rect metal1 $edge [expr {$ys - $h}] [expr {$xs + $h}] [expr {$ys + $h}] }
        E { rect metal1 [expr {$xs - $h}] [expr {$ys - $h}] $edge [expr {$ys + $h}] }
        S { rect metal1 [expr {$xs - $h}] $edge [expr {$xs + $h}] [expr {$ys + $h}] }
        N { rect metal1 [expr {$xs - $h}] [expr {$ys - $h}] [expr {$xs + $h}] $edge }
    }
}

# the ring side that a dummy at slot (c, r) ties to, in an array of nc x nr slots within its ring
# of dummies; "-" for a dummy inside the array (the main array's centre row)
proc ringside {c r nc nr} {
    if {$c < 0} { return W }
    if {$c >= $nc} { return E }
    if {$r < 0} { return S }
    if {$r >= $nr} { return N }
    return -
}

# ---------------- main array ----------------
# capacitor: top net, bottom net, unit cell
set CAP(CIp)  {vgp rp u_main}
set CAP(C1p)  {c1r_p c1l_p u_c1}
set CAP(C2Ap) {c2ar_p c2al_p u_main}
set CAP(C2Bp) {c2br_p c2bl_p u_main}
set CAP(CSp)  {csr_p csl_p u_cs}
set CAP(CIn)  {vgn rn u_main}
set CAP(C1n)  {c1r_n c1l_n u_c1}
set CAP(C2An) {c2ar_n c2al_n u_main}
set CAP(C2Bn) {c2br_n c2bl_n u_main}
set CAP(CSn)  {csr_n csl_n u_cs}
set PAIR(0) {C2Ap C2Bp}
set PAIR(1) {CIp C1p}
set PAIR(2) {CIn C1n}
set PAIR(3) {C2An C2Bn}

# capacitor at main slot (c, r), c 0..7, r 0..8; DUM outside or at the centre row's columns 0, 3,
# 4 and 7. Rows 0..8 of columns 0..3, reversed on 4..7 (the half turn):
#   Ch2 columns (0, 3):      X Y Y X - Y X X Y   (centre row dummy)
#   CIp/Ch1p/CSp column (1): S Y X X Y X Y Y X   (Cs at row 0: its unit at (6, 8))
#   CIn/Ch1n/CSn column (2): X Y Y X Y X X Y S   (Cs at row 8: its unit at (5, 0))
# In a Cs column CI (X) and Ch1 (Y) keep equal first and second moments about the array centre:
# rows 2 3 5 8 / 1 4 6 7 (column 1) are -2 -1 1 4 / -3 0 2 3 pitches from the centre row, sums
# 2 / 2, squares 22 / 22 (the Ch2 columns: 0 / 0 and 30 / 30); doc/notes/rescap-cs-coupling.md
proc slotcap {c r} {
    global PAIR
    if {$c < 0 || $c > 7 || $r < 0 || $r > 8} { return DUM }
    set k [expr {min($c, 7 - $c)}]
    lassign $PAIR($k) X Y
    set pat [lindex {{X Y Y X - Y X X Y} {S Y X X Y X Y Y X} {X Y Y X Y X X Y S} {X Y Y X - Y X X Y}} $k]
    set rr [expr {$c < 4 ? $r : 8 - $r}]
    switch [lindex $pat $rr] {
        - { return DUM }
        S { return [expr {$k == 1 ? "CSp" : "CSn"}] }
        X { return $X }
        default { return $Y }
    }
}

# nets used in each column, in track order (TopMetal2 track / Metal4 bus index)
for {set c 0} {$c <= 7} {incr c} {
    set caps {}
    for {set r 0} {$r <= 8} {incr r} {
        set k [slotcap $c $r]
        if {$k ne "DUM" && [lsearch $caps $k] < 0} { lappend caps $k }
    }
    set COLCAPS($c) [lsort $caps]
    # a Cs column: Cs sorts last (C1, CI, CS), so its bus is the outer one, between the shields
    set CSCOL($c) [string match CS* [lindex $COLCAPS($c) end]]
}
set TRK {-8.5 0.0 8.5}
# track offset of capacitor k in column c: in a Cs column Cs's track is the middle one (over its
# own unit only), Ch1's the west one and CI's the east one, so that both can step aside into the
# column gaps past a Cs unit in row 8 (below); elsewhere in sorted order
proc trkoff {c k} {
    global COLCAPS CSCOL TRK
    if {$CSCOL($c)} {
        if {[string match CS* $k]} { return 0.0 }
        if {[string match C1* $k]} { return -8.5 }
        return 8.5
    }
    return [lindex $TRK [lsearch $COLCAPS($c) $k]]
}
# the row of capacitor k's southmost unit in column c
proc firstrow {c k} {
    for {set r 0} {$r <= 8} {incr r} { if {[slotcap $c $r] eq $k} { return $r } }
}

# collector bands north of the array. Each band starts with Cs's two collectors, each between
# vss lines: side by side with the next nets, csl took 17 fF from rp / rn and c2bl_p, csr
# 23 fF from vgp / vgn and c2br_p
set TOPNETS {vss csr_p vss csr_n vss}
set BOTNETS {vss csl_p vss csl_n vss}
foreach k {CIp C1p C2Ap C2Bp CIn C1n C2An C2Bn} {
    lappend TOPNETS [lindex $CAP($k) 0]
    lappend BOTNETS [lindex $CAP($k) 1]
}
set YN [expr {[rowy 9] + $PY/2 + 3.0}]        ;# first collector's south edge
set XW [expr {-1*$PX - $PX/2 - 6.0}]          ;# pins at the west end
set XE [expr {8*$PX + $PX/2}]
# Metal5 collectors first, TopMetal1 collectors north of them (2 um clear): no collector lies
# over another (stacked, they added up to 20 fF across Cs)
set i 0
foreach n $BOTNETS { set YB($i) [expr {$YN + 2.0*$i + 0.5}]; set YB($n) $YB($i); incr i }
set YT0 [expr {$YN + 2.0*[llength $BOTNETS] + 2.0}]
set i 0
foreach n $TOPNETS { set YT($i) [expr {$YT0 + 4.0*$i + 1.0}]; set YT($n) $YT($i); incr i }
set i 0
foreach n $TOPNETS {
    # csr_n's collector goes on east past the ring, to the track from its unit at (5, 0)
    set xe [expr {$n eq "csr_n" ? $XE + 0.8 + 4.0 : $XE}]
    rect metal6 $XW [expr {$YT($i) - 1.0}] $xe [expr {$YT($i) + 1.0}]
    if {$n ne "vss"} {
        pin $n metal6 $XW [expr {$YT($i) - 1.0}] [expr {$XW + 2.0}] [expr {$YT($i) + 1.0}]
    }
    incr i
}
set i 0
foreach n $BOTNETS {
    rect metal5 $XW [expr {$YB($i) - 0.5}] $XE [expr {$YB($i) + 0.5}]
    if {$n ne "vss"} {
        pin $n metal5 $XW [expr {$YB($i) - 0.5}] [expr {$XW + 1.0}] [expr {$YB($i) + 0.5}]
    }
    incr i
}

# Via1 to Via4 stacked at (x, y), 0.5 um pads on Metal2 to Metal4: a vss strip or shield down to
# the tap ring's Metal1 (a Metal4 shield stops at Via3: top "metal4")
proc vssdrop {x y {top metal5}} {
    foreach m {metal2 metal3 metal4} {
        rect $m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    set vias {via1 via2 via3}
    if {$top eq "metal5"} { lappend vias via4 }
    foreach v $vias { cut $v $x $y 0.15 }
}

# the main array's tap ring on the outer edge of its dummies' slots (2.3 um west and east of
# their Metal5, 0.36 um south and north), 2.2 um south of the first collector; the vss pin on
# its west side, at the north end
set MR [list [expr {-1.5*$PX}] [expr {[rowy -1] - $PY/2}] [expr {8.5*$PX}] [expr {[rowy 9] + $PY/2}]]
tapring {*}$MR
lassign $MR mx1 my1 mx2 my2
set MEDGE [dict create W $mx1 E $mx2 S $my1 N $my2 - 0]
pin vss metal1 [expr {$mx1 - $RW}] [expr {$my2 - 2.0}] $mx1 $my2
# the centre row's dummies (columns 0, 3, 4, 7): one Metal1 line under the row, ring to ring
rect metal1 $mx1 [expr {4*$PY - 0.55 - $SW/2}] $mx2 [expr {4*$PY - 0.55 + $SW/2}]
# the ring's west side goes on north under the collector bands (Metal1, 0.8 um) and takes the
# bands' vss lines down to it; a TopMetal1 line through a Metal5 pad 1.8 x 1.0 um, TopVia1
# 0.8 um east of the Via4 (TopVia1 0.66 um as drawn, clear of the Via4)
set xv [expr {$mx1 - $RW/2}]
rect metal1 [expr {$mx1 - $RW}] $my2 $mx1 [expr {$YT(4) + 1.0}]
set i 0
foreach n $BOTNETS { if {$n eq "vss"} { vssdrop $xv $YB($i) }; incr i }
set i 0
foreach n $TOPNETS {
    if {$n eq "vss"} {
        rect metal5 [expr {$xv - 0.5}] [expr {$YT($i) - 0.5}] [expr {$xv + 1.3}] [expr {$YT($i) + 0.5}]
        cut via5 [expr {$xv + 0.8}] $YT($i) 0.33
        vssdrop $xv $YT($i)
    }
    incr i
}

# the Cs rows' vss strips: Metal5 in the gaps between rows 0 and 1 and between rows 7 and 8, ring
# side to ring side, where CI and Ch1 plates would face Cs's at 0.9 um; midway, 0.605 um from
# Ch1's plates (the tallest) on either side
proc csstrips {} {
    global U M5S PY SSW mx1 mx2 RW
    foreach ra {0 7} {
        set y [expr {([rowy $ra] + [rowy [expr {$ra + 1}]])/2}]
        rect metal5 [expr {$mx1 - $RW}] [expr {$y - $SSW/2}] [expr {$mx2 + $RW}] [expr {$y + $SSW/2}]
        vssdrop [expr {$mx1 - $RW/2}] $y
        vssdrop [expr {$mx2 + $RW/2}] $y
    }
}
csstrips

set YS [expr {[rowy 0] - $PY/2}]   ;# south edge of row 0's slot
for {set c -1} {$c <= 8} {incr c} {
    set x [expr {$c*$PX}]
    for {set r -1} {$r <= 9} {incr r} {
        set y [rowy $r]
        set k [slotcap $c $r]
        if {$k eq "DUM"} {
            place u_main $x $y
            dumtie u_main $x $y
            set s [ringside $c $r 8 9]
            dumvss u_main $x $y $s [dict get $MEDGE $s]
            continue
        }
        lassign $CAP($k) nt nb cell
        set i [lsearch $COLCAPS($c) $k]
        place $cell $x $y
        topvias $cell [expr {$x + [trkoff $c $k]}] $y
        bottab $cell u_main $x $y [busoff $i $CSCOL($c)]
    }
    if {$c < 0 || $c > 7} { continue }
    # the column's tracks and buses: each track from its southmost unit to its collector, so that
    # none runs over a Cs unit in row 0; buses from row 0
    foreach k $COLCAPS($c) {
        set i [lsearch $COLCAPS($c) $k]
        lassign $CAP($k) nt nb cell
        set xt [expr {$x + [trkoff $c $k]}]
        set r0 [firstrow $c $k]
        set ys [expr {[rowy $r0] - [lindex $U($cell) 1]/2}]
        if {[string match CS* $k] && $r0 == 0} {
            # Cs in row 0: csr's track leaves south over the row -1 dummy, runs along that dummy
            # row to the ring's nearer side (west of column 1, east of column 5) and north outside
            # the ring to its collector; it passes over no other capacitor's plate
            set yr [rowy -1]
            set xo [expr {$c < 4 ? $mx1 - $RW - 2.0 : $mx2 + $RW + 2.0}]
            rect metal7 [expr {$xt - 1.0}] [expr {$yr - 1.0}] [expr {$xt + 1.0}] [expr {[rowy 0] + [lindex $U($cell) 1]/2}]
            rect metal7 [expr {min($xo, $xt) - 1.0}] [expr {$yr - 1.0}] [expr {max($xo, $xt) + 1.0}] [expr {$yr + 1.0}]
            rect metal7 [expr {$xo - 1.0}] [expr {$yr - 1.0}] [expr {$xo + 1.0}] [expr {$YT($nt) + 1.0}]
            cut via6 $xo $YT($nt) 0.98
        } elseif {$CSCOL($c) && [slotcap $c 8] ne $k && [string match CS* [slotcap $c 8]]} {
            # Cs in row 8 of this column: CI's and Ch1's tracks step aside in the gap row 7 / row 8
            # (0.3 um off row 7's top plate, 1.27 um off Cs's) into the column gaps east and west,
            # 1 um off the gap's middle away from Cs (3.3 um off Cs's top plate, 1.1 um off the
            # next column's), and go on north there to their collectors
            set yj [expr {[rowy 7] + [lindex $U(u_c1) 1]/2 - $TMI + 1.3}]
            set dx [expr {[trkoff $c $k] < 0 ? -1 : 1}]
            set xg [expr {$x + $dx*($PX/2 + 1.0)}]
            rect metal7 [expr {$xt - 1.0}] $ys [expr {$xt + 1.0}] [expr {$yj + 1.0}]
            rect metal7 [expr {min($xg, $xt) - 1.0}] [expr {$yj - 1.0}] [expr {max($xg, $xt) + 1.0}] [expr {$yj + 1.0}]
            rect metal7 [expr {$xg - 1.0}] [expr {$yj - 1.0}] [expr {$xg + 1.0}] [expr {$YT($nt) + 1.0}]
            cut via6 $xg $YT($nt) 0.98
        } else {
            rect metal7 [expr {$xt - 1.0}] $ys [expr {$xt + 1.0}] [expr {$YT($nt) + 1.0}]
            cut via6 $xt $YT($nt) 0.98
        }
        set xb [expr {[platew u_main $x] - [busoff $i $CSCOL($c)]}]
        rect metal4 [expr {$xb - $BUSW/2}] $YS [expr {$xb + $BUSW/2}] [expr {$YB($nb) + 0.5}]
        rect via4 [expr {$xb - 0.15}] [expr {$YB($nb) - 0.15}] [expr {$xb + 0.15}] [expr {$YB($nb) + 0.15}]
    }
    # csl's bus between two vss shields (Metal4), from the ring's south side (Via1 to Via3 on it)
    # to csl's collector
    if {$CSCOL($c)} {
        set nb [lindex $CAP([lindex $COLCAPS($c) end]) 1]
        foreach o $CSLS {
            set xs [expr {[platew u_main $x] - $o}]
            rect metal4 [expr {$xs - $SHW/2}] [expr {$my1 - $RW/2}] [expr {$xs + $SHW/2}] [expr {$YB($nb) + 0.5}]
            vssdrop $xs [expr {$my1 - $RW/2}] metal4
        }
    }
}

# ---------------- trim arrays ----------------
set TPX [expr {4.91 + 2*$M5S + $GAP}]     ;# 10.71
set TPY [expr {4.91 + 2*$M5S + $RGAP}]    ;# 6.77
# bank bit (3, 2, 1, 0) or T (Ct) at trim slot (c, r), c, r 0..3
proc trimcap {c r} {
    if {$c < 0 || $c > 3 || $r < 0 || $r > 3} { return DUM }
    if {($c + $r) % 2 == 0} { return 3 }
    switch "$c$r" {
        30 - 03 - 01 - 32 { return 2 }
        10 - 23 { return 1 }
        21 { return 0 }
        12 { return T }
    }
}
set TY0 [expr {$my1 - 6.0 - 4*$TPY - $TPY/2}]   ;# row 0 centre
foreach side {p n} xo [list 0.0 [expr {4*$PX}]] {
    set bots [list ctl_$side tb0_$side tb1_$side tb2_$side tb3_$side]
    set ysc [expr {$TY0 - $TPY - $TPY/2 - 3.0}]
    set xw [expr {$xo - $TPX - $TPX/2 - 6.0}]
    set xe [expr {$xo + 4*$TPX}]
    foreach n $bots {
        set i [lsearch $bots $n]
        set TB($n) [expr {$ysc - 2.0*$i - 0.5}]
        rect metal5 $xw [expr {$TB($n) - 0.5}] $xe [expr {$TB($n) + 0.5}]
        pin $n metal5 $xw [expr {$TB($n) - 0.5}] [expr {$xw + 1.0}] [expr {$TB($n) + 0.5}]
    }
    # the side's tap ring on the outer edge of its dummies' slots; its north side is the main
    # ring's south side (6 um between the arrays' slots)
    set TR [list [expr {$xo - 1.5*$TPX}] [expr {$TY0 - 1.5*$TPY}] [expr {$xo + 4.5*$TPX}] [expr {$my1 - $RW}]]
    tapring {*}$TR
    lassign $TR tx1 ty1 tx2 ty2
    set TEDGE [dict create W $tx1 E $tx2 S $ty1 N $ty2]
    for {set c -1} {$c <= 4} {incr c} {
        set x [expr {$xo + $c*$TPX}]
        set used {}
        for {set r -1} {$r <= 4} {incr r} {
            set y [expr {$TY0 + $r*$TPY}]
            set k [trimcap $c $r]
            if {$k eq "DUM"} {
                place u_cu $x $y
                dumtie u_cu $x $y
                set s [ringside $c $r 4 4]
                dumvss u_cu $x $y $s [dict get $TEDGE $s]
                continue
            }
            if {$k eq "T"} { set cell u_ct; set nb ctl_$side } else { set cell u_cu; set nb tb${k}_$side }
            if {[lsearch $used $nb] < 0} { lappend used $nb }
            place $cell $x $y
            bottab $cell u_ct $x $y [busoff [lsearch $used $nb] 0]
        }
        if {$c < 0 || $c > 3} { continue }
        foreach nb $used {
            set i [lsearch $used $nb]
            set xb [expr {[platew u_ct $x] - [busoff $i 0]}]
            rect metal4 [expr {$xb - $BUSW/2}] [expr {$TB($nb) - 0.5}] [expr {$xb + $BUSW/2}] [expr {$TY0 + 3*$TPY + $TPY/2}]
            rect via4 [expr {$xb - 0.15}] [expr {$TB($nb) - 0.15}] [expr {$xb + 0.15}] [expr {$TB($nb) + 0.15}]
        }
    }
    # tx: one TopMetal1 sheet over the side's 16 tops
    set hw [expr {3.60/2 - $TMI}]
    set x1 [expr {$xo - $hw}]
    set x2 [expr {$xo + 3*$TPX + $hw}]
    set y1 [expr {$TY0 - $hw}]
    set y2 [expr {$TY0 + 3*$TPY + $hw}]
    rect metal6 $x1 $y1 $x2 $y2
    pin tx_$side metal6 $x1 $y1 [expr {$x1 + 2.0}] [expr {$y1 + 2.0}]
}

select top cell
puts "rescap bbox (um): [box values]"
save rescap
gds write rescap.gds
quit -noprompt
