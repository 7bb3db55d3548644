# First read after start-up missed at ss_cold

## Symptom

In the slice at ss_cold a degraded cell with a fall of 3.08 times the healthy one was written once and read three times, with healthy reads between. ERR was 0 in the first read and 1 in the next two, with the same bitline fall in each. The trip search, which runs every trial as a fresh write and read, therefore measured 3.50 where the steady state tripped near 2.7. At 105 C the first read was flagged.

## Cause

The first replica's low-point copy starts with three stacked minimum PMOS, whose two inner nodes (`d1s1`, `d1s2`) float whenever the replica is high. They are charged to VDDM only when the replica falls below V_L, which happens in a read that starts the first replica. At -40 C the off devices leak so little that the nodes keep that charge for many cycles. After the operating point they sit low, so the stage has to charge them before `d1` can rise.

Saving the pulse detector's nodes over three reads showed identical rest levels (0.716 V), identical replica falls (V_L passed within 10 ps) and identical detector pulses in read 1 and read 3, while `d1` rose 100 ps later in read 1 (18.770 ns against 18.666 ns after the rising edge, scale 3.0). The first replica's delay, and so D, was 82 ps longer, and the latch saw too little overlap to set.

## Fix

A 0.15/0.13 um PMOS on each inner node of the copy's PMOS stack connects it to VDDM while CLR is high (gate on `clrb`), so the stage starts every read from the same state. The second replica's low-point load and the error register's replica load got the same devices, the latter gated by its clock. The NMOS stacks need none, because a high input drains their inner nodes in every precharge.

After the fix the same three-read run gave ERR 1, 1, 1 at scale 3.0 and at scale 2.6 (2.66 times the healthy fall), with `d1` within 1 ps from read to read. The start-up bench (`benches/startup.tcl`) ramps the supplies with CLK high and finds ERR valid from the first read (`startup_cycles = 2`, the write being cycle 1) at ss_cold.

## Remaining history

The detector's own low-point stage has the same floating nodes, set by the last full fall of its bitline. Every write of the monitored value and every read that discharges the bitline sets them, so the first read after a write is covered. After a long time without such a fall they can sag at high temperature, which slows the detector's low-point path and makes the pulse longer, so the monitor flags earlier, never later.
