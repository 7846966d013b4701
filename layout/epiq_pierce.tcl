# ------------------------------------------------------------------------------
# epiq_pierce.tcl: Pierce stage drawn with the kit's generators
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/epiq_pierce.tcl < /dev/null
# Writes build/layout/epiq_pierce.gds.
#
# Floor plan, top to bottom (um, origin at the centre of MR5's diffusion):
#   VDD rail, p-tap ring (VSS)
#   CH0   m2 tracks XOUT, MD links, MS links
#   NMOS  one row of 20 units, Mn interleaved with MD and MS (mirror symmetric)
#   CH1   m2 tracks XIN, IRF, RG | XOUT
#   PMOS  row 1: MR1-4 | RF3 RF2 RF1
#   CH2   m2 tracks RG, IRF | XIN; well taps
#   PMOS  row 2: MR5-7 | RF4 RF5 RF6
# MR's n-well (IRF) on the left, Rf's n-well (RFM) on the right.
# Pins leave the strips vertically on m1; tracks run on m2.

# ---- drawing helpers ---------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# m1 wire, vertical
proc vwire {x y1 y2 {w 0.23}} {
    rect m1 [expr {$x - $w/2}] [expr {min($y1,$y2)}] [expr {$x + $w/2}] [expr {max($y1,$y2)}]
}
# m1 wire, horizontal
proc hwire {y x1 x2 {w 0.4}} {
    rect m1 [expr {min($x1,$x2)}] [expr {$y - $w/2}] [expr {max($x1,$x2)}] [expr {$y + $w/2}]
}
# m2 track
proc track {y x1 x2} {
    rect m2 [expr {min($x1,$x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1,$x2) + 0.2}] [expr {$y + 0.2}]
}
# via1 with its m1 and m2 enclosures
proc via1 {x y} {
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# m1 wire from a pin at y1 to a track at y2, with its via
proc drop {x y1 y2} {
    vwire $x $y1 $y2
    via1 $x $y2
}
# well tap on an m1 wire: tap diffusion, licon, li, mcon
proc welltap {x y} {
    rect nsd  [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect nsc  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# one side of the substrate ring: p-tap, licon, li, mcon, m1
proc ringside {x1 y1 x2 y2} {
    set vertical [expr {($x2 - $x1) < ($y2 - $y1)}]
    rect psd $x1 $y1 $x2 $y2
    rect m1  $x1 $y1 $x2 $y2
    if {$vertical} {
        set xc [expr {($x1 + $x2)/2}]
        rect li   [expr {$xc - 0.165}] $y1 [expr {$xc + 0.165}] $y2
        rect psc  [expr {$xc - 0.085}] [expr {$y1 + 0.5}] [expr {$xc + 0.085}] [expr {$y2 - 0.5}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.5}] [expr {$xc + 0.085}] [expr {$y2 - 0.5}]
    } else {
        set yc [expr {($y1 + $y2)/2}]
        rect li   $x1 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
        rect psc  [expr {$x1 + 0.5}] [expr {$yc - 0.085}] [expr {$x2 - 0.5}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.5}] [expr {$yc - 0.085}] [expr {$x2 - 0.5}] [expr {$yc + 0.085}]
    }
}
# instance of a generated cell with its origin at (x, y)
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# ---- devices -----------------------------------------------------------------
# Gate contacts on one side only, 40% wide, so source and drain strips can pass
# them on m1 (the full contact leaves 0.05 um).
set common {nf 1 guard 0 polycov 40 viagate 40}
# Mn, MD, MS unit: W/L = 2.5/1, gate contact below
set nunit  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w 2.5 l 1 topc 0 botc 1 {*}$common]
# Rf, MR unit: lvt W/L = 2/4, row 1 contact below, row 2 above
set pbelow [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
                w 2 l 4 topc 0 botc 1 {*}$common]
set pabove [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
                w 2 l 4 topc 1 botc 0 {*}$common]

cellname create epiq_pierce
load epiq_pierce

