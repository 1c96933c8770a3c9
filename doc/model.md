# Loop model

The loop model is a sampled z-domain loop in Python that takes one step a reference cycle (T = 8 ns). It holds the oscillator as a frequency table over the coarse and fine codes with a noisy phase, the detector as a sign with an offset, a history and a metastable window, and the logic through the bit-exact twin in `bluetank.logic_model`, so its gears, integrator, modulator, thermometer level and lock flag are those of the RTL. Every parameter comes from block benches that the model bench runs at the same corner and mode.

## Loop equations

The phase error e is the feedback edge minus the reference edge at the detector's pins, in seconds. Between reference edges k and k+1 the oscillator runs at f(c_k) = f0 + Kf·c_k, where c_k is the thermometer level (0 to 64) that the logic set on edge k, f0 is the oscillator at the preset coarse code with the fine bank at 0, and Kf is the fine gain. The error then moves as

    e[k+1] = e[k] + N / f(c_k) − T + (o[k+1] − o[k]) − (r[k+1] − r[k])

with N the total division (32 or 24), o the oscillator's free-running time error and r the reference's time error, which includes any modulation applied to it. One fine unit moves the phase N·Kf/f² a cycle, which is about 1 ps in both modes.

The detector sees x = e + d + n, where d is the divider and buffer time error on the feedback edge and n the detector's own input noise. It calls early when x lies below its threshold, which is the offset plus half the history after an early decision and the offset less half the history after a late one. Within half the metastable window of the threshold the decision is a seeded coin toss. The logic captures the decision on the falling reference edge and moves the code on the next rising edge, so c[k+1] follows early[k], and e[k+2] is the first error that a decision moves.

The outputs' absolute time error is e + r + d_out, where d_out is the divider and buffer time error at the outputs. The outputs run at half the oscillator, and their time error equals the oscillator's.

The lock detector of the twin gets the slip of the feedback edge count (each whole period that e gains or loses) and the bank-end flag as pll_ctrl gives them, so it drops lock by the logic's own rule: an edge difference of two since lock, or the fine code held at 0 or 64 for 256 cycles. A loss is counted and the run goes on, because nothing in the warm-start loop restarts the band search.

## Parameter file

The model reads a TOML file of `name = value` figures in SI units. The model bench writes one for its corner and mode into its run folder, and `tests/cases/` holds hand-made ones and the one written at ss in 4G for the plots.

| name | meaning | source in the model bench |
|---|---|---|
| ndiv | total division, 32 (4G) or 24 (3G) | mode |
| coarse | preset coarse code | oscillator runs |
| frequency_hz | oscillator at the preset coarse code and fine code 0 | oscillator runs |
| fine_gain_hz | one fine unit at the preset coarse code | oscillator runs |
| coarse_step_hz | the mean coarse step over the bank in 1/f², taken at the preset code | oscillator runs |
| coarse_weights | fall of 1/f² as each coarse bit alone is set, in mean coarse steps, bit 0 first (default binary, 1 to 64) | oscillator runs |
| carry_time_constant_s | time constant over which a coarse step's frequency error dies out (default 3 ns) | typed in from the carry bench, twice the lag that its worst near-lock carry gives |
| detector_offset_s | lag (feedback minus reference) at which the decision flips | detector bench |
| detector_history_s | threshold after an early decision less the threshold after a late one | detector bench |
| detector_window_s | full lag range in which the decision misses the logic's capture edge | detector bench |
| detector_noise_s | rms of the detector's input noise | estimate, 0.1 ps, not simulated |
| oscillator_white | white term of the oscillator time error (s²/s) | kick sensitivity and .noise |
| oscillator_flicker | flicker term of the oscillator time error (s²) | kick sensitivity and .noise |
| divider_noise_s | rms white time error that the buffer and dividers add at each edge | estimate, 0.05 ps, not simulated |
| reference_floor_dbc | white reference phase noise (dBc/Hz at 125 MHz) | absent: ideal reference |
| kp_shift, ki_shift | tracking Kp = 2^−kp_shift and Ki = 2^−ki_shift LSB in 4G, 2^−(kp_shift+1) and 2^−(ki_shift−1) LSB in 3G (defaults 5 and 11) | register defaults |
| dwell, lock_window | gear dwell and lock window in cycles (default 32) | register defaults |
| seed | seed of every noise sequence (default 1) | fixed |

