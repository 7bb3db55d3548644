# Widened replica copies moved the trip point

## Symptom

To cut the mismatch of the trip ratio, the first stages of the replicas' copies (the low-point copy and high-point load on the first replica, the high-point copy and low-point load on the second, and the error register's copy) were made twice as wide at the detector's ratios. On the block trip search (`benches/blocks/trip_blocks.sp`, schematic) the trip ratio rose from 2.03 to 2.82 at tt and from 2.72 to 3.40 at ss_cold with the four-inverter skew. A second try kept the added gate area off the replica by shortening the NMOS gate capacitor from 0.9/0.9 to 0.9/0.6 um and put a dummy copy of the second stage on each widened output, so the stage lag stayed as drawn. With the six-inverter skew it gave 3.14 at tt against 1.83 without the widening.

## Cause

Most of the replica's charge sits in gates that are in inversion at the 0.7 VDDM rest level, the NMOS gate capacitor and the copies' NMOS. The copies' PMOS gates are nearly off there and add little. Moving gate area from the NMOS capacitor to the copies therefore changes both the total load and the rest level set by the charge share, and wider first stages also move their switching points away from the detector's through the narrow-width shift of the 0.15 um devices.

## Status

The copies are back at the detector's sizes. A widened copy has to be matched to the detector's switching points on `benches/blocks/detector.sp` first (two parallel copies of the drawn stack rather than wider devices), and the replica load and rest level set again on the delay bench, before the trip ratio is centred. Until then the trip ratio's mismatch stays as the design review estimated.

The parallel copies were tried later and hold the switching points, but they cost 14 to 20 fJ per column read that the monitor power does not have (note Matched replica copies broke the monitor power).
