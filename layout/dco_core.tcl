# dco_core: the DCO core of ilitrace drawn in Magic (IHP SG13G2), from cells/dco_core.sch.
# Run by `make layout` from build/layout/: magic -dnull -noconsole -rcfile <kit magicrc> dco_core.tcl
# Writes dco_core.gds in the working folder (build/, never committed).
#
# Floor plan, bottom to top, mirrored about x = 0 (VP to the left, VN to the right):
#   tail and mirror rows, the cross-coupled pair (three rows), CFIX, the coarse bank (15 unit slices), the mid
#   bank (63 units in 3 single and 30 double slices), the fine divider (CS a side under the trunks)
#   and the 128 fine unit pairs with CX and RX beside them.
#   A bank unit is a slice: its VP cap under the VP trunk, its VN cap under the VN trunk, the
#   switch on the axis, pull-down and pull-up of each plate beside it, mirrored.
# Layers: M1 device terminals; M2 risers; M3 horizontal tracks; M4 vertical straps (VSS, VDD,
#   bank gates, cap plates); M5 cap bottom plates; TopMetal1 (metal6) the VP/VN trunks and cap tops.
# Devices come from the kit's own Magic generators (sg13g2::*), one cell per size.

set TOP dco_core

# Sheet resistances (kit extraction deck): M1 0.110, M2-M5 0.088, TopMetal1 0.018 ohm/sq;
# Via1-4 9 ohm a cut, TopVia1 2.2 ohm a cut.
#
# Tank wires.  DC: the tail's 2.1-2.7 mA (AMP 0-3) comes in at the coil's centre tap and reaches
# each side as up to 1.35 mA; AC: the tank's circulating current, V_diff / (w L) = 0.45 V / 25 ohm,
# about 18 mA peak, runs in the trunks between the pair and the caps.  Current density taken as
# <= 1 mA/um for Metal1-Metal5 at 125 C (a design value, not a kit figure); TopMetal1 is 2 um thick.
# - VP and VN trunks: TopMetal1, 9 um wide (TW), 443 um long in this floor plan:
#   0.018 x 443 / 9 = 0.89 ohm a side end to end (each run prints TRUNK with the figure it drew);
#   the caps hang along it, so the mean series resistance to a cap is about half that.
# - Pair drain and gate tracks, in each of its three rows: Metal3, 1.4 um wide, 31 um from the farthest finger to the trunk
#   stack: 0.088 x 31 / 1.4 = 2.0 ohm end to end, about 1 ohm to the average finger; each joins its
#   trunk through 9 Via3, 9 Via4 and 4 TopVia1 cuts (1 ohm, 1 ohm and 0.55 ohm).
# - TAIL: Metal3 0.8 um along the pair (0.9 mA a row, 0.45 mA each way from the axis), an M4 strap
#   3 um wide down to the tail rows (2.7 mA).
set TW 9.0          ;# trunk width, um: 6.7 um would take only about 3 fF off the tank for 0.3 ohm more
set XT 8.0          ;# inner edge of each trunk, um from the axis
set XC 12.5         ;# axis of the cap columns under the trunks

drc off
snap internal
load $TOP -silent
box 0 0 0 0
select top cell

