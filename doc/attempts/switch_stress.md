# Switch stress: three attempts

The row switch_stress asks that no device of the bootstrapped sampling switch sees more than the corner's supply across any pair of its terminals, with a full-scale input. The settle bench prints the supply less the largest such voltage after the first track as switch_margin_mv. All figures are from the schematic.

While the switch is off, the pass device, the top-plate switch, the gate protection and each inverter of the switch hold exactly the supply across one pair of terminals, so the best possible figure is 0 mV. Every edge then couples some node a few millivolts past a rail through the overlap capacitance of the devices that hold it. The clock generator's own outputs overshoot their rails by 24 to 38 mV by the same measure (copy of the settle deck that writes its waveforms, `build/dbg/fin2_tt`).

| Attempt | Change | Worst figure | Runs |
|---|---|---|---|
| 1 | First cut: bootstrapped switch with plain inverters on TRACK | 2.21 V across Xtbufn and Xtbufp at ff_cold with 1.98 V supply, about −230 mV | first-landing review, ff_cold |
| 2 | cbg checked too; cbg, trackb and tracki loaded; Xgoff and Xpass weakened; TRACK edge slowed | −8 to −18 mV over the five corners | `build/signoff/h2_settle_*` |
| 3 | Xpon and Xpoff at 0.42 µm, Xcbgn at L = 0.5 µm with 290 fF on cbg, Xcbot at 20 µm, 100 fF on trackb and tracki, 150 fF on TRACK | −3.9 to −5.8 mV at the five corners, −2.9 to −7.4 mV at the crossed corners | `build/signoff/v1_settle_*`, `build/signoff/v1x_settle_*` |

Three further changes were tried in a scratch deck and not kept, because each moved stress elsewhere: the pgate capacitor tied to the bottom plate (1.64 V on Xgprot at ss_cold), a slower tracki or heavier pgate (up to 66 mV over the supply at ss_cold), and 140 fF on cbg (62 mV over the supply on Xpass at ss_cold). The row stays pending with its best figure, −3.9 mV at ff_hot and −5.8 mV at ss_cold being the range at the locked corners.
