set out [lindex $argv end]
drc off
cellname rename (UNNAMED) tbq_integrator
set errors 0

proc on_grid {value} {format %.3f [expr {round($value * 200) / 200.0}]}
proc area {left bottom right top} {box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um}
proc rect {layer left bottom right top} {area $left $bottom $right $top; paint $layer}
proc via {kind centre_x centre_y size} {area [expr {$centre_x - $size/2}] [expr {$centre_y - $size/2}] [expr {$centre_x + $size/2}] [expr {$centre_y + $size/2}]; sky130::${kind}_draw}

# band of metal4 buses between the pmos and nmos rows, one a net
set buses {VDDA source_mid_p source_mid_n tail_mid tail cm_tail_mid_p cm_tail_mid_n cm_tail_p cm_tail_n
  VCM bias_pc bias_p VBPC VBP zero_p zero_n DRIVEP DRIVEN first_p first_n zero_gate cmfb cm_return OUTP OUTN
  vgp vgn EN EN_B RESET bias_n zero_mid VBN INP INN VTUNE_I VB_I VSSA}
set pitch 1.6
set band_top [expr {[llength $buses] * $pitch + 1.0}]
set index 0
foreach net $buses {
  set bus_y($net) [expr {$band_top - 1.0 - $index * $pitch}]
  set bus_x($net) {}
  incr index
}
set stubs {}
set ports {INP INN OUTP OUTN DRIVEP DRIVEN VTUNE_I VB_I VCM VBP VBPC VBN EN EN_B RESET VDDA VSSA}

# one generated mos, bars for gate and body on metal1 and for the two diffusion sets on metal2
# width is one finger, even_net the even stripes, odd_net the odd ones, extension widens every bar beyond the ring
proc fet {name type width length fingers centre_x reference_y align gate even_net odd_net body extension} {
  global bar centre top bottom half_width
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
  set bar($name,g) [list m1 $gate_left $gate_right [expr {($gate_bottom + $gate_top) / 2}] $gate]
  # ring bottom side, already on metal1
  set body_bottom [expr {$diffusion_bottom - 0.77}]
  set body_top [expr {$diffusion_bottom - 0.54}]
  set body_left [expr {$centre_x - max($reach, $half - 0.025)}]
  set body_right [expr {$centre_x + max($reach, $half - 0.025)}]
  rect metal1 $body_left $body_bottom $body_right $body_top
  set bar($name,body) [list m1 $body_left $body_right [expr {($body_bottom + $body_top) / 2}] $body]
  if {$width < 4} {
    set contact_y [expr {$centre_y + $diffusion_offset}]
    set left_contact [expr {$centre_x - $finger_pitch / 2.0}]
    set right_contact [expr {$centre_x + $finger_pitch / 2.0}]
    via via1 $left_contact $contact_y 0.26
    via via1 $right_contact $contact_y 0.26
    rect metal2 [expr {$centre_x - $half - 1.6}] [expr {$contact_y - 0.18}] [expr {$left_contact + 0.13}] [expr {$contact_y + 0.18}]
    rect metal2 [expr {$right_contact - 0.13}] [expr {$contact_y - 0.18}] [expr {$centre_x + $half + 1.6}] [expr {$contact_y + 0.18}]
    set bar($name,a) [list m2 [expr {$centre_x - $half - 1.6}] [expr {$left_contact + 0.13}] $contact_y $even_net]
    set bar($name,b) [list m2 [expr {$right_contact - 0.13}] [expr {$centre_x + $half + 1.6}] $contact_y $odd_net]
  } else {
    set bar_left [expr {$reach > $half ? $centre_x - $reach : $centre_x - $inner - 0.18}]
    set bar_right [expr {$reach > $half ? $centre_x + $reach : $centre_x + $inner + 0.18}]
    foreach terminal {a b} net [list $even_net $odd_net] bar_bottom [list [expr {$diffusion_bottom + 0.3}] [expr {$diffusion_top - 1.3}]] {
      set bar_top [expr {$bar_bottom + 1.0}]
      rect metal2 $bar_left $bar_bottom $bar_right $bar_top
      set bar($name,$terminal) [list m2 $bar_left $bar_right [expr {$bar_bottom + 0.5}] $net]
      for {set finger [expr {$terminal eq "a" ? 0 : 1}]} {$finger <= $fingers} {incr finger 2} {
        set stripe_x [expr {$centre_x + ($finger - $fingers / 2.0) * $finger_pitch}]
        area [expr {$stripe_x - 0.13}] [expr {$bar_bottom + 0.05}] [expr {$stripe_x + 0.13}] [expr {$bar_top - 0.05}]
        sky130::via1_draw
      }
    }
  }
}