To try a loop setting, copy a parameter file, change it and run

    python3 -m bluetank.model tests/cases/model_nominal_4g.toml

which prints the rows in a few seconds. A missing file, a line that is not TOML, a missing or unknown name or a value the loop can't run with ends the run with one line that names the input and the fault.

## Oscillator noise

The oscillator's phase noise is an estimate from device noise and simulated sensitivities, because ngspice's devices are silent in transient and it has no periodic noise analysis. Two runs give it, both at the lock code of the corner and mode, with the oscillator loaded by its buffer, the quadrature divider and the feedback divider's clock input and biased from the bias block.

The kick run (`benches/isf_dco.sp`) is one transient at 200 steps an oscillator cycle. After 12 cycles of settling, 16 charge kicks of 5 fC from n into p, one for each bias point of the noise run and each 3 cycles apart, walk through the cycle. The delay each kick leaves is the length of the two periods from the last rising crossing before the kick, less twice the clean period, which is the mean of the period just before and the period just after them. A period that drifts linearly while the swing settles then does not read as sensitivity, and the clean period after one kick is the one before the next. The delay divided by the charge is the sensitivity h(x) (s/C) at the kick's phase x. The run stops 1.25 cycles after the last kick's three cycles, because the crossing that the last kick needs can lie up to a cycle later, depending on where the first crossing falls. The same run gives the node voltages of the tank and the bases at 16 phases of a quiet cycle.

The noise run (`benches/noise_dco.sp`) holds the tank and the bases at each of those 16 points through 1 H chokes, which are shorts for the operating point and open at every noise frequency, and runs `.noise` with the sparse solver from a test current source across the tank. The input-referred density is the noise current S(x, f) across the tank at that point of the cycle.

The terms are

    white   = mean over x of h(x)² · S(x, f_osc)
    flicker = (mean over x of h(x) · sqrt(S_lf(x)))² / 2

where S_lf(x) is the excess of the density at the lowest swept frequency over that at 100 MHz, scaled to 1 Hz. The free-running time error then has the two-sided spectrum white / (2ω²) + flicker / (ω² f), and the single-sideband phase noise is L(f) = ω_osc² times that spectrum. The flicker term uses the signed sensitivity, which the symmetric tank makes small, and the tail current's amplitude-to-phase path is not in it. The loop suppresses the oscillator's noise below its bandwidth, so this term moves the integrated jitter little.

The detector's input noise (0.1 ps rms) and the white time error of the buffer and dividers (0.05 ps rms an edge) are estimates and were not simulated. The modulator needs no noise term, because the twin runs it bit for bit.

## Rows

The model bench prints these figures. Each comes from the model.

| figure | definition |
|---|---|
| lock_us | worst lock time over the grid of starts, from the start to the cycle on which the lock flag rises. The starts are in acquisition gear with phase errors of ±0.1 and ±1 ns and the integrator preset half a coarse step above or below the code on target, with every noise source. A start that never locks reads as the run's length (16.384 us). |
| lock_error_ps | mean phase error e over the 256 cycles after the flag rises, the largest magnitude over the grid |
| rj_ps | an estimate from device noise and simulated sensitivities: rms of the outputs' time error from 10 kHz to 62.5 MHz, over 10^6 tracking cycles with every noise source and an ideal reference (Welch, Hann window, 2^16-cycle segments). It includes the limit cycle and the modulator under noise. |
| dj_pp_ps | peak-to-peak time error of the outputs with no noise source, in tracking gear, over 4096 cycles after 4096 cycles of settling |
| bandwidth_mhz | −3 dB frequency of the jitter transfer from the reference's phase to the outputs' time error: the lowest tone above the transfer's peak at which \|H\| falls to 0.707, by log interpolation between tones. \|H\| is measured with one reference phase tone of 0.05 ps a run (0.25, 0.5, 1, 1.5, 2, 2.5, 3, 4 and 6 MHz), each over 2^18 tracking cycles with every noise source, so that the probe adds little to the detector's input jitter, which sets the bang-bang gain. |
| false_unlocks | losses of lock after the flag rises in the same 10^6 tracking cycles. A run whose flag never rises counts as one. |
| cold_start_ok | 1 when, from reset with every noise source, the twin's controller runs the bias and oscillator waits, finds the band without search_fail and raises the lock flag within 12500 cycles (100 us), else 0 |
| cold_start_us | time from reset to the lock flag in the same run |
| recentre_excursion_ps | largest distance of the phase error from its mean over the 256 cycles before a recentre, within the 2048 cycles after it, over the four recentres of the recentre case |
| recentre_lock_held | 1 when the lock flag of the recentre case stays up from its first rise to the end of the run, else 0 |

