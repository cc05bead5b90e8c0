* CML multiplexer, z = s ? a : b
.subckt cml_mux ap an bp bn sp sn zp zn vdd vss

* Triode loads, 2 fins: about 0.45 V swing at 68 uA. The stack of two pairs on its tail is the
* stage of the reset path that slows most from ff, -40 C to ss, 125 C, and twice the first size
* takes about 2 ps off the longest reset pulse.
Nlp zp vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nln zn vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* Input pairs, 8 fins
Nap zn ap xa vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nan zp an xa vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nbp zn bp xb vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nbn zp bn xb vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

* Select pair on the resistor tail, 8 fins
Nsp xa sp tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nsn xb sn tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Rtail tail vss {2k*rscale}

Cw_xa xa vss {cwire_dp}
Cw_xb xb vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_zp zp vss {cwire_dp}
Cw_zn zn vss {cwire_dp}
.ends cml_mux
