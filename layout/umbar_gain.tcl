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
# Range line
rect metal4 138.0 0 139.0 118.0
rect via3 138.1 117.55 138.9 117.95
rect metal3 109.5 117.5 139.0 118.0


# DECODE AND LINE DRIVERS
# NMOS on a vss rail along the MIM field, PMOS under a vdd rail, gate inputs on
# Metal3 tracks between the rows and outputs on Metal4 risers. Each source reaches
# the right side of its ring through a Metal3 jog. The two delays of the line
# drivers sit under the MIM field.
proc logic {name kind w l x y} {
  box 0 0 0 0
  magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 guard 1 topc 1 botc 1
  select cell $name
  move to ${x}um ${y}um
  select clear
}
proc via {layer x y} { rect $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
proc pad3 {x y} { rect metal3 [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}] }
# Terminal x of a device placed at x with length l
proc gx {x l} { return [expr {$x + 1.225 + ($l - 0.13)/2.0}] }
proc dx {x} { return [expr {$x + 0.97}] }
proc sx {x l} { return [expr {$x + 1.48 + ($l - 0.13)}] }
proc ringx {x l} { return [expr {$x + 2.45 + ($l - 0.13) - 0.22}] }
# A terminal pad at x to the ring side at r, along Metal3
proc tie {x r y} {
  via via2 $x $y
  rect metal3 [expr {min($x, $r)-0.15}] [expr {$y-0.15}] [expr {max($x, $r)+0.15}] [expr {$y+0.15}]
  via via2 $r $y
  rect metal2 [expr {$r-0.15}] [expr {$y-0.25}] [expr {$r+0.15}] [expr {$y+0.25}]
  via via1 $r $y
  # The ring's Metal1 is 0.16 wide, so it is widened outwards under the via
  rect metal1 [expr {$r-0.32}] [expr {$y-0.25}] [expr {$r+0.32}] [expr {$y+0.25}]
}
# Source to the right side of the ring, at the pad's lower end
proc jog {x l y} { tie [sx $x $l] [ringx $x $l] $y }
# Unused gate contacts get enough Metal2 for the minimum area
proc spare {g y} { rect metal2 [expr {$g-0.3}] [expr {$y-0.145}] [expr {$g+0.3}] [expr {$y+0.145}] }

set ny 110.0
set ptop 125.0
set nlow [expr {$ny + 1.35}]
set nmid [expr {$ny + 2.05}]
set nhigh [expr {$ny + 2.75}]
set ngate [expr {$ny + 2 + 1.27}]
# name w x, NMOS row
set nrow {Xrange_n 2 109.8 Xnor_na 2 112.9 Xnor_nb 2 116.0 Xselect_n 2 119.1 Xhigh_n 2 122.2 Xhigh_wait 2 125.3 Xlow_n 2 128.4 Xlow_wait 2 131.5}
# name w x, PMOS row, each over the NMOS of the same column
set prow {Xrange_p 2 109.8 Xnor_pa 4 112.9 Xnor_pb 4 116.0 Xselect_p 2 119.1 Xhigh_p 4 122.2 Xlow_p 4 128.4}
foreach {name w x} $nrow { logic $name nmos $w 0.13 $x $ny; set at($name) $x }
foreach {name w x} $prow {
  set py [expr {$ptop - $w - 2.1}]
  logic $name pmos $w 0.13 $x $py
  set at($name) $x
  set bottom($name) $py
  set drain_top($name) [expr {$py + $w + 0.915}]
  # Gate riser from the NMOS top contact to the PMOS bottom contact
  set g [gx $x 0.13]
  rect metal2 [expr {$g-0.15}] [expr {$ny+3.125}] [expr {$g+0.15}] [expr {$py+0.975}]
  spare $g [expr {$py + $w + 1.27}]
  spare $g [expr {$ny + 0.83}]
}
foreach n {Xhigh_wait Xlow_wait} { spare [gx $at($n) 0.13] [expr {$ny + 3.27}] }

