import argparse
import math
import re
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

    # The wraps are written out as masks on locals, because this loop runs once a sample over 2^20
    # samples for each tone of the self-test. A mask of a power of two wraps as wrap() does.
    word_half = 1 << (WORD_BITS - 1)
    word_mask = (1 << WORD_BITS) - 1
    error_half = 1 << (ERROR_BITS - 1)
    error_mask = (1 << ERROR_BITS) - 1

    # start state
    x_a = amplitude
    x_b = 0
    error_1 = full_scale - (amplitude << FRACTION_BITS)
    error_2 = 0
    bit = 1

    tone = [0] * samples
    bits = [0] * samples
    peak_a = peak_b = peak_error = 0
    for n in range(samples):
        # lossless integrators, b through the one-bit multiplexer
        x_b = ((x_b + (b if bit else -b) + word_half) & word_mask) - word_half
        x_a = ((x_a - ((x_b + half) >> coefficient_shift) + word_half) & word_mask) - word_half

        # a*b*e[n-1] puts both attenuator zeros on the tone and cancels its error in the word
        fine = (((x_a << FRACTION_BITS) + ((b * error_1) >> notch_shift) + error_half) & error_mask) - error_half
        v = ((fine - 2 * error_1 + error_2 + error_half) & error_mask) - error_half
        bit = 1 if v >= 0 else 0
        error_2 = error_1
        error_1 = (((full_scale if bit else -full_scale) - v + error_half) & error_mask) - error_half

        tone[n] = (((fine >> FRACTION_BITS) + word_half) & word_mask) - word_half
        bits[n] = bit
        if abs(x_a) > peak_a:
            peak_a = abs(x_a)
        if abs(x_b) > peak_b:
            peak_b = abs(x_b)
        if abs(error_1) > peak_error:
            peak_error = abs(error_1)
        if abs(v) > peak_error:
            peak_error = abs(v)
    peaks = {"x_a": peak_a, "x_b": peak_b, "error": peak_error}
    return np.array(tone, dtype=np.int64), np.array(bits, dtype=np.int64), peaks


def word_overflow(b, coefficient_shift, amplitude, samples):
    """True for each (b, amplitude) pair whose run leaves the width of any datapath word within samples clocks.

    b and amplitude are arrays of one shape. The run is the biquad above without its wrap."""
    b = np.asarray(b, dtype=np.int64)
    amplitude = np.broadcast_to(np.asarray(amplitude, dtype=np.int64), b.shape).copy()
    full_scale = 1 << (FEEDBACK_BITS + FRACTION_BITS)
    notch_shift = FEEDBACK_BITS + coefficient_shift
    half = (1 << coefficient_shift) >> 1
    word_limit = 1 << (WORD_BITS - 1)
    error_limit = 1 << (ERROR_BITS - 1)

    x_a = amplitude.copy()
    x_b = np.zeros_like(b)
    error_1 = full_scale - (amplitude << FRACTION_BITS)
    error_2 = np.zeros_like(b)
    bit = np.ones_like(b, dtype=bool)
    overflow = (b >= word_limit) | (amplitude >= word_limit)
    for _ in range(samples):
        x_b = x_b + np.where(bit, b, -b)
        x_a = x_a - ((x_b + half) >> coefficient_shift)
        fine = (x_a << FRACTION_BITS) + ((b * error_1) >> notch_shift)
        v = fine - 2 * error_1 + error_2
        bit = v >= 0
        error_2 = error_1
        error_1 = np.where(bit, full_scale, -full_scale) - v
        overflow |= ((x_b < -word_limit) | (x_b >= word_limit) | (x_a < -word_limit) | (x_a >= word_limit)
                     | (fine < -4 * word_limit) | (fine >= 4 * word_limit)
                     | (v < -error_limit) | (v >= error_limit) | (error_1 < -error_limit) | (error_1 >= error_limit))
    return overflow


# AMPLITUDE BOUND
# b < 2^13 falls into one of 52 classes, four an octave: the leading one and the two bits below it.
B_LIMIT = 1 << 13
B_CLASSES = 52

