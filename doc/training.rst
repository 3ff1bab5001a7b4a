Training and ZQ calibration
===========================

The logic that runs these loops is not built yet. This page holds the rules it must follow, so that the logic, its twin and its bench are built to them.

ZQ calibration
--------------

ZQ calibration is a successive approximation on the 5-bit pull-up code against the 240 Ohm bench resistor, at an output of VDDQ/2. The pull-down code follows against the calibrated pull-up replica. Each decision is taken on an even number of comparator samples with the inputs swapped on alternate samples, and a final half-step decision rounds the code to the nearest value.

A comparator offset larger than the true difference makes every pair of swapped samples tie, so voting alone cannot cancel it. The whole search is therefore run once in each swap state, and the two end codes are averaged. The twin returns raw comparator decisions that include the offset and the swap, not averaged thresholds.

A search that ends at code 0 or 31 with the comparator still on the wrong side keeps that end code and raises a saturation status. A comparator that never answers within the time-out raises a time-out status and leaves the reset code.

Deskew training
---------------

Training runs in four steps, with all eight DQ in parallel and a vote counter each.

1. ZQ pull-up, then pull-down.
2. Centred strobe, PRBS7 on every DQ: word alignment (bit slip) of each DQ against the known sequence.
3. Edge-aligned strobe, PRBS7: on each transition of the known sequence the sampled value says early or late. Each DQ picks the coarse tap whose fine span holds the flip, then binary-searches the fine code on the vote.
4. Centred strobe, PRBS7 check of every DQ.

In edge-aligned mode a DQ sampled 60 ps early reads bit n and one 60 ps late reads bit n-1, and both are clean PRBS7. Realigning words there would slip both to the known sequence and remove the early or late reference. The strobe and the deserialiser's divider therefore restart at a fixed word phase, each DQ's bit slip found in step 2 is carried into step 3, and words are realigned only in centred mode. The twin returns serial bits, so the logic bench sees the same hazard.

The strobe phase changes only while the strobe is parked. The deserialiser's divider and the receive FIFO's write side are held in reset across each change and released together. A DQ whose search finds no flip keeps the end code nearest to it and raises its own failure status. Every loop has a time-out in cycles.
