* ============================================================================
* controller.inc  Calibration controller co-simulated on the macro pins
* ============================================================================

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

* One threshold at VDD/2, so every clock edge is counted once
actl_adc  [clk rst_n en recal out]  [ctl_clk ctl_rst_n ctl_en ctl_recal ctl_comp]  ctl_adc
.model ctl_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* Controller delay stands for a flip-flop's clock-to-output time
actl      [ctl_clk ctl_rst_n ctl_en ctl_recal ctl_comp]
+         [ctl_pd ctl_cal ctl_s ctl_m3 ctl_m2 ctl_m1 ctl_m0 ctl_ready]  ctl_cosim
.model ctl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/el_cal_cosim.vvp"] delay=0.3n)

actl_dac  [ctl_pd ctl_cal ctl_s ctl_m3 ctl_m2 ctl_m1 ctl_m0 ctl_ready]
+         [ctl_pd_a ctl_cal_a ctl_s_a ctl_m3_a ctl_m2_a ctl_m1_a ctl_m0_a ctl_ready_a]  ctl_dac
.model ctl_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* ----------------------------------------------------------------------------
* Pin drivers
* ----------------------------------------------------------------------------

xdrv_pd     ctl_pd_a     0 0 vddd vddd  pd       sky130_fd_sc_hd__buf_2
xdrv_cal    ctl_cal_a    0 0 vddd vddd  cal      sky130_fd_sc_hd__buf_2
xdrv_s      ctl_s_a      0 0 vddd vddd  trim_s   sky130_fd_sc_hd__buf_2
xdrv_m3     ctl_m3_a     0 0 vddd vddd  trim_m3  sky130_fd_sc_hd__buf_2
xdrv_m2     ctl_m2_a     0 0 vddd vddd  trim_m2  sky130_fd_sc_hd__buf_2
xdrv_m1     ctl_m1_a     0 0 vddd vddd  trim_m1  sky130_fd_sc_hd__buf_2
xdrv_m0     ctl_m0_a     0 0 vddd vddd  trim_m0  sky130_fd_sc_hd__buf_2
xdrv_ready  ctl_ready_a  0 0 vddd vddd  ready    sky130_fd_sc_hd__buf_1
