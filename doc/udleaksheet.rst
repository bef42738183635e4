udleaksheet reference manual
============================

udleaksheet characterises the static leakage of IHP SG13G2 standard cells in
ngspice. For every configured cell and corner it simulates each static input
state of the kit's transistor netlist, derives the cell's logic function,
three-state condition and pin capacitances, writes a per-cell Liberty file and
a datasheet, and checks the written values before it publishes them. Every number in a written
model comes from the project's own ngspice runs. The kit's Liberty is read for
its header conventions and as a reference for comparison, never as a source of
values.

Flow
----

A run goes through the stages below. Each stage has its own folder under
``src``.

.. list-table::
   :header-rows: 1
   :widths: 17 33 50

   * - stage
     - folder
     - result
   * - configuration
     - ``src/config``
     - cells, corners, workers, cache and launcher
   * - kit
     - ``src/kit``
     - subcircuits, LEF areas, kit digest
   * - decks and runs
     - ``src/spice``
     - decks from ``templates/``, ngspice results
   * - characterisation
     - ``src/characterise``
     - state currents and power, function, capacitance
   * - models
     - ``src/liberty``, ``src/report``
     - Liberty and datasheet
   * - checks
     - ``src/check``, ``sta/``
     - read-back, playback, capacitance playback, kit, sta
   * - publishing
     - ``src/app``
     - ``build/lib``
   * - reports
     - ``src/check``, ``src/model``, ``src/report``
     - temperature sweep and plots, stack model, ``build/datasheet``

Cell logic (state indices, input levels, when strings, side states and the
minimised sum of products) is a module of its own in ``src/logic``, a device
geometry (type, w, l and ng) is a key of the netlist module in ``src/kit``, and
SHA-256, number printing and the splitting of a launcher command sit in
``src/common``, so no stage includes a later one.

Every stage after characterisation has the same shape. It turns the staged
cells of one corner into jobs for the pool and judges the finished jobs into a
report of items, one row per cell, corner, state and figure with the written
and measured values, the bound and the verdict. A stage is either a gate or a
report, and the lists of both are in ``src/check/stages.cpp``.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - role
     - stages
     - runs on
   * - gate
     - read-back, playback, capacitance playback, kit, sta
     - ``build/stage``, before anything is published; a failing item withholds its cell, an item without a cell withholds its whole corner, and a gate that starts but cannot judge stops the run
   * - report
     - sweep, model
     - the published cells, after publishing and before the datasheets are written; a miss withholds nothing and never changes ``build/lib``, a sweep miss is printed and makes the command exit with 1, a model miss is only listed in its report, and a report that cannot run makes the command exit with 1

Every file is written to ``build/stage`` first. A cell and corner is copied to
``build/lib`` only when every one of its states ran and every gate passed on
it. A cell that fails is left out whole, its published file from an earlier
run is removed, and the run prints the failing state and its error. A single
state is never dropped, because OpenSTA charges the whole cell_leakage_power to
an instance whose state has no when string. After publishing, every file in
``build/lib``, ``build/stage`` and ``build/datasheet`` that belongs to no
configured cell and corner is removed, and a line is printed for each.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 21 79

   * - command
     - purpose
   * - ``udleaksheet run``
     - characterise into ``build/stage``, check there, publish
   * - ``udleaksheet check [WHICH]``
     - run the gates again on the staged files (``readback``, ``playback``, ``capacitance``, ``kit``, ``sta`` or ``all``)
   * - ``udleaksheet sweep``
     - run the temperature sweep again on the published cells, with its reports, plots and datasheets
   * - ``udleaksheet leakage``
     - run the leakage decks of every cell and corner alone and print the wall time of the pool, for the benchmark
   * - ``udleaksheet model``
     - fit the devices, predict every state of the published cells with the stack model, and write the model reports and datasheets again
   * - ``udleaksheet shift``
     - measure every off series device with its l doubled and write ``build/reports/stack_shift.txt``, which chooses the stack fault

Every command takes ``--config FILE`` (default ``udleaksheet.toml``), ``--jobs N``,
``--cache DIR``, ``--no-cache``, ``--launcher "PREFIX"`` and ``--split-states``,
before or after the command. ``--split-states`` runs each leakage, logic and
playback state in an ngspice process of its own, which changes ``run``,
``check`` and ``leakage`` alone, and is used only by the benchmark.
``leakage`` writes no result, only the run folders and the cache, and prints
a line such as
``leakage stage: 49 cells and corners, 49 jobs, 49 ngspice processes, 2 workers, wall 6.60 s``
(the median of the last benchmark, in ``doc/benchmark.rst``).
The wall time covers the job pool alone, not the reading of the kit. When a
leakage job fails, the command names it, prints no wall time and exits with 1.
A command exits with 0 when every cell and corner passed, 1 when a run, parse
or check failed, a report missed or the build folder is locked, and 2 when the
options, the configuration or the kit cannot be read, when a program that the
run needs cannot be found, or when a gate starts but cannot judge. The options,
the configuration, every kit file (see Configuration) and the programs (ngspice through
the launcher, Yosys and OpenSTA on ``PATH`` for the sta gate) are checked
before any file is written. A gate cannot judge when Yosys or OpenSTA cannot
start or is killed by a signal, when its log cannot be read or ends before its
last line, or when a report in it cannot be parsed. The run then stops after
staging and names the gate and corner, and ``build/lib``, ``build/datasheet``
and ``build/plots`` stay as they were. Only a gate that judged a cell failing
withholds it. Yosys or OpenSTA exiting with an error on the staged files is
such a verdict.

A run holds a lock on ``build/udleaksheet.lock`` (flock), which records its
process id. A second run in the same build folder stops at once with an error
that names the lock and that process, and writes nothing. At the start of a
run, ``.partial`` files left by a run that was killed while writing are
removed.

Configuration
-------------

``udleaksheet.toml`` holds the job. The kit is found at ``$PDK_ROOT/ihp-sg13g2``.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - key
     - meaning
   * - ``cells``
     - cell names of ``sg13g2_stdcell``, of letters, digits and underscores
   * - ``kit.name``
     - ``ihp-sg13g2``, the only kit supported
   * - ``[[corner]]`` ``name``
     - named after the kit's Liberty (``typ_1p20V_25C``), of letters, digits and underscores
   * - ``[[corner]]`` ``section``
     - model section of ``cornerMOSlv.lib`` (``mos_tt``)
   * - ``[[corner]]`` ``vdd``
     - supply in V
   * - ``[[corner]]`` ``temperature``
     - degC
   * - ``[[corner]]`` ``no_kit_reference``
     - the reason, for a corner the kit ships no Liberty of (``typ_1p20V_125C``)
   * - ``run.jobs``
     - ngspice workers (2)
   * - ``run.build``
     - output folder (``build``)
   * - ``run.cache``
     - cache folder (``build/cache``)
   * - ``run.launcher``
     - prefix of every ngspice command, e.g. ``srun --ntasks=1``
   * - ``run.ngspice``
     - ngspice program (``ngspice``)
   * - ``run.yosys``, ``run.sta``
     - Yosys and OpenSTA programs of the sta check (``yosys``, ``sta``)
   * - ``limits.itl1``, ``itl2``, ``itl4``
     - ngspice's iteration limits (200, 100, 50), itl1 and itl2 at least 100
   * - ``limits.max_steps``
     - time points a transient may take (200000)

An unknown key, a malformed file, a name with another character, an unknown
cell, a missing kit file or a missing ngspice stops the run with a message that
names the file and line, or the path. A corner whose kit Liberty
(``sg13g2_stdcell_CORNER.lib``) does not exist stops the run too, unless it
gives ``no_kit_reference``, and the key is refused on a corner the kit ships.

Every kit Liberty that is read, the typical file and that of each configured
corner, is checked whole before anything is written. The known number
attributes (``value``, ``area``, the capacitances, ``nom_*`` and the
thresholds), the ``index_1``, ``index_2`` and ``values`` lists and every
unquoted simple value that starts like a number must read as a decimal number.
A garbled one (``value : 68.48x1;``) stops the run with exit status 2 and a
message that names the file and line.

Decks and runs
--------------

