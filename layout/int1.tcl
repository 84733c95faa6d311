# int1, the first integrator (blocks/int1.spice with blocks/ota2s.spice and blocks/trimdac.spice), drawn
# from the kit's Magic device generators (sky130::*), flat, for Magic's extraction and the KLayout deck.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl
# writes build/layout/int1.gds and build/layout/*.mag. Coordinates are in um.
# Floorplan, left to right: a stack of device rows (the trim DAC's unit array at the bottom, then the DAC's
# periphery, the OTA and the switches), the spines (one vertical metal2 line for each net that leaves a
# channel), the resistor array (R1, R2, Rfb1, Rfb2) and the capacitor array (C1, C2).
# Wiring scheme, fixed, not routed: each device terminal drops a metal2 stub to a metal3 track of its
# net in the channel above its row (sources and drains) or below it (gates, guard rings); tracks run right
# to their net's spine. Metal4 carries the capacitor array's nets over the resistor array.

set OUT [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $OUT
set OUT [file normalize $OUT]

proc q {v} { return [expr {int(round($v * 200.0))}] }
proc R {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}
proc pad {layer x y hw {hh ""}} { if {$hh eq ""} {set hh $hw}; R $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] }
proc via1 {x y} { pad metal1 $x $y 0.19; pad metal2 $x $y 0.19; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.23; pad metal3 $x $y 0.23; pad via2 $x $y 0.14 }
proc via3 {x y} { pad metal3 $x $y 0.25; pad metal4 $x $y 0.25; pad via3 $x $y 0.16 }
proc hline {layer x1 x2 y w} { R $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vline {layer x y1 y2 w} { R $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# ---- device cells from the kit's generators, one cell per size ----
array set CELL {}
proc gen {type args} {
    set key "$type $args"
    if {![info exists ::CELL($key)]} {
        set g [magic::gencell_makecell sky130::$type {*}$args]
        getcell $g child 0 0 parent 0 0
        set b [box values]
        delete
        set ::CELL($key) [list $g [expr {[lindex $b 0]/200.0}] [expr {[lindex $b 1]/200.0}] [expr {[lindex $b 2]/200.0}] [expr {[lindex $b 3]/200.0}]]
    }
    return $::CELL($key)
}
proc place {c x y {orient ""}} {
    if {$orient eq ""} { getcell [lindex $c 0] child 0 0 parent [q $x] [q $y] } else { getcell [lindex $c 0] $orient child 0 0 parent [q $x] [q $y] }
    select clear
}

load int1 -silent
load int1
snap internal
box values 0 0 0 0

# ---- terminals and channel tracks ----
# TERM: {x y net dir} with dir up (to the channel above its row) or down (below); row index in ROWOF
set TERMS {}
proc term {row x y net dir} { if {$net ne ""} { lappend ::TERMS [list $row $x $y $net $dir] } }

set NMOS sky130_fd_pr__nfet_g5v0d10v5
set PMOS sky130_fd_pr__pfet_g5v0d10v5
set GAP 0.8

# A MOSFET with its own guard ring: {name n|p W L nf S G D}; strips alternate S, D from the left.
proc mos_size {d} {
    lassign $d name t w l nf
    set type [expr {$t eq "n" ? $::NMOS : $::PMOS}]
    return [gen $type w $w l $l nf $nf guard 1 viagb 100]
}
proc mos_draw {row d x y} {
    lassign $d name t w l nf s g dn
    set c [mos_size $d]
    set hw [expr {([lindex $c 3]-[lindex $c 1])/2.0}]
    set hh [expr {([lindex $c 4]-[lindex $c 2])/2.0}]
    place $c $x $y
    set p [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf/2.0)*$p}]
        term $row $sx $y [expr {$i % 2 ? $dn : $s}] up
    }
    # gate: join the fingers' lower poly-contact bars, one stub from the middle finger
    set g2c [expr {$t eq "n" ? 0.275 : 0.32}]
    set yg [expr {$y - $w/2.0 - $g2c}]
    set x0 [expr {$x - ($nf/2.0)*$p + 0.145 + 0.03}]
    set x1 [expr {$x + ($nf/2.0)*$p - 0.145 - 0.03}]
    hline metal1 $x0 $x1 $yg 0.23
    set gi [expr {$nf % 2 ? ($nf-1)/2 : $nf/2}]
    set gx [expr {$x - ($nf/2.0)*$p + ($gi + 0.5)*$p}]
    term $row $gx [expr {$yg - 0.1}] $g down
    # guard ring (metal1 on its lower side): substrate VSS, n-well VDD
    set ry [expr {$y - $hh + ($t eq "n" ? 0.325 : 0.475)}]
    term $row [expr {$x - $hw + 0.7}] $ry [expr {$t eq "n" ? "VSS" : "VDD"}] down
    if {$t eq "p"} { lappend ::NWELL [list [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]] }
    return [list $hw $hh]
}

