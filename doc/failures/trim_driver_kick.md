# Residue common mode kicked by the trim drivers

**Seen.** The converter at the crossing tt_hot_high (tt, 85 C, 1.89 V; `make crossings-converter`) gave δ at the search decisions of +0.13 mV, +0.20 mV, +0.24 mV, +0.35 mV and +0.62 mV against +0.10 mV at the residue nearest +0.4 V, 0.52 mV apart against 0.5 mV, while δ had settled to +0.125 mV through the reset. The output common mode rang after the start of each amplify phase with a period of about 40 ns: +4.3 mV 20 ns into a reset cycle, +17.5 mV in the search step that set T0.

**Cause.** TRIM now moves at the start of the amplify phase (TRIM flops on P2 rising), with the trim switches three times as wide as before. The drivers switched T0's 4.6 pF of pfet gates in about 1 ns, which dipped the supply pin by 1.7 mV and moved VREFP - VREFN by 4 mV and its common mode by 0.7 mV through the switches' overlap (ladder alone, tt_hot_high). The array carries the references' common mode to the OTA's input, and the slow common-mode mode of the OTA (note 'Residue common mode moved by the end of the CMFB sample', term 3) was still ringing at the decision. The step with the largest gate load, T0, left the most.

**Fix.** The code drivers are a tenth of their width (pfet 1.8 um, nfet 0.9 um, and the nfet-gate drivers 0.6 um and 0.42 um), so each gate line takes 10 ns to 20 ns. The supply dip fell to 0.3 mV and the references' differential kick to 2 mV. At tt_hot_high δ at the decisions was +0.13 mV to +0.46 mV against +0.10 mV, 0.36 mV apart (converter at that crossing, run on a copy of the project with only the drivers changed).
