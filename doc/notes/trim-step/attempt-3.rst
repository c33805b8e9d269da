Trim step, attempt 3: adder 1:2, conductance ladder with G15 = 8 dg
===================================================================

The adder was made 1:2 (diode at 5 uA, P_C at 20 uA, C2 doubled), so that most of X2 tracks the bias and f0 follows the trim across the whole span, and the conductance ladder was set with G15 = 8 dg. The largest step reads 6.54 % at tt, 5.99 % at slow_cold and 7.27 % at fast_hot, at codes 14 to 15, with the core drawn and extracted (full run of ``make test``), and 7.45 % at the crossings of ss with res and cap low (``make crossings``, core extracted). This is the best figure. A search over series and conductance ladders, with and without a fixed series part, found no 4-bit ladder with less than about 5.9 % at tt that keeps the span at every corner. f0 after trim holds at 2.73 % at most against 4 %.
