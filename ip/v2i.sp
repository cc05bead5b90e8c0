* V2I converter: fixed ring current from ioff plus a complementary degenerated tuning current
.subckt v2i vctrl iring ioff pon vdd vss

* Fixed ring current, 7.5 times the current that bias sinks from ioff.
* 96 fins keep ioff near 0.3 V at 0.665 V, which leaves the bias output sink in saturation, and
* give the diode the gm that charges Cflt quickly while pon is low.
Npd ioff ioff vdd vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}
* At ss the ring holds iring near 0.46 V, so the mirror has 0.21 V against a saturation voltage of 0.24 V
* and runs in triode there. A longer or wider mirror leaves triode only by raising the ss ring current by
* 2 to 10%, which moves the transfer and the bands, and its larger gate leaks more through Rflt.
Npm iring ig vdd vdd pmos_lvt l=40n nfin=720 asej={720*ajunc} adej={720*ajunc} psej={720*pjunc} pdej={720*pjunc}

* Mirror gate filter
* The pole sits near 27 kHz. Above it, Rflt's noise at the gate falls as 1/(R*C^2) in power, and the bias
* and diode noise falls with the pole, so a larger R or C both lower the jitter. R is bounded by the gate
* leakage of Npm (0.9 nA at 125 C), which lifts the gate by R times that current once pon rises. 100 kohm
* moves the ring current by up to 0.09% at ss, 125 C. C is bounded by start-up, because the diode charges
* Cflt through the bypass while pon is low, and 60 pF takes 300 ns at ss to come within 0.1%.
Rflt ioff ig {100k*rscale}
Cflt ig vdd {60p*cscale}

* Bypass while pon is low, so that the gate follows ioff at start-up. SLVT, because an LVT pair hardly
* conducts at the 0.3 V of ioff at 0.665 V and -40 C. The open switch has no voltage across it, so only
* its junction leakage reaches Rflt. 108 NMOS against 72 PMOS fins cancel most of the charge that the two
* leave on Cflt at pon's rise, which moves the ring current by at most 130 ppm (ff, 125 C).
Nbyp_n ioff ponb ig vss nmos_slvt l=20n nfin=108 asej={108*ajunc} adej={108*ajunc} psej={108*pjunc} pdej={108*pjunc}
Nbyp_p ioff pon ig vdd pmos_slvt l=20n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nponb_n ponb pon vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nponb_p ponb pon vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* The two halves of the tuning current conduct from opposite rails, because no device turns on
* across the whole control range at 0.7 V. RVT inputs keep the overlap of the halves narrow, which
* limits the gain bump near VDD/2. Each half carries twelve times the input current of a one-fin half
* with 18 kohm, at the same density in every device, into a mirror of 4.125 rather than 16.5, for a ring
* of three times the current. The noise power that the halves put into the ring falls with the ratio.

* NMOS half, adding to the ring current as vctrl rises
Ntn dn vctrl sn vss nmos_rvt l=40n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Rn sn vss {1.5k*rscale}
* Mirror of 4.125 into the ring, with 96 fins in the diode for headroom at iring
Npdn dn dn vdd vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}
Npmn iring dn vdd vdd pmos_lvt l=40n nfin=396 asej={396*ajunc} adej={396*ajunc} psej={396*pjunc} pdej={396*pjunc}

* PMOS half, taken from the ring current as vctrl falls
Ntp dp vctrl sp vdd pmos_rvt l=40n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
* Rp returns to vdd on purpose. The current that this half takes from the ring grows with vdd and
* offsets part of the rise from the output conductance of Npm, so a return that did not follow vdd
* would more than double the V2I's supply pushing at tt.
Rp vdd sp {1.5k*rscale}
* Mirror of 4.125 out of the ring
Nndp dp dp vss vss nmos_lvt l=40n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nnmp iring dp vss vss nmos_lvt l=40n nfin=99 asej={99*ajunc} adej={99*ajunc} psej={99*pjunc} pdej={99*pjunc}

Cw_ig ig vss {cwire}
Cw_ponb ponb vss {cwire}
Cw_sn sn vss {cwire}
Cw_dn dn vss {cwire}
Cw_sp sp vss {cwire}
Cw_dp dp vss {cwire}
Cw_iring iring vss {cwire}
.ends v2i
