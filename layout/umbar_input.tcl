load umbar_input -force

source layout/stage.tcl

set width 123.0
set height 141.5

# SUPPLY STRIPES AND SHEETS
# The attenuator band sits between the stage's own vdd stripe at 117.5 and the
# cell's top stripe, joined at the right edge.
rect metal5 0 0 $width 4
rect metal5 33.5 0 118 61
rect metal5 30 82.5 $width 117.5
rect metal5 0 113.5 $width 117.5
rect metal5 118.5 117.5 $width $height
pin vss metal5 0 0 $width 4
pin vdd metal5 0 [expr {$height-4}] $width $height

# DC BLOCK
mim xcblock_1 28.3 1 5
mim xcblock_2 28.3 1 35
rect metal5 1 5 30.5 64.5
rect metal6 0 18 3 52
pin gate metal6 0 33 2 37

# GATE FEED
res rhigh xrfeed 0.5 5 31.25 8
rect metal2 31.32 13.5 31.68 14.6
stack 30.9 14.5 31.9 15.5 2 5
rect metal5 29 14.4 32.0 15.6
rect metal2 31.32 7.6 31.68 8.3
rect metal2 30.9 5.5 32.1 7.9
rect via2 31.1 5.7 31.9 6.5
rect metal3 30.8 0 32.8 7
pin bias metal3 30.8 0 32.8 2

# INPUT DEVICE
set cy1 69.6
lassign [row xm1 16 3 22 $cy1 1 1] m1_left m1_right
rect metal3 0 [expr {$cy1-1.8}] [expr {$m1_left}] [expr {$cy1-0.15}]
pin source metal3 0 67.6 2 69.6
rect metal2 [expr {$m1_left-1.3}] [expr {$cy1-2.32}] [expr {$m1_left-0.7}] [expr {$cy1+2.32}]
rect metal2 [expr {$m1_left-1.3}] [expr {$cy1-2.32}] $m1_left [expr {$cy1-2.12}]
rect metal2 [expr {$m1_left-1.3}] [expr {$cy1+2.12}] $m1_left [expr {$cy1+2.32}]
rect metal2 [expr {$m1_left-2.7}] 65.0 [expr {$m1_left-0.7}] [expr {$cy1-2.3}]
stack [expr {$m1_left-2.5}] 65.2 [expr {$m1_left-1.0}] 66.4 2 5
rect metal5 [expr {$m1_left-2.56}] 64.0 [expr {$m1_left-0.94}] 66.46

# GUARD RINGS TO VSS
foreach x {36 48 60} {
  rect metal1 [expr {$x-0.75}] 65.3 [expr {$x+0.75}] [expr {$cy1-2.51}]
  stack [expr {$x-0.6}] 65.4 [expr {$x+0.6}] 66.5 1 5
  rect metal5 [expr {$x-0.66}] 60.5 [expr {$x+0.66}] 66.56
}

# CASCODE
set cy2 [expr {$cy1 + 6.14}]
lassign [row xm2 8 4 32.5 $cy2 1 0] m2_left m2_right
rect metal3 [expr {$m2_left-0.15}] [expr {$cy1+0.15}] [expr {$m2_right+0.15}] [expr {$cy2-0.15}]
rect metal3 0 [expr {$cy2+0.15}] $m2_left [expr {$cy2+1.8}]
pin drain metal3 0 75.7 2 77.7
foreach x {40 50} {
  rect metal1 $x [expr {$cy1+2.51}] [expr {$x+1}] [expr {$cy2-2.51}]
}

# CASCODE GATE
rect metal2 44.6 [expr {$cy2+2.12}] 45.4 79.7
stack 44.4 79.6 45.6 80.8 2 6
rect metal6 43.5 79.0 46.5 99.1
res rppd xrgate_m2 1 4 63 76.5
lassign [at xrgate_m2/R1] x y
rect metal2 [expr {$x-0.43}] $y [expr {$x+0.43}] 82.0
stack [expr {$x-0.6}] 81.3 [expr {$x+0.6}] 82.3 2 5
rect metal5 [expr {$x-0.66}] 81.3 [expr {$x+0.66}] 83.0
lassign [at xrgate_m2/R2] x y
rect metal2 60.5 [expr {$y-0.225}] [expr {$x+0.43}] [expr {$y+0.145}]
rect metal2 60.5 [expr {$y-0.225}] 61.0 [expr {$cy2+2.32}]
rect metal2 $m2_right [expr {$cy2+2.12}] 61.0 [expr {$cy2+2.32}]
foreach {name x} {xcgate_m2_1 30 xcgate_m2_2 61 xcgate_m2_3 92} { mim $name 29 $x 83 }
rect metal6 45.1 97.1 107.1 99.1

# LOAD
res rppd xr1 20 3.7 80 64
rect metal2 80.07 62.6 99.93 64.1
rect via2 80.3 62.8 99.7 63.6
rect metal3 80 62.5 $width 63.9
pin load metal3 [expr {$width-2}] 62 $width 64
rect metal2 80.07 68.5 99.93 70.0
rect via2 80.3 68.9 99.7 69.7
rect metal3 80 68.7 $width 70.2
pin peak metal3 [expr {$width-2}] 68.5 $width 70.5

