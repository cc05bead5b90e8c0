* Behavioural charge pump: Icp into vctrl while UP, out while DN
.subckt pump upp upn dnp dnn vctrl cp_en vdd vss icp=50u
Bpump vss vctrl I = {icp}*(v(upp)-v(upn)-v(dnp)+v(dnn))/(2*{vdd})*(v(cp_en) > {vdd/2} ? 1 : 0)
.ends pump
