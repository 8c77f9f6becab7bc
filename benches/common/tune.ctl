.control
* keep every state vector in the const plot, which every later plot can read
set curplot=const
let tune_converged = 0
let tune_steps = 0
let tune_vtune = 0
let tune_f0 = 0
let tune_f0_error_percent = 100
let tune_q = 0
let tune_gain = 0
* secant steps after the first guess, f0 tolerance, fine grid
let tune_step_limit = 8
let tune_tolerance = 1e-3
let tune_span = 0.12
let tune_points = 241
let tune_coarse_start = tune_target/20
let tune_coarse_stop = tune_target*20
* first guess near the tuned vtune of every corner, and the vtune near vb where the cells' conductance vanishes
let tune_start = 2.6
let tune_origin = 2.13
let tune_vtune_trial = max(tune_low, min(tune_high, tune_start))
let tune_vtune_last = 0
let tune_residual_last = 0
let tune_vtune_low = 0
let tune_residual_low = 0
let tune_vtune_high = 0
let tune_residual_high = 0
let tune_have_low = 0
let tune_have_high = 0
let tune_side = 0
let tune_residual = 0
let tune_center = 0
let tune_pass = 0
let tune_done = 0
while tune_done = 0
* round to 10 uV, since the value reaches alterparam with six digits
  let tune_vtune_trial = floor(tune_vtune_trial*1e5 + 0.5)/1e5
* alter would keep the circuit, but its operating points then take twice as long
  alterparam vtune=$&tune_vtune_trial
  reset
  let tune_steps = tune_steps + 1
  let tune_found = 0
  let tune_edge = 0
  let tune_peak = 0
  let tune_quality_factor = 0
  let tune_coarse_done = 0
  let tune_coarse_needed = 0
  if tune_center = 0
    let tune_coarse_needed = 1
  end
  let tune_scanning = 1
  while tune_scanning = 1
    if tune_coarse_needed = 1
      ac dec 20 {$&tune_coarse_start} {$&tune_coarse_stop}
* keep the division finite when the input carries no ac drive
      let tune_ratio = mag(v(bpp)-v(bpn))/(mag(v(inp)-v(inn)) + 1e-30)
      let tune_drive = vecmin(mag(v(inp)-v(inn)))
      let tune_count = length(tune_ratio)
      let tune_index = vecmin(vector(tune_count) + tune_count*(tune_ratio lt vecmax(tune_ratio)))
      let tune_coarse = real(frequency[tune_index])
      let tune_edge = (tune_index eq 0) + (tune_index eq (tune_count - 1))
      set tune_plot=$curplot
      set curplot=const
      let tune_drive={$tune_plot}.tune_drive
      let tune_peak_frequency={$tune_plot}.tune_coarse
      let tune_center={$tune_plot}.tune_coarse
      let tune_edge={$tune_plot}.tune_edge
      destroy {$tune_plot}
      set curplot=const
      let tune_coarse_done = 1
      let tune_coarse_needed = 0
      if tune_edge > 0
        let tune_scanning = 0
      end
    end
    if tune_scanning = 1
      let tune_fine_start = tune_center*(1 - tune_span)
      let tune_fine_stop = tune_center*(1 + tune_span)
      ac lin {$&tune_points} {$&tune_fine_start} {$&tune_fine_stop}
      let tune_ratio = mag(v(bpp)-v(bpn))/(mag(v(inp)-v(inn)) + 1e-30)
      let tune_drive = vecmin(mag(v(inp)-v(inn)))
      let tune_frequency = real(frequency)
      let tune_count = length(tune_ratio)
      let tune_order = vector(tune_count)
      let tune_index = vecmin(tune_order + tune_count*(tune_ratio lt vecmax(tune_ratio)))
      let tune_top = tune_frequency[tune_index]
      let tune_peak = tune_ratio[tune_index]
      let tune_found = (tune_index gt 0)*(tune_index lt (tune_count - 1))
      let tune_quality_factor = 0
      if tune_found = 1
* parabola through the largest point and its neighbours
        let tune_below = tune_index - 1
        let tune_above = tune_index + 1
        let tune_ratio_below = tune_ratio[tune_below]
        let tune_ratio_middle = tune_ratio[tune_index]
        let tune_ratio_above = tune_ratio[tune_above]
        let tune_grid_step = tune_frequency[tune_above] - tune_frequency[tune_index]
        let tune_delta = 0.5*(tune_ratio_below - tune_ratio_above)/(tune_ratio_below - 2*tune_ratio_middle + tune_ratio_above)
        let tune_top = tune_frequency[tune_index] + tune_delta*tune_grid_step
        let tune_peak = tune_ratio_middle - 0.25*(tune_ratio_below - tune_ratio_above)*tune_delta
        let tune_level = tune_peak/sqrt(2)
