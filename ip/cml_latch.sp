* Resettable CML D-latch, tailless
.subckt cml_latch dp dn cp cn rp rn qp qn vdd vss

* Triode loads, 4 fins: 0.4 V swing at 130 uA (84 uA at ss). With a smaller swing the hold
* pair's loop gain fell below one and a held state decayed within a clock phase. The slave
* latches belong to UP or to DN alone, so every device is twice its first size at the same
* density and swing, for half the offset variance.
Nlp qp vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nln qn vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* Track pair, 12 fins: low overdrive keeps its source near 0.2 V, above the clock pair
Ndp qn dp track vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Ndn qp dn track vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}

* Hold pair, 12 fins for a regenerative gain above one at ss
Nhp qn qp hold vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Nhn qp qn hold vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}

* Clock pair on the resistor tail, 12 fins: it switches in triode with under 0.1 V across it
Ncp track cp tail vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Ncn hold cn tail vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Rtail tail vss {1k*rscale}

* Reset pair beside the clock pair. Its drive is rail to rail, so rp pulls qp down directly
* and rn lifts qn, with no third level in the stack. 8 fins hold qp near 0.1 V against the load.
* The LVT 6-fin PMOS lifts qn ahead of qp's fall, because the pump's DN current follows qn at
* turn-off more closely than UP does. It is off while the outputs rise, so the rising edge keeps
* its timing. An SLVT device, with the reset amplifier's 4-fin rstn pull-up, put DN's fall at ss
* 1 ps ahead of UP's with the 44-fin steering pairs; LVT and 2 fins put it 0.4 ps ahead at ss,
* and 0.5 and 1.1 ps behind at tt and ff.
Nrp qp rp vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nrn qn rn vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

Cw_track track vss {cwire_dp}
Cw_hold hold vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_qp qp vss {cwire_dp}
Cw_qn qn vss {cwire_dp}
.ends cml_latch
