toprailbias every change between two range codes
.include circuits/toprailbias.spice

* Rail ramps to {vdd}, then the range runs 01, 00, 10, 00, 11, 01, 10, 11, 00, 01, 11, 10, 01 with
* a change every 6 us from 20 us, so every ordered pair of codes is met once. Every pin edge takes
* 0.1 us through 1 kohm
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/pd_low.inc
.include benches/swing.inc
Brng1 prng1 0 V=v(vin)*v(bit1)
Rrng1 prng1 rng1 1k
Brng0 prng0 0 V=v(vin)*v(bit0)
Rrng0 prng0 rng0 1k
Vbit1 bit1 0 PWL(0u 0 26u 0 26.1u 1 32u 1 32.1u 0 38u 0 38.1u 1 44u 1 44.1u 0 50u 0 50.1u 1
+ 62u 1 62.1u 0 74u 0 74.1u 1 86u 1 86.1u 0)
Vbit0 bit0 0 PWL(0u 1 20u 1 20.1u 0 38u 0 38.1u 1 50u 1 50.1u 0 56u 0 56.1u 1 62u 1 62.1u 0
+ 68u 0 68.1u 1 80u 1 80.1u 0 86u 0 86.1u 1)

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 92u 0 50n
wrdata range_change.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata range_change_swing.txt all
.endc
.end