# ---------------------------------------------------------------- primitives
proc sn {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc R {lay x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $lay
}
# via n joins metal n to metal n+1 (n = 5: TopVia1 to TopMetal1), with enclosing pads.
proc via {n x y} {
    # Contact areas a little larger than cut plus border, so that Magic's cut grid always fits a cut.
    if {$n == 5} {
        R via5 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
        R metal5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
        R metal6 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}]
        return
    }
    set m [expr {$n + 1}]
    R metal$n [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R metal$m [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R via$n [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# A staircase of vias from metal a up to metal b, stepping (dx, dy) between cuts.
proc stack {a b x y {dx 0.0} {dy 0.6}} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n + 1 < $b} {
            set m [expr {$n + 1}]
            set sx $dx; set sy $dy
            if {$n + 1 == 5} { set sx [expr {$dx * 2}]; set sy [expr {$dy * 2}] }
            R metal$m [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+$sx+0.13}] [expr {$y+$sy+0.16}]
            set x [expr {$x + $sx}]; set y [expr {$y + $sy}]
        }
    }
    return [list $x $y]
}
proc plabel {text lay x y} {
    box [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    label $text c $lay
    port make
}

# ---------------------------------------------------------------- devices
# mkdev: one generated cell a size; its terminal labels are read back from the cell.
array set DEV {}
proc mkdev {key model args} {
    global DEV TOP
    set c [magic::gencell_makecell sg13g2::$model {*}$args]
    set DEV($key) $c
    set DEV($key,w) [dict get [dict merge {w 0} $args] w]
    load $c
    foreach lab {D S G D0 S1 G0 G1 C1 C2 R1 R2} {
        box 9999um 9999um 9999um 9999um
        catch {findlabel $lab}
        lassign [box values] x1 y1 x2 y2
        if {$x1 < 9000} { set DEV($key,$lab) [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]] }
    }
    load $TOP
}
set MOS {botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev pairu sg13_lv_nmos w 4 l 0.13 nf 2 {*}$MOS    ;# pair unit, 2 x 4/0.13; also MA2
mkdev tailu sg13_lv_nmos w 2 l 0.5 nf 2 {*}$MOS     ;# tail unit, 2 x 2/0.5
mkdev mdu   sg13_lv_nmos w 2 l 0.5 nf 1 {*}$MOS     ;# the diode MD, one 2/0.5 finger
mkdev ma1   sg13_lv_nmos w 4 l 0.13 nf 1 {*}$MOS    ;# AMP[0] switch
mkdev swc   sg13_lv_nmos w 7 l 0.13 nf 4 {*}$MOS    ;# coarse switch unit 28/0.13
mkdev swm   sg13_lv_nmos w 1 l 0.13 nf 1 {*}$MOS    ;# mid switch unit 1/0.13
mkdev pd    sg13_lv_nmos w 0.15 l 0.13 nf 1 {*}$MOS ;# plate pull-down
mkdev pu    sg13_lv_pmos w 0.15 l 1 nf 1 {*}$MOS    ;# plate pull-up
mkdev fine  sg13_lv_nmos w 0.31 l 0.3 nf 1 {*}$MOS  ;# fine MOS capacitor
mkdev cc    cap_cmim w 7.5 l 7.5                    ;# coarse unit cap
mkdev cm    cap_cmim w 1.75 l 1.75                  ;# mid unit cap
set CFIXW 22.0                                      ;# CFIX side, um (cells/dco_core.sch)
mkdev cfix  cap_cmim w $CFIXW l $CFIXW
mkdev cs    cap_cmim w 16.2 l 16.2
mkdev cx    cap_cmim w 19 l 19
mkdev cf    cap_cmim w 20 l 20
mkdev rx    rppd w 0.5 l 20 bar 0 guard 0
mkdev rf    rppd w 0.5 l 40 bar 0 guard 0

# place: the cell's origin at (x, y); mirrored left to right when flip is 1.
proc place {key x y {flip 0}} {
    global DEV
    box [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    if {$flip} { getcell $DEV($key) h child 0 0 } else { getcell $DEV($key) child 0 0 }
}
# Terminal position of a placed device.
proc tpos {key lab x y flip} {
    global DEV
    lassign $DEV($key,$lab) tx ty
    if {$flip} { set tx [expr {-$tx}] }
    return [list [expr {$x + $tx}] [expr {$y + $ty}]]
}

# ---------------------------------------------------------------- rows
# A row: devices at one origin height.  Each connection is {lab net}; lab is D, S, G, or for a
# multi-finger device Dk/Sk (strip k) and G (all gate contacts, joined in M1).  Drain and source
# strips rise in M2 to tracks below the row, gates to tracks above; each net has one M3 track
# (nets whose spans don't overlap share a level).  Taps are terminals too.
# TRK(net) collects {y x1 x2 width} of every track, for the vertical straps.
array set TRK {}
proc strips {key} {
    # x offsets of all drain/source strips of a multi-finger device, from D0 and S1.
    global DEV
    lassign $DEV($key,D0) x0 y0
    lassign $DEV($key,S1) x1 y1
    set p [expr {$x1 - $x0}]
    set nf [expr {round((2.0 * -$x0) / $p)}]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} { lappend out [expr {$x0 + $k * $p}] }
    return [list $out $y0 $p $nf]
}
# FOOT: devices whose strips take their via at the strip's foot (or on the track where a track lies
# over the strip), so that the M2 risers of neighbouring strips, on different nets, run side by side
# as short a way as they can (pair: drain beside TAIL; coarse switch: plate beside plate).
set FOOT {pairu swc}
proc row {y items taps ext {wide {}} {order {}} {gap 0.34}} {
    # items: {key x flip {lab net ...}}; taps: {kind x1 x2 yt net}, kind p, n, or pu (a p-tap above
    # the row, on a track above it); ext: {net {xa xb} ...}; gap: space between track levels
    global DEV TRK FOOT
    set down {}; set up {}
    foreach it $items {
        lassign $it key x flip conns
        place $key $x $y $flip
        foreach {lab net} $conns {
            if {$lab eq "G"} {
                if {[info exists DEV($key,G0)]} {
                    lassign [strips $key] xs ys p nf
                    lassign $DEV($key,G0) gx gy
                    set sgn [expr {$flip ? -1 : 1}]
                    set gxa [expr {$x + $sgn * $gx}]
                    set gxb [expr {$x + $sgn * ($gx + ($nf - 1) * $p)}]
                    # the bar's bottom on the 5 nm grid and its top 0.16 um above it (two rounded edges may make it 0.155)
                    set gyb [sn [expr {$y+$gy-0.08}]]
                    R metal1 [expr {min($gxa,$gxb)-0.13}] $gyb [expr {max($gxa,$gxb)+0.13}] [expr {$gyb+0.16}]
                    set tx [expr {($gxa + $gxb) / 2.0}]; set ty [expr {$y + $gy}]
                } else {
                    lassign [tpos $key G $x $y $flip] tx ty
                }
                R metal1 [expr {$tx-0.13}] [expr {$ty-0.08}] [expr {$tx+0.13}] [expr {$ty+0.45}]
                lappend up [list $net $tx [expr {$ty + 0.25}]]
            } else {
                if {[regexp {^([DS])(\d+)$} $lab -> kind k]} {
                    lassign [strips $key] xs ys
                    set sx [lindex $xs $k]
                    if {$flip} { set sx [expr {-$sx}] }
                    set tx [expr {$x + $sx}]; set ty [expr {$y + $ys}]
                } else {
                    lassign [tpos $key $lab $x $y $flip] tx ty
                }
                R metal1 [expr {$tx-0.13}] [expr {$ty-0.5}] [expr {$tx+0.13}] [expr {$ty+0.05}]
                # the strip's foot: its M1 is w - 0.14 tall about the label
                set yb {}
                if {$key in $FOOT} { set yb [expr {$ty - ($DEV($key,w) - 0.14) / 2.0}] }
                lappend down [list $net $tx [expr {$ty - 0.3}] $yb]
            }
        }
    }
    foreach t $taps {
        lassign $t kind x1 x2 yt net
        if {$kind in {p pu}} {
            R psubdiff $x1 [expr {$yt-0.18}] $x2 [expr {$yt+0.18}]
            R psubdiffcont [expr {$x1+0.07}] [expr {$yt-0.08}] [expr {$x2-0.07}] [expr {$yt+0.08}]
        } else {
            R nsubdiff $x1 [expr {$yt-0.18}] $x2 [expr {$yt+0.18}]
            R nsubdiffcont [expr {$x1+0.07}] [expr {$yt-0.08}] [expr {$x2-0.07}] [expr {$yt+0.08}]
        }
        R metal1 [expr {$x1+0.02}] [expr {$yt-0.13}] [expr {$x2-0.02}] [expr {$yt+0.13}]
        if {$kind eq "pu"} { lappend up [list $net [expr {($x1+$x2)/2.0}] $yt] } else { lappend down [list $net [expr {($x1+$x2)/2.0}] $yt] }
    }
    # Track levels: below the lowest drain/source via, above the highest gate via.  Where no tap lies
    # below the row and the strips take their vias at their feet, the tracks start under the feet.
    set lo 1e9; foreach d $down { set lo [expr {min($lo, [lindex $d 2])}] }
    if {[lsearch -index 0 $taps p] < 0 && [llength $down] && [lindex $down 0 3] ne ""} {
        set lo 1e9; foreach d $down { set yb [lindex $d 3]; set lo [expr {min($lo, $yb ne "" ? $yb + 0.2 : [lindex $d 2])}] }
    }
    set hi -1e9; foreach u $up { set hi [expr {max($hi, [lindex $u 2])}] }
    set ys {}
    foreach {terms dir base} [list $down -1 $lo $up 1 $hi] {
        if {![llength $terms]} continue
        # span of each net
        array unset span
        foreach t $terms {
            lassign $t net tx
            if {![info exists span($net)]} { set span($net) [list $tx $tx] }
            lassign $span($net) a b
            set span($net) [list [expr {min($a,$tx)}] [expr {max($b,$tx)}]]
        }
        foreach {net e} $ext {
            if {[info exists span($net)]} {
                lassign $span($net) a b
                set span($net) [list [expr {min($a,[lindex $e 0])}] [expr {max($b,[lindex $e 1])}]]
            }
        }
        # pack the nets into levels: nets whose spans keep 0.22 um apart end to end share one
        set levels {}
        array unset lev
        set nets {}
        foreach net $order { if {[info exists span($net)]} { lappend nets $net } }
        foreach net [lsort [array names span]] { if {$net ni $nets} { lappend nets $net } }
        foreach net $nets {
            lassign $span($net) a b
            set a [expr {$a - 0.145}]; set b [expr {$b + 0.145}]
            if {$b - $a < 0.6} { set m [expr {($a + $b) / 2.0}]; set a [expr {$m - 0.3}]; set b [expr {$m + 0.3}] }
            set span($net) [list $a $b]
            set L 0
            while 1 {
                set ok 1
                foreach sp [lindex $levels $L] { if {!($b + 0.215 < [lindex $sp 0] || $a - 0.215 > [lindex $sp 1])} { set ok 0 } }
                if {$ok} break
                incr L
            }
            while {[llength $levels] <= $L} { lappend levels {} }
            lset levels $L [concat [lindex $levels $L] [list [list $a $b]]]
            set lev($net) $L
        }
        # each level as wide as its widest net (0.36 um unless the row says), gap apart (0.34 um unless the row says)
        set lw {}
        for {set L 0} {$L < [llength $levels]} {incr L} { lappend lw 0.36 }
        foreach net [array names lev] {
            if {[dict exists $wide $net]} { lset lw $lev($net) [expr {max([lindex $lw $lev($net)], [dict get $wide $net])}] }
        }
        set off 0.32
        set centre {}
        foreach w $lw { lappend centre [expr {$off + $w / 2.0}]; set off [expr {$off + $w + $gap}] }
        foreach net [lsort [array names lev]] {
            lassign $span($net) a b
            set w [lindex $lw $lev($net)]
            set yt [expr {$base + $dir * [lindex $centre $lev($net)]}]
            R metal3 $a [expr {$yt-$w/2}] $b [expr {$yt+$w/2}]
            lappend TRK($net) [list $yt $a $b $w]
            set tracky($net) $yt
            lappend ys [expr {$yt - $w/2}] [expr {$yt + $w/2}]
        }
        foreach t $terms {
            lassign $t net tx ty yb
            set yt $tracky($net)
            if {$yb ne ""} {
                # via at the strip's foot, or on the track where the track lies over the strip
                set ty [expr {max($yt, $yb + 0.2)}]
                # via1 on via2: the M2 between them 0.58 um tall for the M2 area rule (0.144 um2)
                if {abs($ty - $yt) < 0.3} { R metal2 [expr {$tx-0.13}] [expr {min($ty,$yt)-0.29}] [expr {$tx+0.13}] [expr {max($ty,$yt)+0.29}] }
            }
            via 1 $tx $ty
            R metal2 [expr {$tx-0.13}] [expr {min($ty,$yt)-0.16}] [expr {$tx+0.13}] [expr {max($ty,$yt)+0.16}]
            via 2 $tx $yt
        }
        array unset tracky
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
# A vertical M4 strap for a net at x, w wide, through every track of that net that reaches x,
# between y1 and y2.  Where strap and track are both wide, the via is an array filling the crossing.
proc strap {net x y1 y2 {w 0.4}} {
    global TRK
    set lo 1e9; set hi -1e9
    foreach t $TRK($net) {
        lassign $t yt a b tw
        if {$tw eq ""} { set tw 0.36 }
        if {$yt >= $y1 && $yt <= $y2 && $x >= $a && $x <= $b} {
            if {$w > 0.9 && $tw > 0.9} {
                set hx [expr {min($w/2.0, $x-$a, $b-$x) - 0.08}]
                R via3 [expr {$x-$hx}] [expr {$yt-$tw/2+0.08}] [expr {$x+$hx}] [expr {$yt+$tw/2-0.08}]
            } else {
                via 3 $x $yt
            }
            set lo [expr {min($lo,$yt-$tw/2)}]; set hi [expr {max($hi,$yt+$tw/2)}]
        }
    }
    if {$lo < 1e9} { R metal4 [expr {$x-$w/2}] [expr {$lo-0.05}] [expr {$x+$w/2}] [expr {$hi+0.05}] }
    return [list $lo $hi]
}

# ---------------------------------------------------------------- floor plan
set XS 6.1   ;# VSS straps at +-XS (M4), 1 um from the plate stairs
set XD 5.3   ;# VDD straps at +-XD (M4)
set XK 7.5   ;# per-slice stair from a plate track up to its cap's bottom plate
set ROWS {}  ;# {name lo hi} of every row, for the log

# Join a plate track at (xs, track y) to the bottom plate (M5) of the cap centred at (xc, yc).
proc plate {net side xs xc yc hw} {
    global TRK
    set yt [lindex [lindex $TRK($net) end] 0]
    via 3 $xs $yt
    R metal4 [expr {$xs-0.15}] [expr {min($yt,$yc)-0.16}] [expr {$xs+0.15}] [expr {max($yt,$yc)+0.16}]
    via 4 $xs $yc
    R metal5 $xs [expr {$yc-0.45}] [expr {$xc - $side * $hw}] [expr {$yc+0.45}]
}

# --- tail, mirror and amplitude switches (rows T0, T1, T2), IDCO diode, RF and CF
set y 0.0
set pitch 3.0
# T0: the AMP switches MA1 (4/0.13) and MA2 (8/0.13), dummies beside them
set items [list \
    [list pairu -6.0 0 {D0 VSS S1 VSS D2 VSS G VSS}] \
    [list ma1 -3.0 0 {D TAIL S T1 G AMP[0]}] \
    [list pairu 3.0 0 {D0 TAIL S1 T2 D2 TAIL G AMP[1]}] \
    [list pairu 6.0 0 {D0 VSS S1 VSS D2 VSS G VSS}]]
set e [row $y $items [list [list p -7.0 7.0 [expr {$y - 2.95}] VSS]] [list TAIL {-1 1} T1 {-22.2 0} T2 {0 22.2} VSS {-6.9 6.9}] {TAIL 1.0 VSS 1.0}]
lappend ROWS [list T0 $y $e]
# T1: 14 units of MT0 between dummies
set y 10.0
set items {}
for {set i 0} {$i < 14} {incr i} { lappend items [list tailu [expr {($i - 6.5) * $pitch}] 0 {D0 TAIL S1 VSS D2 TAIL G NG}] }
foreach x [list [expr {-7.5 * $pitch}] [expr {7.5 * $pitch}]] { lappend items [list tailu $x 0 {D0 VSS S1 VSS D2 VSS G VSS}] }
set e [row $y $items [list [list p -23.5 23.5 [expr {$y - 1.7}] VSS]] [list NG {-23.2 23.2} VSS {-6.9 30.0}] {TAIL 1.2 VSS 1.2}]
lappend ROWS [list T1 $y $e]
# T2: 7 units of MT0, 2 of MT1, 4 of MT2 and the diode MD, MD in the middle with MT1 and MT2 on
# both sides of it
set y 21.2
set kinds {MT0 MT0 MT0 MT2 MT2 MT1 MD MT1 MT2 MT2 MT0 MT0 MT0 MT0}
set items {}
set i 0
foreach k $kinds {
    set x [expr {($i - 6.5) * $pitch}]
    switch $k {
        MT0 { lappend items [list tailu $x 0 {D0 TAIL S1 VSS D2 TAIL G NG}] }
        MT1 { lappend items [list tailu $x 0 {D0 T1 S1 VSS D2 T1 G NG}] }
        MT2 { lappend items [list tailu $x 0 {D0 T2 S1 VSS D2 T2 G NG}] }
        MD  { lappend items [list mdu $x 0 {D IDCO S VSS G IDCO}] }
    }
    incr i
}
foreach x [list [expr {-7.5 * $pitch}] [expr {7.5 * $pitch}]] { lappend items [list tailu $x 0 {D0 VSS S1 VSS D2 VSS G VSS}] }
set e [row $y $items [list [list p -23.5 23.5 [expr {$y - 1.7}] VSS]] [list NG {-23.2 23.2} T1 {-22.2 0} T2 {0 22.2} IDCO {-21.0 0} VSS {-6.9 6.9}] {TAIL 1.2 VSS 1.2}]
lappend ROWS [list T2 $y $e]
set ytail_top [lindex $e 1]

# RF (rppd 0.5/40, IDCO to NG) stands left of the tail rows; CF (20 x 20, NG to VSS) right of them.
set xr -27.0; set yr 10.0
place rf $xr $yr
lassign [tpos rf R1 $xr $yr 0] x1 y1
lassign [tpos rf R2 $xr $yr 0] x2 y2
foreach {net tx ty xe} [list IDCO $x1 $y1 -21.0 NG $x2 $y2 -23.2] {
    R metal2 [expr {$tx-0.18}] [expr {$ty-0.3}] [expr {$tx+0.18}] [expr {$ty+0.3}]
    via 2 $tx $ty
    R metal3 [expr {$tx-0.2}] [expr {$ty-0.18}] [expr {max($tx,$xe)+0.2}] [expr {$ty+0.18}]
    lappend TRK($net) [list $ty [expr {$tx-0.2}] [expr {max($tx,$xe)+0.2}]]
}
set xf 36.0; set yf 10.0
place cf $xf $yf
# CF's top plate (TopMetal1) reaches NG through a TopMetal1 tab and a stack down to an M3 track.
set ynt [expr {$yf + 12.5}]
R metal3 23.0 [expr {$ynt-0.18}] 24.5 [expr {$ynt+0.18}]
lappend TRK(NG) [list $ynt 23.0 24.5]
lassign [stack 3 6 23.4 $ynt 0.6 0] xv yv
R metal6 [expr {$xv-0.9}] [expr {$ynt-1.0}] [expr {$xf}] [expr {$ynt+1.0}]
R metal6 [expr {$xf-2.0}] [expr {$yf}] [expr {$xf+2.0}] [expr {$ynt+1.0}]
# CF's bottom plate (Metal5) to the VSS tracks of T1 beneath it.
foreach t $TRK(VSS) {
    lassign $t yt a b
    if {abs($yt - $yf) < 9.0 && $b >= 29.9} { stack 3 5 29.0 $yt 0.6 0 }
}

# --- the cross-coupled pair: 48 units of 2 x 4/0.13 in three identical rows of 16, each ABBA ABBA
# ABBA ABBA (A = M1, B = M2) with a dummy unit at each end (drain, gate and source on VSS).
# Tank wires of the pair: each row's drain tracks (down) and gate tracks (up) of VP and VN are M3
# 1.4 um wide (at most 1.35 mA DC a side over three rows; <= 1 mA/um taken for M1-M5 at 125 C),
# 31 um from the far finger to the trunk stack: 0.088 x 31 / 1.4 = 2.0 ohm end to end, about 1 ohm
# seen by the average finger; TAIL 0.8 um, the rows joined by the TAIL strap on the axis.  The drain
# tracks lie TAIL, VN, VSS, VP from the fingers down, the gate tracks VN, VSS, VP up, 1.0 um apart (at
# 0.34 um their M3 sidewalls alone gave 22 fF VP-VN and 30 fF VP-VSS): VP meets VN only across a VSS
# track.  The p-tap lies above the row, so that the drain tracks start under the strips' feet and the
# risers beside TAIL stay short.
proc bigstack {x yt tw d} {
    set h [expr {$tw / 2.0}]
    R metal4 [expr {$x - $d*0.1}] [expr {$yt-$h}] [expr {$x + $d*2.6}] [expr {$yt+$h}]
    R via3 $x [expr {$yt-$h+0.08}] [expr {$x + $d*1.2}] [expr {$yt+$h-0.08}]
    R metal5 [expr {$x + $d*1.3}] [expr {$yt-0.85}] [expr {$x + $d*4.5}] [expr {$yt+0.85}]
    R via4 [expr {$x + $d*1.4}] [expr {$yt-$h+0.08}] [expr {$x + $d*2.5}] [expr {$yt+$h-0.08}]
    R via5 [expr {$x + $d*2.7}] [expr {$yt-0.75}] [expr {$x + $d*4.4}] [expr {$yt+0.75}]
}
set up 2.2
set pat {A B B A A B B A A B B A A B B A}
set PGAP 1.0   ;# pair track levels 1.0 um apart
set ypair [expr {$ytail_top + 9.5 + 1.98}]   ;# 3 x 0.66 um more for the wider drain-track gaps
set ypair0 $ypair
for {set r 0} {$r < 3} {incr r} {
    set items {}
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {($i - 7.5) * $up}]
        if {[lindex $pat $i] eq "A"} {
            lappend items [list pairu $x 0 {D0 VP S1 TAIL D2 VP G VN}]
        } else {
            lappend items [list pairu $x 0 {D0 VN S1 TAIL D2 VN G VP}]
        }
    }
    foreach x [list [expr {-8.5 * $up}] [expr {8.5 * $up}]] { lappend items [list pairu $x 0 {D0 VSS S1 VSS D2 VSS G VSS}] }
    set e [row $ypair $items [list [list pu -20.0 20.0 [expr {$ypair + 2.95}] VSS]] [list VP {-14.0 0} VN {0 14.0} TAIL {-1.6 1.6} VSS {-6.9 6.9}] \
        {VP 1.4 VN 1.4 TAIL 0.8} {TAIL VN VSS VP} $PGAP]
    lappend ROWS [list pair$r $ypair $e]
    if {$r == 0} { set epair0 $e }
    # each row's tracks up to the trunks: M3 -> M4 -> M5 -> TopMetal1 through via arrays (9 Via3,
    # 9 Via4 and 4 TopVia1 cuts a track), all under the trunk
    foreach t $TRK(VP) { lassign $t yt a b tw; if {$yt > [lindex $e 0] - 0.1 && $yt < [lindex $e 1] + 0.1} { bigstack -9.0 $yt $tw -1 } }
    foreach t $TRK(VN) { lassign $t yt a b tw; if {$yt > [lindex $e 0] - 0.1 && $yt < [lindex $e 1] + 0.1} { bigstack 9.0 $yt $tw 1 } }
    set ypair_last $ypair
    set ypair [expr {round(([lindex $e 1] + ($ypair - [lindex $e 0]) + 1.5) * 100.0) / 100.0}]   ;# on the 10 nm grid
}
set ytrunk0 [expr {[lindex $epair0 0] - 1.0}]

# --- CFIX (VP to VN): under the VP trunk; its bottom plate runs right to the VN trunk.
set ycfix [expr {round(([lindex $e 1] + $CFIXW / 2.0 + 2.0) * 100.0) / 100.0}]   ;# on the 10 nm grid, as every row above
place cfix -12.5 $ycfix
R metal5 -2.5 [expr {$ycfix-1.0}] [expr {$XT + $TW/2 + 0.6}] [expr {$ycfix+1.0}]
via 5 [expr {$XT + $TW/2}] $ycfix
set ybank [expr {$ycfix + $CFIXW / 2.0 + 0.6 + 1.0}]   ;# 0.6: the bottom plate beyond the MIM

# --- bank slices.  A slice: the switch on the axis, pull-down (nearer) and pull-up of each plate,
# mirrored; a p-tap under each pull-down, an n-well tap under each pull-up; the plate caps under
# the trunks.  One slice is one unit of the binary weight, so a bit is exact copies of its unit.
proc slice {y sw xpd xpu xtap cap hw xc gate a b} {
    global XS XD XK
    set items [list \
        [list pu [expr {-$xpu}] 0 [list D $a S VDD G $gate]] \
        [list pd [expr {-$xpd}] 0 [list D $a S VSS G $gate]] \
        [list pu $xpu 1 [list D $b S VDD G $gate]] \
        [list pd $xpd 1 [list D $b S VSS G $gate]]]
    if {$sw eq "swc"} {
        lappend items [list swc 0 0 [list D0 $a S1 $b D2 $a S3 $b D4 $a G $gate]]
    } else {
        lappend items [list swm 0 0 [list D $a S $b G $gate]]
    }
    set taps {}
    foreach s {-1 1} {
        # n-well round each pull-up, its tap below it
        set xu [expr {$s * $xpu}]
        R nwell [expr {$xu-1.3}] [expr {$y-1.65}] [expr {$xu+1.3}] [expr {$y+0.5}]
        lappend taps [list n [expr {$xu-0.9}] [expr {$xu+0.9}] -1.2 VDD]
        lappend taps [list p [expr {$s*$xtap - 0.5}] [expr {$s*$xtap + 0.5}] -1.2 VSS]
    }
    set taps2 {}
    foreach t $taps { lassign $t k x1 x2 yt net; lappend taps2 [list $k $x1 $x2 [expr {$y + $yt}] $net] }
    set e [row $y $items $taps2 [list $a [list [expr {-$XK-0.2}] [expr {-$XK-0.2}]] $b [list [expr {$XK+0.2}] [expr {$XK+0.2}]] \
        VSS [list [expr {-$XS-0.2}] [expr {$XS+0.2}]] VDD [list [expr {-$XD-0.2}] [expr {$XD+0.2}]]]]
    place $cap [expr {-$xc}] $y
    place $cap $xc $y
    plate $a -1 [expr {-$XK}] [expr {-$xc}] $y $hw
    plate $b 1 $XK $xc $y $hw
    return $e
}

# Coarse bank: bits 0..3 as 1, 2, 4, 8 slices of 28/0.13 and 7.5 um caps, 9.1 um apart.
set y [expr {$ybank + 4.6}]
for {set k 0} {$k < 4} {incr k} {
    for {set n 0} {$n < (1 << $k)} {incr n} {
        set e [slice $y swc 3.0 5.4 2.0 cc 4.35 $XC "CO\[$k\]" COA$k COB$k]
        lappend ROWS [list "co$k.$n" $y $e]
        set y [expr {$y + 9.1}]
    }
}
# A double mid slice: two units of one bit in one row (their plates are one node, as in the
# schematic): two switches about the axis, two pull-downs and two pull-ups a side, two caps a side.
proc dslice {y gate a b {swap 0}} {
    global XS XD XK
    set items [list \
        [list swm -0.6 0 [list D $a S $b G $gate]] \
        [list swm 0.6 1 [list D $b S $a G $gate]]]
    foreach s {-1 1} net [list $a $b] {
        set f [expr {$s > 0}]
        foreach x {2.2 3.8} { lappend items [list pd [expr {$s * $x}] $f [list D $net S VSS G $gate]] }
        foreach x {6.1 8.7} { lappend items [list pu [expr {$s * $x}] $f [list D $net S VDD G $gate]] }
        R nwell [expr {$s * 4.8}] [expr {$y-1.65}] [expr {$s * 10.0}] [expr {$y+0.5}]
    }
    set taps {}
    foreach s {-1 1} {
        lappend taps [list p [expr {$s*3.0 - 1.4}] [expr {$s*3.0 + 1.4}] [expr {$y-1.2}] VSS]
        foreach x {6.1 8.7} { lappend taps [list n [expr {$s*$x - 0.9}] [expr {$s*$x + 0.9}] [expr {$y-1.2}] VDD] }
    }
    # The two plate tracks overlap about the axis and take two levels; the nearer level goes to
    # A and B in turn, row by row, so that each plate sees the same wiring over the bit.
    set order [expr {$swap ? [list $b $a] : [list $a $b]}]
    set e [row $y $items $taps [list $a [list [expr {-$XK-0.2}] [expr {-$XK-0.2}]] $b [list [expr {$XK+0.2}] [expr {$XK+0.2}]] \
        VSS [list [expr {-$XS-0.2}] [expr {$XS+0.2}]] VDD [list [expr {-$XD-0.2}] [expr {$XD+0.2}]]] {} $order]
    foreach s {-1 1} net [list $a $b] {
        place cm [expr {$s * 9.7}] $y
        place cm [expr {$s * 13.2}] $y
        plate $net $s [expr {$s * $XK}] [expr {$s * 9.7}] $y 1.475
        R metal5 [expr {$s * 11.0}] [expr {$y-0.45}] [expr {$s * 11.9}] [expr {$y+0.45}]
    }
    return $e
}

# Mid bank: bits 0..5 as 1 .. 32 units of 1/0.13 and 1.75 um caps: bits 0 and 1 as single slices
# (one plate level, mirror images), the others as double slices, alternating, 6.1 um apart; the
# caps at +-9.7 and +-13.2 um under the trunks.
foreach k {0 1 1} n {0 0 1} {
    set e [slice $y swm 1.6 3.9 0.8 cm 1.475 9.7 "MI\[$k\]" MIA$k MIB$k]
    lappend ROWS [list "mi$k.$n" $y $e]
    set y [expr {$y + 6.1}]
}
for {set k 2} {$k < 6} {incr k} {
    for {set n 0} {$n < (1 << ($k - 1))} {incr n} {
        set e [dslice $y "MI\[$k\]" MIA$k MIB$k [expr {$n % 2}]]
        lappend ROWS [list "mi$k.$n" $y $e]
        set y [expr {$y + 6.1}]
    }
}
set ymid_top [lindex $e 1]

# --- fine divider: CS (16.2 um, VP to XP) under each trunk, its bottom plate on the XP strap;
# the 128 fine unit pairs above it, 8 a row (FI[k] drives the unit on XP and its mirror on XN);
# CX (19 um, XP to VSS) and RX (rppd 0.5/20, XP to VSS) outside the rows, on their XP and VSS tracks.
set ycs [expr {$ymid_top + 1.5 + 8.7 + 4.0}]
foreach s {-1 1} {
    place cs [expr {$s * $XC}] $ycs
    via 4 [expr {$s * $XK}] $ycs
}
set yf0 [expr {$ycs + 8.7 + 6.0}]
set XO 44.2   ;# fine rows' XP and VSS tracks run out to +-XO for CX and RX
for {set r 0} {$r < 16} {incr r} {
    set y [expr {$yf0 + $r * 9.8}]
    set items {}
    for {set j 0} {$j < 8} {incr j} {
        set k [expr {8 * $r + $j}]
        set x [expr {1.0 + 1.4 * $j}]
        lappend items [list fine [expr {-$x}] 0 [list D XP S XP G "FI\[$k\]"]]
        lappend items [list fine $x 1 [list D XN S XN G "FI\[$k\]"]]
    }
    # only the rows that CX (2, 3) and RX (6 on VSS, 8 and 9 on XP) reach run out to +-XO; the others
    # end at the XP/XN and VSS straps: 40 % less wiring on XP, which CS carries in series to the tank
    if {$r in {2 3 6 8 9}} {
        set fext [list XP [list [expr {-$XO}] [expr {-$XO}]] XN [list $XO $XO] VSS [list [expr {-$XO}] $XO]]
    } else {
        set fext [list XP [list [expr {-$XK-0.2}] [expr {-$XK-0.2}]] XN [list [expr {$XK+0.2}] [expr {$XK+0.2}]] VSS [list [expr {-$XS-0.2}] [expr {$XS+0.2}]]]
    }
    set e [row $y $items [list [list p -12.0 12.0 [expr {$y - 1.1}] VSS]] $fext]
    lappend ROWS [list fine$r $y $e]
}
set ytop [lindex $e 1]
foreach s {-1 1} net {XP XN} {
    # CS's bottom plate strap reaches down from the rows
    R metal4 [expr {$s*$XK-0.15}] $ycs [expr {$s*$XK+0.15}] [expr {$yf0}]
    # CX beside rows 1-3: bottom plate down to the VSS tracks under it, top plate to an XP track
    set xcx [expr {$s * 32.0}]
    set ycx [expr {$yf0 + 2.0 * 9.8}]
    place cx $xcx $ycx
    set top 0
    foreach t $TRK($net) {
        lassign $t yt a b
        if {abs($yt - $ycx) < 8.0 && !$top && (($s < 0 && $a <= -$XO) || ($s > 0 && $b >= $XO))} {
            lassign [stack 3 6 [expr {$s * 43.6}] $yt [expr {$s * 0.6}] 0] xv yv
            R metal6 [expr {$s * 41.0}] [expr {$yt-1.0}] [expr {$xv + $s * 0.9}] [expr {$yt+1.0}]
            set top 1
        }
    }
    foreach t $TRK(VSS) {
        lassign $t yt a b
        if {abs($yt - $ycx) < 9.0 && (($s < 0 && $a <= -$XO) || ($s > 0 && $b >= $XO))} { stack 3 5 [expr {$s * 36.0}] $yt [expr {$s * 0.6}] 0 }
    }
    # RX beside rows 5-7: R2 on a VSS track, R1 up an M2 riser to the next XP track
    set xrx [expr {$s * 24.0}]
    set yv [lindex [lindex $TRK(VSS) end-10] 0]
    foreach t $TRK(VSS) { lassign $t yt a b; if {$yt > $yf0 + 5 * 9.8 && (($s < 0 && $a <= -$XO) || ($s > 0 && $b >= $XO))} { set yv $yt; break } }
    lassign $DEV(rx,R2) rx2 ry2
    set yrx [expr {$yv - $ry2}]
    place rx $xrx $yrx
    lassign [tpos rx R1 $xrx $yrx 0] x1 y1
    R metal2 [expr {$xrx-0.18}] [expr {$yv-0.3}] [expr {$xrx+0.18}] [expr {$yv+0.3}]
    via 2 $xrx $yv
    foreach t $TRK($net) { lassign $t yt a b; if {$yt > $y1 && (($s < 0 && $a <= -$XO) || ($s > 0 && $b >= $XO))} { set yp $yt; break } }
    R metal2 [expr {$x1-0.18}] [expr {$y1-0.3}] [expr {$x1+0.18}] [expr {$yp+0.18}]
    via 2 $x1 $yp
}

# --- trunks (TopMetal1), from below the pair to the top of CS.
set ytrunk1 [expr {$ycs + 8.7}]
R metal6 [expr {-$XT-$TW}] $ytrunk0 [expr {-$XT}] $ytrunk1
R metal6 $XT $ytrunk0 [expr {$XT+$TW}] $ytrunk1
set trunk_len [expr {$ytrunk1 - $ytrunk0}]
set trunk_ohm [expr {0.018 * $trunk_len / $TW}]

# --- vertical straps (M4)
set yb0 -30.0
set yb1 [expr {$ytop + 5.0}]
foreach x [list [expr {-$XS}] $XS] { strap VSS $x $yb0 $yb1 0.5 }
foreach x [list [expr {-$XD}] $XD] { strap VDD $x $yb0 $yb1 0.5 }
strap TAIL 0.0 $yb0 [expr {$ypair_last + 6.0}] 3.0
strap T1 -22.2 $yb0 $yb1
strap T2 22.2 $yb0 $yb1
strap NG -23.2 $yb0 $yb1
strap NG 23.2 $yb0 $yb1
strap IDCO -21.0 $yb0 $yb1
strap XP [expr {-$XK}] $ycs $yb1
strap XN $XK $ycs $yb1
for {set k 0} {$k < 4} {incr k} { strap "CO\[$k\]" 0.0 $ybank $ymid_top }
# each bit's plates are one node, as in the schematic: the slices' plate stairs joined in M4
for {set k 0} {$k < 4} {incr k} { strap COA$k [expr {-$XK}] $ybank $ymid_top 0.3; strap COB$k $XK $ybank $ymid_top 0.3 }
for {set k 0} {$k < 6} {incr k} { strap MIA$k [expr {-$XK}] $ybank $ymid_top 0.3; strap MIB$k $XK $ybank $ymid_top 0.3 }
for {set k 0} {$k < 6} {incr k} { strap "MI\[$k\]" 0.0 $ybank $ymid_top }

# --- ports, labelled on metal in the top cell
proc tracklabel {net lay x} {
    global TRK
    lassign [lindex $TRK($net) 0] yt a b
    if {$x < $a || $x > $b} { set x [expr {($a + $b) / 2.0}] }
    if {$lay eq "metal4"} {
        # beside the strap's via, on a short stub of the strap's metal
        R metal4 [expr {$x-0.2}] $yt [expr {$x+0.2}] [expr {$yt+0.8}]
        set yt [expr {$yt + 0.55}]
    }
    plabel $net $lay $x $yt
}
plabel VP metal6 [expr {-$XT-$TW/2}] [expr {$ytrunk0 + 1.0}]
plabel VN metal6 [expr {$XT+$TW/2}] [expr {$ytrunk0 + 1.0}]
tracklabel VDD metal4 [expr {-$XD}]
tracklabel VSS metal3 0.0   ;# on T0's wide VSS track, where the tail current leaves
tracklabel IDCO metal4 -21.0
tracklabel "AMP\[0\]" metal3 -3.0
tracklabel "AMP\[1\]" metal3 3.0
for {set k 0} {$k < 4} {incr k} { tracklabel "CO\[$k\]" metal4 0.0 }
for {set k 0} {$k < 6} {incr k} { tracklabel "MI\[$k\]" metal4 0.0 }
for {set k 0} {$k < 128} {incr k} { tracklabel "FI\[$k\]" metal3 0.0 }

# --- write
foreach r $ROWS { puts "ROW $r" }
select top cell
set bb [box values]
puts [format "AREA %.2f x %.2f um = %.0f um2" [expr {[lindex $bb 2]-[lindex $bb 0]}] [expr {[lindex $bb 3]-[lindex $bb 1]}] \
    [expr {([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])}]]
puts [format "TRUNK TopMetal1 %.1f um wide, %.1f um long: %.2f ohm a side end to end" $TW $trunk_len $trunk_ohm]
save $TOP
gds write $TOP.gds
quit -noprompt
