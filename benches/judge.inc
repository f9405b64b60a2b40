* =============================================================================
* judge.inc  Decisions and OUT levels at every capture edge
* =============================================================================
* Control lines, run after the transient. Needs the vectors half (VDD/2),
* first_edge (first capture edge judged, counted from 1) and last_edge.
* Every capture that sees READY high must hold the right decision of the
* previous edge, and OUT must be within 10% of a rail at every capture.
* Adds to the vector errors and counts the judged decisions in judged.

let edge = first_edge
while edge <= last_edge
  let previous = edge - 1
  meas tran t_capture when v(clk)=$&half rise=$&edge
  meas tran t_decision when v(clk)=$&half rise=$&previous
  let t_after = t_capture + 1n
  meas tran ready_seen find v(ready) at=$&t_capture
  meas tran out_seen find v(out) at=$&t_capture
  meas tran input_seen find v(vdiff) at=$&t_decision
  meas tran q_seen find v(q) at=$&t_after

  if (out_seen > 0.2 * half) & (out_seen < 1.8 * half)
    echo "capture $&edge: OUT at $&out_seen V, away from its rails"
    let errors = errors + 1
  end

  if ready_seen > half
    let judged = judged + 1
    let input_mv = input_seen * 1e3
    echo "decision at capture $&edge: input $&input_mv mV, captured $&q_seen V"
    if ((input_seen > 0) & (q_seen < half)) | ((input_seen < 0) & (q_seen > half))
      echo "capture $&edge: input $&input_seen V decided as $&q_seen V"
      let errors = errors + 1
    end
  end
  let edge = edge + 1
end
