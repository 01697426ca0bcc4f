# ota: block 1a, the resonator's amplifier (cells/ota.spice), drawn in Magic on the kit's
# device generators (sg13g2::sg13_lv_nmos_draw, sg13_lv_pmos_draw, rppd_draw, cap_cmim_draw).
# Run from the output folder (layout/Makefile):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ota.tcl
# Writes ota.mag, one .mag per device array and ota.gds in the current folder.
#
# Floorplan (x east, y north), rows from south to north, each with a wiring channel north of it:
#   N   NMOS on the substrate: the folding sinks and their legs in one array (32 two-finger
#       units and a dummy finger at each end, order below), the gain-boosted cascodes, the
#       bias diodes, the boosters' mirrors, the legs' drain switches, the CMFB NMOS switches;
#       a substrate tap strip (vss) along its south edge.
#   P   PMOS in one well at vdd: tail, tail leg and the iop diode in one array; top sources
#       and top legs in one array; cascodes, vbpc replica, boosters, switches; an n-tap strip.
#   I   the input pair in its own well at tail: 80 fingers as ABBA two-finger units, a dummy
#       finger at each end; an n-tap strip (tail).
#   R   the four rppd resistors, each as straight series segments (no bend).
#   C1  decoupling and leg-line capacitors; C2 the CMFB and kick capacitors.
# Device arrays: one generator device of nf fingers per array (finger width w/ng of the
# schematic, so every device keeps its fingers); the fingers of several schematic devices that
# share a source share one diffusion. Source/drain stripes (Metal1) join a Metal2 strap per
# net across the array; gates join a Metal2 strap over the top or the bottom poly contacts.
# Dummy fingers tie their gate to the outer stripe (all terminals on one net).
# Wiring, straight lines only: each strap runs west of its array to a Metal3 stub that rises to
# the net's Metal4 track in the channel north of the row; nets used in more than one channel,
# and every port, have a Metal5 trunk west of the rows with a Via4 on each of its tracks.
# Capacitors reach their channel on Metal5 (bottom plate tab; top plate by a TopMetal1 tab and
# TopVia1). Pins: every port of `.subckt ota` is a label on its Metal5 trunk.

source [file join [file dirname [info script]] draw.tcl]

