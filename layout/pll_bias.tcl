# a stale pll_bias.mag would come back with the generated cells it names missing
file delete -force pll_bias.mag
drc off
load pll_bias
snap internal

# geometry helpers, all in um
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc at {x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y {w 0.28} {h 0.28}} {
    at [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    sky130::via2_draw
}

proc via3 {x y {w 0.32} {h 0.32}} {
    at [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    sky130::via3_draw
}

proc mcon {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

# wire widths and pitches
set track_w 0.4
set power_w 1.0
set track_gap 0.4
set spine_w 0.5
set spine_pitch 1.1
set power_spine_w 2.0

# metal3 spines, with the resistors west of the main column and the transistors east of it
# the nets that switch after start-up get their own column east of the capacitors, away from the outputs
set spine_nets {VBP VBPC VDD VSS VREF VBNF VBS VBN TX VBPD NR PCR NV TY TZ VBNC PB NC NS TK PCAS SC OC1 OC2 OC3 IB_CP IB_DAC IB_VI}
set east_nets {ENB EN FASTB FAST}
proc place_spines {nets x} {
    global spine_x spine_hw spine_lo spine_hi spine_w spine_pitch power_spine_w
    foreach net $nets {
        if {$net in {VSS VDD}} { set w $power_spine_w } else { set w $spine_w }
        set spine_x($net) [expr {$x + $w / 2.0}]
        set spine_hw($net) [expr {$w / 2.0}]
        set spine_lo($net) 1e9
        set spine_hi($net) -1e9
        set x [expr {$x + $w + $spine_pitch - $spine_w}]
    }
    return [expr {$x - $spine_pitch + $spine_w}]
}
set spine_right [place_spines $spine_nets 0.0]

# capacitor units
# the units with VSS bottom plates lie over the lower bands and shield their wiring, and the VDD-referred ones lie over the resistors and the upper pmos bands
set bnf 27.4
set bp 25.9
set bpc 22.57
set ref 28.79
set bn 16.0
set pc 30.0
set ct 30.0
set gap 4.0
set col 33.4
set mx [expr {$spine_right + 4.5}]
set mim_right [expr {$mx + 2 * $col + $pc + 1.86}]
place_spines $east_nets [expr {$mim_right + 2.5}]

proc spine_reach {net y} {
    global spine_lo spine_hi
    if {![info exists spine_lo($net)]} return
    if {$y < $spine_lo($net)} { set spine_lo($net) $y }
    if {$y > $spine_hi($net)} { set spine_hi($net) $y }
}

# one metal2 track, tapped by via1 at every x in taps and by via2 on its spine
proc track {net y taps} {
    global track_w power_w spine_x spine_hw
    if {$net in {VSS VDD}} { set w $power_w } else { set w $track_w }
    set xs $taps
    if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $w / 2.0}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $w / 2.0}]
    foreach tx $taps { via1 $tx $y }
    if {[info exists spine_x($net)]} {
        if {$net in {VSS VDD}} {
            via2 $spine_x($net) $y [expr {2 * $spine_hw($net) - 0.2}] [expr {$w - 0.1}]
        } else {
            via2 $spine_x($net) $y
        }
        spine_reach $net $y
    }
}

# transistors: gate centre x, diffusion bottom yb, gate contact on top
proc mos {name type w l x yb {flavour ""}} {
    global term
    if {$type eq "n"} {
        set cy [expr {$yb + $w / 2.0 + 0.155}]
        set hw [expr {$l / 2.0 + 0.29}]
        set ylo [expr {$cy - $w / 2.0 - 0.285}]
        set pad [expr {$yb + $w + 0.16}]
        set cell sky130_fd_pr__nfet_01v8
    } else {
        set cy [expr {$yb + $w / 2.0 + 0.18}]
        set hw [expr {$l / 2.0 + 0.47}]
        set ylo [expr {$cy - $w / 2.0 - 0.49}]
        set pad [expr {$yb + $w + 0.205}]
        set cell sky130_fd_pr__pfet_01v8
    }
    if {$flavour ne ""} { append cell _$flavour }
    at [expr {$x - $hw}] $ylo [expr {$x - $hw}] $ylo
    magic::gencell sky130::$cell $name w $w l $l nf 1 guard 0 topc 1 botc 0
    set term($name,s) [expr {$x - $l / 2.0 - 0.145}]
    set term($name,d) [expr {$x + $l / 2.0 + 0.145}]
    set term($name,g) $x
    set term($name,yb) $yb
    set term($name,yt) [expr {$yb + $w}]
    set term($name,top) [expr {$pad + 0.23}]
}

