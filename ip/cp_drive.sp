* Pump driver: CML in, near rail-to-rail differential out
.subckt cp_drive ip in op on vdd vss

* Pre-amplifier with 1-fin loads: 38 uA, low level near 0.13 V, under the inverter threshold
Npp b ip tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Npn a in tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nla a vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlb b vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Rtail tail vss {2k*rscale}

* First inverters
Nfan ab a vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nfap ab a vdd vdd pmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Nfbn bb b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nfbp bb b vdd vdd pmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}

* Cross-coupled inverters, 1 fin. The pre-amplifier pulls down faster than its loads pull up,
* and this pair drags the slow edge along, which lifts the output crossing toward mid-rail.
Nxan ab bb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nxap ab bb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nxbn bb ab vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nxbp bb ab vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Output inverters, 12 and 16 fins: 9 ps edges (10 to 90%) at ss, 125 C and 4.5 ps at ff, -40 C
* into a 32-fin RVT steering pair. The P to N ratio also sets the output crossing, where the UP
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
