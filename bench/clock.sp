clock generator timing and power
* ----------------------------------------------------------------------
* clock.sp  astep_clock edges, gaps, windows and supply power
* ----------------------------------------------------------------------
* Figures are taken in the second cycle: CLK rises at 220 ns, falls at
* 320 ns and rises again at 420 ns. The first cycle starts from the
* operating point, where the timers' slow ramps sit at VDD, so its P2
* ends late; it is not timed.

XDUT vdd 0 clk cal p1 p1b p1a p1ab p2 p2b p2c ckc ckf cals astep_clock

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
* 30 fF plus wiring, the DAC select lines, and on P2C the phase input of
* one bootstrap and two 1 um nfet gates with wire.

XL1   p1    0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL2   p1b   0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL3   p1a   0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL4   p1ab  0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL5   p2    0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL6   p2b   0  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XL7   ckc   0  sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
XL8   ckf   0  sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9
XL9   cals  0  sky130_fd_pr__cap_mim_m3_1 w=7.1  l=7.1
XL10  p2c   0  sky130_fd_pr__cap_mim_m3_1 w=7.1  l=7.1

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2c) v(ckc) v(ckf) v(cals) i(vdd)
+ v(xdut.xtw.l) v(xdut.xtw.s) v(xdut.xtc.l) v(xdut.xtc.s)
tran 10p 430n

* ----------------------------------------------------------------------
* Edges of the second cycle
* ----------------------------------------------------------------------
* A failed measure keeps an earlier value, so each starts at -1 and is
* counted below.

let vd = v(vdd)[0]
let vh = vd/2
let v10 = 0.1*vd
let v90 = 0.9*vd
foreach m clk_r clk_f clk_r3 ckf_r ckf_f p1a_r p1a_f p1ab_f p1ab_r p1_r p1_f p1b_f p1b_r ckc_f ckc_r p2_f p2_r p2b_r p2b_f p2c_r p2c_f cals_f ckf_tr ckf_tf p1a_tr p1a_tf p1ab_tr p1ab_tf p1_tr p1_tf p1b_tr p1b_tf ckc_tr ckc_tf p2_tr p2_tf p2b_tr p2b_tf p2c_tr p2c_tf l_w s_w l_c s_c ivdd
  let $m = -1
end

meas tran clk_r   when v(clk)=$&vh  rise=2
meas tran clk_f   when v(clk)=$&vh  fall=2
meas tran clk_r3  when v(clk)=$&vh  rise=3
meas tran ckf_r   when v(ckf)=$&vh  rise=1 td=219n
meas tran ckf_f   when v(ckf)=$&vh  fall=1 td=319n
meas tran p1a_r   when v(p1a)=$&vh  rise=1 td=219n
meas tran p1a_f   when v(p1a)=$&vh  fall=1 td=319n
meas tran p1ab_f  when v(p1ab)=$&vh fall=1 td=219n
meas tran p1ab_r  when v(p1ab)=$&vh rise=1 td=319n
meas tran p1_r    when v(p1)=$&vh   rise=1 td=219n
meas tran p1_f    when v(p1)=$&vh   fall=1 td=319n
meas tran p1b_f   when v(p1b)=$&vh  fall=1 td=219n
meas tran p1b_r   when v(p1b)=$&vh  rise=1 td=319n
meas tran ckc_f   when v(ckc)=$&vh  fall=1 td=219n
meas tran ckc_r   when v(ckc)=$&vh  rise=1 td=319n
meas tran p2_f    when v(p2)=$&vh   fall=1 td=219n
meas tran p2_r    when v(p2)=$&vh   rise=1 td=319n
meas tran p2b_r   when v(p2b)=$&vh  rise=1 td=219n
meas tran p2b_f   when v(p2b)=$&vh  fall=1 td=319n
meas tran p2c_r   when v(p2c)=$&vh  rise=1 td=319n
meas tran p2c_f   when v(p2c)=$&vh  fall=1 td=319n
meas tran cals_f  when v(cals)=$&vh fall=1 td=219n

