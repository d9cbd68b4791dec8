# Draws pa_core, then pa_cgbias, into build/layout/ (GDS and .mag); run by `make layout`.

# ---- SIZES: edit a number, run make layout ----
# pa_core: M1/M2 CS sg13_lv_nmos L 0.13, M3/M4 CG sg13_hv_nmos L 0.45 (instances of cg_ng fingers)
set cs_w     5.0     ;# CS finger width, um
set cs_ng    240     ;# CS fingers a side
set cs_unit  30      ;# CS fingers in one diffusion
set cg_w     3.0     ;# CG finger width, um
set cg_ng    32      ;# CG fingers in one instance (96 um)
set cg_n     78      ;# CG instances a side
set cols     4       ;# device columns a side, even: ABBA ABBA across the array
# pa_cgbias: one row of devices over the decap, a row of rppd bars above the tracks (section pa_cgbias)
# device: name kind finger-w fingers S D G; "-" closes a group (one well and its tap)
set cgb_dev {
    {MNI1 lv   4.0   2 VSS  BONB  BIAS_ON}
    {MNN2 lv   4.0   2 VSS  nn1   BIAS_ON}
    {MNN1 lv   4.0   2 nn1  FCN   FC}
    {MNI2 lv   4.0   1 VSS  FCE   FCN}
    {MNF  lv   2.0   1 VSS  nf2   FCE}
    {MNC  lv   4.0   8 VSS  nc1   BONB}
    -
    {MPI1 lvp  4.0   4 VDD  BONB  BIAS_ON}
    {MPN1 lvp  4.0   6 VDD  FCN   FC}
    {MPN2 lvp  4.0   6 VDD  FCN   BIAS_ON}
    {MPI2 lvp  2.0   1 VDD  FCE   FCN}
    -
    {MPS  hvp 10.0  80 VDD  ns1   BONB}
    {MPF  hvp 10.0 120 VDD  nf1   FCN}
    {MPB  hvp 10.0  20 VDD  nb1   BONB}
    {MPBF hvp 10.0 160 VDD  nbf1  FCN}
    -
    {MNBF lv   5.0  16 VSS  nbf2  FCE}
    {MNBC lv   4.0   8 VSS  nbc1  BONB}
    -
}
# resistor: name w l A B bars (a long one folded into bars in series, l each); "-" a gap for the VCG drop to the decap.
# The row ends above the last devices, so the VBB fast divider (1.3 mA) sits over MPBF and MNBF.
set cgb_res {
    {RS2  1.0  58.0  VCG  VSS  8}
    {RF2  1.0  55.8  VCG  nf2  2}
    {RC1 16.0  13.4  VCG  nc1  1}
    -
    {RF1 16.0   7.6  nf1  VCG  1}
    {RS1  4.0   8.5  ns1  VCG  1}
    {RB2  1.0  21.2  VBB  VSS  1}
    {RB1  1.0  25.5  nb1  VBB  1}
    {RBF1 4.0  6.42  nbf1 VBB  1}
    {RBF2 4.0  5.28  VBB  nbf2 1}
    {RBC  4.0  3.9   VBB  nbc1 1}
}
# metal4 tracks, bottom up, with their widths (um): wide where the dividers' and clamps' currents run
set cgb_nets {
    VSS 4  VDD 4  BIAS_ON 1  FC 1  BONB 1  FCN 1  FCE 1  nn1 1  ns1 1  nf1 3  nf2 1  nc1 3
    nb1 1  nbf1 3  nbf2 3  nbc1 3  VBB 3  VCG 3
}
set cgb_ports {VDD VSS VCG VBB BIAS_ON FC}  ;# the schematic's order
set cgb_cap {75.0 75.0 5 5 13}  ;# cap_cmim w, l, rows, columns; the first 13 from the top left on VCG (CD), the rest on VBB (CDB)

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
set errors 0

# ---- DRAWING PRIMITIVES ----
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc r {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $idx
}
proc newcell {name} {
    cellname create $name
    load $name
}
# via stack from metal lo to metal hi over one area (vias are drawn with their enclosure, as Magic's types are)
proc stack {lo hi x1 y1 x2 y2} {
    set via {- via1 via2 via3 via4}
    for {set m $lo} {$m < $hi} {incr m} {
        r m$m $x1 $y1 $x2 $y2
        r [lindex $via $m] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    r m$hi $x1 $y1 $x2 $y2
}

# ---- FINGER UNIT ----
# One diffusion of nf fingers (source, drain, source ... from the left), a contacted poly strap on the top (side t),
# the bottom (side b) or both, metal1 on every source and drain, metal2 straps for source (S) and
# drain (D). A dummy gets no straps: its metal1 joins gate, source, drain and the tap below (or above).
set kind(lv) {L 0.13 diff ndiff fet nfet dc ndc tap psd tapc psc}
set kind(hv) {L 0.45 diff hvndiff fet hvnfet dc hvndc tap hvpsd tapc hvpsc}
set kind(lvp) {L 0.13 diff pdiff fet pfet dc pdc tap nsd tapc nsc}
set kind(hvp) {L 0.45 diff hvpdiff fet hvpfet dc hvpdc tap hvnsd tapc hvnsc}
proc unit_len {k nf} { upvar #0 kind kind; array set p $kind($k); return [expr {($nf + 1) * 0.38 + $nf * $p(L)}] }
proc unit {k x y w nf sides dummy {tapgap 0.55}} {
    upvar #0 kind kind
    array set p $kind($k)
    set len [unit_len $k $nf]
    r $p(diff) $x $y [expr {$x + $len}] [expr {$y + $w}]
    set y1 $y; set y2 [expr {$y + $w}]
    if {[string match *b* $sides]} { set y1 [expr {$y - 0.65}] }
    if {[string match *t* $sides]} { set y2 [expr {$y + $w + 0.65}] }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + 0.38 + $i * (0.38 + $p(L))}]
        r poly $gx [expr {$y1 == $y ? $y - 0.18 : $y1}] [expr {$gx + $p(L)}] [expr {$y2 == $y + $w ? $y + $w + 0.18 : $y2}]
        r $p(fet) $gx $y [expr {$gx + $p(L)}] [expr {$y + $w}]
    }
    set gx1 [expr {$x + 0.38}]; set gx2 [expr {$x + $len - 0.38}]
    if {$gx2 - $gx1 < 0.30} { set gx1 [expr {($gx1 + $gx2) / 2.0 - 0.15}]; set gx2 [expr {$gx1 + 0.30}] }
    foreach s {b t} yy [list [expr {$y - 0.65}] [expr {$y + $w + 0.25}]] {
        if {![string match *$s* $sides]} continue
        r poly $gx1 $yy $gx2 [expr {$yy + 0.40}]
        r pc [expr {$gx1 + 0.07}] [expr {$yy + 0.12}] [expr {$gx2 - 0.07}] [expr {$yy + 0.28}]
        r m1 [expr {$x + 0.06}] [expr {$yy + 0.02}] [expr {$x + $len - 0.06}] [expr {$yy + 0.38}]
    }
    set h [expr {($w - 0.60) / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + 0.11 + $j * (0.38 + $p(L))}]
        r $p(dc) $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$y + $w - 0.07}]
        if {$dummy ne "0"} {
            set lo [expr {$dummy eq "up" ? $y + 0.02 : $y - $tapgap - 0.33}]
            set hi [expr {$dummy eq "up" ? $y + $w + $tapgap + 0.33 : $y + $w - 0.02}]
            if {[string match *b* $sides]} { set lo [expr {min($lo, $y - 0.63)}] }
            if {[string match *t* $sides]} { set hi [expr {max($hi, $y + $w + 0.63)}] }
            r m1 [expr {$cx - 0.05}] $lo [expr {$cx + 0.21}] $hi
            continue
        }
        r m1 [expr {$cx - 0.05}] [expr {$y + 0.02}] [expr {$cx + 0.21}] [expr {$y + $w - 0.02}]
        # even: source, on the lower strap unless the unit is turned (sides b)
        set lower [expr {($j % 2 == 0) != ($sides eq "b")}]
        set sy [expr {$lower ? $y + 0.10 : $y + $w - 0.10 - $h}]
        r via1 [expr {$cx - 0.02}] [expr {$sy + 0.05}] [expr {$cx + 0.18}] [expr {$sy + $h - 0.05}]
    }
    if {$dummy eq "0"} {
        r m2 $x [expr {$y + 0.10}] [expr {$x + $len}] [expr {$y + 0.10 + $h}]
        r m2 $x [expr {$y + $w - 0.10 - $h}] [expr {$x + $len}] [expr {$y + $w - 0.10}]
    }
}
# tap strip: diffusion 0.40 tall, one contact row, metal1 from xm1 to xm2
proc tapstrip {k x1 x2 y xm1 xm2} {
    upvar #0 kind kind
    array set p $kind($k)
    r $p(tap) $x1 $y $x2 [expr {$y + 0.40}]
    r $p(tapc) [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.28}]
    r m1 $xm1 [expr {$y + 0.07}] $xm2 [expr {$y + 0.33}]
}