The cold start drives `logic_model.Controller` with a control write (enable and mode) on the first edge and the feedback divider's Johnson state at every edge. The divider counts oscillator cycles in pairs from the edge that releases its reset, so the first error after the release is the search's frequency residual alone. Each reference cycle runs at the coarse and fine codes that the controller set on the edge that starts it, so a decision moves the error two edges later, as in the warm-start loop.

## Coarse bank and carry transient

Across coarse codes the oscillator follows the bank's measured bit weights. Each bit set lowers 1/f² by its weight, the bits add, and the table is anchored at the preset code, where the fit measured the frequency at fine 0. The weights are in mean coarse steps, so they sum to 127, and coarse_step_hz is that mean step in hertz at the preset code. A binary bank (weights 1, 2, 4 to 64) gives equal steps in 1/f², which is what the model took before the weights were measured. A fine unit lowers 1/f² by the same amount at every coarse code.

When the coarse code moves on an edge, the oscillator keeps the frequency error of the old coarse code at the new fine code, and the error dies out over carry_time_constant_s. A step up of Δf thus leaves the outputs Δf·τ/f late against an instant step (6.4 ps for 6.4 MHz over 4 ns at 4 GHz). The time constant of 3 ns is typed in from the carry bench on transistors, and it applies to the band search's steps as well as to recentres. The carry bench's worst carry near a lock code moved the outputs by 3.4 ps (ss in 3G, coarse bank of commit 6d5d8d5), which a lag of about 1.5 ns gives on that carry, so 3 ns bounds it by a factor of two. It is not measured at the model bench's corner. The MSB carry runs fast for about 0.5 ns before it settles, which no lag describes, and the carry bench's own row judges it. To see what another time constant does, you can set carry_time_constant_s in a copy of a parameter file, where 0 gives an instant step.

## Recentre case

The recentre case starts the twin's controller from reset as the cold start does, band search included. 2048 cycles after the lock flag rises, the oscillator's frequency starts to fall, as a change of temperature would move it, which drives the fine code up. The ramp needs the integrator to move half the tracking gear's Ki a cycle (1/4096 of a fine unit in 4G, 1/2048 in 3G), which the loop follows with signs of three to one. After the second recentre up and 2048 more cycles the ramp turns back, and the run ends 2048 cycles after the second recentre down, so that the carries just above the preset code are crossed both ways. A recentre is an edge on which the coarse code moves while the sequencer runs the loop. The case prints recentre_excursion_ps and recentre_lock_held. It cannot measure the excursion when the lock flag never rises within 12500 cycles from reset or the ramp drives fewer than two recentres each way within 600000 cycles, and then it prints the figure with its reason.

The ramp moves the oscillator by about 0.43% at tt in 4G, far faster than any temperature changes, so the case shows what a recentre itself does to the phase rather than how the loop follows a slow drift.

The model bench runs below (blocks of commit ef33c8c on the schematic, fit and model of commit 9eff3ec) wrote the parameter files and printed the figures with the logic twin of commit efd04ba, whose recentre converts the step counted by the band search at 1 ps a fine unit. `python3 -m bluetank.model` then ran the same files with the twin of commit 574b0be, which counts the step of each carry and the fine gain. Each excursion is given with the 3 ns time constant and, in parentheses, with an instant step (carry_time_constant_s = 0). The lock flag held through every run.

| corner, mode | fine gain (kHz) | coarse codes | twin of efd04ba (ps) | twin of 574b0be (ps) |
|---|---|---|---|---|
| tt, 4G | 440.8 | 74 to 76 and back | 14.3 (14.8) | 6.4 (4.1) |
| ff, 4G | 459.5 | 38 to 40 and back | 7.2 (6.3) | 5.9 (5.1) |
| ss, 3G | 306.6 | 102 to 104 and back | 20.9 (21.0) | 7.2 (4.0) |

