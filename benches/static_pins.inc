* =============================================================================
* static_pins.inc  Control and trim pins held by kit buffers
* =============================================================================

* Levels as 0 or 1, set by the deck; PD rises at t_sleep
vset_pd   set_pd   0  pwl(0 0 {t_sleep} 0 {t_sleep+100p} {vdd})
vset_cal  set_cal  0  {pin_cal*vdd}
vset_s    set_s    0  {pin_s*vdd}
vset_m3   set_m3   0  {pin_m3*vdd}
vset_m2   set_m2   0  {pin_m2*vdd}
vset_m1   set_m1   0  {pin_m1*vdd}
vset_m0   set_m0   0  {pin_m0*vdd}

* Pin drivers
xdrv_pd   set_pd   0 0 vddd vddd pd       sky130_fd_sc_hd__buf_2
xdrv_cal  set_cal  0 0 vddd vddd cal      sky130_fd_sc_hd__buf_2
xdrv_s    set_s    0 0 vddd vddd trim_s   sky130_fd_sc_hd__buf_2
xdrv_m3   set_m3   0 0 vddd vddd trim_m3  sky130_fd_sc_hd__buf_2
xdrv_m2   set_m2   0 0 vddd vddd trim_m2  sky130_fd_sc_hd__buf_2
xdrv_m1   set_m1   0 0 vddd vddd trim_m1  sky130_fd_sc_hd__buf_2
xdrv_m0   set_m0   0 0 vddd vddd trim_m0  sky130_fd_sc_hd__buf_2
