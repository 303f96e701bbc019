drc off
snap internal
cellname rename (UNNAMED) pll_ring
load pll_ring

# drawing helpers, all in um

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 down to m3
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# tap strip of contacts on li and m1, horizontal or vertical by its shape
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    rect $diff $xa $ya $xb $yb
    if {$xb - $xa > $yb - $ya} {
        set yc [expr {($ya + $yb) / 2.0}]
        rect $cont [expr {$xa + 0.2}] [expr {$yc - 0.085}] [expr {$xb - 0.2}] [expr {$yc + 0.085}]
        rect li [expr {$xa + 0.12}] [expr {$yc - 0.085}] [expr {$xb - 0.12}] [expr {$yc + 0.085}]
        rect mcon [expr {$xa + 0.2}] [expr {$yc - 0.085}] [expr {$xb - 0.2}] [expr {$yc + 0.085}]
        rect m1 [expr {$xa + 0.14}] [expr {$yc - 0.115}] [expr {$xb - 0.14}] [expr {$yc + 0.115}]
    } else {
        set xc [expr {($xa + $xb) / 2.0}]
        rect $cont [expr {$xc - 0.085}] [expr {$ya + 0.2}] [expr {$xc + 0.085}] [expr {$yb - 0.2}]
        rect li [expr {$xc - 0.085}] [expr {$ya + 0.12}] [expr {$xc + 0.085}] [expr {$yb - 0.12}]
        rect mcon [expr {$xc - 0.085}] [expr {$ya + 0.2}] [expr {$xc + 0.085}] [expr {$yb - 0.2}]
        rect m1 [expr {$xc - 0.115}] [expr {$ya + 0.14}] [expr {$xc + 0.115}] [expr {$yb - 0.14}]
    }
}

# ring of tap strips 0.41 wide centred on the given outline
proc guard {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y1 + 0.205}]
    tap $kind [expr {$x1 - 0.205}] [expr {$y2 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    tap $kind [expr {$x1 - 0.205}] [expr {$y1 + 0.205}] [expr {$x1 + 0.205}] [expr {$y2 - 0.205}]
    tap $kind [expr {$x2 - 0.205}] [expr {$y1 + 0.205}] [expr {$x2 + 0.205}] [expr {$y2 - 0.205}]
}

# one generated device per parameter set, placed by its gate centre; a device with a gate contact on
# one side only has its centre shifted by the generator, by the amounts below
set made [dict create]
proc mos {inst device x y w l nf {topc 1} {botc 1} args} {
    global made
    set key "$device $w $l $nf $topc $botc $args"
    if {![dict exists $made $key]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $inst w $w l $l nf $nf guard 0 topc $topc botc $botc {*}$args
        set before [dict values $made]
        foreach child [cellname list children pll_ring] {
            if {[lsearch $before $child] < 0} {dict set made $key $child}
        }
        select cell $inst
        delete
    }
    set shift 0.0
    if {$topc != $botc} {
        set shift [expr {[string match *pfet* $device] ? 0.18 : 0.155}]
        if {$topc} {set shift [expr {-$shift}]}
    }
    box 0um 0um 0um 0um
    getcell [dict get $made $key] child 0 0 parent ${x}um [expr {$y - $shift}]um
    identify $inst
    select clear
}

# contact column i and finger f of a device of nf fingers centred on x
# the generator stretches a short finger to 0.185 um and rounds its half up to the 5 nm grid
proc pitch {l nf} {expr {2 * ceil(($nf > 1 ? max($l, 0.185) : $l) * 100) / 200.0 + 0.29}}
proc col {x l nf i} {expr {$x + ($i - $nf / 2.0) * [pitch $l $nf]}}
proc finger {x l nf f} {expr {$x + ($f - ($nf - 1) / 2.0) * [pitch $l $nf]}}
proc gatey {kind w} {expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}}
proc gatehalf {l} {expr {max($l - 0.04, 0.29) / 2.0}}