Each deck is written from a Mustache template in ``templates/``. It has a title
line, sets ``.option gmin=1e-15`` and the iteration limits, loads the model
section with ``.lib cornerMOSlv.lib``, and a deck of a cell holds a copy of its
subcircuit from ``sg13g2_stdcell.spice``, so that the deck text alone determines
the circuit. The playback decks include the kit netlist instead, as
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``.
ngspice expands an environment variable at the start of an ``.include`` path,
so the deck finds the file while its text holds no absolute path. The first
line of every control block is ``set num_threads=1``, because ngspice 45 picks
two threads at circuit setup whatever ``OMP_NUM_THREADS`` says. Every op or
tran follows ``destroy all``, so a failed analysis leaves no vector of an
earlier state behind.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - template
     - one job is
   * - ``leakage.sp``
     - one cell and corner: for each temperature and state, alter the input sources, op, print every source current and net voltage, and ids, igs, igd and igb of every device
   * - ``device_sweep.sp``
     - one corner: every distinct device geometry of the published cells swept in Vgs, Vds and Vsb, and its gate current at the on and off bias
   * - ``gate_sweep.sp``
     - one corner: the gate current of every device geometry from 0 to VDD, with the channel on and with only the drain edge biased
   * - ``logic.sp``
     - one cell and corner: three ops per state, the output unloaded and pulled to VDD and to VSS
   * - ``capacitance.sp``
     - one cell, corner and pin: one copy of the cell per side state of an input, or per Z state of a three-state output, with the pin ramped in 100 ps at 0.5 ns and back at 2.5 ns
   * - ``playback.sp``
     - one staged Liberty: a Gear transient per state
   * - ``playback_capacitance.sp``
     - one staged Liberty and pin: a 10 ps step through a resistor per side state of an input, or per state where a three-state output's written three_state holds

The capacitance jobs are split by pin, so that the workers share the copies of
a wide cell (sg13g2_a221oi_1 has 16 per pin). For a three-state output the
inputs are held at the levels of each Z state and the output itself is ramped,
so its charge is that of the output with the driver off. Which states are Z is
known only from the logic run, so the logic jobs go to the pool first, and
each output's Z states are decided from their rows as the characterisation
decides them. The capacitance jobs then follow, the widest cells first, ahead
of the leakage jobs. A driven output never gets a capacitance job.

