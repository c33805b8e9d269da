Trim step, attempt 3: adder 1:2, conductance ladder with G15 = 8 dg
===================================================================

The adder was made 1:2 (diode at 5 uA, P_C at 20 uA, C2 doubled), so that most of X2 tracks the bias and f0 follows the trim across the whole span, and the conductance ladder was set with G15 = 8 dg. On the schematic of the first circuit the largest step read 6.54 % at tt, 6.03 % at slow_cold and 7.22 % at fast_hot, at codes 14 to 15. This is the best of the three attempts, and the datasheet's row table gives the current figure of row trim_step. A search over series and conductance ladders, with and without a fixed series part, found no 4-bit ladder with less than about 5.9 % at tt that keeps the span at every corner. Row f0_trimmed holds the f0 after trim.
