Design failures
===============

Each entry is a failure met while building the IP, with its cause and the
fix. Figures name the run that showed them.

Loop and filter
---------------

Phase margin of the first filter values
   The first values put the extra pole at 8 x 1.2 MHz with C3 (5 pF) about
   equal to C2 (5.1 pF). The C3 branch then loads the pump node, and the
   exact transfer function of the model gives 57.0 degrees and a 1.12 MHz
   crossover (model, tests/test_model_linear.py) instead of 64 degrees. The
   fix makes the C3 branch light: ``model.filter.design`` places the poles
   on the real filter, which needs C3 near a quarter of C2 and a larger R3.

Model agreement blind to a doubled pump current
   Taken over a whole settling run of about 300 cycles, doubling Icp moved
   the agreement figure by only 11 % and halving it by 14 % (model), both
   under the 20 % row. The figure is taken over the first 64 cycles after
   the step and divided by the RMS of the transistor trajectory, where a
   doubled current scores well above 20 %.