meas tran ckf_tr   trig v(ckf)  val=$&v10 rise=1 td=219n targ v(ckf)  val=$&v90 rise=1 td=219n
meas tran ckf_tf   trig v(ckf)  val=$&v90 fall=1 td=219n targ v(ckf)  val=$&v10 fall=1 td=219n
meas tran p1a_tr   trig v(p1a)  val=$&v10 rise=1 td=219n targ v(p1a)  val=$&v90 rise=1 td=219n
meas tran p1a_tf   trig v(p1a)  val=$&v90 fall=1 td=219n targ v(p1a)  val=$&v10 fall=1 td=219n
meas tran p1ab_tr  trig v(p1ab) val=$&v10 rise=1 td=219n targ v(p1ab) val=$&v90 rise=1 td=219n
meas tran p1ab_tf  trig v(p1ab) val=$&v90 fall=1 td=219n targ v(p1ab) val=$&v10 fall=1 td=219n
meas tran p1_tr    trig v(p1)   val=$&v10 rise=1 td=219n targ v(p1)   val=$&v90 rise=1 td=219n
meas tran p1_tf    trig v(p1)   val=$&v90 fall=1 td=219n targ v(p1)   val=$&v10 fall=1 td=219n
meas tran p1b_tr   trig v(p1b)  val=$&v10 rise=1 td=219n targ v(p1b)  val=$&v90 rise=1 td=219n
meas tran p1b_tf   trig v(p1b)  val=$&v90 fall=1 td=219n targ v(p1b)  val=$&v10 fall=1 td=219n
meas tran ckc_tr   trig v(ckc)  val=$&v10 rise=1 td=219n targ v(ckc)  val=$&v90 rise=1 td=219n
meas tran ckc_tf   trig v(ckc)  val=$&v90 fall=1 td=219n targ v(ckc)  val=$&v10 fall=1 td=219n
meas tran p2_tr    trig v(p2)   val=$&v10 rise=1 td=219n targ v(p2)   val=$&v90 rise=1 td=219n
meas tran p2_tf    trig v(p2)   val=$&v90 fall=1 td=219n targ v(p2)   val=$&v10 fall=1 td=219n
meas tran p2b_tr   trig v(p2b)  val=$&v10 rise=1 td=219n targ v(p2b)  val=$&v90 rise=1 td=219n
meas tran p2b_tf   trig v(p2b)  val=$&v90 fall=1 td=219n targ v(p2b)  val=$&v10 fall=1 td=219n
meas tran p2c_tr   trig v(p2c)  val=$&v10 rise=1 td=319n targ v(p2c)  val=$&v90 rise=1 td=319n
meas tran p2c_tf   trig v(p2c)  val=$&v90 fall=1 td=319n targ v(p2c)  val=$&v10 fall=1 td=319n

* Timer ramps where the fast one catches the slow one
meas tran l_w  find v(xdut.xtw.l) when v(p2)=$&vh fall=1 td=219n
meas tran s_w  find v(xdut.xtw.s) when v(p2)=$&vh fall=1 td=219n
meas tran l_c  find v(xdut.xtc.l) when v(p2c)=$&vh fall=1 td=319n
meas tran s_c  find v(xdut.xtc.s) when v(p2c)=$&vh fall=1 td=319n

meas tran ivdd avg i(vdd) from=220n to=420n

let measures_failed = 0
foreach m clk_r clk_f clk_r3 ckf_r ckf_f p1a_r p1a_f p1ab_f p1ab_r p1_r p1_f p1b_f p1b_r ckc_f ckc_r p2_f p2_r p2b_r p2b_f p2c_r p2c_f cals_f ckf_tr ckf_tf p1a_tr p1a_tf p1ab_tr p1ab_tf p1_tr p1_tf p1b_tr p1b_tf ckc_tr ckc_tf p2_tr p2_tf p2b_tr p2b_tf p2c_tr p2c_tf l_w s_w l_c s_c
  let mv = $m
  if mv < 0
    echo "measure $m failed"
    let measures_failed = measures_failed + 1
  end
end
if ivdd eq -1
  let measures_failed = measures_failed + 1
end

* ----------------------------------------------------------------------
* Phase edges in the second cycle
* ----------------------------------------------------------------------
* Crossings of VDD/2 from 219 ns to 419 ns: two a phase, so no glitch.

let tt = time
let win = (tt ge 219n) & (tt le 419n)
foreach n p1 p1b p1a p1ab p2 p2b p2c ckc ckf
  let hi = (v($n) gt vh) * win
  let nv = length(hi)
  let a = hi[1,nv-1]
  let b = hi[0,nv-2]
  let wa = win[1,nv-1] * win[0,nv-2]
  let d = abs(a - b) * wa
  let edges_$n = mean(d) * length(d)
end
let edges_max = max(max(max(edges_p1, edges_p1b), max(edges_p1a, edges_p1ab)), max(max(edges_p2, edges_p2b), max(edges_p2c, max(edges_ckc, edges_ckf))))
let edges_min = min(min(min(edges_p1, edges_p1b), min(edges_p1a, edges_p1ab)), min(min(edges_p2, edges_p2b), min(edges_p2c, min(edges_ckc, edges_ckf))))

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

