set out [lindex $argv end]
drc off
cellname rename (UNNAMED) tbq_integrator
set errors 0

proc on_grid {value} {format %.3f [expr {round($value * 200) / 200.0}]}
proc area {left bottom right top} {box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um}
proc rect {layer left bottom right top} {area $left $bottom $right $top; paint $layer}
proc via {kind centre_x centre_y size} {area [expr {$centre_x - $size/2}] [expr {$centre_y - $size/2}] [expr {$centre_x + $size/2}] [expr {$centre_y + $size/2}]; sky130::${kind}_draw}

# metal3 trunks from the capacitor array to the input pair, mirrored about VSSA on the cell's axis
array set trunk {OUTP -4 vgn -2 VSSA 0 vgp 2 OUTN 4}
set channel 6

# band of metal4 buses between the pmos and nmos rows, one a net, a p/n pair to a track
set tracks {VDDA source_mid_p/source_mid_n tail_mid tail cm_tail_mid_p/cm_tail_mid_n cm_tail_p/cm_tail_n
  VCM bias_pc bias_p VBP/VBPC zero_p/zero_n DRIVEP/DRIVEN first_p first_n zero_gate cmfb cm_return
  EN EN_B RESET bias_n zero_mid VBN VSSA OUTP/OUTN}
set pitch 1.6
set band_top [expr {[llength $tracks] * $pitch + 1.0}]
set index 0
foreach track $tracks {
  foreach net [split $track /] {
    set bus_y($net) [expr {$band_top - 1.0 - $index * $pitch}]
    set bus_x($net) {}
  }
  incr index
}
set stubs {}
set ports {INP INN OUTP OUTN DRIVEP DRIVEN VTUNE_I VB_I VCM VBP VBPC VBN EN EN_B RESET VDDA VSSA}

