# ------------------------------------------------------------------------------
# epiq_ref.tcl: Oguey reference drawn with the kit's generators
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/epiq_ref.tcl < /dev/null
# Writes build/layout/epiq_ref.gds.
#
# Floor plan, bottom to top (um):
#   p-tap ring (VSS) round the NMOS part
#   M6/M7 column at the left: 30 units of W/L = 1.03/20, interleaved, dummy
#     at each end, series links on m2 lanes beside the column
#   M1/M2 row: M1 in the middle of 16 M2 units, a dummy at each end
#   small NMOS row: power-down, arm stage, M9, each beside its own p-tap
#   MIM capacitor (SENSE) in the free space between
#   channel: one m2 track a net, drops on m1
#   n-well with an n-tap ring (VDD): cascode row, mirror row, small PMOS row
# Drops leave a device on the side away from its gate contact; gates that
# must reach the other side turn outward first and rise beside the device.

# ---- drawing helpers ---------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
# m1 wires
proc vm1 {x y1 y2 {w 0.23}} { rect m1 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc hm1 {y x1 x2 {w 0.3}}  { rect m1 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
# m2 wires
proc vm2 {x y1 y2 {w 0.28}} { rect m2 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc hm2 {y x1 x2 {w 0.4}}  { rect m2 [expr {min($x1,$x2) - 0.2}] [expr {$y - $w/2}] [expr {max($x1,$x2) + 0.2}] [expr {$y + $w/2}] }
# m3 wires
proc vm3 {x y1 y2 {w 0.4}}  { rect m3 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc hm3 {y x1 x2 {w 0.4}}  { rect m3 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
# contacts with their enclosures
proc via1 {x y} {
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect m3   [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# m1 drop from a device terminal to a track, with its via
proc drop {x y1 y2} { vm1 $x $y1 $y2 ; via1 $x $y2 }
# substrate and well taps, one contact, on m1
proc tap {type x y} {
    if {$type eq "p"} { set d psd ; set c psc } else { set d nsd ; set c nsc }
    rect $d   [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect $c   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# one side of a tap ring: diffusion, a row of contacts on li, and m1 unless
# signals cross it (then li carries the side)
proc ringside {type x1 y1 x2 y2 {metal 1}} {
    if {$type eq "p"} { set d psd ; set c psc } else { set d nsd ; set c nsc }
    rect $d $x1 $y1 $x2 $y2
    if {($x2 - $x1) < ($y2 - $y1)} {
        set xc [expr {($x1 + $x2)/2}]
        rect li [expr {$xc - 0.165}] $y1 [expr {$xc + 0.165}] $y2
        rect $c [expr {$xc - 0.085}] [expr {$y1 + 0.6}] [expr {$xc + 0.085}] [expr {$y2 - 0.6}]
        if {$metal} {
            rect m1 $x1 $y1 $x2 $y2
            rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.6}] [expr {$xc + 0.085}] [expr {$y2 - 0.6}]
        }
    } else {
        set yc [expr {($y1 + $y2)/2}]
        rect li $x1 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
        rect $c [expr {$x1 + 0.6}] [expr {$yc - 0.085}] [expr {$x2 - 0.6}] [expr {$yc + 0.085}]
        if {$metal} {
            rect m1 $x1 $y1 $x2 $y2
            rect mcon [expr {$x1 + 0.6}] [expr {$yc - 0.085}] [expr {$x2 - 0.6}] [expr {$yc + 0.085}]
        }
    }
}
proc pin {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# ---- devices -----------------------------------------------------------------
# One generated cell for each size and gate side. The generator centres a
# unit with its one gate contact, so the diffusion sits off the origin by
# 0.155 um (NMOS) or 0.18 um (PMOS), away from the contact.
set kinds {
    n8x4   {n sky130_fd_pr__nfet_01v8     8    4    1 b}
    n2x4   {n sky130_fd_pr__nfet_01v8     2    4    1 b}
    n1x20  {n sky130_fd_pr__nfet_01v8     1.03 20   1 b}
    n42x05 {n sky130_fd_pr__nfet_01v8     0.42 0.5  1 b}
    n42x1  {n sky130_fd_pr__nfet_01v8     0.42 1    1 b}
    n42x2  {n sky130_fd_pr__nfet_01v8     0.42 2    1 b}
    n42x4  {n sky130_fd_pr__nfet_01v8     0.42 4    1 b}
    p16x16 {p sky130_fd_pr__pfet_01v8     16   16   1 b}
    p16x4  {p sky130_fd_pr__pfet_01v8     16   4    2 t}
    p42x16 {p sky130_fd_pr__pfet_01v8     0.42 16   1 t}
    p42x4  {p sky130_fd_pr__pfet_01v8     0.42 4    1 t}
    p1x8   {p sky130_fd_pr__pfet_01v8     1    8    1 t}
    l84x4  {p sky130_fd_pr__pfet_01v8_lvt 0.84 4    1 t}
    p42x05 {p sky130_fd_pr__pfet_01v8     0.42 0.5  1 t}
    p42x1  {p sky130_fd_pr__pfet_01v8     0.42 1    1 t}
}
foreach {kind spec} $kinds {
    lassign $spec type model w l nf side
    set top [expr {$side eq "t"}]
    set cell($kind) [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 \
                         topc $top botc [expr {1 - $top}]]
    set spec_of($kind) $spec
}
set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7 l 7]
cellname create epiq_ref
load epiq_ref

# Place a unit and keep its terminals: diffusion bottom and top (b, t), gate
# strip (g1, g2, half width gh), strip centres (sl, sm, sr).
proc dev {name kind x y} {
    global cell spec_of dv
    lassign $spec_of($kind) type model w l nf side
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell($kind) child 0 0
    set o  [expr {$type eq "n" ? 0.155 : 0.18}]
    set g1 [expr {$type eq "n" ? 0.16 : 0.205}]
    set g2 [expr {$type eq "n" ? 0.39 : 0.435}]
    if {$side eq "b"} {
        set b [expr {$y - $w/2.0 + $o}] ; set t [expr {$y + $w/2.0 + $o}]
        set dv($name,g1) [expr {$b - $g2}] ; set dv($name,g2) [expr {$b - $g1}]
    } else {
        set b [expr {$y - $w/2.0 - $o}] ; set t [expr {$y + $w/2.0 - $o}]
        set dv($name,g1) [expr {$t + $g1}] ; set dv($name,g2) [expr {$t + $g2}]
    }
    set dv($name,b) $b ; set dv($name,t) $t ; set dv($name,x) $x ; set dv($name,y) $y
    set dv($name,side) $side ; set dv($name,l) $l
    if {$nf == 1} {
        set dv($name,sl) [expr {$x - $l/2.0 - 0.145}]
        set dv($name,sr) [expr {$x + $l/2.0 + 0.145}]
        set dv($name,gh) [expr {$l/2.0 - 0.02}]
    } else {
        set dv($name,sl) [expr {$x - $l - 0.29}]
        set dv($name,sm) $x
        set dv($name,sr) [expr {$x + $l + 0.29}]
        set dv($name,gh) [expr {$l + 0.125}]
        # the two gate contacts of a two-finger unit, joined past the middle strip
        rect m1 [expr {$x - 0.3}] $dv($name,g1) [expr {$x + 0.3}] $dv($name,g2)
    }
}
proc gy {name} { global dv ; return [expr {($dv($name,g1) + $dv($name,g2))/2}] }
proc my {name} { global dv ; return [expr {($dv($name,b) + $dv($name,t))/2}] }
# gate strip joined to the left or right strip (diode, or a dummy's short)
proc gateto {name s} {
    global dv
    if {$s eq "r"} { set x1 [expr {$dv($name,x) + $dv($name,gh)}] ; set x2 [expr {$dv($name,sr) + 0.115}]
    } else         { set x1 [expr {$dv($name,sl) - 0.115}] ; set x2 [expr {$dv($name,x) - $dv($name,gh)}] }
    if {$dv($name,side) eq "b"} { rect m1 $x1 $dv($name,g1) $x2 [expr {$dv($name,b) + 0.1}]
    } else                      { rect m1 $x1 [expr {$dv($name,t) - 0.1}] $x2 $dv($name,g2) }
}
# gate turned outward to the left and run along the device, to y
proc gaterise {name y} {
    global dv
    set xr [expr {$dv($name,sl) - 0.6}]
    hm1 [gy $name] $xr [expr {$dv($name,x) - $dv($name,gh) + 0.1}] 0.23
    vm1 $xr [gy $name] $y
    via1 $xr $y
}
# strip s (l, m, r) of a device to y, leaving on the side away from the gate
proc sd {name s y} {
    global dv
    set x $dv($name,s$s)
    if {$dv($name,side) eq "b"} { drop $x $dv($name,t) $y } else { drop $x $dv($name,b) $y }
}
# the right strip to a tap beside the device, and on m1 to the rail at y
# (a source reached only through the well or substrate fails LVS)
proc sdtap {name type y} {
    global dv
    set xt [expr {$dv($name,sr) + 0.9}]
    set yt [my $name]
    tap $type $xt $yt
    hm1 $yt $dv($name,sr) $xt 0.23
    vm1 $xt $y $yt
    if {$type eq "p"} { via1 $xt $y }
}

# ---- geometry ----------------------------------------------------------------
set cx    16.0   ;# M6/M7 column centre
set ypit  2.2    ;# its row pitch
set xb0   37.0   ;# M1/M2 row, first unit
set xbp   5.4    ;# its pitch
set yb    8.0    ;# its origin
set ys    66.0   ;# small NMOS row origin
set xp0   16.0   ;# PMOS mirror, first unit
set xpp   20.0   ;# its pitch
set ypu   97.7   ;# cascode row origin
set ypl   115.7  ;# mirror row origin
set ypsm  94.0   ;# small PMOS row origin
set yvdd  126.8  ;# VDD rail
# channel tracks
set nets {S2 D2 NG N6 PDIODE PMIRROR IREF SENSE ARM KICKG ENB EN}
set i 0
foreach net $nets { set tr($net) [expr {76.4 + 0.8*$i}] ; incr i }
# local tracks over the M1/M2 row
set ts2 13.4 ; set td2 14.2 ; set tvs 15.0
# rings: NMOS p-tap ring and n-well n-tap ring, centre lines
set nrl 1.0 ; set nrr 138.0 ; set nrb 1.0 ; set nrt 74.8 ; set stripe 30.5
set wrl 5.5 ; set wrr 226.0 ; set wrb 87.2 ; set wrt $yvdd
# x extent of each channel track, grown as drops land
foreach net $nets { set tx($net,1) 1e9 ; set tx($net,2) -1e9 }
proc land {net x} {
    global tx tr
    if {$x < $tx($net,1)} { set tx($net,1) $x }
    if {$x > $tx($net,2)} { set tx($net,2) $x }
    return $tr($net)
}

# ---- M6/M7 column ------------------------------------------------------------
# Rows 1 to 30 hold M6 (A) and M7 (B) units as ABAB...A AB...ABA, a palindrome,
# so both chains share one centroid; rows 0 and 31 are dummies. Every gate is
# N6, joined by one m1 bar down the middle.
set order [split "ABABABABABABABAABABABABABABABA" ""]
proc yrow {r} { global ypit ; return [expr {4.0 + $ypit*$r}] }
for {set r 0} {$r < 32} {incr r} {
    set name C$r
    dev $name n1x20 $cx [yrow $r]
}
set arows {} ; set brows {}
for {set r 30} {$r >= 1} {incr r -1} {
    if {[lindex $order [expr {$r - 1}]] eq "A"} { lappend arows $r } else { lappend brows $r }
}
# lanes: m2 beside the column, A nearer
set lane(r,A) [expr {$cx + 10.95}] ; set lane(r,B) [expr {$cx + 11.75}]
set lane(l,A) [expr {$cx - 10.95}] ; set lane(l,B) [expr {$cx - 11.75}]
proc jog {r s x} {
    global dv
    set name C$r
    set y [my $name]
    if {$s eq "r"} { hm1 $y $dv($name,sr) $x } else { hm1 $y $x $dv($name,sl) }
}
# series links, top unit first, alternating right and left
foreach chain {A B} {
    if {$chain eq "A"} { set rows $arows } else { set rows $brows }
    set s r
    for {set k 0} {$k < [llength $rows] - 1} {incr k} {
        set r1 [lindex $rows $k] ; set r2 [lindex $rows [expr {$k + 1}]]
        set x $lane($s,$chain)
        jog $r1 $s $x ; via1 $x [my C$r1]
        jog $r2 $s $x ; via1 $x [my C$r2]
        vm2 $x [my C$r2] [my C$r1]
        set s [expr {$s eq "r" ? "l" : "r"}]
    }
    set last($chain) $s
    set bottom($chain) [lindex $rows end]
}
# chain ends: both tops leave on the left lanes to the channel, both bottoms
# go to the ring
set ytop [expr {[yrow 31] + 1.4}]
foreach {chain net} {A N6 B S2} {
    if {$chain eq "A"} { set r [lindex $arows 0] } else { set r [lindex $brows 0] }
    set x $lane(l,$chain)
    jog $r l $x ; via1 $x [my C$r]
    vm2 $x [my C$r] $ytop
    via1 $x $ytop
    drop $x $ytop [land $net $x]
}
foreach chain {A B} {
    set r $bottom($chain)
    if {$last($chain) eq "l"} { jog $r l [expr {$nrl + 0.1}] } else { jog $r r [expr {$stripe - 0.1}] }
}
# gates: M6's top unit is the diode, all gates on the bar, dummies shorted
gateto C[lindex $arows 0] l
vm1 $cx $dv(C1,g1) $dv(C30,g2) 0.4
foreach r {0 31} {
    gateto C$r r
    jog $r l [expr {$nrl + 0.1}]
    jog $r r [expr {$stripe - 0.1}]
}

# ---- M1/M2 row -----------------------------------------------------------------
# M1 in the middle, eight M2 units each side, a dummy at each end: M1 and M2
# share one centroid. Gates on one m1 bar below; M2 sources and drains rise
# to local tracks, M1's drain rises to the channel and is tied to the bar.
for {set i 0} {$i < 19} {incr i} {
    set xb($i) [expr {$xb0 + $xbp*$i}]
    dev B$i n8x4 $xb($i) $yb
}
rect m1 [expr {$xb(1) - $dv(B1,gh)}] $dv(B1,g1) [expr {$xb(17) + $dv(B1,gh)}] $dv(B1,g2)
for {set i 1} {$i < 18} {incr i} {
    if {$i == 9} continue
    sd B$i l $ts2
    sd B$i r $td2
}
sd B9 l $tvs
gateto B9 r
sd B9 r [land NG $dv(B9,sr)]
foreach i {0 18} {
    gateto B$i r
    sd B$i l $tvs
    sd B$i r $tvs
}
hm2 $ts2 $dv(B1,sl) $dv(B17,sl)
hm2 $td2 $dv(B1,sr) $dv(B17,sr)
hm2 $tvs $stripe $dv(B18,sr)
via1 $stripe $tvs
# local S2 and D2 up to the channel, in the gaps beside the end units
set xs2 [expr {$xb(0) + 0.5*$xbp}]
set xd2 [expr {$xb(17) + 0.5*$xbp}]
hm2 $ts2 $xs2 $dv(B1,sl)
hm2 $td2 $dv(B17,sr) $xd2
via1 $xs2 $ts2 ; drop $xs2 $ts2 [land S2 $xs2]
via1 $xd2 $td2 ; drop $xd2 $td2 [land D2 $xd2]

# ---- small NMOS row ----------------------------------------------------------
# drains and gates rise to the channel; sources to a p-tap each
foreach {name kind x d g} {
    MEN n42x05  44  ENB    EN
    MNG n42x1   49  NG     ENB
    MN6 n42x1   54  N6     ENB
    MNS n42x1   61  SENSE  ENB
    ML  n42x2   70  SENSE  -
    MAN n42x4   81  ARM    NG
    MBN n42x4   93  KICKG  ARM
    M9  n2x4    106 PDIODE N6
} {
    dev $name $kind $x $ys
    sd $name l [land $d $dv($name,sl)]
    if {$g ne "-"} { gaterise $name [land $g [expr {$dv($name,sl) - 0.6}]] }
    if {$name eq "M9"} {
        sd M9 r [land D2 $dv(M9,sr)]
        tap p [expr {$dv(M9,sr) + 1.2}] [my M9]
    } else {
        sdtap $name p $tvs
    }
}
gateto ML r

# ---- MIM capacitor -----------------------------------------------------------
# SENSE on the top plate, up on m4; the bottom plate (m3) to the local VSS track
set xcap 60.0 ; set ycap 40.0
box values ${xcap}um ${ycap}um ${xcap}um ${ycap}um
getcell $capcell child 0 0
vm3 $xcap $tvs [expr {$ycap - 3.5}]
via2 $xcap $tvs
set xsense [expr {$xcap - 1.0}]
rect m4 [expr {$xsense - 0.3}] [expr {$ycap + 3.0}] [expr {$xsense + 0.3}] [land SENSE $xsense]
via3 $xsense $tr(SENSE)
via2 $xsense $tr(SENSE)
rect m3 [expr {$xsense - 0.25}] [expr {$tr(SENSE) - 0.25}] [expr {$xsense + 0.25}] [expr {$tr(SENSE) + 0.25}]

# ---- PMOS mirror: cascode row over mirror row --------------------------------
# Order D M5 M4 M3 M8 M5 D: the diode M3 in the middle, M5's two units at the
# ends, M4 and M8 beside M3. Each column is a mirror unit (W/L = 16/16) under
# its cascode (W/L = 32/4 as two fingers); the two gate contacts face each
# other and are joined.
set cols {D M5A M4A M3A M8A M5C D}
set outs {- N6 NG PDIODE IREF N6 -}
for {set j 0} {$j < 7} {incr j} {
    set xc [expr {$xp0 + $xpp*$j}]
    set xcol($j) $xc
    dev U$j p16x4  $xc $ypu
    dev L$j p16x16 $xc $ypl
    # gates joined between the rows
    rect m1 [expr {$xc - 0.3}] $dv(U$j,g1) [expr {$xc + 0.3}] $dv(L$j,g2)
    # mirror drain to the cascode's two sources, on m2
    set yl [expr {$dv(L$j,b) + 2.0}]
    set yu [expr {$dv(U$j,t) - 3.0}]
    via1 $dv(L$j,sr) $yl
    vm2 $dv(L$j,sr) $yu $yl
    hm2 $yu $dv(U$j,sl) $dv(L$j,sr) 0.28
    via1 $dv(U$j,sl) $yu
    via1 $dv(U$j,sr) $yu
    # mirror source up to the rail
    vm1 $dv(L$j,sl) $dv(L$j,t) $yvdd
    set net [lindex $outs $j]
    if {$net eq "-"} {
        # dummies: everything at VDD
        via1 $dv(U$j,sm) $yu
        vm1 $dv(L$j,sr) $dv(L$j,t) $yvdd
        gateto L$j r
    } else {
        sd U$j m [land $net $dv(U$j,sm)]
    }
}
# M3: diode through the cascode, middle strip to the gate contact
rect m1 [expr {$xcol(3) - 0.115}] [expr {$dv(U3,t) - 0.1}] [expr {$xcol(3) + 0.115}] $dv(U3,g2)
# PMIRROR: a bus between the rows each side of M3, joined over M3 on m3,
# and one drop to the channel in the gap beside M4
set ybus [expr {($dv(U1,g2) + $dv(L1,g1))/2}]
hm1 $ybus [expr {$xcol(1) - 0.3}] [expr {$xcol(2) + 0.5*$xpp + 0.2}] 0.4
hm1 $ybus [expr {$xcol(4) - 3.0}] [expr {$xcol(5) + 0.3}] 0.4
foreach x [list [expr {$xcol(2) + 3.0}] [expr {$xcol(4) - 3.0}]] { via1 $x $ybus ; via2 $x $ybus }
hm3 $ybus [expr {$xcol(2) + 3.0}] [expr {$xcol(4) - 3.0}]
set xpm [expr {$xcol(2) + 0.5*$xpp}]
vm1 $xpm [land PMIRROR $xpm] $ybus
via1 $xpm $tr(PMIRROR)

# ---- small PMOS row ----------------------------------------------------------
# everything drops to the channel; sources at VDD go to an n-tap each
foreach {name kind x d g s} {
    MK6 p42x16  160 N6      KICKG   EN
    MKG p42x4   174 NG      KICKG   EN
    MS  p1x8    184 SENSE   PMIRROR VDD
    MAP l84x4   195 ARM     SENSE   VDD
    MBP p42x4   204 KICKG   ARM     VDD
    MEP p42x05  211 ENB     EN      VDD
    MPD p42x1   216 PDIODE  EN      VDD
    MPM p42x1   221 PMIRROR EN      VDD
} {
    dev $name $kind $x $ypsm
    sd $name l [land $d $dv($name,sl)]
    set xr [expr {$dv($name,sl) - 0.6}]
    hm1 [gy $name] $xr [expr {$dv($name,x) - $dv($name,gh) + 0.1}] 0.23
    drop $xr [gy $name] [land $g $xr]
    if {$s eq "VDD"} { sdtap $name n $yvdd } else { sd $name r [land $s $dv($name,sr)] }
}

# ---- channel tracks ----------------------------------------------------------
# the port tracks run to the right edge for the level above
foreach net {IREF EN PDIODE PMIRROR} { land $net $wrr }
foreach net $nets { hm2 $tr($net) $tx($net,1) $tx($net,2) }

# ---- rings, rails and wells --------------------------------------------------
# NMOS ring: its top side is li only, so the drops cross it
set h 0.25
ringside p [expr {$nrl - $h}] [expr {$nrb - $h}] [expr {$nrl + $h}] [expr {$nrt + $h}]
ringside p [expr {$nrr - $h}] [expr {$nrb - $h}] [expr {$nrr + $h}] [expr {$nrt + $h}]
ringside p [expr {$nrl - $h}] [expr {$nrb - $h}] [expr {$nrr + $h}] [expr {$nrb + $h}]
ringside p [expr {$nrl - $h}] [expr {$nrt - $h}] [expr {$nrr + $h}] [expr {$nrt + $h}] 0
ringside p [expr {$stripe - $h}] [expr {$nrb - $h}] [expr {$stripe + $h}] [expr {$nrt + $h}]
# n-well and its ring; the bottom side is li only, and li stripes between
# the mirror columns keep every PMOS within 15 um of a tap (LU.3)
for {set j 0} {$j < 7} {incr j} {
    set xs [expr {$xcol($j) + 0.5*$xpp}]
    ringside n [expr {$xs - $h}] [expr {$wrb - $h}] [expr {$xs + $h}] [expr {$wrt + $h}] 0
}
rect nwell [expr {$wrl - 0.8}] [expr {$wrb - 0.7}] [expr {$wrr + 0.8}] [expr {$wrt + 0.8}]
ringside n [expr {$wrl - $h}] [expr {$wrb - $h}] [expr {$wrl + $h}] [expr {$wrt + $h}]
ringside n [expr {$wrr - $h}] [expr {$wrb - $h}] [expr {$wrr + $h}] [expr {$wrt + $h}]
ringside n [expr {$wrl - $h}] [expr {$wrb - $h}] [expr {$wrr + $h}] [expr {$wrb + $h}] 0
ringside n [expr {$wrl - $h}] [expr {$wrt - $h}] [expr {$wrr + $h}] [expr {$wrt + $h}]

# ---- ports -------------------------------------------------------------------
pin   VDD      m1 100.0 $yvdd
pin   VSS      m1 60.0  $nrb
pin   EN       m2 [expr {$tx(EN,2) - 0.5}]      $tr(EN)
pin   IREF     m2 [expr {$tx(IREF,2) - 0.5}]    $tr(IREF)
pin   PDIODE   m2 [expr {$tx(PDIODE,2) - 0.5}]  $tr(PDIODE)
pin   PMIRROR  m2 [expr {$tx(PMIRROR,2) - 0.5}] $tr(PMIRROR)

# ---- output ------------------------------------------------------------------
select top cell
drc catchup
puts "epiq_ref: [drc list count total] Magic DRC errors"
file mkdir build/layout
gds write build/layout/epiq_ref.gds
quit -noprompt