# ---- geometry ----------------------------------------------------------------
# With one gate contact the generator centres the whole unit, so the diffusion
# sits 0.155 um (NMOS) or 0.18 um (PMOS) off the origin, away from the contact.
set pn   2.0     ;# NMOS pitch, 0.42 um diffusion gap
set pp   5.4     ;# PMOS pitch inside a well
set xrf  22.8    ;# first Rf unit: wells 1.4 um apart
set yn   11.7    ;# NMOS row, diffusion centre
set yp1  5.6     ;# PMOS row 1
set yp2  0.0     ;# PMOS row 2
set sdn  0.645   ;# NMOS source/drain strip from the unit centre
set sdp  2.145   ;# PMOS source/drain strip from the unit centre
set hn   1.25    ;# NMOS half width (diffusion)
set hp   1.0     ;# PMOS half width
set gn   1.525   ;# NMOS gate contact below the diffusion centre
set gp   1.32    ;# PMOS gate contact beyond the diffusion centre
# m2 tracks
set t2irf 2.2  ;  set t2rg  3.0                  ;# CH2
set t1rg  7.6  ;  set t1irf 8.4  ;  set t1xin 9.2   ;# CH1 (t1rg also XOUT)
set t0ms 13.8  ;  set t0md 14.6  ;  set t0xout 15.4 ;# CH0
# margins and ring centre lines
set xout  39.8   ;# XOUT down from CH0 to CH1
set xin   40.6   ;# XIN down from CH1 to CH2
set rl   -3.8  ;  set rr 41.8  ;  set rb -2.8  ;  set rt 16.4

# ---- NMOS row: Mn interleaved with its replica -------------------------------
# 20 units, mirror symmetric about the centre, so Mn, MD and MS share one
# centroid and V(IRF) follows V(XIN) through any linear gradient.
set nrow {MD1 MD2 MS1 MS2 MN1 MD3 MD4 MS3 MS4 MN2
          MN3 MS5 MS6 MD5 MD6 MN4 MS7 MS8 MD7 MD8}
set i 0
foreach name $nrow {
    set x [expr {$i * $pn}]
    set nx($name) $x
    place $nunit $x [expr {$yn - 0.155}]
    incr i
}
proc nl {name} { global nx sdn ; return [expr {$nx($name) - $sdn}] }
proc nr {name} { global nx sdn ; return [expr {$nx($name) + $sdn}] }
set ntop [expr {$yn + $hn}]
set nbot [expr {$yn - $hn}]
set ngate [expr {$yn - $gn}]

# gates: Mn to XIN, replicas to IRF
foreach name $nrow {
    if {[string match MN* $name]} {
        drop $nx($name) $ngate $t1xin
    } else {
        drop $nx($name) $ngate $t1irf
    }
}
# series links between neighbours, across the gap at mid height
foreach {a b} {MD1 MD2 MS1 MS2 MD3 MD4 MS3 MS4 MS5 MS6 MD5 MD6 MS7 MS8 MD7 MD8} {
    hwire $yn [nr $a] [nl $b]
}
# series links between groups, on CH0
foreach {a b} {MD2 MD3 MD4 MD5 MD6 MD7} {
    drop [nr $a] $ntop $t0md
    drop [nl $b] $ntop $t0md
    track $t0md [nr $a] [nl $b]
}
foreach {a b} {MS2 MS3 MS4 MS5 MS6 MS7} {
    drop [nr $a] $ntop $t0ms
    drop [nl $b] $ntop $t0ms
    track $t0ms [nr $a] [nl $b]
}
# Mn drains to XOUT, sources and the chains' ends to the ring
foreach name {MN1 MN2 MN3 MN4} {
    drop [nl $name] $ntop $t0xout
    vwire [nr $name] $ntop $rt
}
vwire [nr MS8] $ntop $rt
vwire [nr MD8] $ntop $rt
track $t0xout [nl MN1] $xout
drop $xout $t0xout $t1rg
via1 $xout $t0xout
# diode MD1's drain to IRF, mirror MS1's drain to RG
drop [nl MD1] $nbot $t1irf
drop [nl MS1] $nbot $t1rg
track $t1irf [nl MD1] $nx(MD8)
track $t1xin $nx(MN1) $xin

# ---- PMOS rows: Rf units beside the MR replica -------------------------------
# MR's seven units in parallel (D = G = RG, S = well = IRF) alternate their
# strips so neighbours share a net; Rf's six units run in series, row 1 from
# XOUT leftwards to RFM, row 2 from RFM rightwards to XIN.
set i 0
foreach name {MR1 MR2 MR3 MR4} { set px($name) [expr {$i * $pp}] ; incr i }
set i 0
foreach name {RF3 RF2 RF1}     { set px($name) [expr {$xrf + $i * $pp}] ; incr i }
# row 2 under row 1
foreach {name above} {MR5 MR1 MR6 MR2 MR7 MR3 RF4 RF3 RF5 RF2 RF6 RF1} { set px($name) $px($above) }
foreach name {MR1 MR2 MR3 MR4 RF3 RF2 RF1} { place $pbelow $px($name) [expr {$yp1 - 0.18}] }
foreach name {MR5 MR6 MR7 RF4 RF5 RF6}     { place $pabove $px($name) [expr {$yp2 + 0.18}] }
proc pl {name} { global px sdp ; return [expr {$px($name) - $sdp}] }
proc pr {name} { global px sdp ; return [expr {$px($name) + $sdp}] }
set p1top [expr {$yp1 + $hp}]
set p1bot [expr {$yp1 - $hp}]
set p2top [expr {$yp2 + $hp}]