# ---- COMMON-CENTROID PLAN ----
# Columns 0 and last are dummies; active columns 1..2*cols run A B B A ... (A = P side, B = N side).
# Units fill each column from the bottom; a column's extra slots at the top are dummies.
proc side_of {c ncol} { if {$c == 0 || $c == $ncol - 1} { return D }; return [expr {(($c - 1) % 4) in {0 3} ? "A" : "B"}] }
proc fill {n per ncol rows} {
    # per-column counts for one side: base in every column, the remainder to mirrored column pairs from outside in
    set base [expr {$n / $per}]; set extra [expr {$n % $per}]
    set cols {}
    for {set c 1} {$c < $ncol - 1} {incr c} { if {[side_of $c $ncol] eq "A"} { lappend cols $c } }
    set order {}
    for {set i 0} {$i < [llength $cols] / 2} {incr i} { lappend order [lindex $cols $i] [lindex $cols end-$i] }
    foreach c $cols { set cnt($c) $base }
    foreach c [lrange $order 0 [expr {$extra - 1}]] { incr cnt($c) }
    # each B column beside an A column gets its count (A B B A: 1-2, 4-3)
    foreach c $cols { set cnt([expr {($c - 1) % 4 == 0 ? $c + 1 : $c - 1}]) $cnt($c) }
    for {set c 0} {$c < $ncol} {incr c} {
        if {![info exists cnt($c)]} { set cnt($c) 0 }
        if {$cnt($c) > $rows} { error "column $c needs $cnt($c) slots of $rows" }
    }
    return [array get cnt]
}
proc centroid {name slots} {
    # slots: list of {side x y}; prints A against B centroid offset
    foreach s {A B} { set n($s) 0; set sx($s) 0.0; set sy($s) 0.0 }
    foreach t $slots {
        lassign $t s x y
        if {$s eq "D"} continue
        incr n($s); set sx($s) [expr {$sx($s) + $x}]; set sy($s) [expr {$sy($s) + $y}]
    }
    puts [format "CENTROID %s: A %d units, B %d units, offset dx %.3f um dy %.3f um" $name $n(A) $n(B) \
        [expr {$sx(A) / $n(A) - $sx(B) / $n(B)}] [expr {$sy(A) / $n(A) - $sy(B) / $n(B)}]]
}

