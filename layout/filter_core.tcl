# filter_core layout
#
# Run from build/layout (Magic batch, kit rc file); writes filter_core.mag, its cells,
# filter_core.gds and the flat extraction filter_core.ext.spice there.
# Layers: Metal1-2 inside the kit's devices, Metal3 device bars, Metal4 vertical lanes,
# Metal5 horizontal tracks, the cmfb's straps and the capacitors' bottom plates, TopMetal1
# b-node buses and bottom-plate pads, TopMetal2 array strips.

# --- device sizes (um); total widths as in the schematics, w per finger below ---
# switch_bank.sch: 8 RF switches 168/0.13 ng 32; 8 compensation switches 20/0.13 ng 5;
# compensation capacitors 18.6 x 18.6
set sw_w 168.0 ; set sw_l 0.13 ; set sw_nf 32
set swc_w 20.0 ; set swc_l 0.13 ; set swc_nf 5
set cc_side 18.6
# phase_driver.sch: four tapered inverters {wn nfn wp nfp}, l 0.13
set drv_stages {{1.12 1 1.96 1} {3.17 1 8.15 2} {15.5 4 28.0 6} {56.0 12 146.0 30}}
set drv_l 0.13
# gm_slice.sch: tails 20/0.5 ng 4, pair 20/0.35 ng 4, loads 6/1 ng 2, rppd 1 x 6.5
set gm_tail {20.0 0.5 4} ; set gm_pair {20.0 0.35 4} ; set gm_load {6.0 1.0 2}
set gm_rd {1.0 6.5}
# cmfb_core.sch: sense rhigh 0.5 x 36.75, each bypassed by a MIM 12.9 x 12.9 (CS); bias
# pmos 32/2 ng 4 with rhigh 1 x 11; tails 32/2 ng 4 into one node t; pair 64/1 ng 4; nmos
# sinks and their diode 48/8 ng 2, the diode fed by pmos 48/2 ng 6 through rppd 1 x 14;
# nmos cascodes 20/1; pmos mirror 16/2 ng 2 with cascodes 16/0.5 and rhigh 1 x 4; zero
# rppd 1 x 4.5; MOS capacitors 100/5 ng 5, {pmos nmos} on z (columns: cmfb_right)
set cm_rs {0.5 36.75} ; set cm_cs 12.9 ; set cm_bias {32.0 2.0 4} ; set cm_rb {1.0 11.0}
set cm_tail {32.0 2.0 4} ; set cm_pair {64.0 1.0 4}
set cm_bx {48.0 2.0 6} ; set cm_rbc {1.0 14.0} ; set cm_sink {48.0 8.0 2}
set cm_casn {20.0 1.0 1} ; set cm_mir {16.0 2.0 2} ; set cm_casp {16.0 0.5 1}
set cm_rcp {1.0 4.0} ; set cm_rz {1.0 4.5}
set cm_cu {100.0 5.0 5} ; set cm_cz {13 13}
# bb_pair.sch: C_f 44 units between a and b (22 with the top plate on each), C_g 10 units
# from each node to vss; 25.5 x 25.5
set cu_side 25.5

# --- floorplan (um) ---
set trw 0.8         ;# channel track width
set trp 1.4         ;# channel track pitch
set gap 2.0         ;# between columns
# baseband array: 22 columns x 6 rows of units hold the 128 units of both pairs, the two
# compensation capacitors and two dummies of their size
set NC 22 ; set NR 6
set P 27.4          ;# column pitch: MIM 25.5 and 1.9 (Metal5 plates 0.7 apart: wide-metal space 0.6)
set rgap {5.0 1.9 5.0 1.9 5.0}  ;# between rows; 5.0 holds bottom-plate pads 1.64 from both top plates
set sp 5.48         ;# five TopMetal2 strip places a column
set sw 2.5          ;# strip width: a 1.9 um TopVia2 landing inside
# dummy MIM strips at the array's edge, 1.9 um from the edge units as the units are from
# each other; 2.5 um wide, the narrowest whose top plate (0.2 inside the MIM) holds a
# TopVia2 landing (1.9 um), which ties it to vss; a ring of units would cost 30,000 um2
set dw 2.5

# --- drawing helpers ---
proc g5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc pr {layer x1 y1 x2 y2} {
    box [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    paint $layer
}
# via stack from metal lo to metal hi centred at (x, y), cut region w x h
proc vstack {x y w h lo hi} {
    for {set k $lo} {$k < $hi} {incr k} {
        set cw $w ; set ch $h ; set m 0.1
        if {$k == 5} { set cw [expr {max($w, 1.0)}] ; set ch [expr {max($h, 1.0)}] ; set m 0.4 }
        if {$k == 6} { set cw [expr {max($w, 2.0)}] ; set ch [expr {max($h, 2.0)}] ; set m 0.5 }
        pr metal$k [expr {$x - $cw/2 - $m}] [expr {$y - $ch/2 - $m}] [expr {$x + $cw/2 + $m}] [expr {$y + $ch/2 + $m}]
        pr via$k [expr {$x - $cw/2}] [expr {$y - $ch/2}] [expr {$x + $cw/2}] [expr {$y + $ch/2}]
        pr metal[expr {$k + 1}] [expr {$x - $cw/2 - $m}] [expr {$y - $ch/2 - $m}] [expr {$x + $cw/2 + $m}] [expr {$y + $ch/2 + $m}]
    }
}
set portlabels {}
proc plabel {name layer x y {port 1}} {
    lappend ::portlabels [list $name $layer $x $y $port]
    box [g5 $x]um [g5 $y]um [g5 $x]um [g5 $y]um
    label $name c $layer
    if {$port} { port make }
}

# A kit device cell: make it once, save it, read back its labels and Metal2 shapes.
array set devinfo {}
proc mkdev {dev params} {
    global devinfo
    set c [magic::gencell_makecell sg13g2::$dev {*}$params]
    if {[info exists devinfo($c)]} { return $c }
    set here [cellname list self]
    load $c
    save
    load $here
    set f [open $c.mag] ; set txt [read $f] ; close $f
    set sc [expr {[regexp {magscale 1 2} $txt] ? 0.005 : 0.01}]
    set labs {} ; set m2 {} ; set sec ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ -?\d+ (\S+)} $line -> x y nm]} {
            lappend labs $nm [expr {$x * $sc}] [expr {$y * $sc}]
        } elseif {$sec eq "metal2" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b cc d]} {
            lappend m2 [list [expr {$a * $sc}] [expr {$b * $sc}] [expr {$cc * $sc}] [expr {$d * $sc}]]
        }
    }
    set devinfo($c) [list $labs $m2]
    return $c
}

