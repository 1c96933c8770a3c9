# Loop model

## Decision applied one cycle early

The first model moved the fine code on the same edge that the decision was made, so a phase step changed the error on the next cycle instead of two cycles later. The known-answer test of a 200 ps step caught it, because the error at cycle 1 must equal the starting error. The model now keeps the code in force over each cycle apart from the code that the logic sets on the edge, and the test holds both the latency and the slew of the first step (−15.97 ps at 3.0 GHz with Kp of 16 LSB).

## Kick run with floating code pins

The first kick runs tied the code pins to a node named vss that the deck never defined, so every pin meant to sit low floated and the oscillator ran at 4.455 GHz at coarse 64 where the oscillator bench reads 3.94 GHz. The kick and noise decks now define vss and copy the oscillator bench's loads and bias lines.

## Kicks bunched in one part of the cycle

The kicks were placed from the band's target period, and at a code far from the target they bunched into three phases of the cycle. The model bench now runs the kick deck at the lock code, where the oscillator sits within a fraction of a percent of its target, and the phase of each kick is read from the run's own crossings.

## Flicker term from the sensitivity's magnitude

Weighting the low-frequency noise with the magnitude of the sensitivity gave −27 dBc/Hz at 10 kHz, because the low-frequency current across the tank mostly flows in the coil and never reaches the tank's capacitance. The term now uses the signed sensitivity, which the symmetric tank makes small. It still leaves out the tail current's amplitude-to-phase path, and the model guide says so.

## Kick delay from a line through settling crossings

The kick delay was once taken from a line fitted through the three crossings before each kick. The first kick, in cycle 12, still saw the period lengthen by about 10 fs a cycle as the swing settled, so its sensitivity read 0.045 ps/fC where its neighbours on the curve lay near 0.037. The flicker term is the square of a cycle mean that nearly cancels, and at tt in 4G it came out at 2.3e-20 s² only through that one error. The same waveform with the delay taken against the clean periods on either side gives 1.6e-14 s². The delay now uses those clean periods, which a linear drift leaves exact, and a test holds a sine whose period grows by 10 fs a cycle.

## Cold start one cycle late

The cold start ran each reference cycle at the codes that the controller held before the edge, so a detector decision moved the phase three edges later, where the logic and the warm-start loop move it two. It was found by reading the cold start against simulate() while the recentre case was built on the same code. The oscillator now runs each cycle at the codes set on the edge that starts it, and the recentre case and the cold start share that plant.

## Equal coarse steps

The model once stepped 1/f² by one mean coarse step for every coarse code, so every carry looked alike and a recentre always met the step that the band search had counted. The design review found carries at tt in 4G from 4.7 to 9.6 MHz against a 6.8 MHz mean, while a recentre converts a single counted step (design review, R33). The model now takes the seven bit weights from the fit's own oscillator runs, and the bank's tests hold a carry of known size in both directions.
