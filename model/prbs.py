"""PRBS7 patterns"""

PRBS7_PERIOD = 127
WORD_BITS = 16


def prbs7(n, seed=0x7F):
    """Return the first n bits of PRBS7 (x^7 + x^6 + 1) as a list of 0 and 1."""
    if not 0 < seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1 to 0x7F, got {seed:#x}")
    if n < 0:
        raise ValueError(f"bit count must not be negative, got {n}")

    # Bit i of state is s[i], and s[0] holds the newest bit. Each step sends
    # new = s[6] xor s[5] and shifts it into s[0], so bit n = bit n-6 xor bit n-7.
    state = seed
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def words(bits):
    """Group a bit stream into 16-bit words, bit 0 of each word sent first."""
    if len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} bits is not a whole number of {WORD_BITS}-bit words")

    result = []
    for start in range(0, len(bits), WORD_BITS):
        word = 0
        for index, bit in enumerate(bits[start:start + WORD_BITS]):
            if bit not in (0, 1):
                raise ValueError(f"bit {start + index} is {bit!r}, not 0 or 1")
            word |= int(bit) << index
        result.append(word)
    return result