# source array
# three rows of 19 drain pairs on a 1.29 um pitch, a dummy finger at each end, and the odd unit
# at the end of the middle row, whose own dummy stands apart; a is the base, b c d bands 0 1 2
# the spare units, two pairs at the ends of each row and the odd unit, have their drains on vdd
set rows {
    {0.0  {d vdd c a d b a d c a d a c d b a d vdd d} 0}
    {5.2  {vdd d c a d a c b a d c a d a c d a d vdd} 1}
    {10.4 {d vdd d a b d c a d a c d a b d a c vdd d} 0}
}
set track {a -1.52 b -0.76 vdd 0 c 0.76 d 1.52}
set spine {a 57 b 58 c 59 d 60}
set vddx -3.0
set vbpgx -2.0

set index 0
foreach row $rows {
    lassign $row y pattern single
    incr index
    mos xs$index sky130_fd_pr__pfet_01v8 25.8 $y 4 1 40

    # drains
    set k 1
    foreach net $pattern {
        via1 [expr {1.29 * 2 * $k}] [expr {$y + [dict get $track $net]}]
        incr k
    }
    foreach net {a b c d} {
        set yt [expr {$y + [dict get $track $net]}]
        set first [lsearch $pattern $net]
        rect m2 [expr {2.58 * ($first + 1) - 0.16}] [expr {$yt - 0.2}] [expr {[dict get $spine $net] + 0.25}] [expr {$yt + 0.2}]
        via2 [dict get $spine $net] $yt
    }

    # sources and dummies
    foreach i {0 1} {via1 [expr {1.29 * $i}] $y}
    for {set i 3} {$i < 40} {incr i 2} {via1 [expr {1.29 * $i}] $y}
    foreach side {1 -1} {
        set yg [expr {$y + $side * [gatey p 4]}]
        rect m1 -0.115 [expr {$y + $side * 1.8}] 0.5 [expr {$yg + $side * 0.115}]
    }
    if {$single} {
        via1 51.6 $y
        # apart dummy of two fingers, wholly on VDD
        mos xs${index}x sky130_fd_pr__pfet_01v8 54.0 $y 4 1 2
        rect m1 [expr {54.0 - 1.29 - 0.115}] [expr {$y - 2.435}] [expr {54.0 + 1.29 + 0.115}] [expr {$y + 2.435}]
        foreach i {-1 0 1} {via1 [expr {54.0 + 1.29 * $i}] $y}
        set vddend 55.45
    } else {
        via1 51.6 $y
        foreach side {1 -1} {
            set yg [expr {$y + $side * [gatey p 4]}]
            rect m1 51.1 [expr {$y + $side * 1.8}] 51.715 [expr {$yg + $side * 0.115}]
        }
        set vddend 51.76
    }
    rect m2 [expr {$vddx - 0.25}] [expr {$y - 0.2}] $vddend [expr {$y + 0.2}]
    via2 $vddx $y
}

# source gates on vbpg, the end fingers excluded
set g [gatey p 4]
set left [expr {[finger 25.8 1 40 1] - 0.48}]
set right [expr {[finger 25.8 1 40 38] + 0.48}]
set lone [expr {[finger 25.8 1 40 39] + 0.48}]
rect m1 $left [expr {-$g - 0.115 - 0.165}] $right [expr {-$g + 0.115}]
rect m1 $left [expr {$g - 0.115}] $right [expr {5.2 - $g + 0.115}]
rect m1 $right [expr {5.2 - $g - 0.115}] $lone [expr {5.2 - $g + 0.115}]
rect m1 $left [expr {5.2 + $g - 0.115}] $right [expr {10.4 - $g + 0.115}]
rect m1 $right [expr {5.2 + $g - 0.115}] $lone [expr {5.2 + $g + 0.115}]
rect m1 $left [expr {10.4 + $g - 0.115}] $right [expr {10.4 + $g + 0.115 + 0.165}]
foreach yb {-2.4 2.6 7.8 12.8} {
    rect m2 [expr {$vbpgx - 0.25}] [expr {$yb - 0.16}] [finger 25.8 1 40 38] [expr {$yb + 0.16}]
    foreach f {1 10 20 30 38} {via1 [finger 25.8 1 40 $f] $yb}
    via2 $vbpgx $yb
}
rect m3 [expr {$vbpgx - 0.25}] -2.65 [expr {$vbpgx + 0.25}] 13.05
rect m3 [expr {$vddx - 0.25}] -0.25 [expr {$vddx + 0.25}] 10.65

