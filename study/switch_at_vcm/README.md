# Column switches at VCM

A column reset or gain switch passes VCM = VDD/2, where a transmission gate
of standard devices has the least drive. The deck `switch_at_vcm.sp` holds
both sides of a small switch at VCM with the gates fully driven and prints
its resistance. `./run.sh` runs it at each corner below, on the kit's
combined models.

| corner | VDD (V) | nfet 0.42/0.15 with pfet 0.84/0.15 (kohm) | nfet_01v8_lvt 0.42/0.15 with pfet_01v8_lvt 0.84/0.35 (kohm) |
|---|---|---|---|
| tt, 27 C | 1.80 | 26.7 | 6.9 |
| ss, -40 C | 1.62 | 3372 | 46.2 |
| sf, -40 C | 1.62 | 57.6 | 8.3 |
| ff, 125 C | 1.98 | 5.2 | 3.9 |

The figures come from `./run.sh` on 2026-12-24. At ss_cold_low the
standard switch is near 3.4 Mohm, so a column would take microseconds to
reset, and a gain switch on the FBDDA's input gates would add a pole near
the loop's crossover. The low-threshold switch stays under 50 kohm there.
The column and readout switches must therefore be low-threshold devices or
have boosted gates, and they carry a resistance limit at VCM at
ss_cold_low.