# Rails and ring ties
rect metal1 99.0 110.0 136.6 110.54
rect metal1 109.8 124.46 137.2 125.1
foreach n {Xrange_n Xnor_na Xnor_nb Xselect_n Xhigh_wait Xlow_wait} { jog $at($n) 0.13 $nlow }
foreach p {Xrange_p Xnor_pa Xselect_p Xhigh_p Xlow_p} { jog $at($p) 0.13 [expr {$bottom($p) + 1.35}] }

# Output risers on Metal4, NMOS drain at its upper end to PMOS drain at its upper end
proc riser {n p {below 0}} {
  global at ny nhigh drain_top
  set x [dx $at($n)]
  set yp [expr {$drain_top($p) - 0.3}]
  via via2 $x $nhigh
  pad3 $x $nhigh
  via via3 $x $nhigh
  set low [expr {$below ? $below - 0.2 : $nhigh - 0.25}]
  rect metal4 [expr {$x-0.15}] $low [expr {$x+0.15}] [expr {$yp+0.25}]
  via via3 $x $yp
  via via2 [dx $at($p)] $yp
  pad3 $x $yp
  return $yp
}
set range_bar_top [riser Xrange_n Xrange_p]
set select_top [riser Xnor_nb Xnor_pb 96.0]
set deselect_top [riser Xselect_n Xselect_p 96.0]
set high_top [riser Xhigh_n Xhigh_p]
set low_top [riser Xlow_n Xlow_p]
# NOR pull-downs in parallel
via via2 [dx $at(Xnor_na)] $nhigh
rect metal3 [expr {[dx $at(Xnor_na)]-0.15}] [expr {$nhigh-0.15}] [expr {[dx $at(Xnor_nb)]+0.15}] [expr {$nhigh+0.15}]
# NOR series PMOS
set y [expr {$bottom(Xnor_pa) + 2.05}]
via via2 [dx $at(Xnor_pa)] $y
via via2 [sx $at(Xnor_pb) 0.13] $y
rect metal3 [expr {[dx $at(Xnor_pa)]-0.15}] [expr {$y-0.15}] [expr {[sx $at(Xnor_pb) 0.13]+0.15}] [expr {$y+0.15}]
# Driver stacks
foreach {upper lower} {Xhigh_n Xhigh_wait Xlow_n Xlow_wait} {
  via via2 [sx $at($upper) 0.13] $nmid
  via via2 [dx $at($lower)] $nmid
  rect metal3 [expr {[sx $at($upper) 0.13]-0.15}] [expr {$nmid-0.15}] [expr {[dx $at($lower)]+0.15}] [expr {$nmid+0.15}]
}

# Input tracks between the rows
proc track {y x1 x2} { rect metal3 [expr {$x1-0.15}] [expr {$y-0.2}] [expr {$x2+0.15}] [expr {$y+0.2}] }
set g1 [gx $at(Xrange_n) 0.13]
set g2 [gx $at(Xnor_na) 0.13]
set g3 [gx $at(Xnor_nb) 0.13]
set g4 [gx $at(Xselect_n) 0.13]
set g5 [gx $at(Xhigh_n) 0.13]
set g7 [gx $at(Xlow_n) 0.13]
via via2 $g1 117.75
track 114.7 [dx $at(Xrange_n)] $g2
via via3 [dx $at(Xrange_n)] 114.7
via via2 $g2 114.7
track 115.5 $g3 139.85
via via2 $g3 115.5
track 116.3 [dx $at(Xnor_nb)] $g7
via via3 [dx $at(Xnor_nb)] 116.3
via via2 $g4 116.3
via via2 $g7 116.3
track 114.7 [dx $at(Xselect_n)] $g5
via via3 [dx $at(Xselect_n)] 114.7
via via2 $g5 114.7

