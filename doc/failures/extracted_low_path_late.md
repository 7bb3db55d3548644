# Error register's LOW path late on the extraction

On the drawn column's extraction every healthy read raises ERR at tt and ss_cold, because the error register's `none` never falls before the capture (`make extracted-reads` on commit 6bf9a56, extracted layout; times from the capture, taken from the bench's traces of the healthy read of 0).

| Corner | LOW_T falls | go rises | gor rises | `none` | ERR |
|---|---|---|---|---|---|
| tt | -2.71 ns | -2.22 ns | +1.20 ns | stays high | 1 |
| ss_cold | -1.69 ns | -0.83 ns | never | stays high | 1 |

At tt the five stacked skew stages take 3.42 ns from go to gor and end 1.20 ns after the capture, so the register's replica never discharges. At ss_cold go falls 0.41 ns after the capture, when the clock's fall resets it, and gor never rises.

## Cause

The chain was matched to the pulse detector's delays on the schematic, where it took about 1 ns. Its stacked minimum devices are the weakest drivers in the column, and on the drawing each of their outputs carries 10 to 14 fF of wire: go 13.8, g1 11.6, g2 10.2, g3 10.8 and g4 10.4 fF (`make wire-report`).

## Fix

Drop the matched delay. ERR = RD and (FLAG_T or FLAG_C or not (DONE_T xor DONE_C)), with DONE raised by each pulse detector once its own comparison is decided, as the monitor's architecture now states. The reads bench then probes `done_t` and `done_c` in place of `xerr_none`, and `make extracted-reads` must show ERR low in every healthy read at tt and ss_cold.
