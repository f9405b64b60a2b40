* =============================================================================
* capture_bisect.inc  One edge of the captured trip point by bisection
* =============================================================================
* Control lines, entered and left as trip_bisect.inc, with lo, hi, steps
* and clear_level. A trial is decided by q after its capture edge, the edge
* that follows the trial's own. That edge also starts the next clearing
* decision, and q holds the capture until the edge after it, so q is read
* at the end of the clearing period. Leaves the captured trip point in trip
* and the final trial's distance in capture_last, and raises capture_worst,
* which the deck sets first. A distance is that of OUT from its nearer rail
* 50 ps ahead of the capture edge, over the supply.

let window_low = lo
let window_high = hi
let capture_last = 0

* Clearing decision of the first trial
alter vtest dc = $&clear_level
let t_search = t_search + 5e-9
delete all
stop when time > $&t_search
resume

let step = 0
while step < steps
  let mid = (lo + hi) / 2

  * Trial
  alter vtest dc = $&mid
  let t_search = t_search + 5e-9
  delete all
  stop when time > $&t_search
  resume

  * Clearing decision, started by the capture edge
  alter vtest dc = $&clear_level
  let t_search = t_search + 5e-9
  delete all
  stop when time > $&t_search
  resume

  let last = length(v(q)) - 1
  if abs(time[last] - t_search) > 0.5e-9
    echo "Error: the transient did not stop at $&t_search s"
  end
  let supply_now = v(vdda)[last]
  let half_now = supply_now / 2

  * OUT ahead of the capture edge. The measures are cleared first, because a
  * failed meas keeps its old value.
  let period_start = t_search - 5e-9
  unlet t_capture out_ahead
  meas tran t_capture when v(clk)=$&half_now rise=1 from=$&period_start to=$&t_search
  let t_ahead = t_capture - 50e-12
  meas tran out_ahead find v(out) at=$&t_ahead
  let capture_last = abs(out_ahead) / supply_now
  if out_ahead > half_now
    let capture_last = abs(supply_now - out_ahead) / supply_now
  end
  if capture_last > capture_worst
    let capture_worst = capture_last
  end

  * Level captured
  if v(q)[last] > half_now
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = (lo + hi) / 2

* A result at the window's ends means the captured edge was not bracketed
let end_margin = (window_high - window_low) / 1000
if (trip < window_low + end_margin) | (trip > window_high - end_margin)
  echo "Error: the captured trip point lies at an end of its window"
end
