toprailbias digital pins ramped one at a time against their pulls
.include circuits/toprailbias.spice

* Rail
Vrail vin 0 PWL(0 0 10u {vdd})
Rrail vin vdd 10
xdut vdd 0 pd rng1 rng0 trim4 trim3 trim2 trim1 trim0 out0 out1 out2 out3 bg toprailbias
.include benches/loads.inc
.include benches/swing.inc

* Ramp shape
* The pin numbered by ramp (0 pd, 1 rng1, 2 rng0, 3 to 7 trim4 to trim0) leaves its default at
* 30 us, reaches the other rail at 130 us, holds 10 us and returns over 100 us. Every other pin
* holds its default, pd low, range 01 and trim 01110
Vshape shape 0 PWL(0 0 30u 0 130u 1 140u 1 240u 0)
.param on0={ramp == 0 ? 1 : 0} on1={ramp == 1 ? 1 : 0} on2={ramp == 2 ? 1 : 0}
.param on3={ramp == 3 ? 1 : 0} on4={ramp == 4 ? 1 : 0} on5={ramp == 5 ? 1 : 0}
.param on6={ramp == 6 ? 1 : 0} on7={ramp == 7 ? 1 : 0}

* Pin drivers
* Each drives its pin through an ammeter and 1 kohm, as a pad strap would
Bpd dpd 0 V={on0}*v(vin)*v(shape)
Vapd dpd apd 0
Rpd apd pd 1k
Brng1 drng1 0 V={on1}*v(vin)*v(shape)
Varng1 drng1 arng1 0
Rrng1 arng1 rng1 1k
Brng0 drng0 0 V=v(vin)*(1-{on2}*v(shape))
Varng0 drng0 arng0 0
Rrng0 arng0 rng0 1k
Btrim4 dtrim4 0 V={on3}*v(vin)*v(shape)
Vatrim4 dtrim4 atrim4 0
Rtrim4 atrim4 trim4 1k
Btrim3 dtrim3 0 V=v(vin)*(1-{on4}*v(shape))
Vatrim3 dtrim3 atrim3 0
Rtrim3 atrim3 trim3 1k
Btrim2 dtrim2 0 V=v(vin)*(1-{on5}*v(shape))
Vatrim2 dtrim2 atrim2 0
Rtrim2 atrim2 trim2 1k
Btrim1 dtrim1 0 V=v(vin)*(1-{on6}*v(shape))
Vatrim1 dtrim1 atrim1 0
Rtrim1 atrim1 trim1 1k
Btrim0 dtrim0 0 V={on7}*v(vin)*v(shape)
Vatrim0 dtrim0 atrim0 0
Rtrim0 atrim0 trim0 1k

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd) i(vrail) i(vapd) i(varng1) i(varng0) i(vatrim4) i(vatrim3) i(vatrim2) i(vatrim1) i(vatrim0) v(pd) v(rng1) v(rng0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.off) v(xdut.range1) v(xdut.range0)
option trtol=1
tran 20n 250u 0 200n
wrdata pins.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd) i(vrail) i(vapd) i(varng1) i(varng0) i(vatrim4) i(vatrim3) i(vatrim2) i(vatrim1) i(vatrim0) v(pd) v(rng1) v(rng0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.off) v(xdut.range1) v(xdut.range0)
set wr_singlescale
set wr_vecnames
wrdata pins_swing.txt all
.endc
.end
