* =============================================================================
* clk_charge.inc  Charge into the CLK pin per edge, as a capacitance
* =============================================================================
* Control lines, run after the transient. Needs the vectors half (VDD/2),
* first_edge and last_edge (rising edges of v(clk), counted from 1) and the
* probe vclk_pin in series with the pin. Each rising edge's charge is the
* integral of the pin current from 0.3 ns before the edge to 0.3 ns before
* the following falling edge; each falling edge's from 0.3 ns before it to
* 0.3 ns before the next rising edge. Leaves clk_charge_fc (mean charge per
* rising edge), clk_cap_ff (that charge over the supply), clk_cap_fall_ff
* (the falling edges' charge over the supply) and clk_power_uw (the
* driver's power into the pin at the period of the last edge measured).

let supply = 2 * half
let charge_rise = 0
let charge_fall = 0
let counted = 0
let edge = first_edge
while edge <= last_edge
  let following = edge + 1
  meas tran t_rise when v(clk)=$&half rise=$&edge
  meas tran t_fall when v(clk)=$&half fall=$&edge
  meas tran t_next when v(clk)=$&half rise=$&following
  if (t_fall < t_rise) | (t_next < t_fall)
    echo "Error: the edges of CLK around rise $&edge are out of order"
  end
  let rise_from = t_rise - 0.3e-9
  let rise_to = t_fall - 0.3e-9
  let fall_to = t_next - 0.3e-9
  meas tran q_rise integ i(vclk_pin) from=$&rise_from to=$&rise_to
  meas tran q_fall integ i(vclk_pin) from=$&rise_to to=$&fall_to
  let charge_rise = charge_rise + q_rise
  let charge_fall = charge_fall + q_fall
  let counted = counted + 1
  let edge = edge + 1
end

if counted < 1
  echo "Error: no clock edge was measured"
end
let period = t_next - t_rise
let clk_charge_fc = charge_rise / counted * 1e15
let clk_cap_ff = clk_charge_fc / supply
let clk_cap_fall_ff = -charge_fall / counted * 1e15 / supply
let clk_power_uw = clk_charge_fc * 1e-15 * supply / period * 1e6
