# tspc_div design failures

## No two-input correction gate exists for both lengths

The first plan put one AND or OR gate with a second state bit into the input of one stage, which is the usual way to make a Johnson counter self-correcting. An exhaustive check of the logic model over all 256 states showed that no such gate keeps both the 16-state and the 12-state cycle and also clears every illegal state. Stage 1 now loads majority(st0, st1, not st4). It is the same as st0 on every legal state of both lengths, and the worst illegal state reaches the legal cycle in 13 edges in /16 and 9 edges in /12.

## Majority pull-up network missing a term

The first netlist of the stage 1 mirror gate wired its pull-up as not-a and (not-b or not-c), which leaves out the not-b and not-c pair. The error was found by reading the netlist against the gate equation before the first run. The pull-up is now (not-a and not-b) or (not-c and (not-a or not-b)), the mirror of the pull-down.

## Duplicate instance name

The first netlist used the same instance name for a device of the stage 1 gate and one of the stage 1 flip-flop, and ngspice stopped with "device already exists". The flip-flop devices now carry their own suffixes (pre, ev, ec, up, dn, oc).

## Reset too short in the first run

A first transient held rst_n low for only four clk edges. Reset acts through stage 0 alone, so the count was not yet all zero at release, and the first fb period after release had 14 edges instead of 16. rst_n must stay low for at least 11 clk rising edges with the clock running (the logic model's worst case over all states). The benches hold it for 14 or 16 edges.

## Slow clock and fb buffers

With a 1/2 um clock buffer driving a 3/6 um one, and a 0.5/1 um inverter in front of the fb driver, the clk-to-fb delay was 365 ps at tt, of which each buffer took about 100 ps. The clock buffer is now 1.5/3 um then 4/8 um, the first fb inverter 1/2 um and the fb driver 2/4 um, with the stage 2 evaluation devices widened to 2 um. The delay is about 295 ps at tt.

## Settled-period check counted a settling period

The first version of the bench check started counting fb periods at the fb rise launched by the edge that reached the legal cycle. That rise ends an irregular period, so the check reported a 12-edge period in /16 after a mode change that the counter handled correctly. Counting now starts with the first fb rise launched from a legal state.

## First feedback edge came one clk edge after release

fb was first buffered from stage 0, which rises on the first clk edge after rst_n is released. The loop releases the divider on a reference edge, so each loop start began with the first feedback edge 0.35 to 0.85 ns behind that reference edge, far more than the loop's settling gear absorbs quickly. fb is now the complement of the last active stage (not st7 in /16, not st5 in /12), formed by one OAI21 gate on sel16, s5 and s7 ahead of the fb driver. fb is high in reset, falls half a count after release and rises on the 16th (or 12th) clk edge after release, one whole feedback period later. The gate selects with sel16 alone and relies on stage 7 being held low in /12, so a sel16 change can't glitch fb through a skewed select.

## Switching check counted no period after a change

The first sel16 switching plan waited for only one fb rise after each change before moving on to the next phase to leave. No whole fb period therefore fell after the first feedback cycle of any change, and the check on wrong periods passed with nothing to judge. The plan now runs one feedback cycle of the new count, then two fb rises and one edge more, and the check fails when a change is followed by no whole period. The run grew from 572 to 1384 clk edges.
