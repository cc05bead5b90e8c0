* TSPC divide-by-2, toggling on each rising edge of ck
.subckt tspc_div2 ck q qb vdd vss

* Every device is RVT. One fin still toggles at 15 GHz at ss and 125 C, and RVT leaks about
* 7 times less than LVT at 125 C, so the dynamic nodes hold at a 62.5 MHz input to the divider.

* Input stage, a is the complement of qb while ck is low
Np1 x1 qb vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Np2 a ck x1 vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nn1 a qb vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Precharged stage, b evaluates to qb while ck is high
Np3 b ck vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nn2 b a y vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nn3 y ck vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Output stage, qb toggles on the rising edge of ck
* qb is the dynamic feedback node and holds through each low phase of ck, so keep any load on it light.
Np4 qb b vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nn4 qb ck z vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nn5 z b vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Output inverter
* 2 fins: edges near 20 ps at tt into 1 fF
Np5 q qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nn6 q qb vss vss nmos_rvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

Cw_x1 x1 vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_y y vss {cwire}
Cw_z z vss {cwire}
Cw_qb qb vss {cwire}
Cw_q q vss {cwire}
.ends tspc_div2
