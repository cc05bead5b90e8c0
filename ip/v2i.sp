* V2I converter: fixed ring current from ioff plus a complementary degenerated tuning current
.subckt v2i vctrl iring ioff pon vdd vss

* Fixed ring current, 7.5 times the current that bias sinks from ioff.
* 32 fins keep ioff near 0.3 V at 0.665 V, which leaves the bias output sink in saturation, and
* give the diode the gm that charges Cflt quickly while pon is low.
Npd ioff ioff vdd vdd pmos_lvt l=40n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
Npm iring ig vdd vdd pmos_lvt l=40n nfin=240 asej={240*ajunc} adej={240*ajunc} psej={240*pjunc} pdej={240*pjunc}

* Mirror gate filter
* The pole sits near 100 kHz, a hundred times below the loop bandwidth, so the loop's high-pass
* removes what is left of the bias and diode noise. Above the pole Rflt's own noise at the gate falls
* as 1/(R*C^2) in power, so its jitter scales as 1/(sqrt(R)*C) and a larger R or a larger C both lower
* it. At ff Rflt is the largest jitter source. Start-up bounds the pole, because the diode must charge
* Cflt through the bypass while pon is low.
Rflt ioff ig {160k*rscale}
Cflt ig vdd {10p*cscale}

* Bypass while pon is low, so that the gate follows ioff at start-up. SLVT, because an LVT pair hardly
* conducts at the 0.3 V of ioff at 0.665 V and -40 C. The open switch has no voltage across it, so only
* its junction leakage reaches Rflt. Equal NMOS and PMOS fins cancel most of the charge left on Cflt at
* pon's rise, which moves the ring current by under 400 ppm.
Nbyp_n ioff ponb ig vss nmos_slvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nbyp_p ioff pon ig vdd pmos_slvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nponb_n ponb pon vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nponb_p ponb pon vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* The two halves of the tuning current conduct from opposite rails, because no device turns on
* across the whole control range at 0.7 V. RVT inputs of one fin keep the overlap of the halves
* narrow, which limits the gain bump near VDD/2.

* NMOS half, adding to the ring current as vctrl rises
Ntn dn vctrl sn vss nmos_rvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Rn sn vss {18k*rscale}
* Mirror of 16.5 into the ring, with 8 fins in the diode for headroom at iring
Npdn dn dn vdd vdd pmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npmn iring dn vdd vdd pmos_lvt l=40n nfin=132 asej={132*ajunc} adej={132*ajunc} psej={132*pjunc} pdej={132*pjunc}

* PMOS half, taken from the ring current as vctrl falls
Ntp dp vctrl sp vdd pmos_rvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Rp vdd sp {18k*rscale}
* Mirror of 16.5 out of the ring
Nndp dp dp vss vss nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nnmp iring dp vss vss nmos_lvt l=40n nfin=33 asej={33*ajunc} adej={33*ajunc} psej={33*pjunc} pdej={33*pjunc}

Cw_ig ig vss {cwire}
Cw_ponb ponb vss {cwire}
Cw_sn sn vss {cwire}
Cw_dn dn vss {cwire}
Cw_sp sp vss {cwire}
Cw_dp dp vss {cwire}
Cw_iring iring vss {cwire}
.ends v2i
