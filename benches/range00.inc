* Range code 00
Vrng1 prng1 0 0
Rrng1 prng1 rng1 1k
Vrng0 prng0 0 0
Rrng0 prng0 rng0 1k
