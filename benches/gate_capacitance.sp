* PUDIX pin loads: charge on one device's gate swung from 0 to VDD

* Run values. Drain, source and body sit on the device's source rail (vss for NMOS, vdd for PMOS), as
* in a switch or an inverter, so the charge takes in the overlap, the fringe and the channel.
.param fins=10 length=20n rail=0 edge=20p

Vdd vdd 0 {vdd}
Vrail rail 0 {rail}
Vgate gate 0 PWL(0 0 {edge} {vdd})
Ndut rail gate rail rail nmos_lvt l={length} nfin={fins}

.control
set num_threads=1
tran 0.1p 100p 0 0.1p
meas tran charge integ i(vgate) from=0 to=100p
echo pudix bench deck done
.endc
