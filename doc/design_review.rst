.. ==============================================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================================

=========================
Siatrim design review
=========================

1 Purpose
=========

The plan of Siatrim was reviewed twice before any circuit existed (findings R1 to R9, then S1 to
S4 on the changed plan), the first landing was reviewed on its netlists and scratch runs (L1 to
L9), and a second reading of the plan raised two cases (C1 and C2). Every finding is listed below
with the test or run in this project that shows it, and its status on the current landing.

Status words have fixed meanings. *Covered* means that the named test or run exists and passes in
CI. *Measured* means that the run exists and is in CI, but its row is still missed at some corner
and stands on signoff/pending with its best figure. *Later* means that the part which carries the
fix is not built yet; its row or part stands on signoff/pending. Every figure quoted comes from
the CI run of this landing (`signoff run signoff/siatrim.toml`, recorded in the README) on the
schematic, since no block is drawn yet.

2 First review of the plan
==========================

The first round read the specification, the locked limits and the plan side by side. Its nine
findings and their coverage are these.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 30 10

   * - #
     - Finding
     - Fix in the design
     - Test or run
     - Status
   * - R1
     - Trim DAC sized from the wrong gm
     - step = 2 Iu / gm1 and span = 127 Iu / gm1; gm1 chosen first
     - trim bench (rows trim_span, trim_step) at every corner; chain_op prints gm/ID and gm of
       the stage-1 pair
     - Measured: span met (13.4 to 21.2 mV); step missed at two corners
   * - R2
     - Step window off centre, unit does not track
     - aim 0.19 mV at tt; units of the tail's own finger
     - trim_step at ss_85C_1v08 and trim_span at ff_0C_1v32, both in CI
     - Measured: step 0.278 mV at ss_85C_1v08, 0.341 mV at ff_85C_1v32
   * - R3
     - The search truncates
     - half-unit rounding cell steered by cal in trim_dac
     - residual_offset with six samples at every corner (whole); the logic-bench case with
       offsets at k + 0.4 and k + 0.6 steps comes with the logic bench
     - Covered: residual offset met at every corner and sample; logic-bench case later
   * - R4
     - Decision noise left out
     - estimate from .noise; calibration-only filter before cmp_sa
     - noise bench (.noise density at 2 MHz, stretch row); the per-decision noise target comes
       with the filter
     - Later: density 22.2 to 28.1 nV/rtHz; per-decision estimate with the filter
   * - R5
     - A DC sweep after the transient can't hold the code
     - the residual offset comes from the calibrating transient itself: clock stopped, code held,
       input ramped up and down, mean zero crossing of op - on
     - whole bench prints the held code beside offset_mv; the crossing finder's unit tests
       (known answers, both signs, a garbled file)
     - Covered
   * - R6
     - Drift needs a second temperature
     - restore mode (load, code_in) in sar_cal
     - whole_restore case (done within 2 us, code held); drift bench
     - Covered for restore; drift stretch row missed (-1.37 mV, sample 4)
   * - R7
     - model_duty compares two dies
     - per-sample comparison from the transistor transient
     - model bench
     - Later (model)
   * - R8
     - Enable, reset and power-down paths disagree
     - en or rst_n low clears at once and raises pd; pd drives lim_bias, in_sw and the slicer
     - whole_pulse case (100 ns en-low pulse mid-search, fresh calibration, offset in limit);
       whole_off case (en low with the clock stopped: dout low, leakage only)
     - Covered at tt; logic-bench cases later
   * - R9
     - Verification cost over budget
     - short whole transients, only the needed nodes saved
     - time of one whole transient and of the CI run, in the README
     - Covered

3 Second review of the changed plan
===================================

One reviewer read the changed plan after the first circuits were measured. The four findings all
concern parts that the first cut does not have yet, except S4.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 30 10

   * - #
     - Finding
     - Fix in the design
     - Test or run
     - Status
   * - S1
     - The long units' gate charge outlasts the settle cycles
     - start-up kick on the DAC's gate node
     - whole prints the DAC's full scale at every decision
     - Later (segmented DAC)
   * - S2
     - The filter remembers the previous trial
     - filter nodes equalised from each decision until the next code is set
     - transistor run at ss_85C_1v08 stepping the code from 96 to 80
     - Later (filter)
   * - S3
     - The unit current sits at the bottom of the window
     - Iu near 20.5 nA
     - trim_span and trim_step at every corner; the trim bench prints the mirror gain
     - Later; mirror gain printed (1.23 to 1.59)
   * - S4
     - CI time counted from the chain alone
     - whole transients near 15 us, only the needed nodes saved
     - time of one whole transient and of the CI run, in the README
     - Covered: 18.2 us, 42 to 48 s

4 Review of the first landing
=============================

The first landing's netlists were read and its blocks simulated in scratch benches. Each finding
is fixed at its cause or carried by a named later part.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 30 10

   * - #
     - Finding
     - Fix in the design
     - Test or run
     - Status
   * - L1
     - Stage bias pins float
     - the tail and bleed mirrors of lim_stage and lim_stage1 are wired to ibp and ibn
     - chain_ac and chain_op at every corner; the whole bench at tt calibrates and limits
     - Covered
   * - L2
     - Cell benches depend on the machine
     - kit through $PDK_ROOT; the models' start-up lines in the project's .spiceinit
     - ``make cells`` from a clean clone with an empty HOME
     - Covered
   * - L3
     - Trim DAC not monotonic under mismatch
     - segmented 4+3 DAC with long units
     - trim bench over mismatch samples, largest step a row of the project
     - Later (segmented DAC)
   * - L4
     - Trim DAC gain is not 1
     - long units, reference at the units' drain level, switches sized per element
     - trim_step at every corner; mirror gain printed
     - Measured: gain 1.23 to 1.59; step missed at two corners
   * - L5
     - Headroom at slow and cold
     - lower vcm, wider stage-1 pair or tail
     - headroom (chain_op) at every corner
     - Covered: 17.8 mV at ss_0C_1v08
   * - L6
     - Bandwidth margin
     - 30 MHz at ss_85C_1v08 on the schematic
     - bandwidth (chain_ac) at every corner
     - Row covered (28.4 MHz at ss_85C_1v08); 30 MHz target later
   * - L7
     - Slicer at fast and hot
     - common-source NMOS stage after the slicer's pair, rail to rail into the inverters
     - duty and function_all (whole) at every corner
     - Covered: duty 48.6 to 50.5 % at ff_85C_1v32
   * - L8
     - Comparator at the operating point
     - power taken from a transient after a decision; one comparator cycle before the MSB
     - power bench (transient after done)
     - Power covered; comparator cycle before the MSB later
   * - L9
     - Decision noise as large as feared
     - calibration-only filter with a lower corner
     - noise make target at every corner, with and without the filter
     - Later (filter)

5 Cases from a second reading of the plan
=========================================

Two cases were raised by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 30 10

   * - #
     - Case
     - Fix in the design
     - Test or run
     - Status
   * - C1
     - Repeating the final decisions leaves noise errors from earlier decisions in the code
     - every decision under 50 uV rms through the calibration-only filter
     - per-decision noise estimate from .noise
     - Later (filter)
   * - C2
     - The source is quiet during calibration, so no row tests input isolation
     - none needed in the circuit; the bench drives the source through calibration
     - whole drives the 2 MHz, 5 mV tone, phased to peak at the comparator's decisions, and a
       2 mV differential DC level through calibration, and removes the DC level before duty and
       offset are measured
     - Covered
