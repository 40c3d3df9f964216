# Whole-modulator runs stop: Newton steps diverge into NaN (fixed at reltol 1e-3)

What failed: the whole-modulator dc deck stops with "Timestep too small ... trouble with node
xdut.xbias.pdb" after a few microseconds, at many settings: trapezoidal and gear integration,
reltol 1e-3 and 1e-4, step limits from 2 to 20 ns, KLU, rshunt, pivtol and pivrel. The named
node is not the cause. It is the first node in ngspice's list, which is where the convergence
test reports a NaN. With `set ngdebug` in `.spiceinit` every failing run prints "non-convergence,
node ... is nan".

Cause, as traced:
- A floating-point trap (an LD_PRELOAD that enables FE_INVALID) stops every failing run inside
  the PSP 103 model's evaluation (`psp103.osdi`). Passing runs never trap.
- Under gdb, the node voltages that PSP is given at that point are the Newton iterate, and they
  are hundreds to 1e77 volts. Dumping the iterate after each Newton iteration of one failing
  step (dc at tt, 10 ns limit, at BIAS_OK's rise) shows the divergence moving one gate further
  per iteration: BIAS_OK to 2.2 V, the next inverter's output to -1 V, the next to 2.5 V, RA to
  6 V, and onwards until PSP overflows.
- PSP in ngspice has no voltage limiting, and ngspice damps Newton steps only in operating-point
  solves. A fast gate whose input crosses its threshold within one long step is linearised at
  the old point, overshoots, and the next gate takes the overshoot as its input. Once a NaN is in
  the solution vector, ngspice retries smaller steps from it, and every retry fails.
- ngspice's step control reacts to curvature, not to a linear ramp, so it lets the step grow
  along any slow, straight edge: the supply ramp, BIAS_OK, the delay ramps of a single-stage
  delay, the time-out ramp. The old clock generator was robust mostly because its 8 to 12-stage
  inverter chains kept something switching fast from each clock edge to the last phase edge.
- itl4 makes no difference here (ngspice raises it to at least 100 iterations).

What was tried, each on 40 us of the dc deck at tt unless said (runs in build/, not kept):

| change | result |
|---|---|
| single-ramp delays (current-starved nmos into a cap_cmim) | stops at 5 to 13 us at every setting |
| inverter chains of long-channel stages (L 2 um), ramps kept only for the time-out | clock generator alone: 5 of 6 settings run 40 us; dc: stops at 5 to 35 us |
| supply ramp written as 2 ns PWL segments | removes the stop during the ramp |
| BIAS_OK driver and the first clock-generator stages with 8, 4 and 2 um channels | removes the stop at BIAS_OK's rise at tt, not at ff_hot |
| comparator clock straight from the clock edge (CKC once P2 has fallen) | fewer stops at the decision, some remain |
| extra breakpoints for 40 ns after each clock edge (a source that drives nothing) | 40 us run at tt with 5 and 10 ns limits; stops at ff_hot and ss_cold, where edges come later, and costs about 400 steps a cycle |
| trtol 1, or reltol 1e-4 or 2e-4, with a 5 ns limit | 40 us run at tt, at 350 to 400 s (about 25 minutes for the 320 cycles) |
| trapezoidal, reltol 2e-4, 5 ns, bypass, the breakpoints above | stops at 5.8 us, at the time-out's first P1D |

With gear, reltol 1e-4 and a 2 ns limit, the circuit of that first round ran the whole 172 us dc deck at
tt, ss_cold and ff_hot and the transfer deck at three inputs without a stop, in 47 to 50 minutes
each on a loaded machine (about 920 accepted timepoints and 4,600 Newton iterations a cycle).
The settle bench needed a 0.5 ns limit in its fast-clock run to pass a clock edge at ss_cold.

## Second round: slow edges removed, settings counted

Read for this round: ngspice's OSDI load (`src/osdi/osdiload.c`, one stored public version of
the ngspice sources). It hands the model the last Newton iterate as its previous solution; it
has no branch that restarts from the last accepted timepoint. That fits what every stop shows:
once one attempt has diverged, each retry with an eighth of the step starts from the diverged
iterate and fails too, down to a step of about 1e-20 s. Whether ngspice's transient loop itself
restores an earlier solution was not read.

