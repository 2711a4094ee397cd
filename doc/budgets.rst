Budgets
=======

CI must finish in 60 minutes on a 2-core machine.
The table gives the plan's allowance for each step next to what the steps took in a run of ``.ci/run`` on a clean clone held to two cores (``taskset -c 0,1 bash .ci/run``, so ``nproc`` reads 2) on this 8-core machine.
The step times are read from the times at which each step's output was written.

.. list-table::
   :header-rows: 1

   * - step
     - allowance on 2 cores
     - measured on 2 cores
   * - set-up (``make setup``)
     - 3 min
     - 13 s (pip from a warm index)
   * - pytest
     - 8 min, with the resistor proof
     - 3 min 2 s
   * - cell GDS and LEF
     - 4 min, with extraction
     - 10 s
   * - resistor report (kit LVS reading 3 min 4 s, count and solver 1 min 52 s) and proof
     - in the 8 min above
     - 4 min 56 s
   * - characterisation, two corners
     - 10 min
     - not run yet, because no row cell exists
   * - link_slice through the flow
     - 12 min
     - not run yet, because the routed block is not built
   * - ``signoff run``, faults included
     - 20 min
     - 9 min 3 s (spec 7 min, faults 2 min 5 s, logic 1 min 20 s)
   * - all of ``make test``
     - 57 min
     - 17 min 14 s (``.ci/run`` in all 17 min 27 s)

Bench times
-----------

Each signoff run of a bench is one ngspice process with one thread in a folder of its own.
The times below are the span from each run's deck to its log in ``build/signoff/ebterm/spec/``, from ``signoff run signoff/ebterm.toml`` on the extracted netlists with parasitics "rc", with up to eight runs at once on this machine.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU in all
     - longest run
   * - rterm
     - 2
     - 0.4 s
     - 0.2 s
   * - bias (1 us and 1 ms supply ramps)
     - 2
     - 138 s
     - 70 s
   * - tx_dc (four operating points a corner)
     - 8
     - 71 s
     - 15 s
   * - tx (one transient with the pattern at five rates)
     - 2
     - 145 s
     - 73 s
   * - rx_dc (30 samples at three common modes and two corners)
     - 180
     - 159 s
     - 1.6 s
   * - rx_sens (one transient a common mode)
     - 6
     - 206 s
     - 44 s
   * - rx
     - 2
     - 50 s
     - 26 s
   * - link (one transient with the pattern at five rates)
     - 2
     - 180 s
     - 90 s

The data-rate benches each run one transient a corner at a fixed 10 ps step, carrying the 32-bit pattern at 1, 1.5, 2, 2.5 and 3 Gb/s one after another (about 9,500 steps), so the rate search needs no second run unless 1 Gb/s fails.
The extracted eb_tx_x1 has 134 fingers and about 400 fF of wiring, far fewer devices than the 860 fingers the plan's estimate assumed, so its transient takes about a minute where the plan feared five.
In all the spec benches take about 950 s of CPU, so about eight minutes of the signoff run on two cores, and the bias bench's 1 ms ramp (10 ns step bound, about 100,000 steps) is its largest single cost after the link.

pytest and the resistor report together take 8 min on two cores, exactly their allowance, and the kit's LVS reading of the 91 cases is most of the report.
The whole of ``make test`` leaves about 40 minutes of the hour for the characterisation and the routed block that are still to come.
