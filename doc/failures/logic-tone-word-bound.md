# Tone words that the datapath cannot hold

The register block accepted a tone word whenever the ideal biquad would oscillate (0 < ab < 4). The design review's L2 asks for a bound on b and the amplitude together that matches what the 15-bit datapath holds, and for a bench that runs the RTL tone at the accepted and the refused boundary words.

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

## The bound in squares

A bound in squares (A^2 b 2^shift against (2^14 - b)^2 2^14) needs a 30 by 20 bit product on the register write path, and it is conservative by up to 7 % where ab reaches 1/2. A word just beyond such a bound still runs cleanly, so a bench that expects the first refused word to overflow would fail on a correct design. The x_a headroom has no closed form that we found, so this bound was not built.

## What was built

The register block now looks the amplitude up in a table by shift and class of b (four classes an octave) and refuses b of 2^13 and above (see the logic note, section Tone word bound). The first table, at 0.97 of the least clean amplitude over six evenly spaced b a class, let 61 of 13056 random words overflow over 16384 samples. 46 of them had b above 8192, where the peak of x_b swings by hundreds of counts between neighbouring b, and the other 15 lay in classes of b from 1024 to 6143 whose sampled b had missed the lowest edge. Limiting b to 2^13 (the same tones run at b/2 and one shift less), sampling up to 26 b a class and taking 0.95 of the least clean amplitude left no overflow in 36096 random words over 16384 samples and 6016 over 65536 samples. The price is a median margin of 7 % and up to 85 % in a few classes.

The logic bench runs six boundary words through the register block in Icarus at their largest accepted amplitude, and writes the next amplitude and 0x8BEF while each runs (see the logic bench note). A loosened copy of the check failed 21 of its checks.

## Still open

- The table is verified by sampling b, not every b of a class. A b between the samples whose edge lies more than 5 % below its class's least sampled edge would overflow. None was found in the random checks above.
- The lookup has not been through the synthesis check of the logic note's Timing section.