proc place {cell x y} {
    box values [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
    getcell $cell child 0 0 parent [r2 $x]um [r2 $y]um
}

# a device cell drawn by a kit generator, centred on its origin (an old .mag is never read)
proc mkdev {name draw defaults params} {
    file delete -force $name.mag
    load $name
    box values 0 0 0 0
    $draw [dict merge [$defaults] $params]
    save $name
    load ota   ;# back to the top cell (in memory since the start)
}

# ---------------- stubs and channels ----------------
# STUBS: row, net, x, y of the stub's south end, layer of the stub (metal3 or metal5)
set STUBS {}
proc stub {row net x y {layer metal3}} {
    global STUBS
    lappend STUBS [list $row $net [r2 $x] $y $layer]
}

# a Metal1 point (x1, y) to a stub at x (west of it): Metal1 west, Via1, Metal2, Via2
proc m1stub {row net x1 y x} {
    rect metal1 [expr {$x + 0.45}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    cut via1 [expr {$x + 0.6}] $y 0.15
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
    cut via2 $x $y 0.15
    stub $row $net $x $y
}

# ---------------- MOS arrays ----------------
set SP 0.8    ;# stub pitch west of an array
# Array of nf = [llength gates] fingers, finger width wf, length l, stripes: nf + 1 nets west
# to east, gates: nf nets. The west end of its stub area is at x; returns the east end.
proc mosarr {row name type wf l x yc stripes gates} {
    global SP
    set nf [llength $gates]
    mkdev $name sg13g2::sg13_lv_${type}_draw sg13g2::sg13_lv_${type}_defaults \
        [dict create w $wf l $l nf $nf doports 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0]
    set pitch [expr {$l + 0.38}]
    # strap nets: stripe nets, then the gate nets that are not dummy links
    set snets {}
    foreach n $stripes { if {[lsearch $snets $n] < 0} { lappend snets $n } }
    # a dummy finger: at an end, its gate on the outer stripe's net
    set gnets {}
    for {set j 0} {$j < $nf} {incr j} {
        set g [lindex $gates $j]
        set dum 0
        if {$nf > 1 && $j == 0 && $g eq [lindex $stripes 0]} { set dum 1 }
        if {$nf > 1 && $j == $nf - 1 && $g eq [lindex $stripes $nf]} { set dum 1 }
        if {!$dum && [lsearch $gnets $g] < 0} { lappend gnets $g }
    }
    set ns [llength $snets]
    set nstr [expr {$ns + [llength $gnets]}]
    set xw [expr {$x + 0.3 + $SP*($nstr - 1) + 0.6}]   ;# west edge of the device's Metal1
    set x0 [expr {$xw + $nf*$pitch/2.0 + 0.15}]        ;# device centre
    set x0 [r2 $x0]
    place $name $x0 $yc
    set xs0 [expr {$x0 - $nf*$pitch/2.0}]             ;# stripe 0 centre
    set xe [expr {$xs0 + $nf*$pitch + 0.15}]
    # stripe straps
    set k 0
    foreach n $snets {
        if {$ns == 1} { set y $yc } else {
            set y [expr {$yc - ($wf/2.0 - 0.35) + $k*($wf - 0.7)/($ns - 1)}]
        }
        set y [r2 $y]
        set xst [expr {$x + 0.3 + $SP*$k}]
        rect metal2 [expr {$xst - 0.15}] [expr {$y - 0.15}] $xe [expr {$y + 0.15}]
        cut via2 $xst $y 0.15
        stub $row $n $xst $y
        for {set i 0} {$i <= $nf} {incr i} {
            if {[lindex $stripes $i] eq $n} { cut via1 [expr {$xs0 + $i*$pitch}] $y 0.15 }
        }
        incr k
    }
    # every gate contact's Metal1 grown 0.2 um outward (M1.d area 0.09 um^2)
    for {set j 0} {$j < $nf} {incr j} {
        set xf [expr {$xs0 + ($j + 0.5)*$pitch}]
        set yp [expr {$yc + $wf/2.0 + 0.22}]
        rect metal1 [expr {$xf - 0.15}] [expr {$yp - 0.105}] [expr {$xf + 0.15}] [expr {$yp + 0.3}]
        set yp [expr {$yc - $wf/2.0 - 0.22}]
        rect metal1 [expr {$xf - 0.15}] [expr {$yp - 0.3}] [expr {$xf + 0.15}] [expr {$yp + 0.105}]
    }
    # gate straps: the first gate net over the top contacts, the second under the bottom ones
    set side 1
    foreach g $gnets {
        set yp [expr {$yc + $side*($wf/2.0 + 0.22)}]
        set ys [r2 [expr {$yc + $side*($wf/2.0 + 0.6)}]]
        set xst [expr {$x + 0.3 + $SP*$k}]
        set xl $xe
        for {set j 0} {$j < $nf} {incr j} {
            if {[lindex $gates $j] ne $g} { continue }
            set xf [expr {$xs0 + ($j + 0.5)*$pitch}]
            if {$side > 0} {
                rect metal1 [expr {$xf - 0.15}] [expr {$yp - 0.105}] [expr {$xf + 0.15}] [expr {$ys + 0.15}]
            } else {
                rect metal1 [expr {$xf - 0.15}] [expr {$ys - 0.15}] [expr {$xf + 0.15}] [expr {$yp + 0.105}]
            }
            cut via1 $xf $ys 0.15
        }
        rect metal2 [expr {$xst - 0.15}] [expr {$ys - 0.15}] $xe [expr {$ys + 0.15}]
        cut via2 $xst $ys 0.15
        stub $row $g $xst $ys
        set side -1
        incr k
    }
    # dummy fingers at the ends: gate to the outer stripe over the top contact
    set yp [expr {$yc + $wf/2.0 + 0.22}]
    foreach j [list 0 [expr {$nf - 1}]] i [list 0 $nf] {
        set g [lindex $gates $j]
        if {[lsearch $gnets $g] >= 0 || $g ne [lindex $stripes $i]} { continue }
        set xf [expr {$xs0 + ($j + 0.5)*$pitch}]
        set xsd [expr {$xs0 + $i*$pitch}]
        rect metal1 [expr {$xsd - 0.15}] [expr {$yc + $wf/2.0 - 0.27}] [expr {$xsd + 0.15}] [expr {$yp + 0.105}]
        rect metal1 [expr {min($xsd, $xf) - 0.15}] [expr {$yp - 0.105}] [expr {max($xsd, $xf) + 0.15}] [expr {$yp + 0.105}]
    }
    return [expr {$xe + 0.2}]
}

# ---------------- rows ----------------
set CH 1.0       ;# Metal4 track pitch in a channel
set CHY {}       ;# per row: y of its channel's first track
set ROWNETS {}

# the channel north of a row whose devices reach up to ytop: one track per net of its stubs;
# draws the row's stubs up to their tracks; returns the channel's north edge
proc channel {row ytop} {
    global STUBS CH TRACKY
    set nets {}
    foreach s $STUBS {
        lassign $s r n x y lay
        if {$r == $row && [lsearch $nets $n] < 0} { lappend nets $n }
    }
    set nets [lsort $nets]
    set y0 [expr {$ytop + 2.0}]
    set i 0
    foreach n $nets { set TRACKY($row,$n) [r2 [expr {$y0 + $i*$CH}]]; incr i }
    foreach s $STUBS {
        lassign $s r n x y lay
        if {$r != $row} { continue }
        set yt $TRACKY($row,$n)
        if {$lay eq "metal3"} {
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
            cut via3 $x $yt 0.15
        } else {
            rect metal5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$yt + 0.5}]
            cut via4 $x $yt 0.15
        }
    }
    return [expr {$y0 + $i*$CH + 1.0}]
}