# a row of units {name w l source gate drain ?flavour?} on one diffusion bottom, returning the x past its end
proc row {type units x0 yb gap} {
    global term conn
    set x $x0
    foreach unit $units {
        lassign $unit name w l s g d flavour
        if {$type eq "n"} { set hw [expr {$l / 2.0 + 0.29}] } else { set hw [expr {$l / 2.0 + 0.47}] }
        set x [expr {$x + $hw}]
        mos $name $type $w $l $x $yb $flavour
        if {$s eq $g && $g eq $d} {
            # dummy: source, drain and gate strapped over the gate end
            rect metal1 [expr {$term($name,s) - 0.115}] [expr {$term($name,yt) - 0.1}] \
                [expr {$term($name,d) + 0.115}] $term($name,top)
            lappend conn(sd,$s) [list $term($name,s) $term($name,yb)]
        } else {
            lappend conn(sd,$s) [list $term($name,s) $term($name,yb)]
            lappend conn(sd,$d) [list $term($name,d) $term($name,yb)]
            lappend conn(g,$g) [list $term($name,g) $term($name,top)]
        }
        set x [expr {$x + $hw + $gap}]
    }
    return $x
}

# stubs from terminals down (kinds sd, rb) or up (g, rt) to their tracks
proc channel {kind nets y0} {
    if {$kind in {sd rb}} { set down 1 } else { set down 0 }
    global conn track_w power_w track_gap
    set y $y0
    foreach net $nets {
        if {$net in {VSS VDD}} { set w $power_w } else { set w $track_w }
        if {$down} { set y [expr {$y - $w / 2.0}] } else { set y [expr {$y + $w / 2.0}] }
        set taps {}
        if {[info exists conn($kind,$net)]} {
            foreach t $conn($kind,$net) {
                lassign $t tx ty
                if {$down} {
                    rect metal1 [expr {$tx - 0.115}] [expr {$y - 0.1}] [expr {$tx + 0.115}] [expr {$ty + 0.1}]
                } else {
                    rect metal1 [expr {$tx - 0.115}] [expr {$ty - 0.1}] [expr {$tx + 0.115}] [expr {$y + 0.1}]
                }
                lappend taps $tx
            }
            unset conn($kind,$net)
        }
        track $net $y $taps
        if {$down} { set y [expr {$y - $w / 2.0 - $track_gap}] } else { set y [expr {$y + $w / 2.0 + $track_gap}] }
    }
    foreach key [array names conn $kind,*] {
        error "no track for $key"
    }
    return $y
}

