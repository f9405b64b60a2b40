* =============================================================================
* kick_peaks.inc  Largest pin disturbance after each clock edge
* =============================================================================
* Control lines, run after the transient. Needs the nodes inp, inn, inp_src
* and inn_src and the vectors t_rise, t_fall and t_next (the rising edge,
* the falling edge and the end of the period). Leaves the signed peaks
* peak_rise_p, peak_rise_n, peak_rise_d, peak_fall_p, peak_fall_n and
* peak_fall_d in mV, the worst pin in kick_mv and the worst difference in
* kick_diff_mv.

let kick_p = v(inp) - v(inp_src)
let kick_n = v(inn) - v(inn_src)
let kick_d = kick_p - kick_n

* Largest excursion of each in each phase
foreach signal p n d
  meas tran low_rise_$signal min kick_$signal from=$&t_rise to=$&t_fall
  meas tran high_rise_$signal max kick_$signal from=$&t_rise to=$&t_fall
  meas tran low_fall_$signal min kick_$signal from=$&t_fall to=$&t_next
  meas tran high_fall_$signal max kick_$signal from=$&t_fall to=$&t_next
end
foreach case rise_p rise_n rise_d fall_p fall_n fall_d
  let peak_$case = high_$case * 1e3
  if abs(low_$case) > abs(high_$case)
    let peak_$case = low_$case * 1e3
  end
end

* Worst pin and worst difference
let kick_mv = 0
foreach case rise_p rise_n fall_p fall_n
  if abs(peak_$case) > kick_mv
    let kick_mv = abs(peak_$case)
  end
end
let kick_diff_mv = abs(peak_rise_d)
if abs(peak_fall_d) > kick_diff_mv
  let kick_diff_mv = abs(peak_fall_d)
end
