.subckt irotrip_logic VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done

* HELD CODE
* The deck sets held_code (0 to 31) and held_at (seconds) as global params.
* There are no defaults, so a deck that forgets one fails on an undefined
* parameter. Every output is low until held_at, as after a reset, so a .op
* or .dc sees the same levels as with the logic in reset.
vtrim0 trim0 VSS pwl({held_at} 0 {held_at + 2n} {1.8 * (floor(held_code) - 2 * floor(held_code / 2))})
vtrim1 trim1 VSS pwl({held_at} 0 {held_at + 2n} {1.8 * (floor(held_code / 2) - 2 * floor(held_code / 4))})
vtrim2 trim2 VSS pwl({held_at} 0 {held_at + 2n} {1.8 * (floor(held_code / 4) - 2 * floor(held_code / 8))})
vtrim3 trim3 VSS pwl({held_at} 0 {held_at + 2n} {1.8 * (floor(held_code / 8) - 2 * floor(held_code / 16))})
vtrim4 trim4 VSS pwl({held_at} 0 {held_at + 2n} {1.8 * (floor(held_code / 16) - 2 * floor(held_code / 32))})

* SEQUENCER LEVELS IN DONE
vcal_mode cal_mode VSS 0
vhyst_en hyst_en VSS pwl({held_at} 0 {held_at + 2n} 1.8)
vhyst_force hyst_force VSS 0
vcal_done cal_done VSS pwl({held_at} 0 {held_at + 2n} 1.8)

.ends irotrip_logic
