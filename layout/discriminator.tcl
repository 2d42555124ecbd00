# Magic layout of the discriminator: two comparators and the kit-cell register.
# Run in build/layout by make layout; writes the .mag cells and discriminator.gds there.

set pdk $env(PDK_ROOT)/sky130A
addpath $pdk/libs.ref/sky130_fd_sc_hd/mag
drc off

# Geometry helpers (microns, 5 nm grid)

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {!$::paint} return
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y {m3 0.2}} {
    rect metal3 [expr {$x-$m3}] [expr {$y-$m3}] [expr {$x+$m3}] [expr {$y+$m3}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc vline {layer x y1 y2 w} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc hline {layer y x1 x2 w} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }

# Placement: a device cell is made once for each size, then placed by its origin.
# Side n is below the routing channel and side p above it, drawn mirrored, so that
# local y (negative, away from the channel) becomes channel top minus y there.

proc ya {side y} { if {$side eq "n"} { return $y } else { return [expr {$::chan - $y}] } }

proc devcell {kind args} {
    set key "$kind $args"
    if {![info exists ::cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind tmpcell {*}$args
        set ::cells($key) [instance list celldef tmpcell]
        select cell tmpcell
        delete
    }
    return $::cells($key)
}

proc place {cell x y orient name} {
    if {!$::paint} return
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# a pin at (x, local y) that the channel connects to the track of net: a via from metal 1,
# or a wire already on metal 2 (side n) or metal 4 (side p)
proc pin {side x y net {layer m1}} { lappend ::pins [list $side $x $y $net $layer] }

# MOSFET with nf fingers; nets: source/drain column nets left to right, then the gate.
# Gate pads are joined by a metal 1 bar reaching past the outer column to the gate's via,
# on the right, or on the left when flip is set (the mirrored half of the StrongARM core).
proc mos {side type w l nf nets name {flip 0}} {
    set p [expr {$l + 0.29}]
    set half [expr {$nf * $p / 2.0 + 0.145}]
    if {$type eq "nfet"} { set dt [expr {$w/2.0 - 0.155}]; set go 0.16 } else { set dt [expr {$w/2.0 - 0.18}]; set go 0.205 }
    set oy [expr {-0.6 - ($dt + $go + 0.23)}]
    if {$flip} { set ox [expr {$::x + 0.75 + $nf * $p / 2.0}] } else { set ox [expr {$::x + $half}] }
    set cell [devcell ${type}_01v8 w $w l $l nf $nf guard 0 botc 0]
    place $cell $ox [ya $side $oy] [expr {$side eq "n" ? "" : "v"}] $name
    set top [expr {$oy + $dt}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$ox + ($k - $nf / 2.0) * $p}]
        if {[lindex $nets $k] in $::railnets($side)} {
            rect metal1 [expr {$cx-0.115}] [ya $side [expr {$top - $w + 0.05}]] [expr {$cx+0.115}] [ya $side $::rail($side)]
        } else {
            pin $side $cx [expr {$top - 0.2}] [lindex $nets $k]
        }
    }
    set pad [expr {$l < 0.33 ? 0.145 : $l / 2.0 - 0.02}]
    set first [expr {$ox - $nf * $p / 2.0 + $p / 2.0 - $pad}]
    set last [expr {$ox + $nf * $p / 2.0 - $p / 2.0 + $pad}]
    if {$flip} {
        set xg [expr {$ox - $nf * $p / 2.0 - 0.62}]
        set b1 [expr {$xg - 0.13}]; set b2 $last
        set right [expr {$ox + $half}]
    } else {
        set xg [expr {$ox + $nf * $p / 2.0 + 0.62}]
        set b1 $first; set b2 [expr {$xg + 0.13}]
        set right $b2
    }
    set yb [expr {$top + $go}]
    rect metal1 $b1 [ya $side $yb] $b2 [ya $side [expr {$yb + 0.23}]]
    pin $side $xg [expr {$yb + 0.115}] [lindex $nets end]
    lappend ::taps [expr {$::x - 0.45}]
    set ::x [expr {$right + 0.9}]
}

# res_high_po strips side by side (generator spacing), near ends toward the channel.
# near: net for each strip's near end ("" for a link); nlinks, flinks: {a b ?level?} strip
# pairs joined at the near or far end, each on its own level over the end pads unless given.
proc resarray {side kind w l near nlinks flinks name} {
    set n [llength $near]
    set pitch [expr {$w + 0.48}]
    set width [expr {$n * $pitch - 0.48}]
    set ox [expr {$::x + 0.2 + $width / 2.0}]
    set half [expr {$l / 2.0 + 2.02}]
    set oy [expr {-0.6 - $half}]
    set cell [devcell $kind w $w l $l nx $n guard 0 wmin $w wmax $w]
    place $cell $ox [ya $side $oy] [expr {$side eq "n" ? "" : "v"}] $name
    set nearmid [expr {$oy + $l / 2.0 + 1.0}]
    for {set k 0} {$k < $n} {incr k} {
        set cx($k) [expr {$ox + ($k - ($n - 1) / 2.0) * $pitch}]
        if {[lindex $near $k] ne ""} { pin $side $cx($k) $nearmid [lindex $near $k] }
    }
    set i 0
    foreach link $nlinks {
        lassign $link a b level
        if {$level eq ""} { set level $i }
        set y [ya $side [expr {$oy + $l / 2.0 + 0.5 + $level}]]
        via1 $cx($a) $y; via1 $cx($b) $y
        hline metal2 $y $cx($a) $cx($b) 0.2
        incr i
    }
    set i 0
    foreach link $flinks {
        lassign $link a b level
        if {$level eq ""} { set level [expr {$i % 4}] }
        set y [ya $side [expr {$oy - $l / 2.0 - 0.3 - 0.45 * $level}]]
        via1 $cx($a) $y; via1 $cx($b) $y
        hline metal2 $y $cx($a) $cx($b) 0.2
        incr i
    }
    set ::x [expr {$::x + $width + 0.4 + 1.5}]
}

# tap strip along a row at local y: substrate (side n) or nwell (side p) contacts on metal 1
proc strip {side x1 x2 y} {
    if {$side eq "n"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 [ya $side [expr {$y-0.25}]] $x2 [ya $side [expr {$y+0.25}]]
    foreach {layer inset h} [list $c 0.1 0.085 li 0.02 0.17 mcon 0.1 0.085 metal1 0.02 0.17] {
        rect $layer [expr {$x1+$inset}] [ya $side [expr {$y-$h}]] [expr {$x2-$inset}] [ya $side [expr {$y+$h}]]
    }
}

# Channel: one met3 track for each net, in the order given from the bottom up ("-" leaves
# a track empty, and nets listed together share a track, which they must use over disjoint
# spans), then the rest in the order met. Side n reaches its tracks on met2, side p on met4,
# so the two never cross. The orders keep every a node's neighbours equal to its b node's,
# with the preamp outputs sp and sn between quiet nets: beside a latch node, which swings
# rail to rail every cycle, a few fF on one side gave mV of systematic offset.
proc channel {order} {
    set nets {}
    foreach p $::pins { set net [lindex $p 3]; if {$net ni $nets} { lappend nets $net } }
    set slots {}
    foreach slot $order {
        set here [lmap n $slot {expr {$n in $nets ? $n : [continue]}}]
        if {[llength $here] || $slot eq "-"} { lappend slots $here }
    }
    foreach net $nets { if {$net ni [concat {*}$order]} { lappend slots [list $net] } }
    set ::chan [expr {1.2 + [llength $slots] * 0.7}]
    set i 0
    foreach slot $slots {
        foreach net $slot { set ::track($net) [expr {0.6 + $i * 0.7}] }
        incr i
    }
}

# stubs and tracks; west and east ports run their tracks to x = 0 or x = xend, and the two
# tracks of each matched pair span the same length
proc route {west east xend} {
    foreach p $::pins {
        lassign $p side x y net layer
        set yv [ya $side $y]
        set yt $::track($net)
        if {$side eq "n"} {
            if {$layer eq "m1"} { via1 $x $yv }
            if {$layer eq "m2"} { via2 $x $yv }
            vline metal2 $x $yv $yt 0.26
            via2 $x $yt
        } else {
            if {$layer eq "m1"} { via1 $x $yv; via2 $x $yv; via3 $x $yv 0.25 }
            vline metal4 $x $yv $yt 0.3
            via3 $x $yt
        }
        lappend span($net) $x
    }
    foreach net $west { lappend span($net) 0 }
    foreach net $east { lappend span($net) $xend }
    foreach pair $::matched {
        lassign $pair a b
        set span($a) [concat $span($a) $span($b)]
        set span($b) $span($a)
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        hline metal3 $::track($net) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.34
    }
}

# Latch: the comparator's skewed inverters and NAND SR latch in their own short channel,
# so that ia, ib, ra, rb, q and qb stay a few um long; their first cut on the comparator's
# channel put 11 fF on ia and doubled the decision time. outa and outb both enter at the
# west end, with vss between them: entering at the east end, outb carried 1.6 fF more than
# outa, and the comparator had 7 mV of systematic offset.

proc latch_body {} {
    set ::pins {}
    set ::taps {}
    set ::x 1.0
    foreach {name w nets} {m29 1 {ia vss outa} m31 1 {ib vss outb} m33 2 {ra vss ia} m35 2 {rb vss ib}
                           m16 2 {nq vss ra} m20 2 {nqb vss rb} m15 2 {q nq qb} m19 2 {qb nqb q}} {
        mos n nfet $w 0.15 1 $nets $name
    }
    set nend $::x
    strip n 0.6 [expr {$nend + 0.1}] $::rail(n)
    pin n [expr {$nend - 0.4}] $::rail(n) vss

    set ::x 1.0
    foreach {name w nets} {m30 0.84 {ia vdd outa} m32 0.84 {ib vdd outb} m34 2 {ra vdd ia} m36 2 {rb vdd ib}
                           m13 2 {q vdd ra} m17 2 {qb vdd rb} m14 2 {q vdd qb} m18 2 {qb vdd q}} {
        mos p pfet $w 0.15 1 $nets $name
    }
    set pend $::x
    rect nwell 0.0 [ya p -0.3] [expr {$pend + 0.4}] [ya p [expr {$::rail(p) - 0.6}]]
    strip p 0.6 [expr {$pend + 0.1}] $::rail(p)
    pin p [expr {$pend - 0.2}] $::rail(p) vdd
    return [expr {max($nend, $pend) + 0.5}]
}

# Comparator

proc comparator_body {} {
    set ::pins {}
    set ::taps {}

    # n side: source resistors, preamp array, cascodes, StrongARM array and latch
    set ::x 1.0
    resarray n res_high_po_5p73 4 24 {vss vss vss vss s24 s23 s22 s21} {} {{0 7} {1 6} {2 5} {3 4}} rsrc
    set tapfrom $::x
    set unit {s21 csn s21 inp s22 csp s22 inn s23 csp s23 thp s24 csn s24 thn}
    set i 0
    foreach u {X A B C D D C B A X} {
        if {$u eq "X"} { set nets {vss vss vss vss} } else {
            set k [expr {[string map {A 0 B 1 C 2 D 3} $u] * 4}]
            set nets [lrange $unit $k [expr {$k + 3}]]
        }
        mos n nfet 3.5 1.4 2 $nets pre$i
        incr i
    }
    mos n nfet 4 0.15 1 {sn csn vcb} m25
    mos n nfet 4 0.15 1 {sp csp vcb} m26
    mos n nfet 2 0.5 1 {vcb vcm1 vcb} m37
    mos n nfet 2 0.5 1 {vcm1 vss vcm1} m38

    # StrongARM core mirrored about the array's centre, so that every a net has the same
    # wiring as its b net. The pair's gate vias face each other in pairs (sp beside sn), so
    # that sp and sn see the same tail columns.
    mos n nfet 4 0.4 1 {outa xa outb} m5
    mos n nfet 3 0.15 1 {tail vss clk} m0a
    set i 0
    foreach u {X A B B A X} flip {0 0 1 0 1 1} {
        switch $u { X { set nets {vss vss vss vss} } A { set nets {tail xa tail sp} } B { set nets {tail xb tail sn} } }
        mos n nfet 6 0.5 2 $nets sa$i $flip
        if {$i == 2} { set ::axis [expr {$::x - 0.45}] }
        incr i
    }
    mos n nfet 3 0.15 1 {vss tail clk} m0b 1
    mos n nfet 4 0.4 1 {xb outb outa} m6 1
    set ::nend $::x

    # substrate tap strip under the transistors, tied to vss in the gaps between them
    strip n $tapfrom [expr {$::nend - 0.9}] $::rail(n)
    foreach xt [lrange $::taps 1 end] { pin n $xt $::rail(n) vss }

    # p side: cascode bias feed, its MIM, preamp loads, then the StrongARM's pfets mirrored
    # about the same centre as the n side
    set ::x 1.0
    resarray p res_high_po_0p69 0.69 15 {vdd vcb} {} {{0 1}} r7
    set ::mimx [expr {$::x + 3.5}]
    set pfrom [expr {$::axis + 0.45 - 2.585 - 2 * 2.235}]
    set ::x [expr {$pfrom - (8 * 3.33 - 0.48 + 1.9)}]
    # R2 (sp) on strips 0 3 5 6 and R1 (sn) on 1 2 4 7: each chain is the mirror image of the
    # other, so their middle nodes carry the same wire. Chained as A B B A A B B A, their links
    # differed in length, and 0.3-0.6 fF between the middle nodes gave about 1 mV of offset.
    resarray p res_high_po_2p85 2.85 19.25 {vdd sn "" "" "" "" sp vdd} {{3 5 0} {2 4 0.45}} {{5 6 0} {1 2 0} {0 3 1} {4 7 1}} rload
    set ::taps {}
    set ::x $pfrom
    mos p pfet 4 0.5 1 {outa vdd outb} m7
    mos p pfet 1 0.15 1 {outa vdd clk} m9
    mos p pfet 1 0.15 1 {xa vdd clk} m11
    mos p pfet 1 0.15 1 {vdd xb clk} m12 1
    mos p pfet 1 0.15 1 {vdd outb clk} m10 1
    mos p pfet 4 0.5 1 {vdd outb outa} m8 1
    set pend $::x

    # nwell tap strip above the pfets: their sources drop onto it, one stub takes it to vdd
    rect nwell [expr {$pfrom-0.6}] [ya p -0.3] [expr {$pend+0.3}] [ya p [expr {$::rail(p)-0.6}]]
    strip p $pfrom $pend $::rail(p)
    pin p [expr {$pend - 0.3}] $::rail(p) vdd

    # vcb decoupling MIM: both plates come down to the channel on met4
    set mx $::mimx
    pin p [expr {$mx - 0.7}] -1.2 vcb m4
    pin p [expr {$mx + 3.17}] -1.2 vss m4

    # outa and outb go down past the end of the n row to the latch's west ports
    pin n [expr {$::nend + 0.3}] $::latchy(outa) outa m2
    pin n [expr {$::nend + 2.3}] $::latchy(outb) outb m2
    return [expr {max($::nend + 3.1 + $::latchw, $pend) + 0.5}]
}

proc comparator_mim {} {
    set mx $::mimx
    set my [expr {$::chan + 5.6}]
    box [g [expr {$mx - 3.43}]]um [g [expr {$my - 2.7}]]um [g [expr {$mx - 3.43}]]um [g [expr {$my - 2.7}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cmim w 5 l 5
    # flattened, so that the plates' met4 can be extended in this cell
    select cell cmim
    flatten -doinplace
    rect metal4 [expr {$mx - 1.0}] [expr {$::chan + 1.0}] [expr {$mx - 0.4}] [expr {$my - 1.0}]
    rect metal4 [expr {$mx + 2.93}] [expr {$::chan + 1.0}] [expr {$mx + 3.41}] [expr {$my - 1.0}]
}

# build the latch
load latch
set railnets(n) {vss}
set railnets(p) {vdd}
set matched {}
set rail(n) -3.8
set rail(p) -3.9
set paint 0
set chan 0
latch_body
channel {ia outa vss outb ib ra rb nq nqb q qb vdd}
set paint 1
set latchw [latch_body]
route {outa outb} {q qb vdd vss} $latchw
save latch
array set ltrack [array get track]
set lchan $chan
array unset track

# then the comparator, with the latch below the channel past the end of its n row
set west {inp inn thp thn vss}
set east {clk vdd vss}
load comparator
set railnets(n) {}
# sn's pin is at the west end of the load array, so the sp track is drawn as long as sn's:
# with the sp track ending at its own pin, the offset was +3.0 mV at tt (extracted).
set matched {{sp sn}}
set rail(n) -8.9
set rail(p) -6.0
set latchtop -0.8
set latchy(outa) 0
set latchy(outb) 0
set paint 0
set chan 0
comparator_body
# The x nodes and tail share the preamp source tracks (their spans do not overlap), so their
# many n-side stubs stay short: on the upper tracks xa carried 14 fF, and the decision took
# 1.56 ns at ss_hot. Each input lies beside one cascode node: with inp between csn and csp,
# inp carried 8.5 fF to them and inn 4.3 fF, and their common swing at each decision became
# 2 mV of differential kick at ff_cold. The order of vcb, sp and sn sets much of the
# systematic offset, through their coupling to the outputs above them: sp vcb sn gave +3.0 mV
# at tt, sn vcb sp -1.3 mV, and vcb sp sn gives -0.9 to +0.1 mV over the corners (extracted).
channel {vss {s24 xa} {s23 tail} {s22 xb} s21 thp csn inp inn csp thn vcb sp sn vcm1 - - outa - clk - outb - - vdd}
set ly [expr {$latchtop - $lchan - 4.5}]
set latchy(outa) [expr {$ly + $ltrack(outa)}]
set latchy(outb) [expr {$ly + $ltrack(outb)}]
set paint 1
set xend [comparator_body]
route $west $east $xend
comparator_mim
set lx [expr {$nend + 3.1}]
box [g $lx]um [g $ly]um [g $lx]um [g $ly]um
getcell latch child 0 0 parent [g $lx]um [g $ly]um
foreach net {outa outb} { hline metal3 $latchy($net) [expr {$nend + 0.1}] [expr {$lx + 0.2}] 0.34 }
foreach net {q qb vdd vss} {
    set porty(l$net) [expr {$ly + $ltrack($net)}]
    hline metal3 $porty(l$net) [expr {$lx + $latchw - 0.2}] $xend 0.34
}
foreach net {clk vdd vss inp inn thp thn} { set porty($net) $track($net) }
set porty(q) $porty(lq)
set porty(qb) $porty(lqb)
foreach net $west {
    box 0.05um [g [expr {$track($net) - 0.1}]]um 0.25um [g [expr {$track($net) + 0.1}]]um
    label $net c metal3
}
foreach net {clk q qb vdd} {
    box [g [expr {$xend - 0.25}]]um [g [expr {$porty($net) - 0.1}]]um [g [expr {$xend - 0.05}]]um [g [expr {$porty($net) + 0.1}]]um
    label $net c metal3
}
puts "comparator: [format %.1f $xend] x [format %.1f $chan] um channel, latch at [format %.1f $lx] [format %.1f $ly]"
save comparator
writeall force

# Discriminator: comparator 1 below comparator 2. Met4 trunks to their west take the inputs
# and thresholds; trunks and the kit-cell register row to their east take clock, outputs
# and supplies, so that c1 and c2 stay short.

load discriminator
set cmpy(1) 0
set cmpy(2) 78
foreach n {1 2} {
    set y $cmpy($n)
    box 0 ${y}um 0 ${y}um
    getcell comparator child 0 0 parent 0 ${y}um
}

# The inputs lie next to the comparators with vss beside them.
set trunks [list inp -2 inn -3.5 vss -5 vth1p -6.5 vth1n -7.5 vth2p -8.5 vth2n -9.5 \
    vssr [expr {$xend + 2}] vdd [expr {$xend + 3.5}] clkc [expr {$xend + 5}] c1 [expr {$xend + 6}] \
    c2 [expr {$xend + 7}] hit [expr {$xend + 8}] d [expr {$xend + 9}] clkn [expr {$xend + 10}] \
    clk [expr {$xend + 11}]]
foreach {net x} $trunks { set tx($net) $x; set ty($net) {} }

# a comparator port onto its trunk, on the comparator's west or east side
proc tie {n port net} {
    set y [expr {$::cmpy($n) + $::porty($port)}]
    if {$::tx($net) < 0} {
        hline metal3 $y [expr {$::tx($net) - 0.2}] 0 0.34
    } else {
        hline metal3 $y $::xend [expr {$::tx($net) + 0.2}] 0.34
    }
    via3 $::tx($net) $y
    lappend ::ty($net) $y
}

tie 1 clk clkc
tie 1 inp inp
tie 1 inn inn
tie 1 thp vth1p
tie 1 thn vth1n
tie 1 q c1
tie 1 vdd vdd
tie 1 vss vss
tie 1 vss vssr
tie 1 lvdd vdd
tie 1 lvss vssr
tie 2 clk clkc
tie 2 inp inp
tie 2 inn inn
tie 2 thp vth2p
tie 2 thn vth2n
tie 2 q c2
tie 2 vdd vdd
tie 2 vss vss
tie 2 vss vssr
tie 2 lvdd vdd
tie 2 lvss vssr

# kit cells in one row between taps, each pin brought up on met2 to its own met3 lane
set kx [expr {$xend + 14}]
set ky 30.0
set row {tapvpwrvgnd_1 0.46 clkbuf_4 2.76 clkinv_1 1.38 mux2_1 4.14 dfxtp_1 7.36 tapvpwrvgnd_1 0.46}
set x $kx
foreach {cell w} $row {
    box ${x}um ${ky}um ${x}um ${ky}um
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [g $x]um ${ky}um
    set x [expr {$x + $w}]
}
set lanes {vssr vdd clk clkc clkn d hit c1 c2}
set i 0
foreach net $lanes { set lane($net) [expr {$ky + 3.72 + $i * 0.7}]; incr i }

proc kitpin {x y net {contact 1}} {
    set x [expr {$::kx + $x}]
    set y [expr {$::ky + $y}]
    if {$contact} {
        rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
    via1 $x $y
    set yl $::lane($net)
    vline metal2 $x $y $yl 0.26
    via2 $x $yl
    hline metal3 $yl $x [expr {$::tx($net) + 0.2}] 0.34
    via3 $::tx($net) $yl
    lappend ::ty($net) $yl
}

kitpin 0.23 0 vssr 0
kitpin [expr {16.36 + 0.23}] 2.72 vdd 0
kitpin [expr {0.46 + 0.6}] 1.04 clk
kitpin [expr {0.46 + 2.46}] 1.16 clkc
kitpin [expr {3.22 + 0.205}] 0.85 clkc
kitpin [expr {3.22 + 0.9}] 1.02 clkn
kitpin [expr {4.6 + 0.175}] 1.1 d
kitpin [expr {4.6 + 2.13}] 0.8 c1
kitpin [expr {4.6 + 1.7}] 1.2 c2
kitpin [expr {4.6 + 3.3}] 1.535 hit
kitpin [expr {8.74 + 0.265}] 1.3 clkn
kitpin [expr {8.74 + 1.51}] 0.9 d
kitpin [expr {8.74 + 7.19}] 1.1 hit

# trunks, with the ports labelled at their south ends (vss on its east trunk)
foreach {net x} $trunks {
    set ys [lsort -real $ty($net)]
    set ylow($net) [expr {[lindex $ys 0] - 0.2}]
    vline metal4 $x $ylow($net) [expr {max([lindex $ys end] + 0.2, $ylow($net) + 0.8)}] 0.4
}
foreach net {clk inp inn vth1p vth1n vth2p vth2n hit c1 c2 vdd vssr} {
    box [g [expr {$tx($net) - 0.2}]]um [g $ylow($net)]um [g [expr {$tx($net) + 0.2}]]um [g [expr {$ylow($net) + 0.4}]]um
    label [string map {vssr vss} $net] c metal4
    port make
}

# the comparators' clock is probed by name in the benches, so it carries a label too
box [g [expr {$tx(clkc) - 0.2}]]um [g $ylow(clkc)]um [g [expr {$tx(clkc) + 0.2}]]um [g [expr {$ylow(clkc) + 0.4}]]um
label clkc c metal4
writeall force
gds write discriminator.gds

quit -noprompt
