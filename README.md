# Lovis

Lovis is a second-order, 1-bit, switched-opamp sigma-delta modulator hard macro on IHP SG13G2,
built as the housekeeping ADC of a power-management chip. It digitises battery, rail and
current-sense voltages over a 10 kHz band, sampling at 2 MHz from a bench clock (OSR 100), with
a 0.6 V peak-to-peak differential full scale at a 0.25 V common mode, from 1.08 to 1.32 V and
-40 to 105 C.

Both integrators are half-delay switched-opamp integrators. Each OTA is switched off in its
idle phase by cutting its supply paths (a PMOS switch to its internal supply, an NMOS switch to
ground), so no switch sits in series with an OTA output. In the idle phase an NMOS shunt ties
the released output to VCM, which also completes the next stage's charge transfer. Inputs,
references and virtual grounds sit at 0.1 to 0.4 V, so every switch on the input, the DAC and
the virtual grounds is a single NMOS.

```
 VINP,VINN ->[INT1: Cs1 1 pF, OTA1 + CMFB, Ci1 4 pF]->[INT2: Cs2 0.8 pF, Cd2 0.2 pF, OTA2 + CMFB, Ci2 1.6 pF]->[COMP]-> D -> DOUT
                ^ DAC1 (VREFP/VREFN)                       ^ DAC2                                             |
                +------------------------------------------+----------------------------------------------+
 CLK -> [CLKGEN: P1 P1D P2 P2D SH1 SH2 EN1 EN2 CKC, RST, RSTC] <- DONE, BIAS_OK <- [BIAS: constant-gm, rsil, start-up] <- PD
```

The loop coefficients are g1 = Cs1/Ci1 = 0.25, g3 = Cs2/Ci2 = 0.5 and g2 = Cd2/Ci2 = g1 g3 =
0.125, which gives NTF = (1 - z^-1)^2 with the decision of cycle n-1 fed to both integrators in
cycle n. The ideal loop (`make ideal`) peaks at 79 dB SQNR at -3 dBFS, with integrator swings
of 0.55 and 0.51 of the reference at -6 dBFS.

## Results

All figures come from the schematic (kit devices with junction areas and estimated wire
loads) in ngspice 45; the first integrator is drawn (see Layout below) but no bench runs its
extracted netlist yet, and the behavioural model is not built. Each figure names the bench of
`signoff/lovis.toml` and the corner that made it.

| row (limit) | figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| OTA1 differential phase margin (>= 45 deg) | stab.pm_dm1_deg | 61.5 | 56.9 | 64.9 | stab |
| OTA1 CMFB phase margin (>= 45 deg) | stab.pm_cm1_deg | 117.9 | 119.4 | 137.3 | stab |
| OTA2 differential phase margin (>= 45 deg) | stab.pm_dm2_deg | 82.0 | 83.8 | 84.9 | stab |
| OTA2 CMFB phase margin (>= 45 deg) | stab.pm_cm2_deg | 115.0 | 112.0 | 167.9 | stab |
| bias start-up after a 100 us ramp (<= 10 us) | startup.t_start_us | 0 | 0 | 0 | startup |
| power-down current, VDDA (<= 2 uA) | pd.ipd_ua | 0.0034 | 0.0003 | 0.140 | pd |
| wake-up from PD's fall, slower of two (<= 10 us) | wake.t_wake_us | 2.65 | 2.65 | 2.65 | wake |
| first-integrator settling at 220 ns (<= 0.5%): first P1 after reset, schematic; fails on the extracted first integrator at two allowed conditions (below) | settle.err_pct | 0.233 | 0.341 | 0.442 | settle |
| OTA PSRR at 10 kHz, nominal (>= 50 dB) | psrr.psrr_db | 98.3 | 79.9 | 116.7 | psrr |
| OTA PSRR, worst of 10 mismatch samples (>= 50 dB) | psrr.psrr_db | 30 samples over the three corners: 56.6 at the worst (ss_cold) | | | psrr |
| bitstream mean error at 0.25 FS (+-0.02) | dc.mean_err | -0.0033 | -0.0033 | -0.01 | dc |
| the same, 3 mismatch samples at tt | dc.mean_err | +0.0033, +0.0033, -0.0033 | | | dc |
| transfer at -0.5, 0, +0.5 FS (+-0.02) | transfer.mean_err | -0.0067, 0, 0 | | | transfer |
| supply power (<= 130 uW, at tt) | dc.power_uw | 48.8 | (34.4) | (68.6) | dc |
| peak SNDR, model (>= 68 dB) | model.peak_sndr_db | model not built | | | |
| model against transistors (+-0.015) | dc.model_diff | model not built | | | |
| decimator rows | dec_tb, dec_flow | decimator not built | | | |

