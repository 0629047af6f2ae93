proc um {value} { return [format %.3fum $value] }
proc rect {layer x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
proc at {label} { findlabel $label; return [lrange [box values] 0 1] }
proc pin {name layer x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2; label $name c $layer; port make }

proc place {name x y} {
  select cell $name
  move to [um $x] [um $y]
}

proc mos {name nf cx cy} {
  box 0 0 0 0
  magic::gencell sg13g2::sg13_lv_nmos $name w 4 l 0.13 nf $nf guard 1 topc 1 botc 1 conn_gates 1 gate_ring 1
  place $name 0 0
  lassign [at $name/D0] x y
  place $name [expr {$cx - $x - $nf*0.255}] [expr {$cy - $y}]
}

proc mim {name side x y} {
  box 0 0 0 0
  magic::gencell sg13g2::cap_cmim $name w $side l $side
  place $name $x $y
}

proc res {kind name w l x y} {
  box 0 0 0 0
  magic::gencell sg13g2::$kind $name w $w l $l bar 0 guard 0
  place $name $x $y
}

# Metals lo to hi with the vias between them; TopMetal1 needs 0.42 around TopVia1.
proc stack {x1 y1 x2 y2 lo hi} {
  for {set level $lo} {$level <= $hi} {incr level} {
    set grow [expr {$level == 6 ? 0.45 : 0.06}]
    rect metal$level [expr {$x1-$grow}] [expr {$y1-$grow}] [expr {$x2+$grow}] [expr {$y2+$grow}]
  }
  for {set level $lo} {$level < $hi} {incr level} { rect via$level $x1 $y1 $x2 $y2 }
}

# Drain on even strips (upper band), source on odd strips (lower band), gate bars joined.
proc row {prefix count nf x0 cy drain_band source_band} {
  set pitch [expr {2*($nf*0.255 + 0.77)}]
  for {set i 0} {$i < $count} {incr i} {
    mos ${prefix}_[expr {$i+1}] $nf [expr {$x0 + $i*$pitch}] $cy
  }
  set left [expr {$x0 - $nf*0.255}]
  set right [expr {$x0 + ($count-1)*$pitch + $nf*0.255}]
  foreach bar {2.12 -2.32} {
    rect metal2 $left [expr {$cy+$bar}] $right [expr {$cy+$bar+0.2}]
  }
  if {$drain_band} { rect metal3 [expr {$left-0.15}] [expr {$cy+0.15}] [expr {$right+0.15}] [expr {$cy+1.8}] }
  if {$source_band} { rect metal3 [expr {$left-0.15}] [expr {$cy-1.8}] [expr {$right+0.15}] [expr {$cy-0.15}] }
  for {set i 0} {$i < $count} {incr i} {
    for {set k 0} {$k <= $nf} {incr k} {
      set x [expr {$left + $i*$pitch + $k*0.51}]
      if {$k % 2 == 0} {
        rect via2 [expr {$x-0.1}] [expr {$cy+0.3}] [expr {$x+0.1}] [expr {$cy+1.7}]
      } else {
        rect via2 [expr {$x-0.1}] [expr {$cy-1.7}] [expr {$x+0.1}] [expr {$cy-0.3}]
      }
    }
  }
  return [list $left $right]
}
