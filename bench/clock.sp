clock generator timing and power
* ----------------------------------------------------------------------
* clock.sp  astep_clock edges, gaps and supply power
* ----------------------------------------------------------------------

XDUT vdd 0 clk cal p1 p1b p1a p1ab p2 p2b ckc ckf cals astep_clock

* ----------------------------------------------------------------------
* Supply, clock and CAL
* ----------------------------------------------------------------------

VDD   vdd   0  {vdd}
VCLK  clks  0  pulse 0 {vdd} 20n 200p 200p {0.5/fclk-200p} {1/fclk}
RCLK  clks  clk  50
VCAL  cals_src 0 pwl 0 {vdd} 225n {vdd} 225.2n 0
RCAL  cals_src cal 1k
CCAL  cal   0  5f

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* Switch gates of 1 pF a net, 15 coarse and 31 fine comparator clocks of
* 30 fF plus wiring, and the DAC select lines.

XL1   p1    0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL2   p1b   0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL3   p1a   0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL4   p1ab  0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL5   p2    0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL6   p2b   0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL7   ckc   0  sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
XL8   ckf   0  sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9
XL9   cals  0  sky130_fd_pr__cap_mim_m3_1 w=7.1  l=7.1

.tran 10p 430n
.save v(clk) v(cal) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(ckc) v(ckf) v(cals) i(vdd)

* ----------------------------------------------------------------------
* Edges of the second cycle
* ----------------------------------------------------------------------

.meas tran clk_r   when v(clk)='vdd/2'  rise=2
.meas tran clk_f   when v(clk)='vdd/2'  fall=2
.meas tran ckf_r   when v(ckf)='vdd/2'  rise=1 td=219n
.meas tran ckf_f   when v(ckf)='vdd/2'  fall=1 td=319n
.meas tran p1a_r   when v(p1a)='vdd/2'  rise=1 td=219n
.meas tran p1a_f   when v(p1a)='vdd/2'  fall=1 td=319n
.meas tran p1ab_f  when v(p1ab)='vdd/2' fall=1 td=219n
.meas tran p1ab_r  when v(p1ab)='vdd/2' rise=1 td=319n
.meas tran p1_r    when v(p1)='vdd/2'   rise=1 td=219n
.meas tran p1_f    when v(p1)='vdd/2'   fall=1 td=319n
.meas tran p1b_f   when v(p1b)='vdd/2'  fall=1 td=219n
.meas tran p1b_r   when v(p1b)='vdd/2'  rise=1 td=319n
.meas tran ckc_f   when v(ckc)='vdd/2'  fall=1 td=219n
.meas tran ckc_r   when v(ckc)='vdd/2'  rise=1 td=319n
.meas tran p2_f    when v(p2)='vdd/2'   fall=1 td=219n
.meas tran p2_r    when v(p2)='vdd/2'   rise=1 td=319n
.meas tran p2b_r   when v(p2b)='vdd/2'  rise=1 td=219n
.meas tran p2b_f   when v(p2b)='vdd/2'  fall=1 td=319n
.meas tran cals_f  when v(cals)='vdd/2' fall=1 td=219n

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

.meas tran ckf_rise_after_clk_ns      param='(ckf_r-clk_r)*1e9'
.meas tran ckf_fall_after_clk_ns      param='(ckf_f-clk_f)*1e9'
.meas tran p1a_rise_after_clk_ns      param='(p1a_r-clk_r)*1e9'
.meas tran p1a_fall_after_clk_ns      param='(p1a_f-clk_f)*1e9'
.meas tran p1_rise_after_clk_ns       param='(p1_r-clk_r)*1e9'
.meas tran p1_fall_after_clk_ns       param='(p1_f-clk_f)*1e9'
.meas tran ckc_rise_after_clk_ns      param='(ckc_r-clk_f)*1e9'
.meas tran ckc_fall_after_clk_ns      param='(ckc_f-clk_r)*1e9'
.meas tran p2_rise_after_clk_ns       param='(p2_r-clk_f)*1e9'
.meas tran p2_fall_after_clk_ns       param='(p2_f-clk_r)*1e9'
.meas tran cals_after_clk_fall_ns     param='(cals_f-clk_f)*1e9'

