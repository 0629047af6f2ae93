load umbar_bias -force

proc snap {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}
proc at {label} {
  findlabel $label
  return [lrange [box values] 0 1]
}
proc pin {name layer x1 y1 x2 y2} {
  box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
  label $name c $layer
  port make
}
proc place {name device x y args} {
  box 0 0 0 0
  magic::gencell sg13g2::$device $name {*}$args
  select cell $name
  move to [snap $x]um [snap $y]um
  return [box values]
}

# UNIT TYPES
# Each entry: device, parameters, nets of the strips from left to right, gate net.
# Long devices take 90 % via coverage, because full strips come within 0.21 of
# the gate bars on metal2. The start-up devices and the gain trim are too small
# for any metal2 of the generator and get their vias from the ties. The replicas
# and their cascodes are drawn as the RF cells are, with gate contacts at both
# ends and the metal1 gate ring.
set ring {guard 1 topc 1 botc 1 conn_gates 1}
set rf "$ring gate_ring 1"
set long "$ring viasrc 90 viadrn 90"
set bare "$ring viasrc 0 viadrn 0 viagate 0"
set units [dict create \
  W  [list sg13_lv_nmos "w 14 l 2.1 nf 4 $long" {rb_top pgate rb_top pgate rb_top} ngate] \
  D  [list sg13_lv_nmos "w 14 l 2.1 nf 1 $long" {vss ngate} ngate] \
  X  [list sg13_lv_nmos "w 14 l 2.1 nf 1 $long" {vss vss} vss] \
  Ss [list sg13_lv_nmos "w 1 l 2.1 nf 1 $bare" {vss start} ngate] \
  Si [list sg13_lv_nmos "w 1 l 0.5 nf 1 $bare" {vss pgate} start] \
  Ba [list sg13_lv_pmos "w 12 l 1 nf 4 $long" {vdd pgate vdd ngate vdd} pgate] \
  Bb [list sg13_lv_pmos "w 12 l 1 nf 4 $long" {vdd ngate vdd pgate vdd} pgate] \
  I  [list sg13_lv_pmos "w 12 l 1 nf 2 $long" {vdd input_line vdd} pgate] \
  G  [list sg13_lv_pmos "w 12 l 1 nf 2 $long" {vdd gain_line vdd} pgate] \
  V  [list sg13_lv_pmos "w 12 l 1 nf 2 $long" {vdd driver_line vdd} pgate] \
  Y  [list sg13_lv_pmos "w 12 l 1 nf 1 $long" {vdd vdd} vdd] \
  Ti [list sg13_lv_pmos "w 10.4 l 1 nf 1 $long" {vdd input_line} pgate] \
  Tg [list sg13_lv_pmos "w 1.3 l 1 nf 1 $bare" {vdd gain_line} pgate] \
  Td [list sg13_lv_pmos "w 3.4 l 1 nf 1 $long" {vdd driver_line} pgate] \
  Pu [list sg13_lv_pmos "w 0.5 l 20 nf 1 $bare" {vdd start} vss] \
  Ri [list sg13_lv_nmos "w 4 l 0.13 nf 3 $rf" {input_source input_middle input_source input_middle} input_line] \
  Ci [list sg13_lv_nmos "w 4 l 0.13 nf 2 $rf" {input_middle input_line input_middle} cascode_gate] \
  Rg [list sg13_lv_nmos "w 4 l 0.13 nf 4 $rf" {vss gain_middle vss gain_middle vss} gain_line] \
  Cg [list sg13_lv_nmos "w 4 l 0.13 nf 4 $rf" {gain_middle gain_line gain_middle gain_line gain_middle} cascode_gate] \
  Rd [list sg13_lv_nmos "w 4 l 0.13 nf 4 $rf" {vss driver_line vss driver_line vss} driver_line] \
  Xr [list sg13_lv_nmos "w 4 l 0.13 nf 2 $rf" {vss vss vss} vss] \
]