# one generated mos, bars for gate and body on metal1 and for the two diffusion sets on metal2
# width is one finger, even_net the even stripes, odd_net the odd ones, extension widens every bar beyond the ring
# flip puts the even stripes' bar high, as the mirror of an odd-fingered device needs
proc fet {name type width length fingers centre_x reference_y align gate even_net odd_net body extension flip} {
  global bar centre top bottom half_width odd
  # finger pitch and offsets as the kit's generator draws them with top gate contacts only
  set finger_pitch [expr {$length + 0.29}]
  set half [expr {$fingers * $finger_pitch / 2.0 + 0.67}]
  if {$type eq "nfet"} {
    set diffusion_offset -0.155; set half_height [expr {$width / 2.0 + 0.81}]; set strap_low 0.16; set strap_high 0.39
  } else {
    set diffusion_offset -0.18; set half_height [expr {$width / 2.0 + 0.835}]; set strap_low 0.205; set strap_high 0.435
  }
  set centre_y [expr {$align eq "bottom" ? $reference_y + $half_height : $reference_y - $half_height}]
  set centre($name) $centre_x
  set half_width($name) $half
  set odd($name) [expr {$fingers % 2}]
  set top($name) [expr {$centre_y + $half_height}]
  set bottom($name) [expr {$centre_y - $half_height}]
  area [expr {$centre_x - $half}] [expr {$centre_y - $half_height}] [expr {$centre_x - $half}] [expr {$centre_y - $half_height}]
  magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $width l $length nf $fingers topc 1 botc 0 viagb 100
  set diffusion_top [expr {$centre_y + $diffusion_offset + $width / 2.0}]
  set diffusion_bottom [expr {$centre_y + $diffusion_offset - $width / 2.0}]
  set inner [expr {$fingers * $finger_pitch / 2.0}]
  # narrow devices take their diffusion bars out to the sides, and their gate and body bars further
  if {$width < 4} {
    set reach [expr {$half + 3.6}]
  } else {
    set reach [expr {$half + $extension}]
  }
  # gate strap over the top contacts, raised for the via
  set gate_bottom [expr {$diffusion_top + $strap_low}]
  set gate_top [expr {$diffusion_top + $strap_high + 0.15}]
  set gate_left [expr {$reach > $half ? $centre_x - $reach : $centre_x - $inner + 0.145}]
  set gate_right [expr {$reach > $half ? $centre_x + $reach : $centre_x + $inner - 0.145}]
  rect metal1 $gate_left $gate_bottom $gate_right $gate_top
  set bar($name,g) [list m1 $gate_left $gate_right $gate_bottom $gate_top $gate]
  # ring bottom side, already on metal1
  set body_bottom [expr {$diffusion_bottom - 0.77}]
  set body_top [expr {$diffusion_bottom - 0.54}]
  set body_left [expr {$centre_x - max($reach, $half - 0.025)}]
  set body_right [expr {$centre_x + max($reach, $half - 0.025)}]
  rect metal1 $body_left $body_bottom $body_right $body_top
  set bar($name,body) [list m1 $body_left $body_right $body_bottom $body_top $body]
  if {$width < 4} {
    set contact_y [expr {$centre_y + $diffusion_offset}]
    set left_contact [expr {$centre_x - $finger_pitch / 2.0}]
    set right_contact [expr {$centre_x + $finger_pitch / 2.0}]
    via via1 $left_contact $contact_y 0.26
    via via1 $right_contact $contact_y 0.26
    rect metal2 [expr {$centre_x - $half - 1.6}] [expr {$contact_y - 0.18}] [expr {$left_contact + 0.13}] [expr {$contact_y + 0.18}]
    rect metal2 [expr {$right_contact - 0.13}] [expr {$contact_y - 0.18}] [expr {$centre_x + $half + 1.6}] [expr {$contact_y + 0.18}]
    set bar($name,a) [list m2 [expr {$centre_x - $half - 1.6}] [expr {$left_contact + 0.13}] [expr {$contact_y - 0.18}] [expr {$contact_y + 0.18}] $even_net]
    set bar($name,b) [list m2 [expr {$right_contact - 0.13}] [expr {$centre_x + $half + 1.6}] [expr {$contact_y - 0.18}] [expr {$contact_y + 0.18}] $odd_net]
  } else {
    set bar_left [expr {$reach > $half ? $centre_x - $reach : $centre_x - $inner - 0.18}]
    set bar_right [expr {$reach > $half ? $centre_x + $reach : $centre_x + $inner + 0.18}]
    set low [expr {$diffusion_bottom + 0.3}]
    set high [expr {$diffusion_top - 1.3}]
    foreach terminal {a b} net [list $even_net $odd_net] bar_bottom [expr {$flip ? [list $high $low] : [list $low $high]}] {
      set bar_top [expr {$bar_bottom + 1.0}]
      rect metal2 $bar_left $bar_bottom $bar_right $bar_top
      set bar($name,$terminal) [list m2 $bar_left $bar_right $bar_bottom $bar_top $net]
      for {set finger [expr {$terminal eq "a" ? 0 : 1}]} {$finger <= $fingers} {incr finger 2} {
        set stripe_x [expr {$centre_x + ($finger - $fingers / 2.0) * $finger_pitch}]
        area [expr {$stripe_x - 0.13}] [expr {$bar_bottom + 0.05}] [expr {$stripe_x + 0.13}] [expr {$bar_top - 0.05}]
        sky130::via1_draw
      }
    }
  }
}

# pairs of devices outward from the channel, left then right, the right drawn as the mirror image
# right devices of odd fingers list their nets mirrored too: even stripes first
# returns the row's far edge, the top of a row that rises or the bottom of one that hangs
proc row {reference_y align gap pairs} {
  global top bottom channel mirror
  set edge $reference_y
  foreach direction {-1 1} side {0 1} {
    set position [expr {$direction * $channel}]
    foreach pair $pairs {
      lassign [lindex $pair $side] name type width length fingers gate even_net odd_net body extension
      set half [expr {$fingers * ($length + 0.29) / 2.0 + 0.67}]
      set reach [expr {$width < 4 ? $half + 3.6 : $half + $extension}]
      set position [expr {$position + $direction * $reach}]
      set flip [expr {$side && $fingers % 2 && $width >= 4}]
      fet $name $type $width $length $fingers $position $reference_y $align $gate $even_net $odd_net $body $extension $flip
      set position [expr {$position + $direction * ($reach + $gap)}]
      set edge [expr {$align eq "bottom" ? max($edge, $top($name)) : min($edge, $bottom($name))}]
    }
  }
  foreach pair $pairs {set mirror([lindex $pair 0 0]) [lindex $pair 1 0]}
  return $edge
}

