Design review
=============

Each row is a case in which the design, as first planned, would write a wrong
model, pass one that is wrong, or lose or misplace a file. Rows D1 to D16 come
from the reviews of the architecture, R1 and R2 from a second reading of the
plan, R3 to R6 from building the first cells, R7 to R15 from probing the
landed tool (at commit 9acc09b), R16 to R22 from building the other four
cells, the three-state method and the sta check, and R23 to R27 from building
the corners, the sweep, its plots and the benchmark, R28 to R30 from
building the stack model, and R31 to R35 from a probe of the landed leakage
view (at commit 1acb782). Each test of R7 to R15 fails on 9acc09b, and each of
R31 to R35 on 1acb782. The last column names the test (by its Catch2 name) or the run that shows the fix
holds. A row whose part is not built yet names its pending row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Swapping the when strings of sg13g2_nor2_1's A&!B and A&B moves each
       state by 6.5 pW at typ, under the 12 pW playback bound and under every
       other gate.
     - high
     - An exact read-back of every staged Liberty. The planted fault swaps
       !A&B and A&B instead, which lie 36.95 pW apart, more than twice the
       bound in the committed sample.
     - "read-back fails both states of a swapped when pair"; "the planted when
       swap keeps twice the playback bound"; ``[[fault]] nor2_when_swap`` in
       ``signoff run``
   * - D2
     - A model bound on total power passes a stack current that is zero or
       twice too large, because gate current dominates nor2_1's A&B.
     - high
     - The stack model is judged on stack current, gate current and inner
       nodes separately, with a sweep from 5 mV and the drain factor in the
       fitted law. The gate current is taken from a measured law per device
       (``gate_sweep.sp``), because scaling the on and off values with the
       voltage put nand3_1 ``!A&B&!C`` net2 at 0.70 V against 0.22 V.
     - "a current misses just past 25% or 1 pA, whichever is larger, on
       either side"; "an inner node misses just past 20 mV on either side";
       "nor2_1 A&B operating points split the supply into stack and gate
       current"; "fit recovers a device made from known parameters"; the
       default run, 434 states predicted at seven corners, one stack-current
       miss (nand3_1 ``!A&B&!C`` at slow_1p35V_125C, -25.4%) and none of gate
       current
   * - D3
     - A cell with one state dropped is charged its full cell_leakage_power by
       OpenSTA, and a failing cell stayed in build/lib.
     - medium
     - Characterise into build/stage, check there, publish whole cells only,
       and remove the published file of a cell that fails. The sta check
       generates its netlist from the staged cells of the corner, so it
       always links, and a cell left out of it fails the corner.
     - "a staged cell with one failing state is not published while the
       others are"; "the generated netlist puts the two copies in
       complementary states"; "a staged cell that is in neither netlist fails
       the corner"
   * - D4
     - The cache key left out the stdcell netlist that playback.sp includes,
       and the ngspice version was read from the local binary.
     - high
     - The kit digest covers the netlist, and the version is read through the
       launcher.
     - "an edited copy of the kit netlist misses the cache"; "kit digest";
       "ngspice version"
   * - D5
     - A failed sweep point at -55 degC removed the -40 degC Liberty.
     - medium
     - The sweep is a job of its own (``leakage_sweep``) in a report stage
       that runs after publishing. A failed point is missing, printed and
       listed, and the good rows of a failed job are kept.
     - "leakage sweep runs one state list per temperature"; "a garbled sweep
       point in a run is missing and listed, and build/lib is untouched"; "an
       op that fails at one sweep point leaves the other points"
   * - D6
     - A relative settle test per source divides zero by zero for every source
       at 0 V.
     - medium
     - Settle on total power, 0.5% or 0.1 pA at VDD.
     - "settled judges total power with sources at 0 V"
   * - D7
     - Trapezoidal integration rings at 0.59 uA, hidden by any resampled
       average.
     - medium
     - Gear integration and ``meas tran avg`` on ngspice's own points.
     - "playback of A&B matches its op value" (63.7614 against 63.7613 pW)
   * - D8
     - Every kit Liberty has process 1, so a deck written from the Liberty
       cannot tell mos_ss from mos_tt.
     - medium
     - operating_conditions is named after the corner and mapped through the
       configuration, an unknown name fails.
     - "corner_of maps the operating conditions to the model section";
       "corner_of fails on an unknown or inconsistent corner"; "every
       committed sample carries its own corner's section, supply and
       temperature"; the default run at seven corners, where the playback
       of the slow and fast corners agrees within 0.001%
   * - D9
     - For typ_1p20V_125C, copying nominal conditions from the typical file
       writes nom_temperature 25.
     - medium
     - Only units, thresholds and delay model are copied.
     - "a corner the kit does not ship takes its own conditions"; "header
       copies only units, thresholds and delay model"; "every committed
       sample carries its own corner's section, supply and temperature"
       (``lib/typ_1p20V_125C``, nom_temperature 125)
   * - D10
     - Doubling l of one device of nor2_1's pMOS stack in A&B moves the state
       by 6.41 pW (XP0) or 7.58 pW (XP1) at typ, under the 12 pW playback
       bound.
     - medium
     - ``udleaksheet shift`` measures every off series device of every state
       of the seven cells at the seven corners with its l doubled, and the
       fault takes the largest shift of at least twice the bound: XN2 of
       sg13g2_ebufn_2 in A&!TE_B at typ_1p20V_125C, 7129.93 pW to 18038.00 pW
       against a bound of 213.90 pW (margin 25.50).
     - "the committed stack shift report holds the fault's margin"; "shift
       command on nor2_1 and nand3_1 at typ"; "only off devices of an off pull
       network are measured"; the run ``udleaksheet --jobs 2 shift`` (280
       decks, 37.8 s on two workers); ``[[fault]] stack_length_doubled`` in
       ``signoff run``
   * - D11
     - The split between supply and gate current had no second simulation.
     - medium
     - Playback compares every source's current with the datasheet.
     - "playback judge limits"; the default run (all 14 states, every source)
   * - D12
     - The one-cell samples without timing groups cannot be mapped by Yosys
       and ABC, so the sta check would publish nothing.
     - high
     - A mapping library per corner in one file, and ABC with
       ``+strash;map``.
     - "the committed samples map with Yosys and ABC"; "the sta stage maps
       the test design onto the committed samples and passes in both
       orders"; the default run (15 instances of six cells)
   * - D13
     - ngspice 45 picks two threads at circuit setup whatever
       OMP_NUM_THREADS says, so two workers on CI's two cores run four
       threads.
     - medium
     - Every template sets ``set num_threads=1`` as the first line of its
       control block, and ``bench/run`` holds the tool to two cores with
       taskset.
     - "every characterisation deck holds ngspice to one thread"; "both
       playback decks hold ngspice to one thread"; ``make bench``. The
       capacitance deck of sg13g2_a221oi_1 at typ_1p20V_25C, run alone on
       this machine, took 54.2 s real and 92.1 s user without the setting
       and 61.5 s real and 61.1 s user with it.
   * - D14
     - Seven cells at seven corners with the sweep cost at least 362 s of CPU,
       so the 3-minute cold budget on two workers cannot be met by splitting
       alone.
     - medium
     - Small capacitance steps only around each edge, the capacitance
       playback split per pin, stage judges side by side on the workers, and
       the budget measured on two cores. ``bench/run`` times the leakage
       stage apart (``udleaksheet leakage`` with and without
       ``--split-states``).
     - "edge times are dense through each edge and grow between edges";
       "small steps near the edges keep the charge within 0.5% of a 2 ps
       step"; ``make bench`` on cores 0 and 1: the default job of seven
       cells at seven corners with the sweep took 135.6 s cold and 4.54 s
       warm before the stack model, and 190.3 s cold in 476 ngspice
       processes and 7.19 s warm (26.5 times faster) with it, over the
       3-minute budget (``spec:budget:default_run``). The leakage stage is
       7.01 times faster in one process per cell and corner than in one
       per state.
   * - D15
     - A stage list that publishes only when every stage passed would let a
       report (the sweep or the model) withhold a passing cell.
     - medium
     - Each stage is a gate or a report. Gates run on build/stage and decide
       publishing. Reports run after publishing on the published cells, and
       the flow gives them no path to build/lib.
     - "a failing report runs after publishing, withholds nothing, leaves
       build/lib alone and fails the command"; "a failing gate withholds the cell it fails"
   * - D16
     - A disabled sg13g2_ebufn_2 driving an input makes OpenSTA charge the
       whole cell_leakage_power, and the project's evaluator has no state for
       it.
     - medium
     - Three-state outputs drive primary outputs only, and the evaluator
       fails on an input that is Z or unknown.
     - "a Z on an instance input fails and a driven enable passes"; "an
       unknown instance input fails naming the instance and pin"; "the
       generated netlist puts the two copies in complementary states"
   * - R1
     - ``run`` published a corner once read-back and playback passed, so a
       corner 55% off the kit stayed in build/lib.
     - high
     - ``run`` applies the kit comparison to build/stage and publishes a
       corner only when its median passes. The sta check, when built, takes
       the same place.
     - "a corner that misses the kit median is not published"; sta part not
       built yet (``spec:stage:sta``)
   * - R2
     - Pin capacitances were written but no check covered them, so half the
       swing or swapped edges would ship.
     - high
     - A capacitance playback written from the Liberty measures each pin's
       rise and fall again by a second method within 3%.
     - "capacitance judge fails a factor of 2"; "capacitance judge compares
       rise and fall each with its own edge"; the default run
   * - R3
     - An AC admittance integrated over a DC sweep, first used as the second
       capacitance method, gives one value for both edges. In the default run
       it gave 2.742 fF for sg13g2_nand3_1 pin A against a rise of 2.629 fF, because the floating
       net between XN0 and XN1 is charged from Y on the rising edge and stays
       up after the fall.
     - medium
     - The second method drives the pin through 10 kOhm from a step with the
       same edge history and integrates the resistor current from node
       voltages.
     - "capacitance playback of nand3_1 tells rise from fall on pin A"
   * - R4
     - capacitance.sp ran with a 10 ps maximum step, which wrote sg13g2_inv_1's
       rise 1.4% high in the default run (3.801 against 3.749 fF).
     - low
     - A 2 ps maximum step, since replaced by breakpoints every 5 ps through
       each edge (R20). Its rise is now 3.7470 fF.
     - "capacitance playback of inv_1 agrees with the ramp values"; the
       default run, worst capacitance error 0.25%
   * - R5
     - With stdout and stderr in one file, ngspice notes land inside result
       rows, which then fail to parse.
     - medium
     - The streams are kept apart, rows are read from stdout only and both are
       scanned for errors.
     - "parser puts a stderr error in the state whose row it emptied"
   * - R6
     - ngspice's progress uses carriage returns, which can hide an Error in
       the middle of a line.
     - medium
     - Lines are split on both line feed and carriage return.
     - "parser splits lines on carriage returns"
   * - R7
     - A cache entry whose value was edited by 3% (sg13g2_inv_1's i_VDD in
       state !A) was published with exit 0, because entries carried no
       content check and the change is under the playback bound.
     - high
     - Each entry starts with the SHA-256 of its content and is checked on
       read. A mismatch deletes the entry, runs the job again and is counted
       in the run's summary.
     - "a cache entry edited by 3% is rejected, run again and rewritten"; "a
       cache entry edited without its digest is run again and counted in the
       summary"
   * - R8
     - A check that failed on figures read from the cache did not say which
       entries they came from, so the user could not know what to clear.
     - low
     - The summary line of a failing cell names every cache entry behind its
       figures, from characterisation and from the gates.
     - "a check that fails on cached figures names the cache entries behind
       them"
   * - R9
     - Two runs in one build folder at once failed with misleading row errors
       and, after a good run, removed every published Liberty file.
     - high
     - A flock on ``build/udleaksheet.lock``, which holds the owner's process
       id. A second run stops before it writes anything and names the lock
       and that process.
     - "a run in a locked build folder stops at once, names the holder and
       touches nothing"; "a second run started during a first one exits at
       once and the first publishes"
   * - R10
     - A corner named ``../../../escape`` wrote Liberty files outside the
       build folder.
     - high
     - Cell and corner names may hold only letters, digits and underscores,
       and any other name is refused at its file and line.
     - "a cell name with any other character is rejected at its line"; "a
       corner name with any other character is rejected at its line"
   * - R11
     - A corner whose name matched no kit Liberty (``foo``) was published
       with the kit comparison skipped.
     - high
     - A corner without a kit Liberty must give ``no_kit_reference`` with a
       reason, which its kit report prints. Otherwise the run stops before
       writing and names the missing file. The key on a corner the kit ships
       is refused too.
     - "a corner the kit ships no Liberty of stops the run unless it gives a
       reason"; "the kit report of a corner without a reference prints its
       reason"
   * - R12
     - ``udleaksheet run --config FILE`` exited with 109, because options
       were accepted only before the command.
     - low
     - Options are accepted before and after the command.
     - "options are accepted after the command"; "every option is accepted
       after the command"
   * - R13
     - Files of cells no longer configured stayed in build/lib and
       build/datasheet, and ``.partial`` files of a killed run were never
       removed.
     - medium
     - After publishing, every file in build/lib, build/stage and
       build/datasheet that belongs to no configured cell and corner is
       removed with a printed line. Leftover ``.partial`` files are removed
       at the start of a run.
     - "a run removes files of cells no longer configured and leftovers of a
       killed run"
   * - R14
     - The kit rows of ``build/reports/checks.txt`` printed a bound of 0.4
       and a pass on every state, although the gate is the corner's median,
       and the table's columns slipped for ``cell_leakage_power``.
     - low
     - State rows print the error alone, and one row per corner gives the
       median, its bound and the verdict. Column widths follow the longest
       entry.
     - "kit state rows print their error alone and the corner row its
       median"; "checks table keeps its columns aligned for a long figure
       name"
   * - R15
     - Nine mutants of src survived a draw of 24 (seed 1219).
     - medium
     - Eight are killed by new tests, and one reading of the escaped-quote
       mutant in the Liberty reader cannot be told apart by any input, so it
       is listed as ``spec:mutant:src/liberty/tree.cpp@150``.
     - "parser fails a row that gives a tag or a value twice"; "datasheet
       table marks only the worst and the least row"; "sum of products finds
       the four-term cover of a cyclic function"; "an escaped quote stays
       inside a quoted string"; "a header in watts prints powers in watts";
       "worst errors name the item nearest its bound, in either order"; "kit
       comparison histogram bins signed errors by tens of percent"; "a slash
       or star that opens no comment is part of a word"; "a wait for ngspice
       that a signal interrupts goes on"
   * - R16
     - The first run of the seven cells wrote sg13g2_ebufn_2's function as
       ``A&!TE_B``, because the sum of products took no don't-cares, so the
       enable stood in both function and three_state.
     - medium
     - The function is minimised over the driven states with the Z states as
       don't-cares, and gives ``A``.
     - "don't-cares give the driven function of a three-state buffer";
       "ebufn_2 rows printed by ngspice float while TE_B is high";
       "simulated functions agree with the kit's Verilog"
   * - R17
     - When every other method fails, ngspice 45 takes the op from a 10 us
       transient and exits with status 0. Forced in ebufn_2's
       ``!A&TE_B``, it left Z at 0.7325 V against 0.6313 V and the supply
       current at 61.9 nA against 90.1 pA.
     - high
     - The leakage and logic decks switch the transient op off, and a job
       whose output says it started one fails.
     - "a floating state that only the transient op could solve fails";
       "parser fails an op that ngspice took from its transient op"
   * - R18
     - ngspice raises an itl1 or itl2 under 100 to 100 without a word, so a
       configured limit of 1 changed nothing.
     - low
     - The configuration refuses itl1 and itl2 under 100 at their line.
     - "iteration limits under 100 leave the op unchanged"; "op iteration
       limits under the 100 that ngspice enforces are rejected at their
       line"
   * - R19
     - A three-state output whose driver-off capacitance rows were all
       missing was characterised without a capacitance.
     - medium
     - Characterisation fails an output that floats and has no rows.
     - "a floating output gives the three-state condition"
   * - R20
     - sg13g2_a221oi_1's capacitance deck, one job with a 2 ps step over
       every window, took 62.8 s and its playback 61.5 s, two thirds of the
       2 min 6 s seven-cell run.
     - medium
     - One job per pin for both decks, with breakpoints every 5 ps (2 ps in
       the playback) through each edge and gaps growing by 1.5 up to 100 ps.
       The cold seven-cell run takes 27 s on two cores, and every figure
       moved by at most 0.084%.
     - "small steps near the edges keep the charge within 0.5% of a 2 ps
       step"; "capacitance jobs add one job for each output that floats"
   * - R21
     - ABC refuses a library of fewer than three cell classes and leaves
       three-state cells out, so a corner of inv_1 alone, or of inv_1 and
       nor2_1, cannot be mapped.
     - low
     - None in the tool. Such a corner fails the sta check and publishes
       nothing. The test configurations that publish use three cells.
     - "a corner whose cells ABC cannot map publishes nothing"
   * - R22
     - A failing sta corner printed each of its 32 rows once per cell, 224
       lines for seven cells, and every cell's summary listed all 32.
     - low
     - Each FAIL line is printed once, the cell's summary counts the
       corner's rows, and one line per corner and check names the worst.
     - "a corner withheld by several rows is named once with its worst row,
       in either order"
   * - R23
     - A relative ``PDK_ROOT`` made every ngspice job fail, because ngspice
       runs in its worker folder and the kit's ``.spiceinit`` builds its
       paths from the variable.
     - low
     - ngspice is given ``PDK_ROOT`` as an absolute path.
     - "ngspice is given PDK_ROOT as an absolute path, because it runs in a
       worker folder"
   * - R24
     - The playback decks included the kit netlist by its absolute path, so a
       cache moved with the kit to another folder missed on every playback.
     - low
     - The decks include ``$PDK_ROOT/ihp-sg13g2/...``, which ngspice 45
       expands, so no deck text holds an absolute path.
     - "a cache filled through one PDK_ROOT and moved is read through another
       without ngspice"; "playback decks name the kit netlist from PDK_ROOT,
       so a moved kit keeps their keys"
   * - R25
     - A report miss (a missing sweep point, a plot that could not be drawn)
       left the command's exit status at 0, although every verb must exit
       non-zero when a run or comparison fails.
     - medium
     - A report miss makes the command exit with 1 and still withholds
       nothing.
     - "a failing report runs after publishing, withholds nothing, leaves
       build/lib alone and fails the command"
   * - R26
     - The datasheet's tables counted bytes, so the degree sign in the sweep
       table's headings shifted its columns and broke the reStructuredText.
     - low
     - Widths are counted in characters.
     - "every datasheet table is as wide as its widest cell in characters,
       degree signs included"
   * - R27
     - gnuplot drops a point of zero power from a logarithmic axis without a
       message and breaks the curve, so it would look like a failed point,
       and a warning with exit status 0 would pass a plot with data left out.
     - low
     - A power of zero or less is refused, and any gnuplot output fails the
       plot.
     - "plot script refuses a state without points and powers a log axis
       cannot draw"; "draw plot fails on gnuplot's error, warning or missing
       output"
   * - R28
     - With Ioff left free in the least-squares fit, the nMOS of inv_1 at
       typ_1p20V_25C came out 25% above its own sweep point, because the PSP
       drain dependence flattens at high Vds (1.0 decade per volt below
       0.1 V, 0.31 between 0.8 and 1.2 V).
     - medium
     - Ioff is the measured ids at Vgs 0, Vds VDD and Vsb 0, and S, eta and
       k_gamma are fitted by least squares through that point. The rms
       residual of that nMOS rises from 0.056 to 0.064 decades.
     - "fitted Ioff of inv_1's devices matches a separate op at Vgs 0 and Vds
       VDD within 5%"
   * - R29
     - The low device of an off stack also carries junction current, so
       taking the stack current at the device that enters the low net counted
       it twice (nor2_1 A&!B at slow_1p08V_125C: XP0 277.9 pA, XP1 463.8 pA).
     - medium
     - The stack current is taken at the off devices through which current
       leaves the high side, and a cell whose on devices join both rails is
       left unpredicted.
     - "the stack current is taken at the off devices, and on devices across
       the rails leave it unpredicted"
   * - R30
     - The model has no junction leakage, so its state power is far low at
       125 degC (a221oi_1 ``A1&A2&B1&B2&!C1`` at slow_1p08V_125C: 207.0 pW
       against 663.3 pW, with its stack current within 5.3%).
     - low
     - None yet. The state power of the model is printed and not judged,
       because the design judges stack current, gate current and inner nodes.
     - the default run's model reports
   * - R31
     - The kit's Liberty has no leakage_power group for the Z states of some
       three-state cells (sg13g2_einvn_2 has ``!A&!TE_B&Z`` and
       ``A&!TE_B&!Z`` alone), so the kit gate failed those states with "0 kit
       leakage_power groups hold, expected one" and withheld einvn_2 at all
       six shipped corners, although its read-back, playback and capacitance
       playback passed.
     - medium
     - A state that no kit group holds for is listed in the kit report as not
       compared, with the reason, and is left out of the median. A state that
       two kit groups hold for still fails, and so does a cell of which the
       kit holds no state. At the six shipped corners the driven states of
       einvn_2 lie within 4.6% of the kit.
     - "kit comparison lists the three-stated states of a cell without their
       kit groups as not compared"; "kit comparison leaves out a state that
       no kit when holds for"; "kit comparison fails a three-state cell state
       that two kit whens hold for"; "kit comparison fails a cell of which the
       kit holds no state"; "a three-state cell is published with the states
       the kit has no group for not compared"
   * - R32
     - With Yosys or OpenSTA missing from ``PATH``, the sta gate failed every
       corner as if it had judged it, so ``udleaksheet run`` exited with 1 and
       removed every published Liberty file, datasheet and plot. A crash or an
       unreadable log did the same.
     - high
     - The programs that the gates run are found before anything is staged,
       and a missing one exits with 2 and names it. A gate that starts but
       cannot judge (a program that cannot start or is killed, a log without
       its last line, a report that cannot be parsed) stops the run before
       publishing with exit 2. Only a verdict withholds a cell.
     - "a missing Yosys or OpenSTA stops the run with exit 2 before anything
       is staged"; "a gate that cannot judge stops the run with exit 2 and
       leaves the published files alone"; "OpenSTA killed by a signal or a log
       without its @done line cannot be judged"; "a report without its
       leakage total cannot be judged"
   * - R33
     - A leakage value of the kit's typical Liberty edited to ``68.48x1``
       was read without a word. The kit comparison then failed
       sg13g2_nand3_1 at typ_1p20V_25C, which was withheld and whose
       published Liberty, datasheet and plot were removed.
     - medium
     - Every kit Liberty is read whole and its numbers are checked before
       anything is written. The known number attributes, the index and values
       lists and every unquoted simple value that starts like a number must
       read whole as a decimal number. A fault stops the run with the file and
       line and exit status 2, and the build folder is left as it was.
     - "number check refuses a garbled simple value with its file and line";
       "number check refuses a garbled number in a list on its own line";
       "number check passes every kind of number the kit's Liberty holds";
       "number check passes the kit's Liberty at every shipped corner"; "a
       garbled number in the kit's Liberty stops the run before anything is
       touched"
   * - R34
     - A ``build/sweep`` or ``build/model`` that cannot be written gave an
       uncaught filesystem error with exit 2 after publishing, so the
       datasheets of the previous run stood beside the new ``build/lib``. A
       sweep point that disagreed with the Liberty at the corner's own
       temperature was shown as a plain value, and an edited
       ``datasheet.json`` was printed as it stood.
     - medium
     - A report or datasheet that cannot be written is a miss (exit 1) that
       names the path and the system's reason and withholds nothing, and the
       datasheets are written from the command's own figures or removed, with
       a line. The disagreeing point is marked ``(differs)``. Kept datasheet
       inputs carry a sha256 line, and one that does not match is named and
       not printed.
     - "a report or datasheet that cannot be written misses, withholds nothing
       and leaves no page of an earlier run"; "a sweep point that differs from
       the Liberty is marked in the datasheet table"; "run writes the model
       report and stack factors, a miss fails nothing, and model alone writes
       them again"; "a sealed text opens only with its own sha256 line"
   * - R35
     - ``--jobs abc``, a missing command or an unknown option exited with
       CLI11's own codes (104 to 109), while the manual gives 2 for a
       configuration error.
     - low
     - Option errors exit with 2 and the parser's message.
     - "option errors exit 2 with the parser's message, as configuration
       errors do"; "an unknown option or a missing value is refused on either
       side of the command"
