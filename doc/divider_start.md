# Divider start at the band edges

The quadrature divider has no reset and no start-up circuit. Its latches must leave their balanced
point by themselves whenever the clock runs, because after power-down the logic keeps its coarse code
and the oscillator comes back up with both latches balanced. The row divider_start of the sign-off
judges the start from balance at the lock code and at coarse code 64 of each corner and crossing.
The loop can pull the tank up to 1% off its target, so `make divider-start` starts the divider from
balance at codes eight coarse steps either side of the lock code, which lie just beyond that 1%, at
tt, ss, ff, ss_cold and ff_hot in both modes. It needs no row of its own, and runs outside CI.

Each run is the divider bench (`python3 -m bluetank.qdiv --coarse CODE`): the whole oscillator, clock
buffer, divider, feedback divider and detector, biased from the bias block, with no kick on the
latches, judged from 10 ns after the start. The target fails if any code does not divide or if a
corner's two codes do not reach both edges of the target ±1%.

## Band edges

This section is written by `make divider-start` (bluetank.divider_start), which ran the divider bench from balance at the coarse codes below, outside CI, on commit 853bac2, with the divider's merged extraction.

| corner | mode | coarse | tank | off target | result | division from | I swing | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 32 | 66 | 3.9447 GHz | -1.38% | divides | 1.12 ns | 0.673 Vpp | 30 |
| tt | 32 | 82 | 4.0550 GHz | +1.37% | divides | 1.10 ns | 0.668 Vpp | 31 |
| tt | 24 | 66 | 2.9619 GHz | -1.27% | divides | 1.07 ns | 0.709 Vpp | 26 |
| tt | 24 | 82 | 3.0407 GHz | +1.36% | divides | 1.02 ns | 0.709 Vpp | 24 |
| ss | 32 | 97 | 3.9357 GHz | -1.61% | divides | 1.62 ns | 0.465 Vpp | 29 |
| ss | 32 | 113 | 4.0601 GHz | +1.50% | divides | 1.59 ns | 0.457 Vpp | 28 |
| ss | 24 | 95 | 2.9614 GHz | -1.29% | divides | 1.75 ns | 0.554 Vpp | 23 |
| ss | 24 | 111 | 3.0506 GHz | +1.69% | divides | 1.70 ns | 0.554 Vpp | 20 |
| ff | 32 | 30 | 3.9515 GHz | -1.21% | divides | 1.11 ns | 0.748 Vpp | 35 |
| ff | 32 | 46 | 4.0473 GHz | +1.18% | divides | 0.54 ns | 0.746 Vpp | 34 |
| ff | 24 | 32 | 2.9646 GHz | -1.18% | divides | 1.08 ns | 0.771 Vpp | 29 |
| ff | 24 | 48 | 3.0335 GHz | +1.12% | divides | 1.05 ns | 0.769 Vpp | 30 |
| ss_cold | 32 | 90 | 3.9358 GHz | -1.61% | divides | 1.14 ns | 0.631 Vpp | 130 |
| ss_cold | 32 | 106 | 4.0560 GHz | +1.40% | divides | 0.57 ns | 0.623 Vpp | 111 |
| ss_cold | 24 | 91 | 2.9640 GHz | -1.20% | divides | 0.72 ns | 0.682 Vpp | 75 |
| ss_cold | 24 | 107 | 3.0517 GHz | +1.72% | divides | 0.71 ns | 0.679 Vpp | 106 |
| ff_hot | 32 | 36 | 3.9525 GHz | -1.19% | divides | 1.33 ns | 0.582 Vpp | 28 |
| ff_hot | 32 | 52 | 4.0510 GHz | +1.27% | divides | 1.83 ns | 0.578 Vpp | 29 |
| ff_hot | 24 | 37 | 2.9691 GHz | -1.03% | divides | 2.38 ns | 0.621 Vpp | 24 |
| ff_hot | 24 | 53 | 3.0391 GHz | +1.30% | divides | 1.67 ns | 0.621 Vpp | 22 |

| corner | mode | target ±1% reached by the codes |
|---|---|---|
| tt | 32 | yes |
| tt | 24 | yes |
| ss | 32 | yes |
| ss | 24 | yes |
| ff | 32 | yes |
| ff | 24 | yes |
| ss_cold | 32 | yes |
| ss_cold | 24 | yes |
| ff_hot | 32 | yes |
| ff_hot | 24 | yes |