# devices left to right from position, spaced by their reach
# returns the row's far edge, the top of a row that rises or the bottom of one that hangs
proc row {position direction reference_y align gap devices} {
  global top bottom
  set edge $reference_y
  foreach device $devices {
    lassign $device name type width length fingers gate even_net odd_net body extension
    set half [expr {$fingers * ($length + 0.29) / 2.0 + 0.67}]
    set reach [expr {$width < 4 ? $half + 3.6 : $half + $extension}]
    set position [expr {$position + $direction * $reach}]
    fet $name $type $width $length $fingers $position $reference_y $align $gate $even_net $odd_net $body $extension
    set position [expr {$position + $direction * ($reach + $gap)}]
    set edge [expr {$align eq "bottom" ? max($edge, $top($name)) : min($edge, $bottom($name))}]
  }
  return $edge
}

# metal3 from the listed bars at offset to the net's bus, with vias where it meets them
proc stub {offset args} {
  global bar centre bus_y bus_x stubs half_width
  set first [lindex $args 0]
  # al and ar just outside the first device's ring, gl and gr further out
  if {[string is alpha $offset]} {
    set offset [dict get {al -0.8 ar 0.8 gl -2.8 gr 2.8} $offset]
    set offset [expr {$offset < 0 ? $offset - $half_width($first) : $offset + $half_width($first)}]
  }
  set stub_x [expr {$centre($first) + $offset}]
  set net ""
  set levels {}
  foreach {device terminal} $args {
    lassign $bar($device,$terminal) layer bar_left bar_right bar_y bar_net
    if {$net eq ""} {set net $bar_net} elseif {$bar_net ne $net} {error "$device $terminal is $bar_net, not $net"}
    if {$stub_x - 0.35 < $bar_left || $stub_x + 0.35 > $bar_right} {error "$device $terminal bar misses x $stub_x"}
    if {$layer eq "m1"} {via via1 $stub_x $bar_y 0.26}
    via via2 $stub_x $bar_y 0.28
    lappend levels $bar_y
  }
  lappend levels $bus_y($net)
  set stub_bottom [tcl::mathfunc::min {*}$levels]
  set stub_top [tcl::mathfunc::max {*}$levels]
  rect metal3 [expr {$stub_x - 0.3}] [expr {$stub_bottom - 0.3}] [expr {$stub_x + 0.3}] [expr {$stub_top + 0.3}]
  via via3 $stub_x $bus_y($net) 0.32
  lappend bus_x($net) $stub_x
  lappend stubs [list $net $stub_x $stub_bottom $stub_top $args]
}

set first_pmos_edge [expr {$band_top + 4}]
set first_nmos_edge -4