# ROWS OF UNITS
# Units abut on their bounding boxes, so the n-wells of neighbouring PMOS units merge.
# Every terminal is recorded as {row net x y kind}, and its bus band is above the row.
set terms {}
set rows {}
proc row {name x y rail pattern} {
  global units terms rows
  set top $y
  set n 0
  set x0 $x
  set bridges {}
  foreach type $pattern {
    incr n
    lassign [dict get $units $type] device params strips gate
    set inst ${name}_$n
    lassign [place $inst $device $x $y {*}$params] bx1 by1 bx2 by2
    if {[llength $strips] == 2} {
      set first [lindex [at $inst/D] 0]
      set second [lindex [at $inst/S] 0]
      if {$second < $first} { lassign [list $second $first] first second }
      set pitch [expr {$second - $first}]
      set ys [lindex [at $inst/D] 1]
    } else {
      lassign [at $inst/D0] first ys
      set pitch [expr {[lindex [at $inst/S1] 0] - $first}]
    }
    set kind [expr {[dict exists $params viagate] ? "bare" : ""}]
    set i 0
    foreach net $strips {
      lappend terms [list $name $net [expr {$first + $i * $pitch}] $ys ${kind}strip]
      incr i
    }
    lassign [at $inst/G] xg yg
    lappend terms [list $name $gate $xg $yg ${kind}gate]
    lappend bridges [lindex [at $inst/B] 0]
    if {$by2 > $top} { set top $by2 }
    set x $bx2
  }
  # The rail stays 0.33 below the rings and reaches each through a 0.2 bridge,
  # because a wide rail closer than 0.22 to a ring fails M1.e.
  if {$rail ne ""} {
    rect metal1 $x0 [expr {$y - 0.9}] $x [expr {$y + 0.05}]
    rect metal2 $x0 [expr {$y - 0.9}] $x [expr {$y - 0.2}]
    rect via1 [expr {$x0 + 0.3}] [expr {$y - 0.8}] [expr {$x - 0.3}] [expr {$y - 0.3}]
    rect via2 [expr {$x0 + 0.3}] [expr {$y - 0.7}] [expr {$x - 0.3}] [expr {$y - 0.4}]
    foreach xb $bridges { rect metal1 [expr {$xb - 0.1}] $y [expr {$xb + 0.1}] [expr {$y + 0.5}] }
    lappend terms [list $name $rail $x0 [expr {$y - 0.55}] rail]
  }
  lappend rows [list $name $x0 $x $top]
  return $top
}

# RESISTOR CHAINS
# Long resistors are straight segments joined on metal2 at alternate ends.
proc chain {name device params count from to x y} {
  global terms
  set bottom {}
  set top {}
  for {set i 0} {$i < $count} {incr i} {
    lassign [place ${name}_$i $device $x $y {*}$params] bx1 by1 bx2 by2
    lappend bottom [at ${name}_$i/R2]
    lappend top [at ${name}_$i/R1]
    set x [expr {$bx2 + 0.9}]
  }
  for {set i 1} {$i < $count} {incr i} {
    set ends [expr {$i % 2 ? $top : $bottom}]
    lassign [lindex $ends [expr {$i - 1}]] xa ya
    lassign [lindex $ends $i] xb yb
    rect metal2 $xa [expr {$ya - 0.15}] $xb [expr {$ya + 0.15}]
  }
  # A bottom end leaves beside its segment, clear of the top end's stub.
  set jog [expr {[dict get $params w] / 2.0 + 0.45}]
  lassign [lindex $bottom 0] xa ya
  rect metal2 $xa [expr {$ya - 0.15}] [expr {$xa + $jog + 0.15}] [expr {$ya + 0.15}]
  lappend terms [list res $from [expr {$xa + $jog}] $ya strip]
  lassign [lindex [expr {$count % 2 ? $top : $bottom}] end] xb yb
  if {$count % 2 == 0} {
    rect metal2 $xb [expr {$yb - 0.15}] [expr {$xb + $jog + 0.15}] [expr {$yb + 0.15}]
    set xb [expr {$xb + $jog}]
  } else {
    rect metal2 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
  }
  lappend terms [list res $to $xb $yb strip]
  return [expr {$x + 0.6}]
}

