* Output clock buffer: four inverters tapered by about 2.5 into 20 fF
.subckt clkbuf in out vdd vss

* Light first stage, so the ring's restoring inverter sees about 0.3 fF
Nn1 x1 in vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Np1 x1 in vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

Nn2 x2 x1 vss vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Np2 x2 x1 vdd vdd pmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}

Nn3 x3 x2 vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Np3 x3 x2 vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* Last stage: 20 fF in 20 ps (10 to 90%) at 0.665 V and 125 C, with extra PMOS fins for its weaker drive
Nn4 out x3 vss vss nmos_lvt l=20n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
Np4 out x3 vdd vdd pmos_lvt l=20n nfin=44 asej={44*ajunc} adej={44*ajunc} psej={44*pjunc} pdej={44*pjunc}

Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_out out vss {cwire}
.ends clkbuf