# Largest accepted amplitude by shift and class, as in the register block: 0.95 of the least clean amplitude
# that largest_clean_amplitude found over the sampled b of the class, 8192 samples each.
AMPLITUDE_LIMIT = (
    (14307, 14307, 14307, 14307, 14345, 14345, 14383, 14383, 14419, 14452, 14618, 14636, 14606,
     14560, 14604, 14608, 14575, 14643, 14579, 14620, 14593, 14591, 14682, 14725, 14664, 14583,
     14643, 14605, 14350, 14239, 14111, 13861, 13657, 13380, 13172, 12785, 12153, 12151, 11488,
     11623, 9952, 10467, 9199, 8419, 8412, 7392, 6194, 6357, 5837, 3892, 3693, 3889),
    (14288, 14288, 14288, 14288, 14307, 14307, 14328, 14328, 14345, 14365, 14383, 14402, 14419,
     14452, 14618, 14636, 14606, 14560, 14604, 14608, 14575, 14582, 14579, 14620, 14577, 14590,
     14682, 14725, 14828, 14736, 14682, 14585, 14350, 14181, 14117, 13861, 13719, 13369, 13172,
     12707, 12565, 12144, 11295, 11623, 9845, 10089, 9198, 8378, 8412, 5909, 6096, 6357),
    (14278, 14278, 14278, 14278, 14288, 14288, 14298, 14298, 14307, 14318, 14328, 14337, 14345,
     14365, 14383, 14402, 14419, 14452, 14618, 14622, 14606, 14560, 14591, 14588, 14575, 14603,
     14579, 14620, 14577, 14579, 14621, 14703, 14664, 14583, 14643, 14580, 14363, 14247, 14117,
     13889, 13652, 13382, 13140, 12707, 11842, 10889, 9133, 9402, 7419, 4850, 5078, 5491),
    (14272, 14272, 14272, 14272, 14278, 14278, 14282, 14282, 14288, 14293, 14298, 14303, 14307,
     14318, 14328, 14337, 14345, 14365, 14383, 14402, 14419, 14452, 14499, 14622, 14606, 14560,
     14591, 14591, 14589, 14582, 14591, 14606, 14591, 14609, 14636, 14654, 14633, 14583, 14643,
     14582, 14341, 13601, 13127, 12496, 10314, 8970, 7544, 7764, 5807, 3857, 3947, 4138),
    (14269, 14269, 14269, 14269, 14272, 14272, 14275, 14275, 14278, 14280, 14282, 14284, 14288,
     14293, 14298, 14303, 14307, 14318, 14328, 14337, 14345, 14365, 14383, 14402, 14419, 14452,
     14499, 14600, 14606, 14560, 14588, 14588, 14589, 14580, 14606, 14590, 14580, 14591, 14621,
     14102, 12160, 10760, 10046, 9305, 7616, 6717, 5472, 5835, 4438, 2909, 2893, 2908),
    (14211, 14211, 14211, 14211, 14269, 14269, 14269, 14269, 14272, 14272, 14275, 14276, 14278,
     14280, 14282, 14284, 14288, 14293, 14298, 14303, 14307, 14318, 14328, 14337, 14345, 14365,
     14383, 14402, 14419, 14452, 14499, 14587, 14591, 14560, 14588, 14557, 13119, 11936, 10936,
     10226, 8726, 7805, 7341, 6755, 5379, 4864, 3968, 4120, 3192, 2135, 2263, 2439),
    (14265, 14265, 14265, 14265, 14211, 14211, 14268, 14268, 14269, 14269, 14269, 14270, 14272,
     14272, 14275, 14276, 14278, 14280, 14282, 14284, 14288, 14293, 14298, 14303, 14307, 14318,
     14328, 14337, 14345, 14365, 14383, 14402, 13623, 12272, 11323, 10617, 9304, 8435, 7751,
     7265, 6143, 5512, 5170, 4776, 3912, 3470, 2905, 3040, 2275, 1505, 1594, 1721),
    (14264, 14264, 14264, 14264, 14265, 14265, 14211, 14211, 14211, 14268, 14268, 14269, 14269,
     14269, 14269, 14270, 14272, 14272, 14275, 14276, 14278, 14280, 14282, 14284, 14288, 14293,
     14298, 14303, 13862, 12525, 11608, 10845, 9658, 8708, 8019, 7516, 6586, 5999, 5472,
     5127, 4336, 3887, 3650, 3374, 2783, 2438, 2053, 2151, 1605, 1065, 1125, 1215),
)


def b_class(b):
    b = np.asarray(b, dtype=np.int64)
    octave = np.floor(np.log2(np.maximum(b, 1))).astype(np.int64)
    return 4 * octave + (((b << 2) >> octave) & 3)


def class_span(index):
    """Smallest and largest b of a class."""
    octave, quarter = divmod(index, 4)
    low = ((4 + quarter) << octave) >> 2
    high = (((5 + quarter) << octave) >> 2) - 1
    return low, max(low, high)


def amplitude_limit(b, coefficient_shift):
    """Largest amplitude that the register block accepts with b and the shift, -1 where it refuses b."""
    if not 0 < b < B_LIMIT:
        return -1
    return AMPLITUDE_LIMIT[coefficient_shift][int(b_class(b))]


