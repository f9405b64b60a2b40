* =============================================================================
* power_window.inc  Supply power over ten alternating decisions
* =============================================================================
* Control lines. On entry the transient is stopped at t_search, 2 ns ahead of
* a clock edge, trip holds the trip point and swing the input step. Runs
* twelve decisions at swing either side of the trip point and averages the
* supply current over the last ten periods, from t_start. Leaves the power
* in power_window_uw.

let sign = 1
let period_count = 0
while period_count < 12
  let level = trip + sign * swing
  alter vtest dc = $&level
  let t_search = t_search + 5e-9
  delete all
  stop when time > $&t_search
  resume

  let last = length(v(out)) - 1
  if abs(time[last] - t_search) > 0.5e-9
    echo "Error: the transient did not stop at $&t_search s"
  end
  let sign = -sign
  let period_count = period_count + 1
end
let t_end = t_start + 50e-9

* The window must hold five rises of OUT, one every other decision, and the
* power rests on that measure, so a macro that stops deciding voids the run
* instead of reporting a low power. The measures of the previous window are
* cleared first, because a failed meas keeps its old value.
unlet idd_window fifth_rise
meas tran idd_window avg i(vmacro) from=$&t_start to=$&t_end
meas tran fifth_rise when v(out)=$&half rise=5 td=$&t_start
let power_window_uw = -idd_window * v(vdda)[0] * 1e6 + 0 * fifth_rise
