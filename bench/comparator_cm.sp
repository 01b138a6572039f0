fine comparators 24 and 31, threshold against the residue common mode
* ----------------------------------------------------------------------
* comparator_cm.sp  threshold shift of comparators 24 and 31 with CM
* ----------------------------------------------------------------------
* Both comparators sit on the fine ladder at TRIM = 16 and share one
* residue source, as in the flash. Each trip point is found by bisection
* with the residue common mode at the ladder's middle tap and 10 mV above
* and below it. A comparator that judged only the differential residue
* would not move; one that compares RESP with its REFP alone moves by
* twice the common-mode step, against its sign.
.include spice/astep_comparator.spice
.include spice/astep_ladder_fine.spice

* ---- supplies and references ------------------------------------------
VDD      vdd      0        {vdd}
VREFP    refp     0        {vrefp}
RREFP    refp     vrefp    10
CREFP    vrefp    0        1n
VREFN    refn     0        {vrefn}
RREFN    refn     vrefn    10
CREFN    vrefn    0        1n
VCMS     cms      0        {vcm}
RCMS     cms      vcm      10
CCMS     vcm      0        1n
VHIGH    high     0        {vdd}

* ---- bias and fine ladder at TRIM = 16 --------------------------------
XBIAS    vdd 0 nb pb astep_bias
XLAD     vdd 0 vrefp vrefn vcm 0 0 0 0 high f0
+        fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+        fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15 astep_ladder_fine

* ---- residue source ----------------------------------------------------
* 300 ohm stands for the OTA output in the amplify phase; 2.6 pF for the
* other comparators (82 fF an input at tt), Cf and the wire.
VRP      rp_s     0        {vcm+0.2}
VRN      rn_s     0        {vcm-0.2}
RRP      rp_s     resp     300
RRN      rn_s     resn     300
CRP      resp     0        2.6p
CRN      resn     0        2.6p

* ---- clock, as in the comparator deck ---------------------------------
VCK      ck_s     0        pulse(0 {vdd} 10n 150p 150p 40n 80n)
RCK      ck_s     ck       100

* ---- comparators and their loads ---------------------------------------
X24      vdd 0 resp resn fp8 fn8 ck nb q24 qb24 astep_comparator
X31      vdd 0 resp resn fp15 fn15 ck nb q31 qb31 astep_comparator
XLP24    ql24     q24      vdd      vdd      sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLN24    ql24     q24      0        0        sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP31    ql31     q31      vdd      vdd      sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLN31    ql31     q31      0        0        sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
save q24 q31 ck resp resn fp8 fn8 fp15 fn15 f0

* taps at rest, kept in the const plot
op
set t8p = "$&v(fp8)"
set t8n = "$&v(fn8)"
set t15p = "$&v(fp15)"
set t15n = "$&v(fn15)"
set mid0 = "$&v(f0)"
destroy all
setplot const

* ---- bisection over +-40 mV of each threshold, 11 steps --------------
foreach which 24 31
  if $which = 24
    let thr = $t8p - $t8n
  else
    let thr = $t15p - $t15n
  end
  foreach shift 0 10 -10
    let cm = $mid0 + $shift * 1e-3
    let lo = thr - 0.04
    let hi = thr + 0.04
    let n = 0
    while n < 11
      let mid = (lo + hi) / 2
      let vp = cm + mid / 2
      let vn = cm - mid / 2
      alter vrp dc = $&vp
      alter vrn dc = $&vn
      tran 0.05n 125n 0 0.1n
      meas tran qend find v(q$which) at=125n
      set qv = "$&qend"
      destroy all
      setplot const
      if $qv > 0.9
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    let trip = ((lo + hi) / 2 - thr) * 1e3
    if $shift = 0
      let base = trip
      set trip0_$which = "$&trip"
    end
    if $shift = 10
      let up = trip
    end
    if $shift = -10
      let down = trip
    end
  end
  let slope = (up - down) / 20
  set up_$which = "$&up"
  set down_$which = "$&down"
  set slope_$which = "$&slope"
end

* trip points in mV of differential residue from the tap difference
echo "trip24_mv = $trip0_24"
echo "trip24_cm_up_mv = $up_24"
echo "trip24_cm_down_mv = $down_24"
echo "cm_shift24_mv_per_mv = $slope_24"
echo "trip31_mv = $trip0_31"
echo "trip31_cm_up_mv = $up_31"
echo "trip31_cm_down_mv = $down_31"
echo "cm_shift31_mv_per_mv = $slope_31"
.endc
.end
