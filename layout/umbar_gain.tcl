load umbar_gain -force
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc pin {name layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $name c $layer; port make }
proc stack {x1 y1 x2 y2 layers} { foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 } }
proc place {name x y args} {
  box 0 0 0 0
  eval magic::gencell sg13g2::$args
  select cell $name
  move to ${x}um ${y}um
  select clear
}

set width 167.0
set top 168.0

# MIM FIELD
# Every unit of the field has its bottom plate on vss_gain.
proc column {k} { return [expr {17.1 + 33.2*$k}] }
proc row {r} { return [expr {93.0 - 33.2*$r}] }
proc mim {name side k r} {
  set half [expr {$side/2.0 + 0.6}]
  place $name [expr {[column $k]-$half}] [expr {[row $r]-$half}] cap_cmim $name w $side l $side
}
mim Xbypass_1 29 0 0
mim Xbypass_2 29 0 1
mim Xbypass_3 29 0 2
mim Xbypass_4 29 1 2
mim Xdump_cap1 30 1 0
mim Xdump_cap2 30 2 0
mim Xdump_cap3 30 3 0
mim Xdump_cap4 30 4 0
mim Xfixedc 30 1 1
mim Xlowc 30 2 1
mim Xhighc 23 3 1
mim Xdampc_1 29 4 1
mim Xdampc_2 29 2 2
mim Xdampc_3 29 3 2
mim Xdampc_4 29 4 2
rect metal5 0.5 4 166.5 109.6

# Top plate joins
proc vjoin {k r} { set x [column $k]; set y [row $r]; rect metal6 [expr {$x-7}] [expr {$y+13}] [expr {$x+7}] [expr {$y+20}] }
proc hjoin {k r} { set x [column $k]; set y [row $r]; rect metal6 [expr {$x+13}] [expr {$y-7}] [expr {$x+20}] [expr {$y+7}] }
vjoin 0 2
vjoin 0 1
hjoin 0 2
hjoin 1 0
hjoin 2 0
hjoin 3 0
vjoin 4 2
hjoin 2 2
hjoin 3 2

# COUPLING MIM
foreach {i x y} {1 0.5 114.0 2 25.4 114.0} {
  place Xcouple_$i $x $y cap_cmim Xcouple_$i w 22.5 l 22.5
}
rect metal5 0.5 114.0 50.0 137.7
rect metal6 1.2 114.7 48.4 137.0
rect metal6 0 135.5 3 140.5

# TRANSCONDUCTOR
# viadrn and viasrc keep the metal2 of even strips in the lower half of the finger
# and of odd strips in the upper half. Full-length strips side by side put 46 fF
# more on the cascode node.
set m3_y 117.0
set cascode_y 125.0
set m3_centers {}
for {set i 1} {$i < 7} {incr i} {
  set x [expr {64.0 + 4.5*$i}]
  place Xm3_$i $x [expr {$m3_y-3.05}] sg13_lv_nmos Xm3_$i w 4 l 0.13 nf 4 guard 1 topc 1 botc 1 conn_gates 1 gate_ring 1 viadrn +45 viasrc -45
  set c [expr {$x + 2.25}]
  lappend m3_centers $c
  for {set j 0} {$j <= 4} {incr j} {
    set strip [expr {$c - 1.02 + 0.51*$j}]
    if {$j % 2 == 0} { set offsets {-0.7 -1.3} } else { set offsets {0.7 1.3} }
    foreach d $offsets { set via_y [expr {$m3_y+$d}]; rect via2 [expr {$strip-0.1}] [expr {$via_y-0.1}] [expr {$strip+0.1}] [expr {$via_y+0.1}] }
  }
}
# Gate bars at both ends, joined on the left
rect metal2 63.0 [expr {$m3_y+2.12}] 100.0 [expr {$m3_y+2.32}]
rect metal2 63.0 [expr {$m3_y-2.32}] 100.0 [expr {$m3_y-2.12}]
rect metal2 63.0 [expr {$m3_y-2.32}] 63.4 [expr {$m3_y+2.32}]
# Rings to vss
# Each ring is tied through stubs 0.8 um wide. A wider shape along the ring sits
# 0.185 um from the gate ring and breaks M1.e.
rect metal1 52.5 110.0 100.0 [expr {$m3_y-3.3}]
rect metal1 56.0 [expr {$m3_y+3.2}] 108.0 [expr {$cascode_y-3.2}]
foreach c $m3_centers {
  rect metal1 [expr {$c-0.4}] [expr {$m3_y-3.4}] [expr {$c+0.4}] [expr {$m3_y-2.51}]
  rect metal1 [expr {$c-0.4}] [expr {$m3_y+2.51}] [expr {$c+0.4}] [expr {$m3_y+3.3}]
}
# Source strap to vss_gain
rect metal3 64.0 110.0 100.0 [expr {$m3_y-0.4}]
rect metal4 64.2 110.1 99.8 112.4
stack 64.5 110.4 99.5 112.1 {via3 via4}
rect metal5 64.0 109.0 100.0 112.5

