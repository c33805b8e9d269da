Trim step, attempt 1: series ladder
===================================

The trim was a series ladder of res_high_po units spanning 0.72 to 1.56 times the default R, with the output adder at 1:1. The span failed before the step could be judged, because f0 at code 15 read 0.78 times the default-code f0 against at most 0.70 (trim bench, schematic of the first circuit). X2 carries the fixed sensor bias, so f0 moves only about 0.8 times as much as 1/R, and the series ladder's top codes give the smallest change. The ladder was replaced by a conductance ladder.
