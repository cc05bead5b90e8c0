* Layout estimates shared by every block

* Junction geometry per fin: 6.5 nm fin under a 34 nm source or drain between gates on the 54 nm pitch
.param ajunc = 2.2e-16
.param pjunc = 8.1e-8

* Wire load of a local net
.param cwire = 0.15f
