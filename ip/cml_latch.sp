* Resettable CML D-latch, tailless
.subckt cml_latch dp dn cp cn rp rn qp qn vdd vss

* Triode loads, 2 fins: 0.4 V swing at 65 uA (42 uA at ss). With 3 fins and 0.25 V the hold
* pair's loop gain fell below one and a held state decayed within a clock phase.
Nlp qp vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nln qn vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* Track pair, 6 fins: low overdrive keeps its source near 0.2 V, above the clock pair
Ndp qn dp track vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ndn qp dn track vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* Hold pair, 6 fins for a regenerative gain above one at ss
Nhp qn qp hold vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nhn qp qn hold vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* Clock pair on the resistor tail, 6 fins: it switches in triode with under 0.1 V across it
Ncp track cp tail vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncn hold cn tail vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Rtail tail vss {2k*rscale}

* Reset pair beside the clock pair. Its drive is rail to rail, so rp pulls qp down directly
* and rn lifts qn, with no third level in the stack. 4 fins hold qp near 0.1 V against the load.
Nrp qp rp vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nrn qn rn vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

Cw_track track vss {cwire_dp}
Cw_hold hold vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_qp qp vss {cwire_dp}
Cw_qn qn vss {cwire_dp}
.ends cml_latch