# A trim DAC unit: nf = 2 fingers W=1 L=16 in series (upper device D-M, lower M-VSS), no ring of its own.
# strips: list of nets of its diffusion strips (empty: internal); gate on the row's IBD rail, or a dummy.
set UNIT_L 16
proc unit_cell {nf} { return [gen $::NMOS w 1 l $::UNIT_L nf $nf guard 0] }
proc unit_draw {row nf strips x y dummy} {
    set c [unit_cell $nf]
    place $c $x $y
    set p [expr {$::UNIT_L + 0.29}]
    set i 0
    foreach n $strips {
        set sx [expr {$x + ($i - $nf/2.0)*$p}]
        if {$n ne ""} { term $row $sx $y $n up }
        incr i
    }
    set yg [expr {$y - 0.5 - 0.275}]
    set x0 [expr {$x - ($nf/2.0)*$p + 0.175}]
    set x1 [expr {$x + ($nf/2.0)*$p - 0.175}]
    hline metal1 $x0 $x1 $yg 0.23
    if {$dummy} {
        # gate tied to its own left strip (VSS)
        R metal1 [expr {$x0 - 0.29}] [expr {$yg - 0.115}] [expr {$x0 + 0.1}] $y
    } else {
        # tab down to the row's IBD rail
        foreach k [list [expr {$x0 + 1}] [expr {$x1 - 1}]] { R metal1 [expr {$k-0.2}] [expr {$yg}] [expr {$k+0.2}] [expr {$yg - 0.6}] }
    }
    return [list [expr {([lindex $c 3]-[lindex $c 1])/2.0}] [expr {([lindex $c 4]-[lindex $c 2])/2.0}]]
}

# A series chain of n straight res_high_po segments (n even: both ends at the bottom), joined in metal1.
proc chain_draw {row w lseg n a b x y} {
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set c [gen $type l $lseg nx $n guard 0]
    place $c $x $y
    set hh [expr {([lindex $c 4]-[lindex $c 2])/2.0}]
    set hw [expr {([lindex $c 3]-[lindex $c 1])/2.0}]
    set yh [expr {$hh - 1.08}]
    set p [expr {($hw*2 - $w)/($n-1)}]
    for {set i 0} {$i < $n-1} {incr i} {
        set xa [expr {$x - $hw + $w/2.0 + $i*$p}]
        set xb [expr {$xa + $p}]
        set yy [expr {$i % 2 ? $y - $yh : $y + $yh}]
        R metal1 [expr {$xa - 0.1}] [expr {$yy - 0.25}] [expr {$xb + 0.1}] [expr {$yy + 0.25}]
    }
    term $row [expr {$x - $hw + $w/2.0}] [expr {$y - $yh}] $a down
    term $row [expr {$x + $hw - $w/2.0}] [expr {$y - $yh}] $b down
    return [list $hw $hh]
}
proc res_draw {row w l a b x y} {
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set c [gen $type l $l guard 0]
    place $c $x $y
    set hh [expr {([lindex $c 4]-[lindex $c 2])/2.0}]
    set hw [expr {([lindex $c 3]-[lindex $c 1])/2.0}]
    term $row $x [expr {$y + $hh - 1.08}] $a up
    term $row $x [expr {$y - $hh + 1.08}] $b down
    return [list $hw $hh]
}
# A MIM capacitor: top plate (metal4) and bottom plate (metal3) each brought up to a metal2 stub.
proc cap_draw {row w top bot x y} {
    set c [gen sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    place $c $x $y
    set m3t [expr {$y + $w/2.0 + 0.2}]
    set hw [expr {$w/2.0 + 0.21}]
    set xt [expr {$x - $w/4.0}]
    set xb [expr {$x + $w/4.0}]
    R metal4 [expr {$xt - 0.3}] [expr {$m3t - 0.8}] [expr {$xt + 0.3}] [expr {$m3t + 1.85}]
    via3 $xt [expr {$m3t + 1.6}]
    via2 $xt [expr {$m3t + 1.6}]
    term $row $xt [expr {$m3t + 1.6}] $top up2
    R metal3 [expr {$xb - 0.3}] [expr {$m3t - 0.2}] [expr {$xb + 0.3}] [expr {$m3t + 0.8}]
    via2 $xb [expr {$m3t + 0.5}]
    term $row $xb [expr {$m3t + 0.5}] $bot up2
    return [list [expr {$hw + 0.2}] [expr {$w/2.0 + 2.2}]]
}

# ---- guard rings of my own (around the DAC's unit array and the resistor array) ----
proc ring {x1 y1 x2 y2 diff cont} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.6}]  $x1 [expr {$y2-0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.6}] $y2  [expr {$x2-0.6}] $y1 $x2 $y2] {
        R $diff $a $b $c $d
    }
    set m 0.215
    foreach {a b c d} [list [expr {$x1+1.2}] [expr {$y1+$m}] [expr {$x2-1.2}] [expr {$y1+0.6-$m}] \
                            [expr {$x1+1.2}] [expr {$y2-0.6+$m}] [expr {$x2-1.2}] [expr {$y2-$m}] \
                            [expr {$x1+$m}] [expr {$y1+1.2}] [expr {$x1+0.6-$m}] [expr {$y2-1.2}] \
                            [expr {$x2-0.6+$m}] [expr {$y1+1.2}] [expr {$x2-$m}] [expr {$y2-1.2}]] {
        R $cont $a $b $c $d
        if {$c - $a > $d - $b} { R locali [expr {$a-0.1}] $b [expr {$c+0.1}] $d } else { R locali $a [expr {$b-0.1}] $c [expr {$d+0.1}] }
    }
}
# a p-tap stripe across the unit array (latch-up: every n-diffusion within 15 um of a tap), joined to the ring
proc tapstripe {x1 x2 y diff cont} {
    R $diff $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    R $cont [expr {$x1+1.2}] [expr {$y-0.085}] [expr {$x2-1.2}] [expr {$y+0.085}]
    R locali [expr {$x1+1.1}] [expr {$y-0.085}] [expr {$x2-1.1}] [expr {$y+0.085}]
}
# a metal1 tap on a ring's side at (x, y): mcon, metal1
proc ring_tap {x y} { pad viali $x $y 0.085 0.3; pad metal1 $x $y 0.2 0.4 }