# Union y-range of the Metal2 shapes under label x (S/D strip) and below ymax.
proc strip_range {m2 x ymax} {
    set lo 1e9 ; set hi -1e9
    foreach q $m2 {
        lassign $q a b c d
        if {$a <= $x && $x <= $c && $d <= $ymax} {
            set lo [expr {min($lo, $b)}] ; set hi [expr {max($hi, $d)}]
        }
    }
    return [list $lo $hi]
}

# Union box of the Metal2 shapes under label x and below ymax.
proc strip_box {m2 x ymax} {
    set x1 1e9 ; set y1 1e9 ; set x2 -1e9 ; set y2 -1e9
    foreach q $m2 {
        lassign $q a b c d
        if {$a <= $x && $x <= $c && $d <= $ymax} {
            set x1 [expr {min($x1, $a)}] ; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}] ; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# A column cell: devices stacked top-down, each terminal on a Metal3 bar that runs
# right to the Metal4 lane of its net. lanes: {net width ...}. Devices:
# {kind params {term net ...}}, kind nmos/pmos (D G S B) or rppd/rhigh (R1 R2 B).
array set colinfo {}
proc mkcol {name devs lanes} {
    global colinfo
    cellname create $name
    load $name
    # lane positions
    set lx 0.3
    array unset lane
    # a lane named - is only space between its neighbours
    foreach {net w} $lanes {
        if {$net ne "-"} { set lane($net) [list $lx [expr {$lx + $w}]] }
        set lx [expr {$lx + $w + 0.3}]
    }
    set lanes_end $lx
    array unset lspan
    set y 0.0 ; set wmax $lanes_end
    foreach d $devs {
        lassign $d kind params terms split
        set split [expr {$split eq "split" && $kind in {nmos pmos} && [dict get $params w] >= 2.5}]
        switch $kind {
            nmos - pmos {
                # guard ring 0.18 um further out than the generator's minimum (pSD.i, pSD.j);
                # shorter S/D via columns clear the gate contacts of long devices (M2.b)
                set extra {m 1 guard 1 gate_ring 0 conn_gates 1 topc 1 botc 0 diff_gate_space 0.25 diff_tap_space 0.35}
                if {[dict get $params l] > 0.13} { lappend extra viasrc 90 viadrn 90 }
                # split: Metal2 only on the drains' lower third and the sources' upper
                # third, so that drain and source strips face each other on Metal1 alone,
                # and contacts on the middle 70 % of each finger (a quarter less Metal1
                # beside the other terminal; the silicided ends add well under 1 % to R_on)
                if {$split} { lappend extra viadrn +30 viasrc -30 diffcov 70 }
                set c [mkdev sg13_lv_$kind [concat $params $extra]]
            }
            default { set c [mkdev $kind [concat $params {m 1 bar 0}]] }
        }
        # bounding box relative to the cell origin
        box 0 0 0 0
        getcell $c child 0 0 parent 0 0
        lassign [box values] bx1 by1 bx2 by2
        delete
        set ox [expr {-$bx1}] ; set oy [expr {$y - $by2}]
        box 0 0 0 0
        getcell $c child 0 0 parent [g5 $ox]um [g5 $oy]um
        set wmax [expr {max($wmax, $bx2 - $bx1)}]
        lassign $::devinfo($c) labs m2
        set L {} ; foreach {nm lxp lyp} $labs { lappend L [list $nm [expr {$lxp + $ox}] [expr {$lyp + $oy}]] }
        set bars {}
        if {$kind eq "nmos" || $kind eq "pmos"} {
            # contact columns and gate contacts from the labels; the gate's Metal2 bar is
            # 0.29 um tall about its labels
            set gy 0 ; set gxs {} ; set dxs {} ; set sxs {}
            foreach l $L {
                lassign $l nm xx yy
                if {[string match G* $nm]} { lappend gxs $xx ; set gy $yy }
                if {[string match D* $nm]} { lappend dxs $xx }
                if {[string match S* $nm]} { lappend sxs $xx }
                if {$nm eq "B"} { set bx $xx ; set byy $yy }
            }
            set gb1 [expr {$gy - 0.145}] ; set gb2 [expr {$gy + 0.145}]
            # the generator labels all but the last contact column: even columns drain
            set nf [dict get $params nf]
            set xs [lsort -real [concat $dxs $sxs]]
            set x0 [lindex $xs 0]
            set pitch [expr {[llength $xs] > 1 ? [lindex $xs 1] - $x0 : 0}]
            set dxs {} ; set sxs {}
            for {set k 0} {$k <= $nf} {incr k} {
                if {$k % 2 == 0} { lappend dxs [expr {$x0 + $k * $pitch}] } else { lappend sxs [expr {$x0 + $k * $pitch}] }
            }
            lassign [strip_range $m2 [expr {[lindex $dxs 0] - $ox}] [expr {$gb1 - $oy - 0.1}]] yb yt
            set yb [expr {$yb + $oy}] ; set yt [expr {$yt + $oy}]
            # Metal3 lines run in parallel: 0.24 um apart (M3.e)
            set bw [expr {min(2.0, ($yt - $yb - 0.24) / 2.0)}]
            # gate: vias on each finger's contact (Metal2 grown to its minimum area)
            set xl [expr {[lindex $gxs 0] - 0.15}]
            foreach xx $gxs {
                if {$nf == 1} { pr metal2 [expr {$xx - 0.3}] $gb1 [expr {$xx + 0.3}] $gb2 }
                pr via2 [expr {$xx - 0.1}] [expr {$gb1 + 0.045}] [expr {$xx + 0.1}] [expr {$gb2 - 0.045}]
            }
            lappend bars [dict get $terms G] $xl [expr {$gb1 + 0.04}] [expr {$gb1 + 0.45}]
            pr metal3 $xl [expr {$gb1 + 0.04}] [expr {[lindex $gxs end] + 0.15}] [expr {$gb1 + 0.45}]
            set dl [expr {min([lindex $dxs 0], [lindex $sxs 0]) - 0.15}]
            set dr [expr {[lindex $xs 0] + $nf * $pitch + 0.15}]
            if {$split} {
                # each bar on its own strips' Metal2: drain low, source next to the gate
                lassign [strip_range $m2 [expr {[lindex $sxs 0] - $ox}] [expr {$gb1 - $oy - 0.1}]] sb st
                set sb [expr {$sb + $oy}] ; set st [expr {min($st + $oy, $gb1 - 0.2)}]
                if {$yt > $sb - 0.24} { error "$name: split strips overlap ($yb $yt, $sb $st)" }
                # Metal1 under the vias where they pass the shortened contacts (V1.c, V1.c1)
                foreach xx [concat $dxs $sxs] {
                    lassign [strip_box $m2 [expr {$xx - $ox}] [expr {$gb1 - $oy - 0.1}]] a b c e
                    pr metal1 [expr {$a + $ox - 0.01}] [expr {$b + $oy - 0.05}] [expr {$c + $ox + 0.01}] [expr {$e + $oy + 0.05}]
                }
                set d1 $yb ; set d2 $yt ; set s1 $sb ; set s2 $st
            } else {
                # drain on the upper part of the strips, source on the lower part
                set yt [expr {min($yt, $gb1 - 0.2)}]
                set d1 [expr {$yt - $bw}] ; set d2 $yt ; set s1 $yb ; set s2 [expr {$yb + $bw}]
            }
            foreach xx $dxs { pr via2 [expr {$xx - 0.1}] [expr {max($d1, $yb + 0.045)}] [expr {$xx + 0.1}] [expr {$d2 - 0.045}] }
            set sv2 [expr {$split ? $s2 - 0.045 : min($s2, $yt - 0.045)}]
            foreach xx $sxs { pr via2 [expr {$xx - 0.1}] [expr {$s1 + 0.045}] [expr {$xx + 0.1}] $sv2 }
            pr metal3 $dl $d1 $dr $d2
            pr metal3 $dl $s1 $dr $s2
            lappend bars [dict get $terms D] $dl $d1 $d2
            lappend bars [dict get $terms S] $dl $s1 $s2
        } else {
            foreach l $L {
                lassign $l nm xx yy
                if {$nm eq "R1" || $nm eq "R2"} {
                    pr metal2 [expr {$xx - 0.2}] [expr {$yy - 0.2}] [expr {$xx + 0.2}] [expr {$yy + 0.2}]
                    pr via2 [expr {$xx - 0.1}] [expr {$yy - 0.1}] [expr {$xx + 0.1}] [expr {$yy + 0.1}]
                    lappend bars [dict get $terms $nm] [expr {$xx - 0.2}] [expr {$yy - 0.15}] [expr {$yy + 0.15}]
                }
                if {$nm eq "B"} { set bx $xx ; set byy $yy }
            }
        }
        # body: the guard ring's lower side, brought down to Metal3 below the ring
        pr metal1 [expr {$bx - 0.4}] [expr {$byy - 0.5}] [expr {$bx + 0.4}] [expr {$byy + 0.08}]
        pr via1 [expr {$bx - 0.15}] [expr {$byy - 0.45}] [expr {$bx + 0.15}] [expr {$byy - 0.15}]
        pr metal2 [expr {$bx - 0.3}] [expr {$byy - 0.5}] [expr {$bx + 0.3}] [expr {$byy - 0.1}]
        pr via2 [expr {$bx - 0.15}] [expr {$byy - 0.45}] [expr {$bx + 0.15}] [expr {$byy - 0.15}]
        lappend bars [dict get $terms B] [expr {$bx - 0.3}] [expr {$byy - 0.5}] [expr {$byy - 0.1}]
        # bars run to their lane; a via3 on the lane
        foreach {net xl y1 y2} $bars {
            if {![info exists lane($net)]} { error "$name: no lane for $net" }
            lassign $lane($net) a b
            pr metal3 [expr {min($a, $xl)}] $y1 [expr {max($b, $xl + 0.4)}] $y2
            pr via3 [expr {$a + 0.05}] $y1 [expr {$b - 0.05}] $y2
            if {[info exists lspan($net)]} {
                lassign $lspan($net) lo hi
                set lspan($net) [list [expr {min($lo, $y1)}] [expr {max($hi, $y2)}]]
            } else {
                set lspan($net) [list $y1 $y2]
            }
        }
        set y [expr {$oy + $by1 - 1.5}]
    }
    set h [expr {-$y}]
    # each lane spans its own bars only (short internal nets, little coupling); the
    # level above extends it to its track or bus
    set info {}
    foreach {net w} $lanes {
        if {$net eq "-"} continue
        lassign $lane($net) a b
        lassign $lspan($net) lo hi
        pr metal4 $a $lo $b $hi
        lappend info $net [list $a $b $lo $hi]
    }
    set colinfo($name) [list $info [expr {max($wmax, $lanes_end)}] $h]
    save
    return $name
}

# Place a column with its top-left corner at (x, ytop); returns {net {xa xb ylo yhi} ...}
# in the parent. flip mirrors it left to right.
proc putcol {col inst x ytop {flip 0}} {
    global colinfo
    lassign $colinfo($col) lanes w h
    box 0 0 0 0
    if {$flip} {
        getcell $col h child 0 0 parent [g5 [expr {$x + $w}]]um [g5 $ytop]um
    } else {
        getcell $col child 0 0 parent [g5 $x]um [g5 $ytop]um
    }
    identify $inst
    set out {}
    foreach {net ab} $lanes {
        lassign $ab a b lo hi
        set lo [expr {$ytop + $lo}] ; set hi [expr {$ytop + $hi}]
        if {$flip} {
            lappend out $net [list [expr {$x + $w - $b}] [expr {$x + $w - $a}] $lo $hi]
        } else {
            lappend out $net [list [expr {$x + $a}] [expr {$x + $b}] $lo $hi]
        }
    }
    return $out
}

# per-finger width on the 10 nm grid
proc wf {w nf} { return [format %.2f [expr {$w / $nf}]] }
proc mos {kind wl terms {split ""}} {
    lassign $wl w l nf
    return [list $kind [list w [wf $w $nf] l $l nf $nf] $terms $split]
}

# --- leaf columns ---
cellname create scratch
load scratch

# gm_slice: tails, pair, degeneration, loads
set gm_devs [list \
    [mos pmos $gm_tail {D sp G vtail S vdd B vdd}] \
    [mos pmos $gm_tail {D sn G vtail S vdd B vdd}] \
    [mos pmos $gm_pair {D outn G inp S sp B sp}] \
    [mos pmos $gm_pair {D outp G inn S sn B sn}] \
    [list rppd [list w [lindex $gm_rd 0] l [lindex $gm_rd 1]] {R1 sp R2 sn B vss}] \
    [mos nmos $gm_load {D outn G vctl S vss B vss}] \
    [mos nmos $gm_load {D outp G vctl S vss B vss}]]
# b lanes between two supply lanes: each b node meets a supply, its partner and the other
# pair's two nodes once over an I and a Q slice (equal C_BB)
mkcol gm_slice $gm_devs {vdd 0.5 inp 0.3 outp 0.3 outn 0.3 inn 0.3 vss 0.5 vtail 0.3 vctl 0.3 sp 0.3 sn 0.3}
# the row's end dummies: the same devices, every terminal on its supply
set dum {}
foreach d $gm_devs {
    lassign $d kind params terms
    set n [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    lappend dum [list $kind $params [list D $n G $n S $n B $n R1 $n R2 $n]]
}
mkcol gm_dummy $dum {vdd 0.5 vss 0.5}

# phase_driver: four inverters, in -> d1 -> d2 -> d3 -> out
set drv_devs {}
set nets {in d1 d2 d3 out}
foreach st $drv_stages a [lrange $nets 0 3] b [lrange $nets 1 4] {
    lassign $st wn nfn wp nfp
    lappend drv_devs [mos nmos [list $wn $drv_l $nfn] [list D $b G $a S vss B vss] split]
    lappend drv_devs [mos pmos [list $wp $drv_l $nfp] [list D $b G $a S vdd B vdd] split]
}
# the output lane apart from the stage inputs and the supplies
mkcol phase_driver $drv_devs {in 0.3 - 0.6 d1 0.3 - 0.4 d2 0.3 - 0.4 d3 0.4 - 0.6 vss 1.0 vdd 1.0 - 2.0 out 1.0}

# switch_bank halves: rf line to b_k on g_k, compensation node c to b_k on g_k
proc swhalf {name bmain bcomp} {
    global sw_w sw_l sw_nf swc_w swc_l swc_nf
    set devs {}
    foreach k {1 2 3 4} bm $bmain bc $bcomp {
        lappend devs [mos nmos [list $sw_w $sw_l $sw_nf] [list D rf G g$k S $bm B vss] split]
        lappend devs [mos nmos [list $swc_w $swc_l $swc_nf] [list D c G g$k S $bc B vss] split]
    }
    # c over the compensation switches, the RF lane apart, gate lanes spaced, b lanes
    # beyond a vss lane
    mkcol $name $devs {c 0.6 - 1.5 rf 2.0 - 3.0 g1 0.6 - 1.2 g2 0.6 - 1.2 g3 0.6 - 1.2 g4 0.6 - 1.5 vss 0.6 - 0.6 b1 1.5 b2 1.5 b3 1.5 b4 1.5}
}
swhalf sw_rfp {b1 b2 b3 b4} {b1 b4 b3 b2}
swhalf sw_rfn {b3 b4 b1 b2} {b3 b2 b1 b4}

# --- cmfb (the core's common-mode loop) ---
# columns: sense resistors (one a column); pair with its tails and the bias resistor;
# sinks below their diode's source MBX; bias diode and cascodes; mirror and zero
# resistors. Each matched pair shares a column, with like neighbours.
proc res {kind wl terms} { return [list $kind [list w [lindex $wl 0] l [lindex $wl 1]] $terms] }
mkcol cmfb_rs [list [res rhigh $cm_rs {R1 s R2 sc B vss}]] {s 0.3 sc 0.3 vss 0.4}
mkcol cmfb_pair [list \
    [res rhigh $cm_rb {R1 vss R2 nb B vss}] \
    [mos pmos $cm_tail {D t G nb S vdd B vdd}] \
    [mos pmos $cm_pair {D f2 G vcm S t B t}] \
    [mos pmos $cm_pair {D f1 G sc S t B t}] \
    [mos pmos $cm_tail {D t G nb S vdd B vdd}]] {sc 0.3 vcm 0.3 t 0.3 nb 0.3 f1 0.3 f2 0.3 vdd 0.5 vss 0.5}
mkcol cmfb_sink [list \
    [mos pmos $cm_bx {D nbc G nb S vdd B vdd}] \
    [mos nmos $cm_sink {D f2 G nd S vss B vss}] \
    [mos nmos $cm_sink {D nd G nd S vss B vss}] \
    [mos nmos $cm_sink {D f1 G nd S vss B vss}]] {f1 0.3 f2 0.3 nd 0.3 nb 0.3 nbc 0.3 vdd 0.5 vss 0.5}
# the bias diode level with the tails' and MBX's gates; the cascodes below their gate
# resistor, near their pair's drains
mkcol cmfb_bias [list \
    [mos pmos $cm_bias {D nb G nb S vdd B vdd}] \
    [res rppd $cm_rbc {R1 nd R2 nbc B vss}] \
    [mos nmos $cm_casn {D vctl G nbc S f2 B vss}] \
    [mos nmos $cm_casn {D a G nbc S f1 B vss}]] {f1 0.3 f2 0.3 nb 0.3 nd 0.3 nbc 0.3 a 0.3 vctl 0.3 vdd 0.5 vss 0.5}
# mirror about its middle: MP3C MP3 MP4 MP4C; vctl's resistor to z last, next to the
# switch bank that the z track passes under
mkcol cmfb_load [list \
    [res rhigh $cm_rcp {R1 pg R2 a B vss}] \
    [mos pmos $cm_casp {D pg G a S x5 B x5}] \
    [mos pmos $cm_mir {D x5 G pg S vdd B vdd}] \
    [mos pmos $cm_mir {D x6 G pg S vdd B vdd}] \
    [mos pmos $cm_casp {D vctl G a S x6 B x6}] \
    [res rppd $cm_rz {R1 vctl R2 z B vss}]] {a 0.3 vctl 0.3 pg 0.3 x5 0.3 x6 0.3 z 0.6 vdd 0.5 vss 0.5}
# the columns in their order beside the gm row, each with its lanes' map: to a b bus, a
# channel track or a port (port:NAME); a lane left out of the map is the block's own net,
# strapped on Metal5 across the columns that share it
set cmfb_row {
    cmfb_rs   xrs1 {s b1 vss vss}
    cmfb_rs   xrs2 {s b2 vss vss}
    cmfb_rs   xrs3 {s b3 vss vss}
    cmfb_rs   xrs4 {s b4 vss vss}
    cmfb_pair xcmp {vcm port:vcm vdd vdd vss vss}
    cmfb_sink xcms {vdd vdd vss vss}
    cmfb_bias xcmb {vdd vdd vss vss}
    cmfb_load xcml {vctl vctl z z vdd vdd vss vss}
}
# MOS capacitors in columns of four right of the switch bank, on the z track, PMOS above
# NMOS: left of the centred switch bank there is room for the gm row and the cmfb alone,
# and z (150 pF) bears the crossing that vctl would not
set units {}
lassign $cm_cz np nn
for {set k 0} {$k < $np} {incr k} { lappend units [mos pmos $cm_cu {D vdd G z S vdd B vdd}] }
for {set k 0} {$k < $nn} {incr k} { lappend units [mos nmos $cm_cu {D vss G z S vss B vss}] }
set cmfb_right {}
for {set k 0} {$k * 4 < [llength $units]} {incr k} {
    set devs [lrange $units [expr {4 * $k}] [expr {4 * $k + 3}]]
    set lanes {}
    foreach {n w} {z 1.0 vdd 0.5 vss 0.5} {
        if {[string first " $n " " [join [concat {*}[lmap d $devs {lindex $d 2}]]] "] >= 0} { lappend lanes $n $w }
    }
    mkcol cmfb_cap$k $devs $lanes
    lappend cmfb_right cmfb_cap$k xcc$k {z z vdd vdd vss vss}
}

# capacitors: the unit of bb_pair, the compensation capacitor, the cmfb's sense bypass
set cunit [mkdev cap_cmim [list w $cu_side l $cu_side lmax 100 wmax 100]]
set ccomp [mkdev cap_cmim [list w $cc_side l $cc_side lmax 100 wmax 100]]
set csense [mkdev cap_cmim [list w $cm_cs l $cm_cs lmax 100 wmax 100]]
# the width that the columns right of the switch bank take
set wright 0.0
foreach {col inst map} $cmfb_right { set wright [expr {$wright + [lindex $colinfo($col) 1] + $gap}] }

# --- top cell ---
cellname create filter_core
load filter_core

# channel tracks, bottom up; the four gate tracks spread over six places of the pitch
# (extra space before a track); z lowest, where the gate lanes do not cross it, wide: it
# passes under the switch bank to the MOS capacitors (2 um: 6 ohm against RZ's 1.2 kohm)
set tracks {z vss vdd vtail vctl g1 g2 g3 g4}
set tgap {g2 0.935 g3 0.935 g4 0.93}
set twide {z 2.0}
set ty 1.1
foreach t $tracks {
    if {[dict exists $tgap $t]} { set ty [expr {$ty + [dict get $tgap $t]}] }
    set w [expr {[dict exists $twide $t] ? [dict get $twide $t] : $trw}]
    set trk($t) [list $ty [expr {$ty + $w}]] ; set span($t) {} ; set ty [expr {$ty + $w + $trp - $trw}]
}
set chan_top $ty
# columns hang from ytc
set hmax 0.0
foreach c [array names colinfo] { set hmax [expr {max($hmax, [lindex $colinfo($c) 2])}] }
set ytc [expr {$chan_top + 2.0 + $hmax}]
# b buses on TopMetal1, bottom up: a vss shield, b1, b3, a vss shield, b2, b4, the array's
# lower dummy strip; each bus between its partner and vss, 2 um apart
set yc [expr {$ytc + 3.0}]
foreach n {s0 b1 b3 s1 b2 b4} w {2.0 4.0 4.0 2.0 4.0 4.0} {
    set yc [expr {$yc + $w / 2.0}]
    set bus($n) [list [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}]]
    set yc [expr {$yc + $w / 2.0 + 2.0}]
}
# array: MIM of the units from XA to XR, YA to YT; the vss band's lower edge at YB
set X0 4.0
set XA [expr {$X0 + 1.0}]
set XR [expr {$XA + $NC * $P - 1.9}]
set XW [expr {$NC * $P}]
set xc [expr {($XA + $XR) / 2.0}]
set YB [expr {[lindex $bus(b4) 1] + 2.0 - 0.8}]
set YA [expr {$YB + 0.6 + $dw + 1.9}]

# a lane down to its channel track
proc tap {net ab} {
    global trk span
    lassign $ab a b lo hi
    lassign $trk($net) t1 t2
    pr metal4 $a $t1 $b [expr {$lo + 0.1}]
    pr via4 [expr {$a + 0.05}] [expr {$t1 + 0.05}] [expr {$b - 0.05}] [expr {$t2 - 0.05}]
    lappend span($net) $a $b
}
# a lane up to its b bus: Via4 just below the TopVia1, both on a Metal5 pad
proc tapbus {net ab} {
    global bus
    lassign $ab a b lo hi
    lassign $bus($net) y1 y2
    set yc [expr {($y1 + $y2) / 2.0}] ; set xl [expr {($a + $b) / 2.0}]
    set hw [expr {max(0.9, ($b - $a) / 2.0 + 0.1)}]
    pr metal4 $a [expr {$hi - 0.1}] $b [expr {$yc - 0.6}]
    pr via4 [expr {$a + 0.05}] [expr {$yc - 1.2}] [expr {$b - 0.05}] [expr {$yc - 0.7}]
    pr metal5 [expr {$xl - $hw}] [expr {$yc - 1.4}] [expr {$xl + $hw}] [expr {$yc + 0.9}]
    pr via5 [expr {$xl - 0.5}] [expr {$yc - 0.4}] [expr {$xl + 0.5}] [expr {$yc + 0.6}]
}
# a compensation lane up to the jog below the buses (drawn with its capacitor)
proc tapcap {net ab} {
    global capl yj
    lassign $ab a b lo hi
    pr metal4 $a [expr {$hi - 0.1}] $b [expr {$yj + 0.5}]
    pr via4 [expr {$a + 0.05}] [expr {$yj - 0.3}] [expr {$b - 0.05}] [expr {$yj + 0.3}]
    set capl($net) [expr {($a + $b) / 2.0}]
}
# a lane down to the lower edge, labelled as a port
proc tapport {name ab} {
    lassign $ab a b lo hi
    pr metal4 $a 0.0 $b [expr {$lo + 0.1}]
    plabel $name metal4 [expr {($a + $b) / 2.0}] 0.3
}
# connect the lanes of a placed column by its net map
proc hook {col lanes x map} {
    foreach {ln ab} $lanes {
        if {![dict exists $map $ln]} continue
        set net [dict get $map $ln]
        if {[string match b? $net]} {
            tapbus $net $ab
        } elseif {$net in {cp cn}} {
            tapcap $net $ab
        } elseif {[string match port:* $net]} {
            tapport [string range $net 5 end] $ab
        } else {
            tap $net $ab
        }
    }
}

# the compensation nets' jog, between the columns and the buses
set yj [expr {$ytc - 2.0}]
# gm row: dummy, I Q I Q I Q I Q, Q I Q I Q I Q I, dummy (common centroid)
set wgm [lindex $colinfo(gm_slice) 1]
set wgd [lindex $colinfo(gm_dummy) 1]
set x [expr {$X0 + 2.0}]
set l [putcol gm_dummy xgd0 $x $ytc]
hook gm_dummy $l $x {vdd vdd vss vss}
set x [expr {$x + $wgd + $gap}]
set order {I Q I Q I Q I Q Q I Q I Q I Q I}
set ni 0 ; set nq 0
foreach s $order {
    if {$s eq "I"} {
        set map {inp b4 inn b2 outp b1 outn b3} ; set inst xsi_$ni ; incr ni
    } else {
        set map {inp b1 inn b3 outp b2 outn b4} ; set inst xsq_$nq ; incr nq
    }
    set l [putcol gm_slice $inst $x $ytc]
    hook gm_slice $l $x [concat $map {vtail vtail vctl vctl vdd vdd vss vss}]
    set x [expr {$x + $wgm + $gap}]
}
set l [putcol gm_dummy xgd1 $x $ytc]
hook gm_dummy $l $x {vdd vdd vss vss}
set x [expr {$x + $wgd + $gap}]

# cmfb beside the gm row; its own nets shared by two columns or more on Metal5 straps
# across them, out of the channel
set cmnets {}
foreach {col inst map} $cmfb_row {
    foreach {n ab} [lindex $colinfo($col) 0] {
        if {$n in {vdd vss} || ([dict exists $map $n] && [dict get $map $n] ne $n)} continue
        if {![info exists cmcols($n)]} { set cmcols($n) {} ; lappend cmorder $n }
        if {$inst ni $cmcols($n)} { lappend cmcols($n) $inst }
    }
}
foreach n $cmorder { if {[llength $cmcols($n)] > 1} { lappend cmnets $n ; set cml($n) {} } }
set rs_sc {}
foreach {col inst map} $cmfb_row {
    set l [putcol $col $inst $x $ytc]
    hook $col $l $x $map
    foreach {n ab} $l { if {$n in $cmnets} { lappend cml($n) $ab } }
    set x [expr {$x + [lindex $colinfo($col) 1] + $gap}]
    if {$col eq "cmfb_rs"} { lappend rs_sc [dict get $l sc] ; set rs_end $x }
}
# a strap where its lanes need the least stretching
set straps {}
foreach n $cmnets {
    set best {}
    foreach ab $cml($n) {
        foreach yc [list [expr {[lindex $ab 2] + $trw / 2}] [expr {[lindex $ab 3] - $trw / 2}]] {
            set cost 0.0
            foreach q $cml($n) {
                lassign $q a b lo hi
                set cost [expr {$cost + max(0.0, $lo - $yc + $trw / 2) + max(0.0, $yc + $trw / 2 - $hi)}]
            }
            if {$best eq "" || $cost < [lindex $best 1]} { set best [list $yc $cost] }
        }
    }
    set yc [lindex $best 0]
    set xa 1e9 ; set xb -1e9
    foreach q $cml($n) {
        lassign $q a b lo hi
        pr metal4 $a [expr {min($lo, $yc - $trw / 2)}] $b [expr {max($hi, $yc + $trw / 2)}]
        pr via4 [expr {$a + 0.05}] [expr {$yc - $trw / 2 + 0.05}] [expr {$b - 0.05}] [expr {$yc + $trw / 2 - 0.05}]
        set xa [expr {min($xa, $a - 0.3)}] ; set xb [expr {max($xb, $b + 0.3)}]
    }
    foreach s $straps {
        lassign $s m ya sa sb
        if {abs($ya - $yc) < $trp && $xa < $sb + 0.3 && $sa < $xb + 0.3} { error "cmfb straps $n and $m collide" }
    }
    lappend straps [list $n $yc $xa $xb]
    pr metal5 $xa [expr {$yc - $trw / 2}] $xb [expr {$yc + $trw / 2}]
    puts "cmfb strap $n y [g5 $yc] x [g5 $xa] .. [g5 $xb] stretch [g5 [lindex $best 1]]"
}
# switch bank and phase drivers, centred under the array unless the sides push them
set wsw [lindex $colinfo(sw_rfp) 1]
set wdr [lindex $colinfo(phase_driver) 1]
set wblock [expr {2 * $wsw + 4 * $wdr + 5 * $gap}]
set xend [expr {$X0 + $XW + 4.0}]
set xs0 [expr {max($x, min($xc - $wblock / 2.0, $xend - $wright - $wblock))}]
set x $xs0
# the switches and drivers hang just above the channel: short RF and gate lanes
set ysw [expr {$chan_top + 2.0 + max([lindex $colinfo(sw_rfp) 2], [lindex $colinfo(phase_driver) 2])}]
set l [putcol sw_rfp xsw_p $x $ysw]
hook sw_rfp $l $x {rf port:rfp c cp g1 g1 g2 g2 g3 g3 g4 g4 b1 b1 b2 b2 b3 b3 b4 b4 vss vss}
set x [expr {$x + $wsw + $gap}]
foreach k {1 2 3 4} {
    set l [putcol phase_driver xd$k $x $ysw]
    hook phase_driver $l $x [list in port:p$k out g$k vdd vdd vss vss]
    set x [expr {$x + $wdr + $gap}]
}
set l [putcol sw_rfn xsw_n $x $ysw 1]
hook sw_rfn $l $x {rf port:rfn c cn g1 g1 g2 g2 g3 g3 g4 g4 b1 b1 b2 b2 b3 b3 b4 b4 vss vss}
set x [expr {$x + $wsw + $gap}]

# the cmfb's MOS capacitors
foreach {col inst map} $cmfb_right {
    set l [putcol $col $inst $x $ytc]
    hook $col $l $x $map
    set x [expr {$x + [lindex $colinfo($col) 1] + $gap}]
}
if {$x > $xend} { error "the bottom row runs past the array" }

# --- baseband array ---
# Place (i, j): column i from the left, row j from the bottom. (b1, b3) units take the
# places with i + j even, (b2, b4) the odd ones: a checkerboard, each pair symmetric about
# the centre. Kinds in a pair {a b}: A, B = C_f with its top plate on a, b; a, b = C_g on
# that node; c = compensation capacitor (cp, cn); d = a dummy of its size. C_g, c and d
# fill the outer rows, their vss bottom plates on the edge's vss Metal5.
# Row 0's (b1, b3) places, left to right (the b1 and b3 C_g share the centroid):
set row0 {a b a b b c a b a a b}
proc ukind {i j} {
    global row0 NC NR
    # a (b2, b4) place takes the kind of its mirror image about the vertical centre line
    if {($i + $j) % 2} { set i [expr {$NC - 1 - $i}] }
    if {$j == 0} { return [lindex $row0 [expr {$i / 2}]] }
    # row 5 is row 0 turned half about the centre: a and b swap, a dummy in c's image
    if {$j == $NR - 1} { return [dict get {a b b a c d} [lindex $row0 [expr {($NC - 1 - $i) / 2}]]] }
    # C_f: the top plate's node alternates every second place along the row (rows 3 and 4
    # are rows 2 and 1 turned); so each b node meets the other pair's two nodes equally
    # often across the units' sides
    if {$j < $NR / 2} { set s [expr {($i / 4) % 2}] } else { set s [expr {1 - (($NC - 1 - $i) / 4) % 2}] }
    return [expr {$s ? "B" : "A"}]
}
# strip places 0..4 of each column, c free (the compensation capacitors' route): over two
# columns each b node lies next to each other one once, and across the free place next to
# its partner; the odd columns' order is the even ones' mirrored (b1 <-> b2, b3 <-> b4)
proc slotx {i net} {
    global cx sp
    set s [dict get [expr {$i % 2 ? {b3 0 b1 1 b4 2 c 3 b2 4} : {b1 0 c 1 b3 2 b2 3 b4 4}}] $net]
    return [expr {[lindex $cx $i] + ($s - 2) * $sp}]
}
# a bottom-plate pad: Metal5 tab from the plate edge at ye, TopVia1, TopMetal1, TopVia2
proc bpad {x y ye} {
    pr metal5 [expr {$x - 0.9}] [expr {min($y - 0.9, $ye)}] [expr {$x + 0.9}] [expr {max($y + 0.9, $ye)}]
    pr via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pr metal6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    pr via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}
# a TopVia2 landing on a top plate
proc tpad {x y} { pr via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}] }