# SUPPLY DECAP
foreach {name x y} {xcdecap_1 34 33 xcdecap_2 62 33 xcdecap_3 90 33 xcdecap_4 34 5 xcdecap_5 62 5 xcdecap_6 90 5} {
  mim $name 26 $x $y
}
rect metal6 47.6 45.6 103.6 47.6
rect metal6 47.6 17.6 121 19.6
rect metal6 119 17.6 121 78.3
res rppd xrdamp_1 10 1 98 73.5
res rppd xrdamp_2 10 1 98 78.5
foreach name {xrdamp_1 xrdamp_2} {
  lassign [at $name/R2] x y
  rect metal2 98.07 [expr {$y-2.15}] 100.0 [expr {$y-0.05}]
  stack 98.3 [expr {$y-1.95}] 99.8 [expr {$y-0.75}] 2 6
  lassign [at $name/R1] x y
  rect metal2 106.1 [expr {$y-0.1}] 107.93 [expr {$y+1.8}]
  stack 106.2 [expr {$y+0.4}] 107.8 [expr {$y+1.6}] 2 5
}
rect metal6 97.7 45.6 100.3 73.0
rect metal6 97.7 76.3 121 78.3
rect metal5 106.0 75.5 108.0 82.6

# ATTENUATOR
# Pad and gate shunts, each an rppd over its switch, with the switch sources on a
# Metal3 bus that reaches vss through a strap from M2's guard ring.
set sy 121.5
mos xatt_pad 6 9 $sy
mos xatt_gate 8 27 $sy
foreach {name nf cx} {xatt_pad 6 9 xatt_gate 8 27} {
  set left [expr {$cx - $nf*0.255}]
  for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$left + $k*0.51}]
    if {$k % 2 == 0} {
      rect via2 [expr {$x-0.1}] [expr {$sy+0.3}] [expr {$x+0.1}] [expr {$sy+1.7}]
    } else {
      rect via2 [expr {$x-0.1}] [expr {$sy-1.7}] [expr {$x+0.1}] [expr {$sy-0.3}]
    }
  }
  rect metal3 [expr {$left-0.15}] [expr {$sy+0.15}] [expr {$left+$nf*0.51+0.15}] [expr {$sy+1.8}]
  rect metal2 [expr {$left}] [expr {$sy+2.12}] [expr {$left+$nf*0.51}] [expr {$sy+2.9}]
}
# Source bus to vss
rect metal3 6.0 [expr {$sy-1.8}] 50.5 [expr {$sy-0.15}]
rect metal1 34.85 [expr {75.74+2.51}] 35.65 79.5
rect metal1 34.0 79.5 36.5 [expr {$sy-0.2}]
rect metal2 34.0 [expr {$sy-1.8}] 36.5 [expr {$sy-0.15}]
rect via1 34.3 [expr {$sy-1.6}] 36.2 [expr {$sy-0.35}]
rect via2 34.3 [expr {$sy-1.6}] 36.2 [expr {$sy-0.35}]
# Shunt resistors, the pad's at left and the gate's beside it
res rppd xatt_pad_r 10 0.9 4 127
res rppd xatt_gate_r 14 0.9 20 127
foreach {x1 x2 riser1 riser2} {4 14 6.5 11.5 20 34 24.0 30.0} {
  rect metal2 [expr {$x1+0.07}] 125.6 [expr {$x2-0.07}] 127.1
  rect metal3 $riser1 [expr {$sy+0.15}] $riser2 127.1
  rect via2 [expr {$riser1+0.2}] 125.8 [expr {$riser2-0.2}] 126.9
  rect metal2 [expr {$x1+0.07}] 128.7 [expr {$x2-0.07}] 130.2
}
# Pad pin
rect metal3 0 128.9 13.9 130.0
rect via2 4.5 129.1 13.5 129.8
pin pad metal3 0 128.9 2 130.0
# Gate net from the DC block's top plate
rect metal6 0 52 3 134.2
rect metal6 0 131.6 27 134.2
rect metal2 24 128.7 26 133.5
stack 24.3 132.0 25.7 133.2 2 6

# ATTENUATE LINE
# 1.1 kohm and 0.39 pF to vss, joined to the top gate bar of both switches
rect metal2 7.4 [expr {$sy+2.5}] 45.4 [expr {$sy+2.9}]
res rppd xatt_r 1 4 40 128
rect metal2 40.07 [expr {$sy+2.5}] 40.93 128.1
mim xatt_c 16 50 118.5
rect metal5 46.5 119.3 50.6 121.9
stack 47.0 [expr {$sy-1.6}] 49.6 [expr {$sy-0.35}] 3 5
stack 44.0 [expr {$sy+2.5}] 45.4 [expr {$sy+3.9}] 2 6
rect metal6 43.55 [expr {$sy+2.05}] 52.0 [expr {$sy+4.35}]
rect metal2 40.07 132.8 40.93 136.5
stack 40.0 135.2 41.0 136.2 2 4
rect metal4 39.94 135.14 41.06 $height
pin attenuate metal4 39.94 [expr {$height-2}] 41.06 $height

select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
puts [drc listall why]
gds write build/gds/umbar_input.gds
quit -noprompt
