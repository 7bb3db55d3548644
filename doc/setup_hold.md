# Input setup and hold

EN, WE and A[3:0] are held by latches in the control block and D by the data latch of each write driver. All of them are transparent while LCLK is low and close when LCLK rises, a few gates after CLK. The setup and hold limits are therefore set by the delay from CLK to LCLK against the delay from each pin to its latch.

The block bench `benches/blocks/setup_hold.sp` has two copies of the control block, the row decoder, a write driver and a precharge, loaded as in the slice. Every input is driven through 200 Ohm with 100 ps edges, like CLK. In the setup copy every input rises a time ts before one rising edge of CLK and falls ts before the next, and the latch must hold the new level just before each falling edge. In the hold copy every input is 1 at one rising edge and falls th after it, then is 0 at the next and rises th after it, and the latch must hold the level it had at the edge. Offsets are the time between the 50% points of the input and of CLK, swept from 450 ps to -150 ps in 50 ps steps, and a figure is the last offset that passed before the first that failed. The true limit therefore lies up to 50 ps below each figure. A0 and A3 stand for the address bits.

Run on the schematic with

    make setup-hold

which is `signoff sim benches/blocks/blocks.toml setup_hold --corner tt,ss_cold,ff_hot,sf_hot,fs_cold`, on commit dbc6dfd with its control block and strobe drivers. One corner takes about 280 s on one core.

| Pin | Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| EN | setup, ps | 50 | 100 | 50 | 100 | 50 |
| WE | setup, ps | 50 | 100 | 50 | 100 | 50 |
| A | setup, ps | 50 | 100 | 50 | 50 | 50 |
| D | setup, ps | -50 | -50 | -50 | -50 | -50 |
| EN | hold, ps | 50 | 50 | 50 | 50 | 50 |
| WE | hold, ps | 50 | 0 | 50 | 50 | 50 |
| A | hold, ps | 50 | 50 | 50 | 100 | 50 |
| D | hold, ps | 150 | 200 | 100 | 150 | 100 |

An earlier run on commit 7903b29, before the latch-clock driver was widened, gave the same setup figures within 50 ps and a hold of D of 150 ps at ss_cold.

## Stated limits

We state a setup time of 0.2 ns and a hold time of 0.25 ns for every input pin, against the 50% point of the rising edge of CLK. Both are at least 50 ps above the largest figure at the five corners. The benches change their inputs exactly 0.25 ns after each rising edge, so every macro bench runs at the stated hold limit. The longest hold is D's, because its latch is closed by the buffered LCLK, which rises after the internal latch clock of the control block.

The crossings outside the five corners have not been run on this bench.
