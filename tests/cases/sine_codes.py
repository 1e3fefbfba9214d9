import sys

import numpy as np

CYCLES = 1987
RECORD = 4096
BITS = 10


def main(path):
    # Ideal quantizer at -0.5 dBFS about mid-scale; its SNDR is about 61.5 dB
    amplitude = 2 ** (BITS - 1) * 10 ** (-0.5 / 20)
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    codes = np.clip(np.floor(2 ** (BITS - 1) + amplitude * np.sin(phase + 0.3)), 0, 2 ** BITS - 1).astype(int)
    with open(path, "w") as handle:
        handle.write(f"# Written by tests/cases/sine_codes.py: ideal {BITS}-bit codes, {CYCLES} cycles in {RECORD}, -0.5 dBFS\n")
        handle.write("".join(f"{code}\n" for code in codes))


if __name__ == "__main__":
    main(sys.argv[1])