# ---- the rows ----
# items: {mos name n|p W L nf S G D} {unit nf strips dummy} {chain w lseg n a b} {res w l a b} {cap w top bot}
proc item_size {it} {
    switch [lindex $it 0] {
        mos { set c [mos_size [lrange $it 1 end]]; set hh [expr {([lindex $c 4]-[lindex $c 2])/2.0}]
              return [list [expr {([lindex $c 3]-[lindex $c 1])/2.0}] $hh $hh] }
        unit { set c [unit_cell [lindex $it 1]]; set hh [expr {([lindex $c 4]-[lindex $c 2])/2.0}]
              return [list [expr {([lindex $c 3]-[lindex $c 1])/2.0}] $hh 1.6] }
        chain { lassign $it k w ls n; set c [gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] l $ls nx $n guard 0]
              set hh [expr {([lindex $c 4]-[lindex $c 2])/2.0}]; return [list [expr {([lindex $c 3]-[lindex $c 1])/2.0}] $hh $hh] }
        res { lassign $it k w l; set c [gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] l $l guard 0]
              set hh [expr {([lindex $c 4]-[lindex $c 2])/2.0}]; return [list [expr {([lindex $c 3]-[lindex $c 1])/2.0}] $hh $hh] }
        cap { set w [lindex $it 1]; return [list [expr {$w/2.0 + 1.5}] [expr {$w/2.0 + 2.2}] [expr {$w/2.0 + 1.6}]] }
    }
}
proc item_down {it} {
    switch [lindex $it 0] {
        mos { return [list [lindex $it 7] [expr {[lindex $it 2] eq "n" ? "VSS" : "VDD"}]] }
        chain { return [lrange $it 4 5] }
        res { return [list [lindex $it 4]] }
        default { return {} }
    }
}
proc item_draw {row it x y} {
    switch [lindex $it 0] {
        mos { mos_draw $row [lrange $it 1 end] $x $y }
        unit { unit_draw $row [lindex $it 1] [lindex $it 2] $x $y [lindex $it 3] }
        chain { chain_draw $row {*}[lrange $it 1 end] $x $y }
        res { res_draw $row {*}[lrange $it 1 end] $x $y }
        cap { cap_draw $row {*}[lrange $it 1 end] $x $y }
    }
}

# Trim DAC unit rows (trimdac.spice): 8 units a row between two dummies; bit k of 2^k units (D = t_dk,
# M = t_mk), the fixed mid-code cell (t_df, t_mf, 128), the IBD diode (79 units, drain on IBD), the bias
# sink (t_nb, t_nbm, 16), the half-LSB cell (nf = 4: four devices in series from t_dh). Rows of a group
# stand in mirrored pairs about the middle of the array, interleaved, so that each group's centroid is
# the array's centre.
proc unitrow {kind} {
    set dum [list unit 2 {VSS VSS VSS} 1]
    switch $kind {
        dummy { return [lrepeat 10 $dum] }
        mix { return [list $dum [list unit 2 {t_d0 t_m0 VSS} 0] {*}[lrepeat 2 [list unit 2 {t_d1 t_m1 VSS} 0]] \
                          {*}[lrepeat 4 [list unit 2 {t_d2 t_m2 VSS} 0]] [list unit 4 {t_dh {} {} {} VSS} 0] $dum] }
        ibd1 { return [list $dum {*}[lrepeat 7 [list unit 2 {IBD t_ibm VSS} 0]] $dum $dum] }
        default {
            array set dn {7 {t_d7 t_m7} f {t_df t_mf} 6 {t_d6 t_m6} d {IBD t_ibm} 5 {t_d5 t_m5} 4 {t_d4 t_m4} n {t_nb t_nbm} 3 {t_d3 t_m3}}
            lassign $dn($kind) a b
            return [list $dum {*}[lrepeat 8 [list unit 2 [list $a $b VSS] 0]] $dum]
        }
    }
}
# pairs of rows from the edge inwards: weighted round robin over the groups' pair counts
set counts {7 8 f 8 6 4 d 5 5 2 4 1 n 1}
set seq {}
array set left $counts
array set done {}
foreach {k v} $counts { set done($k) 0 }
set total 29
for {set i 0} {$i < $total} {incr i} {
    set best ""; set bestv -1
    foreach {k v} $counts {
        if {$done($k) >= $v} continue
        set lag [expr {double($i + 1) * $v / $total - $done($k)}]
        if {$lag > $bestv} { set bestv $lag; set best $k }
    }
    lappend seq $best
    incr done($best)
}
# one row of the diode group holds 7 units (79 = 9 x 8 + 7)
set lo $seq
set hi [lreverse $seq]
set i [lsearch $lo d]
set lo [lreplace $lo $i $i ibd1]
set DACROWS [concat dummy $lo mix 3 $hi dummy]