# metal3 from the listed bars at offset to the net's bus, with vias where it meets them
# offset al and ar sit just outside the first device's ring, gl and gr further out
proc stub {bus offset args} {
  global bar centre bus_y bus_x stubs half_width
  set first [lindex $args 0]
  if {[string is alpha $offset]} {
    set offset [dict get {al -0.8 ar 0.8 gl -2.8 gr 2.8} $offset]
    set offset [expr {$offset < 0 ? $offset - $half_width($first) : $offset + $half_width($first)}]
  }
  set stub_x [expr {$centre($first) + $offset}]
  set net ""
  set levels {}
  foreach {device terminal} $args {
    lassign $bar($device,$terminal) layer bar_left bar_right bar_bottom bar_top bar_net
    set bar_y [expr {($bar_bottom + $bar_top) / 2}]
    if {$net eq ""} {set net $bar_net} elseif {$bar_net ne $net} {error "$device $terminal is $bar_net, not $net"}
    if {$stub_x - 0.35 < $bar_left || $stub_x + 0.35 > $bar_right} {error "$device $terminal bar misses x $stub_x"}
    if {$layer eq "m1"} {via via1 $stub_x $bar_y 0.26}
    via via2 $stub_x $bar_y 0.28
    lappend levels $bar_y
  }
  if {$bus eq ""} {set bus $net}
  lappend levels $bus_y($bus)
  set stub_bottom [tcl::mathfunc::min {*}$levels]
  set stub_top [tcl::mathfunc::max {*}$levels]
  rect metal3 [expr {$stub_x - 0.3}] [expr {$stub_bottom - 0.3}] [expr {$stub_x + 0.3}] [expr {$stub_top + 0.3}]
  via via3 $stub_x $bus_y($bus) 0.32
  lappend bus_x($bus) $stub_x
  lappend stubs [list $net $stub_x $stub_bottom $stub_top $args]
}

# a stub and its mirror image
proc mirrored {terminal device} {
  global odd
  if {$odd($device) && $terminal in {a b}} {return [dict get {a b b a} $terminal]}
  return $terminal
}
proc pair {offset args} {
  global mirror
  set bus ""
  if {[lindex $args 0] eq "-to"} {set bus [lindex $args 1]; set args [lrange $args 2 end]}
  stub $bus $offset {*}$args
  set right {}
  foreach {device terminal} $args {lappend right $mirror($device) [mirrored $terminal $device]}
  set offset [expr {[string is alpha $offset] ? [dict get {al ar ar al gl gr gr gl} $offset] : -$offset}]
  stub $bus $offset {*}$right
}

# a bar carried across the channel to its trunk, and its mirror image
proc tie {device terminal} {
  global bar trunk
  lassign $bar($device,$terminal) layer bar_left bar_right bar_bottom bar_top net
  set trunk_x $trunk($net)
  set end [expr {$trunk_x > $bar_right ? $trunk_x + 0.3 : $trunk_x - 0.3}]
  rect [dict get {m1 metal1 m2 metal2} $layer] [expr {min($bar_left, $end)}] $bar_bottom [expr {max($bar_right, $end)}] $bar_top
  set bar_y [expr {($bar_bottom + $bar_top) / 2}]
  if {$layer eq "m1"} {via via1 $trunk_x $bar_y 0.26}
  via via2 $trunk_x $bar_y 0.28
}
proc pair_tie {device terminal} {
  global mirror
  tie $device $terminal
  tie $mirror($device) [mirrored $terminal $device]
}

set first_pmos_edge [expr {$band_top + 4}]
set first_nmos_edge -4

