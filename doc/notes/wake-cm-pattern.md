# Wake-up at ff_hot: a steady common-mode pattern counted as unsettled (measurement fault, fixed)

What failed: the wake bench gave 11.9 us for both wake-ups at ff_hot (limit 10 us), and the
documents put it down to OTA2's output common mode drifting for microseconds after release.

Cause: the measurement, not the circuit. The first integrator's output CM at the end of each P1
moves with the integrator's state, in a pattern that repeats with the loop's bits (eight cycles
at the bench's 0.25 FS input). At ff_hot, where OTA1's CMFB has little loop gain, its last 16
phase ends of a window span 8.8 mV, 31 to 40 mV below VCM. The old rule of `measure/wake.py`
counted an integrator as settled once every later phase end stayed within 5 mV of the median of
the window's last five, so each large state of the pattern failed it, and the figure was the
time of the last large state before the window closed: OTA1 set it. OTA2's CM, about 110 mV
below VCM, stayed inside its own band (5.3 mV wide) from 1.15 us after PD's fall; it never
drifted. The bench's tests had no case of a steady pattern, so the fault went unseen.

Fix: the rule of `measure/wake.py` now takes the band of the window's final 16 phase ends (their
least to their largest) widened by 5 mV, and asks that the mean of every eight consecutive phase
ends stays within 2 mV of its final value, so that a drift under the pattern still counts as
unsettled. `tests/test_wake.py` has the cases: a fixed 14 mV pattern from the first phase is
settled at once, the same pattern drifting 10 mV over 8 us is not, and a window too short for
the final band fails. The circuit and the deck are unchanged.

The records of `signoff sim` of the wake bench (committed cells, schematic, 2026-12-24), read by
both rules, each integrator's settled time after PD's fall in the first / second wake-up, us:

| corner | OTA1, old rule | OTA1, present rule | OTA2, old rule | OTA2, present rule | VBP | wake-up |
|---|---|---|---|---|---|---|
| tt | 2.40 / 2.40 | 2.40 / 2.40 | 2.65 / 2.65 | 2.65 / 2.65 | 2.65 | 2.65 |
| ss_cold | 2.40 / 1.90 | 2.40 / 1.90 | 2.65 / 2.15 | 2.65 / 2.15 | 2.65 | 2.65 |
| ff_hot | 11.90 / 11.90 | 1.90 / 1.90 | 1.15 / 1.15 | 1.15 / 1.15 | 2.65 | 2.65 (was 11.9) |

The static offset of the CM from VCM (OTA2 about 110 mV low at ff_hot, review W4) is a separate
fault and stays open (`ota-output-cm.md`).