# pmos, input quad at the centre, halves of 18 fingers crossed
set left [row -1.5 -1 $first_pmos_edge bottom 4 {
  {input_n_2 pfet 15 3 18 vgn tail first_n tail 0}
  {tail pfet 10 1 10 bias_p VDDA tail_mid VDDA 0}
  {cm_tail_p pfet 10 1 2 bias_p VDDA cm_tail_mid_p VDDA 3}
  {cm_tail_cascode_p pfet 10 0.5 2 bias_pc cm_tail_mid_p cm_tail_p VDDA 3}
  {cm_sense_p pfet 10 2 2 OUTP cm_tail_p cmfb cm_tail_p 3}
  {cm_reference_p pfet 10 2 2 VCM cm_tail_p cm_return cm_tail_p 3}
  {off_bias_p pfet 1 0.5 1 EN VDDA bias_p VDDA 0}
  {pass_bias_p pfet 2 0.5 1 EN_B VBP bias_p VDDA 0}
  {zero_source pfet 5 1 1 bias_p VDDA zero_gate VDDA 3}
}]
set right [row 1.5 1 $first_pmos_edge bottom 4 {
  {input_p_2 pfet 15 3 18 vgp tail first_p tail 0}
  {tail_cascode pfet 10 0.5 10 bias_pc tail_mid tail VDDA 0}
  {cm_tail_n pfet 10 1 2 bias_p VDDA cm_tail_mid_n VDDA 3}
  {cm_tail_cascode_n pfet 10 0.5 2 bias_pc cm_tail_mid_n cm_tail_n VDDA 3}
  {cm_sense_n pfet 10 2 2 OUTN cm_tail_n cmfb cm_tail_n 3}
  {cm_reference_n pfet 10 2 2 VCM cm_tail_n cm_return cm_tail_n 3}
  {pass_bias_pc pfet 2 0.5 1 EN_B VBPC bias_pc VDDA 0}
}]

set second_pmos_edge [expr {max($left, $right) + 3}]
set left [row -1.5 -1 $second_pmos_edge bottom 4 {
  {input_p_1 pfet 15 3 18 vgp tail first_p tail 0}
  {source_cascode_p pfet 10 0.5 24 bias_pc source_mid_p DRIVEP VDDA 0}
  {source_p pfet 10 1 24 bias_p VDDA source_mid_p VDDA 0}
}]
set right [row 1.5 1 $second_pmos_edge bottom 4 {
  {input_n_1 pfet 15 3 18 vgn tail first_n tail 0}
  {source_cascode_n pfet 10 0.5 24 bias_pc source_mid_n DRIVEN VDDA 0}
  {source_n pfet 10 1 24 bias_p VDDA source_mid_n VDDA 0}
}]
# nmos
set left [row -1.5 -1 $first_nmos_edge top 3 {
  {load_fixed_p nfet 6 8 12 bias_n VSSA first_p VSSA 0}
  {load_cmfb_p nfet 12 4 8 cmfb VSSA first_p VSSA 0}
  {null_p nfet 16 2 4 zero_gate zero_p first_p VSSA 0}
}]
set right [row 1.5 1 $first_nmos_edge top 3 {
  {load_fixed_n nfet 6 8 12 bias_n VSSA first_n VSSA 0}
  {load_cmfb_n nfet 12 4 8 cmfb VSSA first_n VSSA 0}
  {null_n nfet 16 2 4 zero_gate zero_n first_n VSSA 0}
}]
set second_nmos_edge [expr {min($left, $right) - 3}]
set left [row -1.5 -1 $second_nmos_edge top 3 {
  {driver_p nfet 12 2 32 first_p VSSA DRIVEP VSSA 0}
  {cm_diode nfet 12 4 8 cmfb VSSA cmfb VSSA 0}
  {zero_top nfet 8 2 1 zero_gate zero_mid zero_gate VSSA 3}
  {zero_replica nfet 8 2 1 zero_mid VSSA zero_mid VSSA 3}
}]
set right [row 1.5 1 $second_nmos_edge top 3 {
  {driver_n nfet 12 2 32 first_n VSSA DRIVEN VSSA 0}
  {cm_return nfet 12 4 8 cm_return VSSA cm_return VSSA 0}
}]

