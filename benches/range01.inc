* Range code 01
Vrng1 prng1 0 0
Rrng1 prng1 rng1 1k
Erng0 prng0 0 vin 0 1
Rrng0 prng0 rng0 1k
