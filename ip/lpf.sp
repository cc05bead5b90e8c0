* Loop filter: R1 in series with C1, shunted by C2, with C1 forced to vref during calibration
.subckt lpf vctrl vc1 vref force vdd vss

* Zero and poles for a 10 MHz closed-loop bandwidth and 64 deg with 2.0 GHz/V, the gain of the
* first ring, and 55 uA at trim code 4 (zero at 1.5 MHz, C1/C2 = 30). The final ring's 1.68 GHz/V
* gives 8.0 MHz by hand calculation.
R1 vctrl vc1 {6k*rscale}
C1 vc1 vss {18p*cscale}
C2 vctrl vss {0.6p*cscale}

* Force switch on the C1 node, so that C1 charges through the switch and not through R1.
* An LVT fin is about 14 kohm here at 0.665 V and 125 C, so 72 fins a side hold the path
* under 200 ohm over the whole force range and leak about 7 nA when off.
Nfn vc1 force vref vss nmos_lvt l=20n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nfp vc1 forceb vref vdd pmos_lvt l=20n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}

* Switch gate inverter, 8 fins each to turn the 72-fin gates in about 50 ps
Nin forceb force vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nip forceb force vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

* Second switch on vctrl. Without it vctrl trails vc1 through R1 and C2 (5 ns at ss) and is
* still 6 mV off 8 reference cycles after a step.
Nfn2 vctrl force vref vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nfp2 vctrl forceb vref vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

Cw_vc1 vc1 vss {cwire}
Cw_forceb forceb vss {cwire}
.ends lpf
