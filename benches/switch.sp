EMBER-LATCH input switch on-resistance at 0.9 V
* =============================================================================
* switch.sp  On-resistance of each input gate, both ends at 0.9 V
* =============================================================================
* Small-signal conductance at 10 MHz, taken from the real part of the
* current that a 1 V AC source at INP_I or INN_I drives through the gate.

.include ../ip/el_switch.spice

vsupply   vdda   0  {vdd}
vcal      cal    0  0
vinp      inp    0  0.9
vinn      inn    0  0.9
vvcm      vcm    0  0.9
vprobe_p  inp_i  0  dc 0.9 ac 1
vprobe_n  inn_i  0  dc 0.9 ac 0

xswitch   inp inn vcm cal inp_i inn_i vdda 0  el_switch

.control
let ron_max_kohm = 0
let ron_series_p_kohm = 0
let ron_series_n_kohm = 0
let ron_shunt_p_kohm = 0
let ron_shunt_n_kohm = 0
let high = 0
op
let high = v(vdda)

* Series gates, CAL low
ac lin 1 10meg 10meg
let ron_series_p_kohm = 1e-3 / real(-i(vprobe_p))
alter vprobe_p ac = 0
alter vprobe_n ac = 1
ac lin 1 10meg 10meg
let ron_series_n_kohm = 1e-3 / real(-i(vprobe_n))

* Shunt gates, CAL high
alter vcal = $&high
ac lin 1 10meg 10meg
let ron_shunt_n_kohm = 1e-3 / real(-i(vprobe_n))
alter vprobe_n ac = 0
alter vprobe_p ac = 1
ac lin 1 10meg 10meg
let ron_shunt_p_kohm = 1e-3 / real(-i(vprobe_p))

foreach gate ron_series_p_kohm ron_series_n_kohm ron_shunt_p_kohm ron_shunt_n_kohm
  print $gate
  if $gate > ron_max_kohm
    let ron_max_kohm = $gate
  end
end
print ron_max_kohm
.endc

.end
