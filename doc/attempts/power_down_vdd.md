# Power-down vdd current attempts

The row power_down_vdd holds the vdd current of pll_analog, with en_bias and en_dco low and the logic's reset levels on its inputs, to 10 uA at tt. The row power_down_vdd_hot holds the same current to 50 uA at ff_hot, and the attempts below served both. Every figure comes from the power-down bench (`python3 -m bluetank.power_down --corner C`) on the schematic.

| attempt | what changed | run | vdd at tt | vdd at ff_hot |
|---|---|---|---|---|
| none | | the blocks before the first attempt | 606.9 uA | 1232.7 uA |
| 1 | heads on the divider's tap inverters, feet under the core's and the clock buffer's vcc dividers | the blocks after it | 123.8 uA | 216.4 uA |
| 2 | NMOS feet on en under the coarse bank's vmid divider, the fine bank's two channel-node dividers and the core's swlow divider | commit 8e456fd, run folders build/h_pd/pd_after_tt and pd_after_ff_hot | 1.39 uA | 22.7 uA |

Attempt 1 left the four vdd dividers of the oscillator on, at 122.4 uA of the 123.8 uA at tt. Attempt 2 meets both rows. Its sizing, the move of the enabled operating point and the oscillator's start from power-down are in Power-down failures, section Dividers on vdd that stay on.
