* CMOS to CML converter
.subckt cmos_to_cml in op on vdd vss

* Complement of the input
Ninv inb in vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nipv inb in vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}

* Pair driven rail to rail, so its off side is fully off at every corner
* 4 fins: 64 uA (42 uA at ss) from the tail with the on gate at VDD
Np on in tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nn op inb tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Rtail tail vss {2.5k*rscale}

* Triode loads, 2 fins: 0.4 V swing, so the latch clock pairs steer fully from a 0.13 V tail
Nlp op vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nln on vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

Cw_inb inb vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_op op vss {cwire_dp}
Cw_on on vss {cwire_dp}
.ends cmos_to_cml
