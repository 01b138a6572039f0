residue stage loop gains in the amplify and sample phases
* ----------------------------------------------------------------------
* stability.sp  DM and CM loop gain of the residue stage, both phases
* ----------------------------------------------------------------------
.include spice/astep_residue.spice

* ---- supplies and references -----------------------------------------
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
VINP     inp_s    0        {vcm}
VINN     inn_s    0        {vcm}
RINP     inp_s    inp      100
RINN     inn_s    inn      100

* ---- static phases, set per run --------------------------------------
* Run 2 is the amplify phase as it holds at the fine decision: P2 high, the
* CMFB sample P2C over and GATECM low. Run 3 is the same phase while P2C
* still samples (Cr between CMREF and REP), run 1 the sample phase.
VP1A     p1a      0        0
VP1AB    p1ab     0        {vdd}
VP1      p1       0        0
VP1B     p1b      0        {vdd}
VP2      p2       0        {vdd}
VP2B     p2b      0        0
VP2C     p2c      0        0
VHIGH    high     0        {vdd}
VLOW     low      0        0

XBIAS    vdd 0 nb pb astep_bias
XDUT     vdd 0 inp inn vrefp vrefn vcm vcm p1 p1b p1a p1ab p2 p2b p2c low low
+        high high high high high high high high low low low low low low low
+        nb pb outp outn astep_residue
XLOADP   flash    outp     flash    0        sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
XLOADN   flash    outn     flash    0        sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
CWIREP   outp     0        100f
CWIREN   outn     0        100f

* ---- operating point helpers -----------------------------------------
* A bootstrap holds charge and has no DC solution, so its gate is set to the
* level it reaches in transient, 0.9 VDD above its input (residue bench).
* The top plates and CMX float at DC in the amplify phase. 1 GH paths give
* them their operating point and are open above 10 kHz.
VGAZ     xdut.gateaz  0    0
VGCM     xdut.gatecm  0    0
VGINP    xdut.gateinp 0    0
VGINN    xdut.gateinn 0    0
LDCP     xdut.topp    outp 1e9
LDCN     xdut.topn    outn 1e9
ECMFIX   cmfix    0        value={v(nb) + 5*(v(outp)+v(outn)-2*vcm)}
LDCCM    xdut.cmx     cmfix 1e9
* Cr floats once P2C is over. 1 G paths hold its plates where P2C left
* them, at CMREF and REP, against the junctions' leakage.
RDCRTP   xdut.rtopp   vcm   1e9
RDCRTN   xdut.rtopn   vcm   1e9
RDCRBP   xdut.rbotp   xdut.rep 1e9
RDCRBN   xdut.rbotn   xdut.rep 1e9

* ---- test currents, one enabled per run ------------------------------
ITOPP    0        xdut.topp  dc 0 ac 0
ITOPN    xdut.topn  0        dc 0 ac 0
IOUTP    0        outp     dc 0 ac 0
IOUTN    outn     0        dc 0 ac 0
IOUTCP   0        outp     dc 0 ac 0
IOUTCN   0        outn     dc 0 ac 0
ICMX     0        xdut.cmx dc 0 ac 0
IREP     0        xdut.rep dc 0 ac 0
IDRAIN   0        xdut.xrepl.drain dc 0 ac 0

.control
set num_threads=1
op
let vddv = v(vdd)
let gon = v(vcm) + 0.9 * v(vdd)
set vddset = "$&vddv"
set gonset = "$&gon"
foreach phase 2 3 1
  if $phase = 3
    alter vp2c dc = $vddset
    alter vgcm dc = $gonset
  end
  if $phase = 1
    alter vp2 dc = 0
    alter vp2b dc = $vddset
    alter vp2c dc = 0
    alter vp1 dc = $vddset
    alter vp1b dc = 0
    alter vp1a dc = $vddset
    alter vp1ab dc = 0
    alter vgaz dc = $gonset
    alter vgcm dc = 0
    alter vginp dc = $gonset
    alter vginn dc = $gonset
  end

* The top plate is both the OTA input and the far end of the feedback
* element, so the loop cannot be cut there. Two test currents, one on the
* tops and one on the outputs, give the full two-port between the tops and
* the outputs, and the loop gain is the return ratio of its forward part:
*   T = Gm Yf / (Yo Yt + Yf (Yo + Yt))
  alter itopp acmag = 1
  alter itopn acmag = 1
  ac dec 40 10k 3g
  let vt = v(xdut.topp) - v(xdut.topn)
  let vo = v(outp) - v(outn)
  alter itopp acmag = 0
  alter itopn acmag = 0
  set plota = $curplot
  alter ioutp acmag = 1
  alter ioutn acmag = 1
  ac dec 40 10k 3g
  alter ioutp acmag = 0
  alter ioutn acmag = 0
  let vt = v(xdut.topp) - v(xdut.topn)
  let vo = v(outp) - v(outn)
  set plotb = $curplot
  let rho = vo / vt
  let yf = 1 / (rho * {$plota}.vt - {$plota}.vo)
  let yt = yf * (rho - 1)
  let w = 1 / (vo * {$plota}.vt / {$plota}.vo - vt)
  let gm = yf - w
  let yo = w * {$plota}.vt / {$plota}.vo - yf
  let loop = gm * yf / (yo * yt + yf * (yo + yt))
  let loopdb = db(loop)
  let loopphase = cph(loop) * 180 / pi
  meas ac ugf when loopdb=0 fall=1
  meas ac phu find loopphase at=ugf
  meas ac dcdb find loopdb at=10k
  let pm = 180 + phu
  let ugfmhz = ugf / 1e6
  set pm$phase = "$&pm"
  set ugf$phase = "$&ugfmhz"
  set dc$phase = "$&dcdb"

