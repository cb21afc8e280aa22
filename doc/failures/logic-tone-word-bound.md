# Tone words that the datapath cannot hold

The register block still accepts a tone word whenever the ideal biquad would oscillate (0 < ab < 4). The design review's L2 asks for a bound on b and the amplitude together that matches what the 15-bit datapath holds, and for a bench that runs the RTL tone at the accepted and the refused boundary words.

## What the datapath holds

We ran the generator's bit-exact model (`biquad` in the model's tone module) without its wrap, 6000 samples a word, and searched for the largest amplitude at which no integrator, attenuator or error word leaves its width. The largest amplitude is not monotonic in b, and in places a slightly larger amplitude passes where a smaller one fails, because the attenuator's error words depend on the start state.

| Shift | b | ab | Largest amplitude | First word to overflow |
|---|---|---|---|---|
| 0 | 230 | 0.014 | 15260 | x_a |
| 0 | 2832 | 0.173 | 9530 | x_a |
| 0 | 6144 | 0.375 | 4095 | x_a |
| 0 | 8192 | 0.500 | 4367 | x_b |
| 5 | 230 | 0.0004 | 15436 | attenuator error |
| 5 | 2832 | 0.0054 | 5229 | x_b |
| 5 | 8192 | 0.0156 | 693 | x_b |
| 7 | 1024 | 0.0005 | 5198 | x_b |

x_b overflows near A sqrt(b 2^shift / 2^14) + b, which is the biquad's second state plus the attenuator's one-step sawtooth. x_a overflows at shift 0 and 1 well before its ideal peak, because the sawtooth of x_b enters x_a unscaled there, and the headroom that x_a needs grows from about 2 b to 5 b as b falls. For small b the second-order attenuator overloads near an amplitude of 15000.

## Why no bound was built yet

A bound in squares (A^2 b 2^shift against (2^14 - b)^2 2^14) needs a 30 by 20 bit product on the register write path, and it is conservative by up to 7 % where ab reaches 1/2. A word just beyond such a bound still runs cleanly, so a bench that expects the first refused word to overflow would fail on a correct design. The x_a headroom has no closed form that we found. Both need more work than the bound itself.

## Next

- Characterise the largest amplitude over (b, shift) with the model, and choose a register rule from it that is tight at chosen boundary words, or restrict the tone words to a characterised set.
- Run `tb/tone_tb.sv` at the accepted and refused boundary words in the logic bench and compare each stream with the model run without its wrap: an accepted word must match, a refused one must not.
