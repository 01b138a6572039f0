residue stage settling, switch resistance, gain, calibration residue and common mode
* ----------------------------------------------------------------------
* residue.sp  residue stage with fine-flash load, full-scale step
* ----------------------------------------------------------------------
.include spice/astep_residue.spice
* bench parts outside the stage: bias, one measured unit and its bootstrap
.include spice/astep_bias.spice
.include spice/astep_bootstrap.spice
.include spice/astep_dac_unit.spice

* ---- supplies and references -----------------------------------------
* Each reference enters through 10 ohm onto 1 nF of decoupling at the pin.
VDD      vdd      0        {vdd}
VREFP    refp     0        {vrefp}
RREFP    refp     vrefp    10
CREFP    vrefp    0        1n
VREFN    refn     0        {vrefn}
RREFN    refn     vrefn    10
CREFN    vrefn    0        1n
VCM      cm       0        {vcm}
RCM      cm       vcm      10
CCM      vcm      0        1n
VFLASH   flash    0        0.5

* ---- phases ----------------------------------------------------------
* Clock rises every 200 ns and falls at 100 ns. P1A 22 ns to 100 ns, P1
* 22 ns to 100.5 ns, P2 103 ns to 220 ns, across the fine decision at the
* next rise, P2C 103.2 ns to 165 ns. Edges 200 ps, 200 ohm drivers.
VP1A     p1a_s    0        pulse(0 {vdd} 21.9n 0.2n 0.2n 77.8n 200n)
VP1AB    p1ab_s   0        pulse({vdd} 0 21.9n 0.2n 0.2n 77.8n 200n)
VP1      p1_s     0        pulse(0 {vdd} 21.9n 0.2n 0.2n 78.3n 200n)
VP1B     p1b_s    0        pulse({vdd} 0 21.9n 0.2n 0.2n 78.3n 200n)
VP2      p2_s     0        pulse(0 {vdd} 102.9n 0.2n 0.2n 116.8n 200n)
VP2B     p2b_s    0        pulse({vdd} 0 102.9n 0.2n 0.2n 116.8n 200n)
VP2C     p2c_s    0        pulse(0 {vdd} 103.1n 0.2n 0.2n 61.6n 200n)
RP1A     p1a_s    p1a      200
RP1AB    p1ab_s   p1ab     200
RP1      p1_s     p1       200
RP1B     p1b_s    p1b      200
RP2      p2_s     p2       200
RP2B     p2b_s    p2b      200
RP2C     p2c_s    p2c      200

* ---- conversions -----------------------------------------------------
* 0: warm-up, 100 mV in, k = 8, r = 0.4 V
* 1: 150 mV in, k = 8, r = 0.8 V, the settling step from auto-zero
* 2: 100 mV in, k = 8, r = 0.4 V, second point of the gain
* 3 to 5: CAL = CALS = 1, ideal r = 0.4 V, common mode in calibration
* 6: 50 mV in, r = 0 V
* 7: 100 mV in, r = 0.4 V
* 8: 0 mV in, r = -0.4 V
VINP     inp_s    0        pwl(0 {vcm+0.05} 150n {vcm+0.05} 151n {vcm+0.075} 350n {vcm+0.075} 351n {vcm+0.05}
+                          1150n {vcm+0.05} 1151n {vcm+0.025} 1350n {vcm+0.025} 1351n {vcm+0.05} 1550n {vcm+0.05} 1551n {vcm})
VINN     inn_s    0        pwl(0 {vcm-0.05} 150n {vcm-0.05} 151n {vcm-0.075} 350n {vcm-0.075} 351n {vcm-0.05}
+                          1150n {vcm-0.05} 1151n {vcm-0.025} 1350n {vcm-0.025} 1351n {vcm-0.05} 1550n {vcm-0.05} 1551n {vcm})
RINP     inp_s    inp      100
RINN     inn_s    inn      100
VCAL     cal_s    0        pwl(0 0 601n 0 601.2n {vdd} 1201n {vdd} 1201.2n 0)
VCALS    cals_s   0        pwl(0 0 700.5n 0 700.7n {vdd} 1300.5n {vdd} 1300.7n 0)
RCAL     cal_s    cal      200
RCALS    cals_s   cals     200
VHIGH    high     0        {vdd}
VLOW     low      0        0

* ---- residue stage and bias ------------------------------------------
XBIAS    vdd 0 nb pb astep_bias
XDUT     vdd 0 inp inn vrefp vrefn vcm vcm p1 p1b p1a p1ab p2 p2b p2c cal cals
+        high high high high high high high high low low low low low low low
+        nb pb outp outn astep_residue

* ---- fine-flash load: 31 comparator inputs and 100 fF of wire ---------
XLOADP   flash    outp     flash    0        sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
XLOADN   flash    outn     flash    0        sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
CWIREP   outp     0        100f
CWIREN   outn     0        100f

* ---- input gate of one unit over the input range ------------------------
* One DAC unit with its own bootstrap and the gate load of the other
* units, DAC switches off. 10 uA is drawn through its P-side transmission
* gate while the level ramps from 0.5 V to 1.3 V.
VRIN     rin_s    0        pwl(0 0.5 100n 0.5 700n 1.3)
RRIN     rin_s    rin      100
VRPH     rph_s    0        pwl(0 0 5n 0 5.2n {vdd})
RRPH     rph_s    rph      200
VRPHB    rphb_s   0        pwl(0 {vdd} 5n {vdd} 5.2n 0)
RRPHB    rphb_s   rphb     200
XBREP    vdd 0 rin rph rgate astep_bootstrap
XUNIT    vdd 0 rin vcm rgate low rphb vrefp vrefn low high low low low rplate rplaten astep_dac_unit
XMREST   rin      rgate    rrest    0        sky130_fd_pr__nfet_01v8 W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
CPLATE   rplate   0        36f
CPLATEN  rplaten  0        36f
CREST    rrest    0        0.54p
ITEST    rplate   0        10u

