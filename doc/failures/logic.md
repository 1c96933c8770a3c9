# Logic design failures

## Reset before the first clock edge

The reset testbench first held rst_n low from time zero and found 680 unknown output bits before the first clock edge. The asynchronous reset of every flip-flop acts on the falling edge of rst_n, and a net that starts at 0 has no edge. The testbench now drives rst_n from unknown to 0 at power-up, as a real reset does, and every output is known from then on. Note that a deck which starts rst_n at 0 still gets known outputs, but only from the first rising clock edge.

## Restart seen as already started

The testbench task that restarts the loop waited for div_rst_n to be high and returned at once while the previous run was still going, so the next case fed its signs to the old run. The restart takes effect one edge after the register write. The task now waits until it has seen the divider held in reset and then released.

## Sign pattern lost in Icarus

The period-six pattern was first read from a string localparam. Icarus 13 returns 0 when such a parameter is indexed, so every decision was early = 0 and no gear ever advanced. An unpacked array literal passed to a task with a dynamic array argument crashed vvp instead. The benches now compute the pattern from the cycle number or pass it as a string argument of '+' and '-'.

## Sign change across a restart

A mutation that counted a sign change against the last decision of the previous run went unnoticed, because every case happened to start with the same sign that the previous case ended on. The 7-change hand-on case now starts with the opposite sign, so the first decision of a run must never count as a change.
