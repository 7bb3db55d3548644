# 3x cell decided too close to the capture at ss 1.08 V 105 C

## Symptom

A 3x cell's FLAG must set at least 0.5 ns and its DONE rise at least 0.3 ns before the capture at every corner and crossing. At ss 1.08 V 105 C (ss_hot) the capture bench gave FLAG 567 ps and DONE 203 ps before the capture for a read falling 3.00 times the healthy fall (`make err-capture`, commit e4b9968, schematic), and the slice gave FLAG 0.386 ns and DONE 0.020 ns before ECLK falls (`detect` in `make err-crossings`, fall ratio 3.008). ERR was 1 in every 3x read, through FLAG. At the other eleven corners the bench gave FLAG 1.25 ns (sf_hot) or more and DONE 0.94 ns or more before the capture.

Design review R45 recorded FLAG 0.84 ns and DONE 0.47 ns before the capture at ss_hot in the slice on commit 925971f. The pulse detector has since had its skew lengthened from six to eight inverters and its detector first stages and their copies enlarged and doubled (commit a1f8019). No run splits the lost lead between those changes.

## Cause

A copy of the case deck run at ss_hot with the cell at scale 3.3 (3.00 times the healthy fall, four reads, not kept) timed each step of the read against the capture. The four reads agreed within 7 ps, and the table gives the first.

| Edge | Before the capture, ps |
|---|---|
| PULSE rises (BL past V_H) | 2915 |
| LOW falls (BL past V_L) | 2118 |
| PULSE falls | 2032 |
| First replica past V_L | 788 |
| Overlap gate sets | 724 |
| FLAG | 571 |
| Second replica past V_H (`passed`) | 373 |
| DONE | 211 |

The first replica takes 2.13 ns from PULSE's rise to V_L, and the second replica, started behind the eight skew inverters, reaches V_H 1.66 ns after PULSE falls. LOW fell 2.1 ns before the capture, so `passed` sets DONE, and DONE trails it by the inverter and NOR that hold it one latch delay behind FLAG. At ss_hot the 3x fall (1.88 ns) and the replicas' delay are both at their longest, and the capture, 1.18 ns after the clock's fall, does not move out by as much.

## Fix

The trip ratio stays where the replicas and skew put it, so the fix moved the capture instead: ten inverters now hold back the low phase's latch opening, precharge, capture and clear together (note DONE of a 3x read at the capture at ss 1.08 V 105 C, commit 9181862). The case benches above ran on commit 324cc88, before that change. The leads after it are those of the rerun in the note Error register cases.

The slice's leads at ss_hot were about 0.18 ns smaller than the block bench's. Detect takes the capture at ECLK's fall, one inverter ahead of the register's `clkb` that the block bench uses, and the slice has its own strobes and wordline; the difference was not split between them.