Changes made in the circuit (each in its own note):
- the time-out is three delay stages from SH1, not a ramp (`clk-ramp-timestep.md`);
- every internal clock edge of the comparator is fast (`comp-slow-clock-edges.md`);
- the dc deck ramps the supplies in 2 ns segments and holds ngspice's step near 1 ns from 2 to
  9 us with a source that has a corner every 4 ns and drives nothing but 1 MOhm
  (`benches/dc_sources.py`): BIAS_OK's slow edge and the reset release then pass at every corner.

Runs, 40 us of the dc deck at 0.25 FS with gear, a 10 ns step limit and reltol 1e-3 unless the
row says otherwise (design runs in build/, several at once, not kept):

| change or setting | result |
|---|---|
| time-out chain, supplies in 2 ns segments | stops at BIAS_OK's rise at tt and ss_cold (5.4 and 6.8 us); ff_hot runs 40 us |
| the start-up step hold added | start-up passes at all three corners |
| the same, whole 172 us runs | tt: stops 3.3 ns after a CLK fall in all four runs at three inputs (29.0 to 66.5 us), in the comparator's slow reset edge; ss_cold: 27.25 us, the comparator's slow tail edge; ff_hot: 35.8 us, where E1D's slow last delay stage drives an inverter and the P1D gate |
| trapezoidal | logic nodes ring from point to point by 2 to 3 mV; stops at 24.8 and 25.3 us (ss_cold, ff_hot) |
| trapezoidal, xmu 0.4 | stops at 9.3 us (ss_cold) and 21.3 us (tt, -0.5 FS) |
| backward Euler (maxord 1) | stops at 7.5 us (ss_cold) |
| reltol 2e-3 | stops at 24.8 us (tt) and 26.3 us (ss_cold) |
| 20 ns step limit | stops at 25.8 us (ss_cold) |
| 2 ns step limit | stops at 10.3 us (ss_cold) |
| trtol 1 (truncation error seven times tighter) | stops at 19.25 us (ss_cold), at a CLK rise |
| reltol 1e-4 | stops at 19.25 us (ss_cold), on the first step after a CLK rise that follows 250 ns of 10 ns steps; a floating-point trap stops it inside PSP with every logic node, VDDA and VDDD at 1e2 to 1e8 V |
| reltol 3e-4 | ss_cold runs 40 us; 570 accepted timepoints a cycle |
| reltol 5e-4, 3 ns limit | all three corners run 40 us; about 13 s a microsecond with eight runs at once, over 30 minutes for 172 us |
| trtol 14 | tt runs 40 us in 222 s; other corners not tried |
| bypass | the same iterations and timepoints: the OSDI devices are evaluated anyway |
| vntol 1e-5, abstol 1e-10 | no change in iterations |
| every logic gate at L = 0.5 um, edges of 0.3 to 0.5 ns | all three corners run 40 us, at the same cost; but the latch's gates on O1 and O2 then load the StrongARM by the latch's state, and the comparator kept its last decision against +-1 mV (clk bench). With those gates back at 0.13 um and two chains shared, ss_cold stops at 13.3 us, where E1D's long-channel stage drives the heavier gates with a 7 ns edge. Not kept |
| the last stage of each delay chain a unit inverter | stops at 30.8 us (tt) and 20.5 us (ss_cold). Not kept |
| comparator with fast internal edges, time-out from SH1 | tt and ff_hot run 40 us; ss_cold and tt at -0.5 FS stop at 7.75 and 6.0 us, at the clock edge just after the reset's release; the saved nodes show only CLK and CB moving in the last accepted step, so the step that failed is the one in which C and the dozen gates behind it switch at once |
| and slow copies of C and CB (unit inverter into a cap, about 0.5 ns edges) for the phase logic, fast C and CB kept for the reset latches (`clk-latch-race.md`); this landing | whole 172 us runs: tt at -0.5, 0, +0.5 and 0.25 FS all run through, about 1,130 s each with six runs at once, 315 accepted timepoints a cycle, 4.5 Newton iterations a timepoint tried, 28% of them rejected; ss_cold stops at 49.5 us, where a delay chain's slow last edge (S2D) reaches the P2 gate, and ff_hot at 50.8 us, in the comparator's regeneration (O1 and O2 rise together to 0.5 V, then part within one 0.1 ns step) |

What the stops have in common: one step of 0.2 ns or more in which a gate with a 0.1 ns edge,
or a chain of such gates, switches. ngspice sizes each step from the truncation error of what
has already moved, so the first step into a new edge is a long one. At reltol 1e-4 its steps
near the clock edges are about 0.06 ns (16 accepted timepoints a nanosecond in the 30 ns after
each clock edge, dc deck at tt), short enough; at 1e-3 they are about three times longer, and
sooner or later some edge, at some corner, falls inside one step. ss_cold is the worst corner:
at 1.08 V and -40 C the logic switches near threshold, where its gain is highest.