One run's excursion depends on where in the limit cycle each recentre falls. With the twin of commit efd04ba, a parameter file of tt in 4G from an earlier fit, whose runs at the preset code were 5 ns long and gave 441.8 kHz, read 23.1 ps with the 3 ns time constant and 14.4 ps with an instant step. The other corners and modes were not run.

## Agreement with the transistors

The model is compared with a transistor run on a phase step. `model.response(start, parameters, cycles)` returns the model's per-cycle phase error from a start (gear, integrator preset and phase error) with the fitted parameters. From each error sequence two features are taken: the number of cycles from the step to the first cycle whose error has the other sign, and the mean slew until then (the change of the error divided by that number of cycles). The agreement figure is the larger relative error of the two features against the transistor run, in percent, and the specification's limit is 20%. A response twice as fast reads over 40%.

## Model bench

`python3 -m bluetank.corner model` runs at the corner and mode of `SIGNOFF_CORNER` and `SIGNOFF_NDIV` in `SIGNOFF_DIR`, one ngspice run after another:

1. nine oscillator runs at 50 steps a cycle and the dco bench's length (4.2 ns, read from 2.5 ns): each coarse bit alone at fine 0, whose weights place the coarse code, then the chosen code at fine 0 and 64. Code 0 is solved from the chosen code, which must then have two or more bits set (otherwise code 0 is run as well), and a target within half a coarse step and two units of a fine bank end moves the code and adds two runs,
2. the detector bench,
3. the kick run and the noise run at the chosen code and the fine code nearest the target,
4. the parameter file `model_<corner>_<ndiv>.toml`, and the model on it.

It prints the rows, `rj_reference_floor_ps` (the random jitter with a reference floor of −150 dBc/Hz, for the datasheet) and `cpu_s`, the CPU seconds of the whole bench, its ngspice runs and its own Python together. Before the rows it logs the CPU seconds of each part, ngspice and Python apart (`corner: cpu kick run: ...`). The model itself takes about 14 s, most of it in the 10^6 tracking cycles, the nine transfer runs and the recentre case's 370000 cycles of the twin's whole controller, and most of that in the twin.

The whole bench must stay within 3 CPU minutes a corner and mode on a 2.45 GHz core, because the planted detector fault reruns it at all six, and at present it does not. These runs of the model bench on the schematic, one after another on a machine shared with other work, give its parts in CPU seconds. The first column is the bench of commit ef33c8c, whose fit ran four oscillator runs of 5 ns (coarse 64 and 96 at fine 32 to place the code, then the chosen code at fine 0 and 64). The others are the bench of commit 9eff3ec on the blocks of commit ef33c8c.

| part | tt, 4G, ef33c8c | tt, 4G | ff, 4G | ss, 3G |
|---|---|---|---|---|
| oscillator fit | 43.2 (4 runs) | 63.9 (9 runs) | 88.6 (9 runs) | 53.2 (9 runs) |
| detector, one run | 22.5 | 20.7 | 21.5 | 18.9 |
| kick run | 90.1 | 80.2 | 90.6 | 83.3 |
| noise run | 6.9 | 7.4 | 10.1 | 8.7 |
| Python in all, most of it the model | 10.6 | 14.8 | 14.0 | 13.9 |
| whole bench (`cpu_s`) | 173.4 | 187.2 | 224.9 | 178.1 |

The bit weights cost five more oscillator runs, 20 s at tt and more at ff, where a run took 9.8 s, and the recentre case costs about 4 s of Python. The coarse bank of commit ef33c8c had already taken the bench to 173 s at tt in 4G with the four-run fit. Nine runs are the fewest that give seven weights, the anchor and the fine gain, and of the three runs above only ss in 3G stays within the budget.

A figure that the model cannot measure is printed as `name not measured (reason)` in place of its value, for example the bandwidth when the transfer stays above −3 dB at every tone, or the lock error when no start of the grid raises the lock flag. A figure that is not a number is printed the same way. Every other row still prints, and then the bench and `python3 -m bluetank.model` exit with 1, so that the missing row fails and is never read as a pass.