# pmos, the input quad at the channel, halves of 18 fingers crossed
set edge [row $first_pmos_edge bottom 4 {
  {{input_n_2 pfet 15 3 18 vgn tail first_n tail 0} {input_p_2 pfet 15 3 18 vgp tail first_p tail 0}}
  {{tail_left pfet 10 1 5 bias_p VDDA tail_mid VDDA 1.5} {tail_right pfet 10 1 5 bias_p tail_mid VDDA VDDA 1.5}}
  {{cm_tail_p pfet 10 1 2 bias_p VDDA cm_tail_mid_p VDDA 3} {cm_tail_n pfet 10 1 2 bias_p VDDA cm_tail_mid_n VDDA 3}}
  {{cm_tail_cascode_p pfet 10 0.5 2 bias_pc cm_tail_mid_p cm_tail_p VDDA 3} {cm_tail_cascode_n pfet 10 0.5 2 bias_pc cm_tail_mid_n cm_tail_n VDDA 3}}
  {{cm_sense_p pfet 10 2 2 OUTP cm_tail_p cmfb cm_tail_p 3} {cm_sense_n pfet 10 2 2 OUTN cm_tail_n cmfb cm_tail_n 3}}
  {{cm_reference_p pfet 10 2 2 VCM cm_tail_p cm_return cm_tail_p 3} {cm_reference_n pfet 10 2 2 VCM cm_tail_n cm_return cm_tail_n 3}}
  {{off_bias_p pfet 1 0.5 1 EN VDDA bias_p VDDA 0} {pass_bias_pc pfet 2 0.5 1 EN_B bias_pc VBPC VDDA 0}}
  {{pass_bias_p pfet 2 0.5 1 EN_B VBP bias_p VDDA 0} {zero_source pfet 5 1 1 bias_p zero_gate VDDA VDDA 3}}
}]
set second_pmos_edge [expr {$edge + 3}]
set edge [row $second_pmos_edge bottom 4 {
  {{input_p_1 pfet 15 3 18 vgp tail first_p tail 0} {input_n_1 pfet 15 3 18 vgn tail first_n tail 0}}
  {{tail_cascode_left pfet 10 0.5 5 bias_pc tail_mid tail VDDA 2.6} {tail_cascode_right pfet 10 0.5 5 bias_pc tail tail_mid VDDA 2.6}}
  {{source_cascode_p pfet 10 0.5 24 bias_pc source_mid_p DRIVEP VDDA 0} {source_cascode_n pfet 10 0.5 24 bias_pc source_mid_n DRIVEN VDDA 0}}
  {{source_p pfet 10 1 24 bias_p VDDA source_mid_p VDDA 0} {source_n pfet 10 1 24 bias_p VDDA source_mid_n VDDA 0}}
}]

# nmos
set edge [row $first_nmos_edge top 3 {
  {{load_fixed_p nfet 6 8 12 bias_n VSSA first_p VSSA 0} {load_fixed_n nfet 6 8 12 bias_n VSSA first_n VSSA 0}}
  {{load_cmfb_p nfet 12 4 8 cmfb VSSA first_p VSSA 0} {load_cmfb_n nfet 12 4 8 cmfb VSSA first_n VSSA 0}}
  {{null_p nfet 16 2 4 zero_gate zero_p first_p VSSA 0} {null_n nfet 16 2 4 zero_gate zero_n first_n VSSA 0}}
}]
set edge [row [expr {$edge - 3}] top 3 {
  {{driver_p nfet 12 1 28 first_p VSSA DRIVEP VSSA 0} {driver_n nfet 12 1 28 first_n VSSA DRIVEN VSSA 0}}
  {{cm_diode nfet 12 4 8 cmfb VSSA cmfb VSSA 0} {cm_return nfet 12 4 8 cm_return VSSA cm_return VSSA 0}}
  {{zero_top nfet 8 2 1 zero_gate zero_mid zero_gate VSSA 3} {zero_replica nfet 6.6 1 1 zero_mid zero_mid VSSA VSSA 3}}
}]
# switches, the capacitor shorts at the channel
set edge [row [expr {$edge - 3}] top 2 {
  {{short_p nfet 2 0.5 1 RESET OUTP vgn VSSA 0} {short_n nfet 2 0.5 1 RESET vgp OUTN VSSA 0}}
  {{clamp_p nfet 2 0.5 1 EN_B VSSA DRIVEP VSSA 0} {clamp_n nfet 2 0.5 1 EN_B DRIVEN VSSA VSSA 0}}
  {{off_first_p nfet 1 0.5 1 EN_B VSSA first_p VSSA 0} {off_first_n nfet 1 0.5 1 EN_B first_n VSSA VSSA 0}}
  {{pass_bias_p_n nfet 2 0.5 1 EN VBP bias_p VSSA 0} {pass_bias_pc_n nfet 2 0.5 1 EN bias_pc VBPC VSSA 0}}
  {{off_cmfb nfet 1 0.5 1 EN_B VSSA cmfb VSSA 0} {off_bias_n nfet 1 0.5 1 EN_B bias_n VSSA VSSA 0}}
  {{pass_bias_n nfet 0.42 8 1 EN VBN bias_n VSSA 0} {off_bias_pc nfet 1 0.5 1 EN_B bias_pc VSSA VSSA 0}}
}]