# a tap strip from x1 to x2 centred on y: p+ on the substrate (psd) or n+ in a well (nsd)
proc tapstrip {row net kind x1 x2 y xstub} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect $c [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    m1stub $row $net $x1 $y $xstub
}

file delete -force ota.mag
load ota
box values 0 0 0 0

# ---- row N (0): NMOS ----
# sinks and legs: two-finger units (drain in the middle), P = XMN1 (foldp), N = XMN2 (foldn),
# L = XMNL1 (nlsp), M = XMNL2 (nlsn); 7, 7, 9 and 9 units. The order gives XMN1 and XMN2 the
# same centroid, and XMNL1 and XMNL2 the same centroid, with second moments within 1.5 %.
set SEQ {N M L P M N L P L M P P N L P L M N N N M M M P L L N L M P M L}
set DRN(P) foldp; set DRN(N) foldn; set DRN(L) nlsp; set DRN(M) nlsn
set GAT(P) vctl;  set GAT(N) vctl;  set GAT(L) vbln; set GAT(M) vbln
set st {vss vss}; set gt {vss}
foreach u $SEQ {
    lappend st $DRN($u) vss
    lappend gt $GAT($u) $GAT($u)
}
lappend st vss; lappend gt vss
set YN 0.0
set x 3.0
set x [mosarr 0 ota_nsink nmos 5 1 $x $YN $st $gt]
# XMNB (ion diode, 2 x 5u/1u) and XMNBC (vbpc, 2.5u/1u)
set x [mosarr 0 ota_nmnb nmos 5 1 $x $YN {vss ion vss} {ion ion}]
set x [mosarr 0 ota_nmnbc nmos 2.5 1 $x $YN {vbpc vss} {ion}]
# booster mirrors: XMBD1 + XMBO1, XMBD2 + XMBO2 (2.5u/1u each), source vss shared
set x [mosarr 0 ota_nbm1 nmos 2.5 1 $x $YN {bdp vss gcp} {bdp bdp}]
set x [mosarr 0 ota_nbm2 nmos 2.5 1 $x $YN {bdn vss gcn} {bdn bdn}]
# cascodes XMNC1, XMNC2: 6 x 8u/0.5u each
set x [mosarr 0 ota_nmnc1 nmos 8 0.5 $x $YN {foldp vop foldp vop foldp vop foldp} {gcp gcp gcp gcp gcp gcp}]
set x [mosarr 0 ota_nmnc2 nmos 8 0.5 $x $YN {foldn von foldn von foldn von foldn} {gcn gcn gcn gcn gcn gcn}]
# sink-leg drain switches XMNS1, XMNS2: 8u/0.13u
set x [mosarr 0 ota_nmns1 nmos 8 0.13 $x $YN {foldp nlsp} {leg}]
set x [mosarr 0 ota_nmns2 nmos 8 0.13 $x $YN {foldn nlsn} {leg}]
# CMFB NMOS switches XS1N..XS8N, 2u/0.13u, one finger each (two 0.13 um fingers on one
# diffusion would put their gate contacts 0.08 um apart)
foreach {nm a b g} {ns1 crpa vctl ph1 ns2 crpb vsp ph1 ns3 crna vctl ph1 ns4 crnb vsn ph1
                    ns5 crpa ion ph2 ns6 crpb vcm ph2 ns7 crna ion ph2 ns8 crnb vcm ph2} {
    set x [mosarr 0 ota_$nm nmos 2 0.13 $x $YN [list $a $b] [list $g]]
}
set XEN $x
# substrate tap strip under the row (its stub west of the sinks' stubs)
tapstrip 0 vss p 1.0 $XEN [expr {$YN - 8.5/2 - 2.0}] 0.3
set Y [channel 0 [expr {$YN + 8.0/2 + 1.0}]]

