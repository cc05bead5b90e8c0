* Ring device noise into stage node p1 with the stage nodes held at one bias point of the cycle

* Run values, which the jitter script sets after these defaults
.param band=8
.param v_p1=0.05 v_n1=0.4 v_p2=0.4 v_n2=0.05 v_p3=0.05 v_n3=0.4 v_iring=0.42
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd} ac 1
Vb0 b0 0 {vdd*bit(band, 1)}
Vb1 b1 0 {vdd*bit(band, 2)}
Vb2 b2 0 {vdd*bit(band, 4)}
Vb3 b3 0 {vdd*bit(band, 8)}

* Stage nodes at their voltages at the bias point. The script alters them point by point.
Vp1 p1 0 {v_p1}
Vn1 n1 0 {v_n1}
Vp2 p2 0 {v_p2}
Vn2 n2 0 {v_n2}
Vp3 p3 0 {v_p3}
Vn3 n3 0 {v_n3}

* The inductor holds iring at its transient voltage for the operating point and lets it move
* above 1 kHz, so noise that only circulates through the shared supply node is not read at p1.
Viring iring_hold 0 {v_iring}
Lhold iring_hold iring 1k

Xring iring b0 b1 b2 b3 outp outn vdd 0 p1 n1 p2 n2 p3 n3 ring_probe
Xbufp outp qoutp vdd 0 clkbuf
Cqoutp qoutp 0 20f
Xbufn outn qoutn vdd 0 clkbuf
Cqoutn qoutn 0 20f

* Short-circuit noise current into p1, in A/rtHz as a voltage
Hp1 out 0 Vp1 1
