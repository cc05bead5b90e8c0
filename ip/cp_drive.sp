* Pump driver: CML in, near rail-to-rail differential out
.subckt cp_drive ip in op on vdd vss

* Pre-amplifier with 2-fin loads: 76 uA, low level near 0.13 V, under the inverter threshold.
* Every device here belongs to UP or to DN alone, so each is twice its first size at the same
* density and swing, which cuts the rising-edge spread from threshold offsets by the square root of 2.
Npp b ip tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npn a in tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nla a vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nlb b vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Rtail tail vss {1k*rscale}

* First inverters, twice the first size with the pre-amplifier
Nfan ab a vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nfap ab a vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nfbn bb b vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nfbp bb b vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}

* Cross-coupled inverters, 4 fins. The pre-amplifier pulls down faster than its loads pull up,
* and this pair drags the slow edge along, which lifts the output crossing toward mid-rail.
* At 4 fins the pair also narrows the rising offset over the nine points (UP 2.2 ps ahead at
* ff, 125 C and vctrl 0.15 V, against 3.5 ps with 2 fins) and the falling offset with it.
* 6 fins narrow it further but make the two outputs switch together, so the reset order no
* longer moves the falling edge.
Nxan ab bb vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nxap ab bb vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nxbn bb ab vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nxbp bb ab vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* Output inverters, 12 and 16 fins: 9 ps edges (10 to 90%) at ss, 125 C and 4.6 ps at ff, -40 C
* into a 44-fin RVT steering pair. The P to N ratio also sets the output crossing, where the UP
* and DN pairs must see equal dead bands. Equal 14-fin devices lowered the crossing, which helped
* UP when cold but left the DN current rising 7 ps late at ff, 125 C.
Noan op ab vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Noap op ab vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nobn on bb vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Nobp on bb vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

Cw_a a vss {cwire_dp}
Cw_b b vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_ab ab vss {cwire_dp}
Cw_bb bb vss {cwire_dp}
Cw_op op vss {cwire_dp}
Cw_on on vss {cwire_dp}
.ends cp_drive