# tap ring on the centre line x1 y1 x2 y2, strapped on metal1 at both sides down to the rail track
proc ring {kind x1 y1 x2 y2 stubs} {
    global conn
    at $x1 $y1 $x2 $y2
    if {$kind eq "n"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach xs [list $x1 $x2] {
        mcon [expr {$xs - 0.085}] [expr {$y1 + 0.4}] [expr {$xs + 0.085}] [expr {$y2 - 0.4}]
        lappend conn($stubs) [list $xs [expr {$y1 + 0.5}]]
    }
}

# transistor band of source and drain tracks, rings, rows and gate tracks, returning the top of its gate tracks
# wells is a list of body net and units, each in a tap ring of its own
proc band {type wells sd_nets g_nets y0 x0 gap} {
    global track_w power_w track_gap conn
    set height 0.0
    foreach {body units} $wells {
        foreach unit $units {
            set height [expr {max($height, [lindex $unit 1])}]
        }
    }

    # source/drain tracks are stacked downwards from just under the ring
    set sd_depth 0.0
    foreach net $sd_nets {
        if {$net in {VSS VDD}} { set w $power_w } else { set w $track_w }
        set sd_depth [expr {$sd_depth + $w + $track_gap}]
    }
    set ring_bottom [expr {$y0 + $sd_depth + 0.6}]
    set yb [expr {$ring_bottom + 1.6}]
    set ring_top [expr {$yb + $height + 1.6}]
    set x $x0
    foreach {body units} $wells {
        set x_end [row $type $units [expr {$x + 1.2}] $yb $gap]
        set ring_right [expr {$x_end - $gap + 1.2}]
        ring $type $x $ring_bottom $ring_right $ring_top sd,$body
        set x [expr {$ring_right + 2.4}]
    }
    channel sd $sd_nets [expr {$ring_bottom - 0.6}]
    return [channel g $g_nets [expr {$ring_top + 0.6}]]
}

set band_x [expr {$spine_right + 3.0}]

# resistors
# fingers of 85 um keep every bend's extra length within the lvs tolerance
set finger 85.0
set res_bottom_nets {NR PCR NV VBPD VBS TX VDD VSS}
set res_top_nets {VBNF VBP VREF VDD VSS}
set pitch 1.17

# west to east as {name fingers bottom top}, a snake starting at the foot of its west finger
set resistors {
    {xrbn 17 VBS VBNF}
    {xrbp 11 VBPD VBP}
    {xrv1 1 VDD VREF}
    {xrv2 1 NV VREF}
    {xrpc 1 PCR VDD}
    {xrs 1 NR VSS}
    {xrt 1 TX VDD}
}
set res_gap 2.0
set res_width 0.0
foreach r $resistors {
    set res_width [expr {$res_width + [lindex $r 1] * $pitch - 0.48 + $res_gap}]
}
set res_x0 [expr {-3.0 - $res_width - 2.4}]

# the bottom resistor channel is the lowest strip of the cell
set depth 0.0
foreach net $res_bottom_nets {
    if {$net in {VSS VDD}} { set w $power_w } else { set w $track_w }
    set depth [expr {$depth + $w + $track_gap}]
}
set res_ring_bottom [expr {$depth + 0.6}]
set res_body_bottom [expr {$res_ring_bottom + 3.0}]

set x [expr {$res_x0 + 1.5 + $res_gap / 2.0}]
set lengths {xrs 24.95 xrpc 55 xrv1 85 xrv2 85 xrt 48}
set devices {xrt sky130_fd_pr__res_xhigh_po_0p69}
foreach r $resistors {
    lassign $r name count bottom top
    set width [expr {$count * $pitch - 0.48}]
    if {$count > 1} {
        set l $finger
        at $x $res_body_bottom $x $res_body_bottom
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $l nx $count snake 1 guard 0
        # the snake leaves its end contacts without metal
        set xa [expr {$x + 0.345}]
        set xb [expr {$x + $width - 0.345}]
        set foot $res_body_bottom
        set head [expr {$foot + $l + 5.36}]
        foreach {cx c0 c1} [list $xa $foot [expr {$foot + 2.16}] $xb [expr {$head - 2.16}] $head] {
            at [expr {$cx - 0.265}] [expr {$c0 + 0.085}] [expr {$cx + 0.265}] [expr {$c1 - 0.085}]
            paint mcon
            rect metal1 [expr {$cx - 0.295}] [expr {$c0 + 0.025}] [expr {$cx + 0.295}] [expr {$c1 - 0.025}]
        }
    } else {
        set l [dict get $lengths $name]
        set device sky130_fd_pr__res_high_po_0p69
        if {[dict exists $devices $name]} { set device [dict get $devices $name] }
        at $x $res_body_bottom $x $res_body_bottom
        magic::gencell sky130::$device $name l $l nx 1 guard 0
        set xa [expr {$x + 0.345}]
        set xb $xa
        set foot $res_body_bottom
        set head [expr {$res_body_bottom + $l + 4.16}]
    }
    lappend conn(rb,$bottom) [list $xa [expr {$foot + 1.0}]]
    lappend conn(rt,$top) [list $xb [expr {$head - 1.0}]]
    set x [expr {$x + $width + $res_gap}]
}
set res_ring_top [expr {$res_body_bottom + $finger + 5.36 + 3.0}]
ring n $res_x0 $res_ring_bottom [expr {$res_x0 + $res_width + 3.0}] $res_ring_top rb,VSS
channel rb $res_bottom_nets [expr {$res_ring_bottom - 0.6}]

# transistor bands
# the sinks and their reference in common centroid, the W = 6 um pair at the centre
set long_n {
    {xmdn1 8 4 VSS VSS VSS}
    {xmo1 8 4 VSS VBNF OC1}
    {xmno1 8 4 VSS VBNF VBPD}
    {xmno2 8 4 VSS VBNF VBPD}
    {xmo3 6 4 VSS VBNF OC3}
    {xmsum 6 4 VSS VBS SC}
    {xmnpc 8 4 VSS VBNF VBPC}
    {xmno3 8 4 VSS VBNF VBPD}
    {xmno4 8 4 VSS VBNF VBPD}
    {xmo2 8 4 VSS VBNF OC2}
    {xmdn2 8 4 VSS VSS VSS}
    {xmdn3 8 2 VSS VSS VSS}
    {xmtn1 8 2 VSS TZ TY}
    {xmtn2 8 2 VSS TZ TZ}
    {xmdn4 8 2 VSS VSS VSS}
}
set y [band n [list VSS $long_n] {OC1 OC2 OC3 VBPD VBPC SC TY TZ VSS} {VBNF VBS TZ} \
    [expr {$res_ring_bottom + 1.0}] $band_x 0.8]

set small_n {
    {xmdn5 4 4 VSS VSS VSS}
    {xmn2a 4 4 NR VBN PB}
    {xmn2b 4 4 NR VBN PB}
    {xmn1 4 4 VSS VBN NC}
    {xmn2c 4 4 NR VBN PB}
    {xmn2d 4 4 NR VBN PB}
    {xmdn6 4 4 VSS VSS VSS}
    {xmn1c 1 0.5 NC VBNC VBN}
    {xmo1c 1 0.5 OC1 VBNC IB_CP}
    {xmo2c 1 0.5 OC2 VBNC IB_DAC}
    {xmo3c 1 0.5 OC3 VBNC IB_VI}
    {xmsc 1.5 0.5 SC VBNC VBS}
    {xmn4 0.42 2.5 VSS VBNC VBNC}
    {xms2 2 1 VSS VBN NS}
    {xms1 0.42 1.5 ENB NS PB}
    {xmtk2 2 1 VSS TZ TK lvt}
    {xmtk1 0.42 1 ENB TK TY}
    {xmoff_n 0.42 0.15 VSS ENB VBN}
    {xmoff_s 0.42 0.15 VSS ENB VBS}
    {xmoff_z 0.42 0.15 VSS ENB TZ}
    {xmen_n 0.42 0.15 VSS EN ENB}
    {xmfa_n 0.42 0.15 VSS FAST FASTB}
    {xmfbp_n 1 0.15 VBPD FAST VBP}
    {xmfbn_n 1 0.15 VBS FAST VBNF}
    {xmvsw 4 0.15 VSS EN NV}
    {xmn3a 0.42 2 VSS EN PCAS}
    {xmn3b 0.42 2 VSS EN PCAS}
    {xmn3c 0.42 2 VSS EN PCAS}
    {xmn3d 0.42 2 VSS EN PCAS}
    {xmn3e 0.42 2 VSS EN PCAS}
    {xmn3f 0.42 2 VSS EN PCAS}
}
set y [band n [list VSS $small_n] \
    {NR PB NC IB_CP IB_DAC IB_VI OC1 OC2 OC3 SC VBS VBN VBNC NS TK TY TZ VBPD VBP VBNF NV PCAS ENB FASTB VSS} \
    {VBN VBNC NS TZ TK ENB EN FAST} [expr {$y + 1.6}] $band_x 0.8]

set small_p {
    {xms3 0.42 10 VDD VSS NS}
    {xmtk3 0.42 10 VDD VSS TK}
    {xmp4a 0.42 2 VDD PCAS PCAS}
    {xmp4b 0.42 2 VDD PCAS PCAS}
    {xmp4c 0.42 2 VDD PCAS PCAS}
    {xmp4d 0.42 2 VDD PCAS PCAS}
    {xmp4e 0.42 2 VDD PCAS PCAS}
    {xmp4f 0.42 2 VDD PCAS PCAS}
    {xmen_p 0.84 0.15 VDD EN ENB}
    {xmfa_p 0.84 0.15 VDD FAST FASTB}
    {xmoff_p 0.42 0.15 VDD EN VBP}
    {xmoff_t 0.42 0.15 VDD EN TY}
    {xmfbp_p 1 0.15 VBPD FASTB VBP}
    {xmfbn_p 1 0.15 VBS FASTB VBNF}
}
set y [band p [list VDD $small_p] {VBP VBPD VBS VBNF NS TK TY PCAS ENB FASTB VDD} {VSS PCAS EN FAST FASTB} \
    [expr {$y + 2.0}] $band_x 0.5]

# vbp output units and the vbpc replica
set out_p {
    {xmpo1 4 1 VDD VBPD VOP}
    {xmpo2 4 1 VDD VBPD VOP}
    {xmpoc1 4 0.5 VOP VBPC VBPD}
    {xmpoc2 4 0.5 VOP VBPC VBPD}
    {xmpoc3 4 0.5 VOP VBPC VBPD}
    {xmpoc4 4 0.5 VOP VBPC VBPD}
    {xmpo3 4 1 VDD VBPD VOP}
    {xmpo4 4 1 VDD VBPD VOP}
    {xmpc 4 0.5 PCR VBPC VBPC}
}
set y [band p [list VDD $out_p] {VOP VBPD PCR VBPC VDD} {VBPD VBPC} [expr {$y + 2.0}] $band_x 0.5]

# pmos mirrors between end dummies, xmp1 and xmpt beside the reference xmp2
# the W = 8 um units are drawn whole: as two W = 4 um halves they set PB 11 mV off the schematic's, and the
# W = 3 um xmpt, which does not follow the halves, took every output current 2 % low
# the threshold core's 4:7 mirror interleaved, and xmt2 in a well of its own on TX
set mirror_p {
    {xmdp1 8 4 VDD VDD VDD}
    {xmp3 8 4 VDD PB VBNC}
    {xmp1 8 4 VDD PB VBN}
    {xmp2 8 4 VDD PB PC}
    {xmpt 3 4 VDD PB VBS}
    {xmdp2 8 4 VDD VDD VDD}
    {xmp2c 2 0.5 PC PCAS PB}
    {xmdt1 8 2 VDD VDD VDD lvt}
    {xmcta 8 2 VDD TX VBS lvt}
    {xmt1a 8 2 VDD TX TY lvt}
    {xmctb 8 2 VDD TX VBS lvt}
    {xmctc 8 2 VDD TX VBS lvt}
    {xmt1b 8 2 VDD TX TY lvt}
    {xmctd 8 2 VDD TX VBS lvt}
    {xmt1c 8 2 VDD TX TY lvt}
    {xmcte 8 2 VDD TX VBS lvt}
    {xmctf 8 2 VDD TX VBS lvt}
    {xmt1d 8 2 VDD TX TY lvt}
    {xmctg 8 2 VDD TX VBS lvt}
    {xmdt2 8 2 VDD VDD VDD lvt}
}
set return_t {
    {xmdt3 8 1 TX TX TX lvt}
    {xmt2a 8 1 TX TY TZ lvt}
    {xmt2b 8 1 TX TY TZ lvt}
    {xmt2c 8 1 TX TY TZ lvt}
    {xmt2d 8 1 TX TY TZ lvt}
    {xmdt4 8 1 TX TX TX lvt}
}
set y [band p [list VDD $mirror_p TX $return_t] {PC VBN VBNC PB TY VBS TZ TX VDD} {PB PCAS TX TY} \
    [expr {$y + 2.0}] $band_x 0.5]
set bands_top $y

# resistor top channel above everything else
set res_top_y [expr {max($bands_top, $res_ring_top) + 1.5}]
channel rt $res_top_nets $res_top_y

# decoupling capacitors
# a unit's bottom plate also reaches metal4 on a strip along its east side
proc mim {name size x y} {
    at $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

proc feed {net x y {h 1.0}} {
    global spine_x spine_hw
    set sx $spine_x($net)
    rect metal4 [expr {min($x, $sx) - 0.5}] [expr {$y - $h / 2.0}] [expr {max($x, $sx) + 0.5}] [expr {$y + $h / 2.0}]
    if {$net in {VSS VDD}} {
        via3 $sx $y [expr {2 * $spine_hw($net) - 0.3}] 0.8
    } else {
        via3 $sx $y
    }
    spine_reach $net $y
}

proc top_stub {x capm_edge bus_y} {
    if {$bus_y > $capm_edge} { set y0 [expr {$capm_edge - 2.0}] } else { set y0 [expr {$capm_edge + 2.0}] }
    rect metal4 [expr {$x - 0.5}] [expr {min($y0, $bus_y) - 0.5}] [expr {$x + 0.5}] [expr {max($y0, $bus_y) + 0.5}]
}

# bottom plate landing west of a unit, fed on metal4 from the spine
proc landing {net x y} {
    rect metal3 [expr {$x - 3.0}] [expr {$y - 0.8}] [expr {$x + 0.5}] [expr {$y + 0.8}]
    via3 [expr {$x - 2.0}] $y 0.8 0.8
    feed $net [expr {$x - 2.0}] $y
}

set ya [expr {$res_ring_bottom + 1.0}]

# east row a: vref, bottoms fed from the west
set mid [expr {$ya + ($ref + 0.4) / 2.0}]
landing VSS $mx $mid
set bus [expr {$ya + $ref + 0.4 + $gap / 2.0}]
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$mx + $k * $col}]
    mim xcref[expr {$k + 1}] $ref $x $ya
    if {$k > 0} { rect metal3 [expr {$x - $col + $ref + 1.8}] [expr {$mid - 1.0}] [expr {$x + 0.1}] [expr {$mid + 1.0}] }
    top_stub [expr {$x + 0.2 + $ref / 2.0}] [expr {$ya + 0.2 + $ref}] $bus
}
feed VREF [expr {$x + 0.2 + $ref / 2.0}] $bus

