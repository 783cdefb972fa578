CI budget
=========

CI must end within 60 minutes on a two-core machine. The budget is kept in wall minutes on two cores, stage by
stage, with 10 minutes spare, because the stages of ``make check`` run one after another (design review DR-27).
``make check`` prints the wall time of each stage as it ends (``check: STAGE took N s``), and ``.ci/run``
prints the whole. This page records what the runs on the development machine took. The machine has 8 cores.
``signoff`` uses as many cores as the process may run on (``-j`` defaults to the CPU affinity), so ``taskset -c
0,1`` gives the two-core case.

Clone the repository beside the project's shared folder, as CI has it, when you time ``.ci/run``: ``signoff``
compares the lock there, and a clone elsewhere reports the lock check as N/A and can hide a pending row that is
not on the locked list.

Stages on two cores
-------------------

The table gives each stage of ``bash .ci/run`` in a clean clone beside the shared folder, with ``HOME`` empty,
under ``taskset -c 0,1`` while the machine's other cores ran other work. The first column of times is the last
two-core run of the former code, in which each cell testbench point was an ngspice run of its own, the
``current`` bench simulated a copy of the block beside it and every bench ran at 10 ns. The second is commit
6bf4352, with the deck templates and the benches' steps. The third is commit 7e942ba, which adds the four
loop questions and runs ``loops`` after ``characterise``, because the operating-region check reads the
comparator delays.

=================================== ================================================= ============ =========== ===========
stage                               what runs                                         former       6bf4352     7e942ba
=================================== ================================================= ============ =========== ===========
``test``                            the environment and pytest                        6 min 26 s   4 min 46 s  5 min 19 s
``celltest``                        schematics, layouts, extraction and the cell test not measured 13 s        12 s
``characterise``                    the comparator, 23 decks                          2 min 41 s   1 min 54 s  2 min 0 s
``loops``                           the loop questions, 19 decks for the bias loop    1 min 1 s    58 s        5 min 59 s
                                    before, 95 decks now (five questions)
``ramptest``                        the timing ramp, 21 decks                         5 min 31 s   1 min 1 s   1 min 10 s
``latchtest``                       the latch, 3 decks                                1 min 10 s   1 min 3 s   1 min 3 s
``signoff``, spec check             the five benches, 110 runs                        24 min 53 s  15 min 22 s 16 min 4 s
``signoff``, faults                 six fault copies, 91 runs                         12 min 40 s  3 min 37 s  3 min 50 s
the rest of ``signoff``, ``period`` DRC, LVS, extraction, rebuilt, lock, period       about 1 min  14 s        19 s
whole ``.ci/run``                                                                     55 min 21 s  29 min 8 s  35 min 49 s
=================================== ================================================= ============ =========== ===========

The loop questions took 58 s (``bias``), 46 s (``bias_ac``), 56 s (``latch``), 1 min 52 s (``relaxation``)
and 1 min 23 s (``region``) in that run, as ``make loops`` prints them. Each is one ngspice process a
corner, two corners at a time. About 3.8 s of each process goes to reading the kit's combined model library
before it simulates, about 6 of the stage's 12 CPU minutes.

The same ``.ci/run`` at commit 27c754f, which changed only the judges' reading of the points, a test and
the documents, took 30 min 8 s, with the tests at 5 min 32 s, the spec check at 15 min 1 s and the faults at
3 min 47 s.

The spec check's time went mostly to the ``ripple`` bench (75 % of its run time). Each of its 18 runs
simulates a 50 µs clean run and four phase runs of about 88 µs at an 8 ns step, which the bench's
convergence run asks for (below). The cell testbenches now read the kit's library once a corner rather than once a point, which took the
timing ramp's testbench from about 144 ngspice runs to 21.

Maximum step of the benches
---------------------------

