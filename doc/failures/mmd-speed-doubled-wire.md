# Divider speed at doubled wire loads

`make margins` ran `mmd_stream` at slow_hot with 0.3 fF on every local net (scratch run at 2ca752c, 123.6 CPU-seconds, schematic). `mmd_speed` came out at 4.8 GHz against at least 7. At 7 GHz the two steady counts of 15 read 14 (counts 14 14 16 16 16 against the words 15 15 16 16 16), while the points at 3 and 9 GHz counted right and the MASH stretch at 4.8 GHz had no miscount. At 0.15 fF the same bench met the row at slow_hot with no margin on its grid (7 GHz, CI run at 69a6097).

A miss at 7 GHz with a pass at 9 GHz points at a race between the modulus control and the clock phase of one cell, not at the cells' top speed. The cells and the extension were not changed here, and the bench's circuit stays as it is. The 7 GHz point lies above the fastest band at slow_hot over every coarse step (5.92 GHz), so a part does not run the divider there in use, but the row asks for 7 GHz and is missed.

The same bench at slow_hot with 0.2 fF met the row (7 GHz, 108.4 CPU-seconds) but miscounted one period at the change of word (speed_switch_miscounts = 1), and with 0.25 fF it missed as at 0.3 fF (109.9 CPU-seconds, scratch runs). The count therefore breaks between 0.2 and 0.25 fF a net. Not yet tried: a look at the failing cell's mod and clock edges in the stream deck's waves.
