bias start-up from a supply ramp
* ----------------------------------------------------------------------
* startup.sp  astep_bias reference current after a 1 us supply ramp
* ----------------------------------------------------------------------

* ---- supply ramp: 0 V to VDD in 1 us from 100 ns --------------------
VDD      vdd      0        pwl(0 0 100n 0 1.1u {vdd})

* ---- bias and its load -----------------------------------------------
* The OTA tail mirrors NB at eight times the diode; the copy below carries
* the reference current that is judged.
XBIAS    vdd 0 nb pb astep_bias
VSENSE   vdd      tail     0
XMTAIL   tail     nb       0        0        sky130_fd_pr__nfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 46 comparator tails, W = 12 um each, one device for their gate load
XMCOMP   vdd      nb       0        0        sky130_fd_pr__nfet_01v8 W=552 L=0.5 ad=160 as=160 pd=1104 ps=1104
CWNB     nb       0        50f
CWPB     pb       0        20f

.control
set num_threads=1
save vdd nb pb i(vsense)
tran 2n 5u uic
let iref = i(vsense)
meas tran ifinal avg iref from=4.5u to=5u
meas tran tvdd when v(vdd)=1.71 rise=1
let err = abs(iref - ifinal) / ifinal
meas tran tlast when err=0.05 fall=last
let settle_us = (tlast - tvdd) * 1e6
if settle_us < 0
  let settle_us = 0
end
let iref_ua = ifinal * 1e6 / 8
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
.endc
.end
