* CMOS to CML converter
.subckt cmos_to_cml in op on vdd vss

* Complement of the input, 4 and 6 fins
Ninv inb in vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nipv inb in vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* Pair driven rail to rail, so its off side is fully off at every corner.
* 8 fins: 128 uA (84 uA at ss) from the tail with the on gate at VDD. REF and DIV each own one
* converter, so its devices are twice their first size at the same density and swing.
Np on in tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nn op inb tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Rtail tail vss {1.25k*rscale}

* Triode loads, 4 fins: 0.4 V swing, so the latch clock pairs steer fully from a 0.13 V tail
Nlp op vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nln on vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

Cw_inb inb vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_op op vss {cwire_dp}
Cw_on on vss {cwire_dp}
.ends cmos_to_cml
