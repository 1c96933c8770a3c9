# Setup slack of the logic at 125 MHz

The setup_slack row asks for no negative setup slack at the slow and fast corners with a 5% derate, on the
layout of pll_ctrl that the stock OpenROAD flow routes (`make flow`, timed with one corner's Liberty loaded
at a time).

## Attempt 1: both outcomes of the decision computed ahead

The first run of the flow, on the RTL of commit fab42ec, routed clean and read −4.384 ns at the slow corner
(TNS −555.8 ns) and +0.173 ns at the fast corner. The worst paths ran from the decision, which the logic
captures on the falling edge, through the filter's saturating adds, modulator and thermometer into the
fine code, with half a period to do it. The filter's full-cycle paths from the boost count and the gain
shifts into the integrator also missed.

The RTL of commit fdb2438 computes every register's next state for both decisions from registered state and
lets the captured decision select one just before the flip-flops, registers the gains from the next gear,
boost and shifts, folds the two saturating steps into one, and splits the wide sums (doc/failures/logic.md).
Its behaviour is the same cycle for cycle. On it the flow reads −0.608 ns at the slow corner and +0.227 ns
at the fast corner (`make flow`, flow scripts of commit 6d76f82, and the flow bench of the CI check on commit
8c78762 gives the same). Every register path meets, with +0.355 ns
at the slow corner at worst. The one failing endpoint is the output div_rst_n, which must reach the divider
within 1 ns of the reference edge and leaves the logic 1.508 ns after it: 1.034 ns of clock-tree insertion
delay, then the register and the output buffer.

The remaining miss is the clock tree's latency, which a faster datapath cannot remove.

## Attempt 2: the release register off the balanced tree

flow/io.tcl keeps the div_rst_n pin beside the clock pin, and flow/post_cts.tcl, once the tree is built,
moves the one register that drives div_rst_n onto the clock pin's own net and places it beside the two
pins before the flow repairs timing and legalises. Its clock then arrives after 0.08 ns in place of
1.03 ns, and div_rst_n leaves the logic 0.708 ns after the reference edge at the slow corner. The path
into that register starts at registers on the tree, about 1 ns later than its own clock, which costs the
short sequencer path that much setup and adds as much hold margin.

The flow bench of the CI check on commit 481d2e7 reads +0.192 ns at the slow corner and +0.384 ns at the
fast corner, with 0 route violations and +0.130 ns of hold. The row is met. That CI check failed on one
item only: signoff/pending still listed this row, under which nothing failed any longer. The next commit
removes the row; the whole check was not run again after it.