# cascodes, one diffusion for each source net
set spine [dict merge $spine {com0 61 com1 62 com2 63 iin 64.75 vss 67.0}]
set vbpcx -4.0
set y1 16.7
set y2 [expr {$y1 + 5.2}]
set y3 [expr {$y1 + 10.4}]
mos xcb sky130_fd_pr__pfet_01v8 17.775 $y1 4 0.5 45
mos xc2 sky130_fd_pr__pfet_01v8 15.8 $y2 4 0.5 40
mos xc1 sky130_fd_pr__pfet_01v8 7.9 $y3 4 0.5 20
mos xc0 sky130_fd_pr__pfet_01v8 20.95 $y3 4 0.5 10

# a stack row: device centre, y, fingers, length, net on even columns and its track, net on odd columns and its track
proc stack {x y nf l even ye odd yo} {
    global spine
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {via1 [col $x $l $nf $i] [expr {$y + $ye}]} else {via1 [col $x $l $nf $i] [expr {$y + $yo}]}
    }
    foreach net [list $even $odd] offset [list $ye $yo] start {0 1} {
        set yt [expr {$y + $offset}]
        rect m2 [expr {[col $x $l $nf $start] - 0.16}] [expr {$yt - 0.2}] [expr {[dict get $spine $net] + 0.25}] [expr {$yt + 0.2}]
        via2 [dict get $spine $net] $yt
    }
}
stack 17.775 $y1 45 0.5 a -0.76 iin 0.76
stack 15.8 $y2 40 0.5 d -0.76 com2 0.76
stack 7.9 $y3 20 0.5 c -1.2 com1 -0.4
stack 20.95 $y3 10 0.5 b 0.4 com0 1.2

# cascode gates on VBPC
set g [gatey p 4]
rect m1 0.165 [expr {$y1 - $g - 0.28}] 35.385 [expr {$y1 - $g + 0.115}]
rect m1 0.165 [expr {$y1 + $g - 0.115}] 35.385 [expr {$y2 - $g + 0.115}]
rect m1 0.165 [expr {$y2 + $g - 0.115}] 31.435 [expr {$y3 - $g + 0.115}]
rect m1 0.165 [expr {$y3 + $g - 0.115}] 24.735 [expr {$y3 + $g + 0.28}]
foreach yb [list [expr {$y1 - 2.4}] [expr {$y1 + 2.6}] [expr {$y2 + 2.6}] [expr {$y3 + 2.4}]] {
    rect m2 [expr {$vbpcx - 0.25}] [expr {$yb - 0.16}] 20.0 [expr {$yb + 0.16}]
    foreach xv {0.4 10.0 20.0} {via1 $xv $yb}
    via2 $vbpcx $yb
}
rect m3 [expr {$vbpcx - 0.25}] [expr {$y1 - 2.65}] [expr {$vbpcx + 0.25}] [expr {$y3 + 2.65}]

# band switches, lvt at 0.35 um
set w1 33.4
set w2 [expr {$w1 + 5.6}]
set w3 [expr {$w1 + 11.2}]
set w4 [expr {$w1 + 16.8}]
mos xsi2 sky130_fd_pr__pfet_01v8_lvt 12.8 $w1 4 0.35 40
mos xsd2 sky130_fd_pr__pfet_01v8_lvt 12.8 $w2 4 0.35 40
mos xsi1 sky130_fd_pr__pfet_01v8_lvt 6.4 $w3 4 0.35 20
mos xsi0 sky130_fd_pr__pfet_01v8_lvt 17.2 $w3 4 0.35 10
mos xsd1 sky130_fd_pr__pfet_01v8_lvt 6.4 $w4 4 0.35 20
mos xsd0 sky130_fd_pr__pfet_01v8_lvt 17.2 $w4 4 0.35 10
stack 12.8 $w1 40 0.35 iin -0.76 com2 0.76
stack 12.8 $w2 40 0.35 vss -0.76 com2 0.76
stack 6.4 $w3 20 0.35 iin -1.0 com1 0.0
stack 17.2 $w3 10 0.35 iin -1.0 com0 1.0
stack 6.4 $w4 20 0.35 vss -1.0 com1 0.0
stack 17.2 $w4 10 0.35 vss -1.0 com0 1.0