# CASCODE SLOTS
# Common centroid about Xload1: the 24u devices sit at -3..3 with loads and dumps
# each summing to zero, Xdump1 is split in halves at both ends, then a dummy.
# The dummies have gate, drain and source on vss, which LVS drops, so the
# schematic does not list them.
set slots {
  Xdummy_1 2 dummy
  Xdump1_a 2 vss
  Xload2 6 high
  Xdump3 6 low
  Xdump4 6 low
  Xload1 6 fixed
  Xload3 6 high
  Xload4 6 high
  Xdump2 6 low
  Xdump1_b 2 vss
  Xdummy_2 2 dummy
}
set total 0.0
foreach {name nf gate} $slots { set total [expr {$total + 0.51*$nf + 2.46}] }
set x [expr {82.0 - $total/2}]
set xleft $x
set bus(high) [expr {$cascode_y+4.0}]
set bus(low) [expr {$cascode_y+5.1}]
set bus(fixed) [expr {$cascode_y+6.2}]
foreach {name nf gate} $slots {
  set h [expr {0.255*$nf}]
  set w [expr {2*$h + 2.46}]
  place $name $x [expr {$cascode_y-3.05}] sg13_lv_nmos $name w 4 l 0.13 nf $nf guard 1 topc 1 botc 1 conn_gates 1 gate_ring 1 viadrn +45 viasrc -45
  set c [expr {$x + $w/2}]
  rect metal1 [expr {$c-0.4}] [expr {$cascode_y-3.3}] [expr {$c+0.4}] [expr {$cascode_y-2.51}]
  if {$gate eq "dummy" || $gate eq "vss"} {
    rect metal2 [expr {$c-0.4}] [expr {$cascode_y+2.12}] [expr {$c+0.4}] [expr {$cascode_y+3.6}]
    rect metal1 [expr {$c-0.15}] [expr {$cascode_y+2.51}] [expr {$c+0.15}] [expr {$cascode_y+3.6}]
    rect via1 [expr {$c-0.1}] [expr {$cascode_y+3.3}] [expr {$c+0.1}] [expr {$cascode_y+3.5}]
  }
  if {$gate eq "dummy"} {
    rect metal2 [expr {$c-$h-0.1}] [expr {$cascode_y-2.32}] [expr {$c+$h+0.1}] [expr {$cascode_y+2.32}]
  } else {
    for {set j 0} {$j <= $nf} {incr j} {
      set strip [expr {$c - $h + 0.51*$j}]
      if {$j % 2 == 0} { set offsets {-0.7 -1.3} } else { set offsets {0.55 1.45} }
      foreach d $offsets { set via_y [expr {$cascode_y+$d}]; rect via2 [expr {$strip-0.1}] [expr {$via_y-0.1}] [expr {$strip+0.1}] [expr {$via_y+0.1}] }
    }
    rect metal3 [expr {$c-$h-0.1}] [expr {$cascode_y+0.3}] [expr {$c+$h+0.1}] [expr {$cascode_y+2.0}]
    if {[string match Xload* $name]} {
      rect via3 [expr {$c-0.3}] [expr {$cascode_y+0.4}] [expr {$c+0.3}] [expr {$cascode_y+0.7}]
    } else {
      rect via3 [expr {$c-0.3}] [expr {$cascode_y+1.6}] [expr {$c+0.3}] [expr {$cascode_y+1.9}]
    }
  }
  if {[info exists bus($gate)]} {
    set bus_y $bus($gate)
    # 0.82 wide, so that the riser meets the gate stubs of the five-finger slot without a notch
    rect metal2 [expr {$c-0.41}] [expr {$cascode_y+2.12}] [expr {$c+0.41}] [expr {$bus_y+0.6}]
    rect via2 [expr {$c-0.3}] [expr {$bus_y+0.15}] [expr {$c+0.3}] [expr {$bus_y+0.45}]
  }
  set x [expr {$x + $w}]
}
set xright $x
# Cascode node
rect metal3 $xleft [expr {$cascode_y-1.6}] $xright [expr {$cascode_y-0.4}]
rect metal3 64.0 [expr {$m3_y+0.4}] 100.0 [expr {$cascode_y-0.4}]
# Drain buses
rect metal4 $xleft [expr {$cascode_y+0.3}] $width [expr {$cascode_y+0.8}]
rect metal4 $xleft [expr {$cascode_y+1.5}] 113.0 [expr {$cascode_y+2.0}]
# Gate buses
foreach net {high low fixed} {
  rect metal3 $xleft $bus($net) 133.0 [expr {$bus($net)+0.6}]
}

