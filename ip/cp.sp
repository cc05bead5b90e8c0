* Current-steering charge pump with 3-bit trim and disable
.subckt cp upp upn dnp dnn vctrl dump vbp cp_en t0 t1 t2 iref vdd vss

* Reference diode, 4 fins for 2.5 uA a fin. Every source runs at this density in moderate
* inversion, which keeps 80% of its current at 0.1 V across it.
Nref iref iref vss vss nmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* Bypass on the reference line. Every DN edge kicks the mirror gates through the segments' gate-drain
* capacitance, and the enable switches pass about 6 aC of it onto iref, 1.1 mV on the line's few fF at ss.
* 500 fF holds that to 14 uV at code 7, and the diode's pole stays above 30 MHz (5 ns at ss).
Cbyp iref vss {500f*cscale}

* Enable and trim inverters, 1 fin for static loads
Ninen cp_enb cp_en vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nipen cp_enb cp_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nin0 t0b t0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nip0 t0b t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nin1 t1b t1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nip1 t1b t1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nin2 t2b t2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nip2 t2b t2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Disable, 1 fin. The DN gate line is cut from the diode and grounded, and the UP line is cut
* from vbp and pulled up. Switching the gates keeps every switch out of the current path.
Nenn bnen cp_en iref vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nenp bnen cp_enb iref vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nenl bnen cp_enb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nepn bpen cp_en vbp vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nepp bpen cp_enb vbp vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Neph bpen cp_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Trim gate switches, 1 fin. The three product segments take their gate from the t1 or t2 line
* through a second switch, so they turn on only when both bits are set.
Ntn0n bn0 t0 bnen vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn0p bn0 t0b bnen vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn0l bn0 t0b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp0n bp0 t0 bpen vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp0p bp0 t0b bpen vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp0h bp0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn1n bn1 t1 bnen vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn1p bn1 t1b bnen vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn1l bn1 t1b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp1n bp1 t1 bpen vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp1p bp1 t1b bpen vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp1h bp1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn2n bn2 t2 bnen vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn2p bn2 t2b bnen vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn2l bn2 t2b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp2n bp2 t2 bpen vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp2p bp2 t2b bpen vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp2h bp2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn12n bn12 t1 bn2 vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn12p bn12 t1b bn2 vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn12l bn12 t1b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp12n bp12 t1 bp2 vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp12p bp12 t1b bp2 vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp12h bp12 t1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn02n bn02 t0 bn2 vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn02p bn02 t0b bn2 vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn02l bn02 t0b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp02n bp02 t0 bp2 vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp02p bp02 t0b bp2 vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp02h bp02 t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

Ntn01n bn01 t0 bn1 vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn01p bn01 t0b bn1 vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntn01l bn01 t0b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp01n bp01 t0 bp1 vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp01p bp01 t0b bp1 vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntp01h bp01 t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* DN sink segments. A base of 11 fins, 2, 5 and 12 fins on t0, t1 and t2, and 1, 4 and 7 fins on
* t0.t1, t0.t2 and t1.t2 give 11 to 42 fins, each code within 2.5% of 11 * 1.21**k.
Ndnbase sn bnen vss vss nmos_rvt l=40n nfin=11 asej={11*ajunc} adej={11*ajunc} psej={11*pjunc} pdej={11*pjunc}
Ndn0 sn bn0 vss vss nmos_rvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndn1 sn bn1 vss vss nmos_rvt l=40n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Ndn2 sn bn2 vss vss nmos_rvt l=40n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Ndn01 sn bn01 vss vss nmos_rvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ndn02 sn bn02 vss vss nmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Ndn12 sn bn12 vss vss nmos_rvt l=40n nfin=7 asej={7*ajunc} adej={7*ajunc} psej={7*pjunc} pdej={7*pjunc}