# switch gates, strapped on both sides and led left from one side to a riser for each net
set riser {swi 1.6 swd 2.4}
proc straps {x y nf l} {
    set g [gatey p 4]
    set a [expr {[finger $x $l $nf 0] - [gatehalf $l]}]
    set b [expr {[finger $x $l $nf [expr {$nf - 1}]] + [gatehalf $l]}]
    rect m1 $a [expr {$y - $g - 0.205}] $b [expr {$y - $g + 0.115}]
    rect m1 $a [expr {$y + $g - 0.115}] $b [expr {$y + $g + 0.205}]
}
proc lead {x y nf l side xr} {
    set yb [expr {$y + $side * ([gatey p 4] + 0.045)}]
    set xv [finger $x $l $nf 0]
    via1 $xv $yb
    rect m2 [expr {$xr - 0.2}] [expr {$yb - 0.16}] $xv [expr {$yb + 0.16}]
    via2 $xr $yb
    return $yb
}
set gateend [dict create]
foreach {net x y nf side} [list swi2 12.8 $w1 40 -1  swd2 12.8 $w2 40 -1  swi1 6.4 $w3 20 -1  swi0 17.2 $w3 10 1 \
                               swd1 6.4 $w4 20 -1  swd0 17.2 $w4 10 1] {
    straps $x $y $nf 0.35
    dict set gateend $net [lead $x $y $nf 0.35 $side [expr {-[dict get $riser [string range $net 0 2]]}]]
}

# spines on the right
foreach {net ya yb} [list a -1.77 [expr {$y1 - 0.51}]  b -1.02 [expr {$y3 + 0.65}]  c -0.49 [expr {$y3 - 0.95}] \
                         d -0.25 [expr {$y2 - 0.51}]  com0 [expr {$y3 + 0.95}] [expr {$w4 + 1.25}] \
                         com1 [expr {$y3 - 0.65}] [expr {$w4 + 0.25}]  com2 [expr {$y2 + 0.51}] [expr {$w2 + 1.01}] \
                         iin [expr {$y1 + 0.26}] [expr {$w3 - 0.75}]  vss [expr {$w2 - 1.01}] [expr {$w4 - 0.75}]] {
    set w [expr {$net eq "iin" || $net eq "vss" ? 0.75 : 0.25}]
    rect m3 [expr {[dict get $spine $net] - $w}] $ya [expr {[dict get $spine $net] + $w}] $yb
}

# n-well of the current sources and switches, with its tap ring on VDD, and tap rows between the groups
set top [expr {$w4 + 3.1}]
rect nwell -1.3 -3.8 56.6 [expr {$top + 0.6}]
# the well reaches under the spines on the left, so vbpg and VBPC see VDD below them
rect nwell -4.6 -3.8 -1.3 28.0
guard n -0.8 -3.2 56.0 $top
tap n -0.595 13.395 55.795 13.805
tap n -0.595 [expr {$y3 + 3.195}] 55.795 [expr {$y3 + 3.605}]
foreach y {0 5.2 10.4} {via1 -0.8 $y}

