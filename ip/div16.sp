* Divide-by-16 from four TSPC stages, tapped at VCO/4
.subckt div16 ck fb4 div vdd vss
Xs1 ck ck2 qb1 vdd vss tspc_div2
Xs2 ck2 fb4 qb2 vdd vss tspc_div2
Xs3 fb4 ck8 qb3 vdd vss tspc_div2
Xs4 ck8 div qb4 vdd vss tspc_div2
.ends div16
