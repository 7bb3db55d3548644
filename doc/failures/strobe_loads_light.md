# The slice under-loaded the strobes

The slice lumps the other 15 columns' load on each strobe into one capacitor. The first values were estimates (45 fF on CLR, 60 fF on SAE), and CLR in particular was light by about a factor of three, so CLR's release before the rising row was never shown at the real load.

`benches/blocks/strobe_loads.sp` now measures one column's load on each strobe as the charge that one rising edge draws from its source, over the swing, with the column at rest in its low-phase state (`signoff sim benches/blocks/blocks.toml strobe_loads --corner CORNER`, schematic). The largest value is at ff_hot:

| Strobe | One column, fF | Slice load (15 columns and 7 fF of wire), fF | Before, fF |
|---|---|---|---|
| SAE | 3.5 | 59 | 60 |
| CLR | 9.6 | 152 | 45 |
| ECLK | 4.4 | 73 | 35 |
| RD | 3.1 | 54 | 25 |
| LCLK | 2.2 | 40 | 35 |
| ARM | 2.0 | 38 | 45 |
| WEN | 1.6 | 31 | 25 |
| PCHB | 1.8 | 6 (wire only) | 6 |

PCHB keeps its wire alone because the slice already holds the 15 precharge blocks of the critical row. SAE is light because each sense amplifier now takes SAE on a local inverter. With its enable switches on SAE directly, one column loaded SAE with 20.8 fF and the shared SAE edge grew to 266 ps at ss_cold.

Fix: the CLR driver went from 3/2 um to 6/6 um and the inverter before it (lclki) from 2.2/1.5 um to 3.5/2.5 um, the ECLK driver from 3/2 um to 5/3.5 um and the RD driver from 2.2/1.5 um to 3.5/2.5 um. `benches/blocks/strobe_lead.sp` runs the slice through readboth and measures, in every cycle, CLR at 10% falling against the far end of row 15 at 10% rising, and ECLK's capture edge against CLR's rise (`signoff sim benches/blocks/blocks.toml strobe_lead --corner CORNER`, schematic):

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| CLR released before the row rises, ps | 144 | 245 | 103 | 175 | 120 |
| CLR rises after the ERR capture, ps | 593 | 894 | 439 | 700 | 496 |
| SAE 10% to 90%, ps | 94 | 130 | 74 | 109 | 81 |
| CLK to SAE at 50%, ps | 835 | 1183 | 677 | 1063 | 667 |
| ARM 10% to 90%, ps | 110 | 154 | 84 | 123 | 95 |
| ECLK 10% to 90%, ps | 126 | 176 | 96 | 140 | 109 |

CLR leads the row by at least 103 ps (ff_hot), and the capture keeps at least 439 ps of hold against CLR. The control and decoder block bench keeps its own lumped loads and was not rerun.
