Text in the layout picture
==========================

The first pictures of the macro written by ``layout/plot_layout.py`` had the block names starting at each block's centre instead of centred on it, so ``input_buffer`` ran over the ``iin`` pin name beside the right edge. Asking for a resolution of 0.6 to get slightly smaller text changed nothing.

Cause
-----

KLayout draws annotation text in a bitmap font. It doubles the font at a resolution of 0.5 or less and draws it at its own size above about 0.67, with nothing in between, so the text is 14.7 pixels a character or 7.7 pixels, which is too small to read. A ruler of no length ignores its alignment and writes its text to the right of its point.

Fix
---

The script renders at a resolution of 0.5 and sizes its margins from 14.7 pixels a character. Each block name is a ruler a hundredth of a pixel long, centred on the block and moved inward where a long name would leave the cell. Pin names are spread along the bottom and top edges to the longest name's width apart, and along the sides to 1.4 lines apart.