# GATE FEED
place Xfeed 50.5 115.4 rppd Xfeed w 1 l 10 bar 0 guard 0
select cell Xfeed
rotate 90
move to 50.5um 115.4um
select clear
rect metal2 61.0 115.6 63.4 116.2
rect metal2 50.4 117.9 63.4 118.5
rect metal5 48.4 117.4 52.0 119.0
stack 50.4 117.6 51.8 118.8 {metal4 metal3 metal2}
stack 50.55 117.75 51.65 118.65 {via4 via3 via2}

# BIAS LINE
stack 50.4 115.4 51.3 116.4 {metal2 metal3}
stack 50.55 115.6 51.15 116.2 {via2 via3}
rect metal4 50.25 0 51.75 116.4

# GATE LINES
place Xfixedr 123.5 133.0 rppd Xfixedr w 1 l 4 bar 0 guard 0
place Xlowr 127.5 133.0 rppd Xlowr w 1 l 4 bar 0 guard 0
place Xhighr 131.5 133.0 rppd Xhighr w 1 l 4 bar 0 guard 0
rect metal2 123.7 $bus(fixed) 124.3 133.3
rect via2 123.8 [expr {$bus(fixed)+0.1}] 124.2 [expr {$bus(fixed)+0.5}]
# Fixed line climbs to vdd on Metal3 over the decap end of Xdampr
rect metal2 123.7 137.5 124.3 156.1
rect via2 123.8 155.6 124.2 156.0
rect metal3 123.7 155.5 124.3 $top
rect metal2 127.7 $bus(low) 128.3 133.3
rect via2 127.8 [expr {$bus(low)+0.1}] 128.2 [expr {$bus(low)+0.5}]
rect metal2 127.7 137.5 128.3 139.6
rect via2 127.8 139.1 128.2 139.5
rect metal2 131.7 $bus(high) 132.3 133.3
rect via2 131.8 [expr {$bus(high)+0.1}] 132.2 [expr {$bus(high)+0.5}]
rect metal2 131.7 137.5 132.3 139.0
rect via2 131.9 138.6 132.1 138.8
# Range line
rect metal4 138.0 0 139.0 118.0
rect via3 138.1 117.55 138.9 117.95
rect metal3 109.5 117.5 139.0 118.0