ngspice's tran has a single maximum step, and a 2 ps step over the whole
4.5 ns costs about 2300 time points per copy. Both capacitance decks therefore
hold a source ``vedges`` at 0 V whose pwl corners serve as breakpoints: one
every 5 ps through the ramp (2 ps through the playback's edge),
then gaps that grow by a factor of 1.5 up to the 100 ps maximum step. ngspice
lands on every breakpoint and cuts its step after each one, so the steps are
small near each edge and grow between edges, and a copy takes about 320 time
points in ``capacitance.sp`` and 200 in ``playback_capacitance.sp``. Against a
2 ps step over the whole transient, the written capacitances of the seven
default cells at typ_1p20V_25C moved by at most 0.09% and the playback's
measurements by at most 0.12%. A unit test compares both methods on
sg13g2_nand3_1 and on the output of sg13g2_ebufn_2 with a bound of 0.5%.

Each result line is ``@row`` followed by tags (cell, corner, temp, state, pin, device,
side) and named values, and each block starts with an ``@begin`` line. A job
fails when ngspice exits non-zero, when a line of stdout or stderr starts with
``Error``, ``doAnalyses`` or ``Warning: singular``, when an expected row is
missing or repeated, when a value is missing or not finite, or when a transient
takes more time points than ``limits.max_steps``. The message names the job's
kind, cell, corner and state. A failed job gives no value.

Jobs run on a fixed number of workers, each with its own folder
``build/runs/worker-N`` holding the deck and a copy of the kit's ``.spiceinit``.
ngspice runs as ``LAUNCHER ngspice -b deck.sp`` with ``PDK=ihp-sg13g2``. stdout
and stderr are kept apart, because ngspice's notes on stderr otherwise land
inside result rows.

The cache key is the SHA-256 of the deck text and the kit digest. The digest
covers ``.spiceinit``, every file under ``libs.tech/ngspice/models`` and
``libs.tech/ngspice/osdi``, ``sg13g2_stdcell.spice`` and the version line of the
ngspice that the launcher runs. Each file enters the digest under its path
relative to the kit folder. Neither the deck text nor the digest holds the
place of the kit, so a cache copied to another machine, or read after
``PDK_ROOT`` has moved, still hits when the kit's content is the same. A change
in any of these files changes the digest and misses every entry. Only passed
jobs are stored, by writing a temporary file and renaming it. An entry
(``build/cache/KE/KEY``) is the line ``sha256 DIGEST`` followed by the ngspice
output it covers, and it is checked on every read. An entry that fails the check or no longer parses is deleted and
run again, and the run's summary counts it
(``cache: 15 read, 0 run, 0 failed their content check and ran again``). When a
cell fails, its summary line names every cache entry behind its figures, so
that the user knows what to clear.

Figures
-------

Every current is the one a source delivers into the cell, which is the negative
of ngspice's branch current.

.. list-table::
   :header-rows: 1
   :widths: 20 70 10

   * - figure
     - definition
     - unit
   * - supply current
     - current delivered by VDD
     - pA
   * - ground current
     - current delivered by VSS (negative: it returns into VSS)
     - pA
   * - gate current of a pin
     - current delivered into the pin by its source, signed
     - pA
   * - state power
     - sum over every source of its voltage times its delivered current
     - pW
   * - output value
     - below 10% of VDD is 0, above 90% is 1, following a pull to either rail is Z (see Three-state outputs), anything else fails the cell
     -
   * - function
     - minimised sum of products of the states whose output is 1, with the Z states as don't-cares
     -
   * - three_state
     - sum of products of the states whose output is Z
     -
   * - cell_leakage_power
     - mean of the state powers
     - pW
   * - rise capacitance
     - charge delivered by the pin source over the rising edge's 2 ns window, over VDD, mean over the side states of an input or over the Z states of a three-state output
     - pF
   * - fall capacitance
     - the same for the falling edge
     - pF
   * - capacitance
     - mean of rise and fall capacitance
     - pF
   * - worst and least state
     - state of greatest and of least power, the first on a tie
     -
   * - ratio
     - worst state power over least state power
     -
   * - kit error
     - (written power - kit power) / kit power of the kit state whose when string holds, with the output taken from the function
     -
   * - kit median
     - median of the absolute kit errors over every state of a corner
     -

Every side state of an input and every Z state of a three-state output must
have its capacitance row, and a row for a state in which the output is driven
fails the cell.

An input held at 0 V contributes no power, and the gate current that flows out
of it is counted in the supply. As an example from the default run, state A of
sg13g2_inv_1 has 45.0789 pA from VDD, 21.1950 pA from A and -66.2738 pA from
VSS, so its power is 1.2 V times (45.0789 + 21.1950) pA, or 79.5287 pW.

Three-state outputs
-------------------

The logic deck runs three ops in each state, with the output unloaded and
pulled to VDD and to VSS through 1 MOhm. The pull is a behavioural conductance
that is switched off for the unloaded op, so that op draws no current from the
output. Each voltage is read as a level with the thresholds of the output value
under Figures, and the three levels decide the output value.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - unloaded
     - pulled to VDD
     - pulled to VSS
     - output value
   * - 0
     - 0
     - 0
     - 0
   * - 1
     - 1
     - 1
     - 1
   * - any
     - 1
     - 0
     - Z
   * - any other
     -
     -
     - undecided, which fails the cell with the state and the three voltages

The function of an output is the minimised sum of products of its driven
states, with the Z states as don't-cares. The prime implicants grow over the
states where the output is 1 or Z, and the cover must hold every state where it
is 1 but may leave out a Z state. The cover is exact up to six inputs and the
best found within 200000 search steps above that. three_state is the sum of
products of the Z states. For sg13g2_ebufn_2 this gives the function ``A`` and
three_state ``TE_B``, where the driven states alone would give ``A&!TE_B``. An
output that is Z in every state fails the cell. The function and three_state
of every sample Liberty in ``lib/`` are compared in a unit test with the truth
table of the kit's Verilog in Icarus, and the output must be z there exactly
where three_state holds.

In a Z state the output carries no source and settles where the leakage
currents of the cell balance. The datasheet gives that op voltage of the
leakage run, with 4 decimals, in a table after the state table of every corner
that has a Z state. Results at typ_1p20V_25C gives the Z voltages of
sg13g2_ebufn_2.

Every op must converge by ngspice's own criteria. ngspice raises an itl1 or
itl2 below 100 to 100 without a word, so the configuration refuses such values
of ``limits.itl1`` and ``limits.itl2``. When the Newton iteration fails,
ngspice 45 tries dynamic gmin stepping, true gmin stepping and source stepping,
each of which ends with a Newton solve of the circuit itself, and at last a
transient op. The transient op stops after a fixed 10 µs rather than at a DC
solution. In ``!A&TE_B`` of sg13g2_ebufn_2, with the other methods skipped, it
left Z at 0.7325 V instead of 0.6313 V and the supply current at 61.9 nA
instead of 90.1 pA, and ngspice exited with status 0. The leakage and logic decks therefore switch the
transient op off with ``optran 1 1 1 0 1u 0`` and keep the other methods. An op
that still fails leaves no plot behind, so the ``let`` and ``echo`` after it
print empty values, and the row of that state fails the parse with the cell,
corner and state. A job whose output holds ``Note: Transient op started`` fails
as well, for the decks that keep the transient op, but it names a state only
when one of its rows is bad, because stderr carries no block markers. A failed
job gives no value, and its cell is neither staged nor published.

Device operating points and device fit
--------------------------------------

The stack model is judged on ngspice's own quantities, so the leakage deck
prints, for every state, the PSP operating point of every transistor of the
cell next to the source currents and net voltages. The kit wraps each OSDI
instance in its ``sg13_lv_nmos`` or ``sg13_lv_pmos`` subcircuit and names the
instance after that subcircuit, so the deck reads, for example,
``@n.xdut.xn0.nsg13_lv_nmos[ids]`` after each op. The values go into the
leakage row as ``ids_XN0``, ``igs_XN0``, ``igd_XN0`` and ``igb_XN0``, and into
the ``devices`` list of each state in the staged JSON, in netlist order. A
missing or garbled value fails the cell like any other value of its row, and a
staged file without the list fails to load with an error that names the file.

PSP reports a pMOS in its own sense, and the values are kept that way.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - value
     - nMOS
     - pMOS
   * - ids
     - channel current from drain to source
     - from source to drain
   * - igs, igd, igb
     - current into the gate that leaves through the source, drain or bulk
     - current from the source, drain or bulk that leaves through the gate

In state ``A&B`` of sg13g2_nor2_1 at typ_1p20V_25C, the two devices of the pMOS
stack carry 11.497 pA (XP0) and 11.540 pA (XP1), and VDD delivers 11.668 pA.
Input A delivers 20.251 pA, which is the gate current of XN0 (20.231 pA) and
XP0 (0.020 pA), and input B delivers 21.215 pA, the gate current of XN1
(20.231 pA) and XP1 (0.984 pA). The gates of the two on nMOS devices take
48.6 pW of the state's 63.8 pW, and the stack takes 13.8 pW. A unit test holds
these relations. The values cost one ``let`` each and keep one ngspice process
and one model load per cell and corner. The sg13g2_a221oi_1 leakage deck at
typ_1p20V_25C (32 states, 10 devices), run 40 times with ``ngspice -b`` in
alternation with the deck without them, took a median of 0.48 s of CPU time
against 0.37 s.

The device sweep
~~~~~~~~~~~~~~~~

``device_sweep.sp`` places every distinct device geometry (type, w, l and ng)
of the corner's published cells in one deck per corner, at its model section
and temperature. The seven default cells have eight geometries. Each device is
placed through the kit's wrapper with the parameter text of its first instance
in the cells, including ``ad``, ``as``, ``pd`` and ``ps``, and a geometry with
``m`` other than 1 is refused. All nMOS devices share gate, drain and bulk
sources against a source at 0 V, and the pMOS nodes follow them mirrored
through controlled sources, so a pMOS sees the same Vsg, Vsd and Vbs. Each
device has 0 V sources of its own in its drain and gate lines.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - bias
     - values
   * - Vgs
     - 0 to 0.25 V in steps of 50 mV, a dc sweep
   * - Vds
     - 5, 10, 25, 50 and 100 mV, VDD/3, 2 VDD/3 and VDD
   * - Vsb
     - 0, 0.1, 0.2, 0.3 and 0.4 V
   * - gate on
     - Vgs = VDD, Vds = 0, Vsb = 0
   * - gate off
     - Vgs = 0, Vds = VDD, Vsb = 0

A row per device, Vds and Vsb holds PSP's ids and the current of the drain
source at each Vgs step, and the two gate rows hold the current of the gate
source. The rows go through the same parser as every deck, so a missing,
repeated or garbled row fails the job with the corner and the device, for
example ``device_sweep devices typ_1p20V_25C device p w=1.12u l=0.13u ng=1 at
vds 0.05 V vsb 0.2 V: ids_0 is not a finite number``. The deck sets
``abstol=1e-15``, because the smallest drain currents are near 0.1 pA and a dc
step at the default abstol of 1 pA left the drain source of the inv_1 nMOS at
0.36 pA where ids was 0.60 pA.

The fit uses ids and not the drain source current, because the drain terminal
also carries the gate-drain current, which the model counts apart. At Vgs = 0,
Vds = VDD and typ_1p20V_25C the drain source of the 0.74 um nMOS delivers
16.23 pA, while its ids is the Ioff in the table below.

The fit
~~~~~~~

The law of the stacked-device method (Estimating Static Power, slide times
00:21 to 12:50) is fitted with the factor for small Vds that the lecture drops::

    I = Ioff · 10^((Vgs + η·(Vds − VDD) − kγ·Vsb) / S) · (1 − e^(−Vds/vT))

Ioff is the current at Vgs = 0, Vds = VDD and Vsb = 0, and it is taken as the
measured ids at that point. S, η and kγ are then fitted by linear least squares
(Eigen, column-pivoting QR) on log10(ids / (1 − e^(−Vds/vT))) − log10(Ioff) =
c1·Vgs + c2·(Vds − VDD) + c3·Vsb over the 240 points, with S = 1/c1,
η = c2/c1 and kγ = −c3/c1. The residual is the rms error of log10(ids) over
all points. A fit fails, and its device has no parameters, when a point has
Vds of 0 or below or an ids that is not positive, when the point of Ioff is
missing, when fewer than three other points remain, when the points do not
span Vgs, Vds and Vsb (rank below 3), or when S is not positive or a result is
not finite. A current that is not positive is an error of the sweep and is
never dropped, because every point has its drain above its source and so a
forward channel current.

Ioff is pinned to its point because the law cannot follow PSP's drain
dependence over the whole range. For the 0.74 um nMOS at typ_1p20V_25C, ids
over the drain factor rises by 1.0 decade per volt of Vds below 0.1 V but by
only 0.31 decade per volt between 0.8 and 1.2 V. A least-squares fit with a free
intercept on the same points, computed apart from the tool, put that device's
Ioff 25% above its own point (5% for the 1.12 um pMOS), so every lone off nMOS
would have been predicted about as far off as the 25% bound of the model. A unit test compares the
fitted Ioff of both inv_1 devices with a separate op of the device at that
bias (the pMOS biased at the rails, not mirrored), within 5%.

The fits below come from ``build/cmake/unit_tests "[.devices-table]"``, which
runs the device sweep at every configured corner and writes
``build/cmake/test-output/model/device_fits.txt``. At typ_1p20V_25C:

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 10 10 10 10 10

   * - device
     - Ioff (pA)
     - S (mV/dec)
     - η
     - kγ
     - residual
     - gate on (pA)
     - gate off (pA)
   * - n w=0.74u l=0.13u ng=1
     - 15.42
     - 82.20
     - 0.0508
     - 0.1303
     - 0.0644
     - 20.23
     - -0.803
   * - n w=0.64u l=0.13u ng=1
     - 12.77
     - 82.30
     - 0.0501
     - 0.1319
     - 0.0630
     - 16.75
     - -0.698
   * - n w=0.55u l=0.13u ng=1
     - 10.48
     - 82.41
     - 0.0492
     - 0.1337
     - 0.0613
     - 13.64
     - -0.603
   * - n w=1.48u l=0.13u ng=2
     - 30.84
     - 82.20
     - 0.0508
     - 0.1303
     - 0.0644
     - 41.01
     - -1.607
   * - p w=1.12u l=0.13u ng=1
     - 44.91
     - 87.07
     - 0.0432
     - 0.1689
     - 0.0262
     - 17.65
     - -0.964
   * - p w=1u l=0.13u ng=1
     - 41.03
     - 87.40
     - 0.0432
     - 0.1692
     - 0.0264
     - 15.59
     - -0.858
   * - p w=0.84u l=0.13u ng=1
     - 35.72
     - 87.98
     - 0.0432
     - 0.1698
     - 0.0268
     - 12.83
     - -0.717
   * - p w=2.24u l=0.13u ng=2
     - 89.82
     - 87.07
     - 0.0432
     - 0.1689
     - 0.0262
     - 34.83
     - -1.929

The gate currents are in the device's own sense: into the gate at the on bias,
out of it at the off bias. The residual is in decades, so 0.064 is an rms
error of about 16%. Every geometry fits at every corner, with these ranges of
residual and swing over the eight geometries:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - residual nMOS
     - residual pMOS
     - S nMOS (mV/dec)
     - S pMOS (mV/dec)
   * - typ_1p20V_25C
     - 0.061 to 0.064
     - 0.026 to 0.027
     - 82.2 to 82.4
     - 87.1 to 88.0
   * - slow_1p08V_125C
     - 0.045 to 0.048
     - 0.019
     - 98.7 to 99.1
     - 106.5 to 107.2
   * - fast_1p32V_m40C
     - 0.075 to 0.079
     - 0.038 to 0.039
     - 69.4 to 69.5
     - 76.1 to 77.3
   * - typ_1p50V_25C
     - 0.076 to 0.080
     - 0.030 to 0.031
     - 81.9 to 82.1
     - 86.8 to 87.8
   * - slow_1p35V_125C
     - 0.058 to 0.061
     - 0.022
     - 98.2 to 98.6
     - 106.3 to 106.9
   * - fast_1p65V_m40C
     - 0.091 to 0.095
     - 0.043 to 0.044
     - 69.2 to 69.3
     - 75.9 to 77.1
   * - typ_1p20V_125C
     - 0.055 to 0.058
     - 0.023
     - 105.8 to 106.2
     - 112.6 to 113.5

Liberty
-------

``build/stage/CORNER/CELL.lib`` holds one cell in a library named
``udleaksheet_CORNER_CELL``. Only the units, thresholds and delay model are
copied from the kit's typical Liberty. ``nom_process``, ``nom_temperature`` and
``nom_voltage``, ``voltage_map`` and ``operating_conditions`` come from the
corner, and the operating_conditions group and default_operating_conditions are
named after the corner, so that a deck written from the Liberty finds its model
section through the configuration's corner table. The cell has its area from
the LEF, pg_pin groups VDD and VSS, one leakage_power group per state with a when
string naming every input and ``related_pg_pin : VDD``, cell_leakage_power, and
pins with direction, related power and ground pins, capacitance, rise and fall
capacitance, and function. A three-state output carries its capacitance, rise
and fall capacitance measured with the driver off, and a driven output carries
none. Powers carry 4 decimals in pW and capacitances 7 in pF. The first line of the file says that it is generated and by which command.

Checks
------

The checks run on ``build/stage`` before anything is published.

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - check
     - method
     - bound
   * - read-back
     - The staged Liberty is read back. Every when string must hold for exactly one state, every state appears once, and every power and capacitance equals the characterised value.
     - exact to the printed digits
   * - playback
     - ``playback.sp`` is written from the Liberty alone. Each state is driven from its complementary state with a step at 1 us, and a 5 ms Gear transient follows. ``meas tran avg`` on ngspice's own points gives the total power over 3 to 4 ms and 4 to 5 ms, and each source's current over 4 to 5 ms. The state must have settled (0.5% or 0.1 pA at VDD on total power). The written power and the datasheet's current of every source are compared with the average.
     - 3% or 10 pA at VDD (12 pW at 1.2 V) for power, 3% or 10 pA for each source
   * - capacitance playback
     - ``playback_capacitance.sp`` is written from the Liberty alone, one job per pin. Each input is stepped through 10 kOhm in each side state with the same edge times as the characterisation, and the charge of each edge is integrated from the resistor's node voltages. The three_state condition of a three-state output is decoded into every input state where it holds, the inputs are held there, and the output is stepped in the same way. A three-state output without capacitance, or whose three_state never holds, fails.
     - 3% for each of rise, fall and capacitance
   * - kit
     - Each written state is matched to the kit's leakage_power group whose when string holds for it. A state that two groups hold for fails. A state that no group holds for, such as a Z state of sg13g2_einvn_2, whose kit groups all have TE_B low, is not compared and is left out of the median, but a cell none of whose states are held fails. A corner with ``no_kit_reference`` is not compared, and its report gives the reason.
     - median at most 40% at each corner

``build/reports/checks.txt`` lists every item with its written and measured
value, their relative error, the bound and the verdict, and ends with the worst
playback, capacitance and sta errors as a share of their bounds. When two
items of a check are equally far from their bounds, the first in the table is
named, and a corner withheld by several rows names the first of its equally
failing rows. A kit row of a
state gives its error alone, because the gate is the corner's median, which has a row
of its own (cell ``*``) with its bound and verdict. Read-back rows have the
bound ``exact``. ``build/reports/kit_CORNER.txt`` holds the kit histogram, in
bins of 10%. Its first line counts the states, the matched ones and any that
were not compared, and each state not compared is listed below the bins with
its reason.

The step method keeps the edge history of the characterisation deck, which an
AC admittance cannot (row R3 of the design review).

OpenSTA power check
-------------------

The sta gate compares the leakage that OpenSTA reports for whole netlists with
the sum of the datasheet's state power of their instances. It runs at every
corner on ``build/stage``, after the other gates and without ngspice, in
``build/sta/CORNER``, which is emptied first. Its items name no cell, so a miss
withholds the whole corner.

Two netlists are checked. ``sta/design.v`` is a combinational module
(``sta_design``) with inputs ``p0`` to ``p15`` and six outputs: a four-input
parity, a 2:1 multiplexer, an and-or-invert, a three-input NAND, a NOR and a
multiplexer whose select is an XOR. ``sta/map.tcl`` maps it with Yosys
(``synth -flatten``, ``abc -liberty`` with the script ``+strash;map``,
``opt_clean``, ``write_verilog -noattr``). Yosys keeps one library per file,
ABC stops on a one-cell library and ABC's default script fails on cells
without timing groups, so the staged files of the corner are first merged into
``map.lib`` and ABC runs with ``+strash;map`` (row D12 of the design review).
ABC also refuses a library of fewer than three cell classes and leaves
three-state cells out, so a corner needs three staged cells of different
function. A corner of inv_1 alone, or of inv_1 and nor2_1, cannot be mapped and
is never published. The script turns off the Yosys cache of converted
libraries, which is otherwise kept in the temporary folder.

The second netlist, ``cells.v``, is generated from the staged cells. Each cell
is placed twice, the first copy on the inputs ``pK`` and the second on their
complements ``nK``, and every output is a primary output. ebufn_2 is therefore
in both enable states in every vector, and its three-state output drives only a
port, because OpenSTA charges the whole cell_leakage_power to an instance whose
input is Z (row D16 of the design review).

``sta/vectors.txt`` holds eight vectors of 16 bits, written by
``sta/make-vectors`` (tclsh, seed 16807), which draws again until every bit is
0 in one vector and 1 in another. Character K of a vector is the level of
``pK``, and ``nK`` takes its complement. A unit test runs the generator and
compares its output with the committed file.

For each netlist and vector, the expected figure is the sum of the datasheet's
total power of every instance's state. The states come from the project's own
evaluation of the netlist with the functions and three_state conditions of the
staged Liberty, never from OpenSTA. An instance input that is Z or unknown, an
undefined cell or a loop makes the evaluation fail.

``sta -no_init -exit sta/power.tcl`` reads the Liberty files in the order
given, then links each netlist in turn, sets set_case_analysis on every primary
input for each vector and runs ``report_power -digits 8`` between the marker
lines ``@report NETLIST VECTOR`` and ``@end NETLIST VECTOR``. OpenSTA's figure
is the leakage column of the Total line. A missing report, heading or Total
line, a figure that does not parse, a log without the closing ``@done``, a
non-zero exit status or a signal fails the check. OpenSTA runs twice per corner.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - order
     - Liberty read
     - log lines allowed
   * - own
     - the staged files of the corner
     - none, any line starting with ``Warning`` or ``Error`` fails the run
   * - kit-first
     - the kit's Liberty of the corner, then the staged files
     - warnings 1110 and 1111 as listed below, every other line fails the run

OpenSTA 3.1 links an instance to the first library that defines its cell, but
takes the state leakage from the last library read that has the cell. A user
who mixes the project's cells with the kit's library must read the kit's file
first and the project's files after it. In the opposite order, OpenSTA links
the project's cells but reports the kit's state leakage. Run in that order
on the seven cells at typ_1p20V_25C, all 16 reports were 4.4% to 6.4% above
the expected sum, outside the bound. A corner with ``no_kit_reference`` has only the own run, and
its report says so.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - warning
     - text
     - reason
   * - 1110
     - ``cell udleaksheet_CORNER_CELL/CELL port VDD not found in cell KIT/CELL``, and the same for VSS
     - the kit's cells declare no pg_pin, while the project's have VDD and VSS
   * - 1111
     - ``cell KIT/CELL PIN -> PIN timing group TYPE not found in cell udleaksheet_CORNER_CELL/CELL``
     - the project's cells have no timing group yet

KIT is the name of the corner's kit library, and both cells of a line must be
the same cell. OpenSTA gives each of these lines for every cell in either
order, so the warnings show the mix but not the order.

Every report must be within 3% of its expected sum, for each netlist, vector
and order. An item's state names the order, netlist and vector (for example
``kit-first cells v3``). A run that cannot be trusted fails once (state
``own`` or ``kit-first``) and its reports are listed unjudged. A staged cell
that is in neither netlist fails the corner. ``build/reports/sta_CORNER.txt``
holds the table of every netlist and vector with the expected sum, both
OpenSTA totals and their errors, the worst error of each order and the
failures.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - file in ``build/sta/CORNER``
     - contents
   * - ``map.lib``
     - the staged cells merged for Yosys and ABC
   * - ``mapped.v``, ``yosys.log``
     - the mapped test design and the Yosys log
   * - ``cells.v``
     - the generated netlist
   * - ``cases.txt``
     - the netlists and the case values of every vector, as ``power.tcl`` reads them
   * - ``sta_own.log``, ``sta_kit-first.log``
     - the OpenSTA logs

