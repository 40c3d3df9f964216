# Comparator: a decision made under reset written when RST falls

What failed, in two steps (schematic):
- with RST opening a series pmos in the tail, RST rising in the middle of a decision (comp
  bench at tt, RST at 2.4 us while O2 held its decision) left D and DB at 0.11 and 0.10 V
  50 ns later: the latch's clear fought the write that O2 still held, until CKC fell;
- with RST only blocking the raise of D, the clk bench at tt failed its first-cycle check
  ("D reaches 1.218 V, above its reset level, in the first cycle"): the comparator decides in
  the first P1 while RSTC is high, and when RSTC falls at the CLK fall, about a nanosecond
  before CKC does, the held decision was written into D.

Cause: RSTC falls on C's fast edge, CKC on the slower CBS path, so a decision made under reset
outlives the reset.

Fix: RST holds O2 low (with an always-off twin on O1 for balance, `comp-hysteresis.md`), so
every decision under reset is O1's and agrees with D cleared, and one already made holds when
RST falls; RST also clears D directly for the time before the first decision. The clk bench
then passes at tt, ss_cold and ff_hot, and the comp bench's reset check (d_reset_ok) holds at
all three corners. DONE now also rises in the first P1 after reset, with D at 0, instead of the
time-out raising P1D.