set cx {} ; set cy {}
for {set i 0} {$i < $NC} {incr i} { lappend cx [expr {$XA + $cu_side / 2.0 + $i * $P}] }
set y [expr {$YA + $cu_side / 2.0}]
for {set j 0} {$j < $NR} {incr j} {
    lappend cy $y
    if {$j < $NR - 1} { set y [expr {$y + $cu_side + [lindex $rgap $j]}] }
}
set YT [expr {[lindex $cy end] + $cu_side / 2.0}]
set h [expr {$cu_side / 2.0}]
array set count {}
set plan {}
for {set j [expr {$NR - 1}]} {$j >= 0} {incr j -1} {
    set line ""
    set y [lindex $cy $j]
    for {set i 0} {$i < $NC} {incr i} {
        set x [lindex $cx $i]
        set pair [expr {($i + $j) % 2}]
        lassign [lindex {{b1 b3} {b2 b4}} $pair] na nb
        set k [ukind $i $j]
        switch $k {
            A { set top $na ; set bot $nb }
            B { set top $nb ; set bot $na }
            a { set top $na ; set bot vss }
            b { set top $nb ; set bot vss }
            c { set top [lindex {cp cn} $pair] ; set bot vss }
            d { set top vss ; set bot vss }
        }
        incr count($pair,$k)
        append line [expr {$pair ? [string map {A E B F a e b f c g d h} $k] : $k}]
        box 0 0 0 0
        getcell [expr {$k in {c d} ? $ccomp : $cunit}] child 0 0 parent [g5 $x]um [g5 $y]um
        identify xcu_${i}_$j
        # top plate onto its strip (c and d: the free place, drawn below)
        if {$k ni {c d}} { tpad [slotx $i $top] $y }
        # C_f's bottom plate: a pad in the wide gap below rows 1 and 3, above rows 2 and 4
        if {$k in {A B}} {
            if {$j % 2 == 0} {
                set yp [expr {$y + $h + [lindex $rgap $j] / 2.0}] ; set ye [expr {$y + $h}]
            } else {
                set yp [expr {$y - $h - [lindex $rgap [expr {$j - 1}]] / 2.0}] ; set ye [expr {$y - $h}]
            }
            bpad [slotx $i $bot] $yp $ye
        }
    }
    lappend plan $line
}
foreach p {0 1} n {{b1 b3} {b2 b4}} {
    foreach {k want} {A 22 B 22 a 10 b 10} {
        if {$count($p,$k) != $want} { error "pair $n: $count($p,$k) units of kind $k" }
    }
}
puts "array plan, top row first (A B a b c d for (b1, b3); E F e f g h for (b2, b4)):"
foreach line $plan { puts "  $line" }