# ---- row P (1): PMOS in the vdd well ----
set YP [expr {$Y + 2.5 + 16.0/2 + 1.0}]
set x 3.0
set XWP 0.0
# XMPTL (tls, 8 fingers), XMPB (iop diode, 2), XMPT (tail, 24): 6.25u/0.5u fingers, source
# vdd; tail in the middle
set st {vdd}; set gt {}
foreach {d g n} {tls vblp 2 iop iop 1 tail iop 12 tls vblp 2} {
    for {set i 0} {$i < $n} {incr i} { lappend st $d vdd; lappend gt $g $g }
}
set x [mosarr 1 ota_ptail pmos 6.25 0.5 $x $YP $st $gt]
# top sources XMPS1, XMPS2 (1 unit each) among the top legs XMPL1, XMPL2 (7 units each)
set st {vdd}; set gt {}
foreach u {A B A B A B A S T B A B A B A B} {
    switch $u { A {set d tpsp; set g vblp} B {set d tpsn; set g vblp} S {set d topp; set g iop} T {set d topn; set g iop} }
    lappend st $d vdd; lappend gt $g $g
}
set x [mosarr 1 ota_ptop pmos 6.25 0.5 $x $YP $st $gt]
# PMOS cascodes XMPC1, XMPC2: 6 x 16u/0.5u each
set x [mosarr 1 ota_pmpc1 pmos 16 0.5 $x $YP {topp vop topp vop topp vop topp} {vbpc vbpc vbpc vbpc vbpc vbpc}]
set x [mosarr 1 ota_pmpc2 pmos 16 0.5 $x $YP {topn von topn von topn von topn} {vbpc vbpc vbpc vbpc vbpc vbpc}]
# vbpc replica XMPRC: 2 x 16u/0.5u
set x [mosarr 1 ota_pmprc pmos 16 0.5 $x $YP {prc vbpc prc} {vbpc vbpc}]
# XMPBC (vref) and XMBT1 (btp), 3.125u/0.5u, source vdd shared; XMBT2 (btn)
set x [mosarr 1 ota_pbt1 pmos 3.125 0.5 $x $YP {vref vdd btp} {iop iop}]
set x [mosarr 1 ota_pbt2 pmos 3.125 0.5 $x $YP {vdd btn} {iop}]
# booster pairs: XMBA1 (2 x 5u/0.5u, gate foldp) and XMBB1 (gate vref) on one tail node btp
set x [mosarr 1 ota_pba1 pmos 5 0.5 $x $YP {btp gcp btp bdp btp} {foldp foldp vref vref}]
set x [mosarr 1 ota_pba2 pmos 5 0.5 $x $YP {btn gcn btn bdn btn} {foldn foldn vref vref}]
# tail-leg switch XMPTS 8u/0.13u; top-leg switches XMPW1, XMPW2 12u/0.3u
set x [mosarr 1 ota_pmpts pmos 8 0.13 $x $YP {tail tls} {leg_b}]
set x [mosarr 1 ota_pmpw1 pmos 12 0.3 $x $YP {vop tpsp} {leg_b}]
set x [mosarr 1 ota_pmpw2 pmos 12 0.3 $x $YP {von tpsn} {leg_b}]
# CMFB PMOS switches XS1P..XS8P, 4u/0.13u, one finger each
foreach {nm a b g} {ps1 crpa vctl ph1_b ps2 crpb vsp ph1_b ps3 crna vctl ph1_b ps4 crnb vsn ph1_b
                    ps5 crpa ion ph2_b ps6 crpb vcm ph2_b ps7 crna ion ph2_b ps8 crnb vcm ph2_b} {
    set x [mosarr 1 ota_$nm pmos 4 0.13 $x $YP [list $a $b] [list $g]]
}
set XEP $x
set ytap [expr {$YP + 16.0/2 + 2.0}]
rect nwell 0.0 [expr {$YP - 16.0/2 - 1.5}] [expr {$XEP + 1.0}] [expr {$ytap + 1.0}]
tapstrip 1 vdd n 1.0 $XEP $ytap 0.3
set Y [channel 1 [expr {$ytap + 1.5}]]