# czarnul quad, each tuning pair on a diagonal, in a ring of dummies
set quad_rows {
  {{dummy_1 VSSA VSSA VSSA} {dummy_2 VSSA VSSA VSSA} {dummy_3 VSSA VSSA VSSA} {dummy_4 VSSA VSSA VSSA}}
  {{cell_1 VTUNE_I INP vgn} {cell_2 VB_I vgp INP} {dummy_5 VSSA VSSA VSSA} {dummy_6 VSSA VSSA VSSA}}
  {{cell_3 VB_I INN vgn} {cell_4 VTUNE_I vgp INN} {dummy_7 VSSA VSSA VSSA} {dummy_8 VSSA VSSA VSSA}}
  {{dummy_9 VSSA VSSA VSSA} {dummy_10 VSSA VSSA VSSA} {dummy_11 VSSA VSSA VSSA} {dummy_12 VSSA VSSA VSSA}}
}
set edge [expr {$edge - 4}]
foreach quad_row $quad_rows {
  set pairs {}
  foreach {left right} $quad_row {
    lassign $left left_name left_gate left_even left_odd
    lassign $right right_name right_gate right_even right_odd
    lappend pairs [list [list $left_name nfet 10 14 1 $left_gate $left_even $left_odd VSSA 0] [list $right_name nfet 10 14 1 $right_gate $right_even $right_odd VSSA 0]]
  }
  set edge [expr {[row $edge top 2.4 $pairs] - 2}]
}
set quad_bottom $edge

# buses under the quad for its inputs, gates and dummies
set index 0
foreach net {VTUNE_I VB_I INP INN VSSA:low} {
  set bus_y($net) [expr {$quad_bottom - 2.0 - $index * $pitch}]
  set bus_x($net) {}
  incr index
}
set low_bottom [expr {$bus_y(VSSA:low) - 0.4}]

# input quad, the tail on two stubs a column for both rows, gates carried to the trunks
pair -20 input_p_1 a input_p_1 body input_n_2 a input_n_2 body
pair 20 input_p_1 a input_p_1 body input_n_2 a input_n_2 body
pair 10 input_p_1 b
pair -8 input_n_2 b
pair_tie input_n_2 g

# the upper pair crosses the channel on metal2, vgp below vgn
foreach device {input_p_1 input_n_1} net {vgp vgn} rise {1.6 3.2} sign {-1 1} {
  lassign $bar($device,g) layer strap_left strap_right strap_bottom strap_top
  set strap_y [expr {($strap_bottom + $strap_top) / 2}]
  set turn [expr {$sign * ($channel - 1)}]
  set crossing_y [expr {$strap_y + $rise}]
  rect metal1 [expr {$sign < 0 ? $strap_right : $turn}] $strap_bottom [expr {$sign < 0 ? $turn : $strap_left}] $strap_top
  via via1 $turn $strap_y 0.26
  rect metal2 [expr {$turn - 0.2}] $strap_y [expr {$turn + 0.2}] [expr {$crossing_y + 0.2}]
  rect metal2 [expr {min($turn, $trunk($net)) - 0.2}] [expr {$crossing_y - 0.2}] [expr {max($turn, $trunk($net)) + 0.2}] [expr {$crossing_y + 0.2}]
  via via2 $trunk($net) $crossing_y 0.28
}
set trunk_top [expr {$strap_y + 3.2 + 0.6}]

# tail halves and their cascodes
pair -4.6 tail_left a tail_left body tail_cascode_left body
pair -2.3 tail_left g
pair 0 tail_left b tail_cascode_left a
pair 2.3 tail_cascode_left g
pair 4.6 tail_cascode_left b

# second stage sources and the cmfb tails under them
pair -3.87 cm_tail_cascode_p b
pair -1.87 cm_tail_cascode_p a
pair 0.13 cm_tail_cascode_p g source_cascode_p g
pair 2.13 cm_tail_cascode_p body source_cascode_p body
pair -3.8 source_cascode_p a
pair -1.8 source_cascode_p b
pair -4.29 cm_tail_p g
pair -2.09 cm_tail_p a cm_tail_p body source_cascode_p body
pair 0.11 cm_tail_p b
pair 7.2 source_cascode_p b
pair 9.2 source_cascode_p a