Each bench's maximum step comes from a convergence run against a 2 ns reference (design review DR-29). Every
figure that the bench prints and every threshold test inside it must move by less than a tenth of its distance
to its limit, at the corner where it is nearest that limit. The study is repeated when a margin falls below
ten times its recorded step error (the last column). The ``freq``, ``supply`` and ``startup`` benches take the
step as the deck parameter ``max_step``, so ``signoff sim signoff/relax_osc.toml BENCH --schematic --at
max_step=2e-9`` reruns one at the reference, and ``make steps`` repeats their study (about 75 minutes on
three cores). The study also judges every figure at every corner that it runs, and holds the move to a tenth of
the distance that the step itself reads.

======= ====== ============================== =========== ======= ======= ======== ======= ============
bench   step   deciding figure                corner      2 ns    at step distance tenth   repeat below
======= ====== ============================== =========== ======= ======= ======== ======= ============
freq    50 ns  sigma over mean, 40 samples    tt          0.04487 0.04523 0.00513  0.00051 0.0036
freq    50 ns  ``duty_pct``                   ff_hot_5v0  51.80   51.92   3.20     0.32    1.17
supply  10 ns  ``slope_pct_per_v``            tt          0.2203  0.2056  2.780    0.278   0.147
current 50 ns  ``idd_ua``                     ff_hot      1.5563  1.5626  1.444    0.144   0.063
startup 50 ns  ``first_edge_us``              ss_cold     34.474  34.466  15.53    1.55    0.08
ripple  8 ns   ``period_dev_pct``             sf_cold     0.238   0.277   1.762    0.176   0.39
======= ====== ============================== =========== ======= ======= ======== ======= ============

``freq`` at 100 ns ran at 301 kHz at ``ff_hot_5v0``, and ``supply`` at 20 ns read 0.478 %/V, so those steps
were not taken. ``startup`` at 100 ns read 63.96 µs at ``ff_hot_5v0``. At ``ss_cold_2v5`` no step holds the
start-up bench's first edge to a tenth of its margin, because the first cycles at power-up change with the
step (design review CB-1, ``abiwake:misses:startup_step``). ``ripple`` at 10 ns moved 0.180 at ``ss_cold_2v5``
against 0.165 of its own distance. One run at ``tt`` on one core took 13 s of wall time for ``freq`` at 10 ns and 4.5 s at
50 ns, 112 s for ``supply`` and 33 s for ``startup`` at 10 ns, on a shared machine.

Cell testbenches
----------------

Each cell testbench is a deck template under ``testbenches/`` that holds every point of one corner, and its
judge runs one ngspice process a corner, two corners at a time. The judges' own comparisons with the former
code are in the guides of the cells.

================================= =============== ============== ===================================
testbench                         former runs     now            wall time on two cores, former / now
================================= =============== ============== ===================================
``beta_bias`` cell test           6               3 decks        66 s / 30 to 45 s (shared cores)
bias loop question                19              19 decks       same decks, 58 to 61 s in ``.ci/run``
the four further loop questions   not built       76 decks       5 min 1 s in ``.ci/run`` (7e942ba)
comparator characterisation       23              23 decks       2 min 41 s / 1 min 54 s
timing ramp                       about 144       21 decks       5 min 31 s / 1 min 1 s
latch                             6               3 decks        1 min 10 s / 1 min 3 s
================================= =============== ============== ===================================

pytest runs two wide (``pytest-xdist``), and the tests that run the same deck share one run through a
session- or module-scoped fixture. The device tables of ``build/devices`` are written under each process's
own names and then moved into place, so that two workers can fill one table at once. Of the test stage, about
6 CPU minutes go to filling the device tables, which the sizing in the ``signoff`` stage reads again.

``make`` builds each cell's schematic, layout and extraction on a target of its own with its sources as
prerequisites, so a fault copy redraws only the cells that its patch touches. In the two-core run the builds of
the six fault copies took about a second each.

Projection of the finished CI
-----------------------------

The plan projects the finished CI stage by stage. This table redoes it from the measured stages above. The
benches on the extracted top are scaled by 1.5 from the schematic, a guess that the top layout must replace
with a measurement, and the co-simulation and the model keep the plan's figures, since neither is built yet.

