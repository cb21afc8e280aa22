# 20 MHz tone diverges with a low-pass attenuator

## What failed

The first tone generator used the plain second-order attenuator of "A Compact Multi-Tone Test Generator for RF ICs Using a ΣΔ-PLL", section II, with its noise transfer (1 - z^-1)^2. The 1 MHz tone ran as expected. The 20 MHz tone did not: with the integrators left unbounded in the NumPy reference, x_a grew from 7000 to about 1.8e8 within 1024 samples and kept growing, so in 15-bit words it wraps at once.

## Cause

The attenuator error reaches the lossless loop through b, and the loop has infinite gain at the tone. At 1 MHz the noise transfer at the tone is 4.4e-4 and the effect is a slow drift. At 20 MHz (f_ref / 15, far above the f_ref / 150 that the paper gives as the usable range) it is 0.17, and the error that correlates with the tone acts as negative damping.

## Fix

We moved both zeros of the attenuator's noise transfer onto the tone, giving 1 - (2 - ab) z^-1 + z^-2. This needs the term a b e[n-1], and a zero that is only close (b rounded to a few shifts) still left the amplitude wandering by a factor of two or more. The zeros must be exact, so the coefficient b is programmed as four signed digits and the same digits form both the multiplexer value and b e[n-1] by shift and add. The same term, added to x_a, also removes the attenuator error from the tone word.

## Run

The NumPy reference (`model/altone/tone.py`) with the a b e[n-1] term removed and the words unbounded, 1024 to 65536 samples for each tone, showed the divergence. The committed design passes `tests/test_tone.py` and `benches/logic.tcl`.
