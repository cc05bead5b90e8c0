* Three-stage pseudo-differential ring oscillator with a 4-bit band bank
.subckt ring iring b0 b1 b2 b3 outp outn vdd vss

* Stage inverters, sourced from iring, at twice the minimum length for flicker noise.
* 192 and 264 fins hold iring near 0.42 V at 1.7 mA, so the V2I mirrors keep their headroom at 0.665 V.
* Every stage device is three times that of the first ring, which gives the same frequencies at three
* times the current and a third of the jitter power.
Nnp1 p1 p3 vss vss nmos_lvt l=40n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}
Npp1 p1 p3 iring vdd pmos_lvt l=40n nfin=264 asej={264*ajunc} adej={264*ajunc} psej={264*pjunc} pdej={264*pjunc}
Nnn1 n1 n3 vss vss nmos_lvt l=40n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}
Npn1 n1 n3 iring vdd pmos_lvt l=40n nfin=264 asej={264*ajunc} adej={264*ajunc} psej={264*pjunc} pdej={264*pjunc}
Nnp2 p2 p1 vss vss nmos_lvt l=40n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}
Npp2 p2 p1 iring vdd pmos_lvt l=40n nfin=264 asej={264*ajunc} adej={264*ajunc} psej={264*pjunc} pdej={264*pjunc}
Nnn2 n2 n1 vss vss nmos_lvt l=40n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}
Npn2 n2 n1 iring vdd pmos_lvt l=40n nfin=264 asej={264*ajunc} adej={264*ajunc} psej={264*pjunc} pdej={264*pjunc}
Nnp3 p3 p2 vss vss nmos_lvt l=40n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}
Npp3 p3 p2 iring vdd pmos_lvt l=40n nfin=264 asej={264*ajunc} adej={264*ajunc} psej={264*pjunc} pdej={264*pjunc}
Nnn3 n3 n2 vss vss nmos_lvt l=40n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}
Npn3 n3 n2 iring vdd pmos_lvt l=40n nfin=264 asej={264*ajunc} adej={264*ajunc} psej={264*pjunc} pdej={264*pjunc}

* Cross-coupled inverters at 38% of the stage drive hold the two halves in antiphase
Nxnp1 n1 p1 vss vss nmos_lvt l=40n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nxpp1 n1 p1 iring vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}
Nxnn1 p1 n1 vss vss nmos_lvt l=40n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nxpn1 p1 n1 iring vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}
Nxnp2 n2 p2 vss vss nmos_lvt l=40n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nxpp2 n2 p2 iring vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}
Nxnn2 p2 n2 vss vss nmos_lvt l=40n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nxpn2 p2 n2 iring vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}
Nxnp3 n3 p3 vss vss nmos_lvt l=40n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nxpp3 n3 p3 iring vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}
Nxnn3 p3 n3 vss vss nmos_lvt l=40n nfin=72 asej={72*ajunc} adej={72*ajunc} psej={72*pjunc} pdej={72*pjunc}
Nxpn3 p3 n3 iring vdd pmos_lvt l=40n nfin=96 asej={96*ajunc} adej={96*ajunc} psej={96*pjunc} pdej={96*pjunc}

* Fixed load, 45 fF a node, puts band 0 at vhi 3.6% above 4.4 GHz at ss, 0.735 V and 125 C, the slowest ring
Cf_p1 p1 vss {45f*cscale}
Cf_n1 n1 vss {45f*cscale}
Cf_p2 p2 vss {45f*cscale}
Cf_n2 n2 vss {45f*cscale}
Cf_p3 p3 vss {45f*cscale}
Cf_n3 n3 vss {45f*cscale}

