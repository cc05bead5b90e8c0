* Replica amplifier of the charge pump
.subckt cp_amp vctrl dump vbp ibias vdd vss

* Bias, 2.5 uA a fin from the 10 uA diode: 20 uA into each tail
Nib ibias ibias vss vss nmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nnt ntail ibias vss vss nmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nbn pbias ibias vss vss nmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nbp pbias pbias vdd vdd pmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npt ptail pbias vdd vdd pmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

* Complementary input pairs, dump side on vsum and vctrl side on vslow. The NMOS pair covers the top
* of the vctrl range and the PMOS pair the bottom. 16 SLVT fins at 0.6 uA a fin keep both in weak
* inversion with 0.1 V of tail headroom.
Nind pdump vsum ntail vss nmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Ninv pvctrl vslow ntail vss nmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nipd ndump vsum ptail vdd pmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nipv nvctrl vslow ptail vdd pmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* PMOS pair currents folded crosswise onto the NMOS pair loads. Both loads then carry equal
* currents at balance in either input range, which keeps the systematic offset near 1 mV.
Nndd ndump ndump vss vss nmos_slvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nnvd nvctrl nvctrl vss vss nmos_slvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nndm pvctrl ndump vss vss nmos_slvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nnvm pdump nvctrl vss vss nmos_slvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npdd pdump pdump vdd vdd pmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npvd pvctrl pvctrl vdd vdd pmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* Output mirrors, 1:1 with the loads
Npvm nout pvctrl vdd vdd pmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nnod nout nout vss vss nmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npo vbp pdump vdd vdd pmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nno vbp nout vss vss nmos_slvt l=40n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* The amplifier output is a current into a one-fin replica of the UP source at the same density
* (2.5 uA), so vbp starts near its working value and the amplifier only trims it.
Nrd vbp vbp vdd vdd pmos_rvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nrs vbp ibias vss vss nmos_lvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Pulse compensation. A pulse takes its charge out of dump and puts it on the loop filter, so dump
* falls by as much as the filter's C1 node rises when Cdump is C1 + C2. vfil copies that node (R1 C1
* = 123 ns, scaled by 74), and vsum is the mean of dump and vfil above 1/(2 pi 250 ns), through the
* two 20 fF capacitors, and dump alone below, through Rsum. vslow is vfil over 250 ns. The amplifier
* then sees no pulse, and dump returns to vctrl over about 250 ns. Below that it sees dump alone, so
* its offset is what it was with dump on the pair. The copies load vctrl with about 0.25 pF.
Rfil vctrl vfil {614k*rscale}
Cfil vfil vss {0.2p*cscale}
Rslow vfil vslow {5meg*rscale}
Cslow vslow vss {50f*cscale}
Rsum dump vsum {5.7meg*rscale}
Csumd dump vsum {20f*cscale}
Csumf vfil vsum {20f*cscale}

* Loop compensation. Dump sets the crossover, and vbp is slowed so that it holds through a lone
* 200 ps pulse. Cvbp goes to vdd to keep the UP gate drive off the supply.
Cdump dump vss {15.29p*cscale}
Cvbp vbp vdd {80f*cscale}

Cw_vbp vbp vss {cwire_dp}
Cw_vfil vfil vss {cwire_dp}
Cw_vslow vslow vss {cwire_dp}
Cw_vsum vsum vss {cwire_dp}
Cw_ntail ntail vss {cwire_dp}
Cw_ptail ptail vss {cwire_dp}
Cw_pbias pbias vss {cwire_dp}
Cw_pdump pdump vss {cwire_dp}
Cw_pvctrl pvctrl vss {cwire_dp}
Cw_ndump ndump vss {cwire_dp}
Cw_nvctrl nvctrl vss {cwire_dp}
Cw_nout nout vss {cwire_dp}
.ends cp_amp
