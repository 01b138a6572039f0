residue stage input-referred noise estimate
* ----------------------------------------------------------------------
* noise.sp  residue noise from .noise in both phases plus kT/C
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
* The amplify run holds the state of the fine decision: P2 high, the CMFB
* sample P2C over and GATECM low.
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

* ---- feedback factor probe ------------------------------------------
IOUTP    0        outp     dc 0 ac 0
IOUTN    outn     0        dc 0 ac 0

* ---- kT/C reference: res_high_po onto the sampling capacitance --------
* 32 cells of 4 x 2 um make Cs of one side. The integrated noise of this RC
* is kT/Cs at the corner temperature and shows that res_high_po is noisy.
VKTC     ktcin    0        0 ac 1
XRKTC    ktcin    ktc      0        sky130_fd_pr__res_high_po w=1.41 l=10
XCKTC    ktc      0        sky130_fd_pr__cap_mim_m3_1 w=4 l=2 m=32

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate from .noise on the static phases:
*  amplify  OTA and switch noise at the output in P2 after P2C, divided by 8
*  sample   OTA noise frozen on the top plates when P1A opens, which reaches
*           the output through 1/beta of P2, divided by 8
*  kT/C     sqrt(2 kT/Cs) for the two sides
* Integration starts at 100 kHz, because auto-zero removes what is slower.
.control
set num_threads=1
op
set vddset = "$&v(vdd)"
let gon = v(vcm) + 0.9 * v(vdd)
set gonset = "$&gon"

* amplify phase
noise v(outp,outn) vktc dec 20 100k 10g
let amplify_out = onoise_total
set amplifyset = "$&amplify_out"

alter ioutp acmag = 1
alter ioutn acmag = 1
ac lin 1 1meg 1meg
let beta = abs((v(xdut.topp) - v(xdut.topn)) / (v(outp) - v(outn)))
set betaset = "$&beta"
alter ioutp acmag = 0
alter ioutn acmag = 0

* sample phase
alter vp2 dc = 0
alter vp2b dc = $vddset
alter vp1 dc = $vddset
alter vp1b dc = 0
alter vp1a dc = $vddset
alter vp1ab dc = 0
alter vgaz dc = $gonset
alter vginp dc = $gonset
alter vginn dc = $gonset
noise v(outp,outn) vktc dec 20 100k 10g
let sample_out = onoise_total
set sampleset = "$&sample_out"

noise v(ktc) vktc dec 20 1k 100g
let ktc_side = onoise_total
set ktcset = "$&ktc_side"

let amplify_mv = $amplifyset / 8 * 1e3
let sample_mv = $sampleset / $betaset / 8 * 1e3
let ktc_mv = sqrt(2) * $ktcset * 1e3
let noise_mv = sqrt(amplify_mv^2 + sample_mv^2 + ktc_mv^2)
echo "noise_mv = $&noise_mv"
echo "noise_amplify_mv = $&amplify_mv"
echo "noise_sample_mv = $&sample_mv"
echo "noise_ktc_mv = $&ktc_mv"
echo "beta_amplify = $betaset"
.endc
.end
