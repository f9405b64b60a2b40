* =============================================================================
* decision_times.inc  Slowest and fastest OUT edge after a clock edge
* =============================================================================
* Control lines, run after the transient. Needs the vectors half (VDD/2),
* first_edge (first CLK edge whose decision counts) and last_edge. A decision
* that moved OUT between two rising edges is timed from the first of them;
* one that left OUT where it was is not timed. Leaves decision_max_ns,
* decision_min_ns and timed.

let decision_max_ns = 0
let decision_min_ns = 1e3
let timed = 0
let edge = first_edge
while edge < last_edge
  let following = edge + 1
  meas tran t_start when v(clk)=$&half rise=$&edge
  meas tran t_end when v(clk)=$&half rise=$&following
  meas tran out_start find v(out) at=$&t_start
  meas tran out_end find v(out) at=$&t_end

  if (out_start - half) * (out_end - half) < 0
    meas tran t_cross when v(out)=$&half cross=1 from=$&t_start to=$&t_end
    let taken_ns = (t_cross - t_start) * 1e9
    let timed = timed + 1
    if taken_ns > decision_max_ns
      let decision_max_ns = taken_ns
    end
    if taken_ns < decision_min_ns
      let decision_min_ns = taken_ns
    end
  end
  let edge = edge + 1
end

if timed = 0
  echo "Error: no decision moved OUT between edges $&first_edge and $&last_edge"
end