# ---- row I (2): input pair in its own well (tail) ----
# two-finger units, A = XMP1 (foldn, gate vip), B = XMP2 (foldp, gate vin), ABBA x 10;
# dummy fingers at both ends (gate, source and drain on tail)
set YI [expr {$Y + 2.5 + 10.0/2 + 1.0}]
set st {tail tail}; set gt {tail}
for {set i 0} {$i < 10} {incr i} {
    foreach u {A B B A} {
        if {$u eq "A"} { lappend st foldn tail; lappend gt vip vip } else { lappend st foldp tail; lappend gt vin vin }
    }
}
lappend st tail; lappend gt tail
set x [mosarr 2 ota_pin pmos 10 0.5 3.0 $YI $st $gt]
set XEI $x
set ytap [expr {$YI + 10.0/2 + 2.0}]
rect nwell 0.0 [expr {$YI - 10.0/2 - 1.5}] [expr {$XEI + 1.0}] [expr {$ytap + 1.0}]
tapstrip 2 tail n 1.0 $XEI $ytap 0.3
set Y [channel 2 [expr {$ytap + 1.5}]]

# ---- row R (3): rppd resistors, 0.5 um wide, straight segments in series ----
# Metal1 links join segment ends alternately at the top and the bottom; both terminals end
# at the bottom (even segment counts). XRLP 8 x 24 um, XRLN 8 x 24 um, XRBN 10 x 21.5 um,
# XRBP 8 x 27 um: the schematic's 192, 192, 215 and 216 um.
set RP 0.98    ;# generator's segment pitch (0.5 um + 0.48 um)
proc resarr {row name nseg lseg x ymid na nb} {
    global RP
    mkdev $name sg13g2::rppd_draw sg13g2::rppd_defaults \
        [dict create w 0.5 l $lseg nx $nseg guard 0 bar 0 vias 0 doports 0]
    # EXTBlock over the poly grown 0.18 um: Magic's GDS leaves it out of a generated rppd, so
    # it goes in as the cell's mask hint
    set hx [r2 [expr {($nseg - 1)*$RP/2.0 + 0.25 + 0.18}]]
    set hy [r2 [expr {$lseg/2.0 + 0.43 + 0.18}]]
    load $name
    property dimension MASKHINTS_EXTBLOCK "-${hx}um -${hy}um ${hx}um ${hy}um"
    save $name
    load ota
    set xa [expr {$x + 1.2}]
    set x0 [r2 [expr {$xa + 0.6 + ($nseg - 1)*$RP/2.0}]]
    place $name $x0 $ymid
    set yt [expr {$ymid + $lseg/2.0 + 0.24}]
    set yb [expr {$ymid - $lseg/2.0 - 0.24}]
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set xi [expr {$x0 + ($i - ($nseg - 1)/2.0)*$RP}]
        set yl [expr {$i % 2 == 0 ? $yt : $yb}]
        rect metal1 [expr {$xi - 0.23}] [expr {$yl - 0.145}] [expr {$xi + $RP + 0.23}] [expr {$yl + 0.145}]
    }
    set xf [expr {$x0 - ($nseg - 1)/2.0*$RP}]
    set xl [expr {$x0 + ($nseg - 1)/2.0*$RP}]
    m1stub $row $na $xf $yb [expr {$x + 0.3}]
    # the last segment's terminal: Metal1 down and west under the resistor, to a stub at x + 1.1
    rect metal1 [expr {$xl - 0.23}] [expr {$yb - 1.1}] [expr {$xl + 0.23}] [expr {$yb + 0.145}]
    m1stub $row $nb $xl [expr {$yb - 0.95}] [expr {$x + 1.1}]
    return [expr {$xl + 1.5}]
}
set YR [expr {$Y + 3.0 + 27.0/2}]
set x 3.0
set x [resarr 3 ota_rlp 8 24 $x $YR iop vblp]
set x [resarr 3 ota_rln 8 24 $x $YR ion vbln]
set x [resarr 3 ota_rbn 10 21.5 $x $YR vref vss]
set x [resarr 3 ota_rbp 8 27 $x $YR vdd prc]
set Y [channel 3 [expr {$YR + 27.0/2 + 1.0}]]

