.. ==============================================================================
.. design_review.rst -- review findings of the plan and their coverage
.. ==============================================================================

================================
poise_sram design review record
================================

1. Findings of the first review
===============================

The plan was reviewed before any circuit was drawn. Each finding below names its
failing case, its severity, the fix carried into the design and the project's
own bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A dummy bitline matched to a bitline gives a sense-enable span of only
       1.2 to 1.4 between codes 3 and 0 at typical.
     - high
     - The dummy bitline carries 36 held-off cells besides its replica cells,
       and the codes select 10, 6, 3 or 1 conducting cells.
     - ``benches/trim.sp``, rows se_span and se_monotonic
   * - R2
     - Without a matched lag on the rows, the detector and sense-enable delay
       alone swing the bitline to ground before sense-enable.
     - high
     - The row clock comes from a skew stage (detector copy and wl_driver copy
       into a wordline's load), so only the replica sets the window.
     - ``benches/words.sp``, rows dv_sense and goal dv_spread; the model
       bench (``model/bench.py``), row model_error
   * - R3
     - Precharge restarting ahead of sense-enable erases the differential, and
       a restored dummy bitline could drop sense-enable early.
     - medium
     - Precharge restarts only when cki falls, which needs the reset, which
       needs sense-enable at the far end. Sense-enable falls only after the
       dummy bitline has been precharged again.
     - ``benches/words.sp`` at every corner, sf_hot included
   * - R4
     - Wordlines held through the reset path swing the bitlines to ground and
       push the read energy past 2.0 pJ.
     - high
     - The detector ends the wordlines at the wl_driver enable inputs.
     - ``benches/energy.sp``, row read_energy (not met, see the pending list)
   * - R5
     - Input latches reopening at reset let a new address fire a second row.
     - medium
     - Every input is captured by a positive-edge register, and the skew stage
       covers the registers' clock-to-output.
     - ``benches/words.sp`` changes every input 0.2 ns after the clock edge
   * - R6
     - An idle cycle, or power-up with the dummy bitline low, stops the macro
       for good.
     - high
     - Every cycle runs the dummy loop. The cycle flip-flop has an asynchronous
       reset driven by a level.
     - ``benches/words.sp`` idle cycles; ``benches/powerup.sp``
   * - R7
     - The words bench could not time access, and dV had no defined instant.
     - medium
     - Alternating data toggles every q bit on the timed reads, the first read
       is not timed, and dV is read at sense-enable's half-supply crossing.
     - ``benches/readout.py`` and ``tests/test_readout.py``
   * - R8
     - A pair sized as one device rises to 17 mV of offset when drawn as
       narrow fingers.
     - medium
     - The latch pair is two 2 um fingers a side, repeated instances.
     - ``benches/offset.sp``, rows sa_offset and sa_offset_extracted
   * - R9
     - No planned fault could move a model figure, and fault runs exceeded
       their budget.
     - medium
     - Four faults aimed at model_error, se_monotonic, se_span and the logic
       bench.
     - ``tests/faults/trim_decode.patch`` (se_monotonic),
       ``tests/faults/replica_tie.patch`` (se_span),
       ``tests/faults/equalizer_on.patch`` (model_error) and
       ``tests/faults/logic_guard.patch`` (logic bench);
       ``tests/faults/replica_layout.patch`` stays as a listed miss
   * - R10
     - The simulation budget rested on a guess of points per cycle.
     - medium
     - The first typical runs were timed and recorded.
     - ``doc/design_notes.rst``, section 3

2. Cases from the second review
===============================

Three further cases were found by reading the plan. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - Handling
     - Covered by
   * - 1
     - A read directly after a write could see write drivers enabled by the
       previous cycle's registered data and column group, and overwrite the
       old group's word in the new row.
     - The write window opens at the row clock, after the registers settle,
       and gates both the data-line drivers and the write selects.
     - ``benches/words.sp``: the first read directly follows the last write,
       and the disturbed word (5, 3) is read later
   * - 2
     - A decoder that ignores a5, a4, a3 and a1, or swapped data bits, passed
       both memory benches, since the words written repeated two values.
     - The words bench also writes the row number into one group of every row
       and one-hot words into row 0.
     - ``tests/test_schedule.py`` runs the schedule on behavioural memories
       with those faults; ``benches/words.sp``
   * - 3
     - The write pulse is as short as the read pulse, and weak cells at code 0
       were never written with mismatch.
     - In write cycles the wordline kill waits for a five-stage delay, and the
       reset waits for the kill.
     - ``benches/write_margin.sp``, 40 samples at code 0 (finding R16)

3. Findings of the review of the first macro
============================================

The first macro on transistors and the revised plan were read again, netlists
and waveforms alike. Each finding below is listed with the handling in the
design and the project's own bench, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Handling
     - Covered by
   * - R11
     - Read energy was 3.64 pJ at tt against 2.0 pJ, with the wordline
       falling about 70 ps after sense-enable.
     - high
     - Kill nets per predecoded group and code 1 moved to ten replica cells.
       Data registers clocked on writes only failed hold at ss_cold and were
       taken back. The row is still missed, and the parts' floors with the
       drawn cells exceed the limit (design notes, section 2).
     - ``benches/energy.sp``, row read_energy (pending); ``make energy-split``
   * - R12
     - Set and reset of dout_latch could both assert for an amplifier input
       near its own offset.
     - medium
     - The set pull-down of dout_latch ends on r0 and the reset pull-down on
       r1, so neither asserts while the other output is high.
     - ``benches/hazard.sp``, project row sa_hazard
   * - R13
     - The offset bench used ideal switches for precharge and a resistor for
       the mux.
     - medium
     - The amplifier is driven through the real col_mux and precharge leaves.
     - ``benches/offset.sp``, rows sa_offset and sa_offset_extracted
   * - R14
     - The macro netlists were written by a generator.
     - low
     - macro/ is hand-written: column, slice, wordline, array edge and top.
     - ``tests/test_macro.py``
   * - R15
     - ``make setup`` failed where python3 refuses pip.
     - medium
     - Python packages go into a virtual environment under build/.
     - ``.ci/run`` on a fresh clone
   * - R16
     - Writes at trim code 0 were untested under cell mismatch.
     - medium
     - Write-margin bench at code 0 with 40 samples at fs_cold and ss_cold.
     - ``benches/write_margin.sp``, project row write_margin at fs_cold;
       ``make write-margin-ss`` at ss_cold
   * - R17
     - The README's first command ran for ten minutes before printing.
     - low
     - ``make main`` runs a nine-cycle deck of three writes and four reads.
     - ``benches/quick.sp``
   * - R18
     - The first energy budget sat below the parts' own floors.
     - high
     - Budget rebuilt from the floors and each attempt recorded with its
       split.
     - ``make energy-split``; design notes, section 2
   * - R19
     - A longer access device breaks the write at fs.
     - high
     - The access device stays 0.42/0.15.
     - ``benches/write_margin.sp``
   * - R20
     - A wordline ending at or before sense-enable puts the kill edge into dV.
     - high
     - A project row holds the selected wordline above 90 % of vdd when
       sense-enable crosses half supply, at both ends of the array.
     - ``benches/words.sp``, project row wl_at_se, every corner
   * - R21
     - A scaled skew copy would not follow the extracted sense-enable driver.
     - medium
     - The skew stage is a full wl_driver, the drawn cell.
     - ``benches/words.sp``, rows dv_sense and goal dv_spread
   * - R22
     - A pass or fail write bench hides a cell that writes only within
       2.5 sigma, a hazard bench at one point misses a nearer overlap, and a
       per-cell bitline estimate counts the drawn bitline twice.
     - medium
     - Write margin as a time judged at its 3-sigma point; hazard bisected to
       1 uV and judged at four distances on both sides; macro/ keeps only wire
       outside drawn cells.
     - ``benches/write_margin.sp``, ``benches/hazard.sp``, ``macro/column.sp``
   * - R23
     - The CPU budget undercounted the benches.
     - low
     - Core-minutes of each bench recorded from the CI run.
     - design notes, section 3

4. Findings of the review of the built macro
============================================

The macro with its drawn timing core was read again, waveforms included, and
the plan was revised. Each finding below is listed with the handling in the
design and the bench, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The read drew 4.28 pJ with 431 mV across the pair at sense-enable, the
       wordline on 86 ps past sense-enable and a 72 fF dummy bitline swung to
       ground.
     - high
     - Dummy bitline cut to 43 fF with a new code table, precharge restarted
       at sense-enable on reads, matched loads, data registers and the
       write-extension chain switched on writes only. Attempts 5 to 7 are
       recorded with their split.
     - ``benches/energy.sp``, row read_energy (out of reach, pending);
       ``make energy-split``; design notes, section 2
   * - R25
     - Sense-enable and the dummy wordline rose in 1.75 to 1.95 times a row
       wordline's time.
     - high
     - Sense-enable drives a row's wire and one se_buffer a slice. The dummy
       row's cell count and the replica column's own riser make a row's load,
       without added wire.
     - ``benches/words.sp``, rows load_match_dwl and load_match_se, every
       corner
   * - R26
     - Precharge restarted 373 ps after sense-enable, through the reset.
     - medium
     - On reads the bitline precharge restarts from se_far two gate delays
       after the amplifiers' buffers. The dummy bitline has its own
       precharge on the reset.
     - ``benches/words.sp`` at every corner; ``benches/energy.sp``
   * - R27
     - The written column was 40 to 57 mV low at the next read at ss_cold.
     - medium
     - The latch node left at 0 V on every cycle was refilled too slowly
       through the mux and a 0.64 um pull-up. The pull-ups are 1.0 um.
     - ``benches/words.sp``, row precharge_level, every corner
   * - R28
     - No crossing at 1.98 V and -40 C.
     - medium
     - Typical devices at the four corners of the supply and temperature box
       were added to the crossings.
     - ``make crossings``; design notes, section 4
   * - R29
     - CI took 54 to 61 minutes on 8 cores.
     - medium
     - One word a row in the words bench, the detector threshold from a
       ramp, core-minutes recorded per bench.
     - ``.ci/run`` in a fresh clone; design notes, section 3
   * - R30
     - The shorter pulse was judged for write margin at fs_cold only.
     - medium
     - The write_margin row is judged at fs_cold and ff_hot.
     - ``benches/write_margin.sp``, row write_margin
   * - R31
     - An unknown q counted as a pass in trim_search.
     - low
     - Case inequality, and cases whose outputs float below code 2 and at
       every code.
     - ``benches/logic.py``, row logic_failures
   * - R32
     - The offset and hazard benches stood 15 fF capacitors in for the
       columns.
     - low
     - Both include ``benches/sense_slice.inc``, which instantiates slice_io
       and the macro's column for the read pair. The three unselected columns
       sit behind off mux devices and keep a capacitor each for run time.
     - ``benches/offset.sp``, ``benches/hazard.sp``

5. Findings of the review of revision 4
=======================================

The revised plan was read once more before the changes above were made. Each
finding is listed below with its handling.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - A precharge restarted at sense-enable during a write fights the
       write driver.
     - high
     - The restart is gated by the registered read. The write margin ends at
       the earlier of the wordline leaving 90 % and the bitline precharge
       turning on.
     - ``benches/write_margin.sp`` at fs_cold and ff_hot
   * - R34
     - A row clock taken from the dummy wordline's far end lags by the whole
       decoder.
     - medium
     - The skew stage stays a full wl_driver copy, now ending in the same
       se_buffer as sense-enable.
     - ``benches/words.sp``, rows dv_sense and wl_at_se
   * - R35
     - Five parts of the first revised budget sat below their floors.
     - high
     - The budget is 2.65 pJ, and read_energy is out of reach with attempts 2
       to 4 as its records.
     - ``benches/energy.sp``; design notes, section 2
   * - R36
     - Smaller amplifier feet and pass gates would leave about 25 mV in the
       latch.
     - high
     - The amplifier keeps its sizes behind its own buffer. The latch's
       differential at sense-enable is a row.
     - ``benches/words.sp``, row dv_latch, every corner
   * - R37
     - The model's t_dbl missed the delay inside the replica column, and CI
       would reach 47 minutes.
     - medium
     - The model reads the dummy wordline at the gate of the replica cell
       that conducts at every code.
     - ``model/bench.py``, row model_error; ``.ci/run``

6. Findings of the review of revision 4 as built
================================================

The macro with the sense-enable buffers, the halved replica column and the
precharge restart on reads was read again as netlists and waveforms, inside
and outside the five corners. Each finding is listed below with its handling.
Findings that belong to the drawn periphery, the assembled top, the skew match
or the views name the later work that covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - The out-of-reach records of read_energy were sentences, which the
       sign-off reads as file names, so the row stopped with an error.
     - high
     - Each record is a file, ``doc/energy/attempt_5.rst`` to
       ``attempt_7.rst``, with the attempt's change, run, total and split
       against the floors.
     - ``signoff run signoff/sram.toml``, row read_energy (unmet, out of
       reach, pending)
   * - R39
     - CI took 61 minutes on 8 cores and 150 minutes pinned to two cores.
     - high
     - The time of each bench was cut without dropping a row, corner, sample
       or read, and every shortened bench was compared with its longer form
       at tt.
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone; design notes,
       section 3
   * - R40
     - The row clock lags the dummy wordline by 65 ps more than the sense
       path, so dV does not track across the ranges.
     - high
     - A project row skew_match on the drawn wires, then the code table
       retuned and wl_fall met.
     - Later work: the skew match on the assembled top's extracted wires
   * - R41
     - The read mux loses 186 mV of the 432 mV on the bitlines at tt before
       the amplifier's input.
     - medium
     - The read mux and the amplifier's input load sized together with the
       drawn column periphery.
     - Read mux at 4.0 um, which halved the lag at tt from 181 to 92 mV
       (probe of the energy bench at tt, design notes 1.33); words and
       energy benches with the drawn column leaves extracted
   * - R42
     - wl_driver, sense_amp and the replica column do not fit the row and
       slice pitches.
     - medium
     - Both cells redrawn at the pitches, the replica column's extra height
       beside the column periphery.
     - wl_driver redrawn at 9.24 x 4.62 um and sense_amp at 9.68 x 11.00 um,
       DRC and LVS in ``signoff/timing_core.toml``; the column and row tiles
       DRC-clean (design notes 1.30, 1.31, 1.34); the replica column's extra
       height is placed with the top
   * - R43
     - No bench measures the data setup time behind the delayed data inputs,
       and the datasheet gives no setup, hold or minimum period.
     - low
     - Setup, hold, minimum period and clock-to-q from characterisation
       benches of the views.
     - Later work: the views configuration

7. Findings of the review of revision 5
=======================================

The plan of revision 5 was reviewed before its work began. Each finding is
listed below with its handling.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - dV at code 1 has a floor near 225 mV set by wl_at_se at ff_hot, which
       the skew match cannot lower.
     - high
     - Code 1 is chosen from wl_at_se at ff_hot and sf_hot once the skew is
       matched, after the model's t_dbl bias is closed.
     - Later work: the skew match; words bench rows dv_sense, wl_at_se and
       wl_fall; model bench
   * - R45
     - The matched loads change when the top's extracted wires replace the
       estimates in macro/.
     - high
     - The matched loads are drawn, and load_match and skew_match are judged
       on the top's extraction.
     - Later work: the assembled top
   * - R46
     - LVS of the top refuses the ideal wire elements of macro/, and the
       quick deck probes nets that a flat extraction renames.
     - high
     - Wire and matched-load elements in one include file outside the LVS
       schematic; the top's deck probes labelled nets only.
     - Later work: signoff/macro.toml
   * - R47
     - 140 core-minutes was below what the rows need.
     - high
     - Budget restated at 160 core-minutes of rows and 105 minutes pinned to
       two cores, with the cost of each accepted time point as the lever.
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone; design notes,
       section 3
   * - R48
     - A pending row would not keep the views' arcs check out of CI.
     - high
     - The views' cell gets a short characterisation bench as the sign-off's
       stand-in, with binding rows at tt, ss_cold and ff_hot.
     - Later work: the views configuration

8. Reads that follow writes
===========================

A March test over six words read wrong bits at four of the five corners, and a
nine-cycle sequence of writes and reads isolated the case. The finding is
listed below with its handling.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R49
     - Nine cycles at 5 ns (write 0000 to words 0 and 21, read 0, write 1111
       to 0, read 21, read 0, write 1111 to 21, read 0, read 21) read word 21
       wrong at ss_cold and sf_hot, with the latch's inner nodes far behind
       the amplifier's input at sense-enable.
     - high
     - The amplifier's inner nodes were refilled through the read mux from
       the bitline precharge, and after a write they still carried the
       written data at the next clock edge at ss_cold. The amplifier's input
       pair now has a precharge of its own on the bitline precharge line
       (design notes, 1.29).
     - ``benches/interleave.sp``, project rows interleave_errors and
       interleave_dv_latch, every corner

9. Published figures
====================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R50
     - Datasheet and README figures predated the drawn periphery, overstating
       binding rows' margins; the flow took q as valid only to 2.5 ns.
     - medium
     - Tables redone from one CI run; q valid to 3.8 ns.
     - Flow row flow_setup