* UP source segments with the same fins, so that vbp hardly moves with the code
Nupbase sp bpen vdd vdd pmos_rvt l=40n nfin=11 asej={11*ajunc} adej={11*ajunc} psej={11*pjunc} pdej={11*pjunc}
Nup0 sp bp0 vdd vdd pmos_rvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nup1 sp bp1 vdd vdd pmos_rvt l=40n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Nup2 sp bp2 vdd vdd pmos_rvt l=40n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Nup01 sp bp01 vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nup02 sp bp02 vdd vdd pmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nup12 sp bp12 vdd vdd pmos_rvt l=40n nfin=7 asej={7*ajunc} adej={7*ajunc} psej={7*pjunc} pdej={7*pjunc}

* Steering pairs, 44 RVT fins on every side. With LVT pairs the vctrl-side device was in triode
* at one end of the control range and saturated at the other, and a saturated device loses its
* current early at turn-off because its source node cannot follow the gate. UP and DN swap
* regimes across the range, so their fall edges parted by up to 5 ps. The higher threshold gives
* both pairs nearly the same dead band around the drivers' crossing at every vctrl.
* At turn-off the DN device's channel cuts early, in the top of dnp's fall, and its gate charge
* then carries the DN current's lower part until dnp has fallen. UP's channel cuts later, in the
* fast part of upn's rise, so the two currents meet only under that feedthrough, which grows with
* the fins. 44 fins hold it near 40 uA at ss, 125 C, above half of Icp at every code up to 6 at
* every corner; 32 fins gave 31 uA, under half of Icp at trim 6 at ss. More fins move the turn-on
* at the ends of the vctrl range apart (48 fins: 3.7 ps at ff, -40 C and vctrl VDD-0.15 V).
* 44 fins keep the drop under 60 mV at trim 6 at ss, 125 C, so the sources keep 0.1 V.
Nsuv vctrl upn sp vdd pmos_rvt l=20n nfin=44 asej={44*ajunc} adej={44*ajunc} psej={44*pjunc} pdej={44*pjunc}
Nsud dump upp sp vdd pmos_rvt l=20n nfin=44 asej={44*ajunc} adej={44*ajunc} psej={44*pjunc} pdej={44*pjunc}
Nsdv vctrl dnp sn vss nmos_rvt l=20n nfin=44 asej={44*ajunc} adej={44*ajunc} psej={44*pjunc} pdej={44*pjunc}
Nsdd dump dnn sn vss nmos_rvt l=20n nfin=44 asej={44*ajunc} adej={44*ajunc} psej={44*pjunc} pdej={44*pjunc}

* Keeper. While disabled, this UP and DN pair on dump alone lets the replica amplifier keep
* dump and vbp at their working values, so the pump restarts balanced. 48 fins (120 uA) move
* dump at about 12 mV/ns, so it follows a forced step of vctrl within about 30 ns.
Nkup keepup vbp vdd vdd pmos_rvt l=40n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Nkus dump cp_en keepup vdd pmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nkds dump cp_enb keepdn vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nkdn keepdn iref vss vss nmos_rvt l=40n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}

Cw_vctrl vctrl vss {cwire_dp}
Cw_dump dump vss {cwire_dp}
Cw_sp sp vss {cwire_dp}
Cw_sn sn vss {cwire_dp}
Cw_keepup keepup vss {cwire_dp}
Cw_keepdn keepdn vss {cwire_dp}
Cw_cp_enb cp_enb vss {cwire_dp}
Cw_t0b t0b vss {cwire_dp}
Cw_t1b t1b vss {cwire_dp}
Cw_t2b t2b vss {cwire_dp}
Cw_bnen bnen vss {cwire_dp}
Cw_bpen bpen vss {cwire_dp}
Cw_bn0 bn0 vss {cwire_dp}
Cw_bn1 bn1 vss {cwire_dp}
Cw_bn2 bn2 vss {cwire_dp}
Cw_bp0 bp0 vss {cwire_dp}
Cw_bp1 bp1 vss {cwire_dp}
Cw_bp2 bp2 vss {cwire_dp}
Cw_bn12 bn12 vss {cwire_dp}
Cw_bn02 bn02 vss {cwire_dp}
Cw_bp12 bp12 vss {cwire_dp}
Cw_bp02 bp02 vss {cwire_dp}
Cw_bn01 bn01 vss {cwire_dp}
Cw_bp01 bp01 vss {cwire_dp}
.ends cp