let ckf_rise_after_clk_ns     = (ckf_r-clk_r)*1e9
let ckf_fall_after_clk_ns     = (ckf_f-clk_f)*1e9
let p1a_rise_after_clk_ns     = (p1a_r-clk_r)*1e9
let p1a_fall_after_clk_ns     = (p1a_f-clk_f)*1e9
let p1_rise_after_clk_ns      = (p1_r-clk_r)*1e9
let p1_fall_after_clk_ns      = (p1_f-clk_f)*1e9
let ckc_rise_after_clk_ns     = (ckc_r-clk_f)*1e9
let ckc_fall_after_clk_ns     = (ckc_f-clk_r)*1e9
let p2_rise_after_clk_ns      = (p2_r-clk_f)*1e9
let p2_fall_after_clk_ns      = (p2_f-clk_r)*1e9
let cals_after_clk_fall_ns    = (cals_f-clk_f)*1e9

* The DAC phase, as the fine decision sees it: the last instant a DAC
* switch conducts, its true gate high or its complement low.
let dac_end_after_clk_ns      = (max(p2_f,p2b_r)-clk_r)*1e9
let track_ns                  = (p1_f-p1_r)*1e9
let p2c_rise_after_clk_ns     = (p2c_r-clk_f)*1e9
let p2c_fall_after_clk_ns     = (p2c_f-clk_f)*1e9
let cmfb_end_before_clk_ns    = (clk_r3-p2c_f)*1e9
let cmfb_sample_ns            = (p2c_f-p2c_r)*1e9
let p2c_rise_after_p1a_fall_ns = (p2c_r-max(p1a_f,p1ab_r))*1e9
let p2c_to_p2_rise_ns         = (p2c_r-min(p2_r,p2b_f))*1e9

* A switch conducts while its true gate is high or its complement low.
let gap_rise_ns  = (min(p1_r,p1b_f)-max(p2_f,p2b_r))*1e9
let gap_fall_ns  = (min(p2_r,p2b_f)-max(p1_f,p1b_r))*1e9
let nonoverlap_ns             = min(gap_rise_ns,gap_fall_ns)
let p1a_lead_ns               = (min(p1_f,p1b_r)-max(p1a_f,p1ab_r))*1e9
let ckc_rise_after_p1_fall_ns = (ckc_r-max(p1_f,p1b_r))*1e9
let p2_rise_after_ckc_rise_ns = (min(p2_r,p2b_f)-ckc_r)*1e9
let complement_skew_ns        = max(max(max(abs(p1_r-p1b_f),abs(p1_f-p1b_r)),max(abs(p1a_r-p1ab_f),abs(p1a_f-p1ab_r))),max(abs(p2_r-p2b_f),abs(p2_f-p2b_r)))*1e9
let edge_max_ns               = max(max(max(max(ckf_tr,ckf_tf),max(p1a_tr,p1a_tf)),max(max(p1ab_tr,p1ab_tf),max(p1_tr,p1_tf))),max(max(max(p1b_tr,p1b_tf),max(ckc_tr,ckc_tf)),max(max(p2_tr,p2_tf),max(p2b_tr,p2b_tf))))*1e9
let p2c_edge_ns               = max(p2c_tr,p2c_tf)*1e9
let power_uw                  = -ivdd*vd*1e6

* Timer levels at the catch, as fractions of VDD
let timer_w_level             = l_w/vd
let timer_w_gap_mv            = (s_w-l_w)*1e3
let timer_c_level             = l_c/vd
let timer_c_gap_mv            = (s_c-l_c)*1e3

print ckf_rise_after_clk_ns ckf_fall_after_clk_ns p1a_rise_after_clk_ns p1a_fall_after_clk_ns
print p1_rise_after_clk_ns p1_fall_after_clk_ns ckc_rise_after_clk_ns ckc_fall_after_clk_ns
print p2_rise_after_clk_ns p2_fall_after_clk_ns cals_after_clk_fall_ns
print dac_end_after_clk_ns track_ns p2c_rise_after_clk_ns p2c_fall_after_clk_ns
print cmfb_end_before_clk_ns cmfb_sample_ns p2c_rise_after_p1a_fall_ns p2c_to_p2_rise_ns
print gap_rise_ns gap_fall_ns nonoverlap_ns p1a_lead_ns ckc_rise_after_p1_fall_ns p2_rise_after_ckc_rise_ns
print complement_skew_ns edge_max_ns p2c_edge_ns power_uw
print timer_w_level timer_w_gap_mv timer_c_level timer_c_gap_mv
print edges_min edges_max measures_failed
.endc

.end