The project's own rows, from the design review:

| row (limit) | figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bias settled after PD (<= 5 us, the plan's budget) | bias.t_wake_us | 2.34 | 3.08 | 2.11 | bias |
| BIAS_OK in a supply ramp, output current (>= 80%) | startup.i_at_ok_pct | 89.9 | 90.4 | 89.6 | startup |
| BIAS_OK after PD, output current (>= 80%) | bias.i_at_ok_pct | 91.7 | 91.9 | 88.3 | bias |
| two wake-ups, differing bits of the first 20 (0) | wake.repeat_diff_bits | 0 | 0 | 0 | wake |
| least non-overlap (>= 5 ns) | clk.nonoverlap_ns | 7.55 | 7.81 | 7.90 | clk |
| bottom-plate delay, least (>= 3 ns, the plan's Timing) | clk.bottom_plate_ns | 3.64 | 3.94 | 3.69 | clk |
| bottom-plate delay, largest (<= 5 ns) | clk.bottom_plate_max_ns | 4.39 | 4.79 | 4.39 | clk |
| shunt and CMFB tie held after EN (>= 5 ns) | clk.shunt_hold_ns | 8.73 | 9.03 | 9.26 | clk |
| P1D after D valid (> 0 ns) | clk.p1d_after_d_ns | 15.2 | 12.0 | 17.7 | clk |
| whole modulator: CKC after P2's fall (>= 0 ns) | order.ckc_after_p2_ns | 0.27 | 0.33 | 0.26 | order |
| whole modulator: D's change after P2's fall (>= 0 ns) | order.d_after_p2_ns | 3.25 | 4.99 | 2.47 | order |
| whole modulator: P1D after D valid (>= 0 ns) | order.p1d_after_d_ns | 16.8 | 14.8 | 19.0 | order |
| worst output CM error of either OTA from the wake-up on (no row yet: review W4 is open) | wake.cm_worst_mv | 31.5 | 67.8 | 112.5 | wake |

Figures in bold miss their limit. The wake figures come from `signoff sim` of the wake bench at
each corner on the committed cells (schematic, 2026-12-24; the CI run of commit 69e9d96, 57
minutes on 8 cores, SIGNOFF OPEN, gave the same), with the settling rule that `measure/wake.py`
states: an integrator's output CM at its phase ends keeps a steady pattern that follows the
loop's bits, so it counts as settled once every phase end stays inside the band of the window's
last 16 and the mean of eight stays within 2 mV of its final value. At every corner the bias
line VBP sets the wake-up (2.65 us); the integrators settle 1.15 to 2.65 us after PD's fall, and
OTA2's output CM does not drift. The first-integrator settling row holds for the first P1 after
reset at tt, ss_cold and ff_hot on the schematic, the only case the settle bench makes. It fails
on the extracted first integrator in the whole modulator at slow transistors, 1.08 V and 105 C,
for a P1 that restores an integrator state of about 0.55 of the reference, and at fast
transistors, 1.32 V and 105 C with worst-case passives, since the step still rings at 220 ns
(review W3, design review F1). Those runs were made outside the project's benches, which do not
run the extracted netlist or those conditions yet (`signoff/pending`: layout_int1,
corner_crossings).
The stab figures come from the bench on the cells themselves, at the output CM that the CMFB gives (the old bench's figures and what moved them are in `doc/notes/ota-stab-on-cells.md`); at ff_hot OTA2's CMFB loop gain peaks at only 0.26 dB, so its 167.9 deg is the margin of a loop that barely has gain. The whole-modulator transient (320 cycles, 172 us) runs to
the end in CI at every corner, in the three mismatch samples and at the three transfer inputs,
at gear, reltol 1e-3 and a 10 ns step limit, so every bitstream row is judged there. Each run's
record is refused if RST rises again after its release or DOUT changes later than 50 ns after a
CLK rise (review finding X6); none was.

### Simulation cost

A run costs what ngspice's PSP evaluations cost: the MOS count times the Newton iterations. The
dc bench prints its counts a clock cycle, over the whole 172 us:

| figure (plan's budget) | tt | ss_cold | ff_hot | tt, three mismatch samples |
|---|---|---|---|---|
| Newton iterations a cycle | 1,998 | 1,873 | 2,027 | 1,954, 1,928, 1,976 |
| accepted / rejected timepoints a cycle | 343 / 132 | 333 / 116 | 350 / 133 | 337 to 342 / 122 to 127 |
| PSP evaluations a cycle (about 420,000) | **723,400** | **677,900** | **733,800** | **698,100 to 715,400** |

The modulator has 362 MOS (`make count`): clock generator 178, bias 53, comparator 41, each
integrator 43 (OTA 15 and DAC 16 of them), output buffer 4. A run took 24.0 to 25.3 minutes in
the CI run below (16.7 to 17.8 minutes, for the same Newton iterations, in the CI run of the day
before), against the plan's 12 core-minutes, and the cost stays open in
`signoff/pending` (mod_run_time). Three attempts, a 30-MOS comparator without its simulator loads, a 35-MOS bias block and a 131-MOS clock
generator with shared delays, cut the evaluations by 5 to 17% on 40-cycle runs, but each
stopped whole runs or missed settling at ff_hot, and none is in the cells
(`doc/notes/mod-transient-run-time.md`). Most iterations fall in the 35 ns after each clock
edge, where the clock edge, the phase drivers, the comparator and the OTA turn-ons move at once.

Every figure in the tables without another note is from the schematic, in the CI run of
2026-12-24 (`.ci/run` on a clean clone of the commit that added the wake bench's CM figures, with
an empty HOME: 49.5 minutes on 8 cores, 285 core-minutes of CPU time), which ended SIGNOFF OPEN
for both configurations: every item was met or stands in `signoff/pending`. In that run the nine
whole-modulator runs took 24.0 to 25.3 minutes each, nine runs and the other benches sharing 8
cores; the day before the same runs, with the same iteration counts, took 16.7 to 17.8 minutes
and CI 199 core-minutes, so this machine ran about 40% slower. At either speed CI is over the
150 core-minutes that the plan allows it in all, and at this run's speed a 2-core machine would
need about 143 minutes, over CI's 120-minute limit; the run cost stays open (mod_run_time). The
dc run at ss_cold still reaches its operating point only by ngspice's transient fallback, and
signoff notes it (`signoff/pending`, dc_start_state).

Rows not met, and every part of the specification not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Ports of lovis_mod

| port | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply: bias, OTAs |
| VDDD, VSSD | supply | same as VDDA | clock generator, comparator, switch drivers |
| VINP, VINN | in | 0.25 V +- 25 mV common mode, +-0.15 V a side at full scale | differential input, sampled on Cs1 |
| VREFP, VREFN, VCM | in | 0.4, 0.1, 0.25 V | references; the bench drives each through 100 Ohm with 1 nF at the pin |
| CLK | in | VDDD | 2 MHz sampling clock, 50% duty |
| PD | in | VDDD | power-down, high active |
| DOUT | out | VDDD | bitstream: changes shortly after a CLK rise, once the comparator has decided, and holds until the next; read it at the CLK fall |
| RST | out | VDDD | high while the modulator is held in reset (PD or not BIAS_OK, released on the first CLK rise after BIAS_OK has risen); the decimator's reset |

The input common-mode window is 0.25 V +- 25 mV: the first integrator's input common mode moves
with it one for one.

## Timing

One 500 ns cycle starts at a CLK rise. P2 falls, P2D two delay stages later (bottom-plate
sampling, 3.6 to 4.8 ns over both chains and the three corners), and CKC rises as soon as P2 is low: the comparator decides on OTA2's
output, which P2 has frozen, within 3.6 to 6.7 ns. P1 and EN1 rise a non-overlap (five delay stages) after P2D has
fallen. P1D (DAC1 onto Cs1's left plates) rises once two things have happened: the comparator
has decided (its DONE output, a nor of the StrongARM's two outputs) and OTA1's shunt SH1 has
released, about 10 ns after EN1. Without a decision (the first P1 after reset, or a metastable
comparator), a time-out three delay stages after SH1 falls, about 5 ns after the shunt has
released, raises P1D with D as it stands. EN2 falls when P1D rises, and OTA2's shunt SH2 comes on about 10 ns later.
At the CLK fall the P1 side ends in the order P1, P1D (two delay stages later), EN1, and P2, P2D
and EN2 rise a non-overlap after EN1 has fallen. Each OTA's idle shunt and CMFB tie (SH1, SH2)
is its EN delayed by six stages on both edges: it stays on for about 10 ns after EN rises, so
that the internal supply recovers while CMC is held at VCMB, and comes on about 10 ns after EN
has fallen. A delay stage is a long-channel inverter (about 1.7 ns); each chain ends in a
medium stage and every gate behind the clock lines has 0.5 um channels, so that no edge is much
faster than the edge that drives it (`doc/notes/clk-soft-edges.md`).

RST shorts Ci1 and Ci2, holds both OTAs off, and holds P2 and P2D high, so Cs1 tracks the input
through reset. It is released on a CLK rise, which starts the first P1. The comparator has its
own reset, RSTC, released half a cycle later, so D is 0 for the whole first cycle and the first
decision comes at the end of the first P2. The discarded cycles count from RST's release; the
wake-up time counts from PD's fall.

## Layout

The first integrator (OTA1 with its CMFB, the input and virtual-ground switches, the DAC1
switches and their gates, Cs1 and Ci1) is drawn by one gdstk script, `layout/int1.py`
(`make layout`), as one row of 43 MOS under a channel of Metal3 tracks, with the capacitors
above. Cs1 and Ci1 are 50 units of 11.55 um cmim in a 12 x 7 array with a ring of 34 dummies, the
P side mirroring the N side. The input pair is interdigitated AABBBBAA, the second-stage NMOS
and PMOS pairs are ABBA, and the four single-finger first-stage loads are ABBA by drain node.
The DAC's VSSD devices sit on their own substrate island.

![first integrator](doc/int1_layout.png)

| check (`signoff run signoff/int1.toml`, CI run of 2026-12-24) | result |
|---|---|
| DRC, kit KLayout deck, one thread | 0 errors |
| LVS against the cells | open in `signoff/pending`: the six estimated wire-load caps of the cells are not drawn (`doc/notes/layout-wire-load-estimates.md`) |
| spec | open in `signoff/pending`: the analog configuration needs a bench row on the extracted int1 (settle), not built yet; the area row passes |
| capacitance extraction | 1,130 fF of wiring in all; VGP 118.7 fF, VGN 116.8 fF |
| area (budget 35,000 um^2, set from the floorplan) | 32,951 um^2 |

## Using it

The project needs `signoff`, its sign-off tool, installed on the machine, with ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

- `make sim` runs the whole modulator at typical with a DC input at a quarter of full scale
  (one `signoff sim` of the dc bench, about 20 minutes) and prints the bitstream mean, the
  supply power and the run's cost a clock cycle. Until the behavioural model is built it ends
  with an error, since the model_agreement row that the dc bench also serves gets no figure.
- `make test` runs the unit tests, draws the layout, then runs `signoff run` on each
  configuration in `signoff/`, every one of them even when an earlier one fails.
- `make layout` writes build/layout/lovis_int1.gds and doc/int1_layout.png.
- `make sizes` makes the gm/ID, delay and switch tables at tt, ss_cold and ff_hot and prints
  every transistor size with its reason; the cells carry the same numbers (`tests/test_sizes.py`).
- `make review-r6` runs the DC bench at ss_cold with the input common mode at 0.225 and 0.275 V,
  both runs side by side (about 20 minutes).
- `make count` prints the MOS count of every cell, its subcircuits included.
- `signoff sim signoff/lovis.toml BENCH --corner tt` runs one bench while designing.

`.ci/run` installs the pinned Python packages (`requirements.txt`) and calls `make test`.

## Benches

| bench | what it runs | figures | wall time of a run in the CI run above (more runs than cores; about 40% slower than the day before) |
|---|---|---|---|
| dc | whole modulator, DC input at 0.25 FS, 320 cycles after RST's release, start-up step hold and supply ramp from `benches/dc_sources.py`; gear, reltol 1e-3, 10 ns step limit; `measure/cost.py` reads ngspice's counts | dc.mean_err, dc.power_uw, iterations_per_cycle, points_per_cycle, rejected_per_cycle, mos, psp_evals_per_cycle | 24.0 to 25.3 min |
| transfer | the dc deck at -0.5, 0 and +0.5 FS | transfer.mean_err | 24.2 to 25.0 min |
| order | whole modulator, the dc deck's settings and a copy of its harness with the sources ramped from 0 V, for 14 us (about ten cycles after RST's release); `measure/order.py` times P2, CKC, D and P1D in each cycle (design review R3) | order.ckc_after_p2_ns, d_after_p2_ns, p1d_after_d_ns | 1.5 to 2.0 min |
| settle | whole modulator, first P1 after reset, largest DAC step (0.5 ns step limit), then the same with a 10 times slower clock for the final value | settle.err_pct | 5.0 to 5.5 min |
| wake | whole modulator, PD released twice with the clock running | wake.t_wake_us (the slower wake-up), both wake-up times, BIAS_OK and RST times, CM errors of the first phases and each OTA's worst CM error from the wake-up on (cm1_worst_mv, cm2_worst_mv, cm_worst_mv), repeat_diff_bits | 9.7 to 10.8 min |
| pd | whole modulator held in power-down, clock running | pd.ipd_ua | 48 to 63 s |
| stab | lovis_int1 in P1 and lovis_int2 in P2, the cells themselves with their neighbours of lovis_mod and the bias block (`benches/int_phase.inc`); operating point at the output CM that the switched-capacitor CMFB reaches at the end of the fourth phase of a transient; loops broken at the OTA inputs by moving three pins of the OTA instance in the netlist (`measure/stab.py`, a command bench), Tian's probes, one margin computation for the four loops | stab.pm_*, fc_*, GBW, DC gain, peak loop gain, output CM and CMC levels | 32 to 39 s |
| psrr | both OTAs in their integrating configuration, CMFB reset as its switched-capacitor resistor | psrr.psrr_db | 2 to 7 s a run |
| startup | bias block, 100 us supply ramp | startup.t_start_us, BIAS_OK level and current | 11 to 12 s |
| bias | bias block, PD release and kicks | bias.t_wake_us, bias.ipd_ua, levels | 7 to 8 s |
| otaon | OTA1 in int1's configuration, turn-on from the cut state (a design aid: no row reads it, so `signoff run` skips it) | otaon.t_on_ns, recovery times, CM error | 8 s |
| op | the stab bench's operating point (same harness and VCMB, no probes): gm/ID, Vds - Vdsat and region of every device of both OTAs (their supply switches included) and of the bias block, read from PSP's operating-point quantities by name (`measure/op.py`, a command bench; a design aid: no row reads it) | a table a block in the run's op_table.txt; op.op_*_headroom_mv, op_*_triode | 22 s at tt (`signoff sim`) |
| clk | clock generator with comparator, 4.1 us with the reset released at about 1 us; edges timed by `measure/edges.py` | clk.nonoverlap_ns, shunt hold, bottom-plate delay, P1D timing, decision time, power | about 1.4 min |
| comp | comparator alone (not in CI: its deck uses only VDDD, so `signoff` refuses it across corners) | comp.t_dec_ns, kickback, offset | about 1 min |

The settle, wake, pd and order benches ramp both supplies, the inputs, the references and PD
together in 200 ns from 0 V, so that the operating point at the start is the all-zero state at
every corner. The dc and transfer benches ramp the supplies in the same way, but their inputs
and references hold their levels from time zero, and their operating point at ss_cold comes
only by ngspice's transient fallback (open: `doc/notes/bench-start-state.md`). Each
whole-modulator bench feeds the inputs through 1 kOhm and the references through
100 Ohm with 1 nF at each pin, and clocks through 50 Ohm with 1 ns edges. The dc and transfer
records are refused when RST rises again after its release or DOUT changes later than 50 ns
after a CLK rise.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file, `lovis_BLOCK.sp`, sizes with their reasons |
| benches/ | ngspice decks, one a figure group |
| measure/ | bitstream mean and power, settling error, wake-up time, clock edge timing, edge order in the whole modulator, SNDR, loop margins (stab) and the operating-point table (op) with their ngspice runs: product code with tests |
| model/ | the ideal loop used to choose the coefficients; the behavioural model will start from it |
| sizing/ | table decks and the sizing script |
| layout/ | the gdstk script of the drawn first integrator |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the pending list |
| tests/ | unit tests; `tests/faults/` holds the planted faults |
| doc/ | the design review of the plan (`doc/design_review.rst`), the review results (`doc/review.md`) and design failure notes (`doc/notes/`) |