# switch drivers, one slice for each band
# columns: the band inverter, the ring switch driver under its interlock, the dump switch driver under its interlock
# nmos gates are contacted on top, pmos gates below, so each column's gate is one m1 bar
proc column {x yn wn yp wp} {
    rect m1 [expr {$x - 0.115}] [expr {$yn + $wn / 2.0 + 0.16}] [expr {$x + 0.115}] [expr {$yp - $wp / 2.0 - 0.205}]
    rect m1 [expr {$x + 0.105}] [expr {$yn - 0.115}] [expr {$x + 0.715}] [expr {$yn + 0.115}]
    rect m1 [expr {$x + 0.105}] [expr {$yp - 0.115}] [expr {$x + 0.715}] [expr {$yp + 0.115}]
    rect m1 [expr {$x + 0.485}] [expr {$yn - 0.115}] [expr {$x + 0.715}] [expr {$yp + 0.115}]
}
proc rails {x yn ysub yp ysupply} {
    rect m1 [expr {$x - 0.335}] $ysub [expr {$x - 0.105}] $yn
    if {$ysupply ne ""} {rect m1 [expr {$x - 0.335}] $yp [expr {$x - 0.105}] $ysupply}
}
proc interlock {name x y1 yp} {
    # upper pmos of the stack, its drain joined to the lower one's source over a jog
    set y2 [expr {$y1 + 5.99}]
    mos $name sky130_fd_pr__pfet_01v8 $x $y2 0.42 0.15 1 1 0
    rect m1 [expr {$x - 0.335}] $yp [expr {$x - 0.105}] [expr {$y1 + 5.61}]
    rect m1 [expr {$x - 0.335}] [expr {$y1 + 5.38}] [expr {$x + 0.335}] [expr {$y1 + 5.61}]
    rect m1 [expr {$x + 0.105}] [expr {$y1 + 5.38}] [expr {$x + 0.335}] $y2
    rect m1 [expr {$x - 0.8}] [expr {$y2 - 0.115}] [expr {$x - 0.105}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x - 0.915}] [expr {$y2 - 0.115}] [expr {$x - 0.685}] [expr {$y1 + 7.3}]
    via1 $x [expr {$y1 + 6.565}]
}
set x1 -9.0
set x2 -7.0
set x3 -5.0
set vssx -10.9
foreach {band y0} {2 29.0 1 37.5 0 46.0} {
    tap p -11.2 [expr {$y0 - 0.205}] -3.2 [expr {$y0 + 0.205}]
    via12 $vssx $y0
    rect nwell -11.3 [expr {$y0 + 3.5}] -2.7 [expr {$y0 + 7.8}]
    tap n -10.9 [expr {$y0 + 7.095}] -3.2 [expr {$y0 + 7.505}]
    rect m1 -3.4 [expr {$y0 + 7.185}] -0.8 [expr {$y0 + 7.415}]

    mos xib$band sky130_fd_pr__nfet_01v8 $x1 [expr {$y0 + 0.81}] 0.42 0.15 1 1 0
    mos xipb$band sky130_fd_pr__pfet_01v8 $x1 [expr {$y0 + 5.22}] 0.84 0.15 1 0 1
    column $x1 [expr {$y0 + 0.81}] 0.42 [expr {$y0 + 5.22}] 0.84
    rails $x1 [expr {$y0 + 0.81}] $y0 [expr {$y0 + 5.22}] [expr {$y0 + 7.3}]

    mos xni$band sky130_fd_pr__nfet_01v8 $x2 [expr {$y0 + 1.1}] 1 0.15 1 1 0
    mos xpi$band sky130_fd_pr__pfet_01v8 $x2 [expr {$y0 + 5.01}] 0.42 0.15 1 0 1
    column $x2 [expr {$y0 + 1.1}] 1 [expr {$y0 + 5.01}] 0.42
    rails $x2 [expr {$y0 + 1.1}] $y0 {} {}
    interlock xli$band $x2 $y0 [expr {$y0 + 5.01}]

    mos xnd$band sky130_fd_pr__nfet_01v8 $x3 [expr {$y0 + 1.1}] 1 0.15 1 1 0
    mos xpd$band sky130_fd_pr__pfet_01v8 $x3 [expr {$y0 + 5.01}] 0.42 0.15 1 0 1
    column $x3 [expr {$y0 + 1.1}] 1 [expr {$y0 + 5.01}] 0.42
    rails $x3 [expr {$y0 + 1.1}] $y0 {} {}
    interlock xld$band $x3 $y0 [expr {$y0 + 5.01}]

    # band line and its complement
    set yb [expr {$y0 + 2.3}]
    rect m2 -10.5 [expr {$yb - 0.16}] [expr {$x2 + 0.16}] [expr {$yb + 0.16}]
    via1 $x1 $yb
    via1 $x2 $yb
    box -10.5um [expr {$yb - 0.16}]um -10.2um [expr {$yb + 0.16}]um
    label BAND$band FreeSans 0.3 0 0 0 c metal2
    set yc [expr {$y0 + 2.9}]
    via1 [expr {$x1 + 0.6}] $yc
    via1 $x3 $yc
    rect m2 [expr {$x1 + 0.6}] [expr {$yc - 0.16}] $x3 [expr {$yc + 0.16}]

    # ring switch gate, to its riser and to the dump interlock
    set yi [expr {$y0 + 3.5}]
    via1 [expr {$x2 + 0.6}] $yi
    rect m2 [expr {$x2 + 0.6}] [expr {$yi - 0.2}] -1.4 [expr {$yi + 0.2}]
    via2 -1.6 $yi
    rect m2 [expr {$x3 + 1.04}] $yi [expr {$x3 + 1.36}] [expr {$y0 + 6.725}]
    rect m2 $x3 [expr {$y0 + 6.405}] [expr {$x3 + 1.36}] [expr {$y0 + 6.725}]
    set ye [dict get $gateend swi$band]
    rect m3 -1.85 [expr {min($yi, $ye) - 0.25}] -1.35 [expr {max($yi, $ye) + 0.25}]

    # dump switch gate, on m3 over the slice
    set yd [expr {$y0 + 4.1}]
    via12 [expr {$x3 + 0.6}] $yd
    rect m3 [expr {$x2 - 0.9 - 0.25}] [expr {$yd - 0.25}] -2.15 [expr {$yd + 0.25}]
    via2 [expr {$x2 - 0.9}] $yd
    rect m2 [expr {$x2 - 1.06}] $yd [expr {$x2 - 0.74}] [expr {$y0 + 6.725}]
    rect m2 [expr {$x2 - 1.06}] [expr {$y0 + 6.405}] $x2 [expr {$y0 + 6.725}]
    set ye [dict get $gateend swd$band]
    rect m3 -2.65 [expr {min($yd, $ye) - 0.25}] -2.15 [expr {max($yd, $ye) + 0.25}]
}
rect m3 [expr {$vssx - 0.25}] 28.75 [expr {$vssx + 0.25}] 75.15

