outermost fine comparator, trip point by bisection
* ----------------------------------------------------------------------
* comparator.sp  fine comparator 31 between the fine-ladder taps
* ----------------------------------------------------------------------
* Comparator 31 compares the residue with FP15 - FN15, the outermost
* threshold, where the low-side pair is nearest cut-off. The references
* come from the fine ladder itself at TRIM = 16, and the residue from a
* source with the residue stage's closed-loop output impedance and the
* load of the other 30 comparators. Each bisection step is one transient
* of two decisions; the second decision is read.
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

* ---- bias --------------------------------------------------------------
XBIAS    vdd 0 nb pb astep_bias

* ---- fine ladder at TRIM = 16 ------------------------------------------
XLAD     vdd 0 vrefp vrefn vcm 0 0 0 0 high f0
+        fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+        fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15 astep_ladder_fine

* ---- residue source ----------------------------------------------------
* 300 ohm stands for the OTA output in the amplify phase; 2.6 pF for the
* other comparators (82 fF an input at tt), Cf and the wire.
VRP      rp_s     0        {vcm+0.375}
VRN      rn_s     0        {vcm-0.375}
RRP      rp_s     resp     300
RRN      rn_s     resn     300
CRP      resp     0        2.6p
CRN      resn     0        2.6p

* ---- clock -------------------------------------------------------------
* Rises at 10 ns and 50 ns, 20 ns high, 150 ps edges, 100 ohm driver. The
* phases are shorter than in the converter; the decision takes at most
* 5 ns, and the taps recover from the first decision over five time
* constants before the second.
VCK      ck_s     0        pulse(0 {vdd} 10n 150p 150p 20n 40n)
RCK      ck_s     ck       100

* ---- comparator and its load -------------------------------------------
XDUT     vdd 0 resp resn fp15 fn15 ck nb q qb astep_comparator
XLQP     ql       q        vdd      vdd      sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLQN     ql       q        0        0        sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- mismatch flag ------------------------------------------------------
VMM      mm       0        {MC_MM_SWITCH}

.control
set num_threads=1
save q ck resp resn fp15 fn15 xdut.on xdut.op i(vdd) mm

* threshold seen by the comparator, at rest. Vectors live in the const
* plot, which every later plot can read.
op
set thrv = "$&v(fp15)"
set thrn = "$&v(fn15)"
set mmv = "$&v(mm)"
destroy all
setplot const
let thr = $thrv - $thrn
let vcm0 = ($thrv + $thrn) / 2
let thr_mv = thr * 1e3
echo "threshold_mv = $&thr_mv"

* bisection over +-40 mV around the threshold, 8 steps to 0.3 mV
let lo = thr - 0.04
let hi = thr + 0.04
let n = 0
while n < 8
  let mid = (lo + hi) / 2
  let vp = vcm0 + mid / 2
  let vn = vcm0 - mid / 2
  alter vrp dc = $&vp
  alter vrn dc = $&vn
  tran 0.05n 75n 0 0.1n
  meas tran qend find v(q) at=75n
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
let offset_mv = ((lo + hi) / 2 - thr) * 1e3
echo "offset_mv = $&offset_mv"

* decision time and kick at 1 mV above the trip point
let vp = vcm0 + (hi + 0.001) / 2
let vn = vcm0 - (hi + 0.001) / 2
alter vrp dc = $&vp
alter vrn dc = $&vn
tran 0.05n 75n 0 0.1n
let dlat = abs(v(xdut.op) - v(xdut.on))
meas tran tck when v(ck)=0.9 rise=2
meas tran tq when dlat=0.9 rise=1 td=49n
let decide_ns = (tq - tck) * 1e9
echo "decide_ns = $&decide_ns"
let dres = v(resp) - v(resn)
meas tran res0 find dres at=49n
meas tran resmax max dres from=49n to=75n
meas tran resmin min dres from=49n to=75n
let kick_res_mv = max(abs(resmax - res0), abs(resmin - res0)) * 1e3
echo "kick_res_mv = $&kick_res_mv"
let dref = v(fp15) - v(fn15)
meas tran ref0 find dref at=49n
meas tran refmax max dref from=49n to=75n
meas tran refmin min dref from=49n to=75n
let kick_ref_mv = max(abs(refmax - ref0), abs(refmin - ref0)) * 1e3
echo "kick_ref_mv = $&kick_ref_mv"
destroy all
setplot const

* decision at 0.1 mV either side of the trip point, nominal run only: three
* more steps take the bracket to 0.04 mV, the slower side is printed
if $mmv < 0.5
  let n = 0
  while n < 3
    let mid = (lo + hi) / 2
    let vp = vcm0 + mid / 2
    let vn = vcm0 - mid / 2
    alter vrp dc = $&vp
    alter vrn dc = $&vn
    tran 0.05n 75n 0 0.1n
    meas tran qend find v(q) at=75n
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
  let trip = (lo + hi) / 2
  let slowest = 0
  foreach side 1 -1
    let vp = vcm0 + (trip + $side * 1e-4) / 2
    let vn = vcm0 - (trip + $side * 1e-4) / 2
    alter vrp dc = $&vp
    alter vrn dc = $&vn
    tran 0.05n 75n 0 0.1n
    let dlat = abs(v(xdut.op) - v(xdut.on))
    meas tran tck when v(ck)=0.9 rise=2
    meas tran tq when dlat=0.9 rise=1 td=49n
    let took = (tq - tck) * 1e9
    set took = "$&took"
    destroy all
    setplot const
    if $took > slowest
      let slowest = $took
    end
  end
  let decide_slow_ns = slowest
  echo "decide_slow_ns = $&decide_slow_ns"
end
.endc
.end