# neighbours sharing a net, at mid height
foreach {a b} {MR1 MR2 MR2 MR3 MR3 MR4 RF3 RF2 RF2 RF1} { hwire $yp1 [pr $a] [pl $b] }
foreach {a b} {MR5 MR6 MR6 MR7 RF4 RF5 RF5 RF6}         { hwire $yp2 [pr $a] [pl $b] }
# gates of both rows to RG on CH2
foreach name {MR1 MR2 MR3 MR4 RF3 RF2 RF1} { drop $px($name) [expr {$yp1 - $gp}] $t2rg }
foreach name {MR5 MR6 MR7 RF4 RF5 RF6}     { drop $px($name) [expr {$yp2 + $gp}] $t2rg }
track $t2rg [pl MR1] $px(RF1)
# MR drains to RG
foreach x [list [pl MR1] [pr MR2] [pr MR4]] { drop $x $p1bot $t2rg }
foreach x [list [pl MR5] [pr MR6]]          { drop $x $p2top $t2rg }
drop [pr MR2] $p1top $t1rg
track $t1rg [nl MS1] [pr MR2]
# MR sources to IRF on CH2 and CH1
foreach x [list [pr MR1] [pr MR3]] {
    drop $x $p1bot $t2irf
    drop $x $p2top $t2irf
    drop $x $p1top $t1irf
}
track $t2irf [pr MR1] [pr MR3]
# Rf's ends: RF1 to XOUT on CH1, RF6 to XIN on CH2; RFM joins the rows
drop [pr RF1] $p1top $t1rg
track $t1rg [pr RF1] $xout
drop [pr RF6] $p2top $t2irf
track $t2irf [pr RF6] $xin
drop $xin $t1xin $t2irf
via1 $xin $t1xin
vwire [pl RF3] $p1bot $p2top

# ---- wells and their taps ----------------------------------------------------
# two separate n-wells, 1.4 um apart: MR's tied to IRF, Rf's to RFM
set ytap 3.65
rect nwell -2.6 -1.4 18.8 7.0
rect nwell 20.2 -1.4 36.2 7.0
welltap [pr MR1] $ytap
welltap [pr MR3] $ytap
welltap [pl RF3] $ytap
# a second RFM tap between RF2 and RF1 keeps all of Rf's diffusion within
# 15 um of a tap (LU.3); it joins RFM on m2
set xrfm [expr {($px(RF2) + $px(RF1))/2}]
welltap $xrfm $ytap
via1 [pl RF3] $ytap
via1 $xrfm $ytap
track $ytap [pl RF3] $xrfm

# ---- substrate ring (VSS) ----------------------------------------------------
ringside [expr {$rl - 0.25}] [expr {$rb - 0.25}] [expr {$rl + 0.25}] [expr {$rt + 0.25}]
ringside [expr {$rr - 0.25}] [expr {$rb - 0.25}] [expr {$rr + 0.25}] [expr {$rt + 0.25}]
ringside [expr {$rl - 0.25}] [expr {$rb - 0.25}] [expr {$rr + 0.25}] [expr {$rb + 0.25}]
ringside [expr {$rl - 0.25}] [expr {$rt - 0.25}] [expr {$rr + 0.25}] [expr {$rt + 0.25}]

# ---- pins --------------------------------------------------------------------
# VDD has no device here; it runs over the cell for the level above.
set yvdd [expr {$rt + 0.9}]
track $yvdd $rl $rr
proc pin {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}
pin VDD  m2 [expr {($rl + $rr)/2}] $yvdd
pin VSS  m1 [expr {($rl + $rr)/2}] $rt
pin XOUT m2 [expr {$xout - 1.0}] $t0xout
pin XIN  m2 [expr {$xin - 1.0}] $t1xin
pin IRF  m2 [nl MD1] $t1irf

# ---- output ------------------------------------------------------------------
select top cell
drc catchup
drc count total
file mkdir build/layout
gds write build/layout/epiq_pierce.gds
quit -noprompt