# vss shields, their ends on the corners' Metal4 drops
foreach n {s0 s1} {
    lassign $bus($n) y1 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    pr metal6 [expr {$XA - 4.1}] $y1 [expr {$XR + 4.1}] $y2
    foreach xj [list [expr {$XA - 1.9 - $dw / 2.0}] [expr {$XR + 1.9 + $dw / 2.0}]] { vstack $xj $yc 0.8 0.8 4 6 }
}
# b strips on TopMetal2, from their bus to the top row's centre
foreach k {1 2 3 4} {
    lassign $bus(b$k) y1 y2
    set yb [expr {($y1 + $y2) / 2.0}]
    for {set i 0} {$i < $NC} {incr i} {
        set xs [slotx $i b$k]
        pr metal7 [expr {$xs - $sw / 2}] [expr {$yb - 1.25}] [expr {$xs + $sw / 2}] [expr {[lindex $cy end] + 1.25}]
        tpad $xs $yb
    }
    pr metal6 $XA $y1 $XR $y2
    # inner nets keep their schematic names for probes
    plabel b$k metal6 [expr {$XA + 1.0}] $yb 0
}

# dummy strips: the vertical ones beside the rows, the horizontal ones across the corners
set dl [expr {$XR - $XA + 2 * (1.9 + $dw)}]
set dv [mkdev cap_cmim [list w $dw l [expr {$YT - $YA}] lmax 1000 wmax 1000]]
set dh [mkdev cap_cmim [list w $dl l $dw lmax 1000 wmax 1000]]
set xdl [expr {$XA - 1.9 - $dw / 2.0}] ; set xdr [expr {$XR + 1.9 + $dw / 2.0}]
set ydb [expr {$YA - 1.9 - $dw / 2.0}] ; set ydt [expr {$YT + 1.9 + $dw / 2.0}]
foreach {c name xx yy} [list $dv xdv0 $xdl [expr {($YA + $YT) / 2.0}] $dv xdv1 $xdr [expr {($YA + $YT) / 2.0}] \
        $dh xdh0 $xc $ydb $dh xdh1 $xc $ydt] {
    box 0 0 0 0
    getcell $c child 0 0 parent [g5 $xx]um [g5 $yy]um
    identify $name
}
# vss Metal5: the outer rows and the strips in one ring, under the pads at the lower corners
set m5l [expr {$XA - 2.5 - $dw}] ; set m5r [expr {$XR + 2.5 + $dw}]
pr metal5 $m5l $YB $m5r [expr {$YA + $cu_side + 0.6}]
pr metal5 $m5l [expr {$YT - $cu_side - 0.6}] $m5r [expr {$YT + 2.5 + $dw}]
pr metal5 $m5l $YB [expr {$XA - 1.3}] $YT
pr metal5 [expr {$XR + 1.3}] $YB $m5r $YT
# dummies' top plates: a TopMetal2 jumper at each corner joins both strips' plates; the
# lower ones end on a vss pad below the strip, where a Metal4 drop runs to the vss track
foreach xj [list $xdl $xdr] {
    set yp [expr {$YB - 1.9}]
    pr metal5 [expr {$xj - 1.85}] [expr {$yp - 2.3}] [expr {$xj + 1.85}] $YB
    bpad $xj $yp $yp
    tpad $xj $ydb
    tpad $xj [expr {$YA + 1.5}]
    pr metal7 [expr {$xj - $sw / 2}] [expr {$yp - 0.95}] [expr {$xj + $sw / 2}] [expr {$YA + 2.45}]
    tpad $xj $ydt
    tpad $xj [expr {$YT - 1.5}]
    pr metal7 [expr {$xj - $sw / 2}] [expr {$YT - 2.45}] [expr {$xj + $sw / 2}] [expr {$ydt + 0.95}]
    pr metal4 [expr {$xj - 0.5}] [lindex $trk(vss) 0] [expr {$xj + 0.5}] [expr {$yp - 1.6}]
    pr via4 [expr {$xj - 0.45}] [expr {$yp - 2.2}] [expr {$xj + 0.45}] [expr {$yp - 1.7}]
    pr via4 [expr {$xj - 0.45}] [expr {[lindex $trk(vss) 0] + 0.05}] [expr {$xj + 0.45}] [expr {[lindex $trk(vss) 1] - 0.05}]
    lappend span(vss) [expr {$xj - 0.5}] [expr {$xj + 0.5}]
}
# compensation capacitors: the top plate down on TopMetal2 past the buses, a Metal5 jog
# to its switches' c lane; the dummies of their size up to the upper strip
foreach i [list [expr {$NC / 2 - 1}] [expr {$NC / 2}]] net {cp cn} {
    set xx [slotx $i c]
    set y0 [lindex $cy 0]
    tpad $xx $y0
    pr metal7 [expr {$xx - $sw / 2}] [expr {$yj - 1.5}] [expr {$xx + $sw / 2}] [expr {$y0 + 0.95}]
    vstack $xx $yj 2.0 2.0 5 7
    set xl $capl($net)
    pr metal5 [expr {min($xl, $xx) - 1.2}] [expr {$yj - 1.2}] [expr {max($xl, $xx) + 1.2}] [expr {$yj + 1.2}]
    plabel $net metal5 $xl $yj 0
    set y5 [lindex $cy end]
    tpad $xx $y5
    pr metal7 [expr {$xx - $sw / 2}] [expr {$y5 - 0.95}] [expr {$xx + $sw / 2}] [expr {$ydt + 0.95}]
    tpad $xx $ydt
}