# cmfb pairs under the second stage sources
pair -5.33 cm_reference_p g
pair -3.13 cm_reference_p a cm_reference_p body
pair -9.5 source_p a source_p body
pair 1.27 cm_reference_p b
pair -5.1 source_p b
pair -1.5 source_p g
pair 0.5 source_p a source_p body
pair -5.25 cm_sense_p g
pair -3.05 cm_sense_p a cm_sense_p body
pair 6.5 source_p b
pair 1.35 cm_sense_p b
pair 10.9 source_p a source_p body
pair 14.5 source_p b

# bias switches at the ends of the first pmos row, not mirrored
stub "" al off_bias_p a off_bias_p body
stub "" ar off_bias_p b
stub "" gl off_bias_p g
stub "" al pass_bias_p a
stub "" ar pass_bias_p b
stub "" gl pass_bias_p g
stub "" gr pass_bias_p body
stub "" al pass_bias_pc a
stub "" ar pass_bias_pc b
stub "" gr pass_bias_pc g
stub "" gl pass_bias_pc body
stub "" -2.5 zero_source g
stub "" 0 zero_source a
stub "" 2.5 zero_source b zero_source body

# capacitor shorts, vgn carried to its trunk, RESET outside the OUTP and VSSA stubs
pair_tie short_p b
pair 3.6 short_p body driver_p a driver_p body load_fixed_p a load_fixed_p body
pair al short_p a
pair gl short_p g
pair 15.13 driver_p b

# switches, sharing stubs with the drivers and loads above them
pair ar clamp_p b driver_p b
pair al clamp_p a clamp_p body driver_p a driver_p body load_fixed_p a load_fixed_p body
pair gl clamp_p g
pair ar off_first_p b driver_p g load_fixed_p b
pair al off_first_p a off_first_p body driver_p a driver_p body load_fixed_p a load_fixed_p body
pair gl off_first_p g
pair gr pass_bias_p_n body driver_p a driver_p body load_fixed_p a load_fixed_p body
pair ar pass_bias_p_n b
pair al pass_bias_p_n a
pair gl pass_bias_p_n g
pair ar off_cmfb b
pair al off_cmfb a off_cmfb body cm_diode a cm_diode body load_fixed_p a load_fixed_p body
pair gl off_cmfb g
stub "" al pass_bias_n a
stub "" ar pass_bias_n b load_fixed_p g
stub "" gl pass_bias_n g
stub "" gr pass_bias_n body cm_diode a cm_diode body load_fixed_p a load_fixed_p body
stub "" al off_bias_pc a
stub "" ar off_bias_pc b off_bias_pc body cm_return a cm_return body load_fixed_n a load_fixed_n body
stub "" gr off_bias_pc g

# cmfb loads, nulling devices and the zero gate
pair 12.29 cm_diode g cm_diode b
pair -8.71 cm_diode g cm_diode b
stub "" -3.2 zero_top body load_fixed_p a load_fixed_p body
stub "" -0.8 zero_top a
stub "" 1.6 zero_top g zero_top b
stub "" -1.6 zero_replica g zero_replica a
stub "" 1.6 zero_replica b zero_replica body load_fixed_n a load_fixed_n body
pair -43.59 load_fixed_p b
pair -46.59 load_fixed_p g
pair -12.35 load_cmfb_p g
pair -6.35 load_cmfb_p a load_cmfb_p body
pair -0.35 load_cmfb_p b
pair 5.65 load_cmfb_p a load_cmfb_p body
pair 10.85 load_cmfb_p g
pair 15.65 load_cmfb_p b
pair -3.77 null_p g
pair -1.57 null_p a
pair 0.63 null_p body
pair 2.83 null_p b

# czarnul quad, down to its own buses, drains to the trunks
pair -6 cell_1 g
pair -3 cell_1 a
pair 0 -to VSSA:low dummy_1 g dummy_1 a dummy_1 b dummy_1 body cell_1 body cell_3 body dummy_9 g dummy_9 a dummy_9 b dummy_9 body
pair 3 cell_3 a
pair 6 cell_3 g
pair 0 -to VSSA:low dummy_3 g dummy_3 a dummy_3 b dummy_3 body dummy_5 g dummy_5 a dummy_5 b dummy_5 body \
  dummy_7 g dummy_7 a dummy_7 b dummy_7 body dummy_11 g dummy_11 a dummy_11 b dummy_11 body
pair_tie cell_1 b
pair_tie cell_3 b

