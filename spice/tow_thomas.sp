* Tow-Thomas biquad, f0 1.92 MHz and Q = 1
.subckt tow_thomas vdd vss ib1 ib2 vcm sp sn outp outn

* op-amps and their passives
xop1 vdd vss ib1 vcm sp sn o1p o1n opamp_fd
xop2 vdd vss ib2 vcm i2p i2n outp outn opamp_fd
xrc vss sp sn o1p o1n i2p i2n outp outn tow_thomas_rc

* wire loads
cwsp sp vss 10f
cwsn sn vss 10f
cwo1p o1p vss 10f
cwo1n o1n vss 10f
cwi2p i2p vss 10f
cwi2n i2n vss 10f
cwop outp vss 10f
cwon outn vss 10f
cwcm vcm vss 50f
cwib1 ib1 vss 50f
cwib2 ib2 vss 50f
.ends tow_thomas
