* Bias generator: pump and ring current references, buffered force levels
.subckt bias pon force vsel0 vsel1 iref iamp ioff vref vdd vss

* Power-down control
* 1 fin: drives only switch gates
Nponn ponb pon vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nponp ponb pon vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Force buffer enable, pon and force. force is the upper device, so that its stack node sits at vss in lock.
Nfen_n1 fenb force fen_m vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nfen_n2 fen_m pon vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nfen_p1 fenb pon vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nfen_p2 fenb force vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
* 4 fins: fen drives the 40-fin divider switch
Nfeni_n fen fenb vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nfeni_p fen fenb vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* Ladder, taps at VDD/8, VDD/4 and 3VDD/8
* 48 fins: the top switch stays under 0.04% of the ladder and the hold string, 400 kohm together
Nladder ltop ponb vdd vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Rl5 ltop tap3 {500k*rscale}
Rl3 tap3 tap2 {100k*rscale}
Rl2 tap2 tap1 {100k*rscale}
Rl1 tap1 vss {100k*rscale}

* Hold level for vref, VDD/2 from a string of its own. Tens of nanoamps leak into the hold from the idle
* output stage and divider at 125 C. Taken from a ladder tap, they moved the ioff and iref gates by 7.6
* and 1.9 mV between force high and force low at ss, 125 C.
Rh1 ltop hold {400k*rscale}
Rh2 hold vss {400k*rscale}

* Amplifier bias
* 1 fin at 40 nm: a 2 uA unit for the tails and loads below
Nbias pb pb vdd vdd pmos_lvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Rbias pb bb {180k*rscale}
* 2 fins: on-resistance well under Rbias
Nbias_on bb pon vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npb_off pb pon vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Pump reference amplifier
* 2 fins of tail (4 uA), slvt pair for headroom at a VDD/4 input
Nr_tail rs pb vdd vdd pmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nr_a rm tap2 rs vdd pmos_slvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nr_b ra x rs vdd pmos_slvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nr_ma rm rm vss vss nmos_slvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nr_mb ra rm vss vss nmos_slvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
* Four times the mirror fins at four times its current, so ra rests at the mirror voltage
Nr_gain pg ra vss vss nmos_slvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nr_load pg pb vdd vdd pmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Cr ra pg 50f
Nra_off ra ponb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Pump reference, VDD/4 across Rb
* 4 fins at 40 nm: 2.5 uA a fin, copied 1:1 by the outputs
Nref d0 pg vdd vdd pmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
* Gate at vss, so the reference drain sits near the pump diode voltage and the copies match
Nshift x vss d0 vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Rb x vss {17.5k*rscale}
Npg_off pg pon vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Pump and replica amplifier references
Niref iref pg vdd vdd pmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Niamp iamp pg vdd vdd pmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* Ring reference amplifier, sized as the pump one
No_tail os pb vdd vdd pmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
No_a om y os vdd pmos_slvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
No_b oa tap3 os vdd pmos_slvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
No_ma om om vss vss nmos_slvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
No_mb oa om vss vss nmos_slvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
No_gain og oa vss vss nmos_slvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
No_load og pb vdd vdd pmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Co oa og 50f
Noa_off oa ponb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nog_off og pon vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Ring reference
* Ioff is (Vgs - 3VDD/8)/Roff. At ss the larger Vgs of No_ref offsets most of the larger Roff, so the
* ring current spreads over the corners about as little as with a VDD/4 reference.
* At a fixed current the ring slows by 3 to 6% from -40 to 125 C, so Ioff must rise over that range,
* by about 6% at tt. RVT at 100 nm and 4.6 uA a fin hold the Vgs of No_ref nearly flat at tt, and
* No_out adds the rise, because its drain follows the V2I diode up as the diode's Vsg falls with
* temperature. The band drift is steep in this density (Roff 3% higher moves it by about -2%), so
* resize No_ref, Roff and No_out together.
Roff g y {25.95k*rscale}
No_ref y g vss vss nmos_rvt l=100n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
* 54 fins: 250 uA into the 96-fin V2I diode at tt
No_out ioff g vss vss nmos_rvt l=100n nfin=54 asej={54*ajunc} adej={54*ajunc} psej={54*pjunc} pdej={54*pjunc}
* 8 fins at 40 nm: 10 uA with 0.1 V of Vsd at ss, 125 C
No_feed g og vdd vdd pmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
* 2 uA into g: the loop has a stable zero-current state without it
No_start g pb vdd vdd pmos_lvt l=40n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ng_off g ponb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Level select
Ninv0n vsel0b vsel0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ninv0p vsel0b vsel0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ninv1n vsel1b vsel1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ninv1p vsel1b vsel1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* vlo: vsel0 and not vsel1
Nlo_n1 sello vsel0b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlo_n2 sello vsel1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlo_p1 lo_m vsel0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlo_p2 sello vsel1 lo_m vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* vhi: vsel1 and not vsel0
Nhi_n1 selhi vsel1b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nhi_n2 selhi vsel0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nhi_p1 hi_m vsel1b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nhi_p2 selhi vsel0 hi_m vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* vmid: neither
Nmid_n1 selmid sello vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nmid_n2 selmid selhi vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nmid_p1 mid_m sello vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nmid_p2 selmid selhi mid_m vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Tap switches. The taps sit below 0.3 V, so NMOS alone passes them.
Nsw_lo tap1 sello vin vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsw_mid tap2 selmid vin vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsw_hi tap3 selhi vin vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* Force buffer input stage, in a gain of two
* 5 fins of tail (10 uA), slvt pair for headroom at a 3VDD/8 input
Nf_tail fs fpb vdd vdd pmos_lvt l=40n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
* The tail is switched at its gate, because a switch in its source would take the headroom it needs at ss
Nfpb_on_n fpb fen pb vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nfpb_on_p fpb fenb pb vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nfpb_off fpb fen vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nf_a fm vin fs vdd pmos_slvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nf_b fa fb fs vdd pmos_slvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
* 6 fins hold fm near 0.2 V, so the pair stays saturated at a VDD/8 input
Nf_ma fm fm vss vss nmos_slvt l=40n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nf_mb fa fm vss vss nmos_slvt l=40n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nfa_off fa fenb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
* The tail and mirror nodes are held at vss while off, because left floating they drift by millivolts for microseconds
Nfs_off fs fenb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nfm_off fm fenb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Force buffer second stage
* The load copies the mirror current four times, so fa rests at fm whatever the tail current does
Nf_copy fp fm vss vss nmos_slvt l=40n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nf_pd fp fp vdd vdd pmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nf_load n1 fp vdd vdd pmos_lvt l=40n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nf_gain n1 fa vss vss nmos_slvt l=40n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
* Miller capacitor with a series resistor, whose zero near 300 MHz gives the margin into the C1 load
Cf fa fz {20f*cscale}
Rz fz n1 {30k*rscale}
Nfp_off fp fen vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Output inverter, gates split for power down
* 40 fins each: about 1.2 mA into the force switch at tt, 200 uA at rest
Nout_n vref n1 vss vss nmos_lvt l=20n nfin=40 asej={40*ajunc} adej={40*ajunc} psej={40*pjunc} pdej={40*pjunc}
Nout_p vref n1p vdd vdd pmos_lvt l=20n nfin=40 asej={40*ajunc} adej={40*ajunc} psej={40*pjunc} pdej={40*pjunc}
Ngate_n n1 fen n1p vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ngate_p n1 fenb n1p vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nn1_off n1 fenb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nn1p_off n1p fen vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* Feedback divider, opened at its foot while the buffer is off so that it does not load the hold
* 40 fins: about 0.2 kohm at ss, 125 C, which lowers the levels by 0.2%
Rf1 vref fb {40k*rscale}
Rf2 fb fbot {40k*rscale}
Nf_foot fbot fen vss vss nmos_lvt l=20n nfin=40 asej={40*ajunc} adej={40*ajunc} psej={40*pjunc} pdej={40*pjunc}

