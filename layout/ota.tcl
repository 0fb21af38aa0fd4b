# drawn front-end ota core, run in magic batch from build/layout

# devices: name, type, drain, gate, source, total w (um), l (um), fingers
set devices {
    MREF  n iref  iref  vssa  64    2   16
    MTAIL n tail  iref  vssa  576   2   144
    MB3   n pcas  iref  vssa  16    2   4
    MPCG  p pcas  pcas  vdda  6     1   1
    MB1   p ncas  pcas  vdda  6     1   1
    MNCG  n ncas  ncas  vssa  2.5   2   1
    MB2   n nb2   iref  vssa  48    2   12
    MB2C  n pbias vbic  nb2   2.5   2   1
    MPB   p pbd   pbias vdda  82.5  0.5 15
    MPBC  p pbias pcas  pbd   105   0.5 20
    MB4   p vbic  pcas  vdda  3     1   1
    MICG  n vbic  vbic  tail  0.5   2   1
    M1    n d1p   inp   tail  150   0.4 30
    M2    n d1n   inn   tail  150   0.4 30
    M1C   n fp    vbic  d1p   50    0.5 10
    M2C   n fn    vbic  d1n   50    0.5 10
    MPFP  p fp    pbias vdda  418   0.5 76
    MPXP  p fp    vctl  vdda  220   0.5 40
    MPFN  p fn    pbias vdda  418   0.5 76
    MPXN  p fn    vctl  vdda  220   0.5 40
    M5    p outn  pcas  fp    210   0.5 40
    M6    p outp  pcas  fn    210   0.5 40
    M7    n outn  ncas  sp    96    2   24
    M8    n outp  ncas  sn    96    2   24
    M9    n sp    iref  vssa  96    2   24
    M10   n sn    iref  vssa  96    2   24
    MS0N  n sbp   p1    outp  1     0.5 1
    MS0P  p sbp   p1b   outp  2     0.5 1
    MS1P  p stp   p1b   vctl  0.5   0.5 1
    MS2N  n sbp   p2    vcm   1     0.5 1
    MS2P  p sbp   p2b   vcm   2     0.5 1
    MS3P  p stp   p2b   pbias 0.5   0.5 1
    MS4N  n sbn   p1    outn  1     0.5 1
    MS4P  p sbn   p1b   outn  2     0.5 1
    MS5P  p stn   p1b   vctl  0.5   0.5 1
    MS6N  n sbn   p2    vcm   1     0.5 1
    MS6P  p sbn   p2b   vcm   2     0.5 1
    MS7P  p stn   p2b   pbias 0.5   0.5 1
    MAZ1N n outp  az    inn   16    0.5 2
    MAZ1P p outp  azb   inn   32    0.5 2
    MAZ2N n outn  az    inp   16    0.5 2
    MAZ2P p outn  azb   inp   32    0.5 2
    MNZ1N n outn  vssa  inn   16    0.5 2
    MNZ1P p outn  vdda  inn   32    0.5 2
    MNZ2N n outp  vssa  inp   16    0.5 2
    MNZ2P p outp  vdda  inp   32    0.5 2
}

# mim capacitors: name, top plate, bottom plate, w, l (um)
set mims {
    CCP vctl outp 14 14
    CCN vctl outn 14 14
    CSP stp  sbp  28 28
    CSN stn  sbn  28 28
}

# rows from the bottom: a mirrored pair (left right), or one device split in halves;
# a+b puts switch a and its off twin b on one diffusion around their shared input
set nrows {
    {MICG -} {MNCG MB2C} {MB2} {MB3} {MREF} {MTAIL}
    {M1 M2} {M1C M2C} {M9 M10} {M7 M8}
    {MS6N MS2N} {MS4N MS0N} {MAZ2N+MNZ2N MAZ1N+MNZ1N}
}
set prows {
    {MAZ2P+MNZ2P MAZ1P+MNZ1P} {MS4P MS0P} {MS6P MS2P} {MS5P MS1P} {MS7P MS3P}
    {M5 M6} {MPXP MPXN} {MPFP MPFN} {MPBC} {MPB} {MPCG MB1} {MB4 -}
}
set caprows {{CCN CCP} {CSN CSP}}
set centroid {M1 M2}