``udleaksheet run`` on the seven cells of the default configuration at
typ_1p20V_25C (the run of the results below) mapped the design onto 15
instances (4 inv_1, 3 nor2_1, 1 nand3_1, 1 a221oi_1, 2 mux2_2, 4 xnor2_1) and
generated 14. The expected sums were 1874.95 to 2317.85 pW. The worst error,
given under Corners, was in cells v7 in both orders and about 1e-7 of the sum,
the order of single-precision rounding.

Results at typ_1p20V_25C
------------------------

The figures below come from ``udleaksheet --no-cache run`` on the seven cells
(62 states) at typ_1p20V_25C alone, before the other corners joined the
default configuration, held to two cores by taskset, which took 27 s. The run
at seven corners gave the same figures at this corner, and the table under
Corners gives its kit median and the worst error of each gate. They are printed
by that run and written to ``build/reports``.

.. list-table::
   :header-rows: 1
   :widths: 29 71

   * - figure
     - value
   * - kit errors
     - 61 of the 62 states between -20% and 0% (worst -18.5%, sg13g2_a221oi_1
       ``!A1&!A2&B1&!B2&!C1`` and ``A1&!A2&!B1&!B2&!C1``) and one at +10.2%
       (sg13g2_a221oi_1 ``!A1&A2&!B1&B2&!C1``)
   * - playback worst error
     - 0.001% (sg13g2_a221oi_1 ``!A1&!A2&!B1&!B2&C1``, VDD)
   * - capacitance worst error
     - 0.0155 fF (sg13g2_ebufn_2 pin TE_B, rise)
   * - Z of sg13g2_ebufn_2
     - 0.6313 V in ``!A&TE_B`` (129.2347 pW, -6.6% against the kit) and 1.0816 V
       in ``A&TE_B`` (178.8331 pW, -4.3%)
   * - Z with the driver off
     - capacitance 4.9886 fF, rise 5.1040 fF, fall 4.8733 fF
   * - ``!A&B`` to ``A&B`` of nor2_1
     - 36.95 pW (100.7120 and 63.7613 pW), over twice the 12 pW playback bound