set ROWS {}
foreach k $DACROWS { lappend ROWS [unitrow $k] }
# DAC periphery (trimdac.spice): bit switches onto t_xn, the fixed cell's switch and the half cell's onto
# t_xp, the splitters' output units, the splitter gate's diode; then the two 31-unit dump sides.
lappend ROWS [list {mos XS0 n 1 0.5 1 t_xn B0 t_d0} {mos XS1 n 1 0.5 1 t_xn B1 t_d1} {mos XS2 n 1 0.5 1 t_xn B2 t_d2} \
    {mos XS3 n 1 0.5 1 t_xn B3 t_d3} {mos XS4 n 2 0.5 1 t_xn B4 t_d4} {mos XS5 n 4 0.5 1 t_xn B5 t_d5} \
    {mos XS6 n 4 0.5 2 t_xn B6 t_d6} {mos XS7 n 4 0.5 4 t_xn B7 t_d7} {mos XSF n 4 0.5 4 t_xp VDD t_df} \
    {mos XSH n 1 0.5 1 t_xp RUNB t_dh} {mos XOP n 4 8 1 t_xp t_vspl SA} {mos XON n 4 8 1 t_xn t_vspl SB} \
    {mos XND n 0.5 20 1 VSS t_vspl t_vspl}]
lappend ROWS [list {mos XDP n 4 8 31 t_xp t_vspl VDD}]
lappend ROWS [list {mos XDN n 4 8 31 t_xn t_vspl VDD}]
lappend ROWS [list {mos XPB p 1 8 4 VDD t_nb t_nb} {mos XPCP p 1 8 1 VDD t_nb SA} {mos XPCN p 1 8 1 VDD t_nb SB} \
    {mos XPS p 1 8 2 VDD t_nb t_vspl}]
# OTA (ota2s.spice): NMOS, the loads and the CMFB pair each split in two, common centroid A B B A
lappend ROWS [list {mos XMB0 n 4 2 1 VSS IB IB} {mos XMB1 n 4 2 1 VSS IB o_vbp} {mos XM10 n 8 2 1 VSS IB o_ct} \
    {mos XM4a n 5 2 1 VSS o_m o_x} {mos XM5a n 5 2 1 VSS o_m o_y} {mos XM5b n 5 2 1 VSS o_m o_y} {mos XM4b n 5 2 1 VSS o_m o_x} \
    {mos XM6 n 5 2 7 VSS o_x OP} {mos XM7 n 5 2 7 VSS o_y ON} \
    {mos XM11a n 10 1 2 o_ct VCM o_vcp} {mos XM12a n 10 1 2 o_ct o_sns o_vcd} {mos XM12b n 10 1 2 o_ct o_sns o_vcd} {mos XM11b n 10 1 2 o_ct VCM o_vcp}]
# OTA PMOS: the input pair and the output sources split in two, A B B A
lappend ROWS [list {mos XMB2 p 10 2 1 VDD o_vbp o_vbp} {mos XM1 p 20 2 2 VDD o_vbp o_tail} \
    {mos XM2a p 20 1 4 o_tail SA o_x} {mos XM3a p 20 1 4 o_tail SB o_y} {mos XM3b p 20 1 4 o_tail SB o_y} {mos XM2b p 20 1 4 o_tail SA o_x} \
    {mos XM13 p 5 2 2 VDD o_vcp o_vcp} {mos XM14 p 5 2 2 VDD o_vcd o_vcd} \
    {mos XM8a p 5 2 7 VDD o_vcp OP} {mos XM9a p 5 2 7 VDD o_vcp ON} {mos XM9b p 5 2 7 VDD o_vcp ON} {mos XM8b p 5 2 7 VDD o_vcp OP}]