def accepted(digits, coefficient_shift, amplitude):
    return 0 <= amplitude <= amplitude_limit(coefficient_value(digits), coefficient_shift)


def largest_clean_amplitude(b, coefficient_shift, samples):
    """For each b the amplitude up to which every amplitude on a grid refined to 1 runs without overflow.

    The grid steps 256, then 16, then 1 above the last clean point, because a larger amplitude can pass where
    a smaller one fails."""
    b = np.asarray(b, dtype=np.int64)
    top = (1 << (WORD_BITS - 1)) - 1
    clean = np.zeros_like(b)
    steps = -(-top // 256)
    for step in (256, 16, 1):
        grid = np.arange(1, steps + 1) * step
        amplitudes = clean[:, None] + grid[None, :]
        failed = (amplitudes > top) | word_overflow(np.repeat(b, grid.size).reshape(amplitudes.shape),
                                                    coefficient_shift, np.minimum(amplitudes, top), samples)
        first = np.where(failed.any(axis=1), failed.argmax(axis=1), grid.size)
        clean = clean + first * step
        steps = 16
    return clean



def characterise_limits(samples=8192, drawn=20, seed=11, margin=0.95):
    """AMPLITUDE_LIMIT remade: per class six evenly spaced b, then both ends and drawn random b."""
    rng = np.random.default_rng(seed)
    table = []
    for shift in range(8):
        b, owner = [], []
        # The draws run over the refused top octave as well, so the table stays as it was first made.
        for index in range(4 * (WORD_BITS - 1)):
            low, high = class_span(index)
            values = list(np.linspace(low, high, 6).round().astype(np.int64))
            if b_class(low) == index:
                values += [low, high] + list(rng.integers(low, high + 1, drawn))
            if index < B_CLASSES:
                b += values
                owner += [index] * len(values)
        clean = largest_clean_amplitude(np.array(b), shift, samples)
        owner = np.array(owner)
        table.append(tuple(int(clean[owner == index].min() * margin) for index in range(B_CLASSES)))
    return tuple(table)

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


# BOUNDARY WORDS
# Each is run at its largest accepted amplitude, and the next amplitude must be refused.
TONE0_B, TONE0_SHIFT, TONE0_AMPLITUDE, CONTROL = 2, 3, 4, 0
BOUNDARY_WORDS = {
    "1mhz": (TONES["1mhz"]["digits"], 5),
    "20mhz": (TONES["20mhz"]["digits"], 0),
    "b6144_shift0": (((1, 12), (1, 11)), 0),
    "b4096_shift5": (((1, 12),), 5),
    "b1024_shift7": (((1, 10),), 7),
    "b6144_shift2": (((1, 12), (1, 11)), 2),
}
REFUSED_DIGITS = 0x8BEF          # two digits of +2^15, so b leaves 1 to 8191 whatever lies above them
WORD_CYCLES = 4096
HOLD_CYCLES = 64


def word_writes(digits, coefficient_shift, amplitude, mash_shift=0):
    """Register writes for tone 0, the amplitude to 0 first, so that only a b outside 1 to 8191 between the
    writes of b and its shift can be refused."""
    word = coefficient_word(digits)
    shift_register = mash_shift << 11 | coefficient_shift << 8 | word >> 16
    return [(TONE0_AMPLITUDE, 0), (TONE0_SHIFT, shift_register), (TONE0_B, word & 0xFFFF),
            (TONE0_AMPLITUDE, amplitude)]


def word_script(path):
    """Script of tb/tone_word_tb.sv, and the expected run of each boundary word in the order run."""
    lines = []
    runs = []
    for name, (digits, shift) in BOUNDARY_WORDS.items():
        limit = amplitude_limit(coefficient_value(digits), shift)
        if limit < 1:
            raise ValueError(f"{name}: the register refuses every amplitude")
        for address, data in word_writes(digits, shift, limit):
            lines.append(f"write {address} {data} 0")
        lines.append(f"run {WORD_CYCLES}")
        runs.append((name, digits, shift, limit))

        # refused while the accepted word runs
        lines.append(f"write {CONTROL} {0x30} 0")
        lines.append(f"hold {HOLD_CYCLES}")
        lines.append(f"write {TONE0_AMPLITUDE} {limit + 1} 1")
        lines.append(f"write {TONE0_B} {REFUSED_DIGITS} 1")
        lines.append(f"hold {HOLD_CYCLES}")
        lines.append(f"write {CONTROL} {0x10} 0")
    with open(path, "w") as script:
        script.write("\n".join(lines) + "\n")
    return runs


def read_word_dump(path):
    """Tone words of each run of a tone word dump, which must end whole."""
    runs = []
    current = None
    ended = False
    with open(path) as dump:
        for line in dump:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "run":
                current = []
                runs.append(current)
            elif fields[0] == "control":
                current = None
            elif fields[0] == "end":
                ended = True
            elif current is not None:
                current.append(int(fields[0]))
    if not ended:
        raise ValueError(f"{path} ends before its end line")
    return [np.array(run, dtype=np.int64) for run in runs]


def check_words(runs, dump, log):
    """Failed checks of the boundary word run: each accepted word as the model runs it, inside full scale and at
    its programmed frequency; the refused words left the running tone alone."""
    failures = re.findall(r"^FAIL at .*$", log, re.MULTILINE)
    mismatches = re.search(r"^mismatches (\d+)$", log, re.MULTILINE)
    counted = re.search(r"^failures (\d+)$", log, re.MULTILINE)
    if mismatches is None or counted is None or int(counted.group(1)) != len(failures):
        failures.append(f"the tone word testbench did not finish: {log.strip()[-300:]}")
    elif int(mismatches.group(1)):
        failures.append(f"a refused word reached the running tone in {mismatches.group(1)} clocks")
    simulated = read_word_dump(dump)
    if len(simulated) != len(runs):
        failures.append(f"{len(simulated)} runs dumped, {len(runs)} expected")
        return failures, {}
    figures = {}
    for (name, digits, shift, amplitude), words in zip(runs, simulated):
        if words.size < WORD_CYCLES:
            failures.append(f"{name}: {words.size} words dumped, {WORD_CYCLES} expected")
            continue
        words = words[:WORD_CYCLES]
        expected, _, _ = biquad(digits, shift, amplitude, WORD_CYCLES)
        b = coefficient_value(digits)
        ab = b / 2.0 ** (FEEDBACK_BITS + shift)
        peak = int(np.abs(words).max())
        exact = exact_frequency(digits, shift)
        measured = streams.tone_frequency(words, F_REF)
        figures[name] = (b, shift, amplitude, peak, measured)
        if word_overflow(np.array([b]), shift, amplitude, WORD_CYCLES)[0]:
            failures.append(f"{name}: the model overflows at the accepted amplitude {amplitude}")
        if not np.array_equal(words, expected):
            failures.append(f"{name}: the tone differs from the model from sample {np.argmax(words != expected)}")
        if not 0.97 * amplitude <= peak <= 1.03 * amplitude / math.sqrt(1 - ab / 4) or peak >= 1 << (WORD_BITS - 1):
            failures.append(f"{name}: peak {peak} for amplitude {amplitude}")
        if abs(measured - exact) > F_REF / WORD_CYCLES / 2:
            failures.append(f"{name}: tone at {measured / 1e6:.4f} MHz, programmed {exact / 1e6:.4f} MHz")
    return failures, figures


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
    commands.add_parser("limits")
    script = commands.add_parser("words")
    script.add_argument("script")
    words = commands.add_parser("check-words")
    words.add_argument("script")
    words.add_argument("dump")
    words.add_argument("log")
    check = commands.add_parser("compare")
    check.add_argument("samples", type=int)
    check.add_argument("dumps", nargs="+", help="TONE=PATH")
    arguments = parser.parse_args(argv)

    if arguments.command == "plusargs":
        print(" ".join(plusargs(arguments.tone, arguments.samples, arguments.dump)))
        return 0

    if arguments.command == "limits":
        table = characterise_limits()
        for shift, row in enumerate(table):
            print(f"# shift {shift}: {' '.join(str(value) for value in row)}")
        print(f"table_matches = {int(table == AMPLITUDE_LIMIT)}")
        return 0

    if arguments.command == "words":
        for name, _, shift, limit in word_script(arguments.script):
            print(f"# {name}: accepted amplitude {limit}, refused {limit + 1}, shift {shift}")
        return 0

    if arguments.command == "check-words":
        runs = word_script(arguments.script)
        with open(arguments.log) as log:
            failures, figures = check_words(runs, arguments.dump, log.read())
        for name, (b, shift, amplitude, peak, measured) in figures.items():
            print(f"# tone word {name}: b {b}, shift {shift}, amplitude {amplitude}, peak {peak}, "
                  f"{measured / 1e6:.4f} MHz")
        for what in failures:
            print(f"# tone word failed: {what}")
        print(f"words = {len(runs)}")
        print(f"word_failures = {len(failures)}")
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