# east rows b and c: sink gate filter and vbn, bottoms joined down to row a
set yb [expr {$ya + $ref + 0.4 + $gap}]
set yc [expr {$yb + $bnf + 0.4 + $gap}]
set yd [expr {$yc + $ct + 0.4 + $gap}]
set bus [expr {$yc - $gap / 2.0}]
set units [list [list xcbnf1 $bnf 0 $yb] [list xcbnf2 $bnf 1 $yb] [list xcbnf3 $bnf 2 $yb] [list xcbn $bn 1 $yc] [list xcbnf4 $bnf 2 $yc]]
foreach unit $units {
    lassign $unit name size k y
    set x [expr {$mx + $k * $col}]
    mim $name $size $x $y
    rect metal3 [expr {$x + 2.0}] [expr {$y - $gap - 0.1}] [expr {$x + 4.0}] [expr {$y + 0.1}]
    if {$name ne "xcbn"} {
        top_stub [expr {$x + 0.2 + $size / 2.0}] [expr {$y + 0.2 + ($y == $yb ? $size : 0.0)}] $bus
    }
}
feed VBNF [expr {$mx + 2 * $col + 0.2 + $bnf / 2.0}] $bus

# the gap above row c carries VBN low and the VDD bus of row d high
set low [expr {$yc + $ct + 1.2}]
set high [expr {$yd - 1.2}]
set x [expr {$mx + $col + 0.2 + $bn / 2.0}]
top_stub $x [expr {$yc + 0.2 + $bn}] $low
feed VBN $x $low 0.8