# ring, three equal stages side by side under one IIN well
# each stage's gate rises on its left and its output on its right to the three ring tracks, which run
# the whole width to the level restorer, so every ring node sees the same wire and the same load
set yp 58.9
set yn 70.8
set ringy {ring1 64.1 ring2 65.8 ring3 67.5}
rect nwell -1.0 55.2 49.0 62.7
guard n -0.4 55.7 48.4 62.1
guard p -0.4 63.3 48.4 73.9
foreach {stage x in out} {1 8 ring1 ring2 2 24 ring2 ring3 3 40 ring3 ring1} {
    # metal on each contact column only over the part that meets its via, so the drain and source
    # columns do not face each other and less metal lies along the gates
    mos xrp$stage sky130_fd_pr__pfet_01v8 $x $yp 4 0.18 28 1 1 viadrn +40 viasrc -40
    mos xrn$stage sky130_fd_pr__nfet_01v8_lvt $x $yn 4 0.3 8 1 1 viadrn -40 viasrc +40

    # pmos: sources on IIN, drains up to the output
    for {set i 0} {$i <= 28} {incr i} {
        set xc [col $x 0.18 28 $i]
        if {$i % 2 == 0} {
            via1 $xc [expr {$yp - 1.3}]
            via1 $xc [expr {$yp - 0.7}]
            via2 $xc [expr {$yp - 1.0}]
        } else {
            via1 $xc [expr {$yp + 1.0}]
        }
    }
    rect m2 [expr {[col $x 0.18 28 0] - 0.2}] [expr {$yp - 1.6}] [expr {[col $x 0.18 28 28] + 0.2}] [expr {$yp - 0.4}]
    rect m2 [expr {[col $x 0.18 28 1] - 0.16}] [expr {$yp + 0.8}] [expr {$x + 7.4}] [expr {$yp + 1.2}]

    # nmos: sources on VSS, drains down to the output
    for {set i 0} {$i <= 8} {incr i} {
        set xc [col $x 0.3 8 $i]
        if {$i % 2 == 0} {via1 $xc [expr {$yn + 1.0}]} else {via1 $xc [expr {$yn - 1.0}]}
    }
    rect m2 [expr {[col $x 0.3 8 0] - 0.16}] [expr {$yn + 0.7}] [expr {$x + 3.4}] [expr {$yn + 1.3}]
    rect m2 [expr {$x + 3.0}] [expr {$yn + 0.7}] [expr {$x + 3.4}] 74.06
    via1 [expr {$x + 3.2}] 73.9
    rect m2 [expr {[col $x 0.3 8 1] - 0.16}] [expr {$yn - 1.2}] [expr {$x + 7.4}] [expr {$yn - 0.8}]

    # output riser
    rect m2 [expr {$x + 7.0}] [expr {$yp + 0.8}] [expr {$x + 7.4}] [expr {$yn - 0.8}]
    via2 [expr {$x + 7.2}] [dict get $ringy $out]

    # gates: the short pmos has its contacts alternately above and below, so both sides are strapped
    set gp [gatey p 4]
    set gn [gatey n 4]
    set right [expr {[finger $x 0.18 28 27] + 0.145}]
    rect m1 [expr {$x - 7.66}] [expr {$yp - $gp - 0.205}] $right [expr {$yp - $gp + 0.115}]
    rect m1 [expr {$x - 7.66}] [expr {$yp + $gp - 0.115}] $right [expr {$yp + $gp + 0.205}]
    rect m1 [expr {$x - 7.66}] [expr {$yn - $gn - 0.205}] [expr {[finger $x 0.3 8 7] + 0.145}] [expr {$yn - $gn + 0.115}]
    rect m1 [expr {[finger $x 0.3 8 0] - 0.145}] [expr {$yn + $gn - 0.115}] [expr {[finger $x 0.3 8 7] + 0.145}] [expr {$yn + $gn + 0.115}]
    via1 [expr {$x - 7.5}] [expr {$yp - $gp - 0.045}]
    via1 [expr {$x - 7.5}] [expr {$yp + $gp + 0.045}]
    via1 [expr {$x - 7.5}] [expr {$yn - $gn - 0.045}]
    rect m2 [expr {$x - 7.7}] [expr {$yp - $gp - 0.205}] [expr {$x - 7.3}] [expr {$yn - $gn + 0.115}]
    via2 [expr {$x - 7.5}] [dict get $ringy $in]
}
foreach {net y} $ringy {rect m3 0.35 [expr {$y - 0.15}] 56.45 [expr {$y + 0.15}]}