set third_nmos_edge [expr {min($left, $right) - 3}]
# czarnul quad, each tuning pair on a diagonal
set left [row -1.5 -1 $third_nmos_edge top 2 {
  {cell_1 nfet 4 14 1 VTUNE_I INP vgn VSSA 0}
  {clamp_p nfet 2 0.5 1 EN_B VSSA DRIVEP VSSA 0}
  {short_p nfet 2 0.5 1 RESET vgn OUTP VSSA 0}
  {off_first_p nfet 1 0.5 1 EN_B VSSA first_p VSSA 0}
  {pass_bias_p_n nfet 2 0.5 1 EN VBP bias_p VSSA 0}
  {off_cmfb nfet 1 0.5 1 EN_B VSSA cmfb VSSA 0}
  {pass_bias_n nfet 0.42 8 1 EN VBN bias_n VSSA 0}
}]
set right [row 1.5 1 $third_nmos_edge top 2 {
  {cell_2 nfet 4 14 1 VB_I INP vgp VSSA 0}
  {clamp_n nfet 2 0.5 1 EN_B VSSA DRIVEN VSSA 0}
  {short_n nfet 2 0.5 1 RESET vgp OUTN VSSA 0}
  {off_first_n nfet 1 0.5 1 EN_B VSSA first_n VSSA 0}
  {pass_bias_pc_n nfet 2 0.5 1 EN VBPC bias_pc VSSA 0}
  {off_bias_n nfet 1 0.5 1 EN_B VSSA bias_n VSSA 0}
  {off_bias_pc nfet 1 0.5 1 EN_B VSSA bias_pc VSSA 0}
}]
set fourth_nmos_edge [expr {min($left, $right) - 3}]
row -1.5 -1 $fourth_nmos_edge top 2 {
  {cell_3 nfet 4 14 1 VB_I INN vgn VSSA 0}
}
row 1.5 1 $fourth_nmos_edge top 2 {
  {cell_4 nfet 4 14 1 VTUNE_I INN vgp VSSA 0}
}

# a stub at an absolute x
proc stub_at {position args} {
  global centre
  stub [expr {$position - $centre([lindex $args 0])}] {*}$args
}

# input quad, two tail stubs a column
foreach {column far near sign} {-31.78 input_p_1 input_n_2 -1 31.78 input_n_1 input_p_2 1} {
  stub_at [expr {$column - 20}] $far a $far body $near a $near body
  stub_at [expr {$column + 20}] $far a $far body $near a $near body
  stub [expr {$sign * 10}] $far b
  stub [expr {$sign * -8}] $far g
  stub [expr {$sign * 5}] $near b
  stub [expr {$sign * -3}] $near g
}

# second stage and tail, left
stub_at -85 source_cascode_p g
stub_at -83 source_cascode_p a
stub_at -81 source_cascode_p b
stub_at -79 source_cascode_p body tail a tail body
stub_at -77 tail g
stub_at -73 tail b
stub_at -114.5 source_p g
stub_at -112.5 source_p a source_p body
stub_at -110.5 source_p a source_p body
stub_at -98.5 source_p b
stub_at -96.5 source_p a source_p body
# second stage and tail, right
stub_at 81.2 source_cascode_n g
stub_at 79.2 source_cascode_n a
stub_at 77.2 source_cascode_n b
stub_at 75.2 source_cascode_n body
stub_at 74 tail_cascode g
stub_at 72 tail_cascode body
stub_at 70 tail_cascode a
stub_at 68 tail_cascode b
stub_at 115 source_n g
stub_at 113 source_n a source_n body
stub_at 104 source_n a source_n body
stub_at 102 source_n b

