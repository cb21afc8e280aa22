# Tone generator and MASH

The bandwidth self-test modulates the divider with one tone at a time. A biquad oscillator of two lossless integrators (x_a, x_b) runs on ref_clk in 15-bit words, as in "A Compact Multi-Tone Test Generator for RF ICs Using a ΣΔ-PLL", section II. The multiplier by b is replaced by a second-order sigma-delta attenuator on x_a whose one-bit output selects +b or -b, and the coefficient a is a right shift.

The attenuator's noise transfer is 1 - (2 - ab) z^-1 + z^-2, so both of its zeros sit on the tone. A plain low-pass attenuator lets the 20 MHz tone diverge (see the failure note on the 20 MHz tone). Because of this, b is programmed as four signed digits, and the same digits build the multiplexer value and the term a b e[n-1] by shift and add. Adding that term to x_a also cancels the attenuator error in the tone word. The attenuator carries two bits below the word LSB, and the shift by a is rounded, because truncation bias is integrated by the lossless loop into a slow wander.

The MASH 1-1 adds the tone, shifted right by a per-tone amount, to an odd offset of 19661 in 19 bits. Its output y is in -1..2 and N = 16 + y. While the tone runs, which is only in lock, the p register launches N on the falling edge of ref_clk and takes it into p<4:0> on the rising edge of fb_clk. Otherwise the word is handed to fb_clk through a request and acknowledge handshake (see the logic note, section Divider word).

## Ports

| Module | Port | Width | Function |
|---|---|---|---|
| tone_gen | clock, reset | 1 | ref_clk, asynchronous reset (active high) |
| tone_gen | enable | 1 | test mode; low loads the start state |
| tone_gen | coefficient | 24 | four digits of b, six bits each: enable, negative, position<3:0> |
| tone_gen | coefficient_shift | 3 | a = 2^-shift |
| tone_gen | amplitude | 15 | start value of x_a |
| tone_gen | tone | 15 | tone word, signed |
| tone_gen | attenuator_bit | 1 | attenuator output |
| mash11 | clock, reset, enable | 1 | as for tone_gen |
| mash11 | tone, shift | 15, 4 | tone word and its right shift |
| mash11 | y, divide | 3, 5 | y (signed) and N = 16 + y, held at y = 0 when enable is low |
| p_register | ref_clk, fb_clk, reset | 1 | clocks and asynchronous reset |
| p_register | direct, divide, n_program | 1, 5, 5 | p takes divide while direct (the tone running in lock) is high, else n_program through the handshake |
| p_register | p | 5 | divider program word, 16 after reset |

While enable is low the generator holds x_a = amplitude, x_b = 0 and an attenuator state as if it had just quantised the amplitude. The tone therefore starts at its peak, and its amplitude is the programmed value times 1/sqrt(1 - ab/4) (1.000 at 1 MHz and 1.022 at 20 MHz) to within 1%.

## Tone settings

| Tone | Digits of b | b | a | ab | Exact frequency | Amplitude | MASH shift | Peak deviation |
|---|---|---|---|---|---|---|---|---|
| 1 MHz | +2^8 -2^5 +2^3 -2^1 | 230 | 2^-5 | 230 / 2^19 | 1.000065 MHz | 10000 | 5 | 178.5 kHz |
| 20 MHz | +2^12 -2^10 -2^8 +2^4 | 2832 | 1 | 2832 / 2^14 | 19.996623 MHz | 7000 | 0 | 4.005 MHz |

The frequency is f_ref acos(1 - ab/2) / 2π with f_ref = 300 MHz. The 20 MHz amplitude is lower because x_a carries the attenuator error (up to 12824 with this setting) and must stay inside 15 bits.

The register block accepts only words that these 15-bit words and the attenuator hold: b from 1 to 8191, and an amplitude up to a table entry for the shift and the class of b (see the logic note, section Tone word bound). The entries come from `word_overflow` in the model's tone module, which runs the generator without its wrap and reports any word that leaves its width. The self-test tones sit at 0.69 (1 MHz) and 0.95 (20 MHz) of their bounds of 14587 and 7392. The offset puts the carrier at (16 + 19661/2^19) f_ref = 4811.25 MHz, and both tones give a modulation index of about 0.2.

## Verification

`tests/test_tone.py` runs `tb/tone_tb.sv` in Icarus for 65536 samples of each tone and compares the tone word, attenuator bit, y, N and p with the NumPy reference in `model/altone/tone.py`. The testbench also checks that no output is unknown in reset and that N and p stay at 16 in mission mode. `benches/logic.tcl` runs the same testbench for 65536 samples of each tone. It also runs `tb/tone_word_tb.sv`, which writes six boundary words through the register block, runs each at its largest accepted amplitude and checks that the next amplitude up and the word 0x8BEF are refused (see the logic bench note). `tests/test_tone.py` checks the register's table against the model's, the overflow edges at known words in both orders, and the entries of five classes at shifts 0, 5 and 7 at both ends of each class.

| Figure | 1 MHz | 20 MHz | Run |
|---|---|---|---|
| Mismatching bits | 0 | 0 | `logic` bench, 65536 samples, CI run at 69a6097 |
| SFDR | 72.0 dB | 84.7 dB | same run |
| SFDR over 2^20 samples | 57.3 dB | 66.9 dB | NumPy reference only |
| SFDR beyond 100 kHz, 2^20 samples | 75.9 dB | 101.3 dB | NumPy reference only |

SFDR takes the power of each component over one main lobe of a Blackman-Harris window. Note that it falls with record length. The largest spurs sit about 2.9 kHz from the tone and come from a slow wander of the lossless loop, driven by the rounding of 15-bit words.