Every written state agrees with its op value because the Gear transient settles
to the same DC solution, so the playback tests the writer, the when strings, the
units and the source split rather than a second model of leakage.

Corners
-------

The default configuration holds the kit's six shipped corners and one it does
not ship. Each corner is characterised, checked and published on its own, with
its own model section and supply, and every gate runs on that corner's staged
files against that corner's kit Liberty. A cell that fails at one corner is
left out at that corner alone.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 12 44

   * - corner
     - section
     - VDD (V)
     - degC
     - kit reference
   * - typ_1p20V_25C
     - mos_tt
     - 1.20
     - 25
     - ``sg13g2_stdcell_typ_1p20V_25C.lib``
   * - slow_1p08V_125C
     - mos_ss
     - 1.08
     - 125
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
   * - fast_1p32V_m40C
     - mos_ff
     - 1.32
     - -40
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``
   * - typ_1p50V_25C
     - mos_tt
     - 1.50
     - 25
     - ``sg13g2_stdcell_typ_1p50V_25C.lib``
   * - slow_1p35V_125C
     - mos_ss
     - 1.35
     - 125
     - ``sg13g2_stdcell_slow_1p35V_125C.lib``
   * - fast_1p65V_m40C
     - mos_ff
     - 1.65
     - -40
     - ``sg13g2_stdcell_fast_1p65V_m40C.lib``
   * - typ_1p20V_125C
     - mos_tt
     - 1.20
     - 125
     - none, given as ``no_kit_reference``

typ_1p20V_125C has no kit comparison and no kit-first sta run, and both
reports say so with the reason from the configuration. Its nominal and
operating temperature is 125 degC, because the header copies only units,
thresholds and the delay model from the kit's typical file. The first three
corners are the locked corners of ``signoff/udleaksheet.limits.toml``, and
``signoff/udleaksheet.toml`` defines the other four beside them. Every corner
has committed samples in ``lib/CORNER`` and a ``[[rebuilt]]`` entry.

The table below comes from ``udleaksheet run`` of the default configuration
with a warm cache, after a cold run of the same seven cells at seven corners
with four workers (1 min 33 s, 5 min 30 s of CPU). Every one of the 49 cells
and corners was published. The playback column gives the largest error of any
power or source current, and the sta column the larger of both orders.

.. list-table::
   :header-rows: 1
   :widths: 18 12 25 22 23

   * - corner
     - kit median
     - playback worst
     - capacitance worst
     - sta worst
   * - typ_1p20V_25C
     - 4.0%
     - 0.001 pA (a221oi_1)
     - 0.25% (ebufn_2 TE_B rise)
     - 0.0002 pW
   * - slow_1p08V_125C
     - 0.8%
     - 0.010 pA (mux2_2)
     - 0.37% (mux2_2 A0 fall)
     - 0.0010 pW
   * - fast_1p32V_m40C
     - 2.2%
     - 0.001 pA (a221oi_1)
     - 0.33% (ebufn_2 TE_B rise)
     - 0.0009 pW
   * - typ_1p50V_25C
     - 2.0%
     - 0.004 pW (ebufn_2)
     - 0.31% (ebufn_2 TE_B rise)
     - 0.0006 pW
   * - slow_1p35V_125C
     - 0.7%
     - 0.006 pA (a221oi_1)
     - 0.26% (ebufn_2 TE_B rise)
     - 0.0025 pW
   * - fast_1p65V_m40C
     - 0.7%
     - 0.010 pA (mux2_2)
     - 0.30% (ebufn_2 TE_B rise)
     - 0.0036 pW
   * - typ_1p20V_125C
     - not compared
     - 0.010 pA (a221oi_1)
     - 0.24% (ebufn_2 TE_B rise)
     - 0.0054 pW

Every kit histogram holds all 62 states. The widest spread is at
fast_1p65V_m40C, from -40% to +60%, with 56 states between -10% and 0%.

Temperature sweep
-----------------

The sweep is a report stage. It runs after publishing, on the published cells
only, and writes nothing in ``build/lib``. For each published cell and corner
it runs one ``leakage_sweep`` job, which is ``leakage.sp`` at the corner's model
section and supply without the device values and with the temperature loop
filled in: ``option temp`` is set for -55, -40, 0, 25, 55, 85, 105, 125 and
150 degC in turn, and every state is solved at each. The corner's own temperature is added when it is not one of
the nine. The whole sweep of a cell and corner is therefore one ngspice process
with one model load. It is a job of its own beside the leakage job at the
corner's temperature, so that a point that fails in the sweep never changes the
Liberty, a gate or the publishing of a cell.

A point is one state at one temperature. Its power is summed from the row's
source currents exactly as the characterisation sums them. A point is good only
when its row appears once, every value parses and is finite, no error line
stands in its own ``@begin`` block and its power is positive. When the job as a
whole fails the parse, the output is read again row by row, so the good rows
are kept. stderr carries no block markers, so its error lines and a non-zero
exit status are given to the rows that failed on their own, or to every row
when none did. A job that did not run leaves every point missing with the job's
error. A failed job is not cached, and it runs again at the next command.

A missing point is drawn as a break in its curve, printed on standard error as
a ``MISS`` line that names the cell, corner, state, temperature and error,
listed in the sweep report, and shown as missing in the datasheet. Any miss of
the sweep makes the command exit with 1, but withholds nothing.

Note that an op that follows a failed one in the same process starts from what
the failed op left behind. In the unit test that forces one op of
sg13g2_inv_1 at typ_1p20V_25C to fail, the later points moved by up to
3.6e-5 of their power, while the points before the failure were unchanged.

Extrapolation
~~~~~~~~~~~~~

The range of the device models is taken as -40 to 125 degC, and a point
outside it is model extrapolation. It is marked with ``*`` in the sweep report and in the
datasheet's column heading, drawn as an open circle on a shaded range in the
plot, and named on standard error in one line per cell and corner:

