# =============================================================================
# loop_tones.py        SNDR of the ideal loop against tone frequency
# =============================================================================

import argparse

import numpy as np

import loop
import spectrum

FS = 4.096e6
OSR = 128
COUNT = 65536
SETTLE = 256
AMPLITUDE = 2 * 0.35355      # -3 dBFS of a 1 V reference, as in the benches


def tone_set(count=COUNT):
    """Bins of 1 to 15 kHz in 1 kHz steps and every bin from 4.4 to 5.4 kHz."""
    step = FS / count
    bins = {round(1e3 * k / step) for k in range(1, 16)}
    bins |= set(range(int(np.ceil(4.4e3 / step)), int(np.floor(5.4e3 / step)) + 1))
    return sorted(bins)


def sndr_at(frequency, count=COUNT, g=0.0):
    signal_bin = round(frequency / FS * count)
    n = np.arange(SETTLE + count)
    bits, _, _ = loop.run(AMPLITUDE * np.sin(2 * np.pi * signal_bin / count * (n + 0.5)), g=g)
    return signal_bin * FS / count, spectrum.sndr_db(bits[SETTLE:], signal_bin, count // (2 * OSR))


def worst_tone(g, count=COUNT):
    """(frequency, SNDR) of the worst tone of the set, and every tone's figure."""
    figures = [sndr_at(b * FS / count, count, g) for b in tone_set(count)]
    return min(figures, key=lambda item: item[1]), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--g", type=float, action="append",
                        help="resonator coefficient, repeatable (default 0 and 5e-4)")
    parser.add_argument("tones", type=float, nargs="*", help="tone frequencies in Hz")
    args = parser.parse_args()
    for g in args.g or [0.0, loop.G]:
        if args.tones:
            for frequency in args.tones:
                actual, sndr = sndr_at(frequency, g=g)
                print(f"g = {g:g}: tone_{actual:.0f}_hz_sndr_db = {sndr:.2f}")
            continue
        (frequency, sndr), _ = worst_tone(g)
        print(f"g = {g:g}: worst_tone_hz = {frequency:.1f}, worst_sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    main()
