load umbar_driver -force

source layout/stage.tcl

set width 157.5
set height 135.0

# SUPPLY AND GROUND STRIPES
rect metal5 0 0 $width 4
rect metal5 0 5 $width 9
rect metal5 58.5 5 91.2 67
rect metal5 0 66.5 127 130.25
rect metal5 136.5 81.4 $width $height
pin vss metal5 0 0 $width 4
pin vss_driver metal5 0 5 $width 9
pin vdd metal5 0 [expr {$height-4}] $width $height

# INPUT COUPLING
foreach {name x y} {xcouple_1 1 12 xcouple_2 25 12} { mim $name 22 $x $y }
rect metal5 1 12 48.2 35.2
rect metal6 0 18 3 38
rect metal6 0 22.6 36.6 24.6
pin in metal6 0 34 2 38

# OUTPUT DEVICE
set cy 17.0
lassign [row xm6 6 4 62 $cy 1 1] m6_left m6_right
rect metal4 [expr {$m6_left-0.15}] [expr {$cy-1.75}] [expr {$m6_right+0.15}] [expr {$cy-0.2}]
rect via3 $m6_left [expr {$cy-1.6}] $m6_right [expr {$cy-0.35}]
rect via4 $m6_left [expr {$cy-1.6}] $m6_right [expr {$cy-0.35}]
rect metal2 [expr {$m6_left-1.3}] [expr {$cy-2.32}] [expr {$m6_left-0.7}] [expr {$cy+2.32}]
rect metal2 [expr {$m6_left-1.3}] [expr {$cy-2.32}] $m6_left [expr {$cy-2.12}]
rect metal2 [expr {$m6_left-1.3}] [expr {$cy+2.12}] $m6_left [expr {$cy+2.32}]
rect metal2 54.8 [expr {$cy-0.6}] [expr {$m6_left-0.7}] [expr {$cy+0.6}]
stack 55.0 [expr {$cy-0.5}] 56.5 [expr {$cy+0.5}] 2 5
rect metal5 48 [expr {$cy-0.56}] 56.56 [expr {$cy+0.56}]
foreach x {67 75} {
  rect metal1 [expr {$x-0.75}] 12.5 [expr {$x+0.75}] [expr {$cy-2.51}]
  stack [expr {$x-0.6}] 12.6 [expr {$x+0.6}] 13.8 1 4
  rect metal4 [expr {$x-0.66}] 1.0 [expr {$x+0.66}] 13.86
  rect via4 [expr {$x-0.6}] 1.2 [expr {$x+0.6}] 2.8
}

# OUTPUT COUPLING
rect metal3 $m6_right [expr {$cy+0.15}] 94.5 [expr {$cy+1.8}]
stack 92 [expr {$cy+0.3}] 94 [expr {$cy+1.7}] 3 6
rect metal6 91.55 [expr {$cy-0.15}] 110 [expr {$cy+2.15}]
foreach {name x y} {xoutput_1 103 11 xoutput_2 130 11 xoutput_3 103 38 xoutput_4 130 38} { mim $name 25 $x $y }
rect metal5 103 11 156.2 64.2
rect metal6 116.1 23.1 143.1 25.1
rect metal6 116.1 50.1 143.1 52.1
rect metal6 115.1 24.1 117.1 51.1
pin out metal5 [expr {$width-2}] 35 $width 39

# GATE FEED
mim xfeed_cap 30 60 22
res rppd xfeed 1 0.72 96 30
res rppd xgate_feed 1 3.6 98 30
rect metal2 96.07 28 96.93 30.2
rect via2 96.1 28.2 96.9 29.0
rect metal3 95.9 0 97.5 29.2
pin bias metal3 95.5 0 97.5 2
rect metal2 98.07 [expr {$cy+2.12}] 98.93 30.2
rect metal2 $m6_right [expr {$cy+2.12}] 98.93 [expr {$cy+2.32}]
rect metal2 96.07 31.3 96.93 36.5
rect metal2 98.07 34.2 98.93 36.5
rect metal2 96.07 34.6 98.93 36.5
stack 96.5 35.0 98.5 36.2 2 6
rect metal6 88 34.55 98.95 36.65

# LOAD RESISTOR AND ITS SUPPLY
foreach {name x} {xrd_cap1 1 xrd_cap2 32.5 xrd_cap3 64 xrd_cap4 95.5} { mim $name 30 $x 67.5 }
rect metal6 16.6 82.1 133 84.1
res rppd xrd 13.2 3.58 130 69
rect metal2 130.07 73.2 132 75.5
stack 130.3 74 131.8 75.3 2 6
rect metal2 137 66.6 139.93 69.2
stack 137.2 66.8 139.7 68.2 2 6
rect metal6 136.75 62 140.15 68.65
rect metal6 129.85 73.55 132.25 84.1
res rppd xrd_feed 12 2.16 130 78
rect metal2 130.07 76.5 132 78.2
stack 130.3 76.7 131.8 77.9 2 6
rect metal2 137 80.8 139.93 83
stack 137.2 81.5 139.7 82.8 2 5

# DECOUPLING
foreach {name x} {xdampc_1 1 xdampc_2 32 xdampc_3 63 xdampc_4 94} { mim $name 29 $x 100 }
rect metal6 16.1 114.1 109.1 116.1
res rppd xdampr 20 3.2 133 105
rect metal2 133.07 103 135 105.2
stack 133.3 103.2 134.8 104.5 2 6
rect metal6 120 102.75 135.25 104.95
rect metal2 150 108.8 152.93 110.7
stack 150.2 109.4 152.7 110.6 2 5

select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
puts [drc listall why]
gds write build/gds/umbar_driver.gds
quit -noprompt
