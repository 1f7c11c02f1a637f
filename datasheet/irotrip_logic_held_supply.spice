.subckt irotrip_logic VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done

* HELD CODE AT THE SUPPLY
* The same levels as the held-code wrapper in logic/, but every high output follows VDD. A fixed
* 1.8 V level leaves the kit buffers' pMOS partly on at a supply above 1.8 V, and their current would
* count as the monitor's. The deck sets held_code (0 to 31) and held_at (seconds), with no defaults.
* Every output is low until held_at, as after a reset; a negative held_at holds the code in .op.
btrim0 trim0 VSS v = v(VDD, VSS) * (floor(held_code) - 2 * floor(held_code / 2)) * min(max((time - held_at) / 2e-9, 0), 1)
btrim1 trim1 VSS v = v(VDD, VSS) * (floor(held_code / 2) - 2 * floor(held_code / 4)) * min(max((time - held_at) / 2e-9, 0), 1)
btrim2 trim2 VSS v = v(VDD, VSS) * (floor(held_code / 4) - 2 * floor(held_code / 8)) * min(max((time - held_at) / 2e-9, 0), 1)
btrim3 trim3 VSS v = v(VDD, VSS) * (floor(held_code / 8) - 2 * floor(held_code / 16)) * min(max((time - held_at) / 2e-9, 0), 1)
btrim4 trim4 VSS v = v(VDD, VSS) * (floor(held_code / 16) - 2 * floor(held_code / 32)) * min(max((time - held_at) / 2e-9, 0), 1)

* SEQUENCER LEVELS IN DONE
vcal_mode cal_mode VSS 0
bhyst_en hyst_en VSS v = v(VDD, VSS) * min(max((time - held_at) / 2e-9, 0), 1)
vhyst_force hyst_force VSS 0
bcal_done cal_done VSS v = v(VDD, VSS) * min(max((time - held_at) / 2e-9, 0), 1)

.ends irotrip_logic
