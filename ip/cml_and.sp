* CML AND gate, symmetric in its two inputs
.subckt cml_and ap an bp bn zp zn vdd vss

* Triode loads, 1 fin: about 0.5 V swing at 35 uA, which steers the mux pairs fully
Nlp zp vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nln zn vss vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Two half-current stacks with A and B swapped. Each input then drives one top and one bottom
* gate, so the UP and DN flip-flops see equal loads and the reset starts equally from either.

* A over B, 3 fins: 17 uA a half from its own tail
Nat zn ap xa vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Natb zp an xa vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nbb xa bp taila vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nbbb zp bn taila vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Rtaila taila vss {8k*rscale}

* B over A
Nbt zn bp xb vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nbtb zp bn xb vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nab xb ap tailb vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nabb zp an tailb vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Rtailb tailb vss {8k*rscale}

Cw_xa xa vss {cwire_dp}
Cw_xb xb vss {cwire_dp}
Cw_taila taila vss {cwire_dp}
Cw_tailb tailb vss {cwire_dp}
Cw_zp zp vss {cwire_dp}
Cw_zn zn vss {cwire_dp}
.ends cml_and