* nearest points under the -3 dB level on either side of the peak
        let tune_lower_index = vecmax((tune_order + 1)*(tune_ratio lt tune_level)*(tune_order lt tune_index)) - 1
        let tune_upper_index = vecmin(tune_order + 2*tune_count*((tune_ratio ge tune_level) | (tune_order le tune_index)))
        let tune_lower = 0
        let tune_upper = 0
        if tune_lower_index >= 0
          let tune_neighbour = tune_lower_index + 1
          let tune_lower = tune_frequency[tune_lower_index] + (tune_level - tune_ratio[tune_lower_index])/(tune_ratio[tune_neighbour] - tune_ratio[tune_lower_index])*tune_grid_step
        end
        if tune_upper_index < tune_count
          let tune_neighbour = tune_upper_index - 1
          let tune_upper = tune_frequency[tune_neighbour] + (tune_ratio[tune_neighbour] - tune_level)/(tune_ratio[tune_neighbour] - tune_ratio[tune_upper_index])*tune_grid_step
        end
        if tune_lower > 0
          if tune_upper > tune_lower
            let tune_quality_factor = tune_top/(tune_upper - tune_lower)
          end
        end
      end
      set tune_plot=$curplot
      set curplot=const
      let tune_drive={$tune_plot}.tune_drive
      let tune_found={$tune_plot}.tune_found
      let tune_peak_frequency={$tune_plot}.tune_top
      let tune_peak={$tune_plot}.tune_peak
      let tune_quality_factor={$tune_plot}.tune_quality_factor
      destroy {$tune_plot}
      set curplot=const
      let tune_scanning = 0
* a peak at the edge of the fine grid was not where the last step aimed: find it on the coarse grid
      if tune_found = 0
        if tune_coarse_done = 0
          let tune_coarse_needed = 1
          let tune_scanning = 1
        end
      end
    end
  end
  let tune_residual = tune_peak_frequency - tune_target
  echo tune pass {$&tune_pass} vtune {$&tune_vtune_trial} V peak {$&tune_peak_frequency} Hz gain {$&tune_peak} q {$&tune_quality_factor}
  if tune_drive <= 0
    echo tune search failed: the input pins inp inn carry no ac drive
    let tune_done = 1
  end
  if tune_done = 0
    if abs(tune_residual) <= tune_tolerance*tune_target
      let tune_done = 1
      if tune_found = 1
        if tune_quality_factor > 0
          let tune_converged = 1
        end
      end
      if tune_converged = 0
        echo tune search failed: the peak is at the target but its -3 dB points are outside the fine grid
      end
    end
  end
  if tune_done = 0
    if tune_pass >= tune_step_limit
      echo tune search failed: no convergence within the step limit
      let tune_done = 1
    end
  end
  if tune_done = 0
* illinois rule once the target is bracketed, halve the kept end when one end is kept twice
    let tune_bracketed = tune_have_low*tune_have_high
    if tune_residual < 0
      if tune_bracketed = 1
        if tune_side = -1
          let tune_residual_high = tune_residual_high/2
        end
      end
      let tune_vtune_low = tune_vtune_trial
      let tune_residual_low = tune_residual
      let tune_have_low = 1
      let tune_side = -1
    else
      if tune_bracketed = 1
        if tune_side = 1
          let tune_residual_low = tune_residual_low/2
        end
      end
      let tune_vtune_high = tune_vtune_trial
      let tune_residual_high = tune_residual
      let tune_have_high = 1
      let tune_side = 1
    end
    if tune_have_low*tune_have_high = 1
      let tune_next = tune_vtune_low - tune_residual_low*(tune_vtune_high - tune_vtune_low)/(tune_residual_high - tune_residual_low)
    else
      if tune_pass = 0
* f0 grows about in proportion to vtune - tune_origin
        let tune_next = tune_origin + (tune_vtune_trial - tune_origin)*tune_target/tune_peak_frequency
      else
        if tune_residual = tune_residual_last
          echo tune search failed: the peak does not move with vtune
          let tune_done = 1
          let tune_next = tune_vtune_trial
        else
          let tune_next = tune_vtune_trial - tune_residual*(tune_vtune_trial - tune_vtune_last)/(tune_residual - tune_residual_last)
        end
      end
    end
    let tune_vtune_last = tune_vtune_trial
    let tune_residual_last = tune_residual
    let tune_center = tune_target
    if tune_next > tune_high
      if tune_vtune_trial >= tune_high
        echo tune search failed: the peak is below the target at tune_high
        let tune_done = 1
      end
      let tune_next = tune_high
      let tune_center = 0
    end
    if tune_next < tune_low
      if tune_vtune_trial <= tune_low
        echo tune search failed: the peak is above the target at tune_low
        let tune_done = 1
      end
      let tune_next = tune_low
      let tune_center = 0
    end
    if tune_done = 0
      let tune_vtune_trial = tune_next
    end
  end
  let tune_pass = tune_pass + 1
end
let tune_vtune = tune_vtune_trial
let tune_f0 = tune_peak_frequency
let tune_f0_error_percent = 100*abs(tune_residual)/tune_target
let tune_q = tune_quality_factor
let tune_gain = tune_peak
if tune_converged = 0
  echo error: the tuning search did not converge and the bench stops before any figure
  quit 1
end
.endc
