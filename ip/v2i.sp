* V2I converter: fixed ring current from ioff plus a complementary degenerated tuning current
.subckt v2i vctrl iring ioff vdd vss

* Fixed ring current, 30 times the current that bias sinks from ioff.
* 8 fins keep ioff near 0.3 V at 0.665 V, which leaves the bias output sink in saturation.
Npd ioff ioff vdd vdd pmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npm iring ioff vdd vdd pmos_lvt l=40n nfin=240 asej={240*ajunc} adej={240*ajunc} psej={240*pjunc} pdej={240*pjunc}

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

Cw_sn sn vss {cwire}
Cw_dn dn vss {cwire}
Cw_sp sp vss {cwire}
Cw_dp dp vss {cwire}
Cw_iring iring vss {cwire}
.ends v2i
