toprailbias bias-good through range changes at the corner's rail
.include circuits/toprailbias.spice

* Rail ramps to {vdd}, then the range runs 01, 00, 10, 00, 11, 01, 10, 11, 00, 01, 11, 10, 01 with
* a change every 8 us from 24 us and 0.1 us pin edges, so every ordered pair of codes is met once.
* Then both pins move together on 10 us edges, 01 to 10 at 120 us and 10 to 01 at 138 us, so one
* pin crosses its threshold before the other. Every pin is driven through 1 kohm
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/pd_low.inc
Brng1 prng1 0 V=v(vin)*v(bit1)
Rrng1 prng1 rng1 1k
Brng0 prng0 0 V=v(vin)*v(bit0)
Rrng0 prng0 rng0 1k
Vbit1 bit1 0 PWL(0u 0 32u 0 32.1u 1 40u 1 40.1u 0 48u 0 48.1u 1 56u 1 56.1u 0 64u 0 64.1u 1
+ 80u 1 80.1u 0 96u 0 96.1u 1 112u 1 112.1u 0 120u 0 130u 1 138u 1 148u 0)
Vbit0 bit0 0 PWL(0u 1 24u 1 24.1u 0 48u 0 48.1u 1 64u 1 64.1u 0 72u 0 72.1u 1 80u 1 80.1u 0
+ 88u 0 88.1u 1 104u 1 104.1u 0 112u 0 112.1u 1 120u 1 130u 0 138u 0 148u 1)

.control
* A 10 ns step resolves a pulse of bg a few tens of nanoseconds long
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 156u 0 10n
wrdata range_bg.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
.endc
.end