# MIM CAPACITORS
# Each plate leaves upwards through a tab outside the MIM, the bottom plate on
# metal5 and the top plate on TopMetal1 down to a metal5 island.
proc mim {row name top bottom x y side} {
  global terms
  lassign [place $name cap_cmim $x $y w $side l $side] bx1 by1 bx2 by2
  set xb [expr {$bx1 + 1.5}]
  rect metal5 [expr {$xb - 1}] [expr {$by2 - 1}] [expr {$xb + 1}] [expr {$by2 + 2.5}]
  rect via4 [expr {$xb - 0.4}] [expr {$by2 + 1.3}] [expr {$xb + 0.4}] [expr {$by2 + 2.1}]
  lappend terms [list $row $bottom $xb [expr {$by2 + 1.7}] plate]
  set xt [expr {$bx2 - 3}]
  rect metal6 [expr {$xt - 1.6}] [expr {$by2 - 3}] [expr {$xt + 1.6}] [expr {$by2 + 5}]
  rect metal5 [expr {$xt - 1.2}] [expr {$by2 + 1.5}] [expr {$xt + 1.2}] [expr {$by2 + 4.5}]
  rect via5 [expr {$xt - 0.9}] [expr {$by2 + 1.8}] [expr {$xt + 0.9}] [expr {$by2 + 4.2}]
  rect via4 [expr {$xt - 0.4}] [expr {$by2 + 2.6}] [expr {$xt + 0.4}] [expr {$by2 + 3.4}]
  lappend terms [list $row $top $xt [expr {$by2 + 3}] plate]
  return [list $bx2 [expr {$by2 + 5}] $xt]
}

# BUS BANDS AND TIES
# Strips and plates reach their bus on metal4, gates on metal2; buses are metal3.
set pitch 0.9
proc band {name y0} {
  global terms bus pitch
  set nets {}
  foreach t $terms {
    lassign $t row net
    if {$row eq $name && [lindex $t 4] ne "rail" && [lsearch $nets $net] < 0} { lappend nets $net }
  }
  set y [expr {$y0 + 1.0}]
  foreach net $nets {
    dict set bus $name $net $y
    set y [expr {$y + $pitch}]
  }
  return [expr {$y + 0.8}]
}

proc ties {} {
  global terms bus segments
  foreach t $terms {
    lassign $t row net x y kind
    if {$kind eq "rail"} {
      lappend segments [list $net $y $x [lindex [lsearch -index 0 -inline $::rows $row] 2]]
      continue
    }
    set yb [dict get $bus $row $net]
    switch $kind {
      barestrip {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
      }
      baregate {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
      }
    }
    switch [string map {bare ""} $kind] {
      strip {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
        rect via3 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
      }
      plate {
        rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$yb + 0.15}]
        rect via3 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
      }
      gate {
        set from [expr {$kind eq "baregate" ? $y - 0.15 : $y}]
        rect metal2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$yb + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
      }
    }
    set key [list $net $yb]
    if {[dict exists $::spans $key]} {
      lassign [dict get $::spans $key] a b
      dict set ::spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
      dict set ::spans $key [list $x $x]
    }
  }
  dict for {key span} $::spans { lappend segments [list {*}$key {*}$span] }
}

# TRUNKS
# A net on more than one bus gets a metal4 trunk at the left; its buses run to it.
proc trunks {x0 ybottom ytop} {
  global segments
  set nets {}
  foreach s $segments { lappend nets [lindex $s 0] }
  set x $x0
  foreach net [lsort -unique $nets] {
    set mine [lsearch -all -inline -index 0 $segments $net]
    if {[llength $mine] < 2 && $net ni {vdd vss}} {
      lassign [lindex $mine 0] n y a b
      rect metal3 [expr {$a - 0.25}] [expr {$y - 0.25}] [expr {$b + 0.25}] [expr {$y + 0.25}]
      continue
    }
    set low 1e9
    set high -1e9
    foreach s $mine {
      lassign $s n y a b
      rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$b + 0.25}] [expr {$y + 0.25}]
      rect via3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
      set low [expr {min($low, $y)}]
      set high [expr {max($high, $y)}]
    }
    if {$net eq "vss"} { set low $ybottom }
    if {$net eq "vdd"} { set high $ytop }
    rect metal4 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    set x [expr {$x + 1.2}]
  }
}

# FLOORPLAN
set bus [dict create]
set spans [dict create]
set segments {}
set x0 24
set y 4.5

