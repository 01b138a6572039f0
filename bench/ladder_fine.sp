fine ladder under the fine flash: span, steps, MSB trial, switch share, current, recovery
* ----------------------------------------------------------------------
* ladder_fine.sp  astep_ladder_fine loaded as in the core
* ----------------------------------------------------------------------
* The ladder is fed from the bench reference through 10 ohm and 100 pF a
* pin and loaded by the whole fine flash, the CMFB replica's gate and the
* two CMFB capacitors Cr, connected to F0 as in the amplify phase. At each
* supply end every code is set and the operating point read; then two
* charge steps, on F0 and on FP8, time the recovery at code 16.
.include spice/astep_ladder_fine.spice
.include spice/astep_flash_fine.spice
.include spice/astep_comparator.spice
.include spice/astep_cm_replica.spice
.include spice/astep_bias.spice

* ---- supplies and references ------------------------------------------
VDD      vdd      0        {vdd}
VREFP    refp     0        {vrefp}
RREFP    refp     vrefp    10
CREFP    vrefp    0        100p
VREFN    refn     0        {vrefn}
RREFN    refn     vrefn    10
CREFN    vrefn    0        100p
VCMS     cms      0        {vcm}
RCMS     cms      vcm      10
CCMS     vcm      0        100p

* ---- TRIM from the logic, 200 ohm drivers ------------------------------
* Bit b of the code on VCODE, at the supply level
VCODE    code     0        16
BT0      t0_s     0        V = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
BT1      t1_s     0        V = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BT2      t2_s     0        V = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BT3      t3_s     0        V = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BT4      t4_s     0        V = v(vdd) * floor((v(code) + 0.5) / 16)
RT0      t0_s     t0       200
RT1      t1_s     t1       200
RT2      t2_s     t2       200
RT3      t3_s     t3       200
RT4      t4_s     t4       200

* ---- ladder, bias and fine flash ---------------------------------------
XBIAS    vdd 0 nb pb astep_bias
XLAD     vdd 0 vrefp vrefn vcm t0 t1 t2 t3 t4 f0
+        fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+        fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15 astep_ladder_fine
* Residue at the common mode: OTA output and its other loads
VRP      rp_s     0        {vcm}
VRN      rn_s     0        {vcm}
RRP      rp_s     resp     200
RRN      rn_s     resn     200
CRP      resp     0        1.5p
CRN      resn     0        1.5p
* Comparators in reset, as through the amplify phase
VCK      ck_s     0        0
RCK      ck_s     ck       100
XFLASH   vdd 0 resp resn f0
+        fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+        fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15 ck nb
+        q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+        q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 astep_flash_fine

* ---- CMFB load on F0 ----------------------------------------------------
* The replica with CMREF on F0, and the two Cr between F0 and REP through
* their switches as in astep_residue while P2C is high. SENSE comes from
* one second-stage unit carrying its share of the stage current.
XREPL    vdd 0 sense f0 nb rep astep_cm_replica
XMSEN    sense    sense    vdd      vdd      sky130_fd_pr__pfet_01v8 W=25 L=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58
RSEN     sense    0        8.5k
VCMB     cmb      0        {vcm}
VGCM     gcm_s    cmb      {vdd}
RGCM     gcm_s    gatecm   200
RP2      vdd      p2       200
XCRP     rtopp    rbotp    sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCRN     rtopn    rbotn    sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XMRVP    f0       gatecm   rtopp    0        sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRVN    f0       gatecm   rtopn    0        sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP    rep      p2       rbotp    0        sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNN    rep      p2       rbotn    0        sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- charge steps ---------------------------------------------------------
* 0.2 V through 50 fF puts 10 fC on F0 at 20 ns and on FP8 at 220 ns.
VKF0     kf0_s    0        pulse(0 0.2 20n 0.1n 0.1n 1 2)
RKF0     kf0_s    kf0      100
CKF0     kf0      f0       50f
VKF8     kf8_s    0        pulse(0 0.2 220n 0.1n 0.1n 1 2)
RKF8     kf8_s    kf8      100
CKF8     kf8      fp8      50f