============================================================= =========== =========
stage of the finished CI                                      now         projected
============================================================= =========== =========
environment, build, pytest                                    5 min 19 s  6 min
own testbenches and the five loop questions on the extraction 10 min 24 s 16 min
DRC, LVS and extraction of five cells, and the layout check   under 1 min 2 min
the five benches on the extracted top                         16 min 4 s  24 min
co-simulation at 18 corners                                   not built   8 min
Verilog-A model and the extracted block at 18 corners         not built   4 min
faults: six circuit entries and three layout entries          3 min 50 s  7 min
total                                                         35 min 49 s 67 min
============================================================= =========== =========

The loop questions now measure 6 minutes on the schematic where the former projection counted about a
minute each for the four still to come, and on the extraction they are scaled by 1.5 like the benches. The
projection is over the 60 minutes by about 7 and over the 50 that leave the spare by about 17. Two stages
do not fit. The five benches on the extracted top are the larger, with the ``ripple`` bench three quarters
of them, and the own testbenches with the loop questions are the second. In both, much of each ngspice
process is spent reading the kit's combined model library (about 3.8 s a process, and 95 processes in
``make loops`` alone), and the extracted block's cost per run is still a guess. The top layout must
therefore measure the extracted block's cost per run before its benches and loop questions go in, and the
``ripple`` bench's 8 ns step, its four phase runs and the library read of each own testbench process are
the first places to look.

Measured runs
-------------