.. code-block:: text

   sweep sg13g2_nor2_1 typ_1p20V_25C: -55 and 150 degC lie outside the models' -40 to 125 degC, so those points are model extrapolation

-40 and 125 degC themselves are inside the range, and -40.001 and 125.001 degC
are outside.

Comparison with the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The point at the corner's own temperature is the same circuit at the same
temperature as the leakage job. It is compared with the published Liberty value
of every state, which must equal it at the Liberty's four decimals of pW, the
rule of the read-back check. A state beyond that bound is a listed miss, and a
state whose point is missing is listed as not compared. The report prints the
largest difference to the Liberty and the largest difference to the unrounded
power of the characterisation record. In the run below the sweep points equal
the record's power, so the difference to the Liberty is its rounding alone.

A second route for the temperature is tested at one point. A deck of
sg13g2_nand3_1 at mos_ss and 1.08 V that sets ``.temp 85`` in the netlist, with
no ``option temp``, is compared in every state with the sweep's rows at 85
degC. Both printed the same digits. The bound is 1e-4 of the power, while the
sweep at 25 degC is at least 35% lower in every state (12.30 against 18.91 pW
in ``!A&!B&!C``) and a deck at -188.15 degC, where 85 K read as degC would
land, at least 92% lower.

Report, plots and datasheet
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - path
     - contents
   * - ``build/reports/sweep_CORNER.txt``
     - per cell a table of state power in pW by temperature, the worst and least state, the plot, then the missing points and the comparison with the Liberty
   * - ``build/plots/CELL_CORNER.svg``
     - state power against temperature on a logarithmic axis, one curve per state
   * - ``build/plots/CELL_CORNER.gp``
     - the gnuplot script that drew it
   * - ``build/datasheet/CELL.rst``
     - per corner a section ``Temperature sweep at CORNER`` with the table, the worst and least state and the plot

The report is also printed on standard output. The worst and least state of
each sweep are ranked as described under Plots, and the report, the plot's key
and the datasheet name both with the temperature they were ranked at. When no
temperature has a point in every state, none is named. A plot that cannot be
drawn is a miss that names the plot file, and the datasheet then says that the
plot could not be drawn. After the reports, every file in ``build/plots`` that
belongs to no published cell and corner is removed. The datasheets are written
after the reports, so that they hold the sweep of the same command. A sweep
point at the corner's own temperature that differs from the Liberty is shown
as ``(differs)`` after its value in the datasheet table.

A report whose folder, kept file or text cannot be written is a miss that
names the path and the system's reason. It withholds nothing, and the
datasheets are still written from the command's own figures, so a cell whose
sweep gave no result has no sweep table and a line says so. A datasheet that
cannot be written is a miss, and its page from an earlier run is removed.

``udleaksheet sweep`` runs the sweep alone, under the build lock, on every cell
and corner that has a file in ``build/lib``, with the staged record from
``build/stage``. The staged Liberty must equal the published one byte for byte,
otherwise the command stops and names both files. It writes the same reports,
plots and datasheets as ``run``, and exits with 1 when nothing is published or
on any miss.

The figures below come from ``udleaksheet --jobs 2 --no-cache sweep`` on the
default configuration (seven cells at seven corners, with the build folder
moved), after a ``run`` that published all 49 cells and corners. The warm
figure is the same command without ``--no-cache``.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - sweep jobs
     - 49, summed job time 30.3 s, 16.8 s on two workers
   * - longest job
     - sg13g2_a221oi_1 at slow_1p35V_125C, 1.8 s (32 states at 9 temperatures)
   * - the same with a warm cache
     - 1.7 s
   * - points
     - 3906, none missing
   * - largest difference to the Liberty
     - 0.000040 to 0.000050 pW by corner (printed to six decimals), the Liberty's rounding
   * - largest difference to the record
     - 0 at every corner

Plots
~~~~~

The temperature sweep of each cell and corner is drawn by gnuplot into an SVG
of 800 by 500 pixels in ``build/plots``. The script is written beside the plot
with the extension ``.gp`` and holds its data inline, so ``gnuplot FILE.gp``
draws the same plot again on its own.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - element
     - shows
   * - title
     - cell, corner and VDD
   * - x axis
     - temperature in °C over the sweep, with a tic at each sweep temperature
   * - y axis
     - state power in pW on a logarithmic scale, over the whole decades that
       hold the data
   * - curve
     - one state, lines and points, grey for every state but the worst (red)
       and the least (blue)
   * - key
     - the worst and the least state only, with the temperature they were
       ranked at
   * - dashed line
     - the temperature the worst and least state were ranked at
   * - filled circle
     - a point within the model range
   * - open circle
     - a point outside the model range, which is model extrapolation
   * - shaded band
     - the temperatures outside the model range
   * - gap
     - a failed sweep point

The worst and least state are those of highest and lowest power at the corner's
own temperature. When a state has no point there, they are ranked at the
hottest temperature at which every state has a point, and the first state wins
a tie.

A failed point is left out of its curve, which is broken on both sides of it,
so a failure is never drawn as zero or bridged by a line. The script lists each
failed point and its error in a comment. A power of zero or less cannot be
shown on a logarithmic axis, and gnuplot would drop it without a message, so
such a point fails the plot. The plot also fails when the sweep has no states,
when a state has no point at all, or when no temperature has a point in every
state. Quotes and backslashes in a name are drawn as they are, and a name that
holds a control character is refused.

gnuplot is run without a shell and writes to ``FILE.svg.partial``, which is
renamed once gnuplot has exited with status 0, printed nothing and left a
complete SVG. Otherwise the plot fails with an error that names the script and
repeats gnuplot's message, and an earlier plot of the same name is kept.

Stack model
-----------

The stack model predicts every published state from the fitted devices and the
cell's netlist alone, and compares the prediction with ngspice's operating
points of the same state. It follows the stacked-device method of Estimating
Static Power (slide times 00:21 to 12:50), with the fitted law and the factor
for small Vds described under Device operating points and device fit. The
model is a report stage. It runs after publishing, on the published cells
only, and writes nothing in ``build/lib``.

Stages and levels
~~~~~~~~~~~~~~~~~

The devices of a cell are split into channel-connected stages, which are the
groups of devices joined through drain and source nets other than the rails
and the inputs. sg13g2_xnor2_1 has two stages (the inner NAND on ``net1`` and
the output stage), sg13g2_mux2_2 three (the select inverter on ``Sb``, the
multiplexer and the output buffer), and the other default cells one each. A
stage is evaluated once every gate it holds is known, so the level of an inner
gate net comes from the stage that drives it. A gate on a net that no stage
holds at a rail, a loop, or on devices that join both rails leaves the state
unpredicted with the reason.

In each stage, a net joined to VSS through fully-on nMOS devices takes 0 V and
a net joined to VDD through fully-on pMOS devices takes VDD, where fully on
means that the gate is at the rail that turns the device on. The remaining
nets are solved. These are the inner nodes of the off networks, the nodes
reached only through a weakly-on device that passes a degraded level (an nMOS
passing VDD, a pMOS passing 0 V), and a floating output. Nets joined by a
fully-on device between two solved nets are solved as one node while that
device can carry the node's current with less than 0.1 mV across it under the
fitted law, and they are split into two nodes otherwise. In state ``!A&B&!C``
of sg13g2_nand3_1, B joins ``net2`` and ``net3`` at 0.22 V as one node, while
in ``A&B&!C`` the same device passes a degraded high level and the two nodes
are solved apart, 28 mV from each other in ngspice.

The output of sg13g2_ebufn_2 with TE_B high is solved as an inner node. Its
level is set by the balance of the leakage currents of both off networks, as
in the leakage deck, which leaves the output unloaded. The
datasheet gives ngspice's voltage for it, and the model report compares the
solved voltage with it under the bound of every inner node.

Currents and the solver
~~~~~~~~~~~~~~~~~~~~~~~

Each solved node is balanced by the currents that meet there: the channel
current of every device from the fitted law, in whichever direction its
terminals put it, and the gate current of every edge from the gate to that
node. Junction leakage is not modelled.

The gate current comes from ``gate_sweep.sp``, a second deck per corner that
places every device geometry as the device sweep does and measures the current
of the gate source in two families of 13 points, from 0 to VDD in steps of
VDD/12. The on family sweeps Vgs with drain, source and bulk at 0 V, and the
off family sweeps the drain with the gate, source and bulk at 0 V (mirrored for
pMOS). An edge of an on device (gate at the rail that turns it on) carries half
the on current at the voltage across that edge, and an edge of an off device
carries the off current at its voltage. Between the points the current is
interpolated on a logarithmic scale, and linearly from 0 V to the first point.
The last points equal the device sweep's gate currents, which a unit test
checks. A law in proportion to the voltage, from those two currents alone, was
tried first. With 0.98 V across the edges of B in ``!A&B&!C`` of
sg13g2_nand3_1, it gives 82% of the gate current at VDD where ngspice gives
27%, and it placed ``net2`` at 0.70 V against ngspice's 0.22 V.