# cmfb pairs and their tails
stub_at -93.5 cm_tail_p g
stub_at -91.5 cm_tail_p a cm_tail_p body
stub_at -89.5 cm_tail_p b
stub_at -106.5 cm_tail_cascode_p g
stub_at -104.5 cm_tail_cascode_p a
stub_at -102.5 cm_tail_cascode_p b
stub_at -100.5 cm_tail_cascode_p body
stub_at -120.5 cm_sense_p g
stub_at -118.5 cm_sense_p a cm_sense_p body
stub_at -116.5 cm_sense_p b
stub_at -134.5 cm_reference_p g
stub_at -132.5 cm_reference_p a cm_reference_p body
stub_at -130.5 cm_reference_p b
stub_at 87.2 cm_tail_n g
stub_at 85.2 cm_tail_n a cm_tail_n body
stub_at 83.2 cm_tail_n b
stub_at 100 cm_tail_cascode_n g
stub_at 98 cm_tail_cascode_n a
stub_at 96 cm_tail_cascode_n b
stub_at 94 cm_tail_cascode_n body
stub_at 111 cm_sense_n g
stub_at 109 cm_sense_n a cm_sense_n body
stub_at 107 cm_sense_n b
stub_at 127 cm_reference_n g
stub_at 125 cm_reference_n a cm_reference_n body
stub_at 123 cm_reference_n b

# switches and capacitor shorts
foreach device {off_bias_p off_bias_pc off_first_p off_first_n off_cmfb off_bias_n clamp_p clamp_n} {
  stub al $device a $device body
  stub ar $device b
  stub gl $device g
}
foreach device {pass_bias_p pass_bias_pc pass_bias_p_n pass_bias_pc_n short_p short_n pass_bias_n} {
  stub al $device a
  stub ar $device b
  stub gl $device g
  stub gr $device body
}

# czarnul quad
stub_at -15.5 cell_1 g
stub_at -13 cell_1 a
stub_at -10.5 cell_1 body cell_3 body
stub_at -8 cell_1 b cell_3 b
stub_at -5.5 cell_3 a
stub_at -3 cell_3 g
stub_at 3 cell_2 g
stub_at 5.5 cell_2 a
stub_at 8 cell_2 b cell_4 b
stub_at 10.5 cell_2 body cell_4 body
stub_at 13 cell_4 a
stub_at 15.5 cell_4 g

# second stage drivers and first stage loads
stub_at -19.5 driver_p b
stub_at -64.5 driver_p b
stub_at -29.5 driver_p a driver_p body
stub_at -42 driver_p g
stub_at -95 cm_diode g cm_diode b
stub_at -100 cm_diode a cm_diode body
stub_at -82 load_fixed_p g
stub_at -69.1 load_fixed_p a load_fixed_p body
stub_at -35.1 load_fixed_p a load_fixed_p body
stub_at -57.8 load_fixed_p b
stub_at -46.5 load_fixed_p b
stub_at -127 load_cmfb_p g
stub_at -120 load_cmfb_p a load_cmfb_p body
stub_at -112 load_cmfb_p b
stub_at 17.7 driver_n b
stub_at 73.5 driver_n b
stub_at 28.5 driver_n a driver_n body
stub_at 51.1 driver_n g
stub_at 95 cm_return g cm_return b
stub_at 100 cm_return a cm_return body
stub_at 85 load_fixed_n g
stub_at 69.1 load_fixed_n a load_fixed_n body
stub_at 23.8 load_fixed_n a load_fixed_n body
stub_at 57.8 load_fixed_n b
stub_at 46.5 load_fixed_n b
stub_at 130 load_cmfb_n g
stub_at 120 load_cmfb_n a load_cmfb_n body
stub_at 114 load_cmfb_n b

# nulling devices and their gate
stub_at -153.2 null_p g
stub_at -150.6 null_p body
stub_at -148.3 null_p b
stub_at -146 null_p a
stub_at 145.5 null_n g
stub_at 147.7 null_n b
stub_at 150 null_n a
stub_at 152.4 null_n body
stub_at -177.2 zero_source g
stub_at -175 zero_source a zero_source body
stub_at -172.8 zero_source b
stub_at -125 zero_top g zero_top b
stub_at -122.6 zero_top a
stub_at -118.4 zero_top body
stub_at -137.5 zero_replica g zero_replica b
stub_at -133 zero_replica a zero_replica body