# OTA resistors: CM sense 3015 um (30 x 100.5) and first-stage CM 2000 um (20 x 100) of 0.35 um poly,
# the nulling resistors 19 um of 1.41 um poly
lappend ROWS [list {chain 0.35 100.5 30 OP o_sns} {chain 0.35 100.5 30 ON o_sns} {chain 0.35 100 20 o_x o_m} \
    {chain 0.35 100 20 o_y o_m} {res 1.41 19 o_x o_zp} {res 1.41 19 o_y o_zn}]
# OTA capacitors (top plate first): CM sense, first-stage CM, Miller
lappend ROWS [list {cap 15.3 OP o_sns} {cap 15.3 ON o_sns} {cap 12 o_x o_m} {cap 12 o_y o_m} {cap 48 o_zp OP} {cap 48 o_zn ON}]
# int1_net (int1.spice): local logic, input T-switches, shunt legs, reset switches
lappend ROWS [list {mos XNI1 n 1 0.5 1 VSS RUN RUNB} {mos XNI2 n 1 0.5 1 VSS BREN BRENB} {mos XNO1 n 1 0.5 1 VSS RUN SH} \
    {mos XNO2 n 1 0.5 1 VSS BRENB SH} {mos XNI3 n 1 0.5 1 VSS SH SHB} {mos XNI4 n 1 0.5 1 VSS RST RSTB} \
    {mos XNHP n 2 0.5 1 VCM SH XP} {mos XNHN n 2 0.5 1 VCM SH XN} {mos XNR1 n 2 0.5 1 SA RST ON} {mos XNR2 n 2 0.5 1 SB RST OP} \
    {mos XNSP n 10 0.5 2 XP RUN INP} {mos XNSN n 10 0.5 2 XN RUN INN}]
lappend ROWS [list {mos XPI1 p 2 0.5 1 VDD RUN RUNB} {mos XPI2 p 2 0.5 1 VDD BREN BRENB} {mos XPO1 p 4 0.5 1 VDD RUN SHM} \
    {mos XPO2 p 4 0.5 1 SHM BRENB SH} {mos XPI3 p 2 0.5 1 VDD SH SHB} {mos XPI4 p 2 0.5 1 VDD RST RSTB} \
    {mos XPHP p 4 0.5 1 VCM SHB XP} {mos XPHN p 4 0.5 1 VCM SHB XN} {mos XPR1 p 4 0.5 1 SA RSTB ON} {mos XPR2 p 4 0.5 1 SB RSTB OP} \
    {mos XPSP p 10 0.5 6 XP RUNB INP} {mos XPSN p 10 0.5 6 XN RUNB INN}]
set NDAC [llength $DACROWS]

# ---- rows' heights and channels ----
set N [llength $ROWS]
proc uniq {l} { set o {}; foreach x $l { if {[lsearch -exact $o $x] < 0} { lappend o $x } }; return $o }
set SIZES {}
for {set k 0} {$k < $N} {incr k} {
    set s {}; set ht 0; set hb 0; set dn {}
    foreach it [lindex $ROWS $k] {
        set z [item_size $it]; lappend s $z
        set ht [expr {max($ht, [lindex $z 1])}]; set hb [expr {max($hb, [lindex $z 2])}]
        set dn [concat $dn [item_down $it]]
    }
    lappend SIZES $s; set HT($k) $ht; set HB($k) $hb
    set DOWN($k) [uniq $dn]
    if {$k < $NDAC} { set DOWN($k) {} }
}
# up-nets of a row are known from its items' strips (units) or from drawing (others): collect them by a dry
# list here, the same as the draw procs use
proc item_up {it} {
    switch [lindex $it 0] {
        mos { lassign $it k name t w l nf s g d; return [expr {$nf > 0 ? [list $s $d] : {}}] }
        unit { return [lsearch -all -inline -not -exact [lindex $it 2] {}] }
        res { return [list [lindex $it 3]] }
        cap { return [lrange $it 2 3] }
        default { return {} }
    }
}
for {set k 0} {$k < $N} {incr k} {
    set u {}
    foreach it [lindex $ROWS $k] { set u [concat $u [item_up $it]] }
    set UP($k) [uniq $u]
}
set PITCH 0.8
set y 0.0
for {set k 0} {$k <= $N} {incr k} {
    set lower [expr {$k > 0 ? $UP([expr {$k-1}]) : {}}]
    set upper [expr {$k < $N ? $DOWN($k) : {}}]
    set t [expr {$y + 0.7}]
    foreach n $lower { set TY($k,u,$n) $t; set t [expr {$t + $PITCH}] }
    foreach n $upper { set TY($k,d,$n) $t; set t [expr {$t + $PITCH}] }
    set y [expr {$t - $PITCH + 0.7 + 0.3}]
    if {$k < $N} {
        set ROWY($k) [expr {$y + $HB($k)}]
        set y [expr {$ROWY($k) + $HT($k)}]
    }
}
set STACKTOP $y