* CMX and the CMFB capacitors have no DC path. The operating point starts
* the outputs, top plates and Cr tops at VCM and CMX near REP, within
* about 20 mV of the steady charge, which the loop removes in five clocks.
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.topp)={vcm} v(xdut.topn)={vcm}
+   v(xdut.rtopp)={vcm} v(xdut.rtopn)={vcm} v(xdut.cmx)=0.69 v(xdut.rbotp)=0.69 v(xdut.rbotn)=0.69

.control
set num_threads=1
save outp outn inp inn vdd vcm rin rplate xdut.topp xdut.topn i(vdd)
tran 0.1n 1802n
let r = v(outp) - v(outn)
* waveform for the datasheet's settling plot, in the run folder
set wr_singlescale
set wr_vecnames
wrdata residue_step.dat r

* settling of conversion 1, P2 from 303 ns, read at CLK rise, 400 ns
meas tran rfinal find r at=400n
let err = abs(r - rfinal)
meas tran tlast when err=1.6m fall=last from=303n to=400n
let settle_ns = (tlast - 303n) * 1e9
echo "settle_ns = $&settle_ns"

* gain from conversions 1 and 2 at the same code
meas tran rsecond find r at=600n
let gain = (rfinal - rsecond) / 0.05
echo "gain = $&gain"
let gain_error_pct = (gain / 8 - 1) * 100
echo "gain_error_pct = $&gain_error_pct"

meas tran rcal find r at=800n
let cal_residue_v = rcal
echo "cal_residue_v = $&cal_residue_v"

* common mode less CMREF at the fine decision, CLK rising
let delta = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran dcal4 find delta at=1000n
meas tran dcal5 find delta at=1200n
meas tran dzero find delta at=1400n
meas tran dplus find delta at=1600n
meas tran dminus find delta at=1800n
meas tran rzero find r at=1400n
meas tran rplus find r at=1600n
meas tran rminus find r at=1800n
let delta_cal_mv = dcal5 * 1e3
let delta_cal_drift_mv = (dcal5 - dcal4) * 1e3
let delta_zero_mv = dzero * 1e3
let delta_plus_mv = dplus * 1e3
let delta_minus_mv = dminus * 1e3
echo "delta_cal_mv = $&delta_cal_mv"
echo "delta_cal_drift_mv = $&delta_cal_drift_mv"
echo "delta_zero_mv = $&delta_zero_mv"
echo "delta_plus_mv = $&delta_plus_mv"
echo "delta_minus_mv = $&delta_minus_mv"
echo "residue_zero_v = $&rzero"
echo "residue_plus_v = $&rplus"
echo "residue_minus_v = $&rminus"

* common mode at the end of the CMFB sample, P2C falling at 1365 ns, and
* its move from there to the decision at 1400 ns, residue 0
meas tran dcmend find delta at=1365n
let delta_cmfb_end_mv = dcmend * 1e3
let delta_hold_mv = (dzero - dcmend) * 1e3
echo "delta_cmfb_end_mv = $&delta_cmfb_end_mv"
echo "delta_hold_mv = $&delta_hold_mv"

* auto-zero at the end of P1A, 500 ns, after the largest residue (0.77 V,
* conversion 1), against its end at 1500 ns after a residue near 0; the
* difference is what 78 ns of P1A left of the step
let top = v(xdut.topp) - v(xdut.topn)
meas tran azout find r at=499.8n
meas tran azout10 find r at=489.8n
meas tran aztop find top at=499.8n
meas tran azcm find delta at=499.8n
meas tran azrest find r at=1499.8n
let az_out_mv = azout * 1e3
let az_top_mv = aztop * 1e3
let az_move_uv = (azout - azout10) * 1e6
let az_memory_uv = (azout - azrest) * 1e6
let az_cm_mv = azcm * 1e3
echo "az_out_mv = $&az_out_mv"
echo "az_top_mv = $&az_top_mv"
echo "az_move_uv = $&az_move_uv"
echo "az_memory_uv = $&az_memory_uv"
echo "az_cm_mv = $&az_cm_mv"

* unit input gate resistance, 10 uA through it
let diff = v(rin) - v(rplate)
meas tran d05 find diff at=95n
meas tran d07 find diff at=250n
meas tran d09 find diff at=400n
meas tran d11 find diff at=550n
meas tran d13 find diff at=700n
let rsw_0p5_ohm = d05 / 10u
let rsw_0p7_ohm = d07 / 10u
let rsw_0p9_ohm = d09 / 10u
let rsw_1p1_ohm = d11 / 10u
let rsw_1p3_ohm = d13 / 10u
meas tran dmax max diff from=95n to=700n
let rsw_max_ohm = dmax / 10u
echo "rsw_0p5_ohm = $&rsw_0p5_ohm"
echo "rsw_0p7_ohm = $&rsw_0p7_ohm"
echo "rsw_0p9_ohm = $&rsw_0p9_ohm"
echo "rsw_1p1_ohm = $&rsw_1p1_ohm"
echo "rsw_1p3_ohm = $&rsw_1p3_ohm"
echo "rsw_max_ohm = $&rsw_max_ohm"

meas tran ivdd avg i(vdd) from=220n to=420n
let power_mw = -ivdd * v(vdd)[0] * 1e3
echo "supply_mw = $&power_mw"
.endc
.end
