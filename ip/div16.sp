* Divide-by-16 from four TSPC stages, tapped at VCO/4
.subckt div16 ck fb4 div vdd vss
Xs1 ck ck2 qb1 vdd vss tspc_div2
Xs2 ck2 fb4 qb2 vdd vss tspc_div2
Xs3 fb4 ck8 qb3 vdd vss tspc_div2
Xs4 ck8 q16 qb4 vdd vss tspc_div2

* DIV buffer. The detector's input converter opens with an 84-fin inverter, which the stage's 2-fin
* output inverter would drive with a 78 ps edge at tt (110 ps at ss), and DIV's edge would set the
* static phase error. The output clock's buffer drives it with an edge near REF's.
Xdivbuf q16 div vdd vss clkbuf
.ends div16