# threshold core pole at the west end of row c, where no switching line runs under TY
# its top takes VDD on metal4 straight from the spine, since VBN passes above it
set mid [expr {$yc + ($ct + 0.4) / 2.0}]
landing TY $mx $mid
mim xct $ct $mx $yc
feed VDD [expr {$mx + 2.0}] [expr {$mid - 8.0}]

# east row d: vbpc, bottoms fed from the west, tops on the VDD bus below
set mid [expr {$yd + ($pc + 0.4) / 2.0}]
landing VBPC $mx $mid
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$mx + $k * $col}]
    mim xcbpc[expr {$k + 3}] $pc $x $yd
    if {$k > 0} { rect metal3 [expr {$x - $col + $pc + 1.8}] [expr {$mid - 1.0}] [expr {$x + 0.1}] [expr {$mid + 1.0}] }
    top_stub [expr {$x + 0.2 + $pc / 2.0}] [expr {$yd + 0.2}] $high
}
feed VDD [expr {$x + 0.2 + $pc / 2.0}] $high

# west block over the resistors: two columns, three rows of vbp and one of vbpc, tops on VDD
# bottoms are fed on the metal4 strip of the unit next to the spines
set lx2 [expr {-1.5 - $bp - 1.86}]
set lx1 [expr {$lx2 - $bp - 1.86 - 2.0}]
set y $ya
set index 0
for {set r 0} {$r < 4} {incr r} {
    if {$r < 3} { set size $bp; set net VBP } else { set size $bpc; set net VBPC }
    set mid [expr {$y + ($size + 0.4) / 2.0}]
    foreach x [list $lx1 $lx2] {
        incr index
        if {$r < 3} { set name xcbp$index } else { set name xcbpc[expr {$index - 6}] }
        mim $name $size $x $y
        if {$r % 2 == 0} {
            set bus [expr {$y + $size + 0.4 + $gap / 2.0}]
            set edge [expr {$y + 0.2 + $size}]
        } else {
            set bus [expr {$y - $gap / 2.0}]
            set edge [expr {$y + 0.2}]
        }
        top_stub [expr {$x + 0.2 + $size / 2.0}] $edge $bus
    }
    rect metal3 [expr {$lx1 + $size + 1.8}] [expr {$mid - 1.0}] [expr {$lx2 + 0.1}] [expr {$mid + 1.0}]
    feed $net [expr {$lx2 + $size + 1.6}] $mid
    if {$r % 2 == 1} { feed VDD [expr {$lx1 + 0.2 + $size / 2.0}] $bus }
    set y [expr {$y + $size + 0.4 + $gap}]
}

# spines and ports
set ports {VDD VSS EN FAST IB_CP IB_DAC IB_VI VBP VBPC VBN VBNC VREF}
set port_y -2.0
foreach net $ports {
    spine_reach $net $port_y
}
foreach net [concat $spine_nets $east_nets] {
    if {$spine_lo($net) > $spine_hi($net)} { error "spine $net unused" }
    rect metal3 [expr {$spine_x($net) - $spine_hw($net)}] [expr {$spine_lo($net) - 0.5}] \
        [expr {$spine_x($net) + $spine_hw($net)}] [expr {$spine_hi($net) + 0.5}]
}
foreach net $ports {
    at [expr {$spine_x($net) - $spine_hw($net)}] [expr {$port_y - 0.5}] [expr {$spine_x($net) + $spine_hw($net)}] $port_y
    label $net c metal3
    port make
}

gds write pll_bias.gds
quit -noprompt
