PERIOD = 127


def prbs7(n, state=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1).

    Bit 0 of ``state`` holds the newest of the seven previous bits and bit 6 the
    oldest. Every new bit is bit[k - 7] xor bit[k - 6] and is also shifted into
    the state. From the default all-ones state the sequence starts
    0 0 0 0 0 0 1 0 0 0 0 0 1 1.
    """
    if n < 0:
        raise ValueError(f"bit count must not be negative, got {n}")
    if not 0 < state <= 0x7F:
        raise ValueError(f"state must be a non-zero 7-bit value, got {state:#x}")
    bits = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