# ---- rows C1 (4) and C2 (5): cap_cmim, top plate first as in the schematic ----
# bottom plate: Metal5 tab north from its plate; top plate: TopMetal1 tab north to a TopVia1
# on a Metal5 island, which continues north as the stub
proc capcell {row name w l x ybot nt nb} {
    mkdev $name sg13g2::cap_cmim_draw sg13g2::cap_cmim_defaults [dict create w $w l $l doports 0]
    set xc [r2 [expr {$x + $w/2.0 + 0.6}]]
    set yc [r2 [expr {$ybot + $l/2.0 + 0.6}]]
    place $name $xc $yc
    set yn [expr {$yc + $l/2.0 + 0.6}]
    set xbt [expr {$xc - $w/2.0 + 0.5}]
    rect metal5 [expr {$xbt - 0.5}] [expr {$yn - 0.5}] [expr {$xbt + 0.5}] [expr {$yn + 0.5}]
    stub $row $nb $xbt $yn metal5
    set xtp [expr {$xc + $w/2.0 - 1.4}]   ;# tab inside the top plate's TopMetal1
    set yi [expr {$yn + 2.5}]
    rect metal6 [expr {$xtp - 1.0}] [expr {$yc + $l/2.0 - 1.2}] [expr {$xtp + 1.0}] [expr {$yi + 1.0}]
    rect metal5 [expr {$xtp - 1.0}] [expr {$yi - 1.0}] [expr {$xtp + 1.0}] [expr {$yi + 1.0}]
    cut via5 $xtp $yi 0.33
    stub $row $nt $xtp [expr {$yi + 1.0}] metal5
    return [expr {$x + $w + 1.2 + 3.0}]
}
set yb [expr {$Y + 2.0}]
set x 3.0
set x [capcell 4 ota_ccdp 36.5 36.5 $x $yb iop vdd]
set x [capcell 4 ota_ccdn 36.5 36.5 $x $yb ion vss]
set x [capcell 4 ota_cclp 25.8 25.8 $x $yb vblp vdd]
set x [capcell 4 ota_ccln 25.8 25.8 $x $yb vbln vss]
set Y [channel 4 [expr {$yb + 36.5 + 1.2 + 4.0}]]
set yb [expr {$Y + 2.0}]
set x 3.0
set x [capcell 5 ota_cccp 18.26 18.26 $x $yb vctl vsp]
set x [capcell 5 ota_cccn 18.26 18.26 $x $yb vctl vsn]
set x [capcell 5 ota_ccrp 12.9 12.9 $x $yb crpa crpb]
set x [capcell 5 ota_ccrn 12.9 12.9 $x $yb crna crnb]
set x [capcell 5 ota_cckp 6.22 6.22 $x $yb leg vblp]
set x [capcell 5 ota_cckn 5.03 5.03 $x $yb leg_b vbln]
set Y [channel 5 [expr {$yb + 18.26 + 1.2 + 4.0}]]   ;# the row's tallest: Cc

