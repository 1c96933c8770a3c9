# Power-down failures

## Analog part drawing 0.6 mA with both enables low
With en_bias and en_dco low, pll_analog drew 0.607 mA from vdd and 0.137 mA from vcc at tt. The four self-biased tap inverters in qdiv rested at their threshold and conducted, and the core's base bias divider and the clock buffer's base and clock common-mode dividers on vcc had no switch.

Each tap's first inverter now has a PMOS head that opens when disabled, and its input is pulled to vss, so the 50 kOhm bias resistor carries no current and every stage rests at a rail. The vcc dividers each have an NMOS foot under their long leg. The core drives its foot from en through a vdd to vcc level shifter of the band shifter's sizes. Neither qdiv nor dco_buf has an enable pin, and dco_buf has no vdd, so each takes its enable from its own bias line: a 1u/0.5u NMOS copies a quarter of the reference current against a 0.15u/10u PMOS pull-up, and with the bias off the line rests near vss (16 mV at ff and 125 C) and the pull-up wins. The sense costs 0.6 uA from vdd and 1 uA from vcc while enabled.

Power-down bench (bluetank.power_down), schematic, the blocks before and after the change, with the bias block of the same commit:

| corner | vdd before | vcc before | vdd after | vcc after |
|---|---|---|---|---|
| tt | 606.9 uA | 137.4 uA | 123.8 uA | 0.16 uA |
| ff_hot | 1232.7 uA | 195.5 uA | 216.4 uA | 15.8 uA |

At ff_hot the vcc current is leakage. Of the 15.8 uA, 10.1 uA flows in the core: with its foot open the base bias rises to vcc, and the core pair passes the leakage of the 240 um tail devices. Note also that ckp and ckn rest at vcc in power-down, so the divider's clock gates see vcc to vss, inside the thin-oxide limit at every corner.

The enabled operating point moves by 1.3 mV on the core's base bias, 1.5 mV on the buffer's base bias and 1.1 mV on the clock common mode, and the tap's bias point falls by 3 mV (operating point of pll_analog with both enables high, tt).

## Feedback divider drawing 54 uA with its clock held high
The first version opened a foot under each tap's first NMOS and pulled the input to vdd, which left div2 high. The TSPC divider then drew 53.5 uA at tt with its clock held high and rst_n low, against 1.2 uA with the clock low. The taps now use a head and a pull-down, so div2 rests low.

## Dividers on vdd that stay on
After the change, the remaining vdd current is almost all in four resistor dividers with no switch: the coarse bank's vmid divider (28.3 uA at tt, 45.0 uA at ff_hot), the fine bank's two channel-bias dividers (31.4 uA each at tt, 49.9 uA each at ff_hot) and the core's band-switch low-level divider (31.3 uA at tt, 49.6 uA at ff_hot). Together they are 122.4 uA of the 123.8 uA at tt and 194.4 uA of the 216.4 uA at ff_hot, so the power-down limits of 10 uA at tt and 50 uA at ff_hot on vdd are still missed. Each needs a switch in series driven by an enable. The banks have no enable pin yet.

## Power-down operating point at ff and 125 C
The first run of the power-down bench at ff_hot failed its operating point: the plain Newton solve took the HBT thermal nodes to NaN, after which gmin and source stepping both failed. The bench now starts those nodes at zero and skips the plain solve (.options noopiter).