set ports {inp inn outp outn vcm iref az azb p1 p1b p2 p2b vdda vssa}
set maxlength 34.0
set rowgap 0.6
set chgap 1.5

foreach {name type d g s w l ng} $devices {
    set dev($name) [list $type $d $g $s $w $l $ng]
}
foreach {name top bottom w l} $mims {
    set mim($name) [list $top $bottom $w $l]
}

# geometry helpers, all in um
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via {kind x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    box values [q [expr {$x - $h}]]um [q [expr {$y - $h}]]um [q [expr {$x + $h}]]um [q [expr {$y + $h}]]um
    # the kit's via procedures measure the box in internal units
    units internal
    sg13g2::${kind}_draw
    units microns
}

# every wire is recorded first and drawn once the spines are placed
set tracks {}
set vias {}
set stubs {}

proc track {side net y h layer xfar} {
    lappend ::tracks [list $side $net $y $h $layer $xfar]
}

# one generator instance: per-finger gate nets, per-contact nets, and the nets in track order
proc strip {side type nf wf l xinner yc gates contacts cnets gnets dummies {dry 0}} {
    set pitch [expr {$l + 2 * 0.19}]
    set ymax [expr {$wf / 2.0 - 0.29}]

    # shorter source and drain vias keep their metal 2 clear of the gate stripe
    if {$l < 0.42} {
        set cover 100
    } else {
        set cover [expr {int(100.0 * ($wf - 0.37) / ($wf - 0.15))}]
    }
    set n [llength $cnets]
    set narrow 0
    if {$n > 1} {
        set p [expr {min(1.0, 2 * $ymax / ($n - 1))}]
        if {$p < 0.45} { set narrow 1 }
    }
    set botc [expr {([llength $gnets] > 1 || !$narrow) ? 1 : 0}]
    set conn [expr {([llength $gnets] == 1 && $nf > 1) ? 1 : 0}]
    set small [expr {!$conn && ($l - 0.22) * 0.29 < 0.144}]
    set yg [expr {$wf / 2.0 + 0.22}]

    # source and drain tracks over the diffusion, or below it where too narrow
    set ty {}
    for {set i 0} {$i < $n} {incr i} {
        if {$narrow} {
            if {$i == 0} { lappend ty $yc } else { lappend ty [expr {$yc - $wf / 2.0 - 0.5 - ($i - 1) * 0.5}] }
        } elseif {$n == 1} {
            lappend ty $yc
        } else {
            lappend ty [expr {$yc + ($n - 1) * $p / 2.0 - $i * $p}]
        }
    }
    set top [expr {$yc + $yg + ($small ? 0.6 : 0.15)}]
    if {$botc} {
        set bottom [expr {$yc - $yg - ($small ? 0.6 : 0.15)}]
    } else {
        set bottom [expr {[lindex $ty end] - 0.15}]
    }
    if {$dry} { return [list $top $bottom] }

    set gen [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set cell [magic::gencell_makecell $gen w $wf l $l nf $nf guard 0 topc 1 botc $botc \
        conn_gates $conn viagate 100 viasrc $cover viadrn $cover]

    # bounding box of the strip from the generator's own cell
    load $cell
    select top cell
    set bb [box values]
    load ota
    set sign [expr {$side eq "L" ? -1 : 1}]

    # end dummies: own instances with gate, source and drain tied to the tap bar above
    set dx 0
    if {$dummies} {
        set dummy [magic::gencell_makecell $gen w $wf l $l nf 1 guard 0 topc 1 botc 0 \
            viagate 0 viasrc 0 viadrn 0]
        load $dummy
        select top cell
        set db [box values]
        load ota
        set dx [expr {[lindex $db 2] - [lindex $db 0] + 0.3}]
    }
    set xinner [expr {$xinner + $sign * $dx}]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set xc [expr {$side eq "L" ? $xinner - [lindex $bb 2] : $xinner - [lindex $bb 0]}]
    set xc [q $xc]
    getcell $cell child 0 0 parent ${xc}um ${yc}um
    set xfar [expr {$side eq "L" ? $xc + [lindex $bb 0] : $xc + [lindex $bb 2]}]
    if {$dummies} {
        set half [expr {($dx - 0.3) / 2.0}]
        foreach xd [list [expr {$xinner - $sign * ($half + 0.3)}] [expr {$xfar + $sign * ($half + 0.3)}]] {
            set xd [q $xd]
            getcell $dummy child 0 0 parent ${xd}um ${yc}um
            lappend ::stubs [list m1 [expr {$xd - $half}] [expr {$yc - 0.1}] [expr {$xd + $half}] [expr {$top + $::rowgap + 0.15}]]
        }
        set xfar [expr {$xfar + $sign * $dx}]
        set bw [expr {$bw + 2 * $dx}]
    }

    set th [expr {($narrow || $n == 1) ? 0.2 : max(0.2, min(0.36, $p - 0.25))}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [q [expr {$xc + ($k - $nf / 2.0) * $pitch}]]
        set y [q [lindex $ty [lsearch $cnets [lindex $contacts $k]]]]
        if {$narrow} {
            set yend [expr {min($y - 0.145, $yc - $wf / 2.0 - 0.5)}]
            lappend ::stubs [list m2 [expr {$x - 0.1}] $yend [expr {$x + 0.1}] [expr {$yc - $wf / 2.0 + 0.1}]]
        }
        lappend ::vias [list via2 $x $y]
    }
    for {set i 0} {$i < $n} {incr i} {
        track $side [lindex $cnets $i] [q [lindex $ty $i]] $th m3 $xfar
    }

    # gate tracks over the top contacts, a second gate net over the bottom ones
    for {set f 0} {$f < $nf} {incr f} {
        set x [q [expr {$xc + ($f + 0.5 - $nf / 2.0) * $pitch}]]
        set g [lindex $gates $f]
        if {$small} {
            # the gate pads alone are under the metal 2 minimum area
            lappend ::stubs [list m2 [expr {$x - 0.1}] [expr {$yc + $yg - 0.145}] [expr {$x + 0.1}] [expr {$yc + $yg + 0.6}]]
            if {$botc} {
                lappend ::stubs [list m2 [expr {$x - 0.1}] [expr {$yc - $yg - 0.6}] [expr {$x + 0.1}] [expr {$yc - $yg + 0.145}]]
            }
        }
        if {$g eq [lindex $gnets 0]} {
            lappend ::vias [list via2 $x [q [expr {$yc + $yg}]]]
        } else {
            lappend ::vias [list via2 $x [q [expr {$yc - $yg}]]]
        }
    }
    track $side [lindex $gnets 0] [q [expr {$yc + $yg}]] 0.2 m3 $xfar
    if {[llength $gnets] > 1} {
        track $side [lindex $gnets 1] [q [expr {$yc - $yg}]] 0.2 m3 $xfar
    }
    return [list $top $bottom $bw]
}

# finger order of the input pair's common-centroid row
source [file join [file dirname [info script]] centroid.tcl]

# fingers of a strip, split into pieces no longer than maxlength
proc pieces {ng l} {
    set maxf [expr {max(1, int($::maxlength / ($l + 0.38)))}]
    set k [expr {($ng + $maxf - 1) / $maxf}]
    set out {}
    for {set i 0} {$i < $k} {incr i} {
        lappend out [expr {($ng * ($i + 1)) / $k - ($ng * $i) / $k}]
    }
    return $out
}

# nets and the spine channel
set nets {}
foreach {name type d g s w l ng} $devices {
    foreach net [list $d $g $s] { if {[lsearch $nets $net] < 0} { lappend nets $net } }
}
foreach {name top bottom w l} $mims {
    foreach net [list $top $bottom] { if {[lsearch $nets $net] < 0} { lappend nets $net } }
}
foreach net {vdda vssa} { if {[lsearch $nets $net] < 0} { lappend nets $net } }
proc spinewidth {net} { return [expr {$net in {vdda vssa} ? 1.0 : 0.3}] }
set channel 0.0
foreach net $nets { set channel [expr {$channel + [spinewidth $net] + 0.3}] }
set xin [q [expr {$channel / 2.0 + $::chgap}]]

load ota -force
box values 0 0 0 0

# device rows, bottom up, with a tap bar under and over each
proc drawrows {rows y0} {
    global dev centroid xin rowgap
    set bars [list $y0]
    set y $y0
    set xmax 0
    foreach entry $rows {
        set pairs {}
        if {$entry eq $centroid} {
            lassign $dev([lindex $entry 0]) type d1 g1 s1 w l ng
            lassign $dev([lindex $entry 1]) type d2 g2 s2 w l ng
            set row {}
            foreach fingers [centroid_sides $d1 $g1 $d2 $g2 $s1 $ng] {
                lassign $fingers side gates contacts
                lappend row [list $side $type [llength $gates] [expr {double($w) / $ng}] $l $gates $contacts \
                    [list $d1 $s1 $d2] [list $g1 $g2] 1]
            }
            lappend pairs $row
        } elseif {[string match *+* [lindex $entry 0]]} {
            set row {}
            foreach side {L R} pair $entry {
                lassign [split $pair +] a b
                lassign $dev($a) type da ga s w l ng
                lassign $dev($b) type db gb
                # ng fingers each, the shared input on every other contact
                # and in the middle
                set gates [concat [lrepeat $ng $ga] [lrepeat $ng $gb]]
                set contacts {}
                for {set k 0} {$k <= 2 * $ng} {incr k} {
                    if {($k - $ng) % 2 == 0} {
                        lappend contacts $s
                    } else {
                        lappend contacts [expr {$k < $ng ? $da : $db}]
                    }
                }
                set order [list $da $s $db]
                if {$side eq "R"} {
                    set gates [lreverse $gates]
                    set contacts [lreverse $contacts]
                    set order [lreverse $order]
                }
                lappend row [list $side $type [expr {2 * $ng}] [expr {double($w) / $ng}] $l $gates $contacts \
                    $order [list $ga $gb] 0]
            }
            lappend pairs $row
        } else {
            if {[llength $entry] == 1} {
                set name [lindex $entry 0]
                set ng [lindex $dev($name) 6]
                set halves [list [list $name [expr {($ng + 1) / 2}]] [list $name [expr {$ng / 2}]]]
            } else {
                set halves {}
                foreach name $entry {
                    if {$name eq "-"} { lappend halves {- 0}; continue }
                    lappend halves [list $name [lindex $dev($name) 6]]
                }
            }
            set split {}
            foreach half $halves {
                lassign $half name nf
                if {$nf == 0} { lappend split {}; continue }
                lappend split [pieces $nf [lindex $dev($name) 5]]
            }
            set count [expr {max([llength [lindex $split 0]], [llength [lindex $split 1]])}]
            for {set r 0} {$r < $count} {incr r} {
                set row {}
                foreach side {L R} half $halves parts $split {
                    set nf [lindex $parts $r]
                    if {$nf eq "" || $nf == 0} { continue }
                    lassign $dev([lindex $half 0]) type d g s w l ng
                    # sources outside, the right strip mirrors the left one
                    set contacts {}
                    for {set k 0} {$k <= $nf} {incr k} {
                        lappend contacts [expr {$k % 2 ? $d : $s}]
                    }
                    if {$side eq "R"} { set contacts [lreverse $contacts] }
                    lappend row [list $side $type $nf [expr {double($w) / $ng}] $l [lrepeat $nf $g] $contacts \
                        [list $d $s] [list $g] 0]
                }
                lappend pairs $row
            }
        }
        foreach row $pairs {
            set below 0
            foreach spec $row {
                lassign [strip {*}[lrange $spec 0 4] 0 0 {*}[lrange $spec 5 end] 1] t b
                set below [expr {max($below, -$b)}]
            }
            set yc [q [expr {$y + $rowgap + 0.15 + $below}]]
            set top $yc
            foreach spec $row {
                set x [expr {[lindex $spec 0] eq "L" ? -$xin : $xin}]
                lassign [strip {*}[lrange $spec 0 4] $x $yc {*}[lrange $spec 5 end]] t b bw
                set top [expr {max($top, $t)}]
                set xmax [expr {max($xmax, $bw)}]
            }
            set y [q [expr {$top + $rowgap + 0.15}]]
            lappend bars $y
        }
    }
    return [list $bars $xmax]
}

lassign [drawrows $nrows 0.0] nbars nlen
set ptop [expr {[lindex $nbars end] + 3.0}]
lassign [drawrows $prows $ptop] pbars plen

# mim rows above the pmos
set xedge [q [expr {$xin + max($nlen, $plen) + 1.0}]]
set y [expr {[lindex $pbars end] + 4.0}]
foreach pair $caprows {
    set size 0
    foreach name $pair { set size [expr {max($size, [lindex $mim($name) 2])}] }
    set yc [q [expr {$y + $size / 2.0 + 0.6}]]
    foreach name $pair side {L R} {
        lassign $mim($name) top bottom w l
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        set xc [q [expr {$side eq "L" ? -$xin - 6.0 - $w / 2.0 : $xin + 6.0 + $w / 2.0}]]
        getcell $cell child 0 0 parent ${xc}um ${yc}um
        set sign [expr {$side eq "L" ? 1 : -1}]
        set edge [expr {$xc + $sign * ($w / 2.0 + 0.6)}]
        # top plate out through a top-via pad, bottom plate straight to its spine
        set yt [q [expr {$yc + $l / 4.0}]]
        set yb [q [expr {$yc - $l / 4.0}]]
        set xv [q [expr {$edge + $sign * 2.0}]]
        set xa [expr {$xc + $sign * ($w / 2.0 - 2.0)}]
        set xb [expr {$xv + $sign * 0.8}]
        rect m6 [expr {min($xa, $xb)}] [expr {$yt - 0.85}] [expr {max($xa, $xb)}] [expr {$yt + 0.85}]
        box values [q [expr {$xv - 0.31}]]um [q [expr {$yt - 0.31}]]um [q [expr {$xv + 0.31}]]um [q [expr {$yt + 0.31}]]um
        paint via5
        rect m5 [expr {$xv - 0.45}] [expr {$yt - 0.5}] [expr {$xv + 0.45}] [expr {$yt + 0.5}]
        track $side $top $yt 1.0 m5 $xv
        track $side $bottom $yb 1.0 m5 [expr {$edge - $sign * 0.3}]
    }
    set y [expr {$yc + $size / 2.0 + 0.6 + 3.0}]
}

# spine order: where a left and a right wire share a height, the left net's spine is to the left
set edges {}
foreach a $tracks {
    lassign $a sa na ya ha la
    if {$sa ne "L"} { continue }
    foreach b $tracks {
        lassign $b sb nb yb hb lb
        if {$sb ne "R" || $la ne $lb || $na eq $nb} { continue }
        if {abs($ya - $yb) < ($ha + $hb) / 2.0 + 0.3} { lappend edges [list $na $nb] }
    }
}
set order {}
set left $nets
while {[llength $left]} {
    set free {}
    foreach net $left {
        set blocked 0
        foreach e $edges {
            if {[lindex $e 1] eq $net && [lindex $e 0] in $left} { set blocked 1; break }
        }
        if {!$blocked} { lappend free $net }
    }
    if {![llength $free]} { error "spine order has a cycle among: $left" }
    set net [lindex $free 0]
    lappend order $net
    set left [lsearch -all -inline -not -exact $left $net]
}
# vctl's spine between the outputs' spines, and each output beside its own
# folding node, so that both outputs couple equally into the cmfb's sense node
set block {sp fp outn vctl outp fn sn}
set at [tcl::mathfunc::min {*}[lmap net $block {lsearch $order $net}]]
set order [linsert [lmap net $order {expr {$net in $block ? [continue] : $net}}] $at {*}$block]

set x [expr {-$channel / 2.0}]
foreach net $order {
    set sw [spinewidth $net]
    set spine($net) [q [expr {$x + 0.15 + $sw / 2.0}]]
    set x [expr {$x + $sw + 0.3}]
}

# tracks from each strip to its spine, and the spines
foreach t $tracks {
    lassign $t side net y h layer xfar
    set xs $spine($net)
    set x1 [expr {min($xfar, $xs - 0.145)}]
    set x2 [expr {max($xfar, $xs + 0.145)}]
    rect $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
    if {$layer eq "m3"} { lappend vias [list via3 $xs $y] } else { lappend vias [list via4 $xs $y] }
    lappend span($net) $y
}
foreach s $stubs { rect {*}$s }
foreach v $vias { via {*}$v }

# guard rings: p+ around the nmos, n+ in the n-well around the pmos, with a bar between rows
set xring [expr {$xedge + 0.5}]
foreach bars [list $nbars $pbars] diff {psd nsd} cont {psc nsc} net {vssa vdda} {
    set yb [lindex $bars 0]
    set yt [lindex $bars end]
    foreach yy $bars {
        rect $diff -$xring [expr {$yy - 0.15}] $xring [expr {$yy + 0.15}]
        rect $cont [expr {-$xring + 0.07}] [expr {$yy - 0.08}] [expr {$xring - 0.07}] [expr {$yy + 0.08}]
        rect m1 -$xring [expr {$yy - 0.15}] $xring [expr {$yy + 0.15}]
        set xs $spine($net)
        rect m2 [expr {$xs - 0.3}] [expr {$yy - 0.3}] [expr {$xs + 0.3}] [expr {$yy + 0.3}]
        rect m3 [expr {$xs - 0.3}] [expr {$yy - 0.3}] [expr {$xs + 0.3}] [expr {$yy + 0.3}]
        via via1 $xs $yy
        via via2 $xs $yy
        via via3 $xs $yy
        lappend span($net) $yy
    }
    foreach xx [list -$xring $xring] {
        rect $diff [expr {$xx - 0.15}] [expr {$yb - 0.15}] [expr {$xx + 0.15}] [expr {$yt + 0.15}]
        rect $cont [expr {$xx - 0.08}] [expr {$yb + 0.07}] [expr {$xx + 0.08}] [expr {$yt - 0.07}]
        rect m1 [expr {$xx - 0.15}] [expr {$yb - 0.15}] [expr {$xx + 0.15}] [expr {$yt + 0.15}]
    }
}
rect nwell [expr {-$xring - 0.6}] [expr {[lindex $pbars 0] - 0.6}] [expr {$xring + 0.6}] [expr {[lindex $pbars end] + 0.6}]

# spines, with the ports labelled at their top ends
foreach net $order {
    if {![info exists span($net)]} { continue }
    set xs $spine($net)
    set h [expr {[spinewidth $net] / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.3}]
    rect m4 [expr {$xs - $h}] $y1 [expr {$xs + $h}] $y2
    if {$net in $ports} {
        box values [q [expr {$xs - $h}]]um [q [expr {$y2 - 0.3}]]um [q [expr {$xs + $h}]]um [q $y2]um
        label $net c m4
        select area label
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
puts "ota: [box values]"
save ota
writeall force
gds write ota.gds
quit -noprompt