A stage with one solved node between two devices, each with its other node
held, starts from the lecture's closed form. With the lecture's form and no
gate current the closed form is the answer. With the fitted law, which adds the
drain factor and the gate currents, Newton's method on the node voltages
corrects it. Larger networks start Newton from the mean of each node's held
neighbours. Each Newton row is divided by the sum of the current magnitudes at
its node, and a step moves no node by more than 0.1 V. A node balances when its
net current is within 1e-9 of that sum. When Newton has not balanced every
node within 100 iterations, bisection takes over. Each node in turn is bisected
between the lowest and highest held voltage of the stage down to 1e-12 V with
the others fixed, and the sweeps repeat until no node moves by more than 1e-9
V, for at most 5000 sweeps. Because the current out of a node rises with its own
voltage, every bisection step brackets. A solve that exhausts both counts is
reported as not converged and gets no value. No limit is a time.

The stack current of a stage is the current through its off network, taken at
the off devices through which current leaves the nets that on devices join to a
held high net. In ``A&!B`` of sg13g2_nor2_1 that is XP0, and not the weakly-on
XP1, whose ids also carries the junction current of ``net1`` (at
slow_1p08V_125C, XP0 carries 277.9 pA and XP1 463.8 pA). ngspice's stack
current is the sum of the magnitudes of ids of the same devices, and its gate
current is the sum over every device of the magnitudes of igs, igd and igb.
The stack factor is the stack current over the Ioff of one off device of that
set, the one with the largest Ioff. In a cell of several stages, the stack
currents and those Ioffs are each summed over the stages. ngspice's stack
factor divides ngspice's stack current by the same Ioff. The state power is
VDD times the current that leaves the nets held at VDD through channels and
gate edges. Every source is at 0 V or VDD, so this is the characterisation's
sum of each source's voltage times its current.

A state is unpredicted when a device of the cell has no fit, a fit of another
supply or temperature, or no gate law.

The lecture's figures
~~~~~~~~~~~~~~~~~~~~~

Unit tests recompute the lecture's figures with its parameters (S = 0.1
V/decade, η = 0.1, kγ = 0.066, VDD = 1 V, Ioff 5.63 nA for nMOS and 9.3 nA for
pMOS) and its form of the law without the drain factor. They test the solver
and are not bounds on the kit's leakage. Each test prints its figure beside
the lecture's.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - lecture
     - solver
   * - 3-input NAND at 110, C with VDD − Vt on its drain (00:21)
     - 0.501 Ioff, 2.815 nA
     - 0.5012 Ioff, 2.8217 nA
   * - 2-input NOR at 11, Vx (10:59)
     - 1.166/1.266 = 0.92101 V
     - 0.92101 V, by the closed form
   * - 2-input NOR at 11, stack current (12:50)
     - 10^−0.92101 = 0.120 Ioff (0.1201 and 0.1199), 1.117 nA
     - 0.1199 Ioff, 1.1155 nA

The lecture puts VDD − Vt on the drain of C, and 10^−0.3 with η/S = 1 makes Vt
0.3 V, so the test holds that node at 0.7 V. The solver itself balances the two
weakly-on devices above C instead, and with the same parameters it places the
nodes at 0.8698 and 0.8586 V and gives 0.7221 Ioff.

Report and datasheet
~~~~~~~~~~~~~~~~~~~~

The report ``build/reports/model_CORNER.txt`` is also printed on standard
output. It holds the fitted devices of the corner, then per cell a row per
state with the predicted and simulated stack current, gate current and state
power, the two stack factors, the method of the solve and a mark for a miss,
then the inner nodes of each state with both voltages and their difference.
The misses of the corner follow as one list, each with its cell, corner, state
and error, then the worst stack-current and gate-current errors, the worst
being the largest error over its bound.

A state misses when its stack current or its gate current is off by more than
25% of ngspice's value or 1 pA, whichever is larger, or an inner node by more
than 20 mV. An unpredicted or unconverged state is also listed as a miss with
its reason. The list is a report and not a gate. Its items are not judged, so
a miss neither fails the command nor withholds a cell. A model stage that
cannot run fails the command and withholds nothing: a device sweep or gate
sweep that does not run, a row of either that is missing or garbled, and a
device whose fit fails each give a failing item that names the corner and the
cause.

Each corner section of the datasheet gives the stack factor from the model and
from ngspice in two columns of its state table, and a dash where the model
report could not give one. ``udleaksheet model`` runs the stage alone, under
the build lock, on every cell and corner published in ``build/lib``, and
writes the same reports and datasheets as ``run``. Because the datasheets are
written whole, each report stage keeps what it gave them in
``build/STAGE/CORNER/datasheet.json``, and a command that runs one report
stage takes the other's from there, for the published cells alone. So
``udleaksheet model`` keeps the sweep tables and ``udleaksheet sweep`` keeps
the stack factors. Each kept file starts with a line ``sha256 HEX`` of the
rest, as a cache entry does. A kept file that cannot be read, or whose line
does not match its text, is a miss that names it, and its figures are not
printed.

Results
~~~~~~~

The figures below come from ``udleaksheet --jobs 2 run`` on the default
configuration (seven cells at seven corners, with the build folder moved and
the cache of an earlier run copied in), which published all 49 cells and
corners. Every state was predicted and compared, and no solve needed the
bisection. Of the 434 states, 91 had no solved node, and in 147 a stage
started from the closed form. ``udleaksheet --jobs 2 --no-cache model`` then ran the 14 sweep
jobs and solved every state in 4.2 s and gave the same reports.

.. list-table::
   :header-rows: 1
   :widths: 17 9 9 32 33

   * - corner
     - predicted
     - missed
     - worst stack current
     - worst gate current
   * - typ_1p20V_25C
     - 62
     - 4
     - −14.9% of 30.00 pA (xnor2_1 ``!A&!B``)
     - −4.8% of 60.47 pA (ebufn_2 ``A&TE_B``)
   * - slow_1p08V_125C
     - 62
     - 2
     - −18.3% of 16.36 pA (nand3_1 ``!A&!B&!C``)
     - −1.0% of 22.52 pA (a221oi_1 ``A1&A2&!B1&!B2&C1``)
   * - fast_1p32V_m40C
     - 62
     - 5
     - −16.9% of 4.47 pA (nor2_1 ``A&B``)
     - −1.1% of 175.60 pA (ebufn_2 ``A&TE_B``)
   * - typ_1p50V_25C
     - 62
     - 16
     - −20.9% of 3.26 pA (nand3_1 ``A&!B&!C``)
     - −3.0% of 88.39 pA (nand3_1 ``!A&B&!C``)
   * - slow_1p35V_125C
     - 62
     - 2
     - −25.4% of 20.10 pA (nand3_1 ``!A&B&!C``), a miss
     - −1.6% of 39.64 pA (nand3_1 ``!A&B&!C``)
   * - fast_1p65V_m40C
     - 62
     - 27
     - −20.5% of 4.77 pA (nor2_1 ``A&B``)
     - −0.4% of 689.67 pA (ebufn_2 ``A&TE_B``)
   * - typ_1p20V_125C
     - 62
     - 1
     - −18.8% of 248.62 pA (nand3_1 ``A&!B&!C``)
     - −1.1% of 81.22 pA (nand3_1 ``!A&B&!C``)

No gate current misses. One stack current misses, at slow_1p35V_125C, and
every other miss is an inner node. Of the 343 states with a solved node, the
model's stack current is low in 295, within 0.05% in 44 and high in 4, because
the fitted law gives too little current when Vds is well below VDD. At ngspice's own node voltage in
``A1&A2&!B1&!B2&C1`` of sg13g2_a221oi_1 at typ_1p20V_25C, the law gives XP0
12.2 pA at Vsd = 89 mV where ngspice gives 14.7 pA, and the node settles where
the currents balance under the law, 26 mV from ngspice's. In the same way the
law gives XN3 of sg13g2_ebufn_2 13.7 pA at Vds = 0.63 V where ngspice gives
19.7 pA, and the floating output in ``!A&TE_B`` settles at 0.736 V against
0.631 V at typ_1p20V_25C. Most misses at
fast_1p65V_m40C and typ_1p50V_25C are nodes 20 to 25 mV above ngspice's where
a weakly-on pMOS passes 0 V (``net1`` of sg13g2_nor2_1 in ``A&!B``, 0.272 V
against 0.248 V at fast_1p65V_m40C). There the pMOS sits near Vsg = 0.27 V,
beyond the 0.25 V of the device sweep.