What the settings that hold cost (dc deck at tt, gear, reltol 1e-4, 2 ns): about 930 accepted
timepoints a cycle, of which about 220 are the 2 ns limit across the quiet 440 ns and the rest
fall in the 30 ns after each clock edge, where the delay chains keep some gate switching. The
cost goes with the number of gate edges in sequence after each clock edge, about ten
timepoints each, times the number of transistors evaluated at each Newton iteration (about 1.6
ms for the 358 of the modulator). A run that fits CI needs fewer edges in sequence and fewer
transistors, not other settings.

At reltol 1e-3 and a 10 ns limit these four tt runs held, and so the transfer bench was put
into CI at those settings. CI's own run at +0.5 FS then stopped at 117.25 us, 2 ns after a CLK
rise (a comparator decision), and two of three mismatch samples at tt stopped at 18.25 and
24.5 us (design runs). The same deck and cells at the same corner run through or stop
depending on small numerical differences (here the order of the netlist's lines and the
sample's mismatch), so a run that held once proves little: the dc deck keeps gear, reltol 1e-4
and a 2 ns limit, and CI stops it after a minute. Next: fewer gate edges in sequence after each
clock edge and fewer transistors (a redesign of the clock generator and the comparator), and a
slower regeneration (load on O1 and O2) and softer first stages after each delay chain's last
slow edge, then whole runs at every corner and sample before any setting is trusted.

With this landing's cells at gear, reltol 1e-4 and a 2 ns limit, the dc deck ran the whole
172 us at tt, ss_cold and ff_hot and in three mismatch samples at tt (design runs, nine runs
sharing 8 cores, 58 to 60 minutes each, about 970 accepted timepoints a cycle): mean error
-0.0033 at each corner, +0.0033, +0.0033 and -0.0033 in the samples.

## Third round: no edge much faster than its driver

Read for this round: ngspice's transient loop (`src/spicelib/analysis/dctran.c`, one stored
public version). After a step that does not converge it moves the time back, cuts the step to
an eighth and calls the Newton loop again; nothing restores the solution of the last accepted
timepoint, so the retry starts from the diverged iterate, as the OSDI load had suggested.

A stop saved node by node (dc deck at tt, 10 ns limit, reltol 1e-3, with every gate behind the
clock lines at L 0.5 um) showed only one delay chain moving in its last steps, with steps of
0.5 to 0.7 ns on the chain's 2 ns edges; the step that failed was the one in which the chain's
last edge crossed the P1 nand's threshold and P1, EN1 and OTA1's supply switches followed. At
reltol 1e-3 ngspice's step is about a quarter of the edge that is moving, so an edge much
faster than the one that drives it falls inside one step. The fix keeps every edge within
about three times its driver's (`clk-soft-edges.md`): soft gates, a medium last stage in each
delay chain, a loaded comparator.

Runs, the whole 172 us of the dc deck with these cells (design runs, schematic, nine at once
on 8 cores unless the row says otherwise):

| setting | result |
|---|---|
| gear, reltol 1e-3, 10 ns limit | all nine run through: tt, ss_cold, ff_hot, three mismatch samples at tt, and -0.5, 0, +0.5 FS at tt; mean error -0.0033, -0.0033, -0.01; -0.0033, -0.0033, -0.01; -0.0067, 0, 0; 20 to 21 minutes each, 330 to 339 accepted timepoints a cycle, 27% of the timepoints tried rejected, 4.2 Newton iterations a timepoint |
| trapezoidal, reltol 1e-3, 10 ns | stops at 19.3 us (ss_cold), 32.8 us (tt) and 65.3 us (ff_hot) |
| gear, reltol 2e-3, 10 ns | stops at 17.3 us (ss_cold) and 20.8 us (tt); ff_hot runs through, 233 timepoints a cycle |
| gear, reltol 1e-3, 20 ns limit (two to eight runs at once) | tt and ss_cold run through, 321 and 314 timepoints a cycle, 5% fewer than at 10 ns; not tried on the other cases |

The dc deck now runs at gear, reltol 1e-3 and a 10 ns limit. signoff's own decks, run to the
end, repeat these results exactly (the same timepoint counts and means), and CI's transfer runs
took 17.3 to 19.3 minutes each. CI runs the three transfer points to the end and stops the six
dc runs after a minute (`mod-transient-run-time.md`).
