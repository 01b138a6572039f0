bias start-up from a supply step and from a slow ramp
* ----------------------------------------------------------------------
* startup.sp  astep_bias current after a 10 ns step and a 100 us ramp
* ----------------------------------------------------------------------

* ---- supply: 10 ns step from 100 ns, or 100 us ramp ------------------
VDD      vdd      0        pwl(0 0 100n 0 {100n+rise} {vdd})
.param rise=10n
RSUP     vdd      vddb     0.5
CDEC     vddb     0        1n

* ---- bias and its load -----------------------------------------------
* The OTA tail mirrors NB at eight times the diode; the copy below carries
* the reference current that is judged.
XBIAS    vddb 0 nb pb astep_bias
VSENSE   vddb     tail     0
XMTAIL   tail     nb       0        0        sky130_fd_pr__nfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 46 comparator tails, W = 12 um each, one device for their gate load
XMCOMP   vddb     nb       0        0        sky130_fd_pr__nfet_01v8 W=552 L=0.5 ad=160 as=160 pd=1104 ps=1104
CWNB     nb       0        50f
CWPB     pb       0        20f

* Settling is timed from the moment the supply source reaches 1.71 V, the
* bottom of the supply range (less 0.5 mV, so that a 1.71 V corner crosses),
* and may come out negative on the ramp. No figure is clamped.
.control
set num_threads=1
save vdd vddb nb pb i(vsense) xbias.start
tran 1n 4.1u uic
let iref = i(vsense)
meas tran ifinal avg iref from=3.6u to=4.1u
meas tran tvdd when v(vdd)=1.7095 rise=1
let err = abs(iref - ifinal) / ifinal
meas tran tlast when err=0.05 fall=last
let settle_us = (tlast - tvdd) * 1e6
meas tran startv find v(xbias.start) at=4.1u
let iref_ua = ifinal * 1e6 / 8
let start_v = startv
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "start_v = $&start_v"
set ifinalset = "$&ifinal"

* 100 us ramp from 100 ns
alterparam rise=100u
reset
tran 20n 110u uic
let iref = i(vsense)
meas tran ifinal avg iref from=105u to=110u
meas tran tvdd when v(vdd)=1.7095 rise=1
let err = abs(iref - ifinal) / ifinal
meas tran tlast when err=0.05 fall=last
let settle_ramp_us = (tlast - tvdd) * 1e6
meas tran startv find v(xbias.start) at=110u
let start_ramp_v = startv
let ramp_ratio = ifinal / $ifinalset
echo "settle_ramp_us = $&settle_ramp_us"
echo "start_ramp_v = $&start_ramp_v"
echo "ramp_current_ratio = $&ramp_ratio"
.endc
.end
