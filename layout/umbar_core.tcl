gds readonly true
gds rescale false
foreach leaf {umbar_input umbar_gain umbar_driver umbar_bias} { gds read build/gds/$leaf.gds }
load umbar_core -force
box 0 0 0 0

proc snap {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}
proc pin {name layer x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2; label $name c $layer; port make }
proc tag {name layer x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2; label $name c $layer }
proc middle {a b} { return [expr {($a + $b) / 2.0}] }
proc level {layer} { return [string index $layer end] }

# Metal from level low to level high with every via between
proc stack {x1 y1 x2 y2 low high} {
  for {set i $low} {$i <= $high} {incr i} { rect metal$i $x1 $y1 $x2 $y2 }
  for {set i $low} {$i < $high} {incr i} {
    set inset [expr {$i < 5 ? 0.3 : 0.4}]
    rect via$i [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
  }
}

proc place {cell name x y} {
  box 0 0 0 0
  getcell $cell
  identify $name
  select cell $name
  move to [snap $x]um [snap $y]um
  select clear
}
proc device {name x y args} {
  box 0 0 0 0
  magic::gencell sg13g2::[lindex $args 0] $name {*}[lrange $args 1 end]
  select cell $name
  move to [snap $x]um [snap $y]um
  select clear
}
proc bounds {name} {
  select cell $name
  set b [box values]
  select clear
  return $b
}
proc shift {name dx dy} {
  lassign [bounds $name] x1 y1
  select cell $name
  move to [snap [expr {$x1 + $dx}]]um [snap [expr {$y1 + $dy}]]um
  select clear
}

# Layer and rectangle of a leaf's port
proc locate {name} {
  findlabel $name
  set b [box values]
  return [linsert $b 0 [goto $name]]
}

# FLOORPLAN
# The stages sit in signal order with their RF pins at equal heights, so each
# RF net between them crosses only the gap.
set gap 4.0
place umbar_input input 0 0
lassign [bounds input] - - input_right
place umbar_gain gain [expr {$input_right + $gap}] 0
lassign [locate input/load] - - y1 - y2
lassign [locate gain/in] - - in1 - in2
shift input 0 [expr {[middle $in1 $in2] - [middle $y1 $y2]}]

lassign [bounds gain] - - gain_right
place umbar_driver driver [expr {$gain_right + $gap}] 0
lassign [locate gain/out] - - y1 - y2
lassign [locate driver/in] - - in1 - in2
shift driver 0 [expr {[middle $y1 $y2] - [middle $in1 $in2]}]

set floor 1e9
set top -1e9
foreach stage {input gain driver} {
  lassign [bounds $stage] x1 y1 x2 y2
  set floor [expr {min($floor, $y1)}]
  set top [expr {max($top, $y2)}]
}
lassign [bounds input] left
lassign [bounds driver] - - right

# Bias block under the input stage, by the vdd spine on the left
place umbar_bias bias 0 0
lassign [locate bias/bias_input] - - - - y2
shift bias $left [expr {$floor - 30 - $y2}]

# RF NETS BETWEEN STAGES
proc bridge {from to} {
  lassign [locate $from] low x1 y1 x2 y2
  lassign [locate $to] high u1 v1 u2 v2
  set y1 [expr {max($y1, $v1)}]
  set y2 [expr {min($y2, $v2)}]
  rect $low $x1 $y1 [expr {$u1 - 0.5}] $y2
  stack [expr {$x2 + 0.5}] $y1 [expr {$u1 - 0.5}] $y2 [level $low] [level $high]
  rect $high [expr {$x2 + 0.5}] $y1 $u2 $y2
  return [list $low $x1 $y1 [expr {$u1 - 0.5}] $y2]
}
set load [bridge input/load gain/in]
set gain_out [bridge gain/out driver/in]

# BIAS LINES
# TopMetal1 from the bias block's top edge along a track of its own in the
# channel, then up to a stack just under each stage.
proc feed {line port track} {
  lassign [locate bias/$line] - p1 p2 p3
  lassign [locate $port] layer x1 y1 x2 y2
  set xp [middle $p1 $p3]
  set xs [middle $x1 $x2]
  rect metal6 [expr {$xp - 1}] $p2 [expr {$xp + 1}] [expr {$track + 2}]
  rect metal6 [expr {min($xp, $xs) - 1}] $track [expr {max($xp, $xs) + 1}] [expr {$track + 2}]
  rect metal6 [expr {$xs - 1}] $track [expr {$xs + 1}] [expr {$y1 - 2.5}]
  rect $layer $x1 [expr {$y1 - 6.5}] $x2 $y2
  stack [expr {$xs - 1}] [expr {$y1 - 6.5}] [expr {$xs + 1}] [expr {$y1 - 2.5}] [level $layer] 6
  tag $line metal6 [expr {$xs - 1}] $track [expr {$xs + 1}] [expr {$track + 2}]
}
feed bias_input input/bias [expr {$floor - 20}]
feed bias_gain gain/bias [expr {$floor - 24}]
feed bias_driver driver/bias [expr {$floor - 28}]

# SUPPLY TIES
# Each supply pin gets a stub out of its leaf and a stack to TopMetal2 that
# starts 2.5 um past the edge, clear of the leaf's own top metals.
proc tie {port side {from 0} {to 0}} {
  lassign [locate $port] layer x1 y1 x2 y2
  switch $side {
    up    { rect $layer $from $y1 $to [expr {$y2 + 6.5}]; set s [list $from [expr {$y2 + 2.5}] $to [expr {$y2 + 6.5}]] }
    down  { rect $layer $from [expr {$y1 - 6.5}] $to $y2; set s [list $from [expr {$y1 - 6.5}] $to [expr {$y1 - 2.5}]] }
    left  { rect $layer [expr {$x1 - 12.5}] $y1 [expr {$x1 + 1}] $y2; set s [list [expr {$x1 - 12.5}] $y1 [expr {$x1 - 2.5}] $y2] }
    right { rect $layer [expr {$x2 - 1}] $y1 [expr {$x2 + 12.5}] $y2; set s [list [expr {$x2 + 2.5}] $y1 [expr {$x2 + 12.5}] $y2] }
  }
  stack {*}$s [level $layer] 7
  return $s
}
proc start {port offset} { lassign [locate $port] - x1; return [expr {$x1 + $offset}] }
proc end {port offset} { lassign [locate $port] - - - x2; return [expr {$x2 - $offset}] }

# VSS
# One TopMetal2 band under the stages joins the substrate ground of all four leaves.
set vss_low [expr {$floor - 14}]
set vss_high [expr {$floor - 2.5}]
lassign [tie input/vss down [start input/vss 2] [start input/vss 12]] x1 y1 x2
rect metal7 $x1 $vss_low $x2 $y1
set vss_left $x1
tie gain/vss down [start gain/vss 2] [start gain/vss 32]
tie gain/vss down [end gain/vss 32] [end gain/vss 2]
lassign [tie driver/vss down [end driver/vss 12] [end driver/vss 2]] x1 y1 x2
rect metal7 $x1 $vss_low $x2 $y1
set vss_right $x2
lassign [tie bias/vss right] strap_left y1 strap_right
rect metal7 $strap_left $y1 $strap_right $vss_high

# VDD
# A spine down the left side from the input stage's top to the bias block's
# rail, and a band over the stages from the input stage's right end. Vdd over
# the substrate is capacitance to vss that bypasses the input stage's damped
# decap, and 100 fF of it cost 0.14 dB of S11 at slow_cold, so the vdd runs
# are short and 3 um wide.
set rail 3.0
set vdd_low [expr {$top + 2.5}]
set vdd_high [expr {$vdd_low + $rail}]
set spine_left [expr {$left - 10}]
set spine_right [expr {$spine_left + $rail}]
lassign [tie bias/vdd left] - y1
lassign [tie input/vdd up [start input/vdd 2] [start input/vdd [expr {2 + $rail}]]] - - x2 y2
rect metal7 $spine_left $y1 $spine_right $y2
rect metal7 $spine_left [expr {$y2 - $rail}] $x2 $y2

set band_left [end input/vdd [expr {2 + $rail}]]
set band_right [expr {[start driver/vdd 2] + $rail}]
foreach {port x1} [list input/vdd $band_left gain/vdd [start gain/vdd 2] driver/vdd [start driver/vdd 2]] {
  lassign [tie $port up $x1 [expr {$x1 + $rail}]] x1 y1 x2
  rect metal7 $x1 $y1 $x2 $vdd_high
}
rect metal7 $band_left $vdd_low $band_right $vdd_high

# ATTENUATE
# One Metal4 track over the stages, above the vdd band's stacks, joins the pin of
# the input stage's switches and the gain stage's decode.
set attenuate_low [expr {$top + 7.5}]
set attenuate_high [expr {$attenuate_low + 0.6}]
foreach port {input/attenuate gain/attenuate} {
  lassign [locate $port] layer x1 y1 x2 y2
  rect metal4 $x1 $y1 $x2 $attenuate_high
}
lassign [locate input/attenuate] - x1
lassign [locate gain/attenuate] - - - x2
rect metal4 $x1 $attenuate_low $x2 $attenuate_high
pin attenuate metal4 $x1 $attenuate_low $x2 $attenuate_high

# FILL DECAP
# Beside the bias block, right of its vss strap and under the bias feed tracks.
# The Metal5 bottom plates are one vss sheet. The rppd hangs from the bias
# block's vdd rail, extended on Metal4 under the vss strap.
set pitch 33.2
set unit 31.2
set fill_left [expr {$strap_right + 2.5}]
set fill_top [expr {$floor - 41}]
set columns 8
set rows 7
set fill_right [expr {$fill_left + ($columns - 1)*$pitch + $unit}]
set fill_bottom [expr {$fill_top - ($rows - 1)*$pitch - $unit}]
set n 0
for {set r 0} {$r < $rows} {incr r} {
  for {set k 0} {$k < $columns} {incr k} {
    incr n
    set x [expr {$fill_left + $k*$pitch}]
    set y [expr {$fill_top - $unit - $r*$pitch}]
    device Xfill_$n $x $y cap_cmim w 30 l 30
    if {$k > 0} { rect metal6 [expr {$x - 3}] [expr {$y + 8}] [expr {$x + 2}] [expr {$y + 23}] }
    if {$r > 0} { rect metal6 [expr {$x + 8}] [expr {$y + 30}] [expr {$x + 23}] [expr {$y + 35}] }
  }
}
rect metal5 $strap_left $fill_bottom $fill_right $fill_top
for {set y [expr {$fill_bottom + 4}]} {$y < $fill_top - 20} {set y [expr {$y + $pitch}]} {
  stack $strap_left $y [expr {$strap_left + 10}] [expr {$y + 10}] 5 7
}

set rx [expr {$fill_left + 2}]
set ry [expr {$fill_top + 4}]
device Xfill_r $rx $ry rppd w 42 l 2.16 bar 0 guard 0
lassign [locate bias/vdd] - - rail_low rail_right rail_high
rect metal4 [expr {$rail_right - 1}] $rail_low [expr {$rx + 43}] $rail_high
rect metal2 [expr {$rx + 0.07}] [expr {$ry + 2.7}] [expr {$rx + 41.93}] $rail_high
stack [expr {$rx + 0.5}] [expr {$rail_low - 0.2}] [expr {$rx + 41.5}] $rail_high 2 4
rect metal2 [expr {$rx + 0.07}] [expr {$fill_top + 0.8}] [expr {$rx + 41.93}] [expr {$ry + 0.3}]
stack [expr {$rx + 0.5}] [expr {$fill_top + 0.8}] [expr {$rx + 41.5}] [expr {$ry - 0.3}] 2 6
rect metal6 [expr {$rx + 0.5}] [expr {$fill_top - 2}] [expr {$rx + 41.5}] [expr {$ry - 0.3}]

# PORTS
foreach {name port} {gate input/gate source input/source drain input/drain} {
  pin $name {*}[locate $port]
}
pin load {*}$load
foreach {name port} {pad input/pad peak_input input/peak rf_out driver/out range gain/range} {
  pin $name {*}[locate $port]
}
pin gain_out {*}$gain_out
pin vdd metal7 $band_left $vdd_low $band_right $vdd_high
pin vss metal7 $vss_left $vss_low $vss_right $vss_high
pin vss_gain {*}[locate gain/vss_gain]
pin vss_driver {*}[locate driver/vss_driver]

select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
puts [drc listall why]
gds write build/gds/umbar_core.gds
quit -noprompt
