# Foyl's injection-locked divider (xschem/ilfd.sch) drawn on SKY130 with the kit's device generators
# Device sizes (um); names follow the schematic, I and Q stages alike.
set W_R      2.85 ;# loads R1/R2 (res_high_po)
set L_R      10.5
set L_RB     20   ;# bias resistor RB (0.35 wide)
set W_PAIR   18   ;# input pair finger: W72 as 2 halves x nf2
set W_CROSS  12   ;# cross-coupled finger: W48 as 2 halves x nf2
set L_CORE   0.45
set W_UNIT   12   ;# tail unit MC/MB/MU, L1
set L_UNIT   1
set W_MD     8
set C_MIM    7    ;# coupling MIM CC, 7 x 7
set PITCH    0.8  ;# metal2 track pitch in the channels (wider gaps lengthen the spines more than they save)
set SGAP     2.5  ;# least distance between metal3 spines that share height (less coupling)

set project [file normalize [file join [file dirname [info script]] ..]]
file mkdir $project/build/layout
cd $project/build/layout
foreach f [glob -nocomplain *.mag] { file delete $f }
drc off
snap internal
load ilfd

# ---- drawing helpers: boxes in um on the 5 nm grid ----
proc g {v} { return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} { box values [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}] }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# via1 on an m1 stub end meeting an m2 track; via2 from an m2 track to an m3 line; via3 m3-m4
proc v1 {x y} { rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc v2 {x y} { rect metal2 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
                rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
                rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc v3 {x y} { rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
                rect metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
                rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }

# ---- the kit's generators: one definition a size, placed by its origin ----
array set DEF {}
set MIMS {}
proc devdef {key gen args} {
    global DEF
    if {[info exists DEF($key)]} { return $DEF($key) }
    set before [cellname list children ilfd]
    bx -500 -500 -500 -500
    eval [list magic::gencell sky130::$gen xtmp] $args
    foreach c [cellname list children ilfd] { if {[lsearch $before $c] < 0} { set DEF($key) $c } }
    select cell xtmp; delete; select clear
    return $DEF($key)
}
proc place {def inst x y {flip 0}} {
    bx $x $y $x $y
    getcell $def child 0 0
    if {$flip} { sideways }
    identify $inst
    select clear
}

# A device is {inst kind w l nf nets}: mos nets {g s d} (strips alternate s d s ..), res {top bot},
# mim {top bot}. Gates and upper resistor ends leave upwards, diffusions and lower ends downwards,
# each on its own metal1 stub to a metal2 track of its net in the channel beside the row.
proc mosoff {kind} { if {$kind eq "plvt"} { return {0.18 0.14} } else { return {0.155 0.12} } }
proc dims {d} {
    lassign $d inst kind w l nf nets
    switch $kind {
        res { return [list [expr {$w/2.0}] [expr {-$l/2.0-2.1}] [expr {$l/2.0+2.1}]] }
        mim { return [list 4.43 -6.1 6.0] }
        space { return [list [expr {$w/2.0}] 0 0] }
        default {
            lassign [mosoff $kind] dd gg
            return [list [expr {$nf/2.0*($l+0.29)+0.145}] [expr {-$w/2.0-$dd}] [expr {$w/2.0+$gg+0.115}]]
        }
    }
}
proc gapof {d} { switch [lindex $d 1] { res { return 2.0 } mim { return 3.0 } space { return 0 } default { return 0.6 } } }
proc gen {d} {
    lassign $d inst kind w l nf nets
    switch $kind {
        nmos { return [devdef "n$w/$l/$nf" sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0] }
        nlvt { return [devdef "nl$w/$l/$nf" sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf guard 0 topc 1 botc 0] }
        plvt { return [devdef "pl$w/$l/$nf" sky130_fd_pr__pfet_01v8_lvt w $w l $l nf $nf guard 0 topc 1 botc 0] }
        res  {
            set gname [expr {$w == 0.35 ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_2p85"}]
            return [devdef "r$w/$l" $gname l $l guard 0]
        }
        mim  { return [devdef "c$w" sky130_fd_pr__cap_mim_m3_1 w $w l $l] }
    }
}
# terminals: {net x y dir layer}
proc terms {d ox oy} {
    lassign $d inst kind w l nf nets
    set t {}
    switch $kind {
        space {}
        res { lappend t [list [lindex $nets 0] $ox [expr {$oy+$l/2.0+1.0}] up m1]
              lappend t [list [lindex $nets 1] $ox [expr {$oy-$l/2.0-1.0}] down m1] }
        mim { # top plate (metal4) taken up past the capacitor and dropped to metal3 above it, into
              # the channel over the row; the bottom plate (metal3) leaves downwards and is its net's
              # spine. Other spines keep off the plate (MIMS). A flipped one (the Q stage's) is
              # drawn and wired as the mirror image, so vgq's spine mirrors vgi's.
              set f [expr {[lindex $d 6] eq "flip" ? -1 : 1}]
              set xt [expr {$ox-1.5*$f}]; set yv [expr {$oy+5.4}]
              rect metal4 [expr {$xt-0.3}] [expr {$oy-2.5}] [expr {$xt+0.3}] $yv
              v3 $xt $yv
              lappend t [list [lindex $nets 0] $xt $yv up m3]
              lappend t [list [lindex $nets 1] [expr {$ox+2.5*$f}] [expr {$oy-3.5}] down m3]
              global SX MIMS; set SX([lindex $nets 1]) [expr {$ox+2.5*$f}]
              lappend MIMS [list [expr {$ox-4.43}] [expr {$oy-6.1}] [expr {$ox+4.43}] [expr {$oy+3.7}]] }
        default {
            lassign [mosoff $kind] dd gg
            lassign $nets ng ns nd
            set p [expr {$l+0.29}]
            set yg [expr {$oy+$w/2.0+$gg}]
            if {$nf > 1} { # join the fingers' gate contacts
                rect metal1 [expr {$ox-($nf-1)/2.0*$p-0.12}] [expr {$yg-0.115}] [expr {$ox+($nf-1)/2.0*$p+0.12}] [expr {$yg+0.115}]
            }
            lappend t [list $ng $ox $yg up m1]
            for {set k 0} {$k <= $nf} {incr k} {
                set n [expr {$k % 2 ? $nd : $ns}]
                lappend t [list $n [expr {$ox+($k-$nf/2.0)*$p}] [expr {$oy-$w/2.0-$dd+0.3}] down m1]
            }
        }
    }
    return $t
}

# ---- the floorplan, rows bottom to top ----
# Tail units (MC, MB, MU, 30 x W12 L1 a stage) right under their own stage's pairs: each stage's
# units in a 3 x 10 array of their own, I left of the centre line and Q its mirror image, so a
# tail node's tracks never cross the other stage. Column 0 is a stage's outer end, 9 its side of
# the centre line; slot (r, c) and (2-r, 9-c) hold the same type, so MB, MU1-3 have the stage's
# centre as centroid and MU0 and the ninth MC sit beside it. MB (tii) takes the middle columns
# and MC (tci) columns 2-7, which keeps the tail nodes' tracks a few units long; the trim units,
# whose nodes see tii only through a switch, take the outer columns. A dummy at each row end gives
# the outer units the same neighbours as the inner.
set TAIL {
    {MU3 MU2 MC MC MB MB MC MU3 MU1 MU3}
    {MU2 MU3 MC MB MU0 MC MB MC MU3 MU2}
    {MU3 MU1 MU3 MC MB MB MC MC MU2 MU3}
}
proc unitnets {ty s} {
    switch $ty { MC { return [list ib vss tc$s] } MB { return [list vg$s vss ti$s] }
                 default { return [list vg$s vss x[string index $ty 2]$s] } }
}
set ROWS {}
for {set r 0} {$r < 3} {incr r} {
    set row [list [list DT${r}L nmos $W_UNIT $L_UNIT 1 {vss vss vss}]]
    for {set c 0} {$c < 10} {incr c} {
        set ty [lindex $TAIL $r $c]
        lappend row [list X${ty}i.$r.$c nmos $W_UNIT $L_UNIT 1 [unitnets $ty i]]
    }
    for {set c 9} {$c >= 0} {incr c -1} {
        set ty [lindex $TAIL $r $c]
        lappend row [list X${ty}q.$r.$c nmos $W_UNIT $L_UNIT 1 [unitnets $ty q]]
    }
    lappend row [list DT${r}R nmos $W_UNIT $L_UNIT 1 {vss vss vss}]
    lappend ROWS $row
}
# Small nfets: the trim switches next to the tail array that they steer, the injection inverters'
# nfets, the shared diode MD in the middle; the Q half is the I half mirrored about MD.
# (At L0.15 the generator puts alternate fingers' gate contacts at the bottom, so the W24 switch
# is two single-finger halves side by side.)
set ihalf [list \
    [list MS3A nmos 12 0.15 1 {t3 x3 ti}] [list MS3B nmos 12 0.15 1 {t3 x3 ti}] \
    [list MS2 nmos 12 0.15 1 {t2 x2 ti}] \
    [list MS1 nmos 6 0.15 1 {t1 x1 ti}] [list MS0 nmos 3 0.15 1 {t0 x0 ti}] \
    [list MNB nlvt 8 0.15 1 {va vss vb}] [list MNA nlvt 2 0.15 1 {inj vss va}]]
proc stage {devs s} {
    set out {}
    foreach d $devs {
        lassign $d inst kind w l nf nets
        set nn {}
        foreach n $nets {
            if {$n eq "inj"} { set n [expr {$s eq "i" ? "injp" : "injn"}] } \
            elseif {[lsearch {ti tc va vb vg x0 x1 x2 x3} $n] >= 0} { set n $n$s }
            lappend nn $n
        }
        lappend out [list [string toupper $inst$s] $kind $w $l $nf $nn]
    }
    return $out
}
# The coupling MIM CC of a stage at the end of this row, right beside the stage's tail array: its
# bottom plate (vg) leaves downwards and is the spine of vg, which then runs only down through the
# tail array.
lappend ROWS [concat [list [list CCI mim $C_MIM $C_MIM 1 {vbi vgi}]] \
    [stage $ihalf i] [list [list MD nmos $W_MD $L_UNIT 1 {ib vss ib}]] [lreverse [stage $ihalf q]] \
    [list [list CCQ mim $C_MIM $C_MIM 1 {vbq vgq} flip]]]
# The bias resistors RB (20 um long) in a row of their own under the tail arrays, each right under
# its CC's plate: in the switch row they made it 20 um taller, and every tail node's spine with it.
set rw 0
foreach d [lindex $ROWS end] { set rw [expr {$rw + 2*[lindex [dims $d] 0] + 2*[gapof $d]}] }
set rbx [expr {3.0 + 4.43 + 2.5 - 2.0 - 0.175}]
set ROWS [linsert $ROWS 0 [list [list RBI res 0.35 $L_RB 1 {vgi ib}] \
    [list GAP space [expr {$rw - 2*$rbx - 4*2.175}] 0 1 {}] [list RBQ res 0.35 $L_RB 1 {vgq ib}]]]
# Input and cross-coupled pairs of a stage side by side in one row, the input pair outside and the
# cross-coupled pair toward the centre line, so tii and tci both end in the channel under the
# row (one row of spine less for tci than with the pairs stacked). Each half-device (nf2) in ABBA
# order with dummies at the ends, so M1 and M2 (M3 and M4) share a centroid; the Q stage is the
# I stage's mirror image, so both see the same routes. Each half's strips run drain, source,
# drain: the tail node has one strip a half and the outputs two, since the tail's capacitance
# shunts the injected current and the outputs' matters least. The input pair's outer halves drain
# to in (qn) and the cross-coupled pair's to ip (qp), so each output has one pair's outer strips
# beside the end dummies.
set dp [list $W_PAIR $L_CORE]
set dc [list $W_CROSS $L_CORE]
lappend ROWS [list \
    [concat DPI0 nlvt $dp 1 [list {vss vss vss}]] [concat M1IA nlvt $dp 2 [list {qn in tii}]] \
    [concat M2IA nlvt $dp 2 [list {qp ip tii}]] [concat M2IB nlvt $dp 2 [list {qp ip tii}]] \
    [concat M1IB nlvt $dp 2 [list {qn in tii}]] [concat DPI1 nlvt $dp 1 [list {vss vss vss}]] \
    [concat DCI0 nlvt $dc 1 [list {vss vss vss}]] [concat M4IA nlvt $dc 2 [list {in ip tci}]] \
    [concat M3IA nlvt $dc 2 [list {ip in tci}]] [concat M3IB nlvt $dc 2 [list {ip in tci}]] \
    [concat M4IB nlvt $dc 2 [list {in ip tci}]] [concat DCI1 nlvt $dc 1 [list {vss vss vss}]] \
    [concat DCQ1 nlvt $dc 1 [list {vss vss vss}]] [concat M4QB nlvt $dc 2 [list {qn qp tcq}]] \
    [concat M3QB nlvt $dc 2 [list {qp qn tcq}]] [concat M3QA nlvt $dc 2 [list {qp qn tcq}]] \
    [concat M4QA nlvt $dc 2 [list {qn qp tcq}]] [concat DCQ0 nlvt $dc 1 [list {vss vss vss}]] \
    [concat DPQ1 nlvt $dp 1 [list {vss vss vss}]] [concat M1QB nlvt $dp 2 [list {ip qn tiq}]] \
    [concat M2QB nlvt $dp 2 [list {in qp tiq}]] [concat M2QA nlvt $dp 2 [list {in qp tiq}]] \
    [concat M1QA nlvt $dp 2 [list {ip qn tiq}]] [concat DPQ0 nlvt $dp 1 [list {vss vss vss}]]]
# Injection inverters' pfets in one n-well (tied to vreg by the tap along its foot), mirrored.
set prow [list [list MPBI plvt 12 0.35 2 {vai vreg vbi}] [list MPAI plvt 6 0.35 1 {injp vreg vai}] \
               [list MPAQ plvt 6 0.35 1 {injn vreg vaq}] [list MPBQ plvt 12 0.35 2 {vaq vreg vbq}]]
lappend ROWS $prow
set PROW [expr {[llength $ROWS]-1}]
# Loads: R1/R2 of a stage side by side, the Q stage mirrored.
lappend ROWS [list [list R1I res $W_R $L_R 1 {vreg ip}] [list R2I res $W_R $L_R 1 {vreg in}] \
    [list R2Q res $W_R $L_R 1 {vreg qn}] [list R1Q res $W_R $L_R 1 {vreg qp}]]

# ---- nets: each joins its channels' tracks on one vertical metal3 spine. The supplies' spines run
# at the left edge; every other net's spine stands amid its own devices (short tracks: the outputs
# and the tail nodes carry little wire), and a capacitor's plate stub is its net's spine ----
set PORTS {injp injn t0 t1 t2 t3 ib ip in qp qn vreg vss}
set NETS [concat $PORTS {tii tci vai vbi vgi x0i x1i x2i x3i tiq tcq vaq vbq vgq x0q x1q x2q x3q}]
set SX(vss) 1.0
set SX(vreg) 2.0
set X0 6.0

# Channel c lies below row c: its upper half takes row c's downward stubs, its lower half row
# c-1's upward stubs. Substrate tap strips run along both rows' edges (an 18 um finger's middle
# is then within the 15 um that latch-up allows); their metal only at the left end, so stubs pass.
set NR [llength $ROWS]
for {set c 0} {$c <= $NR} {incr c} { set UP($c) {}; set DN($c) {} }
for {set r 0} {$r < $NR} {incr r} {
    foreach d [lindex $ROWS $r] {
        lassign $d inst kind w l nf nets
        switch $kind { res { set up [lindex $nets 0]; set dn [lindex $nets 1] }
                       mim { set up [lindex $nets 0]; set dn [lindex $nets 1] }
                       space { set up {}; set dn {} }
                       default { set up [lindex $nets 0]; set dn [lrange $nets 1 end] } }
        foreach n $up { if {[lsearch $DN([expr {$r+1}]) $n] < 0} { lappend DN([expr {$r+1}]) $n } }
        foreach n $dn { if {[lsearch $UP($r) $n] < 0} { lappend UP($r) $n } }
    }
}
# every channel's upper half gets a vss track for its tap (and the n-well's row a vreg one)
for {set c 0} {$c < $NR} {incr c} {
    if {[lsearch $UP($c) vss] < 0} { lappend UP($c) vss }
    if {$c == $PROW && [lsearch $UP($c) vreg] < 0} { lappend UP($c) vreg }
}

# Tracks in a channel stack in one order, the Q nets the mirror image of the I nets about the shared
# ones, so that each output and tail node of one stage has the same neighbours as its twin.
set ORDER {injp x0i x1i x2i x3i vai vbi vgi tci ip in tii ib t3 t2 t1 t0 vss vreg
           tiq qn qp tcq vgq vbq vaq x3q x2q x1q x0q injn}
# In a channel that holds the outputs, vss lies between ip and in (qp and qn), so both outputs of a
# stage have one quiet neighbour each (with vss beside in and qn alone, they carried 3-4 fF more).
set ORDOUT {injp x0i x1i x2i x3i vai vbi vgi tci ip vss in tii ib t3 t2 t1 t0 vreg
            tiq qn qp tcq vgq vbq vaq x3q x2q x1q x0q injn}
proc bytrack {nets} {
    global ORDER ORDOUT; set o [expr {[lsearch $nets ip] >= 0 ? $ORDOUT : $ORDER}]
    return [lsort -command [list apply {{o a b} { expr {[lsearch $o $a] - [lsearch $o $b]} }} $o] $nets] }
# Every row is centred on the tail array's axis, which is also the I/Q mirror line of each row:
# mirrored devices then sit at equal distances from the spines between them.
# A Q stage's own net shares the height of its I twin in a channel: the twins' tracks lie on either
# side of the centre line, so the channels take half as many heights (every spine is shorter)
# and the mirror image is exact. Nets used by both stages (ib, t0-t3, the outputs where they are
# gates) get heights of their own.
# The outputs are twins too (qp of ip, qn of in) where only their drains and loads come down (the
# upper halves): there the I outputs' tracks lie left of the centre line and the Q outputs' right.
set TWIN {tiq tii tcq tci vaq vai vbq vbi vgq vgi x0q x0i x1q x1i x2q x2i x3q x3i qp ip qn in}
proc tracky {c h n y} {
    global TY TWIN PITCH
    set k [lsearch $TWIN $n]
    if {$k >= 0 && $k % 2 == 0 && ($h eq "hi" || [lsearch {qp qn} $n] < 0)} {
        set tw [lindex $TWIN [expr {$k+1}]]
        if {[info exists TY($c,$h,$tw)]} { set TY($c,$h,$n) $TY($c,$h,$tw); return $y }
    }
    set TY($c,$h,$n) $y
    return [expr {$y + $PITCH}]
}
set WMAX 0
foreach row $ROWS {
    set wd 0
    foreach d $row { set wd [expr {$wd + 2*[lindex [dims $d] 0] + 2*[gapof $d]}] }
    lappend RW $wd
    if {$wd > $WMAX} { set WMAX $wd }
}
set y 1.0
set XMAX 0
lappend DN($NR) vss
for {set c 0} {$c <= $NR} {incr c} {
    if {$c > 0} { set TAPA($c) $y; set y [expr {$y + 1.4}] }
    # lower half: tracks for the row below's upward stubs
    foreach n [bytrack $DN($c)] { set y [tracky $c lo $n $y] }
    if {$c == $NR} { break }
    set y [expr {$y + 0.6}]
    foreach n [bytrack $UP($c)] { set y [tracky $c hi $n $y] }
    set y [expr {$y + 0.6}]
    if {$c == $PROW} { set NTAPY $y } else { set TAPB($c) $y }
    set y [expr {$y + 1.4}]
    # row c: devices left to right, lowest points on the row's base
    set x [expr {$X0 + ($WMAX - [lindex $RW $c]) / 2.0}]
    set LX($c) $x
    set top $y
    set TERMS($c) {}
    foreach d [lindex $ROWS $c] {
        lassign [dims $d] hw bot tp
        set gap [gapof $d]
        set ox [expr {$x + $gap + $hw}]
        set oy [expr {$y - $bot}]
        if {[lindex $d 1] ne "space"} { place [gen $d] [lindex $d 0] $ox $oy [expr {[lindex $d 6] eq "flip"}] }
        set TERMS($c) [concat $TERMS($c) [terms $d $ox $oy]]
        set x [expr {$ox + $hw + $gap}]
        if {$oy + $tp > $top} { set top [expr {$oy + $tp}] }
    }
    set RX($c) $x
    if {$x > $XMAX} { set XMAX $x }
    if {$c == $PROW} { set NW [list [expr {$LX($c)-0.5}] [expr {$NTAPY-0.5}] [expr {$x+0.5}] [expr {$top+0.4}]] }
    set y [expr {$top + 1.0}]
}
set YTOP [expr {$y + 0.5}]

# ---- stubs and tracks ----
array set TX {}
proc track {key net x} {
    global TX TXS
    lappend TXS($net) $x
    if {![info exists TX($key,$net)]} { set TX($key,$net) [list $x $x] }
    lassign $TX($key,$net) a b
    set TX($key,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
for {set c 0} {$c < $NR} {incr c} {
    foreach t $TERMS($c) {
        lassign $t net x ty dir layer
        if {$dir eq "up"} { set key "[expr {$c+1}],lo" } else { set key "$c,hi" }
        set yt $TY($key,$net)
        if {$layer eq "m1"} {
            if {$dir eq "up"} { rect metal1 [expr {$x-0.13}] $ty [expr {$x+0.13}] [expr {$yt+0.165}] } \
            else { rect metal1 [expr {$x-0.13}] [expr {$yt-0.165}] [expr {$x+0.13}] $ty }
            v1 $x $yt
        } else {
            rect metal3 [expr {$x-0.25}] [expr {min($yt-0.25,$ty)}] [expr {$x+0.25}] [expr {max($yt+0.25,$ty)}]
            v2 $x $yt
        }
        track $key $net $x
    }
}
# substrate taps (p+ in every channel to vss; n+ along the n-well's foot to vreg)
# a tap strip with its metal1 contact at the left end (xm = x1) or the right end (xm = x2 - 0.57)
proc tapstrip {diff cont x1 x2 y xm} {
    rect $diff $x1 $y [expr {$x2}] [expr {$y+0.6}]
    rect locali $x1 [expr {$y+0.135}] $x2 [expr {$y+0.465}]
    rect $cont [expr {$x1+0.2}] [expr {$y+0.215}] [expr {$x2-0.2}] [expr {$y+0.385}]
    rect viali [expr {$xm+0.2}] [expr {$y+0.215}] [expr {$xm+0.37}] [expr {$y+0.385}]
    rect metal1 [expr {$xm+0.155}] [expr {$y+0.155}] [expr {$xm+0.415}] [expr {$y+0.445}]
}
set tx [expr {$X0 - 2.0}]
for {set c 0} {$c <= $NR} {incr c} {
    set xr [expr {$c < $NR ? max($RX($c), ($c > 0 ? $RX([expr {$c-1}]) : 0)) : $RX([expr {$c-1}])}]
    set yt [expr {$c < $NR ? $TY($c,hi,vss) : $TY($c,lo,vss)}]
    foreach tap [list [array get TAPA $c] [array get TAPB $c]] {
        if {$tap eq ""} { continue }
        set ty [lindex $tap 1]
        tapstrip psubdiff psubdiffcont $tx $xr $ty $tx
        set a [expr {min($ty+0.3, $yt-0.165)}]
        set b [expr {max($ty+0.3, $yt+0.165)}]
        rect metal1 [expr {$tx+0.155}] $a [expr {$tx+0.415}] $b
    }
    v1 [expr {$tx+0.285}] $yt
    track [expr {$c < $NR ? "$c,hi" : "$c,lo"}] vss [expr {$tx+0.285}]
}
lassign $NW a b c2 d
rect nwell $a $b $c2 $d
# the n-tap leaves at its right end, clear of the p-tap's stub at the left
set xm [expr {$c2 - 0.5 - 0.57}]
tapstrip nsubdiff nsubdiffcont [expr {$a+0.5}] [expr {$c2-0.5}] $NTAPY $xm
set yt $TY($PROW,hi,vreg)
rect metal1 [expr {$xm+0.155}] [expr {$yt-0.165}] [expr {$xm+0.415}] [expr {$NTAPY+0.3}]
v1 [expr {$xm+0.285}] $yt
track "$PROW,hi" vreg [expr {$xm+0.285}]

# spine columns: the mean of the net's stubs, moved to the nearest free 1 um column where spines
# that share height would come closer than SGAP
set YR {}
foreach key [array names TX] {
    lassign [split $key ,] ch h net
    lappend NY($net) $TY($ch,$h,$net)
}
proc span {net} { global NY; set l [lsort -real $NY($net)]; return [list [lindex $l 0] [lindex $l end]] }
set taken {}
foreach net $NETS { if {[info exists SX($net)]} { lappend taken [concat $net $SX($net) [span $net]] } }
proc free {x lo hi} {
    global MIMS taken SGAP X0
    if {$x <= $X0} { return 0 }
    foreach m $MIMS {
        lassign $m mx1 my1 mx2 my2
        if {$x > $mx1 - 1.8 && $x < $mx2 + 1.8 && $lo < $my2 + 1.8 && $hi > $my1 - 1.8} { return 0 }
    }
    foreach t $taken {
        lassign $t n2 x2 lo2 hi2
        if {abs($x - $x2) < $SGAP && $lo < $hi2 + 1.0 && $lo2 < $hi + 1.0} { return 0 }
    }
    return 1
}
proc meanx {net} { global TXS; set m 0.0; foreach x $TXS($net) { set m [expr {$m + $x}] }; expr {$m / [llength $TXS($net)]} }
# A stage's own nets first, the tail nodes before the rest: each I spine takes the free column
# nearest its stubs' mean whose mirror image about the centre line is free too, and its Q twin
# takes that mirror image, so the two stages' tail routes are equal. Shared nets then take the
# free column nearest their mean.
set XC [expr {$X0 + $WMAX / 2.0}]
foreach {q i} {tiq tii tcq tci x3q x3i x2q x2i x1q x1i x0q x0i vbq vbi vaq vai qp ip qn in} {
    if {[info exists SX($i)]} { continue }
    lassign [span $i] lo hi
    lassign [span $q] lo2 hi2
    set want [expr {round([meanx $i])}]
    for {set k 0} {$k < 200} {incr k} {
        set x [expr {$want + ($k % 2 ? ($k+1)/2 : -$k/2)}]
        set xm [expr {2*$XC - $x}]
        if {$xm - $x >= $SGAP && [free $x $lo $hi] && [free $xm $lo2 $hi2]} { break }
    }
    set SX($i) $x; lappend taken [list $i $x $lo $hi]
    set SX($q) $xm; lappend taken [list $q $xm $lo2 $hi2]
}
set order {}
foreach net $NETS { if {![info exists SX($net)]} { lappend order [list $net [meanx $net]] } }
foreach item [lsort -real -index 1 $order] {
    lassign $item net want
    lassign [span $net] lo hi
    set want [expr {round($want)}]
    for {set k 0} {$k < 200} {incr k} {
        set x [expr {$want + ($k % 2 ? ($k+1)/2 : -$k/2)}]
        if {[free $x $lo $hi]} { break }
    }
    set SX($net) $x
    lappend taken [list $net $x $lo $hi]
}
# twins sharing a height must not meet
foreach {q i} $TWIN {
    foreach key [array names TX "*,$q"] {
        set ch [join [lrange [split $key ,] 0 1] ,]
        if {![info exists TX($ch,$i)] || $TY($ch,$i) != $TY($ch,$q)} { continue }
        lassign $TX($key) qa qb; lassign $TX($ch,$i) ia ib2
        set qa [expr {min($qa,$SX($q))}]; set ib2 [expr {max($ib2,$SX($i))}]
        if {$qa - $ib2 < 1.0} { puts "ilfd: twins $i and $q meet in channel $ch"; quit -noprompt }
    }
}
# tracks run from their net's spine to their last stub; spines span their tracks
array set SY {}
foreach key [array names TX] {
    set parts [split $key ,]
    set ch "[lindex $parts 0],[lindex $parts 1]"
    set net [lindex $parts 2]
    lassign $TX($key) a b
    set yt $TY($ch,$net)
    set xs $SX($net)
    rect metal2 [expr {min($xs,$a)-0.3}] [expr {$yt-0.15}] [expr {max($xs,$b)+0.3}] [expr {$yt+0.15}]
    v2 $xs $yt
    if {![info exists SY($net)]} { set SY($net) [list $yt $yt] }
    lassign $SY($net) lo hi
    set SY($net) [list [expr {min($lo,$yt)}] [expr {max($hi,$yt)}]]
}
foreach net $NETS {
    lassign $SY($net) lo hi
    set xs $SX($net)
    rect metal3 [expr {$xs-0.25}] [expr {$lo-0.25}] [expr {$xs+0.25}] [expr {$hi+0.25}]
    # every net labelled on its spine; the schematic's ports are made ports in its order
    bx [expr {$xs-0.25}] [expr {$lo-0.25}] [expr {$xs+0.25}] [expr {$lo+0.25}]
    label $net c metal3
    set pi [lsearch $PORTS $net]
    if {$pi >= 0} { port make [expr {$pi+1}] }
}

select top cell
puts "ilfd: [format %.2f [expr {$XMAX}]] x [format %.2f $YTOP] um"
if {[info exists env(ILFD_DRC)]} { drc on; drc check; drc catchup; puts "magic drc: [drc listall count total]"; foreach {w b} [drc listall why] { puts "DRC: $w [llength $b] [lrange $b 0 2]" } }
gds write ilfd.gds
quit -noprompt