The state power is printed but not judged. It lacks junction leakage, which is
small at 25 and −40 degC (at most −6.3% of the power, nand3_1 ``A&B&!C`` at
typ_1p20V_25C) but large at 125 degC: in ``A1&A2&B1&B2&!C1`` of
sg13g2_a221oi_1 at slow_1p08V_125C the model gives 207.0 pW against ngspice's
663.3 pW, while its stack current is within 5.3%.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - path
     - contents
   * - ``build/stage/CORNER/CELL.lib``
     - the staged Liberty
   * - ``build/stage/CORNER/CELL.json``
     - the characterisation record
   * - ``build/stage/CORNER/CELL.csv``
     - the staged datasheet rows
   * - ``build/stage/CORNER/CELL.cache``
     - the cache entries its characterisation was read from
   * - ``build/udleaksheet.lock``
     - the lock of the running command and its process id
   * - ``build/lib/CORNER/CELL.lib``
     - the published Liberty
   * - ``build/datasheet/CELL.rst``
     - the datasheet of a published cell, per corner the state table, the
       floating output and the sweep
   * - ``build/datasheet/leakage.csv``
     - every published state and source
   * - ``build/reports/``
     - check items, kit histograms, sta and sweep reports, benchmark
   * - ``build/sta/CORNER/``
     - the sta check's mapping library, netlists, case file and tool logs
   * - ``build/plots/CELL_CORNER.svg``, ``.gp``
     - the sweep plot of a published cell and corner, and its gnuplot script
   * - ``build/reports/model_CORNER.txt``
     - the fitted devices, every state's predicted and simulated stack and gate current, inner nodes, power and stack factor, and the misses
   * - ``build/STAGE/CORNER/datasheet.json``
     - what a report stage gives the datasheet, so that ``sweep`` or ``model`` alone keeps the other's tables
   * - ``build/reports/stack_shift.txt``
     - the shift of every off series device with its l doubled, from ``udleaksheet shift``
   * - ``lib/CORNER/CELL.lib``
     - committed samples, equal to the published files

Tests
-----

``make test`` runs the Catch2 unit tests through ctest, the default run,
``signoff run`` and the pending list. Every unit test has a timeout of about
four times its usual run time, so a test that hangs fails at once: 40 s for a
test tagged ``[flow]``, which runs the whole tool, and 10 s for every other.

Sign-off
--------

``signoff run signoff/udleaksheet.toml`` judges the published library with
OpenSTA, Yosys and its own ngspice runs. The configuration includes
``signoff/udleaksheet.limits.toml``, an unchanged copy of the locked file, and
holds three planted faults, each a patch under ``tests/faults`` that the sign-off
applies to a copy of the project before it runs ``make fault-check`` there.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - fault
     - patch
     - must fail
   * - ``nor2_when_swap``
     - the writer swaps the when strings of sg13g2_nor2_1's ``!A&B`` and
       ``A&B``
     - read-back and playback on those two states
   * - ``leakage_unit_1000``
     - the writer writes ``leakage_power_unit`` as 1nW while the values stay
       in pW
     - the sta check at typ_1p20V_25C (``typ_1p20V_25C withheld by sta``)
   * - ``stack_length_doubled``
     - the netlist reader doubles l of XN2 in sg13g2_ebufn_2, the device
       chosen below
     - playback of ``A&!TE_B`` at typ_1p20V_125C (and ``!A&!TE_B``, see below)

Only a last line of ``SIGNOFF PASS`` is signed off. Everything not built yet
stands in ``signoff/pending``.

Stack length fault
~~~~~~~~~~~~~~~~~~

The planted stack fault doubles l of one series transistor of an off stack.
Its cell, state, device and corner are chosen by measurement, because many
such shifts stay under the playback bound. In the report below
(``doc/stack_shift.txt``), doubling XP0 in nor2_1's state ``A&B`` at
typ_1p20V_25C moves the state by 6.41 pW and doubling XP1 by 7.58 pW, both
under the 12 pW bound.

``udleaksheet shift`` runs the leakage deck of every cell and corner of the
configuration as it is, and once more for every series device with that
device's l doubled in the copied subcircuit text. The decks go through the job
pool and the cache, so the unmodified decks are read from the cache of an
earlier run. The rules are these:

* A stack node is an inner net that joins the channels of one device type
  only, and a series device is one whose drain or source is a stack node. A
  stage output inside a cell (Sb of mux2_2, net1 and net3 of ebufn_2) joins
  both types, so the inverters that drive it are not series devices.
* A series device is measured in a state when it is off and its pull network
  has no path of on devices from its rail to a stage output. The pull network
  is every device of the same type that is joined to it through channel nets
  other than the rail. An input takes its level from the state, and an inner
  gate net from the unmodified leakage op, which must lie below 10% or above
  90% of VDD. Otherwise the command fails and names the net.
* The shift is ``|P_doubled - P|`` of the state power, the bound is the
  playback bound of P (see Checks), and the margin is the shift
  over twice the bound.

The shift is judged by its size and not its sign. A longer device often leaks
more, through the reverse short-channel effect (nand3_1 ``!A&B&C`` at typ
rises from 89.21 pW to 161.78 pW), while others leak less. The chosen row is
the largest shift with a margin of at least 1.

The report goes to ``build/reports/stack_shift.txt``. Its first line gives the
command, the ngspice version, the kit digest, the number of decks and the wall
time. It lists the largest shift of each cell and corner, then every measured
state and device in order of falling shift, with VDD, P, P_doubled, the
shift, the bound and the margin. inv_1 has no series device. The command exits
with 0 when a row is chosen, 1 when a deck fails (no report is written) or no
shift reaches twice the bound, and 2 when the configuration or the kit cannot
be read.

``doc/stack_shift.txt`` is the report of ``udleaksheet --jobs 2 shift`` on the
default configuration, with an empty cache: 280 decks in 37.8 s on two
workers, 1015 measured rows, 376 of them with a margin of at least 1 and 546
under the bound itself (margin below 0.5). The
chosen row is the following. The next largest shift, XN3 of mux2_2 in
``A0&!A1&S`` at the same corner, is 5456.04 pW.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - cell, corner, state, device
     - P (pW)
     - P_doubled (pW)
     - shift (pW)
     - bound (pW)
     - margin
   * - sg13g2_ebufn_2, typ_1p20V_125C, ``A&!TE_B``, XN2
     - 7129.93
     - 18038.00
     - 10908.07
     - 213.90
     - 25.50

The patch ``tests/faults/stack_length_doubled.patch`` makes the netlist reader
double l of XN2 in ebufn_2, in its device record and in the subcircuit text.
The playback decks include the kit netlist itself, so they play back the
kit's length. In the patched ``make fault-check`` run, ebufn_2 is withheld at
all seven corners and every other cell is published. Playback fails on
``A&!TE_B`` at every corner but fast_1p65V_m40C, at fast_1p32V_m40C only on the
VDD and VSS currents. It also fails on ``!A&!TE_B`` at every corner, a state
in which XN2 is on, so the report does not measure it, and the capacitance
playback of Z with its driver off fails by 16% to 20%. The run prints
``sg13g2_ebufn_2 typ_1p20V_125C not published: playback fails on !A&!TE_B A&!TE_B``.
The unit test "the committed stack shift report holds the fault's margin"
recomputes the chosen margin from the committed report with the playback
bound, and checks that no larger shift reaches twice its bound and that the
patch names the chosen cell and device.

Benchmark
---------

``make bench`` (``bench/run [TOOL [CONFIG]]``) holds the tool and its ngspice
processes to cores 0 and 1 with taskset, as on CI, and measures two things
with the configuration's worker count. Its logs go to ``build/bench``.

The leakage stage is measured by ``udleaksheet --no-cache leakage`` against the
same command with ``--split-states``. Both sides run the same alter, op and
print lines for each state, so they differ only in the number of ngspice
processes and with it the model loads. The two sides run three times in turn,
and the median wall time of each is taken. The leakage jobs are not timed
inside a normal run, because there they share the workers with the
capacitance jobs and their summed times are not a wall time.

The default job is timed as a whole, once with an empty cache and once with
the cache that the first run filled. The number of ngspice processes is the
count of jobs that ran, and the memory is the cold run's peak resident size.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - target
   * - leakage stage, one process per state over one per cell and corner
     - at least 3
   * - default job, cold cache
     - under 180 s
   * - default job, cold over warm
     - at least 20
   * - peak resident memory of the tool
     - under 1 GB

The report goes to ``build/reports/benchmark.rst`` with the 1-minute load
average of the machine beside each figure, and the script exits with 1 when a
target is missed or a run fails. The figures of the last run are in
``doc/benchmark.rst``.