# integrating capacitors, 10 by 8 units in a checkerboard of P (top vgn, bottom OUTP) and N (top vgp, bottom OUTN)
# in a ring of dummies tied to VSSA, the right half drawn as the mirror image of the left,
# joined by metal5 row buses in the trunks' order, P's above the VSSA bus and N's below it
set rows {OUTP 8 vgn 4 VSSA 0 vgp -4 OUTN -8}
set array_top [expr {$low_bottom - 4}]
set array_bottom [expr {$array_top - 10 * 28 + 3}]
set array_edge [expr {21 + 29 * 5 + 14.75}]
for {set row 0} {$row < 10} {incr row} {
  set unit_y [expr {$array_bottom + 12.7 + 28 * $row}]
  foreach sign {-1 1} {
    for {set step 0} {$step < 6} {incr step} {
      set column [expr {$sign < 0 ? 5 - $step : 6 + $step}]
      set unit_x [expr {$sign * (21 + 29 * $step)}]
      area [expr {$unit_x - 13.43}] [expr {$unit_y - 12.7}] [expr {$unit_x - 13.43}] [expr {$unit_y - 12.7}]
      magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap_${column}_${row} w 25 l 25
      if {$sign > 0} {select cell cap_${column}_${row}; sideways; select clear}
      # vias beside the plates, since via4 may not sit on the cell's contacts
      if {$column == 0 || $column == 11 || $row == 0 || $row == 9} {
        rect metal4 [expr {$unit_x - $sign * 11.4}] [expr {$unit_y - 0.8}] [expr {$unit_x - $sign * 14.75}] [expr {$unit_y + 0.8}]
        via via4 [expr {$unit_x - $sign * 14}] $unit_y 1.18
        continue
      }
      if {($column + $row) % 2 == 0} {set upper vgn; set plate OUTP} else {set upper vgp; set plate OUTN}
      set upper_y [expr {$unit_y + [dict get $rows $upper]}]
      set plate_y [expr {$unit_y + [dict get $rows $plate]}]
      rect metal4 [expr {$unit_x + $sign * 13}] [expr {$upper_y - 0.8}] [expr {$unit_x + $sign * 14.75}] [expr {$upper_y + 0.8}]
      rect metal4 [expr {$unit_x - $sign * 12.93}] [expr {$plate_y - 0.8}] [expr {$unit_x - $sign * 14.75}] [expr {$plate_y + 0.8}]
      via via4 [expr {$unit_x + $sign * 14}] $upper_y 1.18
      via via4 [expr {$unit_x - $sign * 14}] $plate_y 1.18
    }
  }
  foreach {net offset} $rows {
    if {$net ne "VSSA" && ($row == 0 || $row == 9)} continue
    set row_bus_y [expr {$unit_y + $offset}]
    rect metal5 [expr {-$array_edge}] [expr {$row_bus_y - 1}] $array_edge [expr {$row_bus_y + 1}]
    rect metal4 [expr {$trunk($net) - 0.8}] [expr {$row_bus_y - 0.8}] [expr {$trunk($net) + 0.8}] [expr {$row_bus_y + 0.8}]
    via via4 $trunk($net) $row_bus_y 1.18
    via via3 $trunk($net) $row_bus_y 0.6
    lappend trunk_y($net) $row_bus_y
  }
}

# trunks, OUTP and OUTN up to their bus, the rest past the input pair
lappend trunk_y(OUTP) $bus_y(OUTP)
lappend trunk_y(OUTN) $bus_y(OUTN)
foreach net {vgn VSSA vgp} {lappend trunk_y($net) $trunk_top}
foreach net {OUTP vgn VSSA vgp OUTN} {
  set trunk_bottom [expr {[tcl::mathfunc::min {*}$trunk_y($net)] - 0.8}]
  set trunk_end [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + 0.8}]
  rect metal3 [expr {$trunk($net) - 0.5}] $trunk_bottom [expr {$trunk($net) + 0.5}] $trunk_end
  lappend stubs [list $net $trunk($net) $trunk_bottom $trunk_end trunk]
}
foreach {net bus} {OUTP OUTP OUTN OUTN VSSA VSSA VSSA VSSA:low} {
  via via3 $trunk($net) $bus_y($bus) 0.6
  lappend bus_x($bus) $trunk($net)
}
foreach net {vgn vgp} {
  area [expr {$trunk($net) - 0.5}] [expr {$trunk_top - 1}] [expr {$trunk($net) + 0.5}] [expr {$trunk_top}]
  label $net c metal3
}

