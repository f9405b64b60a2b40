* =============================================================================
* trim_sweep.inc  Trip point at every trim code, and its steps
* =============================================================================
* Control lines. On entry the transient is stopped at t_search, 2 ns ahead of
* a clock edge of the 5 ns clock, and the deck holds the pin sources vset_s
* and vset_m3 to vset_m0. Code 0 is set with TRIM_S low. Every trial follows
* a decision at -150 mV, so every code is measured on the upper edge of the
* unresolved band.
*
* Each code after -15 is searched in a narrow window placed from the previous
* trip point and step. A result in the outermost bin of that window may lie
* outside it, so that code is searched again over +-80 mV. With every code
* retried the sweep takes 585 steps of two decisions, 5.85 us after entry,
* and the transient's stop time must allow for that.

let high = v(vdda)[0]
let trips = vector(31) * 0
let retried_codes = 0

let index = 0
while index < 31
  let code = index - 15

  * Trim pins
  let level = 0
  if code > 0
    let level = high
  end
  alter vset_s dc = $&level
  let rest = abs(code)
  let bit = 3
  let weight = 8
  while bit >= 0
    let level = 0
    if rest >= weight
      let level = high
      let rest = rest - weight
    end
    alter vset_m$&bit dc = $&level
    let bit = bit - 1
    let weight = weight / 2
  end

  * Narrow window
  let full_search = 1
  if index > 0
    let previous = trips[index - 1]
    * The step into code -14 has no forerunner, so its window is wider
    if index = 1
      let lo = previous
      let hi = previous + 5.12e-3
      let steps = 8
    else
      let predicted = 2 * previous - trips[index - 2]
      let lo = predicted - 0.64e-3
      let hi = predicted + 0.64e-3
      let steps = 6
    end
    let window_low = lo
    let window_high = hi
    let clear_level = -150e-3
    .include trip_bisect.inc
    let full_search = 0
    if (lo < window_low + (hi - lo) / 2) | (hi > window_high - (hi - lo) / 2)
      let full_search = 1
      let retried_codes = retried_codes + 1
    end
  end

  * Full window for code -15 and for a retry
  if full_search = 1
    .include trip_search.inc
  end

  let trips[index] = trip
  let index = index + 1
end

* Steps
let nonmonotonic_steps = 0
let smallest_step_mv = (trips[1] - trips[0]) * 1e3
let smallest_step_code = -14
let largest_step_mv = smallest_step_mv
let index = 1
while index < 31
  let step_mv = (trips[index] - trips[index - 1]) * 1e3
  * A step within two bins of the search (0.04 mV) is not counted as a move
  * up, so a bank that does nothing cannot pass on the search's own jitter
  if step_mv <= 0.04
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  if step_mv < smallest_step_mv
    let smallest_step_mv = step_mv
    let smallest_step_code = index - 15
  end
  if step_mv > largest_step_mv
    let largest_step_mv = step_mv
  end
  let index = index + 1
end
let range_up_mv = (trips[30] - trips[15]) * 1e3
let range_down_mv = (trips[15] - trips[0]) * 1e3

* Figures
print nonmonotonic_steps
print smallest_step_mv
print smallest_step_code
print largest_step_mv
print range_up_mv
print range_down_mv
print retried_codes
set suffix = _mv
let index = 0
while index < 31
  let code = index - 15
  let magnitude = abs(code)
  set side = ""
  if code < 0
    set side = m
  end
  if code > 0
    set side = p
  end
  set name = trip_$side$&magnitude$suffix
  let $name = trips[index] * 1e3
  print $name
  let index = index + 1
end