# integrating capacitors, 8 by 4 units in a checkerboard of P (top vgn, bottom OUTP) and N (top vgp, bottom OUTN),
# in a ring of dummies shorted to VSSA, under the op-amp,
# joined by metal5 row buses and by metal3 trunks on the right that rise to the band beside the nmos rows
set origin_x -116.0
set origin_y [expr {$bottom(cell_3) - 8 - 28 * 5 - 12.7}]
set unit 25
set rows {vgn 8.4 OUTP 3.2 vgp -2.0 OUTN -7.2}
foreach {net offset} {OUTN 17 vgp 20 OUTP 23 vgn 26 VSSA 29} {set trunk($net) [expr {$origin_x + 29 * 9 + $offset}]}
for {set column 0} {$column < 10} {incr column} {
  for {set row 0} {$row < 6} {incr row} {
    set unit_x [expr {$origin_x + 29 * $column}]
    set unit_y [expr {$origin_y + 28 * $row}]
    area [expr {$unit_x - 13.43}] [expr {$unit_y - 12.7}] [expr {$unit_x - 13.43}] [expr {$unit_y - 12.7}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap_${column}_${row} w $unit l $unit
    if {$column == 0 || $column == 9 || $row == 0 || $row == 5} {
      rect metal4 [expr {$unit_x + 11.4}] [expr {$unit_y - 1}] [expr {$unit_x + 13.41}] [expr {$unit_y + 1}]
      if {($row == 0 || $row == 5) && $column < 9} {
        rect metal4 [expr {$unit_x + 13}] [expr {$unit_y - 1}] [expr {$unit_x + 16.1}] [expr {$unit_y + 1}]
      }
      if {($column == 0 || $column == 9) && $row < 5} {
        rect metal4 [expr {$unit_x - 1}] [expr {$unit_y + 12}] [expr {$unit_x + 1}] [expr {$unit_y + 16}]
      }
      continue
    }
    if {($column + $row) % 2 == 0} {set upper vgn; set plate OUTP} else {set upper vgp; set plate OUTN}
    set upper_y [expr {$unit_y + [dict get $rows $upper]}]
    set plate_y [expr {$unit_y + [dict get $rows $plate]}]
    # vias beside the plates, since via4 may not sit on the cell's contacts
    rect metal4 [expr {$unit_x - 14.75}] [expr {$upper_y - 0.8}] [expr {$unit_x - 13}] [expr {$upper_y + 0.8}]
    rect metal4 [expr {$unit_x + 12.93}] [expr {$plate_y - 0.8}] [expr {$unit_x + 14.75}] [expr {$plate_y + 0.8}]
    via via4 [expr {$unit_x - 14}] $upper_y 1.18
    via via4 [expr {$unit_x + 14}] $plate_y 1.18
  }
}
set row_bus_left [expr {$origin_x + 13}]
for {set row 1} {$row < 5} {incr row} {
  set unit_y [expr {$origin_y + 28 * $row}]
  foreach {net offset} $rows {
    set row_bus_y [expr {$unit_y + $offset}]
    rect metal5 $row_bus_left [expr {$row_bus_y - 1}] [expr {$trunk(vgn) + 1}] [expr {$row_bus_y + 1}]
    rect metal4 [expr {$trunk($net) - 0.8}] [expr {$row_bus_y - 0.8}] [expr {$trunk($net) + 0.8}] [expr {$row_bus_y + 0.8}]
    via via4 $trunk($net) $row_bus_y 1.18
    via via3 $trunk($net) $row_bus_y 0.6
    lappend trunk_y($net) $row_bus_y
  }
}
set unit_y $origin_y
rect metal4 [expr {$origin_x + 29 * 9 + 11.4}] [expr {$unit_y - 1}] [expr {$trunk(VSSA) + 0.8}] [expr {$unit_y + 1}]
via via3 $trunk(VSSA) $unit_y 0.6
lappend trunk_y(VSSA) $unit_y
foreach net {OUTN vgp OUTP vgn VSSA} {
  set trunk_x $trunk($net)
  lappend trunk_y($net) $bus_y($net)
  set trunk_bottom [expr {[tcl::mathfunc::min {*}$trunk_y($net)] - 0.8}]
  set trunk_top [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + 0.8}]
  rect metal3 [expr {$trunk_x - 0.6}] $trunk_bottom [expr {$trunk_x + 0.6}] $trunk_top
  via via3 $trunk_x $bus_y($net) 0.6
  lappend bus_x($net) $trunk_x
}

