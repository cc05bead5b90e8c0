* Loop filter: R1 in series with C1, shunted by C2, with C1 forced to vref during calibration
.subckt lpf vctrl vc1 vref force vdd vss

* Sized from the measured gain: Icp*R1*Kvco = 6.6e8 Hz (47.4 uA at 1.68 GHz/V, trim code 3.1 at
* tt) gives a 6.4 MHz crossover, 10 MHz closed-loop bandwidth and 64 deg with the sampling delay
* and a 500 MHz V2I pole. Over 250 to 275 MHz the controller's cold starts on the model pick
* code 3 at tt, 5 or 6 at ss and 0 or 1 at ff, where the loop gives 9.9 to 11.6, 8.2 to 12.4
* and 9.1 to 11.7 MHz with at least 65 deg (reference sweep). Zero at 1.3 MHz, C1/C2 = 30.
R1 vctrl vc1 {8.3k*rscale}
C1 vc1 vss {14.8p*cscale}
C2 vctrl vss {0.49p*cscale}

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
