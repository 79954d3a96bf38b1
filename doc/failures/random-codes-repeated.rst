Random bench held one code
==========================

The random stimulus drew each of its 64 codes from a new generator seeded with the same value, so every code in the sequence was the same. The spread figure would then have compared samples of one code only and hidden any code-dependent error. It was found by reading the generated code list before the first run of the bench.

The stimulus now draws the whole sequence from one seeded generator, so the list is fixed from run to run and covers the codes at random.
