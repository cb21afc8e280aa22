import argparse
import math
import sys

import numpy as np

from altone import streams

F_REF = 300e6
WORD_BITS = 15
ERROR_BITS = 21
FEEDBACK_BITS = 14                   # attenuator full scale 2^14 words
FRACTION_BITS = 2                    # attenuator resolution below one word
DIGITS = 4                           # signed digits of the coefficient b
MASH_BITS = 19
MASH_OFFSET = 19661                  # odd, so the MASH never settles into a short cycle
N_CENTRE = 16

# TONE SETTINGS
# Each coefficient digit is (sign, position), so b = sum(sign * 2^position).
TONES = {
    "1mhz": {"digits": ((1, 8), (-1, 5), (1, 3), (-1, 1)), "coefficient_shift": 5,
             "amplitude": 10000, "mash_shift": 5},
    "20mhz": {"digits": ((1, 12), (-1, 10), (-1, 8), (1, 4)), "coefficient_shift": 0,
              "amplitude": 7000, "mash_shift": 0},
}


def wrap(value, bits):
    half = 1 << (bits - 1)
    return ((value + half) % (2 * half)) - half


def coefficient_value(digits):
    return sum(sign * (1 << position) for sign, position in digits)


def coefficient_word(digits):
    """Packed register word: six bits a digit, enable, negative and a four-bit position."""
    if len(digits) > DIGITS:
        raise ValueError(f"at most {DIGITS} coefficient digits")
    word = 0
    for index, (sign, position) in enumerate(digits):
        if sign not in (1, -1) or not 0 <= position < 16:
            raise ValueError(f"bad coefficient digit {(sign, position)}")
        field = 0b100000 | (0b010000 if sign < 0 else 0) | position
        word |= field << (6 * index)
    return word


def exact_frequency(digits, coefficient_shift, f_ref=F_REF):
    ab = coefficient_value(digits) / 2.0 ** (FEEDBACK_BITS + coefficient_shift)
    if not 0 < ab <= 2:
        raise ValueError(f"a*b = {ab} gives no oscillation")
    return f_ref * math.acos(1 - ab / 2) / (2 * math.pi)


def biquad(digits, coefficient_shift, amplitude, samples):
    """Tone words, attenuator bits and the peak of each internal word after each enabled clock."""
    b = coefficient_value(digits)
    full_scale = 1 << (FEEDBACK_BITS + FRACTION_BITS)
    notch_shift = FEEDBACK_BITS + coefficient_shift
    half = (1 << coefficient_shift) >> 1

    # start state
    x_a = amplitude
    x_b = 0
    error_1 = full_scale - (amplitude << FRACTION_BITS)
    error_2 = 0
    bit = 1

    tone = np.empty(samples, dtype=np.int64)
    bits = np.empty(samples, dtype=np.int64)
    peaks = {"x_a": 0, "x_b": 0, "error": 0}
    for n in range(samples):
        # lossless integrators, b through the one-bit multiplexer
        x_b = wrap(x_b + (b if bit else -b), WORD_BITS)
        x_a = wrap(x_a - ((x_b + half) >> coefficient_shift), WORD_BITS)

        # a*b*e[n-1] puts both attenuator zeros on the tone and cancels its error in the word
        fine = wrap((x_a << FRACTION_BITS) + ((b * error_1) >> notch_shift), ERROR_BITS)
        v = wrap(fine - 2 * error_1 + error_2, ERROR_BITS)
        bit = 1 if v >= 0 else 0
        error_2 = error_1
        error_1 = wrap((full_scale if bit else -full_scale) - v, ERROR_BITS)

        tone[n] = wrap(fine >> FRACTION_BITS, WORD_BITS)
        bits[n] = bit
        peaks["x_a"] = max(peaks["x_a"], abs(x_a))
        peaks["x_b"] = max(peaks["x_b"], abs(x_b))
        peaks["error"] = max(peaks["error"], abs(error_1), abs(v))
    return tone, bits, peaks


def mash11(tone, mash_shift, offset=MASH_OFFSET, bits=MASH_BITS):
    """MASH 1-1 output y[n] for the tone word presented at clock n."""
    modulus = 1 << bits
    x = (np.asarray(tone, dtype=np.int64) >> mash_shift) + offset
    if x.min() < 0 or x.max() >= modulus:
        raise ValueError("MASH input leaves 0 .. 2^bits - 1")

    # first stage, then the second on the first stage's residue
    sum_1 = np.cumsum(x)
    residue_1 = sum_1 % modulus
    carry_1 = np.diff(sum_1 // modulus, prepend=0)
    sum_2 = np.cumsum(residue_1)
    carry_2 = np.diff(sum_2 // modulus, prepend=0)

    return carry_1 + carry_2 - np.concatenate(([0], carry_2[:-1]))


def reference(name, samples):
    """Every stream of the testbench dump for one tone."""
    setting = TONES[name]
    tone, bits, _ = biquad(setting["digits"], setting["coefficient_shift"], setting["amplitude"], samples)
    presented = np.concatenate(([setting["amplitude"]], tone[:-1]))
    y = mash11(presented, setting["mash_shift"])
    divide = N_CENTRE + y
    p = np.concatenate(([N_CENTRE], divide[:-1]))
    return {"tone": tone, "bit": bits, "y": y, "n": divide, "p": p}


def plusargs(name, samples, dump):
    setting = TONES[name]
    return [f"+coefficient={coefficient_word(setting['digits'])}",
            f"+coefficient_shift={setting['coefficient_shift']}",
            f"+amplitude={setting['amplitude']}",
            f"+mash_shift={setting['mash_shift']}",
            f"+samples={samples}",
            f"+dump={dump}"]


def compare(dumps, samples):
    """Figures of the logic bench from one dump a tone."""
    mismatch = 0
    lengths = []
    sfdr = {}
    for name, path in dumps.items():
        simulated = streams.read_dump(path, samples)
        expected = reference(name, len(simulated["tone"]))
        mismatch += streams.mismatch_bits(simulated, expected, streams.FIELD_BITS)
        lengths.append(len(simulated["tone"]))
        sfdr[name] = streams.sfdr_db(simulated["tone"])
    return {"tone_mismatch_bits": mismatch,
            "tone_samples": min(lengths),
            "tone_sfdr_db": streams.worst(sfdr)[1],
            "sfdr": sfdr}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altone.tone")
    commands = parser.add_subparsers(dest="command", required=True)
    setup = commands.add_parser("plusargs")
    setup.add_argument("tone", choices=sorted(TONES))
    setup.add_argument("samples", type=int)
    setup.add_argument("dump")
    check = commands.add_parser("compare")
    check.add_argument("samples", type=int)
    check.add_argument("dumps", nargs="+", help="TONE=PATH")
    arguments = parser.parse_args(argv)

    if arguments.command == "plusargs":
        print(" ".join(plusargs(arguments.tone, arguments.samples, arguments.dump)))
        return 0

    dumps = dict(item.split("=", 1) for item in arguments.dumps)
    if sorted(dumps) != sorted(TONES):
        raise SystemExit(f"need one dump for each of {sorted(TONES)}")
    figures = compare(dumps, arguments.samples)
    for name in sorted(figures["sfdr"]):
        print(f"sfdr_{name}_db = {figures['sfdr'][name]:.2f}")
    print(f"tone_mismatch_bits = {figures['tone_mismatch_bits']}")
    print(f"tone_samples = {figures['tone_samples']}")
    print(f"tone_sfdr_db = {figures['tone_sfdr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
