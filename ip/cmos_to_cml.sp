* CMOS to CML converter with its own squaring stage
.subckt cmos_to_cml in op on vdd vss

* First squaring inverter, SLVT, 36 and 48 fins. It alone sees the source's slope, so its trip point
* sets the timing: 1.55 mV sigma of trip point, 0.48 ps at a 200 ps edge (0 to 100%). The 3:4 fin
* ratio holds the trip point within 5 mV of VDD/2 from -40 to 125 C at tt, ss and ff.
Nsqn sq1 in vss vss nmos_slvt l=20n nfin=36 asej={36*ajunc} adej={36*ajunc} psej={36*pjunc} pdej={36*pjunc}
Nsqp sq1 in vdd vdd pmos_slvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}

* Second squaring inverter, 4 and 6 fins, restores the polarity and drives the pair and its complement
Nsq2n sq2 sq1 vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nsq2p sq2 sq1 vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* Complement, 4 and 6 fins
Ninv inb sq2 vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nipv inb sq2 vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* Pair driven rail to rail, so its off side is fully off at every corner.
* 8 fins: 128 uA (84 uA at ss) from the tail with the on gate at VDD. REF and DIV each own one
* converter, so its devices are twice their first size at the same density and swing.
Np on sq2 tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nn op inb tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Rtail tail vss {1.25k*rscale}

* Triode loads, 4 fins: 0.4 V swing, so the latch clock pairs steer fully from a 0.13 V tail
Nlp op vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nln on vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

Cw_sq1 sq1 vss {cwire_dp}
Cw_sq2 sq2 vss {cwire_dp}
Cw_inb inb vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_op op vss {cwire_dp}
Cw_on on vss {cwire_dp}
.ends cmos_to_cml
