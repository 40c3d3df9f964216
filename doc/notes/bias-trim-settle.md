# Bias block cut to 35 MOS: settling and wake-up worse at ff_hot (not adopted)

What was tried: the bias block cut from 53 to 35 MOS to lower the whole modulator's simulation
cost. The slew boost and its control (13 MOS and a capacitor) gave way to output branches at
three times the load convention's current, so that VBP and VCMB slew back from VDDA after PD on
their own; the headroom detector became one long, fully-on pmos against a core copy; VBN's
branch became a copy of the VBP diode; the second PD inverter and two clamps went.

What it gave (schematic, `signoff sim`, bias block variant in the whole modulator otherwise as
landed): the bias, startup and pd rows held at tt, ss_cold and ff_hot (bias.t_wake_us 2.75,
3.54 and 2.08 us; BIAS_OK at 87 to 91% of the current; pd.ipd_ua 0.18 at ff_hot), but
settle.err_pct at ff_hot rose from 0.45 to 0.81% (limit 0.5%) and wake.t_wake_us at ff_hot from
11.9 to 12.9 us. The bias current rose from 11.8 to 26.6 uA at tt, about 18 uW more.

Cause: not traced. The settle and wake runs differ from the landed ones only in the bias block;
the likely path is the bias lines' behaviour after reset (stronger diodes, no boost), which
moves OTA1's operating point in the first phases. The cost saved was small: 18 of 362 MOS, about
5% of the PSP evaluations a cycle.

Fix: none adopted. The landed bias block stays; its 53 MOS are counted in the run's cost.

A later cut of 37 MOS added a two-device boost on VBP only, gated by the current detector with
its own footer, and doubled the detector's area for its trip point under mismatch. In design
runs (schematic, 40-cycle profiles and signoff sim of the block benches) its PSP evaluations a
cycle were 3.9 to 4.8% below the landed cells at the three corners. The startup, bias, pd, psrr
and stab rows held, with the worst PSRR mismatch sample at 51.8 dB (ss_cold), the bias current
28.9 uA at tt and its power-down leakage 0.184 uA at ff_hot. wake.t_wake_us came out at
3.15/3.40/2.65 us at tt/ss_cold/ff_hot, by the earlier wake rule, under which OTA1's steady
common-mode pattern (several mV from cycle to cycle) decided which phases counted as settled, so
that figure shifted with small changes anywhere in the modulator (`wake-cm-pattern.md`). The settle bench and the
nine whole-modulator runs were not made with this cut, so it is not adopted either.
