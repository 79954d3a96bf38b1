Model bench too slow for CI
===========================

Once the model bench entered every code from code 0 and from code 15 in one chain of 58 steps, and both of its transistor runs took a largest time step of 20 ps, it ran its level, step, noise and whole-macro runs one after another and took 15.5 minutes a corner in the clean-clone CI run of 9eb6d0e. It was the last bench to finish, and that run took 30.4 minutes, over the 30 minutes that CI is allowed.

Cause: the step run (about 9 minutes under CI's load) and the whole macro's run (about 6 minutes) are independent transistor runs, but the bench ran them in turn on one core.

Fix: the chain is shared out over two step runs, both full-scale steps and codes 1 to 7 in one and codes 8 to 14 in the other, and the bench runs them and the whole macro's run side by side, one ngspice each. At ss_cold the bench took 5.5 minutes (signoff sim, beside another model bench run on the same 8 cores) and printed the same figures as before to the last digit (err3_mv 0.236441 mV). The clean-clone CI run of 7e4491a then took 24.4 minutes.