.control
set num_threads=1
option noopiter
save f0 fp8 fn8 fp15 fn15 vrefp vrefn i(vrefp)
+ xlad.p1 xlad.p2 xlad.p3 xlad.p4 xlad.p5 xlad.p6
+ xlad.n1 xlad.n2 xlad.n3 xlad.n4 xlad.n5 xlad.n6

let taus = vector(2) * 0
let iv = 0
foreach vs 1.71 1.89
  if $vs < 1.8
    set sup = low
  else
    set sup = high
  end
  alter vdd dc = $vs
  alter vgcm dc = $vs

  * ---- every code at DC ----
  * One operating point a code: a DC sweep of VCODE falls back to gmin
  * stepping at every point here and takes longer.
  let s = vector(32)
  let ia = vector(32)
  let is = vector(32)
  let f0uv = vector(32)
  let vruv = vector(32)
  let g = vector(320)
  let c = 0
  while c < 32
    alter vcode dc = $&c
    op
    let vr = v(vrefp) - v(vrefn)
    let iref = -i(vrefp)
    * The centre divider hangs on VCM, so VREFP carries the string alone.
    let x0 = (v(fp15) - v(fn15)) / vr * 32 / 30
    let x1 = iref
    let x2 = iref
    let x3 = (v(f0) - 0.9) * 1e6
    let x4 = (vr - 0.8) * 1e6
    * segments T0 T1 T2 T3 T4 (both halves), VREFP end then VREFN end
    let x5 = abs(v(xlad.p1) - v(xlad.p2)) / iref
    let x6 = abs(v(xlad.p4) - v(xlad.p5)) / iref
    let x7 = abs(v(xlad.p2) - v(xlad.p3)) / iref
    let x8 = abs(v(xlad.p3) - v(xlad.p4)) / iref
    let x9 = (abs(v(vrefp) - v(xlad.p1)) + abs(v(xlad.p5) - v(xlad.p6))) / iref
    let x10 = abs(v(xlad.n1) - v(xlad.n2)) / iref
    let x11 = abs(v(xlad.n4) - v(xlad.n5)) / iref
    let x12 = abs(v(xlad.n2) - v(xlad.n3)) / iref
    let x13 = abs(v(xlad.n3) - v(xlad.n4)) / iref
    let x14 = (abs(v(vrefn) - v(xlad.n1)) + abs(v(xlad.n5) - v(xlad.n6))) / iref
    set vl = ( "$&x0" "$&x1" "$&x2" "$&x3" "$&x4" "$&x5" "$&x6" "$&x7" "$&x8" "$&x9" "$&x10" "$&x11" "$&x12" "$&x13" "$&x14" )
    destroy all
    setplot const
    let s[c] = $vl[1]
    let ia[c] = $vl[2]
    let is[c] = $vl[3]
    let f0uv[c] = $vl[4]
    let vruv[c] = $vl[5]
    let k = 0
    while k < 10
      let g[32 * k + c] = $vl[6]
      shift vl
      let k = k + 1
    end
    let c = c + 1
  end
  let steps = (s[1,31] / s[0,30] - 1) * 100
  let mean_step = mean(steps)
  let smin = vecmin(steps) / mean_step
  let smax = vecmax(steps) / mean_step
  let s0 = s[0]
  let s16 = s[16]
  let s31 = s[31]
  let msb = (f0uv[16] - f0uv[15]) / 1e3
  let iua = ia[16] * 1e6
  let isua = is[16] * 1e6
  let vr16 = 0.8 + vruv[16] / 1e6
  let rk = vr16 / is[16] / 1e3
  let dup = abs(ia[24] - ia[16])
  let ddn = abs(ia[8] - ia[16])
  let istep = max(dup, ddn) * 1e6
  let vstep = max(abs(vruv[24] - vruv[16]), abs(vruv[8] - vruv[16])) / 1e3
  * string resistance that puts 0.03 mV on the pins over the same step
  let rmin = 20 * vr16 * max(dup, ddn) / is[16] / 0.03m / 1e3

  * share of its resistance that a shorted segment keeps, with its bit
  * alone and at code 31
  let sh = vector(20)
  let k = 0
  while k < 10
    let bit = 2 ^ (k - 5 * floor(k / 5))
    let sh[k] = g[32 * k + bit] / g[32 * k]
    let sh[k + 10] = g[32 * k + 31] / g[32 * k]
    let k = k + 1
  end
  let shmax = vecmax(sh)

  echo "steps_$sup, % of span, from code 0:"
  print steps
  echo "shares_$sup, bits 0 to 4 alone P then N, then at code 31:"
  print sh
  echo "s0_$sup = $&s0"
  echo "s16_$sup = $&s16"
  echo "s31_$sup = $&s31"
  echo "step_mean_pct_$sup = $&mean_step"
  echo "step_min_$sup = $&smin"
  echo "step_max_$sup = $&smax"
  echo "f0_msb_mv_$sup = $&msb"
  echo "switch_share_$sup = $&shmax"
  echo "ladder_ua_$sup = $&iua"
  echo "string_ua_$sup = $&isua"
  echo "string_kohm_$sup = $&rk"
  echo "string_min_kohm_$sup = $&rmin"
  echo "ladder_step_ua_$sup = $&istep"
  echo "ref_step_mv_$sup = $&vstep"
  set keep = ( "$&smin" "$&smax" "$&msb" "$&shmax" "$&iua" "$&istep" "$&vstep" )

  * ---- recovery from the two charge steps, code 16 ----
  alter vcode dc = 16
  tran 0.1n 420n 0 0.5n
  * time constant from 10 % to 1 % of each step, after the charge has
  * shared out over the nearby taps and Cr
  meas tran f0base find v(f0) at=19n
  meas tran f0pk max v(f0) from=20n to=200n
  let l1 = f0base + (f0pk - f0base) * 0.1
  let l3 = f0base + (f0pk - f0base) * 0.01
  meas tran tf1 when v(f0)=$&l1 fall=1 from=20n
  meas tran tf3 when v(f0)=$&l3 fall=1 from=20n
  meas tran fpbase find v(fp8) at=219n
  meas tran fppk max v(fp8) from=220n to=400n
  let m1 = fpbase + (fppk - fpbase) * 0.1
  let m3 = fpbase + (fppk - fpbase) * 0.01
  meas tran tp1 when v(fp8)=$&m1 fall=1 from=220n
  meas tran tp3 when v(fp8)=$&m3 fall=1 from=220n
  let tauf0 = (tf3 - tf1) / ln(10) * 1e9
  let taufp8 = (tp3 - tp1) / ln(10) * 1e9
  let kickf0 = (f0pk - f0base) * 1e3
  let kickfp8 = (fppk - fpbase) * 1e3
  set tvals = ( "$&tauf0" "$&taufp8" "$&kickf0" "$&kickfp8" )
  destroy all
  setplot const
  if iv = 0
    set low = ( $keep )
  else
    set high = ( $keep )
  end
  let taus[iv] = max($tvals[1], $tvals[2])
  echo "kick_f0_mv_$sup = $tvals[3]"
  echo "kick_fp8_mv_$sup = $tvals[4]"
  echo "tau_f0_ns_$sup = $tvals[1]"
  echo "tau_fp8_ns_$sup = $tvals[2]"
  let iv = iv + 1
end

* ---- worst of both supply ends ----
let step_min = min($low[1], $high[1])
let step_max = max($low[2], $high[2])
let f0_msb = max(abs($low[3]), abs($high[3]))
let share = max($low[4], $high[4])
let ladder = max($low[5], $high[5])
let lstep = max($low[6], $high[6])
let rstep = max($low[7], $high[7])
let tau = vecmax(taus)
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "f0_msb_mv = $&f0_msb"
echo "switch_share = $&share"
echo "ladder_ua = $&ladder"
echo "ladder_step_ua = $&lstep"
echo "ref_step_mv = $&rstep"
echo "tau_ns = $&tau"
.endc
.end
