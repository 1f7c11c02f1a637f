<!-- Written by datasheet/table.py from doc/datasheet_figures.csv. -->

| Parameter | Conditions | Min | Typ | Max | Unit | Where | Runs |
|---|---|---|---|---|---|---|---|
| Falling trip | calibrated at 27 C, code held, 0 to 70 C | 1.6119 | 1.6203 | 1.6232 | V | min ff_hot 70 C sample 4, max ss_cold 27 C | build/datasheet/trips_mismatch_ff_hot, build/datasheet/trips_mismatch_ss_cold, build/datasheet/trips_mismatch_tt, build/datasheet/trips_nominal |
| Rising trip | same runs | 1.6420 | 1.6494 | 1.6525 | V | min ss_cold 0 C sample 4, max ff_hot 27 C sample 2 | build/datasheet/trips_mismatch_ff_hot, build/datasheet/trips_mismatch_ss_cold, build/datasheet/trips_mismatch_tt, build/datasheet/trips_nominal |
| Hysteresis | same runs | 25.4 | 29.1 | 31.9 | mV | min ss_cold 0 C sample 4, max ff_hot 27 C sample 1 | build/datasheet/trips_mismatch_ff_hot, build/datasheet/trips_mismatch_ss_cold, build/datasheet/trips_mismatch_tt, build/datasheet/trips_nominal |
| Supply current, monitor mode | VDD 1.8 V, clock stopped, VCAL removed, code held by a stand-in for the logic | 53.7 | 81.1 | 303.4 | nA | min ss_cold, max ff_hot | build/datasheet/supply_current_ff_hot, build/datasheet/supply_current_ss_cold, build/datasheet/supply_current_tt |
| Supply current, monitor mode | each corner's own supply (1.70, 1.8, 1.95 V) | 53.0 | 81.1 | 398.3 | nA | min ss_cold, max ff_hot | build/datasheet/supply_current_ff_hot, build/datasheet/supply_current_ss_cold, build/datasheet/supply_current_tt |
| Supply current, monitor mode | VDD 1.2 to 1.95 V | 43.1 | 81.1 | 398.3 | nA | min ss_cold, max ff_hot | build/datasheet/supply_current_ff_hot, build/datasheet/supply_current_ss_cold, build/datasheet/supply_current_tt |
| Reset delay | 1.70 to 1.55 V step, 1 us edge, from the trip crossing | 3.17 | 3.17 | 6.17 | us | min tt, max ss_cold | build/datasheet/delay_ss_cold, build/datasheet/delay_tt |
| Reset delay | step to 5 mV below the falling trip | 12.8 | 12.8 | 29.8 | us | min tt, max ss_cold | build/datasheet/delay_ss_cold, build/datasheet/delay_tt |
| Reset delay | step to 100 mV below the falling trip | 2.07 | 2.07 | 4.26 | us | min tt, max ss_cold | build/datasheet/delay_ss_cold, build/datasheet/delay_tt |
| Shortest glitch that asserts reset | 1.70 V to 1.50 V, 1 us edges, time at the bottom | 1.0 | 1.0 | 3.0 | us | min tt, max ss_cold | build/datasheet/glitch_ss_cold, build/datasheet/glitch_tt |
| Trip noise at the supply, RMS (estimate from .noise) | 1 Hz to 1 MHz | 241 | 249 | 286 | uV | min ff_hot, max ss_cold | build/datasheet/noise_ff_hot, build/datasheet/noise_ss_cold, build/datasheet/noise_tt |
| RST_N released after power-up | EN tied to VDD, 100 kHz, 10 us ramp from 0 V | 0.400 | 0.410 | 0.430 | ms | min ff_hot 10 us ramp, max ss_cold 10 us ramp | build/datasheet/ramp |
| RST_N released after power-up | EN tied to VDD, 100 kHz, 1 ms ramp from 0 V | 1.170 | 1.220 | 1.280 | ms | min ff_hot 1 ms ramp, max ss_cold 1 ms ramp | build/datasheet/ramp |
| Current reference settled | after VDD passes 1.2 V, 10 us and 1 ms ramps | 0.0 | 34.9 | 45.8 | us | min ff_hot 1 ms ramp, max ss_cold 10 us ramp | build/datasheet/ramp |
| Area of irotrip_divider | 84.42 x 70.84 um, drawn |  | 5980 |  | um2 |  | build/layout |
| Area of irotrip_comparator | 75.06 x 55.57 um, drawn |  | 4171 |  | um2 |  | build/layout |
