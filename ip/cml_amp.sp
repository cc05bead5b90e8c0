* CML buffer amplifier with rail-to-rail outputs, for the latch resets
.subckt cml_amp ip in op on vdd vss

* Input stage, 8 fins and 4-fin loads: isolates the mux from the pre-amplifier. This stage and
* the pre-amplifier are twice their first size, which shortens the reset pulse more at ss than
* at ff, so the 135 nm inverter below can lengthen it at ff within the 80 ps at ss.
Nsp cn1 ip stail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nsn cp1 in stail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nsla cp1 vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nslb cn1 vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Rstail stail vss {1k*rscale}

* Pre-amplifier with 2-fin loads: its low level sits near 0.13 V, under the inverter threshold
Npp b cp1 tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npn a cn1 tail vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nla a vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nlb b vss vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Rtail tail vss {1k*rscale}

* Rail-to-rail outputs. rstp rises through the a side, whose first inverter has a 2-fin 135 nm
* NMOS. It sets the reset pulse at the pump currents near 50 ps at tt. The window of 36 to 80 ps
* is tight at both ends (36.3 ps at ff, -40 C and 79.6 ps at ss, 125 C with doubled wires).
No1n a1 a vss vss nmos_lvt l=135n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
No1p a1 a vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* rstn falls through the b side, whose 2-fin PMOS brings it in ahead of rstp. The latches then
* lift qn before qp falls, which turns the pump's DN current off earlier (see the latch's rn
* device for how far). The outputs are static while the flip-flops rise.
Nq1n b1 b vss vss nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nq1p b1 b vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* 8 and 10 fins drive the reset gates of the four latches
No2n op a1 vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
No2p op a1 vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nq2n on b1 vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nq2p on b1 vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}

Cw_cp1 cp1 vss {cwire_dp}
Cw_cn1 cn1 vss {cwire_dp}
Cw_stail stail vss {cwire_dp}
Cw_a a vss {cwire_dp}
Cw_b b vss {cwire_dp}
Cw_tail tail vss {cwire_dp}
Cw_a1 a1 vss {cwire_dp}
Cw_b1 b1 vss {cwire_dp}
Cw_op op vss {cwire_dp}
Cw_on on vss {cwire_dp}
.ends cml_amp