# Line drives up to the gate line resistors
set y [expr {$bottom(Xhigh_p) + 2.7}]
via via2 [dx $at(Xhigh_p)] $y
track $y [dx $at(Xhigh_p)] 140.5
via via2 140.5 $y
rect metal2 140.3 [expr {$y-0.2}] 140.7 138.6
via via2 140.5 138.4
rect metal3 131.7 138.2 140.7 138.6
via via2 132.0 138.4
set y [expr {$low_top - 1.0}]
rect metal4 [expr {[dx $at(Xlow_n)]-0.15}] [expr {$y-0.15}] [expr {[dx $at(Xlow_n)]+0.15}] $low_top
via via3 [dx $at(Xlow_n)] $y
track $y [dx $at(Xlow_n)] 141.5
via via2 141.5 $y
rect metal2 141.3 [expr {$y-0.2}] 141.7 139.6
via via2 141.5 139.4
rect metal3 127.7 139.0 141.7 139.6

# Delays under the MIM field: rhigh from the driver input to the wait gate, and a
# MOS capacitor on the wait gate
place Xlow_delay [expr {[dx $at(Xnor_nb)] - 0.25}] 78.0 rhigh Xlow_delay w 0.5 l 16 bar 0 guard 0
place Xhigh_delay [expr {[dx $at(Xselect_n)] - 0.25}] 78.0 rhigh Xhigh_delay w 0.5 l 16 bar 0 guard 0
foreach {delay x} [list Xlow_delay [dx $at(Xnor_nb)] Xhigh_delay [dx $at(Xselect_n)]] {
  rect metal2 [expr {$x-0.18}] 94.4 [expr {$x+0.18}] 96.3
  stack [expr {$x-0.1}] 95.9 [expr {$x+0.1}] 96.1 {via2 via3}
  rect metal3 [expr {$x-0.15}] 95.75 [expr {$x+0.15}] 96.3
  rect metal2 [expr {$x-0.18}] 77.0 [expr {$x+0.18}] 78.3
}
# Wait gates: rhigh bottom along Metal3, then up on Metal2 through the MOS capacitor
foreach {x gate y} [list [dx $at(Xselect_n)] [gx $at(Xhigh_wait) 0.13] 76.4 [dx $at(Xnor_nb)] [gx $at(Xlow_wait) 0.13] 77.4] {
  via via2 $x $y
  rect metal3 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$gate+0.15}] [expr {$y+0.2}]
  via via2 $gate $y
  rect metal2 [expr {$gate-0.15}] [expr {$y-0.2}] [expr {$gate+0.15}] [expr {$ny+0.975}]
}
rect metal2 [expr {[dx $at(Xselect_n)]-0.18}] 76.2 [expr {[dx $at(Xselect_n)]+0.18}] 78.3
rect metal2 [expr {[dx $at(Xnor_nb)]-0.18}] 77.2 [expr {[dx $at(Xnor_nb)]+0.18}] 78.3
foreach {name gate y side} [list Xhigh_hold [gx $at(Xhigh_wait) 0.13] 80.0 left Xlow_hold [gx $at(Xlow_wait) 0.13] 88.5 right] {
  set x [expr {$gate - 1.225 - 2.435}]
  place $name $x $y sg13_lv_nmos $name w 5 l 5 nf 1 guard 1 topc 1 botc 1
  # Drain to the left side of the ring, source to the right, ring up to the vss rail
  set d [dx $x]
  set left [expr {$x + 0.22}]
  set right [ringx $x 5]
  set yj [expr {$y + 3.5}]
  tie $d $left $yj
  jog $x 5 $yj
  set strap [set $side]
  rect metal1 [expr {$strap-0.32}] [expr {$y+6.5}] [expr {$strap+0.32}] 110.3
}

# Attenuate pin down to its track
rect metal4 139.4 128.0 140.0 $top
via via3 139.7 128.4
rect metal3 139.4 128.0 140.0 128.8
via via2 139.7 128.4
rect metal2 139.5 115.3 139.9 128.8
via via2 139.7 115.5

# Vdd rail up to the top stripe
rect metal2 136.0 124.3 137.0 150.5
stack 136.1 124.55 136.9 124.95 {via1}
via via2 136.5 150.2
rect metal3 136.0 149.9 137.0 $top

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
pin attenuate metal4 139.4 [expr {$top-2}] 140.0 $top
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