* common mode: the same two-port between CMX and the output CM
  alter icmx acmag = 1
  ac dec 40 10k 3g
  alter icmx acmag = 0
  let vt = v(xdut.cmx)
  let vo = (v(outp) + v(outn)) / 2
  set plota = $curplot
  alter ioutcp acmag = 1
  alter ioutcn acmag = 1
  ac dec 40 10k 3g
  alter ioutcp acmag = 0
  alter ioutcn acmag = 0
* 1 A into each output is 2 A into the output CM node
  let vt = v(xdut.cmx) / 2
  let vo = (v(outp) + v(outn)) / 4
  let rho = vo / vt
  let yf = 1 / (rho * {$plota}.vt - {$plota}.vo)
  let yt = yf * (rho - 1)
  let w = 1 / (vo * {$plota}.vt / {$plota}.vo - vt)
  let gm = yf - w
  let yo = w * {$plota}.vt / {$plota}.vo - yf
  let cmloop = gm * yf / (yo * yt + yf * (yo + yt))
  let cmdb = db(cmloop)
  let cmphase = cph(cmloop) * 180 / pi
  meas ac ugfcm when cmdb=0 fall=1
  meas ac phcm find cmphase at=ugfcm
  let pmcm = 180 + phcm
  let ugfcmmhz = ugfcm / 1e6
  set pmcm$phase = "$&pmcm"
  set ugfcm$phase = "$&ugfcmmhz"

* CMFB replica: test currents on REP and DRAIN give the two-port between
* them. XM6R is the only active path from REP to DRAIN, so the passive
* coupling Y12p is Y21 less its gm. The gm is taken as Y21 at 10 kHz,
* because that of the operating point differs by 0.3 %, which the Miller
* term magnifies. The amplifier is the rest of Y12, and the loop gain is
* its return ratio, T = -amp Y21 / (Y11 Y22 - Y12p Y21).
  alter irep acmag = 1
  ac dec 40 10k 3g
  alter irep acmag = 0
  let vr = v(xdut.rep)
  let vd = v(xdut.xrepl.drain)
  set plota = $curplot
  alter idrain acmag = 1
  ac dec 40 10k 3g
  alter idrain acmag = 0
  let vr = v(xdut.rep)
  let vd = v(xdut.xrepl.drain)
  let det = {$plota}.vr * vd - vr * {$plota}.vd
  let y11 = vd / det
  let y12 = -vr / det
  let y21 = -{$plota}.vd / det
  let y22 = {$plota}.vr / det
  let gm6 = real(y21[0])
  let y12p = y21 - gm6
  let amp = y12 - y12p
  let repl = -amp * y21 / (y11 * y22 - y12p * y21)
  let repdb = db(repl)
  let repphase = cph(repl) * 180 / pi
  meas ac ugfrep when repdb=0 fall=1
  meas ac phrep find repphase at=ugfrep
  meas ac dcrep find repdb at=10k
  let pmrep = 180 + phrep
  let ugfrepmhz = ugfrep / 1e6
  set pmrep$phase = "$&pmrep"
  set ugfrep$phase = "$&ugfrepmhz"
  set dcrep$phase = "$&dcrep"
end

* phase 2 is amplify, 3 amplify with P2C, 1 sample; the CM and replica
* figures are the lowest of the three
let cmworst = $pmcm1
if $pmcm2 < cmworst
  let cmworst = $pmcm2
end
if $pmcm3 < cmworst
  let cmworst = $pmcm3
end
let repworst = $pmrep1
if $pmrep2 < repworst
  let repworst = $pmrep2
end
if $pmrep3 < repworst
  let repworst = $pmrep3
end
echo "pm_amplify_deg = $pm2"
echo "pm_sample_deg = $pm1"
echo "pm_cm_deg = $&cmworst"
echo "ugf_amplify_mhz = $ugf2"
echo "ugf_sample_mhz = $ugf1"
echo "pm_cm_amplify_deg = $pmcm2"
echo "pm_cm_sample_deg = $pmcm1"
echo "pm_cm_p2c_deg = $pmcm3"
echo "loop_dc_amplify_db = $dc2"
echo "loop_dc_sample_db = $dc1"
echo "ugf_cm_amplify_mhz = $ugfcm2"
echo "ugf_cm_sample_mhz = $ugfcm1"
echo "pm_replica_deg = $&repworst"
echo "pm_replica_amplify_deg = $pmrep2"
echo "pm_replica_sample_deg = $pmrep1"
echo "pm_replica_p2c_deg = $pmrep3"
echo "pm_amplify_p2c_deg = $pm3"
echo "ugf_replica_amplify_mhz = $ugfrep2"
echo "ugf_replica_sample_mhz = $ugfrep1"
echo "ugf_replica_p2c_mhz = $ugfrep3"
echo "loop_dc_replica_db = $dcrep2"
.endc
.end
