Design review
=============

Each row is a case in which the design, as first planned, would write a wrong
model or pass one that is wrong. Rows D1 to D11 come from the review of the
architecture made before the design work. Rows R1 and R2 come from a second
reading of the plan, and rows R3 to R6 were found while the first cells were
built. The last column names the test (by its Catch2 name) or the run that
shows the fix holds. A row whose part is not built yet names its pending row in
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
       nodes separately, with a sweep from 5 mV.
     - not built yet: ``spec:stage:stack_model``
   * - D3
     - A cell with one state dropped is charged its full cell_leakage_power by
       OpenSTA, and a failing cell stayed in build/lib.
     - medium
     - Characterise into build/stage, check there, publish whole cells only,
       and remove the published file of a cell that fails.
     - "a staged cell with one failing state is not published while the
       others are"; the STA netlist from published cells is not built yet
       (``spec:stage:sta``)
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
     - The sweep is a job of its own (``leakage_sweep``).
     - "leakage sweep runs one state list a temperature"; the sweep stage is
       not built yet (``spec:stage:temperature_sweep``)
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
       "corner_of fails on an unknown or inconsistent corner"
   * - D9
     - For typ_1p20V_125C, copying nominal conditions from the typical file
       writes nom_temperature 25.
     - medium
     - Only units, thresholds and delay model are copied.
     - "a corner the kit does not ship takes its own conditions"; "header
       copies only units, thresholds and delay model"
   * - D10
     - Doubling l of one device of nor2_1's pMOS stack moves the state by
       6.5 pA, under the 10 pA floor.
     - medium
     - The fault's cell, state and corner are chosen from the measured shift.
     - not built yet: ``spec:fault:stack_length_doubled``
   * - D11
     - The split between supply and gate current had no second simulation.
     - medium
     - Playback compares every source's current with the datasheet.
     - "playback judge limits"; the default run (all 14 states, every source)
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
     - A 2 ps maximum step. Its rise is now 3.7494 fF.
     - "capacitance playback of inv_1 agrees with the ramp values"; the
       default run, worst capacitance error 0.15%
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