# IIN bus over the ring sources, fed by the spine and tied to the well's tap ring
rect m3 -0.65 [expr {$yp - 1.6}] 65.5 [expr {$yp - 0.4}]
rect m3 [expr {[dict get $spine iin] - 0.75}] [expr {$y1 + 0.26}] [expr {[dict get $spine iin] + 0.75}] [expr {$yp - 0.4}]
via12 -0.4 [expr {$yp - 1.0}]
via12 48.4 [expr {$yp - 1.0}]

# level restorer, latch and output drivers, as inverter columns
set yq 59.4
tap p 49.8 [expr {$yq - 0.205}] 67.3 [expr {$yq + 0.205}]
tap p 49.795 [expr {$yq + 0.205}] 50.205 63.095
tap p 48.605 63.095 50.205 63.505
via12 [dict get $spine vss] $yq
rect m3 [expr {[dict get $spine vss] - 0.75}] [expr {$w2 - 1.01}] [expr {[dict get $spine vss] + 0.75}] [expr {$yq + 0.25}]
rect nwell 50.8 67.1 65.3 72.5
tap n 51.0 71.795 65.1 72.205
foreach {name x wn wp} {l1 52 2 1.2  l2 54 2 1.2  l3 56 2 1.2  k1 58 0.5 1  k2 60 0.5 1  o1 62 1.5 3  o2 64 1.5 3} {
    set ynr [expr {60.0 + $wn / 2.0}]
    set ypr [expr {68.3 + $wp / 2.0}]
    mos x${name}n sky130_fd_pr__nfet_01v8 $x $ynr $wn 0.15 1 1 0
    mos x${name}p sky130_fd_pr__pfet_01v8 $x $ypr $wp 0.15 1 0 1
    column $x $ynr $wn $ypr $wp
    rails $x $ynr $yq $ypr 72.0
}
foreach {x net} {52 ring1 54 ring2 56 ring3} {via12 $x [dict get $ringy $net]}
rect m2 52.44 62.34 62.16 62.66
foreach x {52.6 60.6 58 62} {via1 $x 62.5}
rect m2 54.44 62.94 64.16 63.26
foreach x {54.6 58.6 60 64} {via1 $x 63.1}

