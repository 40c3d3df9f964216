Design review of the Lovis plan
===============================

The plan was reviewed twice against the specification by reading, before circuit work, and
once more after the whole modulator first converted on transistors, on its run cost (X1 to X6)
and on the plan's amended simulation-cost budget (C1 to C5). The
first round worked ordinary operation, limits and mode changes, and the budgets; the second
worked over-range input and the wake-up definition. Each case below held for the plan. The
fix is now part of the design, and the last column names the bench, test or run that covers it.
Results of those runs are in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - OTA switched by its bias gates: VBP (0.5 to 0.7 V) can't be reconnected by one NMOS at
       1.08 V, and a 1 uA bias line needs 80 to 160 ns to recharge inside a 220 ns window.
     - high
     - Voltage switching: a PMOS supply switch (ENB) and an NMOS ground switch (EN) per OTA,
       bias gates static, at most 30 mV drop.
     - ``settle`` with the real bias, clock generator and supply switches, turn-on included.
   * - R2
     - CMFB switches at mid-rail with no reference level.
     - high
     - VCMB from the bias block; the CMFB's bias-side switches are transmission gates.
     - ``stab`` (CMFB loop margins); ``wake`` prints each output CM at the end of its first phases.
   * - R3
     - Comparator fires while DAC2 still transfers, so the new decision feeds back in the same
       phase.
     - high
     - CKC rises after P2 falls; EN2 holds until D is valid; P1D waits for D.
     - ``clk`` bench edge order and non-overlap; ``dc`` and ``transfer``.
   * - R4
     - Reset released before the bias is up leaves an undefined start state.
     - high
     - BIAS_OK from the bias block; RST = PD or not BIAS_OK, released on a CLK rise through two latches.
     - ``wake`` (BIAS_OK and RST times, two wake-ups compared bit for bit), ``startup``.
   * - R5
     - Over-range input grows the integrator states until the idle shunt forward-biases
       junctions, and nothing brings the loop back.
     - high
     - A window detector on an integrator's state at a phase end clears the integrators and D
       for one cycle (an equal-bit counter reacts too late and costs hundreds of MOS).
     - Not built yet: listed in ``signoff/pending``.
   * - R6
     - A 50 mV input CM error moves OTA1's input CM one for one and costs the tail headroom.
     - medium
     - Input CM window 0.25 V +- 25 mV in the datasheet; tail headroom sized at 0.275 V.
     - ``dc`` at ss_cold with the input CM at 0.225 V and 0.275 V (``make review-r6``).
   * - L1
     - OTA turn-on of 40 ns doubtful, since the Miller capacitor recharges when the stage is cut.
     - medium
     - Budget 25 ns; internal nodes held near their operating levels while cut.
     - ``otaon``, then ``settle``.
   * - B1
     - A fixed P1D delay does not track the comparator over corners.
     - medium
     - P1D waits for the comparator's own completion (DONE, a nor of its two outputs), with a
       time-out about 30 ns after P1 for an undecided input.
     - ``clk`` at ss_cold and ff_hot; ``settle`` with the real clock.
   * - B2
     - OTA1 sized for GBW alone has too much in-band thermal noise for the 74 dB stretch row.
     - medium
     - gm1 of at least 80 uS at ff_hot, Cc about 1 pF.
     - ``stab`` prints GBW; the noise run belongs to the model and is not built yet.
   * - B3
     - A refresh SC-CMFB needs about 20 cycles to converge after power-down.
     - medium
     - CMC tied to VCMB in the idle phase while the output is shunted to VCM: no refresh cycles.
     - ``wake`` prints each OTA's output CM error at the end of its first three phases.
   * - S1
     - The overload reset also resets the decimator, so a sustained near-full-scale or over-range
       input never gives a word (about 100 equal bits at 0.98 FS against a threshold near 64).
     - high
     - The top level brings out RST, the PD-or-not-BIAS_OK term alone, as the decimator's reset.
       The overload detector, when built, clears only the integrators and D, never this port.
     - An over-range run with the decimator connected: not built yet, listed in
       ``signoff/pending``.
   * - S2
     - Wake-up counted from RST's release leaves out the bias start-up after PD.
     - high
     - ``wake.t_wake_us`` is counted from PD's fall until the bias and both integrators are
       settled after RST's release; RST's release stays the origin of the discarded cycles.
     - ``wake`` and ``tests/test_wake.py`` (a case whose reset release and wake-up differ).
   * - X1
     - A 320-cycle whole-modulator run costs 17 to 19 core-minutes (about 690,000 PSP
       evaluations a cycle), so nine of them do not fit CI's 120 minutes on a 2-core machine.
     - high
     - Fewer MOS and fewer edges in series after each clock edge, at most about 420,000
       evaluations a cycle; the dc deck prints its counts a cycle.
     - ``dc`` prints ``iterations_per_cycle``, ``points_per_cycle``, ``rejected_per_cycle``,
       ``mos`` and ``psp_evals_per_cycle`` (``measure/cost.py``); the budget is not met yet and
       stands in ``signoff/pending`` with three recorded attempts.
   * - X2
     - The bitstream rows are judged only on design runs outside CI.
     - high
     - The dc bench runs to the end in CI at every corner and mismatch sample.
     - ``dc`` and ``transfer`` in CI.
   * - X3
     - Operating points reached only by ngspice's transient fallback leave latches and floating
       nodes undefined at the start of a bench.
     - medium
     - Every source of the settle, pd, wake, order and clk benches starts at 0 V with the
       supplies. The dc and transfer benches keep their start: three other starts stopped a
       whole run or missed a row (``doc/notes/bench-start-state.md``).
     - A 300 ns start of each bench at each corner; CI's notes. The dc start stays open in
       ``signoff/pending``.
   * - X4
     - ``make sim`` ran a stopped deck by hand for 20 minutes.
     - medium
     - ``make sim`` is one ``signoff sim`` of ``dc`` at tt that runs to the end.
     - ``make sim``.
   * - X5
     - About 100 fF on the comparator's O1 and O2 and 25 fF on Q and QB only for the simulator.
     - low
     - Kept on O1 and O2, said in the cell: without them the nine whole runs held, but two
       wake-ups at ff_hot then gave different bits. Q and QB keep a capacitor as the
       latch's storage of X6 (``doc/notes/comp-output-loads.md``).
     - The nine whole-modulator design runs with and without the loads, then ``wake``; open in
       ``signoff/pending`` until W4 is repaired.
   * - X6
     - A latch holding state across a clock edge flipped inside one diverged solver step, and RST
       rose again.
     - high
     - The bitstream measurement refuses a record with RST rising again or DOUT changing outside
       its decision window. The reset latches store on 25 fF behind a weak feedback switch, and
       the comparator's set-reset latch on 100 fF a side, so that over the short steps at the
       clock edges a step's equations have one solution (``doc/notes/clk-latch-flip.md``).
     - The nine whole-modulator design runs, then ``dc`` and ``transfer`` at every corner and
       sample in CI; ``tests/test_bitstream.py``.
   * - C1
     - The named levers could not reach 10 core-minutes a run.
     - high
     - Budget 12 core-minutes (about 420,000 evaluations a cycle), counted over the whole
       modulator, the bias, the comparator and rejected steps included.
     - ``dc``'s counts at every corner.
   * - C2
     - Twelve whole-modulator runs do not fit CI on 2 cores.
     - high
     - The model's agreement rides on the dc run (``dc.model_diff``): nine runs, not twelve.
     - CI's total in the README.
   * - C3
     - The overload detector was missing from the cost budget.
     - medium
     - At most about 30 MOS, counted in the run's budget.
     - Not built yet: listed in ``signoff/pending``.
   * - C4
     - A setting that held in a few runs stopped in others.
     - medium
     - Each adopted circuit or setting first runs the nine whole-modulator cases to the end.
     - The nine design runs before CI (``doc/notes/mod-transient-run-time.md``).
   * - C5
     - Nothing held the bottom-plate delay (2.6 to 3.0 ns against the plan's 3 to 5 ns).
     - low
     - Two full delay stages in each bottom-plate chain (3.6 to 4.8 ns in the ``clk`` bench); a
       longer first stage stopped whole runs (``doc/notes/clk-bottom-plate-delay.md``).
     - ``clk``: rows ``bottom_plate`` (at least 3 ns) and ``bottom_plate_max`` (at most 5 ns),
       after the nine whole-modulator design runs.
