* =============================================================================
* settle_bisect.inc  Trim pin lead that a decision follows, by bisection
* =============================================================================
* Control lines. On entry the transient is stopped at t_search, 2 ns ahead
* of a clock edge of the 5 ns clock. The variable pin names the pin (source
* vset_$pin, node trim_$pin), and trip_low, band_low, trip_high and
* band_high give the upper edge and the band of the code with that pin low
* and high. Leaves settle_rise and settle_fall, and raises settle_worst,
* which the deck sets first. A lead runs from the pin's crossing of VDD/2 to
* the CLK pin's rising crossing.

let lead_longest = 4.5e-9
let lead_steps = 10
let ramp = 100e-12
let supply_now = v(vdda)[length(v(vdda)) - 1]
let half_now = supply_now / 2

* Cases: rising at index 0, falling at index 1
let trip_old = vector(2)
let trip_old[0] = trip_low
let trip_old[1] = trip_high
let trip_new = vector(2)
let trip_new[0] = trip_high
let trip_new[1] = trip_low
let band_old = vector(2)
let band_old[0] = band_low
let band_old[1] = band_high
let band_new = vector(2)
let band_new[0] = band_high
let band_new[1] = band_low
let pin_old = vector(2)
let pin_old[0] = 0
let pin_old[1] = supply_now
let pin_new = vector(2)
let pin_new[0] = supply_now
let pin_new[1] = 0

let input = vector(2) * 0
let new_high = vector(2) * 0
let lead_low = vector(2) * 0
let lead_high = vector(2) * 0
let skew = vector(2) * 0
let settle = vector(2) * 0

* Trial inputs. Each is the new code's trip point moved toward the old
* code's by the larger of 2 mV plus the new code's band and a quarter of the
* distance between the two, and the old code must decide it the other way
* with 2 mV to spare.
let distance = abs(trip_high - trip_low)
let case = 0
while case < 2
  let margin = 2e-3 + band_new[case]
  if distance / 4 > margin
    let margin = distance / 4
  end
  if trip_new[case] > trip_old[case]
    let input[case] = trip_new[case] - margin
    if input[case] < trip_old[case] + 2e-3
      echo "Error: the trial input of case $&case lies within 2 mV of the old code's trip point"
    end
  else
    let input[case] = trip_new[case] + margin
    let new_high[case] = 1
    if input[case] > trip_old[case] - band_old[case] - 2e-3
      echo "Error: the trial input of case $&case lies within 2 mV of the old code's band"
    end
  end
  let case = case + 1
end

* Lead-in period at the rising case's old code
alter vset_$pin pwl = [ 0 0 1 0 ]
let level = input[0]
alter vtest dc = $&level
let t_search = t_search + 5e-9
delete all
stop when time > $&t_search
resume

* The rising and falling cases take turns, so each trial starts from the
* code that the one before it set, held for at least 5 ns before its two
* clearing decisions
let round = 0
while round < lead_steps + 2
  let case = 0
  while case < 2
    set direction = rise
    if case = 1
      set direction = fall
    end

    * Longest lead, then none, then bisection
    let lead = (lead_low[case] + lead_high[case]) / 2
    if round = 0
      let lead = lead_longest
    end
    if round = 1
      let lead = 0
    end

    * Pin change ahead of the third edge
    let level = input[case]
    alter vtest dc = $&level
    let t_change = t_search + 12e-9 - lead + skew[case]
    let t_ramped = t_change + ramp
    let from_level = pin_old[case]
    let to_level = pin_new[case]
    alter vset_$pin pwl = [ 0 $&from_level $&t_change $&from_level $&t_ramped $&to_level 1 $&to_level ]

    * Two clearing decisions at the old code
    let t_search = t_search + 10e-9
    delete all
    stop when time > $&t_search
    resume
    let last = length(v(out)) - 1
    if abs(time[last] - t_search) > 0.5e-9
      echo "Error: the transient did not stop at $&t_search s"
    end
    let out_high = 0
    if v(out)[last] > half_now
      let out_high = 1
    end
    if out_high = new_high[case]
      echo "Error: the clearing decisions of a $direction trial already gave the new code's level"
    end

    * Trial
    let t_search = t_search + 5e-9
    delete all
    stop when time > $&t_search
    resume
    let last = length(v(out)) - 1
    if abs(time[last] - t_search) > 0.5e-9
      echo "Error: the transient did not stop at $&t_search s"
    end
    let out_high = 0
    if v(out)[last] > half_now
      let out_high = 1
    end

    * Lead at the pins. The measures are cleared first, because a failed
    * meas keeps its old value.
    let window_start = t_search - 15e-9
    let period_start = t_search - 5e-9
    unlet t_pin t_clock
    meas tran t_pin when v(trim_$pin)=$&half_now $direction=1 from=$&window_start to=$&t_search
    meas tran t_clock when v(clk)=$&half_now rise=1 from=$&period_start to=$&t_search
    let measured = t_clock - t_pin

    * The first trial of a case gives the skew of the pin against the clock,
    * which later trials take off
    if round = 0
      let skew[case] = measured - lead
    else
      if abs(measured - lead) > 20e-12
        echo "Error: a $direction change came $&measured s ahead of the edge, not $&lead s"
      end
    end

    * Bisection
    if out_high = new_high[case]
      let lead_high[case] = lead
      let settle[case] = measured
      if round = 1
        echo "Error: the decision follows a $direction change that comes with the clock edge"
      end
    else
      let lead_low[case] = lead
      if round = 0
        echo "Error: the decision does not follow a $direction change 4.5 ns ahead of the edge"
      end
    end
    let case = case + 1
  end
  let round = round + 1
end

let settle_rise = settle[0]
let settle_fall = settle[1]
let input_rise = input[0]
let input_fall = input[1]
if settle_rise > settle_worst
  let settle_worst = settle_rise
end
if settle_fall > settle_worst
  let settle_worst = settle_fall
end