# gate filter: the high-resistance poly to the left of the drivers, the MIM units to the left of it
set mimx -40.5
set mimy 21.0
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrg w 0.69 l 19.75 nx 1 guard 0
select cell xrg
move to -13.145um 4.42um
select clear
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcg w 22.5 l 22.5 nx 2 ny 2
select cell xcg
move to [expr {$mimx - 24.96}]um [expr {$mimy - 24.1}]um
select clear
# second array of four to the west, which halves what the gates' wiring to their drains and ground leaves of the ripple
set mimw [expr {$mimx - 53.0}]
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcgw w 22.5 l 22.5 nx 2 ny 2
select cell xcgw
move to [expr {$mimw - 24.96}]um [expr {$mimy - 24.1}]um
select clear

# bottom plates, joined across the middle, and the resistor's lower end to the source gates
rect m3 [expr {$mimx - 0.6}] [expr {$mimy - 23.5}] [expr {$mimx + 0.6}] [expr {$mimy + 23.5}]
rect m3 [expr {$mimx + 24.5}] 2.3 -12.55 2.9
rect m3 [expr {$mimw - 0.6}] [expr {$mimy - 27.0}] [expr {$mimw + 0.6}] [expr {$mimy + 23.5}]
rect m3 [expr {$mimx - 0.6}] [expr {$mimy - 27.0}] [expr {$mimx + 0.6}] [expr {$mimy - 23.5}]
rect m3 [expr {$mimw - 0.6}] [expr {$mimy - 27.0}] [expr {$mimx + 0.6}] [expr {$mimy - 26.4}]
rect m3 -13.05 2.3 -12.55 5.25
via12 -12.8 5.0
rect m2 -14.5 2.44 -2.25 2.76
via2 -14.25 2.6

# a VDD plane on m2 under the bottom plates, so their area capacitance lands on VDD and not on the
# substrate, which would hold vbpg back from following the supply
rect m2 [expr {$mimw - 25.5}] [expr {$mimy - 24.6}] [expr {$mimx + 25.0}] [expr {$mimy + 24.6}]
rect m2 [expr {$mimx + 24.0}] 8.6 -2.75 9.0
via2 -3.0 8.8

# top plates to the VDD trunk on m4, which also reaches the sources' VDD spine and the restorer's rail
rect m4 [expr {$mimx - 13.77}] [expr {$mimy + 23.9}] [expr {$mimx - 13.25}] 74.75
rect m4 [expr {$mimx + 11.79}] [expr {$mimy + 23.9}] [expr {$mimx + 12.31}] [expr {$mimy + 25.0}]
rect m4 [expr {$mimw - 13.77}] [expr {$mimy + 24.5}] [expr {$mimx + 12.31}] [expr {$mimy + 25.0}]
rect m4 [expr {$mimw - 13.77}] [expr {$mimy + 23.9}] [expr {$mimw - 13.25}] [expr {$mimy + 25.0}]
rect m4 [expr {$mimw + 11.79}] [expr {$mimy + 23.9}] [expr {$mimw + 12.31}] [expr {$mimy + 25.0}]
rect m4 [expr {$mimx - 13.77}] 74.25 65.25 74.75
rect m4 -3.25 9.9 -2.75 74.75
via3 -3.0 10.15
rect m4 64.75 71.75 65.25 74.75
via12 65.0 72.0
via3 65.0 72.0

# VSS: the slices' rail riser joins the ring's tap ring
rect m3 [expr {$vssx - 0.25}] 74.65 -0.15 75.15
rect m3 -0.65 73.65 -0.15 75.15
via12 -0.4 73.9

# ports
proc pin {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name FreeSans 0.3 0 0 0 c $layer
}
pin VDD metal1 -0.8 20.0
pin VSS metal1 20.0 73.9
pin IIN metal3 [dict get $spine iin] 30.0
pin VBP metal1 -12.8 27.25
pin VBPC metal3 $vbpcx 20.0
pin CK metal1 62.6 64.0
pin CKB metal1 64.6 64.0
set order 0
foreach name {VDD VSS BAND2 BAND1 BAND0 IIN VBP VBPC CK CKB} {
    select clear
    findlabel $name
    port make $order
    incr order
}

# inner nets named as in the schematic
pin nbase metal3 [dict get $spine a] 5.0
pin vbpg metal3 $vbpgx 5.0

select top cell
save pll_ring
gds write pll_ring.gds
quit -noprompt