# the cmfb's sense bypass CS1..CS4: a row just below the buses, over the gm row's end and
# the sense resistors. Each hangs from one array strip of its node, run down past the
# lower buses onto the middle of its top plate (so each pair of b nodes meets once more,
# as a strip over a bus); the bottom plates one Metal5 plate, on the resistors' sc lanes
set cs_hang {b3 4 b4 4 b1 5 b2 5}   ;# node, array column
set cs_p [expr {$cm_cs + 1.9}]
set csx {} ; set off {} ; set k 0
foreach {net i} $cs_hang {
    lappend csx [slotx $i $net] ; lappend off [expr {[lindex $csx end] - $k * $cs_p}] ; incr k
}
# the row centred on its strips
set xcs0 [expr {([tcl::mathfunc::min {*}$off] + [tcl::mathfunc::max {*}$off]) / 2.0}]
set ycs [expr {$ytc + 1.0 - $cm_cs / 2.0}]
set k 0
foreach {net i} $cs_hang xx $csx {
    set xm [expr {$xcs0 + $k * $cs_p}]
    # a TopVia2 landing 0.5 inside the top plate's TopMetal1 (0.2 inside the MIM)
    if {abs($xx - $xm) > $cm_cs / 2.0 - 1.65} { error "CS on $net: its strip misses the top plate" }
    box 0 0 0 0
    getcell $csense child 0 0 parent [g5 $xm]um [g5 $ycs]um
    identify xcs[string index $net 1]
    tpad $xx $ycs
    lassign $bus($net) y1 y2
    pr metal7 [expr {$xx - $sw / 2}] [expr {$ycs - 1.25}] [expr {$xx + $sw / 2}] [expr {($y1 + $y2) / 2.0}]
    incr k
}
set yp1 [expr {$ycs - $cm_cs / 2.0 - 0.6}] ; set yp2 [expr {$ycs + $cm_cs / 2.0 + 0.6}]
set xp1 [expr {$xcs0 - $cm_cs / 2.0 - 0.6}]
set xp2 [expr {max($xcs0 + 3 * $cs_p + $cm_cs / 2.0 + 0.6, $rs_end - $gap + 0.3)}]
pr metal5 $xp1 $yp1 $xp2 $yp2
foreach ab $rs_sc {
    lassign $ab a b lo hi
    pr metal4 $a $lo $b [expr {$yp1 + 1.0}]
    pr via4 [expr {$a + 0.05}] [expr {$yp1 + 0.4}] [expr {$b - 0.05}] [expr {$yp1 + 0.9}]
}
puts [format "CS: x %.2f .. %.2f, y %.2f .. %.2f; strips %s" $xp1 $xp2 $yp1 $yp2 $csx]