# miller compensation, a column of units beside each half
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
  set drive $bus_y(DRIVE[string toupper $side])
  set column_x [expr {$sign * 198.0}]
  # a unit's middle on the zero bus
  set column_y [expr {$zero - ($middle - ($miller_count - 1) / 2.0) * $pitch_unit}]
  area 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 miller_$side w $miller_unit l $miller_unit ny $miller_count
  centre_on miller_$side $column_x $column_y
  set strip [expr {$column_x + $miller_unit / 2.0 + 0.41}]
  set plate [expr {$column_x - $miller_unit / 2.0 - 0.535}]
  if {$side eq "p"} {
    # the bottom plate strip faces the op-amp, so the zero crosses the column on metal5
    lappend bus_x(DRIVEP) [expr {$strip + 0.1}]
    set crossing_x [expr {$strip + 2.5}]
    lappend bus_x(zero_p) $crossing_x
    metal5_via $crossing_x $zero
    rect metal4 [expr {$plate - 2.4}] [expr {$zero - 0.8}] [expr {$plate + 0.5}] [expr {$zero + 0.8}]
    via via4 [expr {$plate - 1.6}] $zero 1.18
    rect metal5 [expr {$plate - 2.4}] [expr {$zero - 0.8}] [expr {$crossing_x + 0.8}] [expr {$zero + 0.8}]
  } else {
    # the top plate faces the op-amp, so the output crosses the column on metal5
    lappend bus_x(zero_n) [expr {$plate + 0.1}]
    set crossing_x [expr {$plate - 2.5}]
    lappend bus_x(DRIVEN) $crossing_x
    metal5_via $crossing_x $drive
    rect metal4 [expr {$strip - 0.1}] [expr {$drive - 0.8}] [expr {$strip + 2.5}] [expr {$drive + 0.8}]
    via via4 [expr {$strip + 1.7}] $drive 1.18
    rect metal5 [expr {$crossing_x - 0.8}] [expr {$drive - 0.8}] [expr {$strip + 2.5}] [expr {$drive + 0.8}]
  }
}

# stubs of different nets must not meet
foreach this_stub $stubs {
  foreach other_stub $stubs {
    lassign $this_stub this_net this_x this_bottom this_top this_terminals
    lassign $other_stub other_net other_x other_bottom other_top other_terminals
    if {$this_net ne $other_net && $this_x < $other_x + 1.2 && $other_x < $this_x + 1.2 && $this_bottom < $other_top + 1.0 && $other_bottom < $this_top + 1.0} {
      puts stderr "stub of $this_net at $this_x ($this_terminals) meets $other_net at $other_x ($other_terminals)"
      incr errors
    }
  }
}

# buses
foreach net $buses {
  set bus_left [expr {[tcl::mathfunc::min {*}$bus_x($net)] - 0.5}]
  set bus_right [expr {[tcl::mathfunc::max {*}$bus_x($net)] + 0.5}]
  rect metal4 $bus_left [expr {$bus_y($net) - 0.4}] $bus_right [expr {$bus_y($net) + 0.4}]
  area $bus_left [expr {$bus_y($net) - 0.4}] [expr {$bus_left + 0.8}] [expr {$bus_y($net) + 0.4}]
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