* Band bank, 7.4 fF times 1, 2, 4 and 8 on every node. The bias generator's supply pushing lifts the whole
* bank by about a fifth from 0.735 to 0.665 V at ff, so the unit is sized for band 15 at vlo to reach 3.3%
* below 4.0 GHz at ff, 0.665 V and 125 C, the fastest ring. The steps it gives are widest at ss, where the
* fine range is narrowest and the bands still overlap by 4.1% at 0.665 V and 125 C. The switches keep their
* 6 fins a unit from the 5.1 fF unit of the first bank, so the band pins load the controller as before.
Cb0_p1 p1 s0_p1 {7.4f*cscale}
Ns0_p1 s0_p1 b0 vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Cb1_p1 p1 s1_p1 {14.8f*cscale}
Ns1_p1 s1_p1 b1 vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Cb2_p1 p1 s2_p1 {29.6f*cscale}
Ns2_p1 s2_p1 b2 vss vss nmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Cb3_p1 p1 s3_p1 {59.2f*cscale}
Ns3_p1 s3_p1 b3 vss vss nmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Cb0_n1 n1 s0_n1 {7.4f*cscale}
Ns0_n1 s0_n1 b0 vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Cb1_n1 n1 s1_n1 {14.8f*cscale}
Ns1_n1 s1_n1 b1 vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Cb2_n1 n1 s2_n1 {29.6f*cscale}
Ns2_n1 s2_n1 b2 vss vss nmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Cb3_n1 n1 s3_n1 {59.2f*cscale}
Ns3_n1 s3_n1 b3 vss vss nmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Cb0_p2 p2 s0_p2 {7.4f*cscale}
Ns0_p2 s0_p2 b0 vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Cb1_p2 p2 s1_p2 {14.8f*cscale}
Ns1_p2 s1_p2 b1 vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Cb2_p2 p2 s2_p2 {29.6f*cscale}
Ns2_p2 s2_p2 b2 vss vss nmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Cb3_p2 p2 s3_p2 {59.2f*cscale}
Ns3_p2 s3_p2 b3 vss vss nmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Cb0_n2 n2 s0_n2 {7.4f*cscale}
Ns0_n2 s0_n2 b0 vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Cb1_n2 n2 s1_n2 {14.8f*cscale}
Ns1_n2 s1_n2 b1 vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Cb2_n2 n2 s2_n2 {29.6f*cscale}
Ns2_n2 s2_n2 b2 vss vss nmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Cb3_n2 n2 s3_n2 {59.2f*cscale}
Ns3_n2 s3_n2 b3 vss vss nmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Cb0_p3 p3 s0_p3 {7.4f*cscale}
Ns0_p3 s0_p3 b0 vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Cb1_p3 p3 s1_p3 {14.8f*cscale}
Ns1_p3 s1_p3 b1 vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Cb2_p3 p3 s2_p3 {29.6f*cscale}
Ns2_p3 s2_p3 b2 vss vss nmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Cb3_p3 p3 s3_p3 {59.2f*cscale}
Ns3_p3 s3_p3 b3 vss vss nmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Cb0_n3 n3 s0_n3 {7.4f*cscale}
Ns0_n3 s0_n3 b0 vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Cb1_n3 n3 s1_n3 {14.8f*cscale}
Ns1_n3 s1_n3 b1 vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Cb2_n3 n3 s2_n3 {29.6f*cscale}
Ns2_n3 s2_n3 b2 vss vss nmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Cb3_n3 n3 s3_n3 {59.2f*cscale}
Ns3_n3 s3_n3 b3 vss vss nmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}

* Supply bypass, with the ring's 57 ohm it puts the pole at iring near 4 GHz
Cdec iring vss {600f*cscale}

* Restoring inverters at vdd, AC-coupled from the last stage and self-biased at their trip point.
* Both sides are identical, so the ring sees the same load on p3 and n3 whatever outp and outn drive.
Cc_p p3 rp {10f*cscale}
Rf_p rp qp {100k*rscale}
* 2 fins load Cc with under 0.3 fF, 4 fins drive the divider or the output buffer
Nrnp qp rp vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nrpp qp rp vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nonp outp qp vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nopp outp qp vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Cc_n n3 rn {10f*cscale}
Rf_n rn qn {100k*rscale}
Nrnn qn rn vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nrpn qn rn vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nonn outn qn vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nopn outn qn vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_s0_p1 s0_p1 vss {cwire}
Cw_s1_p1 s1_p1 vss {cwire}
Cw_s2_p1 s2_p1 vss {cwire}
Cw_s3_p1 s3_p1 vss {cwire}
Cw_s0_n1 s0_n1 vss {cwire}
Cw_s1_n1 s1_n1 vss {cwire}
Cw_s2_n1 s2_n1 vss {cwire}
Cw_s3_n1 s3_n1 vss {cwire}
Cw_s0_p2 s0_p2 vss {cwire}
Cw_s1_p2 s1_p2 vss {cwire}
Cw_s2_p2 s2_p2 vss {cwire}
Cw_s3_p2 s3_p2 vss {cwire}
Cw_s0_n2 s0_n2 vss {cwire}
Cw_s1_n2 s1_n2 vss {cwire}
Cw_s2_n2 s2_n2 vss {cwire}
Cw_s3_n2 s3_n2 vss {cwire}
Cw_s0_p3 s0_p3 vss {cwire}
Cw_s1_p3 s1_p3 vss {cwire}
Cw_s2_p3 s2_p3 vss {cwire}
Cw_s3_p3 s3_p3 vss {cwire}
Cw_s0_n3 s0_n3 vss {cwire}
Cw_s1_n3 s1_n3 vss {cwire}
Cw_s2_n3 s2_n3 vss {cwire}
Cw_s3_n3 s3_n3 vss {cwire}
Cw_rp rp vss {cwire}
Cw_qp qp vss {cwire}
Cw_rn rn vss {cwire}
Cw_qn qn vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends ring