* A switch conducts while its true gate is high or its complement low.
.meas tran gap_rise_ns  param='(min(p1_r,p1b_f)-max(p2_f,p2b_r))*1e9'
.meas tran gap_fall_ns  param='(min(p2_r,p2b_f)-max(p1_f,p1b_r))*1e9'
.meas tran nonoverlap_ns              param='min(gap_rise_ns,gap_fall_ns)'
.meas tran p1a_lead_ns                param='(min(p1_f,p1b_r)-max(p1a_f,p1ab_r))*1e9'
.meas tran ckc_rise_after_p1_fall_ns  param='(ckc_r-max(p1_f,p1b_r))*1e9'
.meas tran p2_rise_after_ckc_rise_ns  param='(min(p2_r,p2b_f)-ckc_r)*1e9'
.meas tran complement_skew_ns         param='max(max(abs(p1_r-p1b_f),abs(p1_f-p1b_r)),max(max(abs(p1a_r-p1ab_f),abs(p1a_f-p1ab_r)),max(abs(p2_r-p2b_f),abs(p2_f-p2b_r))))*1e9'

.meas tran ckf_tr   trig v(ckf) val='0.1*vdd' rise=1 td=219n targ v(ckf) val='0.9*vdd' rise=1 td=219n
.meas tran ckf_tf   trig v(ckf) val='0.9*vdd' fall=1 td=219n targ v(ckf) val='0.1*vdd' fall=1 td=219n
.meas tran p1a_tr   trig v(p1a) val='0.1*vdd' rise=1 td=219n targ v(p1a) val='0.9*vdd' rise=1 td=219n
.meas tran p1a_tf   trig v(p1a) val='0.9*vdd' fall=1 td=219n targ v(p1a) val='0.1*vdd' fall=1 td=219n
.meas tran p1ab_tr  trig v(p1ab) val='0.1*vdd' rise=1 td=219n targ v(p1ab) val='0.9*vdd' rise=1 td=219n
.meas tran p1ab_tf  trig v(p1ab) val='0.9*vdd' fall=1 td=219n targ v(p1ab) val='0.1*vdd' fall=1 td=219n
.meas tran p1_tr    trig v(p1) val='0.1*vdd' rise=1 td=219n targ v(p1) val='0.9*vdd' rise=1 td=219n
.meas tran p1_tf    trig v(p1) val='0.9*vdd' fall=1 td=219n targ v(p1) val='0.1*vdd' fall=1 td=219n
.meas tran p1b_tr   trig v(p1b) val='0.1*vdd' rise=1 td=219n targ v(p1b) val='0.9*vdd' rise=1 td=219n
.meas tran p1b_tf   trig v(p1b) val='0.9*vdd' fall=1 td=219n targ v(p1b) val='0.1*vdd' fall=1 td=219n
.meas tran ckc_tr   trig v(ckc) val='0.1*vdd' rise=1 td=219n targ v(ckc) val='0.9*vdd' rise=1 td=219n
.meas tran ckc_tf   trig v(ckc) val='0.9*vdd' fall=1 td=219n targ v(ckc) val='0.1*vdd' fall=1 td=219n
.meas tran p2_tr    trig v(p2) val='0.1*vdd' rise=1 td=219n targ v(p2) val='0.9*vdd' rise=1 td=219n
.meas tran p2_tf    trig v(p2) val='0.9*vdd' fall=1 td=219n targ v(p2) val='0.1*vdd' fall=1 td=219n
.meas tran p2b_tr   trig v(p2b) val='0.1*vdd' rise=1 td=219n targ v(p2b) val='0.9*vdd' rise=1 td=219n
.meas tran p2b_tf   trig v(p2b) val='0.9*vdd' fall=1 td=219n targ v(p2b) val='0.1*vdd' fall=1 td=219n
.meas tran edge_max_ns                param='max(ckf_tr,max(ckf_tf,max(p1a_tr,max(p1a_tf,max(p1ab_tr,max(p1ab_tf,max(p1_tr,max(p1_tf,max(p1b_tr,max(p1b_tf,max(ckc_tr,max(ckc_tf,max(p2_tr,max(p2_tf,max(p2b_tr,p2b_tf)))))))))))))))*1e9'

.meas tran ivdd avg i(vdd) from=220n to=420n
.meas tran power_uw                   param='-ivdd*vdd*1e6'

.end