# ---- pa_core ----
proc pa_core {} {
    foreach v {cs_w cs_ng cs_unit cg_w cg_ng cg_n cols} { upvar #0 $v $v }
    if {$cols % 2} { error "cols must be even (ABBA)" }
    if {$cs_ng % $cs_unit} { error "cs_ng ($cs_ng) is no multiple of cs_unit ($cs_unit)" }
    newcell pa_core
    set ncol [expr {2 * $cols + 2}]
    set lcg [unit_len hv $cg_ng]; set lcs [unit_len lv $cs_unit]
    set pitch [g [expr {max($lcg, $lcs) + 1.56}]]
    set mid [g [expr {$pitch / 2.0}]]
    if {$mid - 0.75 < 3.0} { error "column too narrow" }
    # column-relative x: left part (drain above, VSS below), gate gap, right part (SP/SN)
    set xl1 1.0; set xl2 [expr {$mid - 0.75}]; set xg1 [expr {$mid - 0.25}]; set xg2 [expr {$mid + 0.35}]
    set xr1 [expr {$mid + 0.85}]; set xr2 [expr {$pitch - 1.0}]
    set xL 0.0; set xR [expr {$ncol * $pitch}]
    # rows
    set cs_units [expr {$cs_ng / $cs_unit}]
    set rcs [expr {($cs_units + $cols - 1) / $cols}]
    set rcg [expr {($cg_n + $cols - 1) / $cols}]
    set rcg [expr {$rcg + $rcg % 2}]
    array set ncs [fill $cs_units $cols $ncol $rcs]
    array set ncg [fill $cg_n $cols $ncol $rcg]

    # y plan, bottom up: GN bus, GP bus (TopMetal1), VSS band, CS rows, SP and SN lines, ring, CG row pairs, ring, DP and DN buses (TopMetal2)
    set ygn 0.0; set ygp 6.64; set yvss 13.5
    set ycs [expr {$yvss + 12.6}]
    set cspitch [expr {$cs_w + 2.30}]
    set ycs_top [expr {$ycs + $rcs * $cspitch}]
    set ysp [expr {$ycs_top + 0.9}]; set ysn [expr {$ysp + 3.0}]
    set yring1 [expr {$ysn + 2.5 + 2.0}]
    set ycg [expr {$yring1 + 2.2 + 1.5}]
    set cgpair [expr {2 * $cg_w + 3.05}]
    set ycg_top [expr {$ycg + ($rcg / 2) * $cgpair}]
    set yring2 [expr {$ycg_top + 0.40 + 1.5}]
    set ydp [expr {$yring2 + 2.2 + 4.0}]; set ydn [expr {$ydp + 20.0 + 6.0}]

    # VSS band (metal1 to metal4) and the CS tap strips, joined at both edges
    stack 1 4 [expr {$xL - 3.2}] $yvss [expr {$xR + 3.2}] [expr {$yvss + 12.0}]
    for {set i 0} {$i <= $rcs} {incr i} {
        tapstrip lv [expr {$xL + 0.3}] [expr {$xR - 0.3}] [expr {$ycs + $i * $cspitch}] [expr {$xL - 3.2}] [expr {$xR + 3.2}]
    }
    r m1 [expr {$xL - 3.2}] $yvss [expr {$xL - 1.7}] [expr {$ycs_top + 0.40}]
    r m1 [expr {$xR + 1.7}] $yvss [expr {$xR + 3.2}] [expr {$ycs_top + 0.40}]
    # TopMetal1 and TopMetal2 over the band: metal5 between the gate columns, via4 to via6 across
    set xb [expr {$xL - 3.2}]
    for {set c 0} {$c <= $ncol} {incr c} {
        set xe [expr {$c < $ncol ? $xL + $c * $pitch + $mid - 2.1 : $xR + 3.2}]
        if {$c > 0 && $c < $ncol - 1 || $c == $ncol} {
            r m5 $xb $yvss $xe [expr {$yvss + 12.0}]
            r via4 [expr {$xb + 0.05}] [expr {$yvss + 0.05}] [expr {$xe - 0.05}] [expr {$yvss + 11.95}]
            r via5 [expr {$xb + 0.37}] [expr {$yvss + 0.37}] [expr {$xe - 0.37}] [expr {$yvss + 11.63}]
            set xb [expr {$xe + 4.2}]
        }
    }
    r m6 [expr {$xL - 3.2}] $yvss [expr {$xR + 3.2}] [expr {$yvss + 12.0}]
    r via6 [expr {$xL - 2.7}] [expr {$yvss + 0.5}] [expr {$xR + 2.7}] [expr {$yvss + 11.5}]
    # TopMetal2 over the gate buses too (16 fF on each)
    r m7 [expr {$xL - 3.2}] $ygn [expr {$xR + 3.2}] [expr {$yvss + 12.0}]

    # SP and SN lines (metal5) join the columns of a side
    r m5 $xL $ysp $xR [expr {$ysp + 2.5}]
    r m5 $xL $ysn $xR [expr {$ysn + 2.5}]

    # GP and GN buses
    r m6 $xL $ygn $xR [expr {$ygn + 5.0}]
    r m6 $xL $ygp $xR [expr {$ygp + 5.0}]

    set slots_cs {}; set slots_cg {}
    for {set c 0} {$c < $ncol} {incr c} {
        set xs [expr {$xL + $c * $pitch}]
        set side [side_of $c $ncol]
        # CS rows: gate straps on both sides, VSS on the lower metal2 strap, SP/SN on the upper
        set ux [expr {$xs + $mid - $lcs / 2.0}]
        for {set i 0} {$i < $rcs} {incr i} {
            set y [expr {$ycs + $i * $cspitch + 1.35}]
            set dummy [expr {$i >= $ncs($c) ? "down" : 0}]
            unit lv $ux $y $cs_w $cs_unit bt $dummy 0.95
            lappend slots_cs [list [expr {$dummy eq "0" ? $side : "D"}] [expr {$ux + $lcs / 2.0}] [expr {$y + $cs_w / 2.0}]]
            if {$dummy ne "0"} continue
            set h [expr {($cs_w - 0.60) / 2.0}]
            # VSS and SP/SN: each strap under a metal3 pad as wide as the column, via2 along the whole strap;
            # VSS pad to the left metal4 column, SP/SN pad to the right one
            set sy1 [expr {$y + 0.10}]; set sy2 [expr {$sy1 + $h - 0.10}]
            set dy2 [expr {$y + $cs_w - 0.10}]; set dy1 [expr {$dy2 - $h + 0.10}]
            foreach {a b x1 x2} [list $sy1 $sy2 $xl1 $xl2  $dy1 $dy2 $xr1 $xr2] {
                r m3 [expr {$xs + $xl1}] $a [expr {$xs + $xr2}] $b
                r via2 [expr {$ux + 0.05}] [expr {$a + 0.05}] [expr {$ux + $lcs - 0.05}] [expr {$b - 0.05}]
                r via3 [expr {$xs + $x1 + 0.05}] [expr {$a + 0.05}] [expr {$xs + $x2 - 0.05}] [expr {$b - 0.05}]
            }
            # gate straps up to the metal5 gate line: metal2 over each strap's metal1 with via1 along it, a 1 um
            # square pad (2 x 2 cuts of via2 to via4) at the middle; the pads of facing straps merge
            foreach gy [list [expr {$y - 0.63}] [expr {$y + $cs_w + 0.27}]] pb [list -0.62 0.0] pt [list 0.0 0.62] {
                r m2 [expr {$ux + 0.06}] $gy [expr {$ux + $lcs - 0.06}] [expr {$gy + 0.36}]
                r via1 [expr {$ux + 0.20}] [expr {$gy + 0.08}] [expr {$ux + $lcs - 0.20}] [expr {$gy + 0.28}]
                set p1 [expr {$gy + $pb}]; set p2 [expr {$gy + 0.36 + $pt}]
                stack 2 4 [expr {$xs + $xg1 - 0.20}] $p1 [expr {$xs + $xg2 + 0.20}] $p2
                r via4 [expr {$xs + $xg1 - 0.15}] [expr {$p1 + 0.05}] [expr {$xs + $xg2 + 0.15}] [expr {min($p2, $ycs_top - 0.1) - 0.05}]
            }
        }
        if {$side ne "D"} {
            # columns: VSS metal4 (left), SP/SN metal4 (right, on up through the CG rows with metal3), gate metal5
            r m4 [expr {$xs + $xl1}] [expr {$yvss + 1.0}] [expr {$xs + $xl2}] [expr {$ycs_top - 1.0}]
            set ytop_sp [expr {$ycg_top - 0.3}]
            r m3 [expr {$xs + $xr1}] [expr {$ycs_top + 0.5}] [expr {$xs + $xr2}] $ytop_sp
            r m4 [expr {$xs + $xr1}] [expr {$ycs + 1.0}] [expr {$xs + $xr2}] $ytop_sp
            set ybus [expr {$side eq "A" ? $ygp : $ygn}]
            r m5 [expr {$xs + $mid - 1.5}] $ybus [expr {$xs + $mid + 1.5}] [expr {$ycs_top - 0.1}]
            # metal5 beside the gate column over the VSS and cascode metal4 columns, and over the cascode
            # column through the CG rows (above the SN line): via4 along each
            foreach {a1 b1 a2 b2} [list $xl1 [expr {$yvss + 1.0}] [expr {$mid - 2.1}] [expr {$ycs_top - 1.0}] \
                                       [expr {$mid + 2.1}] [expr {$ycs + 1.0}] $xr2 [expr {$ycs_top - 0.1}] \
                                       $xr1 [expr {$ysn + 3.15}] $xr2 $ytop_sp] {
                r m5 [expr {$xs + $a1}] $b1 [expr {$xs + $a2}] $b2
                r via4 [expr {$xs + $a1 + 0.05}] [expr {$b1 + 0.05}] [expr {$xs + $a2 - 0.05}] [expr {$b2 - 0.05}]
            }
            # this column's SP/SN to the side's metal5 line
            set yl [expr {$side eq "A" ? $ysp : $ysn}]
            r via4 [expr {$xs + $xr1 + 0.05}] [expr {$yl + 0.05}] [expr {$xs + $xr2 - 0.05}] [expr {$yl + 2.45}]
            # TopMetal1 over the VSS column (from the band) and over the cascode column (CS rows to the top CG
            # row), TopVia1 along each metal5 under it
            r m6 [expr {$xs + 0.8}] $yvss [expr {$xs + $mid - 0.5}] [expr {$ycs_top - 1.0}]
            r via5 [expr {$xs + $xl1 + 0.15}] [expr {$yvss + 12.0}] [expr {$xs + $mid - 2.15}] [expr {$ycs_top - 1.37}]
            r m6 [expr {$xs + $xr1 + 0.3}] [expr {$ycs + 1.1}] [expr {$xs + $xr2}] $ytop_sp
            foreach {a1 b1 a2 b2} [list [expr {$mid + 2.15}] [expr {$ycs + 1.45}] [expr {$xr2 - 0.37}] [expr {$ycs_top - 0.15}] \
                                       [expr {$xr1 + 0.62}] [expr {$yl + 0.05}] [expr {$xr2 - 0.37}] [expr {$yl + 2.45}] \
                                       [expr {$xr1 + 0.62}] [expr {$ysn + 3.2}] [expr {$xr2 - 0.37}] [expr {$ytop_sp - 0.37}]] {
                r via5 [expr {$xs + $a1}] $b1 [expr {$xs + $a2}] $b2
            }
            r via5 [expr {$xs + $mid - 1.4}] [expr {$ybus + 0.5}] [expr {$xs + $mid + 1.4}] [expr {$ybus + 4.5}]
        }
        # CG row pairs: row a gate strap on top, row b (turned) on the bottom; taps below a and above b
        set ux [expr {$xs + $mid - $lcg / 2.0}]
        for {set k 0} {$k < $rcg} {incr k} {
            set yp [expr {$ycg + ($k / 2) * $cgpair}]
            if {$k % 2 == 0} {
                set y [expr {$yp + 0.95}]; set sides t; set dmode down
            } else {
                set y [expr {$yp + 0.95 + $cg_w + 1.55}]; set sides b; set dmode up
            }
            set dummy [expr {$k >= $ncg($c) ? $dmode : 0}]
            unit hv $ux $y $cg_w $cg_ng $sides $dummy
            lappend slots_cg [list [expr {$dummy eq "0" ? $side : "D"}] [expr {$ux + $lcg / 2.0}] [expr {$y + $cg_w / 2.0}]]
            if {$dummy ne "0"} continue
            set h [expr {($cg_w - 0.60) / 2.0}]
            set lo1 [expr {$y + 0.10}]; set hi1 [expr {$y + $cg_w - 0.10 - $h}]
            if {$sides eq "t"} { set sy1 $lo1; set dy1 $hi1 } else { set sy1 $hi1; set dy1 $lo1 }
            # gate strap to the VCG metal2 line of the pair
            set gy [expr {$sides eq "t" ? $y + $cg_w + 0.27 : $y - 0.63}]
            r via1 [expr {$ux + 0.5}] [expr {$gy + 0.08}] [expr {$ux + $lcg - 0.5}] [expr {$gy + 0.28}]
            # drain: metal2 strap, stacked to metal5, TopVia1 to the TopMetal1 column
            stack 3 5 [expr {$xs + $xl1}] $dy1 [expr {$xs + $xl2}] [expr {$dy1 + $h}]
            r via2 [expr {$xs + $xl1 + 0.05}] [expr {$dy1 + 0.05}] [expr {$xs + $xl2 - 0.05}] [expr {$dy1 + $h - 0.05}]
            set vc [expr {$dy1 + $h / 2.0}]
            r via5 [expr {$xs + $xl1 + 0.4}] [expr {$vc - 0.31}] [expr {$xs + $xl2 - 0.6}] [expr {$vc + 0.31}]
            # source: metal2 strap to the SP/SN column
            r via2 [expr {$xs + $xr1 + 0.05}] [expr {$sy1 + 0.05}] [expr {$xs + $xr2 - 0.05}] [expr {$sy1 + $h - 0.05}]
            r via3 [expr {$xs + $xr1 + 0.05}] [expr {$sy1 + 0.05}] [expr {$xs + $xr2 - 0.05}] [expr {$sy1 + $h - 0.05}]
        }
        if {$side ne "D"} {
            # TopMetal1 drain column up to its TopMetal2 bus
            set yb [expr {$side eq "A" ? $ydp : $ydn}]
            r m6 [expr {$xs + 0.8}] [expr {$ycg + 0.5}] [expr {$xs + $mid - 0.5}] [expr {$yb + 20.0}]
            r via6 [expr {$xs + 1.3}] [expr {$yb + 1.0}] [expr {$xs + $mid - 1.0}] [expr {$yb + 19.0}]
        }
    }
    centroid CS $slots_cs
    centroid CG $slots_cg

    # CG taps (VBB) with metal2 over their metal1 (via1 along), VCG metal2 lines over each pair's gate straps,
    # edge lines; VCG and VBB are fed from both edges: in each dummy column a VCG strap (metal3 and metal4 over the
    # edge line and the ends of the gate lines) and a VBB strap (metal5, a stack down to every tap strip), joined
    # above the ring by a VCG line (metal3 and metal4) and a VBB line (metal5) to the ports at the left
    set yexit [expr {$yring2 + 2.2 + 2.0}]
    set yt1 [expr {$yexit - 1.0}]; set yt2 [expr {$ydp + 2.0}]
    set sg {}; set sb {}
    foreach {e sgn} [list $xL 1 $xR -1] {
        lappend sg [expr {min($e - $sgn * 1.2, $e + $sgn * 13.0)}] [expr {max($e - $sgn * 1.2, $e + $sgn * 13.0)}]
        lappend sb [expr {min($e + $sgn * 13.5, $e + $sgn * 27.5)}] [expr {max($e + $sgn * 13.5, $e + $sgn * 27.5)}]
    }
    for {set p 0} {$p <= $rcg / 2} {incr p} {
        set yt [expr {$ycg + $p * $cgpair}]
        tapstrip hv [expr {$xL + 0.3}] [expr {$xR - 0.3}] $yt [expr {$xL - 3.2}] [expr {$xR + 3.2}]
        r m1 [expr {$xL + 0.55}] [expr {$yt + 0.02}] [expr {$xR - 0.55}] [expr {$yt + 0.38}]
        r m2 [expr {$xL + 0.55}] [expr {$yt + 0.02}] [expr {$xR - 0.55}] [expr {$yt + 0.38}]
        r via1 [expr {$xL + 0.65}] [expr {$yt + 0.10}] [expr {$xR - 0.65}] [expr {$yt + 0.30}]
        foreach {b1 b2} $sb {
            stack 2 5 $b1 [expr {$yt + 0.02}] $b2 [expr {$yt + 0.38}]
        }
        if {$p < $rcg / 2} {
            set gz [expr {$ycg + $p * $cgpair + 0.95 + $cg_w}]
            r m2 [expr {$xL - 1.2}] [expr {$gz + 0.27}] [expr {$xR + 1.2}] [expr {$gz + 1.28}]
            foreach {g1 g2} $sg { r via2 [expr {$g1 + 0.05}] [expr {$gz + 0.32}] [expr {$g2 - 0.05}] [expr {$gz + 1.23}] }
        }
    }
    set ye1 [expr {$ycg}]; set ye2 [expr {$ycg_top + 0.40}]
    foreach {vb1 vb2 vg1 vg2} [list [expr {$xL - 3.2}] [expr {$xL - 1.7}] [expr {$xL - 1.2}] [expr {$xL + 0.3}] \
                                  [expr {$xR + 1.7}] [expr {$xR + 3.2}] [expr {$xR - 0.3}] [expr {$xR + 1.2}]] {
        r m1 $vb1 $ye1 $vb2 $ye2
        r m2 $vb1 $ye1 $vb2 $yt2
        r via1 [expr {$vb1 + 0.05}] [expr {$ye1 + 0.10}] [expr {$vb2 - 0.05}] [expr {$ye2 - 0.10}]
        r m2 $vg1 [expr {$ycg + 0.95 + $cg_w}] $vg2 $yexit
        r via2 [expr {$vg1 + 0.05}] [expr {$ycg + 1.0 + $cg_w}] [expr {$vg2 - 0.05}] [expr {$yexit - 0.05}]
        # the edge line up to the VBB line above the ring
        stack 2 5 $vb1 $yt1 $vb2 $yt2
    }
    foreach {g1 g2} $sg {
        r m3 $g1 [expr {$ycg + 0.95 + $cg_w}] $g2 $yt2
        r m4 $g1 [expr {$ycg + 0.95 + $cg_w}] $g2 $yt2
        r via3 [expr {$g1 + 0.05}] [expr {$ycg + 1.0 + $cg_w}] [expr {$g2 - 0.05}] [expr {$yt2 - 0.05}]
    }
    foreach {b1 b2} $sb { r m5 $b1 $ycg $b2 $yt2 }
    stack 3 4 [expr {$xL - 1.2}] $yt1 [expr {$xR + 1.2}] $yt2
    r m5 [expr {$xL - 3.2}] $yt1 [expr {$xR + 3.2}] $yt2

    # isolated p-well: deep n-well, n-well ring with its tap to VDD
    set rx1 [expr {$xL - 6.2}]; set rx2 [expr {$xR + 6.2}]
    r dnwell [expr {$rx1 + 1.2}] [expr {$yring1 + 1.2}] [expr {$rx2 - 1.2}] [expr {$yring2 + 1.0}]
    foreach {a1 b1 a2 b2} [list $rx1 $yring1 $rx2 [expr {$yring1 + 2.2}]  $rx1 $yring2 $rx2 [expr {$yring2 + 2.2}] \
                               $rx1 $yring1 [expr {$rx1 + 2.2}] [expr {$yring2 + 2.2}] \
                               [expr {$rx2 - 2.2}] $yring1 $rx2 [expr {$yring2 + 2.2}]] {
        r nwell $a1 $b1 $a2 $b2
    }
    set t1 [expr {$rx1 + 0.8}]; set t2 [expr {$rx2 - 0.8}]; set u1 [expr {$yring1 + 0.8}]; set u2 [expr {$yring2 + 1.4}]
    foreach {a1 b1 a2 b2} [list $t1 $u1 $t2 [expr {$u1 + 0.6}]  $t1 [expr {$u2 - 0.6}] $t2 $u2 \
                               $t1 $u1 [expr {$t1 + 0.6}] $u2  [expr {$t2 - 0.6}] $u1 $t2 $u2] {
        r hvnsd $a1 $b1 $a2 $b2
        r m1 [expr {$a1 - 0.05}] [expr {$b1 - 0.05}] [expr {$a2 + 0.05}] [expr {$b2 + 0.05}]
    }
    foreach {a1 b1 a2 b2} [list [expr {$t1 + 0.12}] [expr {$u1 + 0.12}] [expr {$t2 - 0.12}] [expr {$u1 + 0.48}] \
                               [expr {$t1 + 0.12}] [expr {$u2 - 0.48}] [expr {$t2 - 0.12}] [expr {$u2 - 0.12}] \
                               [expr {$t1 + 0.12}] [expr {$u1 + 0.80}] [expr {$t1 + 0.48}] [expr {$u2 - 0.80}] \
                               [expr {$t2 - 0.48}] [expr {$u1 + 0.80}] [expr {$t2 - 0.12}] [expr {$u2 - 0.80}]] {
        r hvnsc $a1 $b1 $a2 $b2
    }

    # DP and DN buses
    r m7 $xL $ydp $xR [expr {$ydp + 20.0}]
    r m7 $xL $ydn $xR [expr {$ydn + 20.0}]

    # ports, in the schematic's order
    # the buses' labels at their middles, where the level above feeds them
    set xm [expr {($xL + $xR) / 2.0}]
    pin VDD  m1 $t1 $u1 [expr {$t1 + 0.6}] [expr {$u1 + 0.6}] 1
    pin VSS  m4 [expr {$xm - 2.0}] $yvss [expr {$xm + 2.0}] [expr {$yvss + 12.0}] 2
    pin GP   m6 [expr {$xm - 2.5}] $ygp [expr {$xm + 2.5}] [expr {$ygp + 5.0}] 3
    pin GN   m6 [expr {$xm - 2.5}] $ygn [expr {$xm + 2.5}] [expr {$ygn + 5.0}] 4
    pin DP   m7 [expr {$xm - 2.5}] $ydp [expr {$xm + 2.5}] [expr {$ydp + 20.0}] 5
    pin DN   m7 [expr {$xm - 2.5}] $ydn [expr {$xm + 2.5}] [expr {$ydn + 20.0}] 6
    pin VCG  m2 [expr {$xL - 1.2}] [expr {$yexit - 1.0}] [expr {$xL + 0.3}] $yexit 7
    pin VBB  m2 [expr {$xL - 3.2}] [expr {$yexit - 1.0}] [expr {$xL - 1.7}] $yexit 8
    puts [format "SIZE pa_core: %.1f x %.1f um, CS %d x %d fingers of %.2f um a side, CG %d x %d fingers of %.2f um a side" \
        [expr {$rx2 - $rx1}] [expr {$ydn + 20.0}] $cs_units $cs_unit $cs_w $cg_n $cg_ng $cg_w]
}

# ---- pa_cgbias ----
# Row 1, over the decap: the devices, in groups of one well. Each terminal rises on a metal3 stub to its net's metal4
# track above the row. Row 2, above the tracks: the rppd bars; each head falls on a metal5 stub to its track.
# Decap: VCG units' top plates join a TopMetal2 spine on the left and a drop beside RF1, VBB units' a spine on the right.

# metal3 stub from a terminal (metal1 or metal2 at ylo..yhi) up to its net's track
proc stub {net x1 x2 ylo yhi from} {
    upvar #0 trk trk tw tw span span
    set yt $trk($net)
    if {$from eq "m1"} {
        r via1 [expr {$x1 + 0.05}] [expr {$ylo + 0.08}] [expr {$x2 - 0.05}] [expr {$yhi - 0.08}]
        r m2 $x1 $ylo $x2 $yhi
    }
    r via2 [expr {$x1 + 0.05}] [expr {$ylo + 0.05}] [expr {$x2 - 0.05}] [expr {$yhi - 0.05}]
    r m3 $x1 $ylo $x2 [expr {$yt + $tw($net)}]
    r via3 [expr {$x1 + 0.05}] [expr {$yt + 0.05}] [expr {$x2 - 0.05}] [expr {$yt + $tw($net) - 0.05}]
    lappend span($net) $x1 $x2
}
# metal5 stub from a metal1 terminal above the tracks down to its net's track
proc stubdown {net x1 x2 ylo yhi} {
    upvar #0 trk trk tw tw span span
    set yt $trk($net)
    stack 1 5 $x1 $ylo $x2 $yhi
    r m5 $x1 $yt $x2 $yhi
    r via4 [expr {$x1 + 0.05}] [expr {$yt + 0.05}] [expr {$x2 - 0.05}] [expr {$yt + $tw($net) - 0.05}]
    lappend span($net) $x1 $x2
}
# a device of row 1 at x, diffusion from y; returns its right end. A long one gets a source and drain stub every 40 um.
proc cgb_device {d x y} {
    lassign $d name k w nf S D G
    upvar #0 kind kind
    set len [unit_len $k $nf]
    set ws [expr {$len > 20 ? 3.0 : max(0.4, min(3.0, ($len - 0.6) / 2.0))}]
    unit $k $x $y $w $nf t 0
    set h [expr {($w - 0.60) / 2.0}]
    set n [expr {int(ceil($len / 40.0))}]
    set step [expr {($len - $ws) / (2 * $n - 1)}]
    for {set i 0} {$i < 2 * $n} {incr i} {
        set sx [expr {$x + $i * $step}]
        if {$i % 2} {
            stub $D $sx [expr {$sx + $ws}] [expr {$y + $w - 0.10 - $h}] [expr {$y + $w - 0.10}] m2
            continue
        }
        # a one-finger source strap is too short for a via2: a metal2 pad to its left
        if {$len < 1.4} { set sx [expr {$x - 1.0}]; r m2 $sx [expr {$y + 0.10}] $x [expr {$y + 0.10 + $h}] }
        stub $S $sx [expr {$sx + $ws}] [expr {$y + 0.10}] [expr {$y + 0.10 + $h}] m2
    }
    # gate: strap metal1 carried past the right end to the stub
    set gy [expr {$y + $w + 0.27}]
    r m1 [expr {$x + 0.06}] $gy [expr {$x + $len + 1.0}] [expr {$gy + 0.36}]
    stub $G [expr {$x + $len + 0.5}] [expr {$x + $len + 0.9}] [expr {$gy - 0.02}] [expr {$gy + 0.38}] m1
    return [expr {$x + $len + 1.0}]
}
# rppd of row 2 from x, its first bar at y: bars of l stacked at 1.2 um gaps, joined end to end on metal1 in series;
# contacted poly heads, metal1 tabs out to the stubs (the far terminal of an even count one stub further out)
proc cgb_res {rr x y} {
    lassign $rr name w l A B nb
    set ws [expr {$w >= 4 ? 3.0 : 0.4}]
    set hy [expr {min($w, 4.0)}]
    set pitch [expr {$w + 1.2}]
    for {set i 0} {$i < $nb} {incr i} {
        set yb [expr {$y + $i * $pitch}]
        r pres $x $yb [expr {$x + $l}] [expr {$yb + $w}]
        foreach e {0 1} {
            set ex [expr {$e ? $x + $l : $x}]; set s [expr {$e ? 1 : -1}]
            set a [expr {$ex + $s * 0.43}]
            r poly [expr {min($ex, $a)}] $yb [expr {max($ex, $a)}] [expr {$yb + $w}]
            set c1 [expr {$ex + $s * 0.20}]; set c2 [expr {$ex + $s * 0.36}]
            r pc [expr {min($c1, $c2)}] [expr {$yb + 0.07}] [expr {max($c1, $c2)}] [expr {$yb + $w - 0.07}]
            set h1 [expr {$ex + $s * 0.15}]; set h2 [expr {$ex + $s * 0.41}]
            r m1 [expr {min($h1, $h2)}] [expr {$yb + 0.02}] [expr {max($h1, $h2)}] [expr {$yb + $w - 0.02}]
            # this end: A (first bar, left), B (last bar, its free end), or a link to the next bar
            if {$i == 0 && !$e} {
                set net $A; set out 0.91
            } elseif {$i == $nb - 1 && $e == ($nb % 2)} {
                set net $B; set out [expr {$nb % 2 ? 0.91 : 0.91 + $ws + 1.0}]
            } else {
                if {$e == $i % 2 || $i == $nb - 1} continue
                set m [expr {$ex + $s * 0.91}]
                r m1 [expr {min($h1, $m)}] [expr {$yb + 0.02}] [expr {max($h1, $m)}] [expr {$yb + $pitch + $w - 0.02}]
                continue
            }
            set t1 [expr {$ex + $s * $out}]; set t2 [expr {$ex + $s * ($out + $ws)}]
            r m1 [expr {min($h1, $t2)}] [expr {$yb + 0.02}] [expr {max($h1, $t2)}] [expr {$yb + $hy - 0.02}]
            stubdown $net [expr {min($t1, $t2)}] [expr {max($t1, $t2)}] [expr {$yb + 0.02}] [expr {$yb + $hy - 0.02}]
        }
    }
    return [expr {$x + $l + 0.91 + $ws}]
}
# TopMetal2 spine from the decap up to a net's track (at yt, w wide): TopVia2, TopMetal1, TopVia1, metal5, via4
proc spine {x1 x2 ybot yt w} {
    r m7 $x1 $ybot $x2 [expr {$yt + 4.0}]
    r via6 [expr {$x1 + 0.5}] [expr {$yt - 16.0}] [expr {$x2 - 0.5}] [expr {$yt + 3.5}]
    r m6 $x1 [expr {$yt - 16.5}] $x2 [expr {$yt + 4.0}]
    r via5 [expr {$x1 + 0.6}] [expr {$yt - 0.4}] [expr {$x2 - 0.6}] [expr {$yt + $w + 0.4}]
    r m5 [expr {$x1 + 0.5}] [expr {$yt - 0.5}] [expr {$x2 - 0.5}] [expr {$yt + $w + 0.5}]
    r via4 [expr {$x1 + 0.55}] [expr {$yt + 0.05}] [expr {$x2 - 0.55}] [expr {$yt + $w - 0.05}]
}

proc pa_cgbias {} {
    foreach v {cgb_dev cgb_res cgb_nets cgb_ports cgb_cap trk tw span} { upvar #0 $v $v }
    newcell pa_cgbias
    array unset span
    lassign $cgb_cap cw cl crows ccols ncg
    # DECAP: cap_cmim array, bottom plates one metal5 sheet (VSS), top plates by TopVia2 to TopMetal2 rows;
    # slots counted from the top left, the first ncg on VCG; a row shared by both nets has 2 um more at its split
    set split [expr {$ncg % $ccols}]
    set cp [expr {$cw + 3.0}]
    for {set j 0} {$j <= $ccols} {incr j} { set cx($j) [expr {2.0 + $j * $cp + ($split && $j >= $split ? 2.0 : 0.0)}] }
    set xc2 [expr {$cx([expr {$ccols - 1}]) + $cw}]; set yc2 [expr {2.0 + ($crows - 1) * ($cl + 3.0) + $cl}]
    r m5 1.4 1.4 [expr {$xc2 + 0.6}] [expr {$yc2 + 0.6}]
    set nvbb 0; set vbbrows {}
    for {set i 0} {$i < $crows} {incr i} {
        set y [expr {2.0 + $i * ($cl + 3.0)}]
        for {set j 0} {$j < $ccols} {incr j} {
            set x $cx($j)
            if {($crows - 1 - $i) * $ccols + $j >= $ncg} { incr nvbb }
            r mimcap $x $y [expr {$x + $cw}] [expr {$y + $cl}]
            # top plate contact in TopMetal1 strips under 30 um (slot rule), each with TopVia2 to the row's TopMetal2
            set ns [expr {int(ceil(($cw - 0.4) / 28.0))}]
            set sw [expr {floor((($cw - 0.4 - ($ns - 1) * 1.7) / $ns) / 0.01) * 0.01}]
            for {set t 0} {$t < $ns} {incr t} {
                set sx [expr {$x + 0.2 + $t * ($sw + 1.7)}]
                r mimcc $sx [expr {$y + 0.2}] [expr {$sx + $sw}] [expr {$y + $cl - 0.2}]
                r via6 [expr {$sx + 1.0}] [expr {$y + $cl / 2.0 - 9.5}] [expr {$sx + $sw - 1.0}] [expr {$y + $cl / 2.0 + 9.5}]
            }
        }
        # this row's VCG slots 0..nv-1
        set nv [expr {max(0, min($ccols, $ncg - ($crows - 1 - $i) * $ccols))}]
        set yr1 [expr {$y + $cl / 2.0 - 10.0}]; set yr2 [expr {$y + $cl / 2.0 + 10.0}]
        if {$nv > 0} { r m7 -22.0 $yr1 [expr {$cx([expr {$nv - 1}]) + $cw - 0.6}] $yr2 }
        if {$nv < $ccols} { lappend vbbrows [expr {$cx($nv) + 0.6}] $yr1 $yr2 }
        if {$nv > 0 && ![info exists ycg0]} { set ycg0 $yr1 }
        if {$nv > 0} { set ycgtop $yr1 }
    }
    # ROW 1: devices above the decap, tracks above them
    set y [expr {$yc2 + 12.0}]
    set ytr [expr {$y + 19.0}]
    set yt $ytr
    foreach {n w} $cgb_nets { set trk($n) $yt; set tw($n) $w; set yt [expr {$yt + $w + 1.0}] }
    set x 4.0; set group {}; set gx $x
    foreach d $cgb_dev {
        if {$d eq "-"} {
            # close a group: its wells and taps
            set k [lindex $group 0 1]
            set x1 [expr {$gx - 2.0}]; set x2 [expr {$x + 1.0}]
            if {$k eq "lvp" || $k eq "hvp"} {
                set e [expr {$k eq "hvp" ? 0.8 : 0.4}]
                set hmax 0; foreach g $group { set hmax [expr {max($hmax, [lindex $g 2])}] }
                r nwell [expr {$x1 - $e}] [expr {$y - 2.0 - $e}] [expr {$x2 + $e}] [expr {$y + $hmax + 0.65 + $e}]
                tapstrip $k $x1 $x2 [expr {$y - 2.0}] $x1 $x2
                set tn VDD
            } else {
                tapstrip lv $x1 $x2 [expr {$y - 2.0}] $x1 $x2
                set tn VSS
            }
            r m1 [expr {$x1 + 0.1}] [expr {$y - 2.05}] [expr {$x1 + 1.1}] [expr {$y - 1.55}]
            stub $tn [expr {$x1 + 0.1}] [expr {$x1 + 1.1}] [expr {$y - 2.05}] [expr {$y - 1.55}] m1
            set x [expr {$x + ($k eq "lv" ? 4.0 : 6.0)}]
            set group {}; set gx $x
            continue
        }
        if {![llength $group]} { set x [expr {$x + 1.6}]; set gx $x }
        lappend group $d
        set x [expr {[cgb_device $d $x $y] + 2.0}]
    }
    set xend $x
    # ROW 2: resistors above the tracks, over the substrate (their body terminal is VSS), ending with row 1
    set y2 [expr {$trk([lindex $cgb_nets end-1]) + $tw([lindex $cgb_nets end-1]) + 5.0}]
    set dw 14.0
    set len 0.0
    foreach rr $cgb_res {
        if {$rr eq "-"} { set len [expr {$len + $dw}]; continue }
        lassign $rr name w l
        set len [expr {$len + 4.5 + $l + 0.91 + ($w >= 4 ? 3.0 : 0.4) + 2.0}]
    }
    set x [expr {max(6.0, $xend - $len)}]
    set ytop $y2
    foreach rr $cgb_res {
        if {$rr eq "-"} { set xd $x; set x [expr {$x + $dw}]; continue }
        set x [expr {[cgb_res $rr [expr {$x + 4.5}] $y2] + 2.0}]
        set ytop [expr {max($ytop, $y2 + [lindex $rr 5] * ([lindex $rr 1] + 1.2))}]
    }
    set xend [expr {max($xend, $x)}]
    # decap to VSS: metal5 straps every 40 um from the bottom plates' sheet up to the VSS track
    for {set xs 1.4} {$xs + 3.0 <= $xc2 + 0.6} {set xs [expr {$xs + 40.0}]} {
        r m5 $xs $yc2 [expr {$xs + 3.0}] [expr {$trk(VSS) + $tw(VSS)}]
        r via4 [expr {$xs + 0.05}] [expr {$trk(VSS) + 0.05}] [expr {$xs + 2.95}] [expr {$trk(VSS) + $tw(VSS) - 0.05}]
        lappend span(VSS) $xs [expr {$xs + 3.0}]
    }
    # TRACKS: metal4, each over the extent of its stubs
    foreach {n w} $cgb_nets {
        set xs [lsort -real $span($n)]
        r m4 [expr {[lindex $xs 0] - 0.5}] $trk($n) [expr {[lindex $xs end] + 0.5}] [expr {$trk($n) + $w}]
    }
    # decap to VCG: a spine on the left and a drop beside RF1 to the top row; to VBB: a spine on the right
    spine -22.0 -2.0 $ycg0 $trk(VCG) $tw(VCG)
    r m4 -21.5 $trk(VCG) [lindex [lsort -real $span(VCG)] 0] [expr {$trk(VCG) + $tw(VCG)}]
    spine [expr {$xd + 1.0}] [expr {$xd + $dw - 1.0}] $ycgtop $trk(VCG) $tw(VCG)
    set xr [expr {max($xend, $xc2 + 4.0) + 4.0}]
    foreach {a yr1 yr2} $vbbrows { r m7 $a $yr1 [expr {$xr + 20.0}] $yr2 }
    spine $xr [expr {$xr + 20.0}] [lindex $vbbrows 1] $trk(VBB) $tw(VBB)
    r m4 [lindex [lsort -real $span(VBB)] end] $trk(VBB) [expr {$xr + 19.5}] [expr {$trk(VBB) + $tw(VBB)}]
    # ports, in the schematic's order; VDD at the middle of its track, where the level above feeds it
    set i 1
    foreach n $cgb_ports {
        set xs [lsort -real $span($n)]
        set x0 [expr {[lindex $xs 0] - 0.5}]
        if {$n eq "VCG"} { set x0 -21.5 }
        if {$n eq "VDD"} { set x0 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] }
        pin $n m4 $x0 $trk($n) [expr {$x0 + 1.0}] [expr {$trk($n) + 1.0}] $i
        incr i
    }
    puts [format "SIZE pa_cgbias: %.1f x %.1f um, decap %d + %d units of %.0f x %.0f um on VCG and VBB" \
        [expr {$xr + 42.0}] [expr {$ytop + 2.0}] $ncg $nvbb $cw $cl]
}

proc finish {name} {
    upvar #0 out out errors errors
    # GDS first: after a DRC run Magic writes resistor implants wrongly
    gds write $out/$name.gds
    save $out/$name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] { incr n [llength $boxes]; puts "MAGIC DRC $name: $why ([llength $boxes]) [lindex $boxes 0]" }
    puts "MAGIC DRC $name: $n"
    incr errors $n
}

pa_core
finish pa_core
pa_cgbias
finish pa_cgbias
if {$errors} { puts "MAGIC DRC: $errors errors"; exit 1 }
quit -noprompt