# MIM area of the core
set a_units [expr {128 * $cu_side ** 2}]
set a_cc [expr {4 * $cc_side ** 2}]
set a_strips [expr {2 * $dw * ($dl + $YT - $YA)}]
set a_cs [expr {4 * $cm_cs ** 2}]
puts [format "MIM: units %.0f, compensation and their dummies %.0f, dummy strips %.0f, sense bypass %.0f; core total %.0f um2" \
    $a_units $a_cc $a_strips $a_cs [expr {$a_units + $a_cc + $a_strips + $a_cs}]]

# channel tracks over the span of their taps
foreach t $tracks {
    if {[llength $span($t)] == 0} continue
    set a [expr {[tcl::mathfunc::min {*}$span($t)] - 1.0}]
    set b [expr {[tcl::mathfunc::max {*}$span($t)] + 1.0}]
    lassign $trk($t) y1 y2
    pr metal5 $a $y1 $b $y2
    if {$t in {vss vdd vtail vctl g1 g2 g3 g4 z}} {
        plabel $t metal5 [expr {$a + 0.5}] [expr {($y1 + $y2) / 2.0}] [expr {$t in {vss vdd vtail}}]
    }
}

select top cell
puts "filter_core bbox [box values] area [expr {[box width] * [box height] / 1e6}] mm2"
save filter_core
gds write filter_core.gds

# flat extraction, capacitance only, for layout/merge_fingers.py
flatten -nolabels filter_core_flat
load filter_core_flat
foreach p $portlabels { plabel {*}$p }
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o filter_core.ext.spice
cellname delete filter_core_flat
quit -noprompt
