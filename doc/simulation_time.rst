Simulation time
===============

A whole-circuit testbench spends about 90% of its time in the matrix load, where ngspice
evaluates the PSP models of every transistor at every Newton iteration. The conversion testbench
at tt took 269,000 iterations over 60,000 accepted and 17,000 rejected time points, one accepted
point per 57 ps of simulated time, and the factor and solve steps together took 5% of the run.
The cost of a testbench therefore follows its simulated time and the number of time points, and
the linear solver hardly matters.

Budgets
-------

Each testbench is given a budget in minutes of one core per simulated microsecond, from the runs
below (schematic, tt, ngspice 45 on one thread while other simulations shared the machine). A run
that needs much more than its budget has changed its time step, and its figures should be checked
against the last run before its time is accepted.

============== ============== ================ ============== ==============
testbench      simulated (us) wall time (min)  min per us     budget (min/us)
============== ============== ================ ============== ==============
conversion     3.45           15.0             4.3            5
conversion_b   2.39           8.5              3.6            5
vref_memory    3.45           12.4 (ss_cold)   3.6            5
bin_a          2.07           3.0              1.5            2
bin_b          2.10           2.2 (1 ns step)  1.1            2
============== ============== ================ ============== ==============

bin_a and bin_b run two ramps each, and each ramp ends 40 ns after the comparator's decision.
Before that change bin_a simulated 2.71 us in 3.1 min with the same bin width to the last digit
(97.5729 ps at tt, with steps of up to 1 ns). Steps of up to 0.3 ns then made bin_a converge in
the ff_hot mismatch sample that had stopped with 'timestep too small', and moved its bin width at
tt to 98.057 ps. At ff_hot that sample gave 99.377 ps with 0.3 ns steps and 99.364 ps with
reltol 1e-4, so the 0.3 ns figure is taken as the accurate one. conversion_b simulated 8.77 us before range_q followed range_b in reset, 6.4 us
of it in the blanking that followed the first re-arm into range B.

Options
-------

Each option was checked against the codes and bin widths of the same testbench at tt.

============================ ========================= ==============================================
option                       time                      effect on the figures
============================ ========================= ==============================================
KLU (.option klu)            830 s against 849 s       none; the solver takes 5% of the run
trtol 7 (set xtrtol=7)       445 s against 849 s       hits 1 and 2 read one code high (19, 81 for 18, 80)
reltol 1e-4                  twice to three times      passes the ff_hot stops
steps of at most 0.3 ns      823 s against 833 s       none in conversion; bin_a 0.5% wider, and 1.6 times the time
============================ ========================= ==============================================

ngspice lowers trtol to 1 whenever XSPICE devices are present, which is what makes the
whole-circuit testbenches take about twice as many time points as the testbenches without the
logic. Restoring the default of 7 halves the time but moves the first two hits of the conversion
testbench by one code, so trtol stays at 1. KLU is not used.

The conversion testbench stopped at ff_hot with 'timestep too small' 334 ns into the first
rundown, and one bin_a mismatch sample at ff_hot stopped the same way at 344 ns. Both pass with
steps of at most 0.3 ns, which the whole-circuit and bin-width testbenches now use.