set top [chain rb rppd {w 4 l 9.45 bar 0 guard 0} 1 rb_top rb_middle $x0 $y]
set top [chain rbs rsil {w 2 l 29.025 bar 0 guard 0} 4 rb_middle rb_bottom $top $y]
set top [chain rbh rhigh {w 10 l 0.58 bar 0 guard 0} 1 rb_bottom vss $top $y]
set top [chain clamp rhigh {w 0.5 l 15 bar 0 guard 0} 2 ngate vss $top $y]
set top [chain pclamp rhigh {w 0.5 l 25 bar 0 guard 0} 4 vdd pgate $top $y]
set top [chain casr rppd {w 0.5 l 10 bar 0 guard 0} 1 vdd cascode_gate $top $y]
set top [chain fin rppd {w 1 l 1.3 bar 0 guard 0} 1 input_line bias_input $top $y]
set top [chain fga rppd {w 1 l 6.76 bar 0 guard 0} 1 gain_line bias_gain $top $y]
set top [chain fdr rppd {w 1 l 8.15 bar 0 guard 0} 1 driver_line bias_driver $top $y]
set top [chain coil rsil {w 2 l 3.57 bar 0 guard 0} 1 input_source vss $top $y]
foreach line {input gain driver} {
  set top [chain bl$line rhigh {w 0.5 l 25 bar 0 guard 0} 16 ${line}_line vss $top $y]
}
lappend rows [list res $x0 $top [expr {$y + 30}]]
set y [band res [expr {$y + 30}]]

# Ba and Bb hold the PMOS pair as a cross-coupled quad, with the diode fingers at
# top left and bottom right. The mirror units spread to both sides of it in both rows.
foreach {name rail pattern} {
  core vss {Si X W D W W D W X Ss}
  pb vdd {Y Td V G I V G V G Bb G V G V I V G V I Pu Y}
  pa vdd {Y Ti V G I V G V G Ba G V G V I G V Tg Y}
} {
  set y [expr {$y + 1.0}]
  set top [row $name $x0 $y $rail $pattern]
  set y [band $name $top]
}

set y [expr {$y + 1.0}]
set x $x0
set ytab 0
foreach {name top bottom side} {
  decap_input1 bias_input vss 28.3 decap_gain1 bias_gain vss 28.3
  decap_driver1 bias_driver vss 28.3 cascode_cap cascode_gate vss 26
} {
  lassign [mim mima $name $top $bottom $x $y $side] x tab
  set ytab [expr {max($ytab, $tab)}]
  set x [expr {$x + 2}]
}
lappend rows [list mima $x0 $x $ytab]
set y [band mima $ytab]

set y [expr {$y + 1.0}]
set x $x0
set ytab 0
set ports {}
foreach {name top bottom side} {
  decap_input2 bias_input vss 28.3 decap_gain2 bias_gain vss 28.3
  decap_driver2 bias_driver vss 28.3 ngate_cap ngate vss 15 pgate_cap pgate vdd 15
} {
  lassign [mim mimb $name $top $bottom $x $y $side] x tab xtab
  set ytab [expr {max($ytab, $tab)}]
  if {[string match bias_* $top]} { lappend ports $top $xtab $tab }
  set x [expr {$x + 2}]
}
lappend rows [list mimb $x0 $x $ytab]
set y [band mimb $ytab]

# The replica array is the top row at the right, nearest the stages, with a dummy
# at each end.
set y [expr {$y + 1.0}]
set top [row rep [expr {$x0 + 96}] $y vss {Xr Cg Rg Ri Rd Ci Xr}]
set y [band rep $top]

# WIRING
ties
set width 0
foreach r $rows { set width [expr {max($width, [lindex $r 2])}] }
set width [expr {ceil($width + 1)}]
set height [expr {ceil($y + 1.5)}]
trunks 1.5 1.5 [expr {$height - 1.5}]

# PORTS
pin vss metal4 0 0 $width 3
pin vdd metal4 0 [expr {$height - 3}] $width $height
foreach {name x ytab} $ports {
  rect metal6 [expr {$x - 1.2}] [expr {$ytab - 2}] [expr {$x + 1.2}] $height
  pin $name metal6 [expr {$x - 1.2}] [expr {$height - 2.4}] [expr {$x + 1.2}] $height
}

select top cell
puts "SIZE $width x $height"
drc check
drc catchup
puts "DRC count: [drc list count total]"
puts [drc listall why]
gds write build/gds/umbar_bias.gds
quit -noprompt