# ---- draw the rows ----
set RIGHT 0
set RIGHTDAC 0
set NWELL {}
for {set k 0} {$k < $N} {incr k} {
    set x 1.0
    set NWELL {}
    set items [lindex $ROWS $k]
    set realx {}
    foreach it $items z [lindex $SIZES $k] {
        set hw [lindex $z 0]
        set x [expr {$x + $hw}]
        item_draw $k $it $x $ROWY($k)
        if {[lindex $it 0] eq "unit" && ![lindex $it 3]} {
            lappend realx [expr {$x - $hw}] [expr {$x + $hw}]
        }
        set x [expr {$x + $hw + ([lindex $it 0] eq "unit" ? 0.6 : $GAP)}]
    }
    set RIGHT [expr {max($RIGHT, $x)}]
    if {$k < $NDAC} { set RIGHTDAC [expr {max($RIGHTDAC, $x)}] }
    # one n-well over a PMOS row
    if {[llength $NWELL]} {
        set a [lindex $NWELL 0]; set b [lindex $NWELL end]
        R nwell [lindex $a 0] [expr {$ROWY($k) - $HB($k)}] [lindex $b 2] [expr {$ROWY($k) + $HT($k)}]
    }
    # the DAC row's IBD rail, from the array's left edge to its last real unit
    if {$k < $NDAC && [llength $realx]} {
        hline metal1 -1.0 [expr {[lindex [lsort -real $realx] end] - 0.3}] [expr {$ROWY($k) - 1.375}] 0.3
    }
}
# IBD: the rails join on a metal1 line left of the array
set ydac0 [expr {$ROWY(0) - 3}]
set ydac1 [expr {$ROWY([expr {$NDAC-1}]) + 3}]
vline metal1 -1.0 [expr {$ydac0 - 2.0}] [expr {$ROWY([expr {$NDAC-2}])}] 0.4
set XSP0 [expr {$RIGHT + 3}]