# miller compensation, a column of units beside each half, bottom plates facing the op-amp
set miller_unit 23
set miller_count 4
proc centre_on {name centre_x centre_y} {
  select cell $name
  lassign [box values] left bottom right top
  move to [on_grid [expr {$centre_x - ($right - $left) / 400.0}]]um [on_grid [expr {$centre_y - ($top - $bottom) / 400.0}]]um
  select clear
}
proc metal5_via {centre_x centre_y} {
  rect metal4 [expr {$centre_x - 0.59}] [expr {$centre_y - 0.59}] [expr {$centre_x + 0.59}] [expr {$centre_y + 0.59}]
  via via4 $centre_x $centre_y 1.18
}
set pitch_unit [expr {$miller_unit + 1.6}]
set middle [expr {$miller_count / 2}]
foreach side {p n} sign {-1 1} {
  set zero $bus_y(zero_$side)
  set column_x [expr {$sign * 190.0}]
  # a unit's middle on the zero bus
  set column_y [expr {$zero - ($middle - ($miller_count - 1) / 2.0) * $pitch_unit}]
  area 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 miller_$side w $miller_unit l $miller_unit ny $miller_count
  centre_on miller_$side $column_x $column_y
  if {$sign > 0} {select cell miller_$side; sideways; select clear}
  # the zero crosses the column on metal5 to the top plate's far edge
  lappend bus_x(DRIVE[string toupper $side]) [expr {$column_x - $sign * 12.01}]
  set crossing_x [expr {$column_x - $sign * 14.41}]
  set plate [expr {$column_x + $sign * 12.035}]
  lappend bus_x(zero_$side) $crossing_x
  metal5_via $crossing_x $zero
  rect metal4 [expr {$plate + $sign * 2.4}] [expr {$zero - 0.8}] [expr {$plate - $sign * 0.5}] [expr {$zero + 0.8}]
  via via4 [expr {$plate + $sign * 1.6}] $zero 1.18
  rect metal5 [expr {$plate + $sign * 2.4}] [expr {$zero - 0.8}] [expr {$crossing_x - $sign * 0.8}] [expr {$zero + 0.8}]
}

# stubs of different nets must not meet, nor those of one net nearly meet
foreach this_stub $stubs {
  foreach other_stub $stubs {
    lassign $this_stub this_net this_x this_bottom this_top this_terminals
    lassign $other_stub other_net other_x other_bottom other_top other_terminals
    if {($this_net ne $other_net || abs($this_x - $other_x) > 0.01) && $this_x < $other_x + 1.2 && $other_x < $this_x + 1.2 && $this_bottom < $other_top + 1.0 && $other_bottom < $this_top + 1.0} {
      puts stderr "stub of $this_net at $this_x ($this_terminals) meets $other_net at $other_x ($other_terminals)"
      incr errors
    }
  }
}

# buses, the two halves of a shared track apart
foreach track $tracks {
  if {[llength [split $track /]] == 2} {
    lassign [split $track /] left_net right_net
    if {[tcl::mathfunc::max {*}$bus_x($left_net)] + 2.0 > [tcl::mathfunc::min {*}$bus_x($right_net)]} {
      puts stderr "$left_net and $right_net meet on their track"
      incr errors
    }
  }
}
foreach bus [array names bus_x] {
  set net [lindex [split $bus :] 0]
  set bus_left [expr {[tcl::mathfunc::min {*}$bus_x($bus)] - 0.5}]
  set bus_right [expr {[tcl::mathfunc::max {*}$bus_x($bus)] + 0.5}]
  rect metal4 $bus_left [expr {$bus_y($bus) - 0.4}] $bus_right [expr {$bus_y($bus) + 0.4}]
  if {$bus ne $net} continue
  area $bus_left [expr {$bus_y($bus) - 0.4}] [expr {$bus_left + 0.8}] [expr {$bus_y($bus) + 0.4}]
  label $net c metal4
  set index [lsearch $ports $net]
  if {$index >= 0} {port make [expr {$index + 1}]}
}
foreach {net use} {VDDA power VSSA ground} {port $net use $use}
if {$errors > 0} {puts stderr "$errors stub conflicts"; exit 1}

cd $out
set cells {}
foreach cell [cellname list allcells] {if {$cell ne "(UNNAMED)"} {lappend cells $cell}}
writeall force {*}$cells
gds write tbq_integrator.gds
quit -noprompt