* Hold at VDD/2 while the buffer is off, so that the open force switch sees almost no drain-source voltage in lock
Nhold_n vref fenb hold vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nhold_p vref fen hold vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

Cw_ponb ponb vss {cwire}
Cw_fenb fenb vss {cwire}
Cw_fen_m fen_m vss {cwire}
Cw_fen fen vss {cwire}
Cw_ltop ltop vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_hold hold vss {cwire}
Cw_pb pb vss {cwire}
Cw_bb bb vss {cwire}
Cw_rs rs vss {cwire}
Cw_rm rm vss {cwire}
Cw_ra ra vss {cwire}
Cw_x x vss {cwire}
Cw_pg pg vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_iref iref vss {cwire}
Cw_iamp iamp vss {cwire}
Cw_os os vss {cwire}
Cw_om om vss {cwire}
Cw_y y vss {cwire}
Cw_oa oa vss {cwire}
Cw_og og vss {cwire}
Cw_g g vss {cwire}
Cw_ioff ioff vss {cwire}
Cw_vsel0b vsel0b vss {cwire}
Cw_vsel1b vsel1b vss {cwire}
Cw_sello sello vss {cwire}
Cw_lo_m lo_m vss {cwire}
Cw_selhi selhi vss {cwire}
Cw_hi_m hi_m vss {cwire}
Cw_selmid selmid vss {cwire}
Cw_mid_m mid_m vss {cwire}
Cw_vin vin vss {cwire}
Cw_fpb fpb vss {cwire}
Cw_fs fs vss {cwire}
Cw_fm fm vss {cwire}
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_fbot fbot vss {cwire}
Cw_fp fp vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_fz fz vss {cwire}
Cw_vref vref vss {cwire}
Cw_n1p n1p vss {cwire}

.ends bias