# ---- stubs and tracks ----
foreach t $TERMS {
    lassign $t k x y net dir
    if {$dir eq "down"} { set ch $k; set g d } else { set ch [expr {$k+1}]; set g u }
    set ty $TY($ch,$g,$net)
    if {$dir ne "up2"} { via1 $x $y }
    vline metal2 $x $y $ty 0.3
    via2 $x $ty
    set key $ch,$g,$net
    if {![info exists TX($key)]} { set TX($key) [list $x $x] }
    lassign $TX($key) a b
    set TX($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
# nets that need a spine: more than one track, a port, or a net of the arrays
set PORTS {VDD VSS IB IBD INP INN VCM FBP FBN RUN BREN RST B0 B1 B2 B3 B4 B5 B6 B7 OP ON}
set OUTER {SA SB OP ON XP XN FBP FBN VSS IBD}
array set NT {}
foreach key [array names TX] { set n [lindex [split $key ,] 2]; incr NT($n) }
set SPINES {}
foreach n [concat $PORTS $OUTER [lsort [array names NT]]] {
    if {[lsearch -exact $SPINES $n] >= 0} continue
    if {([info exists NT($n)] && $NT($n) > 1) || [lsearch -exact $PORTS $n] >= 0 || [lsearch -exact $OUTER $n] >= 0} { lappend SPINES $n }
}
set i 0
foreach n $SPINES { set SX($n) [expr {$XSP0 + $i * 1.1}]; set SY($n) {}; incr i }
set XSP1 [expr {$XSP0 + $i * 1.1 + 2}]
foreach key [array names TX] {
    lassign [split $key ,] ch g n
    set ty $TY($key)
    lassign $TX($key) a b
    if {[info exists SX($n)]} {
        hline metal3 [expr {$a - 0.3}] $SX($n) $ty 0.4
        via2 $SX($n) $ty
        lappend SY($n) $ty
    } else {
        hline metal3 [expr {$a - 0.3}] [expr {$b + 0.3}] $ty 0.4
    }
}

# ---- DAC unit array: its IBD line to the spine, and its guard ring (VSS) ----
hline metal1 -1.0 $SX(IBD) [expr {$ydac0 - 2.0}] 0.4
via1 $SX(IBD) [expr {$ydac0 - 2.0}]
lappend SY(IBD) [expr {$ydac0 - 2.0}]
set dx1 [expr {$RIGHTDAC + 1.8}]
ring -3.6 [expr {$ydac0 - 0.6}] $dx1 [expr {$ydac1 + 0.6}] mvpsubdiff mvpsubdiffcont
for {set k 1} {$k < $NDAC} {incr k} { tapstripe -3.6 $dx1 [expr {$ROWY([expr {$k-1}]) + 1.7}] mvpsubdiff mvpsubdiffcont }
foreach yy [list [expr {($ydac0 + $ydac1)/2.0}] [expr {$ydac0 + 20}] [expr {$ydac1 - 20}]] {
    ring_tap [expr {$dx1 - 0.3}] $yy
    hline metal1 [expr {$dx1 - 0.3}] $SX(VSS) $yy 0.4
    via1 $SX(VSS) $yy
    lappend SY(VSS) $yy
}

# ---- resistor array: R1, R2 (50 k each: two series pairs in parallel), Rfb1, Rfb2 (200 k: four in
# series), 437.7 um units of 2.85 um poly, two dummies each side. The 16 units are interleaved in a
# sequence whose second half mirrors the first, so each resistor's four units share the array's centroid.
set RX0 [expr {$XSP1 + 4}]
set RP 3.6
set ru [gen sky130_fd_pr__res_high_po_2p85 l 437.7 guard 0]
set RHH [expr {([lindex $ru 4] - [lindex $ru 2])/2.0}]
set RHEAD [expr {$RHH - 1.08}]
set RYC [expr {$STACKTOP + 1.0 - $RHH}]
# units: {top bottom}
array set UN {
    R1a {XP R1m1} R1b {SA R1m1} R1c {XP R1m2} R1d {SA R1m2}
    R2a {XN R2m1} R2b {SB R2m1} R2c {XN R2m2} R2d {SB R2m2}
    F1a {FBN F1m1} F1b {F1m2 F1m1} F1c {F1m2 F1m3} F1d {SA F1m3}
    F2a {FBP F2m1} F2b {F2m2 F2m1} F2c {F2m2 F2m3} F2d {SB F2m3}
}
set first {F1 R1 F2 R2 F1 R1 F2 R2}
set order [concat D D $first [lreverse $first] D D]
array set used {F1 0 R1 0 F2 0 R2 0}
set RTOP {}; set RBOT {}
set i 0
foreach g $order {
    set x [expr {$RX0 + $i * $RP}]
    place $ru $x $RYC
    if {$g eq "D"} {
        set nets {VSS VSS}
    } else {
        set u $g[string index abcd $used($g)]; incr used($g)
        set nets $UN($u)
    }
    lappend RTOP [list $x [lindex $nets 0]]
    lappend RBOT [list $x [lindex $nets 1]]
    incr i
}
set RX1 [expr {$RX0 + ($i - 1) * $RP}]
# tracks above (nets leaving the array, to the spines) and below (the series joints)
proc rtracks {terms y0 step dir} {
    set nets [uniq [lmap t $terms {lindex $t 1}]]
    set j 0
    foreach n $nets { set ty($n) [expr {$y0 + $j*$step}]; incr j }
    foreach t $terms {
        lassign $t x n
        set yh [expr {$::RYC + $dir * $::RHEAD}]
        via1 $x $yh
        vline metal2 $x $yh $ty($n) 0.3
        via2 $x $ty($n)
    }
    return [array get ty]
}
set RTY0 [expr {$RYC + $RHH + 1.0}]
array set rt [rtracks $RTOP $RTY0 $PITCH 1]
array set rb [rtracks $RBOT [expr {$RYC - $RHH - 1.0}] [expr {-$PITCH}] -1]
foreach {n y} [array get rt] {
    if {[info exists SX($n)]} {
        hline metal3 $SX($n) [expr {$RX1 + 0.3}] $y 0.4
        via2 $SX($n) $y
        lappend SY($n) $y
    } else {
        hline metal3 [expr {$RX0 - 0.3}] [expr {$RX1 + 0.3}] $y 0.4
    }
}
foreach {n y} [array get rb] { hline metal3 [expr {$RX0 - 0.3}] [expr {$RX1 + 0.3}] $y 0.4 }
# the dummies' lower ends: VSS from the lower track to the upper one, right of the array
set xv [expr {$RX1 + 2.5}]
hline metal3 $RX1 $xv $rb(VSS) 0.4
hline metal3 $RX1 $xv $rt(VSS) 0.4
via2 $xv $rb(VSS); via2 $xv $rt(VSS)
vline metal2 $xv $rb(VSS) $rt(VSS) 0.4
set RTOPY [expr {$RTY0 + [llength [array names rt]] * $PITCH}]
# guard ring (VSS) around the resistors, tapped to the VSS line on its right
set rr0 [expr {$RX0 - 1.425 - 2.0}]; set rr1 [expr {$RX1 + 1.425 + 1.2}]
ring $rr0 [expr {$RYC - $RHH - 1.0 - 8*$PITCH - 1.5}] $rr1 [expr {$RYC + $RHH + 1.3}] psubdiff psubdiffcont
foreach yy [list [expr {$RYC - 100}] $RYC [expr {$RYC + 100}]] {
    ring_tap [expr {$rr1 - 0.3}] $yy
    hline metal1 [expr {$rr1 - 0.3}] $xv $yy 0.4
    via1 $xv $yy
}

# ---- capacitor array: C1 (top ON, bottom SA) and C2 (top OP, bottom SB), 8 MIM units of 49.85 um each,
# common centroid in a 4 x 4 array (A B B A / B A A B / B A A B / A B B A). Each unit reaches the channel
# beside it that carries its own nets (C1: channels 0, 2, 4; C2: 1, 3), top plate on metal4, bottom plate
# on metal3; its own bottom-plate via strip faces away from that channel.
set cu [gen sky130_fd_pr__cap_mim_m3_1 w 49.85 l 49.85]
set CW 51.71
set CHW 6.0
set CPX [expr {$CW + $CHW}]
set CPY [expr {50.25 + 3.0}]
set CX0 [expr {$rr1 + 12 + $CHW}]
set CTOP [expr {$RTOPY + 2}]
set CYTOP [expr {$RTOPY + 1.0}]
set pattern {{A B B A} {B A A B} {B A A B} {A B B A}}
proc chx {j} { return [expr {$::CX0 - $::CHW/2.0 + $j * $::CPX - 0.0}] }
for {set r 0} {$r < 4} {incr r} {
    set cy [expr {$CYTOP - 25.125 - $r * $CPY}]
    for {set c 0} {$c < 4} {incr c} {
        set g [lindex $pattern $r $c]
        set cx [expr {$CX0 + $CW/2.0 + $c * $CPX}]
        set ch [expr {($g eq "A") == ($c % 2 == 0) ? $c : $c + 1}]
        set right [expr {$ch == $c + 1}]
        if {$right} { place $cu $cx $cy h } else { place $cu $cx $cy }
        set s [expr {$right ? 1 : -1}]
        # bottom plate to the channel's metal3 line, top plate to its metal4 line
        R metal3 [expr {$cx + $s * 25.8}] [expr {$cy - 20}] [chx $ch] [expr {$cy + 20}]
        R metal4 [expr {$cx + $s * 25.4}] [expr {$cy - 20}] [chx $ch] [expr {$cy + 20}]
    }
}
set CYBOT [expr {$CYTOP - 3 * $CPY - 50.25}]
for {set j 0} {$j <= 4} {incr j} {
    vline metal3 [chx $j] [expr {$CYBOT}] [expr {$CYTOP}] 2.0
    vline metal4 [chx $j] [expr {$CYBOT}] [expr {$CYTOP}] 2.0
}
# bars: ON (metal4, channels 0 2 4) and SB (metal3, 1 3) above; SA (metal3, 0 2 4) and OP (metal4, 1 3) below
set xl [expr {[chx 0] - 6}]
set xr [expr {[chx 4] + 4}]
foreach j {0 2 4} { vline metal4 [chx $j] $CYTOP [expr {$CYTOP + 3}] 2.0; vline metal3 [chx $j] [expr {$CYBOT - 3}] $CYBOT 2.0 }
foreach j {1 3} { vline metal3 [chx $j] $CYTOP [expr {$CYTOP + 6}] 2.0; vline metal4 [chx $j] [expr {$CYBOT - 6}] $CYBOT 2.0 }
set yON [expr {$CYTOP + 2}]; set ySB [expr {$CYTOP + 5}]; set yOP [expr {$CYTOP + 8}]; set ySA [expr {$CYTOP + 11}]
hline metal4 $SX(ON) [chx 4] $yON 1.0
hline metal3 $xl [chx 3] $ySB 1.0
via3 $xl $ySB
hline metal4 $SX(SB) $xl $ySB 1.0
hline metal3 [chx 0] $xr [expr {$CYBOT - 2}] 1.0
vline metal3 $xr [expr {$CYBOT - 2}] $ySA 1.0
hline metal3 [expr {$xl - 3}] $xr $ySA 1.0
via3 [expr {$xl - 3}] $ySA
hline metal4 $SX(SA) [expr {$xl - 3}] $ySA 1.0
hline metal4 [chx 1] [expr {$xr + 3}] [expr {$CYBOT - 5}] 1.0
vline metal4 [expr {$xr + 3}] [expr {$CYBOT - 5}] $yOP 1.0
hline metal4 $SX(OP) [expr {$xr + 3}] $yOP 1.0
foreach {n yy} [list ON $yON SB $ySB OP $yOP SA $ySA] {
    via3 $SX($n) $yy; via2 $SX($n) $yy
    lappend SY($n) $yy
}

# ---- spines, and the ports' labels at their tops ----
set TOPY [expr {$ySA + 3}]
foreach n $SPINES {
    set ys [lsort -real $SY($n)]
    if {[lsearch -exact $PORTS $n] >= 0} { lappend ys $TOPY }
    set ys [lsort -real $ys]
    vline metal2 $SX($n) [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.5
    if {[lsearch -exact $PORTS $n] >= 0} {
        box values [q [expr {$SX($n) - 0.25}]] [q [expr {$TOPY - 1}]] [q [expr {$SX($n) + 0.25}]] [q [expr {$TOPY}]]
        label $n FreeSans 0.5 0 0 0 c metal2
    }
}

select clear
cd $OUT
writeall force
save int1
gds write int1.gds
select top cell
set b [box values]
puts [format "INT1 bbox %.2f x %.2f um" [expr {([lindex $b 2]-[lindex $b 0])/200.0}] [expr {([lindex $b 3]-[lindex $b 1])/200.0}]]
quit -noprompt
