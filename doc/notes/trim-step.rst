Trim step above 6 %
===================

The largest f0 step between adjacent codes is held to 6 % by a row of this project, so that the picked code lies within 3 % of 1 MHz. On the schematic of the first circuit the trim bench read 6.54 % at tt, 6.03 % at slow_cold and 7.22 % at fast_hot, in every case at codes 14 to 15. The datasheet's row table gives the current figure of row trim_step, and the page "Crossings of the corners" lists the crossings at which it is missed. The row stays unmet and is listed as open.

Attempts
--------

Each attempt has a record of its own ("Trim step, attempt 1" to "attempt 3"), which the row trim_step lists as out of reach.

1. Series ladder of 0.72 to 1.56 times the default R, adder 1:1. The span failed before the step could be judged (0.78 times at code 15).
2. Conductance ladder, G(0) = 1.45 and G(15) = 0.60 of the default, adder 1:1, then G(15) lowered to 0.40 to reach the span. The step read 6.5 % at slow_cold to 7.0 % at fast_hot.
3. Adder 1:2 and conductance ladder with G15 = 8 dg. The step read 6.0 % to 7.2 %, the schematic figures above.

Analysis
--------

A 4-bit ladder that is linear in R or in G gives steps that are uniform in R or in G, not in f0. The sensitivity of f0 to R falls from about 0.88 at code 0 to about 0.54 at code 15, so the steps of a conductance ladder grow from about 4 % at code 0 to about 6.4 % at code 15 at tt. A fit of f0 against R at tt and a search over series and conductance ladders (with and without a fixed series part) found no 4-bit ladder with less than about 5.9 % at tt that also keeps the span at every corner, and the fast corner adds about 10 % to each step.

On the schematic of the first circuit, the codes that the three corners picked (7 at tt, 2 at slow_cold and 11 at fast_hot) sat where the steps were 4.9 %, 4.1 % and 6.4 %, and the f0 error after trim was 0.96 %, 1.87 % and 2.81 % against the 4 % of the specification.

The trim bench's log gives the picked codes, and the datasheet's row table gives the current f0 error after trim in row f0_trimmed.