.. list-table::
   :header-rows: 1

   * - run
     - cores
     - wall time
     - CPU time
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, including the virtual environment
     - 8
     - 2 min 1 s
     - 3 min 53 s
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, after the oscillation checks (196 tests)
     - 8
     - 1 min 18 s
     - 2 min 9 s
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, after the comparator (227 tests)
     - 8
     - 3 min 35 s
     - not measured
   * - the same
     - 2
     - 7 min 51 s
     - 13 min 21 s
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, with the ``freq`` bench and the testbenches of
       ``timing_ramp`` and ``sr_latch`` (356 tests)
     - 8
     - 9 min 34 s
     - 44 min 4 s
   * - the same, under ``taskset -c 0,1``
     - 2
     - 22 min 32 s
     - 41 min 51 s
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, with the ``supply``, ``current``, ``startup``
       and ``ripple`` benches (443 tests), under ``taskset -c 0,1``
     - 2
     - 38 min 31 s
     - 74 min 1 s
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, with the redesigned start-up branch and
       ``make loops`` (485 tests)
     - 8
     - 15 min 19 s
     - 88 min 57 s
   * - the same, under ``taskset -c 0,1``
     - 2
     - 40 min 11 s
     - 77 min 4 s
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, with the six fault entries (517 tests), under
       ``taskset -c 0,1``, the first ``timing_cap_shorted`` patch (a 9 ohm metal tie)
     - 2
     - 52 min 0 s
     - 97 min 2 s
   * - the same with the patch of this revision (the 13 kohm poly strip), while a run of the same commit
       held cores 2 to 7 for its first 22 minutes
     - 2
     - 55 min 21 s
     - 102 min 55 s
   * - that run of the same commit, under ``taskset -c 2-7``
     - 6
     - 21 min 51 s
     - 104 min 13 s
   * - ``bash .ci/run`` on a clean clone with ``HOME`` empty, with every pending row under a locked key
       (517 tests), outside the shared folder, so the lock check was N/A (checked apart with ``signoff lock``)
     - 8
     - 16 min 58 s
     - 92 min 51 s
   * - ``pytest tests`` (196 tests)
     - 2
     - 40 s
     - 56 s
   * - ``pytest tests`` (227 tests), with the device tables in place
     - 2
     - 2 min 16 s
     - 3 min 13 s
   * - the comparator's tests alone (``test_comparator``, 30 tests)
     - 2
     - 92 s
     - 130 s
   * - ``python -m abiwake.comparator`` on the extracted netlist (``make characterise`` without the
       extraction, 23 runs)
     - 2
     - 2 min 49 s
     - 5 min 37 s
   * - ``make eighth`` (outside CI, with ``make characterise`` and a patched copy's layout and extraction)
     - 8
     - 2 min 45 s
     - 20 min 8 s
   * - the oscillation checks' tests alone (``test_theory``, ``test_wien_network``,
       ``test_relaxation_deck``, ``test_saturation``, 148 tests)
     - 2
     - 17 s
     - 17 s
   * - ``signoff run signoff/relax_osc.toml`` (DRC, LVS and extraction of ``beta_bias``, no bench)
     - 8
     - 9.0 s
     - 13.1 s
   * - the same
     - 2
     - 10.6 s
     - 12.2 s
   * - ``make ramptest`` (the ``timing_ramp`` testbench, 84 held operating points, 3 transients and 57
       saturation points)
     - 8
     - 1 min 42 s
     - 12 min 38 s
   * - ``make latchtest`` (the ``sr_latch`` testbench, 6 decks)
     - 8
     - 43 s
     - 2 min 29 s
   * - ``make loops`` (netlisting of the five schematics, then the DC sweep of the broken bias loop with and
       without the start-up branch at the 18 lock corners and ``sf_hot_2v5``, 19 runs), under ``taskset -c 5,6``
       while a ``signoff run`` held cores 0 to 2
     - 2
     - 1 min 6 s
     - 2 min 6 s
   * - ``make loops`` at commit 09f3cb3 (netlisting, then the five questions at the 18 lock corners and
       ``sf_hot_2v5``, 95 runs), under ``taskset -c 4,5`` while pytest held four other cores
     - 2
     - 6 min 39 s
     - 12 min 50 s
   * - the ``faults`` check of ``signoff run`` in the 2-core ``.ci/run`` of this revision (six fault copies,
       91 bench runs)
     - 2
     - 12 min 40 s
     - not measured
   * - the same in the 6-core run
     - 6
     - 4 min 44 s
     - not measured
   * - ``make tempco`` (five operating points of the kit's expressions, two renders and 46 bench runs of
       ``signoff sim``), under ``taskset -c 4-7`` while other runs held cores 0 to 3
     - 4
     - 4 min 57 s
     - not measured
   * - ``make period`` (one comparator corner at the block's slope)
     - 8
     - 13 s
     - 14 s
   * - ``make signoff`` with the ``freq`` bench on the schematic, 58 runs, and the layouts of two cells
     - 8
     - 1 min 45 s
     - 12 min 45 s
   * - ``taskset -c 0,1 signoff run signoff/relax_osc.toml --only spec``, the ``freq`` bench's 58 runs
     - 2
     - 6 min 30 s
     - 12 min 52 s
   * - ``signoff sim signoff/relax_osc.toml supply --schematic --samples 0``, one run of seven supplies
     - 2
     - 1 min 34 s
     - 1 min 34 s
   * - the same for ``current``, 15 runs of the block and its copy
     - 2
     - 3 min 42 s
     - 7 min 3 s
   * - the same for ``startup``, 18 runs
     - 2
     - 2 min 49 s
     - 5 min 29 s
   * - the same for ``ripple``, 18 runs of four 125 µs transients
     - 2
     - 14 min 0 s
     - 27 min 49 s
   * - ``signoff run signoff/relax_osc.toml`` with all five benches, 110 runs
     - 4
     - 14 min 17 s
     - not measured
   * - ``pytest tests`` (443 tests)
     - 2
     - 4 min 28 s
     - 6 min 15 s
   * - ``signoff run --only spec`` with a stand-in ``freq`` bench, 58 runs
     - 8
     - 79 s
     - 576 s
   * - the same
     - 2
     - 206 s
     - 403 s
   * - ``bash .ci/run`` on a clean clone beside the shared folder with ``HOME`` empty, under ``taskset -c 0,1``,
       with the cell testbenches as deck templates, ``freq`` and ``current`` at 50 ns, ``startup`` at 10 ns and
       ``ripple`` rippled from its fourth rising edge at 8 ns (751 tests)
     - 2
     - 36 min 54 s
     - not measured
   * - the same with ``startup`` at 50 ns and ``ripple`` rippled from its second rising edge (751 tests), the
       run of the section Stages on two cores
     - 2
     - 29 min 8 s
     - not measured
   * - the same at commit 27c754f
     - 2
     - 30 min 8 s
     - not measured
   * - ``bash .ci/run`` on a clean clone beside the shared folder with ``HOME`` empty, under ``taskset -c
       0,1``, at commit 7e942ba with the five loop questions (937 tests)
     - 2
     - 35 min 49 s
     - 68 min 54 s
   * - ``pytest -n 2 tests`` in a fresh clone, device tables filled by the tests, under ``taskset -c 6,7``
       while other runs loaded the machine (751 tests)
     - 2
     - 5 min 0 s
     - 9 min 50 s
   * - the same with the device tables in place, one worker (``-p no:xdist``)
     - 1
     - 3 min 25 s
     - 3 min 25 s
   * - ``make ramptest`` before and after the deck template, ``taskset -c 0,1`` on a loaded machine
     - 2
     - 27 min 57 s and 3 min 51 s
     - 13 min 23 s and 2 min 28 s
   * - ``make latchtest``'s step after the deck template, ``taskset -c 6,7`` with the other cores loaded
     - 2
     - 61 s
     - 91 s
   * - ``signoff sim signoff/relax_osc.toml current --schematic --samples 0`` under ``taskset -c 2,3``, 15 runs,
       the former bench (block and copy at 10 ns) and the block alone at 50 ns
     - 2
     - 5 min 4 s and 38 s
     - 6 min 46 s and 59 s
   * - ``make shares``, 15 runs of the block and its copy at 10 ns, outside CI, under ``taskset -c 2,3``
     - 2
     - 9 min 15 s
     - 9 min 8 s
   * - ``signoff sim signoff/relax_osc.toml ripple --schematic --samples 0`` under ``taskset -c 0,1``, 18 runs,
       rippled from the fourth rising edge at 8 ns, on a loaded machine
     - 2
     - 23 min 55 s
     - 29 min 47 s
   * - the same at 10 ns, rippled from the second rising edge, under ``taskset -c 2-7``
     - 6
     - 3 min 27 s
     - 20 min 23 s
   * - the step study of ``freq`` and ``supply`` (``python -m abiwake.steps supply freq``), at most three
       ngspice runs at a time
     - 3
     - 27 min 16 s
     - 64 min 33 s
   * - the step study's ``startup`` part, 18 corners at five steps
     - 3
     - 33 min 34 s
     - 35 min 49 s

The oscillation checks add 148 tests. The 121 of ``test_theory`` are pure Python and take 6.0 s on two cores. The other 27 make six ngspice runs (the Wien sweep, the ideal relaxation deck and its dead copy, two operating points of kit devices and one circuit without them) and take 11.6 s. The configuration that CI runs has no bench yet, so the whole of its ``signoff run`` is the DRC of one cell, and two cores cost little. To measure how signoff spreads simulations, a scratch copy of the project (not committed) was given a ``freq`` bench that instantiates the extracted ``beta_bias`` and runs a 60 us power-up transient. The freq rows then ran it 58 times (18 corners and 40 Monte Carlo samples at ``tt``). Each run took about 7 s of CPU on two cores, most of which is ngspice reading the kit's combined model library.

Parallelism
-----------

Signoff runs the corners and samples side by side, one ngspice process on each core. On two cores the 58 runs took 206 s against 403 s of CPU, so both cores were busy for the whole run. On eight cores the speed-up over two was 2.6 rather than 4, because each run took longer (576 s of CPU in all). You should therefore plan the budget with the two-core rate, about 3.5 s of wall time for each 7 s run, and measure each new bench on the extracted netlist as it is added.

Comparator
----------

The comparator adds two parts to CI. Its tests make four bench runs at ``tt`` on the schematics and two
command-line runs, each of one corner and five operating points. That is 16 ngspice runs of about 8 s
of CPU each on two cores, because every run reads the kit's library and simulates ``beta_bias`` with two
comparators. ``make characterise`` makes one run at each of the 18 corners
and one operating point at each of the five hot, low-supply corners. Each corner run takes about 17 s
of CPU, of which the ramp transient of 7 to 10 µs at 2 ns steps is the larger part. On two cores the
whole of ``.ci/run`` took 7 min 51 s, well inside the 60 minutes.

The freq bench
--------------

The ``freq`` bench runs 2 ns to write its starting point and then 75 µs of the schematic block, at the 18
lock corners and at 40 mismatch samples at ``tt`` for the stretch row ``mc_sigma``. On two cores its 58
runs took 6 min 30 s of wall time and 12 min 52 s of CPU time, about 13 s of CPU a run. The rails check
that follows each run reads a starting point of 400 vectors and takes well under a second. The extracted
block will have more nodes, and each bench run must be measured again on it. The ``timing_ramp``
testbench is the heaviest of the own checks, because each of its 144 operating points is an ngspice run
of its own that reads the kit's library. On two cores the whole of ``.ci/run`` took 22 min 32 s, of which
the tests took 4 min 36 s and the spec check of ``signoff run`` 6 min 17 s, so it stays inside the
60 minutes with room for the benches still to come.


The supply, current, startup and ripple benches
-----------------------------------------------

The four benches add 52 runs, about 42 CPU minutes on the schematic. Each was timed with ``taskset -c
0,1 signoff sim signoff/relax_osc.toml BENCH --schematic --samples 0`` at its rows' corners, while other
runs used other cores of the machine. The ripple bench is the largest part, because each of its 18 runs
holds four transients of 125 µs at a 10 ns step, about 92 s of CPU a run. The supply bench is one run
of seven windows, so it keeps one core busy for 94 s while the other runs go on beside it. The current
bench simulates the block and its copy, about 28 s a run, and the startup bench about 18 s a run.

At that revision the ripple bench's time was not cut. Its first 42 µs, the clean stretch that gave ``T_0``,
was repeated in each of its four runs at a 10 ns step. ``make mc`` is outside CI. Its 40 samples took 6 min 5 s on two
cores with the project's own decks. Through ``signoff sim``, ``make mc SAMPLES=10`` took 66 s on two cores
(6.6 s a sample, the relax_osc guide), and ``make mc SAMPLES=200 SEED=14437`` took about 8 minutes on five.

On two cores the whole of ``.ci/run`` took 38 min 31 s, of which the tests took 4 min 6 s and the spec
check of ``signoff run`` 24 min 44 s. With the redesigned start-up branch and ``make loops`` it took
40 min 11 s, of which the tests took 6 min 0 s and the spec check 24 min 4 s. That leaves about 20 minutes
of the 60 for the other loop checks, the faults, the co-simulation and the model, so the faults must be
measured and fitted before they are added.

The faults
----------

The ``faults`` check of ``signoff run`` plants each of the six patches in a copy of the project, runs
its ``build`` there (``make schematic``, with ``make layout`` where the patch touches a layout) and
simulates the one row item that the entry names, at every corner of that row. It reuses the spec check's
results for the clean design. The six copies make 91 bench runs: the startup bench at 18 corners for
three entries, the freq bench at 18 for two, and one run of the supply bench. The two entries of the
one-eighth cut are not caught, and they cost about a quarter of the check.

On two cores the whole of ``.ci/run`` took 52 min 0 s with the faults, and 55 min 21 s with this
revision's patch while another run used the machine's other cores for its first 22 minutes. The tests
took 6 min 26 s, the spec check 24 min 53 s and the faults 12 min 40 s. The stages between took about 11
minutes, of which the ``timing_ramp`` testbench took 5 min 31 s, the comparator's characterisation
2 min 41 s, the ``sr_latch`` testbench 1 min 10 s and ``make loops`` 61 s.

That left 5 to 8 minutes of the 60, so time had to be bought before the loop checks of the block, the
co-simulation and the model could go in. The sections Stages on two cores, Maximum step of the benches and
Cell testbenches above give what was bought and how.

``make tempco`` is outside CI. Its unit tests, with five small ngspice runs, take about 20 s.