# DECODE AND LINE DRIVERS
# NMOS on a vss rail along the MIM field, PMOS under a vdd rail, gate inputs on
# Metal3 tracks between the rows and outputs on Metal4. Sources reach their rings
# through via1, so the gate contacts face the channel.
proc logic {name kind w l x y} {
  box 0 0 0 0
  if {$kind eq "n"} {
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 guard 1 topc 1 botc 0
  } else {
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 guard 1 topc 0 botc 1
  }
  select cell $name
  move to ${x}um ${y}um
  select clear
}
proc gx {x l} { return [expr {$x + 1.225 + ($l - 0.13)/2.0}] }
proc dx {x} { return [expr {$x + 0.97}] }
proc sx {x l} { return [expr {$x + 1.48 + ($l - 0.13)}] }
proc via {layer x y} { rect $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# Source to the guard ring: down for NMOS, up for PMOS
proc tie {x ring pad} {
  rect metal2 [expr {$x-0.15}] [expr {min($ring, $pad)-0.16}] [expr {$x+0.15}] [expr {max($ring, $pad)+0.16}]
  via via1 $x $ring
}
set ny 110.0
set ptop 125.0
# column: NMOS name w l, PMOS name w, x
set columns {
  Xrange_n 1 0.13 Xrange_p 2 109.8
  Xatt_n 1 0.13 Xatt_p 2 112.6
  Xhigh_na 1 1 Xhigh_pa 4 115.4
  Xhigh_nb 1 1 Xhigh_pb 4 119.2
  Xlow_na 1 0.5 Xlow_pa 4 123.0
  Xlow_nb 1 0.5 Xlow_pb 4 126.3
}
foreach {nname nw nl pname pw x} $columns {
  set g [gx $x $nl]
  set px [expr {$g - 1.225}]
  set py [expr {$ptop - $pw - 2.1}]
  logic $nname n $nw $nl $x $ny
  logic $pname p $pw 0.13 $px $py
  set col($nname) [list $x $nl]
  set col($pname) [list $px 0.13 $py $pw]
  # Gate riser from the NMOS top contact to the PMOS bottom contact
  rect metal2 [expr {$g-0.15}] [expr {$ny+2.125}] [expr {$g+0.15}] [expr {$py+0.975}]
  set gatex($nname) $g
}
set nd [expr {$ny + 1.55}]
set nring [expr {$ny + 0.46}]
set pring [expr {$ptop - 0.46}]
proc pd {pname} { global col; lassign $col($pname) px l py pw; return [list [dx $px] [expr {$py + 1.185}] [expr {$py + $pw + 0.915}]] }

# Rails
rect metal1 104.8 110.0 130.0 110.61
rect metal1 109.8 124.39 137.0 125.0
stack 136.1 124.45 136.8 124.95 {via1 via2}
rect metal2 135.95 124.3 136.95 125.1
rect metal3 135.8 124.3 137.0 $top

# Sources to rails
foreach n {Xrange_n Xatt_n Xhigh_na Xhigh_nb Xlow_nb} { lassign $col($n) x l; tie [sx $x $l] $nring [expr {$ny + 1.3}] }
foreach p {Xrange_p Xatt_p Xhigh_pa Xlow_pa Xlow_pb} { lassign $col($p) px l py pw; tie [sx $px 0.13] $pring [expr {$py + $pw + 0.8}] }

# Output risers on Metal4, from an NMOS drain to a PMOS drain
proc riser {nname pname {jog 0}} {
  global col nd
  lassign $col($nname) x l
  set xd [dx $x]
  lassign [pd $pname] pxd pbottom ptopd
  set y [expr {$ptopd - 0.3}]
  via via2 $xd $nd
  rect metal3 [expr {$xd-0.2}] [expr {$nd-0.25}] [expr {$xd+0.2}] [expr {$nd+0.25}]
  via via3 $xd $nd
  rect metal4 [expr {$xd-0.2}] [expr {$nd-0.25}] [expr {$xd+0.2}] [expr {$y+0.25}]
  via via3 $xd $y
  via via2 $pxd $y
  rect metal3 [expr {min($xd,$pxd)-0.2}] [expr {$y-0.25}] [expr {max($xd,$pxd)+0.2}] [expr {$y+0.25}]
  return [list $xd $y]
}
lassign [riser Xrange_n Xrange_p] range_bar_x
lassign [riser Xatt_n Xatt_p] attenuate_bar_x
lassign [riser Xhigh_nb Xhigh_pb] - high_y
# NOR pull-downs share the drain net
lassign $col(Xhigh_na) x l
via via2 [dx $x] $nd
rect metal3 [expr {[dx $x]-0.2}] [expr {$nd-0.25}] [expr {[dx 119.2]+0.2}] [expr {$nd+0.25}]
# NOR series PMOS
lassign $col(Xhigh_pa) px
lassign [pd Xhigh_pa] xa
set xb [sx [lindex $col(Xhigh_pb) 0] 0.13]
via via2 $xa 121.2
via via2 $xb 121.2
rect metal3 [expr {$xa-0.2}] 120.95 [expr {$xb+0.2}] 121.45
# NAND output: both PMOS drains and the upper NMOS drain
lassign $col(Xlow_na) x l
set xd [dx $x]
via via2 $xd $nd
rect metal3 [expr {$xd-0.2}] [expr {$nd-0.25}] [expr {$xd+0.2}] [expr {$nd+0.25}]
via via3 $xd $nd
rect metal4 [expr {$xd-0.2}] [expr {$nd-0.25}] [expr {$xd+0.2}] 120.75
via via3 $xd 120.5
lassign [pd Xlow_pa] xpa
lassign [pd Xlow_pb] xpb
via via2 $xpa 120.5
via via2 $xpb 120.5
rect metal3 [expr {$xd-0.2}] 120.25 130.2 120.75
# NAND series node
set xs [sx $x $l]
lassign $col(Xlow_nb) x2
via via2 $xs $nd
via via2 [dx $x2] $nd
rect metal3 [expr {$xs-0.2}] [expr {$nd-0.25}] [expr {[dx $x2]+0.2}] [expr {$nd+0.25}]

# Input tracks
set track(attenuate) 113.7
set track(range_bar) 114.6
set track(attenuate_bar) 115.5
rect metal3 [expr {$gatex(Xatt_n)-0.25}] [expr {$track(attenuate)-0.2}] 134.95 [expr {$track(attenuate)+0.2}]
via via2 $gatex(Xatt_n) $track(attenuate)
via via2 $gatex(Xhigh_nb) $track(attenuate)
rect metal3 [expr {$range_bar_x-0.2}] [expr {$track(range_bar)-0.2}] [expr {$gatex(Xhigh_na)+0.25}] [expr {$track(range_bar)+0.2}]
via via3 $range_bar_x $track(range_bar)
via via2 $gatex(Xhigh_na) $track(range_bar)
rect metal3 [expr {$attenuate_bar_x-0.2}] [expr {$track(attenuate_bar)-0.2}] [expr {$gatex(Xlow_nb)+0.25}] [expr {$track(attenuate_bar)+0.2}]
via via3 $attenuate_bar_x $track(attenuate_bar)
via via2 $gatex(Xlow_nb) $track(attenuate_bar)
via via2 $gatex(Xrange_n) 117.75
via via2 $gatex(Xlow_na) 117.75

# Line drives up to the gate line resistors
lassign [pd Xhigh_pb] xpb
rect metal3 [expr {[dx 119.2]-0.2}] [expr {$high_y-0.25}] 133.6 [expr {$high_y+0.25}]
rect metal2 133.2 [expr {$high_y-0.25}] 133.6 139.0
via via2 133.4 $high_y
rect metal3 131.7 138.4 133.6 139.0
via via2 133.4 138.7
rect metal2 129.8 120.25 130.2 139.6
via via2 130.0 120.5
rect metal3 127.7 139.0 130.2 139.6
via via2 130.0 139.3

# Attenuate pin down to its track
rect metal4 134.4 128.0 135.0 $top
via via3 134.7 128.4
rect metal3 134.4 128.0 135.0 128.8
rect metal2 134.45 113.45 134.95 128.8
via via2 134.7 128.4
via via2 134.7 $track(attenuate)

# STRAPS FROM THE MIM FIELD
proc landing {x1 y1 x2 y2} {
  rect metal7 $x1 $y1 $x2 $y2
  rect metal6 $x1 $y1 $x2 $y2
  rect via6 [expr {$x1+0.3}] [expr {$y1+0.3}] [expr {$x2-0.3}] [expr {$y2-0.3}]
}
proc drop {x1 y1 x2 y2} {
  rect metal6 $x1 $y1 $x2 $y2
  rect metal5 $x1 $y1 $x2 $y2
  rect metal4 $x1 $y1 $x2 $y2
  rect via5 [expr {$x1+0.4}] [expr {$y1+0.4}] [expr {$x2-0.4}] [expr {$y2-0.4}]
  rect via4 [expr {$x1+0.4}] [expr {$y1+0.4}] [expr {$x2-0.4}] [expr {$y2-0.4}]
}
foreach {net x1 via_y drop_x} {fixed 58.0 58.0 59.0 low 86.0 58.0 87.0 high 118.0 58.0 119.0} {
  landing $x1 $via_y [expr {$x1+3}] [expr {$via_y+3}]
  rect metal7 $x1 $via_y [expr {$x1+3}] 137.0
  landing $x1 133.5 [expr {$x1+3}] 137.0
  drop $x1 133.5 [expr {$x1+3}] 137.0
  rect metal4 $drop_x $bus($net) [expr {$drop_x+1}] 134.0
  rect via3 [expr {$drop_x+0.1}] [expr {$bus($net)+0.1}] [expr {$drop_x+0.9}] [expr {$bus($net)+0.5}]
}
# Decap
landing 155.0 58.0 158.0 61.0
rect metal7 155.0 58.0 158.0 153.5
landing 155.0 150.0 158.0 153.5
drop 155.0 150.0 158.0 153.5
stack 155.0 150.0 158.0 153.5 {metal3 metal2}
stack 155.4 150.4 157.6 153.1 {via3 via2}
rect metal2 155.5 150.0 157.5 158.8
# Supply
landing 50.0 25.0 53.5 28.5
rect metal7 50.0 25.0 53.5 $top
drop 50.0 164.0 53.5 $top
stack 50.4 164.4 53.1 167.6 {via6 via3}

# DUMP NODE
rect metal6 109.5 100.0 113.5 113.5
rect metal5 110.0 110.5 113.0 127.0
rect via5 110.3 110.8 112.7 112.9
rect via4 110.3 126.55 112.7 126.95
place Xdump_feed 60.0 158.5 rppd Xdump_feed w 20 l 2 bar 0 guard 0
stack 68.5 157.3 71.0 158.8 {metal2 metal3 metal4}
stack 68.8 157.5 70.7 158.2 {via2 via3}
rect metal4 69.0 [expr {$cascode_y+1.5}] 70.5 158.3
rect metal2 61.0 161.0 79.0 $top

# DECOUPLING
place Xdampr 116.5 158.5 rppd Xdampr w 50 l 0.5 bar 0 guard 0
rect metal2 117.0 156.5 166.0 158.8
rect metal2 117.5 159.5 165.5 $top

# LOAD
# R_L from out up to vdd, beside Lp2
place Xload 145.0 130.0 rppd Xload w 12.5 l 7 bar 0 guard 0
stack 148.0 125.2 152.0 126.05 {metal2 metal3}
stack 148.2 125.4 151.8 125.7 {via2 via3}
rect metal2 148.0 125.2 152.0 130.3
rect metal2 145.07 137.8 157.43 139.3
rect via2 146.5 138.9 153.5 139.1
rect metal3 146.0 138.7 153.6 139.4
rect metal3 146.0 138.7 150.0 $top

# SUPPLY AND GROUND STRIPES
rect metal5 0 4 $width 10
foreach layer {metal2 metal3 metal7} { rect $layer 0 164 $width $top }
rect via2 1 164.4 [expr {$width-1}] 167.6
rect metal1 110.0 164.0 118.0 $top
rect via1 110.3 164.3 117.7 167.7
foreach layer {metal1 metal2 metal3} { rect $layer 0 0 $width 3 }
rect metal1 52.5 0 54.0 110.5
stack 52.6 0.3 53.9 2.7 {via1 via2}

# PORTS
rect metal4 164.5 124.5 $width 126.7
rect metal4 137.5 0 139.5 2.5
rect metal4 50.0 0 52.0 2.5
pin in metal6 0 135.5 3 140.5
pin out metal4 164.5 124.5 $width 126.7
pin attenuate metal4 134.4 [expr {$top-2}] 135.0 $top
pin range metal4 137.5 0 139.5 2.5
pin bias metal4 50.0 0 52.0 2.5
pin vdd metal3 0 164 $width $top
pin vss metal3 0 0 $width 3
pin vss_gain metal5 0 4 $width 10

select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
puts [drc listall why]
gds write build/gds/umbar_gain.gds
quit -noprompt