# ---------------- tracks and trunks ----------------
set PORTS {vip vin vop von vsp vsn vcm ion iop ph1 ph1_b ph2 ph2_b leg leg_b vdd vss}
# per (row, net): the track's east and west ends over its stubs
foreach s $STUBS {
    lassign $s r n x y lay
    if {![info exists XMAX($r,$n)] || $x > $XMAX($r,$n)} { set XMAX($r,$n) $x }
    if {![info exists XMIN($r,$n)] || $x < $XMIN($r,$n)} { set XMIN($r,$n) $x }
    if {![info exists ROWS($n)]} { set ROWS($n) {} }
    if {[lsearch $ROWS($n) $r] < 0} { lappend ROWS($n) $r }
}
set TRUNKS {}
foreach n [lsort [array names ROWS]] {
    if {[llength $ROWS($n)] > 1 || [lsearch $PORTS $n] >= 0} { lappend TRUNKS $n }
}
set YTOP $Y
set i 0
foreach n $TRUNKS {
    set xt [expr {-1.5 - $i*1.0}]
    set TX($n) $xt
    set ylo 1e9; set yhi -1e9
    foreach r $ROWS($n) {
        set yt $TRACKY($r,$n)
        set ylo [expr {min($ylo, $yt)}]; set yhi [expr {max($yhi, $yt)}]
        cut via4 $xt $yt 0.15
    }
    if {[lsearch $PORTS $n] >= 0} {
        # a port's trunk runs to the south edge, where its pin is
        set ylo [expr {$YN - 8.5}]
        rect metal5 [expr {$xt - 0.25}] [expr {$ylo - 0.5}] [expr {$xt + 0.25}] [expr {$yhi + 0.25}]
        pin $n metal5 [expr {$xt - 0.25}] [expr {$ylo - 0.5}] [expr {$xt + 0.25}] [expr {$ylo + 0.5}]
    } else {
        rect metal5 [expr {$xt - 0.25}] [expr {$ylo - 0.25}] [expr {$xt + 0.25}] [expr {$yhi + 0.25}]
    }
    incr i
}
foreach key [array names XMAX] {
    lassign [split $key ,] r n
    set yt $TRACKY($r,$n)
    set x1 $XMIN($r,$n)
    if {[info exists TX($n)]} { set x1 [expr {min($x1, $TX($n))}] }
    rect metal4 [expr {$x1 - 0.25}] [expr {$yt - 0.2}] [expr {$XMAX($r,$n) + 0.25}] [expr {$yt + 0.2}]
}

select top cell
puts "ota bbox (um): [box values]"
save ota
gds write ota.gds
quit -noprompt
