* CML multiplexer, z = s ? a : b
.subckt cml_mux ap an bp bn sp sn zp zn vdd vss

* Triode loads, 1 fin: about 0.45 V swing at 34 uA
Nlp zp vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nln zn vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Input pairs, 4 fins
Nap zn ap xa vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nan zp an xa vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nbp zn bp xb vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nbn zp bn xb vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* Select pair on the resistor tail, 4 fins
Nsp xa sp tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nsn xb sn tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Rtail tail vss {4k*rscale}

Cw_xa xa vss {cwire_dp}
Cw_xb xb vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_zp zp vss {cwire_dp}
Cw_zn zn vss {cwire_dp}
.ends cml_mux
